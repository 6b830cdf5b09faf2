"""SPICE subcircuits from a typed block."""

from __future__ import annotations

from pathlib import Path

import jinja2

from ondel.description import Block

# Shared by every writer of SPICE from the package templates
templates = jinja2.Environment(
    loader=jinja2.PackageLoader("ondel", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)
templates.filters["um"] = lambda value: f"{value:.4f}".rstrip("0").rstrip(".")


ORIGIN = "ondel.netlist from the block's typed description"


def subckt(block: Block, origin: str = ORIGIN) -> str:
    """The block's subcircuit; origin names the writer on the second line."""
    return templates.get_template("subckt.spice.j2").render(block=block, origin=origin)


def write(block: Block, path: Path, origin: str = ORIGIN) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subckt(block, origin))
    return path
