import klayout.db as db
import pytest

from ondel.description import DescriptionError, Device, Net
from ondel.layout import cells
from ondel.layout.primitives.mim import draw_mim
from ondel.layout.primitives.resistor import draw_resistor
from ondel.layout.tech import DBU, layer


def device_region(kind: str, w: float, l: float, *names: str) -> db.Region:
    block = cells.primitive_block("passive", kind, w, l)
    layout = cells.layout_of(block)
    cell = layout.cell("D1")
    region = db.Region(cell.begin_shapes_rec(layer(layout, names[0])))
    for name in names[1:]:
        region &= db.Region(cell.begin_shapes_rec(layer(layout, name)))
    return region.merged()


def resistor(l: float) -> Device:
    return Device("R1", "res_xhigh_po", {"r0": Net("a"), "r1": Net("b"), "b": Net("vss")}, 0.35, l)


@pytest.mark.parametrize("w, l, area", [(2.0, 2.0, 4.0), (25.0, 25.0, 625.0)])
def test_mim_plate_area(w, l, area):
    capm = device_region("cap_mim_m3_1", w, l, "capm")
    assert capm.area() * DBU**2 == pytest.approx(area)


@pytest.mark.parametrize("w, l", [(0.35, 0.51), (1.41, 20.0)])
def test_resistor_body(w, l):
    body = device_region("res_xhigh_po", w, l, "poly", "poly_res")
    assert body.count() == 1 and body.is_box()
    box = body.bbox()
    assert (box.width(), box.height()) == (round(w / DBU), round(l / DBU))


def test_resistor_too_short_for_magic():
    with pytest.raises(DescriptionError, match="0.51"):
        draw_resistor(db.Layout(), resistor(0.5))


def test_mim_drawer_refuses_resistor():
    with pytest.raises(DescriptionError, match="MiM drawer"):
        draw_mim(db.Layout(), resistor(1.0))


# Listed miss ondel:miss:rxh_minimum_length: the kit allows a 0.5 um body, but Magic's
# DRC reads the body 0.16 um shorter and flags P+ poly.1a below 0.51 um, so the drawer
# refuses it. The case stays in and fails until a head geometry passes at 0.5 um.
@pytest.mark.xfail(strict=True, raises=DescriptionError, reason="ondel:miss:rxh_minimum_length")
def test_resistor_at_kit_minimum_length():
    drawn = draw_resistor(db.Layout(), resistor(0.5))
    assert drawn.cell.bbox().height() > 0
