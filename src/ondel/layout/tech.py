"""sky130 GDS layers and the helpers that every drawn primitive uses."""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

DBU = 0.001

# GDS layer and datatype, from the kit's KLayout layer properties
LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "prboundary": (235, 4),
}

# Label text and pin shapes of each routing layer
LABELS: dict[str, tuple[int, int]] = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}
PINS: dict[str, tuple[int, int]] = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}


def um(value: float) -> int:
    """Micrometres to database units, on the 5 nm grid."""
    return int(round(value / 0.005)) * 5


def box(x1: float, y1: float, x2: float, y2: float) -> db.Box:
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def layer(layout: db.Layout, name: str) -> int:
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


@dataclass
class Drawn:
    """A drawn primitive: its cell and, for each terminal, a metal shape to label."""

    cell: db.Cell
    terminals: dict[str, tuple[str, db.Box]] = field(default_factory=dict)


def cuts(low: int, high: int, size: int, space: int) -> list[int]:
    """Lower edges of the most cuts that fit in [low, high], centred on the 5 nm grid."""
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = low + (high - low - used) // 10 * 5
    return [first + index * (size + space) for index in range(count)]
