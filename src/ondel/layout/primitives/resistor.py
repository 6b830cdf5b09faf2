"""res_xhigh_po: a straight p+ poly body with contacted heads, in a p-tap guard ring."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ondel.description import RESISTOR_WIDTHS, DescriptionError, Device
from ondel.layout.tech import Drawn, cuts, layer, um

# Heads
# The poly.res marker stops at the inner edge of the head contacts, where Magic
# measures l from, so the marker is exactly w by l.
HEAD_CONTACT_LENGTH = 2.0
HEAD_CONTACT_WIDTH = 0.19
HEAD_CONTACT_SPACE = 0.52
POLY_CONTACT_ENCLOSURE = 0.08

# Magic reads the body as 0.16 um shorter than l and holds it to the 0.35 um
# width of P+ poly.1a, so a body under 0.51 um fails its DRC.
MIN_BODY_LENGTH = 0.51

# Implants around the poly
URPM_ENCLOSURE = 0.2
URPM_MIN_WIDTH = 1.27
NPC_ENCLOSURE = 0.095
PSDM_TAP_ENCLOSURE = 0.125

# Contacts and metal
LICON_SIZE = 0.17
LICON_SPACE = 0.17
MCON_SIZE = 0.17
MCON_SPACE = 0.19
CONTACT_MARGIN = 0.08
TAP_LICON_END = 0.12
MET1_MCON_ENCLOSURE = 0.06

# Guard ring
RING_WIDTH = 0.33
POLY_TO_TAP = 0.48
URPM_TO_TAP = 0.2


def _cuts(cell: db.Cell, index: int, area: db.Box, size: int, space: int) -> None:
    for x in cuts(area.left, area.right, size, space):
        for y in cuts(area.bottom, area.top, size, space):
            cell.shapes(index).insert(db.Box(x, y, x + size, y + size))


def _ring(outer: db.Box, width: int) -> list[db.Box]:
    """Bottom, top, left and right sides of a ring inside outer."""
    return [
        db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width),
        db.Box(outer.left, outer.top - width, outer.right, outer.top),
        db.Box(outer.left, outer.bottom + width, outer.left + width, outer.top - width),
        db.Box(outer.right - width, outer.bottom + width, outer.right, outer.top - width),
    ]


@dataclass
class Body:
    """A resistor body with its heads, without a ring."""

    cell: db.Cell
    clear: db.Box       # what a guard ring must stay outside of
    heads: tuple[db.Box, db.Box]    # met1 pads of r0 and r1


def draw_body(layout: db.Layout, device: Device, name: str | None = None) -> Body:
    """The body along y from the origin, heads below and above it."""
    if device.kind != "res_xhigh_po":
        raise DescriptionError(f"device {device.name}: the resistor drawer cannot build a {device.kind}")
    if not any(abs(device.w - allowed) < 1e-9 for allowed in RESISTOR_WIDTHS):
        raise DescriptionError(f"device {device.name}: w = {device.w:g} um is not a res_xhigh_po width")
    if device.l < MIN_BODY_LENGTH - 1e-9:
        raise DescriptionError(
            f"device {device.name}: l = {device.l:g} um is below {MIN_BODY_LENGTH:g} um, "
            "the shortest body that passes Magic's P+ poly.1a check"
        )
    cell = layout.create_cell(name or device.name)
    width, length = um(device.w), um(device.l)
    enclosure = um(POLY_CONTACT_ENCLOSURE)
    contact = um(HEAD_CONTACT_LENGTH)

    # Body and heads
    cell.shapes(layer(layout, "poly_res")).insert(db.Box(0, 0, width, length))
    poly = db.Box(0, -contact - enclosure, width, length + contact + enclosure)
    cell.shapes(layer(layout, "poly")).insert(poly)

    # Implants
    cell.shapes(layer(layout, "npc")).insert(poly.enlarged(um(NPC_ENCLOSURE), um(NPC_ENCLOSURE)))
    centre = width // 2
    half = max(centre + um(URPM_ENCLOSURE), um(URPM_MIN_WIDTH) // 2)
    urpm = db.Box(centre - half, poly.bottom - um(URPM_ENCLOSURE), centre + half, poly.top + um(URPM_ENCLOSURE))
    cell.shapes(layer(layout, "urpm")).insert(urpm)

    # Head contacts up to met1
    heads = []
    slot = um(HEAD_CONTACT_WIDTH)
    for bottom in (-contact, length):
        for x in cuts(enclosure, width - enclosure, slot, um(HEAD_CONTACT_SPACE)):
            cell.shapes(layer(layout, "licon1")).insert(db.Box(x, bottom, x + slot, bottom + contact))
        pad = db.Box(0, bottom - enclosure, width, bottom + contact + enclosure)
        cell.shapes(layer(layout, "li1")).insert(pad)
        cell.shapes(layer(layout, "met1")).insert(pad)
        inset = um(MET1_MCON_ENCLOSURE)
        _cuts(cell, layer(layout, "mcon"), pad.enlarged(-inset, -inset), um(MCON_SIZE), um(MCON_SPACE))
        heads.append(pad)

    gap_x = max(um(POLY_TO_TAP), poly.left - urpm.left + um(URPM_TO_TAP))
    gap_y = max(um(POLY_TO_TAP), poly.bottom - urpm.bottom + um(URPM_TO_TAP))
    return Body(cell, poly.enlarged(gap_x, gap_y), (heads[0], heads[1]))


def draw_ring(cell: db.Cell, inner: db.Box) -> db.Box:
    """p-tap guard ring around inner; returns its lower side."""
    layout = cell.layout()
    ring = um(RING_WIDTH)
    outer = inner.enlarged(ring, ring)
    sides = _ring(outer, ring)
    for name in ("tap", "li1", "met1"):
        for side in sides:
            cell.shapes(layer(layout, name)).insert(side)
    cell.shapes(layer(layout, "psdm")).insert(outer.enlarged(um(PSDM_TAP_ENCLOSURE), um(PSDM_TAP_ENCLOSURE)))

    # Ring contacts. Magic merges a row of licon into one contact, which then
    # needs the tap's 0.12 um overlap at the row's ends. The side columns stop
    # a full space short of the rows so that no cut crowds a corner cut.
    across, along = um(CONTACT_MARGIN), um(TAP_LICON_END)
    for name, size, space in (("licon1", LICON_SIZE, LICON_SPACE), ("mcon", MCON_SIZE, MCON_SPACE)):
        index = layer(layout, name)
        for side in sides[:2]:
            _cuts(cell, index, side.enlarged(-along, -across), um(size), um(space))
        for side in sides[2:]:
            _cuts(cell, index, side.enlarged(-across, -um(space)), um(size), um(space))
    return sides[0]


def draw_resistor(layout: db.Layout, device: Device) -> Drawn:
    """One resistor in its own guard ring, as a primitive cell."""
    body = draw_body(layout, device, f"{device.name}_body")
    cell = layout.create_cell(device.name)
    cell.insert(db.CellInstArray(body.cell.cell_index(), db.Trans()))
    bottom = draw_ring(cell, body.clear)
    return Drawn(cell, {"r0": ("met1", body.heads[0]), "r1": ("met1", body.heads[1]), "b": ("met1", bottom)})
