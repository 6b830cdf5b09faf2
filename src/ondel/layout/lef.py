"""LEF abstract of a drawn block, for placing it in a level above."""

from __future__ import annotations

import os
from pathlib import Path
from typing import Sequence

import klayout.db as db

from ondel.description import Pin
from ondel.layout.tech import LABELS, LAYERS, PINS

DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT", "supply": "INOUT", "ground": "INOUT"}
USE = {"input": "SIGNAL", "output": "SIGNAL", "inout": "SIGNAL", "supply": "POWER", "ground": "GROUND"}
OBSTRUCTED = ("li1", "met1", "met2", "met3", "met4")


class LefError(ValueError):
    """A layout whose pins or boundary cannot be written as a LEF macro."""


def _top(layout: db.Layout, cell_name: str) -> db.Cell:
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise LefError(f"cell {cell_name}: not in the layout (top cells: {tops})")
    return cell


def _boundary(layout: db.Layout, cell: db.Cell) -> db.Box:
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prboundary"])))
    if region.is_empty():
        number, datatype = LAYERS["prboundary"]
        raise LefError(f"cell {cell.name}: no prBoundary on {number}/{datatype}")
    return region.bbox()


def _pieces(region: db.Region) -> list[db.Polygon]:
    """A merged region cut into horizontal strips, in a fixed order."""
    strips = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    pieces = list(strips.each())
    return sorted(pieces, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left, str(polygon)))


def _port_shapes(layout: db.Layout, cell: db.Cell, pin: Pin) -> db.Region:
    """The pin shapes under every label of the pin's net, on the pin's own metal."""
    name = pin.net.name
    label_layer = layout.layer(*LABELS[pin.layer])
    pin_layer = layout.layer(*PINS[pin.layer])

    points = sorted(
        (shape.text.trans.disp.x, shape.text.trans.disp.y)
        for shape in cell.shapes(label_layer).each(db.Shapes.STexts)
        if shape.text.string == name
    )
    if not points:
        raise LefError(f"pin {name}: no label on {pin.layer} in cell {cell.name}")

    shapes = [shape.polygon for shape in cell.shapes(pin_layer).each() if shape.polygon is not None]
    found = db.Region()
    for x, y in points:
        under = [polygon for polygon in shapes if polygon.inside(db.Point(x, y))]
        if not under:
            where = f"({x * layout.dbu:.3f}, {y * layout.dbu:.3f})"
            raise LefError(f"pin {name}: label at {where} on {pin.layer} has no pin shape under it")
        for polygon in under:
            found.insert(polygon)
    return found


def text(layout: db.Layout, cell_name: str, pins: Sequence[Pin], origin: str | None = None) -> str:
    """The LEF of one block, in um from the lower-left corner of its prBoundary; origin names its writer."""
    cell = _top(layout, cell_name)
    boundary = _boundary(layout, cell)
    shift = db.Trans(-boundary.left, -boundary.bottom)
    dbu = layout.dbu

    def number(value: int) -> str:
        return f"{value * dbu:.3f}"

    def geometry(polygon: db.Polygon, indent: str) -> str:
        polygon = polygon.transformed(shift)
        if polygon.is_box():
            corner = polygon.bbox()
            values = (corner.left, corner.bottom, corner.right, corner.top)
            return f"{indent}RECT {' '.join(number(value) for value in values)} ;"
        points = " ".join(f"{number(point.x)} {number(point.y)}" for point in polygon.each_point_hull())
        return f"{indent}POLYGON {points} ;"

    # The FOREIGN point is the boundary's lower-left corner in the GDS, as KLayout's LEF reader takes it.
    # signoff ignores that point and reads PIN and OBS in the GDS's own coordinates, so a block must be
    # drawn with its boundary at the origin to pass its lef check.
    lines = [f"# {cell.name}, written by {origin}; do not edit."] if origin else []
    lines += [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} {number(boundary.left)} {number(boundary.bottom)} ;",
        f"  SIZE {number(boundary.width())} BY {number(boundary.height())} ;",
        "  SYMMETRY X Y ;",
    ]

    # Pins, each on its own metal
    ported: dict[str, db.Region] = {metal: db.Region() for metal in OBSTRUCTED}
    for pin in pins:
        shapes = _port_shapes(layout, cell, pin)
        ported[pin.layer] += shapes
        lines += [
            f"  PIN {pin.net.name}",
            f"    DIRECTION {DIRECTION[pin.direction]} ;",
            f"    USE {USE[pin.direction]} ;",
            "    PORT",
            f"      LAYER {pin.layer} ;",
        ]
        lines += [geometry(polygon, "        ") for polygon in _pieces(shapes)]
        lines += ["    END", f"  END {pin.net.name}"]

    # Obstructions, with the pin rectangles cut out so that a router above can reach them
    obstruction = []
    for metal in OBSTRUCTED:
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[metal])))
        pieces = _pieces(drawn - ported[metal])
        if pieces:
            obstruction.append(f"    LAYER {metal} ;")
            obstruction += [geometry(polygon, "      ") for polygon in pieces]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]

    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(layout: db.Layout, cell_name: str, pins: Sequence[Pin], path: Path, origin: str | None = None) -> Path:
    """Write the LEF through a temporary file, so that a refused block leaves no file behind."""
    content = text(layout, cell_name, pins, origin)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(content)
    os.replace(partial, path)
    return path
