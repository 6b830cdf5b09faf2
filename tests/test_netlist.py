import re
from pathlib import Path

from ondel import netlist
from ondel.description import Block, Device, Net, Pin

CASES = Path(__file__).parent / "cases"


def three_kinds() -> Block:
    inp, out, mid, vss = Net("inp"), Net("out"), Net("mid"), Net("vss")
    mos = {"d": out, "g": inp, "s": vss, "b": vss}
    return Block(
        "three_kinds",
        [Pin(inp, "input"), Pin(out, "output"), Pin(vss, "ground")],
        [
            Device("M1", "nfet_01v8", mos, 10.0, 1.0, 4, group="pair"),
            Device("M2", "nfet_01v8", mos, 10.0, 1.0, 4, group="pair"),
            Device("RZ", "res_xhigh_po", {"r0": out, "r1": mid, "b": vss}, 1.41, 20.0),
            Device("CC", "cap_mim_m3_1", {"c0": mid, "c1": inp}, 25.0, 25.0),
            Device("MP", "pfet_01v8_lvt", mos, 0.84, 0.35, 2),
        ],
    )


def written_out(name: str) -> str:
    """A netlist written out by hand, without its '**' preamble."""
    lines = (CASES / name).read_text().splitlines(keepends=True)
    return "".join(line for line in lines if not line.startswith("**"))


def test_netlist_equals_the_one_written_out():
    assert netlist.subckt(three_kinds()) == written_out("netlist_three_kinds.spice")


def test_multiples_are_repeated_instances_without_m():
    text = netlist.subckt(three_kinds())
    assert not re.search(r"^X.*\bm\s*=", text, re.IGNORECASE | re.MULTILINE)
    assert text.count("sky130_fd_pr__nfet_01v8 W=10 L=1 nf=4") == 2


def test_terminals_follow_kit_order_whatever_order_they_were_given():
    a, b, sub = Net("a"), Net("b"), Net("sub")
    device = Device("R1", "res_xhigh_po", {"b": sub, "r1": b, "r0": a}, 0.35, 0.5)
    block = Block("order", [Pin(a, "inout"), Pin(b, "inout"), Pin(sub, "ground")], [device])
    assert "XR1 a b sub sky130_fd_pr__res_xhigh_po_0p35 L=0.5" in netlist.subckt(block)


def test_write_makes_the_folder(tmp_path):
    path = netlist.write(three_kinds(), tmp_path / "deep" / "three_kinds.spice")
    assert path.read_text().startswith("* three_kinds\n")
