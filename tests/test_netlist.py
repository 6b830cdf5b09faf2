import re
from pathlib import Path

import pytest

from ondel import netlist
from ondel.characterise import Sweep
from ondel.description import DIFFUSION_REACH, Block, DescriptionError, Device, Net, Pin
from ondel.layout.primitives import mos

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


# Drain and source junctions
def nfet(w: float, nf: int) -> Device:
    return Device("M1", "nfet_01v8", {t: Net(t) for t in ("d", "g", "s", "b")}, w, 0.5, nf)


# nf = 1: one 2 um strip each side, 2*0.285 um2 and 2*(2 + 0.285) um.
# nf = 2: 0.5 um fingers, a drain in the middle and a source at each end.
# nf = 3: 1.5 um fingers, two strips of each, 2*1.5*0.285 um2 and 4*(1.5 + 0.285) um.
@pytest.mark.parametrize(
    "w, nf, ad, as_, pd, ps",
    [
        (2.0, 1, 0.57, 0.57, 4.57, 4.57),
        (1.0, 2, 0.1425, 0.285, 1.57, 3.14),
        (4.5, 3, 0.855, 0.855, 7.14, 7.14),
    ],
)
def test_junctions_of_one_two_and_three_fingers(w, nf, ad, as_, pd, ps):
    assert nfet(w, nf).junctions == pytest.approx({"ad": ad, "as": as_, "pd": pd, "ps": ps})


def test_junctions_are_written_on_the_transistor_line():
    block = Block("one", [Pin(Net("d"), "inout")], [nfet(4.5, 3)])
    assert "XM1 d g s b sky130_fd_pr__nfet_01v8 W=4.5 L=0.5 nf=3 ad=0.855 as=0.855 pd=7.14 ps=7.14\n" in netlist.subckt(block)


def test_passives_have_no_junctions():
    resistor = Device("RZ", "res_xhigh_po", {t: Net(t) for t in ("r0", "r1", "b")}, 1.41, 20.0)
    with pytest.raises(DescriptionError, match=r"device RZ: a res_xhigh_po has no source or drain"):
        resistor.junctions


def test_diffusion_reach_is_the_drawn_one():
    drawn = mos.DIFF_OVER_LICON_END + mos.LICON + mos.LICON_TO_GATE
    assert drawn == pytest.approx(DIFFUSION_REACH)
    assert Sweep().diffusion == DIFFUSION_REACH


def test_origin_names_the_writer_on_the_second_line():
    text = netlist.subckt(three_kinds(), "ondel build somewhere")
    assert text.splitlines()[1] == "* Written by ondel build somewhere; do not edit."
