import klayout.db as db
import pytest

from ondel.description import DescriptionError, Device, Net
from ondel.layout import cells
from ondel.layout.primitives.mos import LVTN_INSET, TAP_GAP, draw_mos
from ondel.layout.tech import DBU, LAYERS, um

# Gate area in um2 is fingers times finger width times length
SIZES = {
    "nfet_w0p42_l0p15": (1, 0.42 * 0.15),
    "nfet_w10_l1_nf4": (4, 4 * 2.5 * 1.0),
    "pfet_w0p42_l0p15": (1, 0.42 * 0.15),
    "pfet_w16_l1p6_nf4": (4, 4 * 4.0 * 1.6),
    "nlvt_w0p42_l0p15": (1, 0.42 * 0.15),
    "nlvt_w8_l2_nf2": (2, 2 * 4.0 * 2.0),
    "plvt_w0p42_l0p35": (1, 0.42 * 0.35),
    "plvt_w8_l2_nf2": (2, 2 * 4.0 * 2.0),
}
LOW_VT = ["nlvt_w0p42_l0p15", "nlvt_w8_l2_nf2", "plvt_w0p42_l0p35", "plvt_w8_l2_nf2"]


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


@pytest.mark.parametrize("name", ["pfet_w0p42_l0p15", "pfet_w16_l1p6_nf4", "plvt_w0p42_l0p35", "plvt_w8_l2_nf2"])
def test_pfet_sits_in_nwell(name):
    layout, cell = drawn(name)
    well = region(layout, cell, "nwell")
    assert not well.is_empty()
    assert (region(layout, cell, "diff") - well).is_empty()
    assert (region(layout, cell, "tap") - well).is_empty()


@pytest.mark.parametrize("name", ["nfet_w10_l1_nf4", "nlvt_w8_l2_nf2"])
def test_nfet_has_no_nwell(name):
    layout, cell = drawn(name)
    assert region(layout, cell, "nwell").is_empty()


@pytest.mark.parametrize("name", LOW_VT)
def test_lvtn_is_one_box_around_every_gate(name):
    layout, cell = drawn(name)
    lvtn = region(layout, cell, "lvtn")
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    assert lvtn.count() == 1 and lvtn.is_box()

    # lvtn.4b, which neither sign-off deck checks, and the margin the tap gap leaves
    assert lvtn.enclosing_check(gates, um(0.18)).is_empty()
    assert lvtn.enclosing_check(gates, um(TAP_GAP - LVTN_INSET)).is_empty()

    # The box stays inside the tap ring, so no tap is lvt
    assert (region(layout, cell, "tap") & lvtn).is_empty()


@pytest.mark.parametrize("name", ["nfet_w0p42_l0p15", "nfet_w10_l1_nf4", "pfet_w0p42_l0p15", "pfet_w16_l1p6_nf4"])
def test_standard_vt_has_no_lvtn(name):
    layout, cell = drawn(name)
    assert region(layout, cell, "lvtn").is_empty()


def test_device_without_a_drawing_is_refused():
    terminals = {terminal: Net(terminal) for terminal in ("r0", "r1", "b")}
    device = Device("R1", "res_xhigh_po", terminals, 0.35, 1.0)
    with pytest.raises(DescriptionError, match="no transistor drawing"):
        draw_mos(db.Layout(), device)
