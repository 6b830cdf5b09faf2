from pathlib import Path

import klayout.db as db
import pytest

from ondel.description import Net, Pin
from ondel.layout import lef
from ondel.layout.tech import DBU, LABELS, LAYERS, PINS, box

CASES = Path(__file__).parent / "cases"
PINS_OF_BLOCK = [Pin(Net("inp"), "input", "left", "met1"), Pin(Net("out"), "output", "right", "met2")]


def two_pin_block(dx: float = 0.0, dy: float = 0.0, boundary: bool = True, labels: bool = True) -> db.Layout:
    """A 10 by 8 um block: inp on met1 at the left, out on met2 at the right, wiring inside."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("two_pin")
    inner = layout.create_cell("inner")
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))

    def put(cell: db.Cell, where: tuple[int, int], x1: float, y1: float, x2: float, y2: float) -> db.Box:
        shape = box(x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        cell.shapes(layout.layer(*where)).insert(shape)
        return shape

    if boundary:
        put(top, LAYERS["prboundary"], 0, 0, 10, 8)

    # Wiring in the subcell
    put(inner, LAYERS["li1"], 2, 1, 2.17, 7)
    put(inner, LAYERS["met1"], 0, 3.5, 4, 3.85)
    put(inner, LAYERS["met2"], 6, 4, 10, 4.3)

    # Pins in the top cell
    for metal, name, corners in (("met1", "inp", (0, 3.5, 0.5, 3.85)), ("met2", "out", (9.5, 4, 10, 4.3))):
        shape = put(top, PINS[metal], *corners)
        if labels:
            top.shapes(layout.layer(*LABELS[metal])).insert(db.Text(name, db.Trans(shape.center().to_v())))
    return layout


def test_two_pin_block():
    expected = (CASES / "lef_two_pin.lef").read_text()
    assert lef.text(two_pin_block(), "two_pin", PINS_OF_BLOCK) == expected


def test_shifted_to_the_boundary_origin():
    at_origin = lef.text(two_pin_block(), "two_pin", PINS_OF_BLOCK)
    moved = lef.text(two_pin_block(2.5, -1.0), "two_pin", PINS_OF_BLOCK)
    assert "  FOREIGN two_pin 2.500 -1.000 ;\n" in moved
    assert moved.replace("FOREIGN two_pin 2.500 -1.000", "FOREIGN two_pin 0.000 0.000") == at_origin


@pytest.mark.parametrize(
    "direction, keyword, use",
    [
        ("input", "INPUT", "SIGNAL"),
        ("output", "OUTPUT", "SIGNAL"),
        ("inout", "INOUT", "SIGNAL"),
        ("supply", "INOUT", "POWER"),
        ("ground", "INOUT", "GROUND"),
    ],
)
def test_direction_and_use(direction, keyword, use):
    written = lef.text(two_pin_block(), "two_pin", [Pin(Net("inp"), direction, "left", "met1")])
    assert f"  PIN inp\n    DIRECTION {keyword} ;\n    USE {use} ;\n" in written


def test_pin_without_label_is_refused():
    pins = PINS_OF_BLOCK + [Pin(Net("vdd"), "supply", "top", "met1")]
    with pytest.raises(lef.LefError, match="pin vdd: no label on met1"):
        lef.text(two_pin_block(), "two_pin", pins)


def test_label_on_another_metal_is_refused():
    pins = [Pin(Net("inp"), "input", "left", "met2")]
    with pytest.raises(lef.LefError, match="pin inp: no label on met2"):
        lef.text(two_pin_block(), "two_pin", pins)


def test_label_without_pin_shape_is_refused():
    layout = two_pin_block()
    top = layout.cell("two_pin")
    top.shapes(layout.layer(*LABELS["met1"])).insert(db.Text("en", db.Trans(db.Vector(2000, 3675))))
    pins = PINS_OF_BLOCK + [Pin(Net("en"), "input", "left", "met1")]
    with pytest.raises(lef.LefError, match=r"pin en: label at \(2\.000, 3\.675\) on met1 has no pin shape under it"):
        lef.text(layout, "two_pin", pins)


def test_label_on_the_pin_edge_is_taken_and_just_past_it_refused():
    layout = two_pin_block(labels=False)
    top = layout.cell("two_pin")
    top.shapes(layout.layer(*LABELS["met2"])).insert(db.Text("out", db.Trans(db.Vector(9500, 4150))))
    on_edge = Pin(Net("out"), "output", "right", "met2")
    assert "RECT 9.500 4.000 10.000 4.300 ;" in lef.text(layout, "two_pin", [on_edge])

    top.shapes(layout.layer(*LABELS["met2"])).insert(db.Text("out", db.Trans(db.Vector(9495, 4150))))
    with pytest.raises(lef.LefError, match=r"pin out: label at \(9\.495, 4\.150\)"):
        lef.text(layout, "two_pin", [on_edge])


def test_no_boundary_is_refused():
    with pytest.raises(lef.LefError, match="cell two_pin: no prBoundary on 235/4"):
        lef.text(two_pin_block(boundary=False), "two_pin", PINS_OF_BLOCK)


def test_unknown_cell_is_refused():
    layout = two_pin_block()
    layout.create_cell("stray")
    with pytest.raises(lef.LefError, match=r"cell nokit_block: not in the layout \(top cells: stray, two_pin\)"):
        lef.text(layout, "nokit_block", PINS_OF_BLOCK)


def test_slanted_metal_is_written_as_a_polygon():
    layout = two_pin_block()
    triangle = db.Polygon([db.Point(6000, 1000), db.Point(8000, 1000), db.Point(6000, 3000)])
    layout.cell("two_pin").shapes(layout.layer(*LAYERS["met3"])).insert(triangle)
    written = lef.text(layout, "two_pin", PINS_OF_BLOCK)
    assert "    LAYER met3 ;\n      POLYGON 6.000 1.000 6.000 3.000 8.000 1.000 ;\n" in written


def test_two_writes_are_byte_identical(tmp_path):
    first = lef.write(two_pin_block(), "two_pin", PINS_OF_BLOCK, tmp_path / "first.lef")
    second = lef.write(two_pin_block(), "two_pin", PINS_OF_BLOCK, tmp_path / "second.lef")
    assert first.read_bytes() == second.read_bytes()


def test_refused_write_leaves_no_file(tmp_path):
    pins = PINS_OF_BLOCK + [Pin(Net("vdd"), "supply", "top", "met1")]
    with pytest.raises(lef.LefError):
        lef.write(two_pin_block(), "two_pin", pins, tmp_path / "two_pin.lef")
    assert not any(tmp_path.iterdir())


def test_origin_goes_on_a_comment_line_of_its_own():
    text = lef.text(two_pin_block(), "two_pin", PINS_OF_BLOCK, origin="ondel build from a test")
    first, second = text.splitlines()[:2]
    assert first == "# two_pin, written by ondel build from a test; do not edit."
    assert second == "VERSION 5.8 ;"
