import os
import re
from pathlib import Path

import pytest

from ondel.layout.tech import LABELS, LAYERS, PINS, um

# Our layer names where the kit's layer properties name them otherwise
KIT_NAME = {"poly_res": "poly.res", "prboundary": "prBoundary.boundary", "urpm": "urpm"}


def kit_layers() -> dict[str, tuple[int, int]]:
    """Layer name and purpose to GDS numbers, from the kit's KLayout layer properties."""
    lyp = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    found = re.findall(r"<name>([\w.]+) - (\d+)/(\d+)</name>", lyp.read_text())
    assert len(found) > 100, f"{lyp}: too few layers read"
    return {name: (int(number), int(datatype)) for name, number, datatype in found}


@pytest.mark.parametrize("name", sorted(LAYERS))
def test_drawn_layer_numbers_are_the_kits(name):
    assert kit_layers()[KIT_NAME.get(name, f"{name}.drawing")] == LAYERS[name]


@pytest.mark.parametrize("name", sorted(LABELS))
def test_label_and_pin_numbers_are_the_kits(name):
    kit = kit_layers()
    assert (kit[f"{name}.label"], kit[f"{name}.pin"]) == (LABELS[name], PINS[name])


@pytest.mark.parametrize("value, expected", [(0.42, 420), (0.4224, 420), (0.4226, 425), (25.0, 25000)])
def test_micrometres_snap_to_the_5nm_grid(value, expected):
    assert um(value) == expected
