"""Our own drawings of the kit devices that the blocks use."""

from __future__ import annotations

import klayout.db as db

from ondel.description import DescriptionError, Device
from ondel.layout.tech import Drawn


def draw(layout: db.Layout, device: Device) -> Drawn:
    """Draw one device in a cell of its own, named after the device."""
    family = device.kit.family
    if family == "mos":
        from ondel.layout.primitives.mos import draw_mos
        return draw_mos(layout, device)
    if family == "mim":
        from ondel.layout.primitives.mim import draw_mim
        return draw_mim(layout, device)
    if family == "res":
        from ondel.layout.primitives.resistor import draw_resistor
        return draw_resistor(layout, device)
    raise DescriptionError(f"device {device.name}: no drawing for a {device.kind}")
