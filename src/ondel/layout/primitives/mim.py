"""cap_mim_m3_1: capm top plate on a met3 bottom plate, reached on met4 through via3."""

from __future__ import annotations

import klayout.db as db

from ondel.description import DescriptionError, Device
from ondel.layout.tech import Drawn, cuts, layer, um

# Rules
VIA3_SIZE = 0.2
VIA3_SPACE = 0.2
CAPM_VIA3_ENCLOSURE = 0.14
MET3_CAPM_ENCLOSURE = 0.14

# Bare met3 left of the plate, for the c1 pin
BOTTOM_TAB = 1.0


def draw_mim(layout: db.Layout, device: Device) -> Drawn:
    if device.kind != "cap_mim_m3_1":
        raise DescriptionError(f"device {device.name}: the MiM drawer cannot build a {device.kind}")
    cell = layout.create_cell(device.name)
    width, length = um(device.w), um(device.l)

    # Capm plate
    capm = db.Box(0, 0, width, length)
    cell.shapes(layer(layout, "capm")).insert(capm)

    # Bottom plate and its tab
    margin = um(MET3_CAPM_ENCLOSURE)
    tab = db.Box(-margin - um(BOTTOM_TAB), -margin, -margin, length + margin)
    cell.shapes(layer(layout, "met3")).insert(db.Box(tab.left, -margin, width + margin, length + margin))

    # Via3 array over the top plate
    size, space, inset = um(VIA3_SIZE), um(VIA3_SPACE), um(CAPM_VIA3_ENCLOSURE)
    vias = layer(layout, "via3")
    for x in cuts(inset, width - inset, size, space):
        for y in cuts(inset, length - inset, size, space):
            cell.shapes(vias).insert(db.Box(x, y, x + size, y + size))

    # Top plate connection
    cell.shapes(layer(layout, "met4")).insert(capm)

    return Drawn(cell, {"c0": ("met4", capm), "c1": ("met3", tab)})
