import klayout.db as db
import pytest

from ondel.description import DescriptionError, Device, Net
from ondel.layout import cells
from ondel.layout.primitives.mos import draw_mos
from ondel.layout.tech import DBU, LAYERS

# Gate area in um2 is fingers times finger width times length
SIZES = {
    "nfet_w0p42_l0p15": (1, 0.42 * 0.15),
    "nfet_w10_l1_nf4": (4, 4 * 2.5 * 1.0),
    "pfet_w0p42_l0p15": (1, 0.42 * 0.15),
    "pfet_w16_l1p6_nf4": (4, 4 * 4.0 * 1.6),
}


def region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def drawn(name: str) -> tuple[db.Layout, db.Cell]:
    block = next(block for block in cells.CATALOGUE if block.name == name)
    layout = cells.layout_of(block)
    return layout, layout.cell(block.devices[0].name)


@pytest.mark.parametrize("name", sorted(SIZES))
def test_gate_area_and_fingers(name):
    layout, cell = drawn(name)
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    fingers, area = SIZES[name]
    assert gates.count() == fingers
    assert gates.area() * DBU**2 == pytest.approx(area, abs=1e-6)


@pytest.mark.parametrize("name", ["pfet_w0p42_l0p15", "pfet_w16_l1p6_nf4"])
def test_pfet_sits_in_nwell(name):
    layout, cell = drawn(name)
    well = region(layout, cell, "nwell")
    assert not well.is_empty()
    assert (region(layout, cell, "diff") - well).is_empty()
    assert (region(layout, cell, "tap") - well).is_empty()


def test_nfet_has_no_nwell():
    layout, cell = drawn("nfet_w10_l1_nf4")
    assert region(layout, cell, "nwell").is_empty()


def test_device_without_a_drawing_is_refused():
    terminals = {terminal: Net(terminal) for terminal in "dgsb"}
    device = Device("M1", "pfet_01v8_lvt", terminals, 1.0, 0.35)
    with pytest.raises(DescriptionError, match="no transistor drawing"):
        draw_mos(db.Layout(), device)
