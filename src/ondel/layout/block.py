"""A block's layout from its typed description and its topology's segments.

Islands are packed into rows, and every run of one kind in a row shares a tap ring. Each terminal
is a bar (a gate or source strap on met1, a drain strap on met2, a ring's lower side, a resistor
head) from which a met2 stub runs straight up or down into the channel between two rows. There
every net has a met1 track, and nets that reach more than one channel, a pin or the MiM climb a
met2 trunk in the margin left or right of the rows. Stubs in one channel never share a column, so
the two layers never cross on one net's behalf. The MiM sits over the lowest rows at the right,
with its plates brought out to their trunks on met3 and met4.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ondel.description import Block, DescriptionError
from ondel.layout import floorplan
from ondel.layout.floorplan import Island, PlacementError, Placed, Segment
from ondel.layout.primitives import mim, mos, resistor
from ondel.layout.tech import DBU, LABELS, PINS, box, layer, um

# Routing, in um
VIA = 0.15
VIA_END = 0.085
WIRE = 0.26                 # met1 tracks and met2 stubs and trunks
COLUMN_PITCH = 0.42         # stub to stub in one channel, met2 0.14 apart
TRACK_SPACE = 0.2
CHANNEL_EDGE = 0.4          # a row's outer edge to the nearest track
CHANNEL_MIN = 1.6
RAIL = 0.6
TRUNK_PITCH = 0.6
TRUNK_GAP = 1.2             # rows to the nearest trunk
EDGE = 0.8                  # outermost trunk or pad to the boundary
PIN_LENGTH = 1.0

# Placement, in um
ISLAND_SPACE = 0.8          # diffusion to diffusion in one ring
PIECE_GAP = 1.6             # ring to ring in one row
RESISTOR_SPACE = 0.4        # added between neighbouring resistors

# MiM plates to their trunks
VIA2 = 0.2
VIA3 = 0.2
PAD = 0.5
MIM_LIFT = 0.6              # the lowest row's outer edge to the MiM's met3
MIM_SPACE = 2.0             # met3 to met3 of stacked MiMs, over capm.2b's 1.2


class LayoutError(ValueError):
    """A block that the floorplan cannot draw."""


@dataclass
class Bar:
    net: str
    box: db.Box
    metal: str
    up: bool
    owner: str


@dataclass
class Drawn:
    """An island drawn in a cell of its own, in the coordinates of its ring piece."""

    island: Island
    cell: db.Cell
    trans: db.Trans
    clear: db.Box
    bars: list[Bar]


@dataclass
class Piece:
    ring: str
    members: list[Drawn] = field(default_factory=list)
    x: int = 0              # ring's outer left edge in the row


@dataclass
class Row:
    pieces: list[Piece] = field(default_factory=list)
    y: int = 0
    height: int = 0


# Overlap of neighbouring clear boxes, and ring width, for each ring. Resistors in one ring sit
# further apart than their clear boxes, for the 0.84 um between their urpm marks (urpm.2).
def _overlap(ring: str) -> int:
    if ring == "res":
        return -um(RESISTOR_SPACE)
    return um(2 * mos.TAP_GAP - ISLAND_SPACE)


def _ring_width(ring: str) -> int:
    return um(resistor.RING_WIDTH if ring == "res" else mos.TAP_WIDTH)


def _draw_island(layout: db.Layout, island: Island) -> Drawn:
    device = island.device
    nets = {terminal: net.name for terminal, net in device.terminals.items()}
    if island.family == "mos":
        body = mos.draw_body(layout, device, island.name, island.fingers)
        bars = [
            Bar(nets["d"], body.drain, "met2", True, island.name),
            Bar(nets["g"], body.gate, "met1", True, island.name),
            Bar(nets["s"], body.source, "met1", False, island.name),
        ]
        return Drawn(island, body.cell, db.Trans(), body.clear, bars)
    if island.family == "res":
        body = resistor.draw_body(layout, device, island.name)
        trans = db.Trans(db.Trans.R90) if island.horizontal else db.Trans()
        bars = [Bar(nets[terminal], trans * head, "met1", True, island.name) for terminal, head in zip(("r0", "r1"), body.heads)]
        return Drawn(island, body.cell, trans, trans * body.clear, bars)
    raise LayoutError(f"device {device.name}: a {device.kind} has no place in a row")


def _moved(drawn: Drawn, shift: db.Vector) -> Drawn:
    move = db.Trans(shift)
    bars = [Bar(bar.net, move * bar.box, bar.metal, bar.up, bar.owner) for bar in drawn.bars]
    return Drawn(drawn.island, drawn.cell, move * drawn.trans, move * drawn.clear, bars)


def _advance(drawn: Drawn) -> int:
    return drawn.clear.width() - _overlap(drawn.island.ring)


def _fresh(drawn: Drawn) -> int:
    """Width of a new ring holding only this island."""
    return drawn.clear.width() + 2 * _ring_width(drawn.island.ring)


def pack(runs: list[floorplan.Run], drawn: dict[str, Drawn], width: int) -> list[Row]:
    """Rows of pieces, filled left to right; a run that may not split starts a row when it does not fit."""
    rows = [Row()]
    cursor = 0

    def cost(island: Island) -> int:
        item = drawn[island.name]
        row = rows[-1]
        if row.pieces and row.pieces[-1].ring == island.ring:
            return _advance(item)
        return _fresh(item) + (um(PIECE_GAP) if row.pieces else 0)

    def add(island: Island) -> None:
        nonlocal cursor
        row = rows[-1]
        step = cost(island)
        if not (row.pieces and row.pieces[-1].ring == island.ring):
            row.pieces.append(Piece(island.ring))
        row.pieces[-1].members.append(drawn[island.name])
        cursor += step

    for run in runs:
        islands = [island for island in run.islands if island.family != "mim"]
        if not islands:
            continue
        if not run.segment.split:
            need = cost(islands[0]) + sum(_advance(drawn[island.name]) for island in islands[1:])
            if rows[-1].pieces and cursor + need > width:
                rows.append(Row())
                cursor = 0
        for island in islands:
            if run.segment.split and rows[-1].pieces and cursor + cost(island) > width:
                rows.append(Row())
                cursor = 0
            add(island)
    return [row for row in rows if row.pieces]


def _arrange(rows: list[Row]) -> None:
    """Members side by side on their body origins, pieces side by side, each row from y = 0."""
    for row in rows:
        x = 0
        for index, piece in enumerate(row.pieces):
            if index:
                x += um(PIECE_GAP)
            piece.x = x
            ring = _ring_width(piece.ring)
            bottom = min(item.clear.bottom for item in piece.members)
            left = x + ring
            placed = []
            for item in piece.members:
                shift = db.Vector(left - item.clear.left, ring - bottom)
                placed.append(_moved(item, shift))
                left += _advance(item)
            piece.members = placed
            x = _inner(piece).right + ring
        row.height = max(_inner(piece).top + _ring_width(piece.ring) for piece in row.pieces)


def _inner(piece: Piece) -> db.Box:
    inner = db.Box()
    for item in piece.members:
        inner += item.clear
    return inner


@dataclass
class Channel:
    index: int
    stubs: list[tuple[Bar, int]] = field(default_factory=list)     # bar and column x
    tracks: dict[str, int] = field(default_factory=dict)           # net to track index
    spans: dict[str, list[int]] = field(default_factory=dict)      # net to [left, right]
    widths: list[int] = field(default_factory=list)
    y: int = 0
    height: int = 0
    track_y: list[int] = field(default_factory=list)               # bottom edge of each track


def _column(used: list[int], low: int, high: int, centre: int, pitch: int) -> int | None:
    """The free column nearest to centre in [low, high], on the 5 nm grid."""
    low, high = -(-low // 5) * 5, high // 5 * 5
    if high < low:
        return None
    blocked = sorted((other - pitch + 5, other + pitch - 5) for other in used if other + pitch > low and other - pitch < high)
    free = []
    start = low
    for left, right in blocked:
        if left > start:
            free.append((start, min(left - 5, high)))
        start = max(start, right + 5)
    if start <= high:
        free.append((start, high))
    best = None
    for left, right in free:
        if right < left:
            continue
        x = min(max(centre // 5 * 5, left), right)
        if best is None or abs(x - centre) < abs(best - centre):
            best = x
    return best


def _stub_range(bar: Bar) -> tuple[int, int]:
    half = um(WIRE) // 2
    if bar.metal == "met1":
        inset = um(VIA / 2 + VIA_END)
    else:
        inset = half
    return bar.box.left + max(inset, half), bar.box.right - max(inset, half)


@dataclass
class Layout:
    """The drawn block with what its views need."""

    layout: db.Layout
    top: db.Cell
    placed: list[Placed]
    boundary: db.Box
    pins: dict[str, db.Box]


def draw(block: Block, segments: tuple[Segment, ...], width: float | None = None) -> Layout:
    """Place, route and label the block."""
    runs = floorplan.expand(block, segments)
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(block.name)

    drawn: dict[str, Drawn] = {}
    capacitors: list[Island] = []
    for run in runs:
        for island in run.islands:
            if island.family == "mim":
                capacitors.append(island)
            else:
                drawn[island.name] = _draw_island(layout, island)
    if len({(island.device.terminals["c0"], island.device.terminals["c1"]) for island in capacitors}) > 1:
        raise LayoutError(f"block {block.name}: the floorplan places MiMs in parallel only, on one pair of nets")

    # Row width: the widest run that may not split, or a square's side
    fixed = 0
    area = 0
    for run in runs:
        items = [drawn[island.name] for island in run.islands if island.name in drawn]
        if not items:
            continue
        if not run.segment.split:
            fixed = max(fixed, _fresh(items[0]) + sum(_advance(item) for item in items[1:]))
        area += sum(_advance(item) * (item.clear.height() + um(4.0)) for item in items)
    row_width = um(width) if width else max(fixed, int(area**0.5))
    rows = pack(runs, drawn, row_width)
    _arrange(rows)

    pins = {pin.net.name: pin for pin in block.pins}
    for pin in block.pins:
        if pin.layer != "met1":
            raise LayoutError(f"pin {pin.net.name}: the floorplan labels pins on met1, not {pin.layer}")
    ring_nets = _ring_nets(block)

    # Bars in row coordinates, with the rings' lower sides
    row_bars: list[list[Bar]] = []
    for row in rows:
        bars = []
        for piece in row.pieces:
            for item in piece.members:
                bars.extend(item.bars)
            inner = _inner(piece)
            ring = _ring_width(piece.ring)
            lower = db.Box(inner.left - ring, inner.bottom - ring, inner.right + ring, inner.bottom)
            bars.append(Bar(ring_nets[piece.ring], lower, "met1", False, f"ring of {piece.members[0].island.name}"))
        row_bars.append(bars)

    # Columns in each channel: channel i lies under row i, and the last one over the top row
    channels = [Channel(index) for index in range(len(rows) + 1)]
    # The narrowest bars choose first, as a drain strap of one stripe has one column
    waiting: list[list[Bar]] = [[] for _ in channels]
    for index, bars in enumerate(row_bars):
        for bar in bars:
            waiting[index + 1 if bar.up else index].append(bar)
    for channel, bars in zip(channels, waiting):
        for bar in sorted(bars, key=lambda bar: (_stub_range(bar)[1] - _stub_range(bar)[0], bar.box.left, bar.box.bottom)):
            low, high = _stub_range(bar)
            x = _column([column for _, column in channel.stubs], low, high, (low + high) // 2, um(COLUMN_PITCH))
            if x is None:
                raise LayoutError(f"{bar.owner}: no free column for net {bar.net} in channel {channel.index}")
            channel.stubs.append((bar, x))

    region_right = max(_inner(row.pieces[-1]).right + _ring_width(row.pieces[-1].ring) for row in rows)

    # Places of each net: channels, rails and the MiM
    supply = next((pin.net.name for pin in block.pins if pin.direction == "supply"), None)
    ground = next((pin.net.name for pin in block.pins if pin.direction == "ground"), None)
    places: dict[str, set] = {}
    for channel in channels:
        for bar, _ in channel.stubs:
            places.setdefault(bar.net, set()).add(channel.index)
    if ground:
        places.setdefault(ground, set()).add(0)
    if supply:
        places.setdefault(supply, set()).add(len(rows))
    capacitor = capacitors[0] if capacitors else None
    plates: dict[str, str] = {}
    if capacitor:
        plates = {"top": capacitor.device.terminals["c0"].name, "bottom": capacitor.device.terminals["c1"].name}
        for net in plates.values():
            places.setdefault(net, set()).add("mim")

    for pin in block.pins:
        if pin.net.name not in places:
            raise LayoutError(f"pin {pin.net.name}: no device terminal reaches it")

    # Trunk side and order
    def mean_column(net: str) -> float:
        xs = [x for channel in channels for bar, x in channel.stubs if bar.net == net]
        return sum(xs) / len(xs) if xs else 0

    # The MiM goes to the side of its top plate's other terminals, to keep that node short
    mim_side = "right"
    if capacitor and mean_column(plates["top"]) < region_right / 2:
        mim_side = "left"

    trunked = [net for net, where in places.items() if len(where) > 1]
    sides: dict[str, str] = {}
    for net in trunked:
        pin = pins.get(net)
        if net in plates.values():
            sides[net] = mim_side
        elif pin is not None and pin.side in ("left", "right"):
            sides[net] = pin.side
        else:
            sides[net] = "left" if mean_column(net) < region_right / 2 else "right"
    order = sorted(trunked, key=lambda net: (net not in plates.values(), net != plates.get("bottom"), net))
    trunk_x: dict[str, int] = {}
    count = {"left": 0, "right": 0}
    for net in order:
        side = sides[net]
        offset = um(TRUNK_GAP) + count[side] * um(TRUNK_PITCH)
        trunk_x[net] = -offset if side == "left" else region_right + offset
        count[side] += 1

    left_edge = min([0, *trunk_x.values()]) - um(EDGE)
    right_edge = max([region_right, *trunk_x.values()]) + um(EDGE)
    if capacitor:
        right_edge = max(right_edge, trunk_x[plates["top"]] + um(PAD) + um(EDGE))
        left_edge = min(left_edge, trunk_x[plates["top"]] - um(PAD) - um(EDGE))

    # Tracks: rails first, then the left-edge packing of every other net's span
    pin_channel: dict[str, int] = {}
    for net, where in places.items():
        pin = pins.get(net)
        numbered = sorted(place for place in where if place != "mim")
        if pin is not None and pin.side in ("left", "right") and numbered:
            pin_channel[net] = numbered[0]

    half_via = um(VIA / 2 + VIA_END)
    for channel in channels:
        spans: dict[str, list[int]] = {}
        for bar, x in channel.stubs:
            span = spans.setdefault(bar.net, [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)
        rails = []
        if channel.index == 0 and ground:
            rails.append(ground)
        if channel.index == len(rows) and supply:
            rails.append(supply)
        for net in rails:
            spans[net] = [left_edge, right_edge]
        for net, span in spans.items():
            if net in rails:
                continue
            if net in trunk_x:
                span[0], span[1] = min(span[0], trunk_x[net]), max(span[1], trunk_x[net])
            span[0] -= half_via
            span[1] += half_via
            if pin_channel.get(net) == channel.index:
                if pins[net].side == "left":
                    span[0] = left_edge
                else:
                    span[1] = right_edge
        channel.spans = spans

        ends: list[int] = []
        for net in rails if channel.index == 0 else []:
            channel.tracks[net] = len(ends)
            ends.append(right_edge + um(TRACK_SPACE))
            channel.widths.append(um(RAIL))
        for net in sorted((net for net in spans if net not in rails), key=lambda net: (spans[net][0], net)):
            for index, end in enumerate(ends):
                if channel.widths[index] == um(WIRE) and end + um(TRACK_SPACE) <= spans[net][0]:
                    channel.tracks[net] = index
                    ends[index] = spans[net][1]
                    break
            else:
                channel.tracks[net] = len(ends)
                ends.append(spans[net][1])
                channel.widths.append(um(WIRE))
        for net in rails if channel.index != 0 else []:
            channel.tracks[net] = len(ends)
            ends.append(right_edge)
            channel.widths.append(um(RAIL))

    # Heights, from the bottom rail up
    y = 0
    for index, channel in enumerate(channels):
        channel.y = y
        edge = 0 if index == 0 else um(CHANNEL_EDGE)
        cursor = y + edge
        for width in channel.widths:
            channel.track_y.append(cursor)
            cursor += width + um(TRACK_SPACE)
        top_edge = 0 if index == len(rows) else um(CHANNEL_EDGE)
        channel.height = max(cursor - um(TRACK_SPACE) + top_edge - y, um(CHANNEL_MIN) if 0 < index < len(rows) else 0)
        y += channel.height
        if index < len(rows):
            rows[index].y = y
            y += rows[index].height

    def track_centre(channel: Channel, net: str) -> int:
        index = channel.tracks[net]
        return channel.track_y[index] + channel.widths[index] // 2

    def put(name: str, shape: db.Box) -> None:
        top.shapes(layer(layout, name)).insert(shape)

    def via1(x: int, y: int) -> None:
        half = um(VIA) // 2
        put("via", db.Box(x - half, y - half, x + half, y + half))

    wire = um(WIRE)

    # Islands and rings
    placed: list[Placed] = []
    for number, row in enumerate(rows):
        lift = db.Trans(db.Vector(0, row.y))
        for piece in row.pieces:
            for item in piece.members:
                top.insert(db.CellInstArray(item.cell.cell_index(), lift * item.trans))
                centre = (lift * item.clear).center()
                placed.append(Placed(item.island.name, item.island.device.name, centre.x * DBU, item.island.fingers, number, item.island.horizontal))
            inner = lift * _inner(piece)
            if piece.ring == "res":
                resistor.draw_ring(top, inner)
            else:
                mos.draw_ring(top, mos.KINDS[piece.ring], inner)

    # Stubs and tracks
    for channel in channels:
        for bar, x in channel.stubs:
            row = rows[channel.index - 1] if bar.up else rows[channel.index]
            shape = db.Trans(db.Vector(0, row.y)) * bar.box
            target = track_centre(channel, bar.net)
            via1(x, target)
            if bar.metal == "met1":
                via1(x, shape.center().y)
                near = shape.center().y - half_via if bar.up else shape.center().y + half_via
            else:
                near = shape.bottom if bar.up else shape.top
            far = target + half_via if bar.up else target - half_via
            low, high = sorted((near, far))
            put("met2", db.Box(x - wire // 2, low, x + wire // 2, high))
        for net, index in channel.tracks.items():
            bottom = channel.track_y[index]
            left, right = channel.spans[net]
            put("met1", db.Box(left, bottom, right, bottom + channel.widths[index]))

    # The MiMs over the lowest rows, stacked, each with its met3 tab towards its trunks
    mim_places: dict[str, list[int]] = {}
    base = rows[0].y + um(MIM_LIFT)
    outward = 1 if mim_side == "right" else -1
    for capacitor in capacitors:
        cell = mim.draw_mim(layout, capacitor.device).cell
        plate = db.Box(0, 0, um(capacitor.device.w), um(capacitor.device.l))
        margin = um(mim.MET3_CAPM_ENCLOSURE)
        tab = um(mim.BOTTOM_TAB)
        edge = region_right if mim_side == "right" else 0

        # The drawer puts the tab left of the plate; R180 turns the plate to (-w, -l)..(0, 0) and the tab to its right
        if mim_side == "right":
            trans = db.Trans(db.Trans.R180, db.Vector(edge - margin - tab, base + margin + plate.height()))
        else:
            trans = db.Trans(db.Vector(edge + margin + tab, base + margin))
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        capm = trans * plate
        base = capm.top + margin + um(MIM_SPACE)
        pad = um(PAD)
        inner = capm.right if mim_side == "right" else capm.left

        bottom_net, top_net = plates["bottom"], plates["top"]
        xb, xt = trunk_x[bottom_net], trunk_x[top_net]
        yb = capm.bottom + pad
        put("met3", db.Box(edge - outward * (tab // 2), yb - pad // 2, xb + outward * (pad // 2), yb + pad // 2))
        put("met2", _square(xb, yb, pad))
        put("via2", _square(xb, yb, um(VIA2)))
        mim_places.setdefault(bottom_net, []).append(yb)

        yt = capm.top - 2 * pad
        put("met4", db.Box(inner - outward * pad, yt - pad // 2, xt + outward * (pad // 2), yt + pad // 2))
        put("via3", _square(xt, yt, um(VIA3)))
        put("met3", db.Box(xt - pad // 2, yt - 2 * pad, xt + pad // 2, yt + pad // 2))
        low = yt - 3 * pad // 2
        put("via2", _square(xt, low, um(VIA2)))
        put("met2", _square(xt, low, pad))
        mim_places.setdefault(top_net, []).append(low)
        placed.append(Placed(capacitor.name, capacitor.device.name, capm.center().x * DBU, 1, 0, False))

    # Trunks
    for net, x in trunk_x.items():
        ys = []
        for place in places[net]:
            if place == "mim":
                ys.extend(mim_places[net])
                continue
            channel = channels[place]
            centre = track_centre(channel, net)
            via1(x, centre)
            ys.append(centre)
        put("met2", db.Box(x - wire // 2, min(ys) - half_via, x + wire // 2, max(ys) + half_via))

    # Pins on met1 at their sides
    shapes: dict[str, db.Box] = {}
    for pin in block.pins:
        net = pin.net.name
        if net in (ground, supply) and pin.side in ("bottom", "top"):
            channel = channels[0] if net == ground else channels[-1]
            index = channel.tracks[net]
            bottom = channel.track_y[index]
            shape = db.Box(left_edge, bottom, right_edge, bottom + channel.widths[index])
        elif pin.side in ("left", "right"):
            channel = channels[pin_channel[net]]
            index = channel.tracks[net]
            bottom = channel.track_y[index]
            if pin.side == "left":
                shape = db.Box(left_edge, bottom, left_edge + um(PIN_LENGTH), bottom + wire)
            else:
                shape = db.Box(right_edge - um(PIN_LENGTH), bottom, right_edge, bottom + wire)
        else:
            raise LayoutError(f"pin {net}: a {pin.direction} pin on the {pin.side} side has no place in this floorplan")
        shapes[net] = shape
        top.shapes(layout.layer(*PINS["met1"])).insert(shape)
        top.shapes(layout.layer(*LABELS["met1"])).insert(db.Text(net, db.Trans(shape.center().to_v())))

    # Boundary's lower-left corner at the origin, as LEF readers take it
    corner = top.bbox().p1
    move = db.Trans(-corner.x, -corner.y)
    top.transform(move)
    boundary = top.bbox()
    put("prboundary", boundary)
    shapes = {net: move * shape for net, shape in shapes.items()}
    placed = [Placed(item.island, item.device, item.x - corner.x * DBU, item.fingers, item.row, item.horizontal) for item in placed]
    return Layout(layout, top, placed, boundary, shapes)


def _square(x: int, y: int, size: int) -> db.Box:
    half = size // 2
    return db.Box(x - half, y - half, x + half, y + half)


def _ring_nets(block: Block) -> dict[str, str]:
    """The net that each kind of ring ties to: the ground pin for p taps, the supply pin for n wells."""
    ground = next((pin.net.name for pin in block.pins if pin.direction == "ground"), None)
    supply = next((pin.net.name for pin in block.pins if pin.direction == "supply"), None)
    if ground is None or supply is None:
        raise LayoutError(f"block {block.name}: a floorplan needs a supply and a ground pin for its rings")
    nets = {"res": ground}
    for kind, spec in mos.KINDS.items():
        nets[kind] = supply if spec.well else ground
    return nets


def check(drawn: Layout, rules: tuple) -> None:
    """The topology's placement rules on the drawn block."""
    for rule, *arguments in rules:
        rule(drawn.placed, *arguments)


def write_gds(layout: db.Layout, path: Path) -> Path:
    """GDS without the writer's time stamps, so that two builds give the same bytes."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path
