"""Primitive cells: one device, its ports labelled, as a GDS and a schematic each."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ondel import netlist
from ondel.description import KIT, Block, DescriptionError, Device, Net, Pin
from ondel.layout import primitives
from ondel.layout.tech import DBU, LABELS, PINS


# The MiM's plates are reached on met4 (top, through via3) and met3 (bottom)
PIN_METAL = {("cap_mim_m3_1", "c0"): "met4", ("cap_mim_m3_1", "c1"): "met3"}


def primitive_block(name: str, kind: str, w: float, l: float, nf: int = 1) -> Block:
    """A block holding one device whose terminals are its ports."""
    terminals = {terminal: Net(terminal) for terminal in KIT[kind].terminals}
    device = Device("D1", kind, terminals, w, l, nf)
    pins = [Pin(net, "inout", layer=PIN_METAL.get((kind, net.name), "met1")) for net in terminals.values()]
    return Block(name, pins, [device])


# Two sizes of each primitive: near the minimum, and as the sensor buffer will use it
CATALOGUE: list[Block] = [
    primitive_block("nfet_w0p42_l0p15", "nfet_01v8", 0.42, 0.15),
    primitive_block("nfet_w10_l1_nf4", "nfet_01v8", 10.0, 1.0, 4),
    primitive_block("pfet_w0p42_l0p15", "pfet_01v8", 0.42, 0.15),
    primitive_block("pfet_w16_l1p6_nf4", "pfet_01v8", 16.0, 1.6, 4),
    primitive_block("nlvt_w0p42_l0p15", "nfet_01v8_lvt", 0.42, 0.15),
    primitive_block("nlvt_w8_l2_nf2", "nfet_01v8_lvt", 8.0, 2.0, 2),
    primitive_block("plvt_w0p42_l0p35", "pfet_01v8_lvt", 0.42, 0.35),
    primitive_block("plvt_w8_l2_nf2", "pfet_01v8_lvt", 8.0, 2.0, 2),
    primitive_block("mim_w2_l2", "cap_mim_m3_1", 2.0, 2.0),
    primitive_block("mim_w25_l25", "cap_mim_m3_1", 25.0, 25.0),
    primitive_block("rxh_w0p35_l0p51", "res_xhigh_po", 0.35, 0.51),
    primitive_block("rxh_w1p41_l20", "res_xhigh_po", 1.41, 20.0),
]


def layout_of(block: Block) -> db.Layout:
    """The block's one device under a top cell that carries the port labels."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(block.name)
    for device in block.devices:
        drawn = primitives.draw(layout, device)
        top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans()))
        for terminal, net in device.terminals.items():
            pin = next((pin for pin in block.pins if pin.net == net), None)
            if pin is None:
                continue
            metal, shape = drawn.terminals[terminal]
            if metal != pin.layer:
                raise DescriptionError(f"pin {net.name}: drawn on {metal}, described on {pin.layer}")
            top.shapes(layout.layer(*PINS[metal])).insert(shape)
            top.shapes(layout.layer(*LABELS[metal])).insert(db.Text(net.name, db.Trans(shape.center().to_v())))
    return layout


def write(block: Block, folder: Path) -> tuple[Path, Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{block.name}.gds"
    layout_of(block).write(str(gds))
    spice = netlist.write(block, folder / f"{block.name}.spice")
    return gds, spice
