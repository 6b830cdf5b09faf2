"""The rail-to-rail class-AB buffer, with complementary inputs, folded-cascode summing and a class-AB output stage."""

from __future__ import annotations

from pathlib import Path

from ondel.description import Block, Device, Net, Pin
from ondel.topologies import Part, check_alike, check_groups, dummies, load, place
from ondel.topologies.miller import PINS

NAME = "classab"
# This release ships the netlist only, so there are no segments or placement rules yet
LAYOUT = False

# Nets in the kit's terminal order: d g s b, c0 c1, r0 r1 b
PARTS = {
    # Beta-multiplier bias
    "MB1": Part("nfet_01v8", ("ncore", "ncore", "vss", "vss"), "beta"),
    "MB2": Part("nfet_01v8", ("pbias", "ncore", "nsrc", "vss"), "beta"),
    "RB": Part("res_xhigh_po", ("nsrc", "vss", "vss")),
    "MB3": Part("pfet_01v8", ("ncore", "pbias", "vdd", "vdd"), "core"),
    "MB4": Part("pfet_01v8", ("pbias", "pbias", "vdd", "vdd"), "core"),

    # Start-up
    "MS1": Part("pfet_01v8", ("pull1", "vss", "vdd", "vdd")),
    "MS2": Part("pfet_01v8", ("pull2", "vss", "pull1", "vdd")),
    "MS3": Part("pfet_01v8", ("start", "vss", "pull2", "vdd")),
    "MS4": Part("nfet_01v8", ("start", "ncore", "vss", "vss")),
    "MS5": Part("nfet_01v8", ("pbias", "start", "vss", "vss")),

    # V_GS/R reference, flatter over temperature than the beta multiplier
    "MV1": Part("nfet_01v8", ("vd", "vg", "vss", "vss"), "vgs"),
    "MV2": Part("nfet_01v8", ("vm", "vd", "vg", "vss")),
    "RV": Part("res_xhigh_po", ("vg", "vss", "vss")),
    "MV3": Part("pfet_01v8_lvt", ("vm", "vm", "vdd", "vdd"), "vref"),
    "MV4": Part("pfet_01v8_lvt", ("vd", "vm", "vdd", "vdd"), "vref"),
    "MVS": Part("pfet_01v8", ("vd", "vss", "vdd", "vdd")),

    # Class-AB references
    "MQS1": Part("nfet_01v8", ("vabp", "ncore", "vss", "vss"), "beta"),
    "MQS2": Part("nfet_01v8", ("vabp", "vg", "vss", "vss"), "vgs"),
    "MQP1": Part("pfet_01v8_lvt", ("rp", "rp", "vdd", "vdd"), "pout"),
    "MQP2": Part("pfet_01v8_lvt", ("vabp", "vabp", "rp", "vdd"), "abp"),
    "MQT1": Part("pfet_01v8", ("vabn", "pbias", "vdd", "vdd"), "core"),
    "MQT2": Part("pfet_01v8_lvt", ("vabn", "vm", "vdd", "vdd"), "vref"),
    "MQN1": Part("nfet_01v8_lvt", ("rn", "rn", "vss", "vss"), "nout"),
    "MQN2": Part("nfet_01v8_lvt", ("vabn", "vabn", "rn", "vss"), "abn"),

    # Cascode biases and the switch reference
    "MCP": Part("pfet_01v8_lvt", ("bpc", "bpc", "vdd", "vdd")),
    "MCS": Part("nfet_01v8", ("bpc", "ncore", "vss", "vss"), "beta"),
    "MCN": Part("nfet_01v8", ("bnc", "bnc", "vss", "vss")),
    "MCT": Part("pfet_01v8", ("bnc", "pbias", "vdd", "vdd"), "core"),
    "RS1": Part("res_xhigh_po", ("vdd", "vsw", "vss")),
    "RS2": Part("res_xhigh_po", ("vsw", "vss", "vss")),

    # Input stage
    "MTP": Part("pfet_01v8", ("ptail", "pbias", "vdd", "vdd"), "core"),
    "MP1": Part("pfet_01v8_lvt", ("bl", "inn", "ptail", "vdd"), "pinput"),
    "MP2": Part("pfet_01v8_lvt", ("br", "inp", "ptail", "vdd"), "pinput"),
    "MSW": Part("pfet_01v8_lvt", ("sw", "vsw", "ptail", "vdd"), "pinput"),
    "MW1": Part("nfet_01v8_lvt", ("sw", "sw", "vss", "vss"), "switch"),
    "MW2": Part("nfet_01v8_lvt", ("ntail", "sw", "vss", "vss"), "switch"),
    "MN1": Part("nfet_01v8_lvt", ("tl", "inn", "ntail", "vss"), "ninput"),
    "MN2": Part("nfet_01v8_lvt", ("tr", "inp", "ntail", "vss"), "ninput"),

    # Folded-cascode summing
    "MP3": Part("pfet_01v8", ("tl", "pbias", "vdd", "vdd"), "core"),
    "MP4": Part("pfet_01v8", ("tr", "pbias", "vdd", "vdd"), "core"),
    "MP5": Part("pfet_01v8_lvt", ("ml", "bpc", "tl", "vdd"), "pcascode"),
    "MP6": Part("pfet_01v8_lvt", ("pg", "bpc", "tr", "vdd"), "pcascode"),
    "MN5": Part("nfet_01v8_lvt", ("mb", "bnc", "bl", "vss"), "ncascode"),
    "MN6": Part("nfet_01v8_lvt", ("ng", "bnc", "br", "vss"), "ncascode"),
    "MN3": Part("nfet_01v8", ("bl", "mb", "vss", "vss"), "sink"),
    "MN4": Part("nfet_01v8", ("br", "mb", "vss", "vss"), "sink"),

    # Floating current source and class-AB control
    "MFP": Part("pfet_01v8_lvt", ("mb", "vabp", "ml", "vdd"), "abp"),
    "MFN": Part("nfet_01v8_lvt", ("ml", "vabn", "mb", "vss"), "abn"),
    "MABP": Part("pfet_01v8_lvt", ("ng", "vabp", "pg", "vdd"), "abp"),
    "MABN": Part("nfet_01v8_lvt", ("pg", "vabn", "ng", "vss"), "abn"),

    # Output and compensation
    "MOP": Part("pfet_01v8_lvt", ("out", "pg", "vdd", "vdd"), "pout"),
    "MON": Part("nfet_01v8_lvt", ("out", "ng", "vss", "vss"), "nout"),
    "CC1": Part("cap_mim_m3_1", ("c1", "out")),
    "RZ1": Part("res_xhigh_po", ("pg", "c1", "vss")),
    "CC2": Part("cap_mim_m3_1", ("c2", "out")),
    "RZ2": Part("res_xhigh_po", ("ng", "c2", "vss")),
}

# Two dummies of each matched group, after every device of the block.
# The vgs and vref groups have none. They set only the V_GS/R share of the class-AB reference
# currents, so their mismatch moves the output's quiescent current by that share alone. They
# can take dummies with the layout.
DUMMIES = {
    "pinput": "MDP",
    "ninput": "MDN",
    "switch": "MDW",
    "sink": "MDK",
    "core": "MDC",
    "beta": "MDB",
    "pcascode": "MDPC",
    "ncascode": "MDNC",
    "abp": "MDAP",
    "abn": "MDAN",
    "pout": "MDOP",
    "nout": "MDON",
}


def load_sizing(path: Path) -> dict:
    return load(path, NAME, PARTS)


def _check_matching(placed: list[Device], sized: dict[str, dict]) -> None:
    check_groups(placed)

    # Passive pairs
    check_alike(sized, "RZ2", "RZ1", ("w", "l", "count"), "the two compensation branches must be drawn alike")
    check_alike(sized, "CC2", "CC1", ("w", "l", "count"), "the two compensation branches must be drawn alike")
    check_alike(sized, "RV", "RB", ("w",), "both reference currents follow one sheet resistance only at the same width")


def build(sizing: dict, cell: str | None = None) -> Block:
    """The block, named after the sizing's block unless another cell name is given."""
    placed = place(PARTS, sizing["devices"])

    # Kit rules are checked first, as the devices are made, so that an off-grid size is not reported as a mismatch
    _check_matching(placed, sizing["devices"])
    placed += dummies(placed, DUMMIES)

    pins = [Pin(Net(name), direction, side, "met1") for name, direction, side in PINS]
    return Block(cell or sizing["block"], pins, placed)
