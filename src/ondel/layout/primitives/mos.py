"""sky130 transistors of both types and thresholds, with contacted fingers and a joined gate, in a tap ring."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ondel.description import DescriptionError, Device
from ondel.layout.tech import Drawn, cuts, layer, um

# Rule values in um, from sky130A_mr.drc and Magic's sky130A.tech
LICON = 0.17
LICON_SPACE = 0.17
MCON = 0.17
MCON_SPACE = 0.19
VIA = 0.15
DIFF_OVER_LICON = 0.04
DIFF_OVER_LICON_END = 0.06
LICON_TO_GATE = 0.055
POLY_OVER_LICON = 0.05
POLY_OVER_LICON_END = 0.08
POLY_PAST_DIFF = 0.13
NPC_OVER_LICON = 0.10
LI_OVER_LICON_END = 0.08
LI_SPACE = 0.17
MET1_OVER_MCON = 0.03
MET1_OVER_MCON_END = 0.06
MET_OVER_VIA = 0.055
MET_OVER_VIA_END = 0.085
MET1_SPACE = 0.14
IMPLANT_OVER_DIFF = 0.125
IMPLANT_SPACE = 0.38
TAP_OVER_LICON_END = 0.12
NWELL_OVER_TAP = 0.18

# Poly contacts keep 0.235 from p diffusion (licon.9 with psdm.5a), which also covers licon.14 for n
POLY_LICON_TO_DIFF = 0.235
POLY_LICON_TO_IMPLANT = 0.11

STRAP = 0.26
TAP_WIDTH = 0.29
TAP_GAP = 2 * IMPLANT_OVER_DIFF + IMPLANT_SPACE

# One lvtn box fills each tap ring, this far inside its inner edge. It then encloses every gate by
# at least the 0.63 um tap gap less the inset, well over lvtn.4b's 0.18 um, which neither sign-off
# deck checks.
LVTN_INSET = 0.1


@dataclass(frozen=True)
class Kind:
    implant: str
    tap_implant: str
    well: bool
    threshold: str | None = None


KINDS = {
    "nfet_01v8": Kind("nsdm", "psdm", False),
    "nfet_01v8_lvt": Kind("nsdm", "psdm", False, "lvtn"),
    "pfet_01v8": Kind("psdm", "nsdm", True),
    "pfet_01v8_lvt": Kind("psdm", "nsdm", True, "lvtn"),
}


@dataclass
class Body:
    """The fingers of one transistor without a ring, and the bars that reach its terminals."""

    cell: db.Cell
    clear: db.Box       # what a tap ring must stay outside of
    drain: db.Box       # met2 strap over the diffusion
    stripe: db.Box      # met1, the first drain stripe
    gate: db.Box        # met1 strap above the gate contacts
    source: db.Box      # met1 strap below the diffusion


def kind_of(device: Device) -> Kind:
    if device.kind not in KINDS:
        raise DescriptionError(f"device {device.name}: no transistor drawing for a {device.kind}")
    return KINDS[device.kind]


def draw_body(layout: db.Layout, device: Device, name: str | None = None, fingers: int | None = None) -> Body:
    """Fingers along x from the diffusion's lower-left corner at the origin, in a cell of their own."""
    kind = kind_of(device)
    width, length = um(device.finger_width), um(device.l)
    fingers = fingers or device.nf

    cell = layout.create_cell(name or device.name)

    def put(name: str, shape: db.Box | db.Region) -> None:
        cell.shapes(layer(layout, name)).insert(shape)

    licon, mcon, via = um(LICON), um(MCON), um(VIA)

    # Fingers along x
    end = um(DIFF_OVER_LICON_END + LICON + LICON_TO_GATE)
    between = um(LICON + 2 * LICON_TO_GATE)
    gates = [end + n * (length + between) for n in range(fingers)]
    right = gates[-1] + length + end
    diff = db.Box(0, 0, right, width)
    put("diff", diff)
    put(kind.implant, diff.enlarged(um(IMPLANT_OVER_DIFF)))

    # Source and drain stripes
    stripes = [um(DIFF_OVER_LICON_END)] + [gate + length + um(LICON_TO_GATE) for gate in gates]
    licons = cuts(um(DIFF_OVER_LICON), width - um(DIFF_OVER_LICON), licon, um(LICON_SPACE))
    li_low = min(0, licons[0] - um(LI_OVER_LICON_END))
    li_high = max(width, licons[-1] + licon + um(LI_OVER_LICON_END))
    mcons = cuts(li_low, li_high, mcon, um(MCON_SPACE))
    metal_low = min(0, mcons[0] - um(MET1_OVER_MCON_END))
    metal_high = max(width, mcons[-1] + mcon + um(MET1_OVER_MCON_END))
    half = um(STRAP) // 2

    strap_top = metal_low - um(MET1_SPACE)
    strap_bottom = strap_top - um(STRAP)
    stripe_left = stripes[0] + licon // 2 - half
    stripe_right = stripes[-1] + licon // 2 + half

    metal: list[db.Box] = []
    for x in stripes:
        for y in licons:
            put("licon1", db.Box(x, y, x + licon, y + licon))
        put("li1", db.Box(x, li_low, x + licon, li_high))
        for y in mcons:
            put("mcon", db.Box(x, y, x + mcon, y + mcon))
        metal.append(db.Box(x + licon // 2 - half, metal_low, x + licon // 2 + half, metal_high))

    sources, drains = metal[0::2], metal[1::2]
    source = db.Box(stripe_left, strap_bottom, stripe_right, strap_top)
    put("met1", source)
    for stripe in sources:
        put("met1", stripe + db.Box(stripe.left, strap_bottom, stripe.right, stripe.top))
    for stripe in drains:
        put("met1", stripe)

    # Drains joined on met2 over the diffusion, across the source stripes
    y = (width - via) // 10 * 5
    for stripe in drains:
        x = stripe.center().x - via // 2
        put("via", db.Box(x, y, x + via, y + via))
    drain = db.Box(
        drains[0].center().x - via // 2 - um(MET_OVER_VIA_END), y - um(MET_OVER_VIA),
        drains[-1].center().x - via // 2 + via + um(MET_OVER_VIA_END), y + via + um(MET_OVER_VIA),
    )
    put("met2", drain)

    # Gate contact row above the diffusion
    contact = max(
        width + um(POLY_LICON_TO_DIFF),
        li_high + um(LI_SPACE),
        metal_high + um(MET1_SPACE) + um(MET1_OVER_MCON),
    )
    pad = licon + 2 * um(POLY_OVER_LICON)
    centre = (gates[0] + gates[-1] + length) // 2
    bar = db.Box(
        min(gates[0], (centre - pad // 2) // 5 * 5), contact - um(POLY_OVER_LICON_END),
        max(gates[-1] + length, (centre - pad // 2) // 5 * 5 + pad), contact + licon + um(POLY_OVER_LICON_END),
    )
    put("poly", bar)
    for x in gates:
        put("poly", db.Box(x, -um(POLY_PAST_DIFF), x + length, bar.top))

    poly_licons = cuts(bar.left + um(POLY_OVER_LICON), bar.right - um(POLY_OVER_LICON), licon, um(LICON_SPACE))
    for x in poly_licons:
        put("licon1", db.Box(x, contact, x + licon, contact + licon))
    put("npc", db.Box(poly_licons[0], contact, poly_licons[-1] + licon, contact + licon).enlarged(um(NPC_OVER_LICON)))

    gate_li = db.Box(
        min(0, poly_licons[0] - um(LI_OVER_LICON_END)), contact,
        max(right, poly_licons[-1] + licon + um(LI_OVER_LICON_END)), contact + licon,
    )
    put("li1", gate_li)
    gate_mcons = cuts(gate_li.left, gate_li.right, mcon, um(MCON_SPACE))
    for x in gate_mcons:
        put("mcon", db.Box(x, contact, x + mcon, contact + mcon))
    gate = db.Box(
        min(stripe_left, gate_mcons[0] - um(MET1_OVER_MCON_END)), contact - um(MET1_OVER_MCON),
        max(stripe_right, gate_mcons[-1] + mcon + um(MET1_OVER_MCON_END)), contact - um(MET1_OVER_MCON) + um(STRAP),
    )
    put("met1", gate)

    gap = um(TAP_GAP)
    clear = db.Box(
        min(-gap, gate.left - um(MET1_SPACE)), min(-gap, strap_bottom - um(MET1_SPACE)),
        max(right + gap, gate.right + um(MET1_SPACE)),
        max(width + gap, contact + licon + um(POLY_LICON_TO_IMPLANT + IMPLANT_OVER_DIFF)),
    )
    return Body(cell, clear, drain, drains[0], gate, source)


def draw_ring(cell: db.Cell, kinds: Kind, inner: db.Box) -> db.Box:
    """Tap ring around inner, with its well and threshold implant; returns the met1 bar on its lower side."""
    layout = cell.layout()

    def put(name: str, shape: db.Box | db.Region) -> None:
        cell.shapes(layer(layout, name)).insert(shape)

    licon, mcon = um(LICON), um(MCON)
    outer = inner.enlarged(um(TAP_WIDTH))
    ring = db.Region(outer) - db.Region(inner)
    put("tap", ring)
    put("li1", ring)
    put(kinds.tap_implant, db.Region(outer.enlarged(um(IMPLANT_OVER_DIFF))) - db.Region(inner.enlarged(-um(IMPLANT_OVER_DIFF))))
    if kinds.well:
        put("nwell", outer.enlarged(um(NWELL_OVER_TAP)))
    if kinds.threshold:
        put(kinds.threshold, inner.enlarged(-um(LVTN_INSET)))

    across = (um(TAP_WIDTH) - licon) // 10 * 5
    inset = um(TAP_OVER_LICON_END)
    for y in (outer.bottom + across, inner.top + across):
        for x in cuts(outer.left + inset, outer.right - inset, licon, um(LICON_SPACE)):
            put("licon1", db.Box(x, y, x + licon, y + licon))
    for x in (outer.left + across, inner.right + across):
        for y in cuts(inner.bottom + inset, inner.top - inset, licon, um(LICON_SPACE)):
            put("licon1", db.Box(x, y, x + licon, y + licon))

    body = db.Box(outer.left, outer.bottom, outer.right, inner.bottom)
    for x in cuts(outer.left + um(MET1_OVER_MCON_END), outer.right - um(MET1_OVER_MCON_END), mcon, um(MCON_SPACE)):
        put("mcon", db.Box(x, outer.bottom + across, x + mcon, outer.bottom + across + mcon))
    put("met1", body)
    return body


def draw_mos(layout: db.Layout, device: Device) -> Drawn:
    """One transistor in its own tap ring, as a primitive cell."""
    kinds = kind_of(device)
    cell = layout.create_cell(device.name)
    body = draw_body(layout, device, f"{device.name}_fingers")
    cell.insert(db.CellInstArray(body.cell.cell_index(), db.Trans()))
    ring = draw_ring(cell, kinds, body.clear)
    return Drawn(cell, {
        "d": ("met1", body.stripe),
        "g": ("met1", body.gate),
        "s": ("met1", body.source),
        "b": ("met1", ring),
    })
