"""Placement of a block's devices in rows of shared tap rings.

A topology lists its segments, bottom row first. Each segment is a run of devices that sits in one
row, and devices of one kind that end up side by side in a row share a tap ring. A matched pair is
cut into units of one or two fingers and arranged as a common centroid (ABBA...) or interdigitated
(ABAB...), with the group's dummies at both ends. Long devices are cut into islands of at most
MAX_FINGERS fingers so that a segment marked split can fill several rows.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from ondel.description import Block, Device

MAX_FINGERS = 26
ARRANGEMENTS = ("row", "centroid", "interdigitated")


class PlacementError(ValueError):
    """A floorplan that breaks one of our placement rules."""


@dataclass(frozen=True)
class Segment:
    """Devices placed side by side; for a matched pair, (dummy, A, B, dummy)."""

    name: str
    devices: tuple[str, ...]
    arrange: str = "row"
    split: bool = False
    horizontal: bool = False     # resistors turned to run along x

    def __post_init__(self) -> None:
        if self.arrange not in ARRANGEMENTS:
            raise PlacementError(f"segment {self.name}: arrangement {self.arrange!r} is not one of {', '.join(ARRANGEMENTS)}")
        if self.arrange != "row" and len(self.devices) != 4:
            raise PlacementError(f"segment {self.name}: a {self.arrange} pair is given as dummy, A, B, dummy")


@dataclass(frozen=True)
class Island:
    """Some fingers of one device, drawn as a diffusion of their own (or one passive)."""

    name: str
    device: Device
    fingers: int
    horizontal: bool = False

    @property
    def family(self) -> str:
        return self.device.kit.family

    @property
    def ring(self) -> str:
        """The tap ring it can share: the device kind, or 'res' for every resistor."""
        return "res" if self.family == "res" else self.device.kind


@dataclass
class Run:
    """One segment's islands in order, and whether they may wrap onto the next row."""

    segment: Segment
    islands: list[Island] = field(default_factory=list)


def _units(device: Device, arrange: str) -> tuple[int, int]:
    """Fingers per unit and units per device of a matched pair."""
    fingers = device.nf
    if arrange == "centroid":
        if fingers % 4 == 0:
            return 2, fingers // 2
        if fingers % 2 == 0:
            return 1, fingers
        raise PlacementError(f"device {device.name}: nf = {fingers} is odd, so no common centroid in one row")
    if fingers % 2 == 0:
        return 2, fingers // 2
    return 1, fingers


def pair_order(units: int, arrange: str) -> str:
    """The unit sequence of a matched pair, A and B, units of each."""
    if units < 1:
        raise PlacementError(f"a matched pair needs at least one unit of each device, not {units}")
    if arrange == "centroid":
        if units % 2:
            raise PlacementError(f"a common centroid in one row needs an even number of units of each device, not {units}")
        return "ABBA" * (units // 2)
    return "AB" * units


def _cut(device: Device, limit: int = MAX_FINGERS) -> list[int]:
    """Fingers of each island of a long device, as even as whole numbers allow."""
    count = math.ceil(device.nf / limit)
    base, extra = divmod(device.nf, count)
    return [base + (1 if index < extra else 0) for index in range(count)]


def expand(block: Block, segments: tuple[Segment, ...]) -> list[Run]:
    """Every segment's islands, left to right; every device of the block is placed exactly once."""
    by_name = {device.name: device for device in block.devices}
    placed: set[str] = set()
    runs = []
    for segment in segments:
        names: list[str] = []
        for name in segment.devices:
            if name not in by_name:
                raise PlacementError(f"segment {segment.name}: device {name} is not in block {block.name}")
            names.append(name)
            if segment.arrange != "row" and by_name[name].kit.family != "mos":
                raise PlacementError(f"segment {segment.name}: {name} is a {by_name[name].kind}, and only transistors are matched in a pair")
            # Passives in parallel follow their first instance
            index = 2
            while f"{name}{index}" in by_name and by_name[name].kit.family != "mos":
                names.append(f"{name}{index}")
                index += 1
        for name in names:
            if name in placed:
                raise PlacementError(f"segment {segment.name}: device {name} is placed twice")
            placed.add(name)

        run = Run(segment)
        if segment.arrange == "row":
            for name in names:
                device = by_name[name]
                if device.kit.family == "mos":
                    pieces = _cut(device)
                    for index, fingers in enumerate(pieces, 1):
                        label = name if len(pieces) == 1 else f"{name}_{index}"
                        run.islands.append(Island(label, device, fingers))
                else:
                    run.islands.append(Island(name, device, 1, segment.horizontal))
        else:
            first, a, b, last = (by_name[name] for name in names)
            if a.nf != b.nf or abs(a.w - b.w) > 1e-9 or abs(a.l - b.l) > 1e-9:
                raise PlacementError(f"segment {segment.name}: {a.name} and {b.name} differ in size, so they cannot be matched")
            size, units = _units(a, segment.arrange)
            run.islands.append(Island(first.name, first, first.nf))
            counts = {"A": 0, "B": 0}
            for letter in pair_order(units, segment.arrange):
                counts[letter] += 1
                device = a if letter == "A" else b
                run.islands.append(Island(f"{device.name}_{counts[letter]}", device, size))
            run.islands.append(Island(last.name, last, last.nf))
        runs.append(run)

    missing = [device.name for device in block.devices if device.name not in placed]
    if missing:
        raise PlacementError(f"block {block.name}: no segment places {', '.join(missing)}")

    # Island cells are named after their devices, so a name such as M7_1 must stay free
    seen: set[str] = set()
    for run in runs:
        for island in run.islands:
            if island.name in seen or (island.name in by_name and by_name[island.name] is not island.device):
                raise PlacementError(f"segment {run.segment.name}: island {island.name} takes the name of another device or island")
            seen.add(island.name)
    return runs


# Placement rules, checked on the placed islands (name, device, x of the centre, fingers)

@dataclass(frozen=True)
class Placed:
    island: str
    device: str
    x: float
    fingers: int
    row: int = 0
    horizontal: bool = False


def check_centroid(placed: list[Placed], a: str, b: str, tolerance: float = 0.01) -> None:
    """A and B share one row, their finger-weighted centres meet, and the order reads the same backwards."""
    mine = [item for item in placed if item.device in (a, b)]
    if not mine:
        raise PlacementError(f"common centroid of {a} and {b}: neither is placed")
    rows = {item.row for item in mine}
    if len(rows) != 1:
        raise PlacementError(f"common centroid of {a} and {b}: split over rows {sorted(rows)}")
    centres = {}
    for name in (a, b):
        items = [item for item in mine if item.device == name]
        if not items:
            raise PlacementError(f"common centroid of {a} and {b}: {name} is not placed")
        centres[name] = sum(item.x * item.fingers for item in items) / sum(item.fingers for item in items)
    if abs(centres[a] - centres[b]) > tolerance:
        raise PlacementError(
            f"common centroid of {a} and {b}: centres at {centres[a]:.3f} and {centres[b]:.3f} um differ by more than {tolerance:g} um"
        )
    order = [item.device for item in sorted(mine, key=lambda item: item.x)]
    if order != order[::-1]:
        raise PlacementError(f"common centroid of {a} and {b}: the order {' '.join(order)} is not symmetric")


def check_dummies(placed: list[Placed], devices: tuple[str, ...], dummies: tuple[str, str]) -> None:
    """The group's two dummies are its first and last islands, rows taken bottom up and x left to right."""
    if len(set(dummies)) != 2:
        raise PlacementError(f"dummies {' and '.join(dummies)}: a group needs two different dummies")
    mine = sorted((item for item in placed if item.device in devices or item.device in dummies), key=lambda item: (item.row, item.x))
    if not mine:
        raise PlacementError(f"dummies {' and '.join(dummies)}: the group is not placed")
    ends = {mine[0].device, mine[-1].device}
    if ends != set(dummies):
        raise PlacementError(
            f"dummies {' and '.join(dummies)}: the group ends in {mine[0].device} and {mine[-1].device}"
        )


def check_orientation(placed: list[Placed], first: str, second: str) -> None:
    """Two resistors run the same way, in the same row, every island of each."""
    items = [item for item in placed if item.device in (first, second)]
    for name in (first, second):
        if not any(item.device == name for item in items):
            raise PlacementError(f"orientation of {first} and {second}: {name} is not placed")
    if len({item.horizontal for item in items}) > 1:
        raise PlacementError(f"orientation of {first} and {second}: one runs along x, the other along y")
    rows = sorted({item.row for item in items})
    if len(rows) > 1:
        raise PlacementError(f"orientation of {first} and {second}: rows {' and '.join(map(str, rows))}")
