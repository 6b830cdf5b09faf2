"""The two-stage Miller-compensated block with its beta-multiplier bias and start-up."""

from __future__ import annotations

from pathlib import Path

from ondel.description import Block, Device, Net, Pin
from ondel.layout.floorplan import Segment, check_centroid, check_dummies, check_orientation
from ondel.topologies import Part, check_alike, check_groups, dummies, load, place

NAME = "miller"
LAYOUT = True

PINS = (
    ("inp", "input", "left"),
    ("inn", "input", "left"),
    ("out", "output", "right"),
    ("vdd", "supply", "top"),
    ("vss", "ground", "bottom"),
)

# Nets in the kit's terminal order: d g s b, c0 c1, r0 r1 b
PARTS = {
    "M1": Part("nfet_01v8", ("mirror", "inn", "tail", "vss"), "input", ("nfet_01v8_lvt",)),
    "M2": Part("nfet_01v8", ("first", "inp", "tail", "vss"), "input", ("nfet_01v8_lvt",)),
    "M3": Part("pfet_01v8", ("mirror", "mirror", "vdd", "vdd"), "mirror"),
    "M4": Part("pfet_01v8", ("first", "mirror", "vdd", "vdd"), "mirror"),
    "M5": Part("nfet_01v8", ("tail", "nbias", "vss", "vss"), "sink"),
    "M6": Part("pfet_01v8", ("out", "first", "vdd", "vdd")),
    "M7": Part("nfet_01v8", ("out", "nbias", "vss", "vss"), "sink"),
    "CC": Part("cap_mim_m3_1", ("comp", "out")),
    "RZ": Part("res_xhigh_po", ("first", "comp", "vss")),
    "MB1": Part("nfet_01v8", ("ncore", "ncore", "vss", "vss"), "beta"),
    "MB2": Part("nfet_01v8", ("pbias", "ncore", "nsrc", "vss"), "beta"),
    "RB": Part("res_xhigh_po", ("nsrc", "vss", "vss")),
    "MB3": Part("pfet_01v8", ("ncore", "pbias", "vdd", "vdd"), "core"),
    "MB4": Part("pfet_01v8", ("pbias", "pbias", "vdd", "vdd"), "core"),
    "MB5": Part("pfet_01v8", ("nbias", "pbias", "vdd", "vdd"), "core"),
    "MB6": Part("nfet_01v8", ("nbias", "nbias", "vss", "vss"), "sink"),
    "MS1": Part("pfet_01v8", ("pull1", "vss", "vdd", "vdd")),
    "MS2": Part("pfet_01v8", ("pull2", "vss", "pull1", "vdd")),
    "MS3": Part("pfet_01v8", ("start", "vss", "pull2", "vdd")),
    "MS4": Part("nfet_01v8", ("start", "nbias", "vss", "vss")),
    "MS5": Part("nfet_01v8", ("pbias", "start", "vss", "vss")),
}

# Two dummies of each matched group, after the group's first device
DUMMIES = {"input": "MDI", "mirror": "MDM", "sink": "MDS", "beta": "MDB", "core": "MDC"}
# Floorplan, bottom row first. The MiM sits over the sink rows, whose M7 drains are its bottom plate.
SEGMENTS = (
    Segment("sink", ("MDS1", "M5", "MB6", "M7", "MDS2"), split=True),
    Segment("beta", ("MDB1", "MB1", "MB2", "MDB2"), split=True),
    Segment("startup_n", ("MS4", "MS5")),
    Segment("resistors", ("RZ", "RB"), horizontal=True),
    Segment("input", ("MDI1", "M1", "M2", "MDI2"), arrange="centroid"),
    Segment("mirror", ("MDM1", "M3", "M4", "MDM2"), arrange="interdigitated"),
    Segment("second", ("M6",)),
    Segment("core", ("MDC1", "MB3", "MB4", "MB5", "MDC2")),
    Segment("startup_p", ("MS1", "MS2", "MS3")),
    Segment("compensation", ("CC",)),
)

PLACEMENT_RULES = (
    (check_centroid, "M1", "M2"),
    (check_dummies, ("M1", "M2"), ("MDI1", "MDI2")),
    (check_dummies, ("M3", "M4"), ("MDM1", "MDM2")),
    (check_dummies, ("M5", "MB6", "M7"), ("MDS1", "MDS2")),
    (check_dummies, ("MB1", "MB2"), ("MDB1", "MDB2")),
    (check_dummies, ("MB3", "MB4", "MB5"), ("MDC1", "MDC2")),
    (check_orientation, "RB", "RZ"),
)


def load_sizing(path: Path) -> dict:
    return load(path, NAME, PARTS)


def _check_matching(placed: list[Device], sized: dict[str, dict]) -> None:
    """Matched devices share length and finger width, and RB is drawn as RZ is."""
    check_groups(placed)
    check_alike(sized, "RB", "RZ", ("w",), "the bias tracks RZ only at the same width")


def build(sizing: dict, cell: str | None = None) -> Block:
    """The block, named after the sizing's block unless another cell name is given."""
    placed = place(PARTS, sizing["devices"])

    # Kit rules are checked first, as the devices are made, so that an off-grid size is not reported as a mismatch
    _check_matching(placed, sizing["devices"])

    # Dummies: one finger each, every terminal on vss (nfet) or vdd (pfet)
    placed += dummies(placed, DUMMIES)

    pins = [Pin(Net(name), direction, side, "met1") for name, direction, side in PINS]
    return Block(cell or sizing["block"], pins, placed)
