"""PNG pictures of a GDS for the design notes, drawn by KLayout's own renderer."""

from __future__ import annotations

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from ondel.layout.tech import LABELS, LAYERS

# Drawing order, bottom first: name, fill and frame colour, and KLayout's dither pattern (0 solid,
# 1 hollow, 2 dotted, 5 and 9 lightly hatched, 7 and 11 sparsely hatched, 13 lightly cross-hatched).
# Only diffusion is solid, so every layer above lets the ones below show through. Implants are left
# out, so that the picture reads.
STYLE: list[tuple[str, int, int, int]] = [
    ("nwell", 0xD8ECD0, 0x7FB069, 1),
    ("diff", 0xB5E3A8, 0x2E9E44, 0),
    ("tap", 0x2E9E44, 0x1E6B2E, 2),
    ("poly", 0xD7263D, 0x9B1B2C, 5),
    ("li1", 0x9467BD, 0x5E3C82, 9),
    ("met1", 0x1F77B4, 0x144F78, 7),
    ("met2", 0xE58E1A, 0xA86310, 11),
    ("met3", 0x17BECF, 0x0F8793, 13),
    ("capm", 0x8C564B, 0x5C382F, 1),
    ("met4", 0xBCBD22, 0x7C7D16, 5),
]
HOLLOW = 1
BOUNDARY = 0x404040
MARGIN = 0.05
TEXT = 0.02


class PictureError(ValueError):
    """A GDS that cannot be drawn."""


def _read(gds_path: Path) -> db.Layout:
    if not gds_path.is_file():
        raise PictureError(f"{gds_path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as failure:
        raise PictureError(f"{gds_path}: not a readable layout ({str(failure).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise PictureError(f"{gds_path}: needs exactly one top cell, has {names}")
    if tops[0].bbox().empty():
        raise PictureError(f"{gds_path}: top cell {tops[0].name} is empty")
    return layout


def _layer(number: int, datatype: int, fill: int, frame: int, pattern: int, name: str) -> lay.LayerPropertiesNode:
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.name = name
    node.fill_color = fill
    node.frame_color = frame
    node.dither_pattern = pattern
    node.width = 1
    return node


def draw(gds_path: Path, png_path: Path, width_px: int = 1200) -> Path:
    """Draw the whole top cell, width_px wide and as tall as its aspect ratio asks."""
    gds_path, png_path = Path(gds_path), Path(png_path)
    if isinstance(width_px, bool) or not isinstance(width_px, int) or width_px < 16:
        raise PictureError(f"width {width_px!r} px: must be a whole number of at least 16")
    layout = _read(gds_path)
    top = layout.top_cells()[0]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "2")
    view.load_layout(str(gds_path), False)
    view.max_hier()
    view.clear_layers()

    # Layers, bottom first, then the labels and the boundary on top
    for name, fill, frame, pattern in STYLE:
        number, datatype = LAYERS[name]
        view.insert_layer(view.end_layers(), _layer(number, datatype, fill, frame, pattern, name))
    for metal, (number, datatype) in LABELS.items():
        view.insert_layer(view.end_layers(), _layer(number, datatype, 0x000000, 0x000000, HOLLOW, f"{metal} label"))
    number, datatype = LAYERS["prboundary"]
    view.insert_layer(view.end_layers(), _layer(number, datatype, BOUNDARY, BOUNDARY, HOLLOW, "prboundary"))

    # Whole cell with a small margin, height from the aspect ratio. Our labels carry no size of their
    # own, so they are drawn at a fixed share of the cell to stay legible on a block as on a device.
    extent = top.dbbox()
    span = max(extent.width(), extent.height())
    view.set_config("default-text-size", f"{TEXT * span:.6g}")
    margin = MARGIN * span
    target = extent.enlarged(margin, margin)
    height_px = max(1, round(width_px * target.height() / target.width()))

    png_path.parent.mkdir(parents=True, exist_ok=True)
    partial = png_path.with_name(png_path.name + ".partial.png")
    view.save_image_with_options(str(partial), width_px, height_px, 1, 1, 1, target, False)
    os.replace(partial, png_path)
    return png_path
