"""Specification of a block as the sizer reads it, in SI units."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ondel.description import KIT, NAME_PATTERN, RESISTOR_WIDTHS
from ondel.files import read_text
from ondel.topologies import TOPOLOGIES, known

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TRANSISTORS = tuple(name for name, device in KIT.items() if device.family == "mos")


class SpecError(ValueError):
    """A specification file that the sizer cannot use."""


@dataclass(frozen=True)
class Limits:
    dc_gain_db: float
    ugf_hz: float
    phase_margin_deg: float
    supply_current_a: float
    offset_sigma_v: float
    area_um2: float
    slew_v_per_s: float


@dataclass(frozen=True)
class Design:
    gbw_hz: float
    phase_margin_deg: float
    dc_gain_margin_db: float
    stage1: str
    stage2: str
    mirror_length_um: float
    min_width_um: float
    min_input_area_um2: float
    min_mirror_area_um2: float
    tail_vds_min_v: float
    phase_margin_worst_deg: float
    wiring_ff: float
    supply_reserve_pct: float
    crossover_reserve_pct: float
    step_v: float
    finger_max_um: float
    resistor_width_um: float


@dataclass(frozen=True)
class Bias:
    nfet: str
    pfet: str
    ratio: float
    beta_k: int
    beta_fingers: int
    beta_finger_um: float
    beta_length_um: float
    sink_diode_fingers: int
    sink_finger_um: float
    sink_length_um: float
    core_fingers: int
    core_finger_um: float
    core_length_um: float


# Stretch rows that the sizer may buy with current left under the supply row, after every binding row holds
STRETCH_ROWS = ("slew", "light_load_margin")


@dataclass(frozen=True)
class Stretch:
    buy: tuple[str, ...]
    cload_light: float       # F, the load of the light-load margin row


@dataclass(frozen=True)
class Spec:
    block: str
    topology: str
    cload: float
    cload_min: float
    feedback: float
    vdd_min: float
    vdd_nominal: float
    vdd_max: float
    temperatures: tuple[float, float, float]
    corners: tuple[str, ...]
    signoff_corners: dict[str, tuple[str, str]]
    limits: Limits
    design: Design
    bias: Bias
    stretch: Stretch


# Numeric kinds and the range each one accepts
RANGES = {
    "positive": (lambda value: value > 0, "must be positive and finite"),
    "margin": (lambda value: value >= 0, "must be zero or more and finite"),
    "phase": (lambda value: 0 < value < 90, "must be greater than 0 and below 90 degrees"),
    "feedback": (lambda value: 0 < value <= 1, "must be greater than 0 and at most 1"),
    "temperature": (lambda value: -55 <= value <= 175, "must lie within -55 to 175 C"),
    "count": (lambda value: value >= 1 and value == int(value), "must be a whole number of at least 1"),
    "length": (lambda value: value in (0.5, 1.0, 2.0, 4.0), "must be a characterised length (0.5, 1, 2 or 4 um)"),
    "percent": (lambda value: 0 <= value < 100, "must be at least 0 and below 100"),
    "resistor_width": (lambda value: value in RESISTOR_WIDTHS, "must be a res_xhigh_po width (" + ", ".join(f"{w:g}" for w in RESISTOR_WIDTHS) + " um)"),
}
PASSIVE_CORNERS = ("typical", "low", "high")

SCHEMA = {
    "load": {"cload_pf": "positive", "cload_min_pf": "positive", "feedback": "feedback"},
    "supply": {"vdd_min": "positive", "vdd_nominal": "positive", "vdd_max": "positive"},
    "temperature": {"min_c": "temperature", "nominal_c": "temperature", "max_c": "temperature"},
    "process": {"corners": "corners", "signoff": "signoff_corners"},
    "limits": {
        "dc_gain_db": "positive",
        "ugf_mhz": "positive",
        "phase_margin_deg": "phase",
        "supply_current_ua": "positive",
        "offset_sigma_mv": "positive",
        "area_um2": "positive",
        "slew_v_per_us": "positive",
    },
    "design": {
        "gbw_mhz": "positive",
        "phase_margin_deg": "phase",
        "dc_gain_margin_db": "margin",
        "stage1": "transistor",
        "stage2": "transistor",
        "mirror_length_um": "length",
        "min_width_um": "positive",
        "min_input_area_um2": "positive",
        "min_mirror_area_um2": "positive",
        "tail_vds_min_v": "positive",
        "phase_margin_worst_deg": "phase",
        "wiring_ff": "margin",
        "supply_reserve_pct": "percent",
        "crossover_reserve_pct": "percent",
        "step_v": "positive",
        "finger_max_um": "positive",
        "resistor_width_um": "resistor_width",
    },
    "bias": {
        "nfet": "transistor",
        "pfet": "transistor",
        "ratio": "positive",
        "beta_k": "count",
        "beta_fingers": "count",
        "beta_finger_um": "positive",
        "beta_length_um": "length",
        "sink_diode_fingers": "count",
        "sink_finger_um": "positive",
        "sink_length_um": "length",
        "core_fingers": "count",
        "core_finger_um": "positive",
        "core_length_um": "length",
    },
    "stretch": {"buy": "stretch_rows", "cload_light_pf": "positive"},
}


def _read(path: Path) -> dict:
    text = read_text(path, SpecError)

    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        # tomllib gives no line number for an error at the very end, which is where a truncated file fails
        end = f"(at the end of the file, line {max(1, len(text.splitlines()))})"
        message = str(error).replace("(at end of document)", end)
        raise SpecError(f"{path}: TOML syntax error: {message}") from None


def _check_keys(path: Path, where: str, given: dict, expected) -> None:
    for key, value in given.items():
        if key not in expected:
            what = "table" if isinstance(value, dict) else "key"
            raise SpecError(f"{path}: {where}{key} is not a known {what} (expected {', '.join(expected)})")
    for key in expected:
        if key not in given:
            what = "table" if not where and key in SCHEMA else "key"
            hint = f" (known topologies: {known()})" if not where and key == "topology" else ""
            raise SpecError(f"{path}: {what} {where}{key} is missing{hint}")


def _value(path: Path, field: str, value: object, kind: str) -> object:
    if kind == "transistor":
        if not isinstance(value, str):
            raise SpecError(f"{path}: {field} = {value!r} is not a string")
        if value not in TRANSISTORS:
            raise SpecError(f"{path}: {field} = {value!r} is not a kit transistor ({', '.join(TRANSISTORS)})")
        return value

    if kind == "corners":
        if not isinstance(value, list):
            raise SpecError(f"{path}: {field} = {value!r} is not a list of process corners")
        if not value:
            raise SpecError(f"{path}: {field} is empty")
        for corner in value:
            if not isinstance(corner, str) or corner not in PROCESSES:
                raise SpecError(f"{path}: {field} holds {corner!r}, which is not one of {', '.join(PROCESSES)}")
            if value.count(corner) > 1:
                raise SpecError(f"{path}: {field} names {corner!r} more than once")
        return tuple(value)

    if kind == "signoff_corners":
        if not isinstance(value, dict) or not value:
            raise SpecError(f"{path}: {field} = {value!r} is not a table of corners")
        corners = {}
        for name, pair in value.items():
            if not NAME_PATTERN.match(name):
                raise SpecError(f"{path}: {field}.{name} is not a corner name")
            if (not isinstance(pair, list) or len(pair) != 2 or pair[0] not in PROCESSES
                    or pair[1] not in PASSIVE_CORNERS):
                raise SpecError(f"{path}: {field}.{name} = {pair!r} must be [process, passive corner], "
                                f"with a process of {', '.join(PROCESSES)} and a passive corner of {', '.join(PASSIVE_CORNERS)}")
            corners[name] = (pair[0], pair[1])
        return corners

    if kind == "stretch_rows":
        if not isinstance(value, list):
            raise SpecError(f"{path}: {field} = {value!r} is not a list of stretch rows")
        for row in value:
            if not isinstance(row, str) or row not in STRETCH_ROWS:
                raise SpecError(f"{path}: {field} holds {row!r}, which is not one of {', '.join(STRETCH_ROWS)}")
            if value.count(row) > 1:
                raise SpecError(f"{path}: {field} names {row!r} more than once")
        return tuple(value)

    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{path}: {field} = {value!r} is not a number")
    test, phrase = RANGES[kind]
    if not math.isfinite(value) or not test(value):
        raise SpecError(f"{path}: {field} = {value!r} {phrase}")
    return float(value)


def topology_of(path: str | Path) -> str:
    """The topology that a specification names, refused by name where it is missing or unknown."""
    path = Path(path)
    document = _read(path)
    if "topology" not in document:
        raise SpecError(f"{path}: key topology is missing (known topologies: {known()})")
    topology = document["topology"]
    if not isinstance(topology, str) or topology not in TOPOLOGIES:
        raise SpecError(f"{path}: topology = {topology!r} is not a known topology (known topologies: {known()})")
    return topology


def load(path: str | Path) -> Spec:
    path = Path(path)
    document = _read(path)

    _check_keys(path, "", document, ("block", "topology", *SCHEMA))
    block = document["block"]
    if not isinstance(block, str) or not NAME_PATTERN.match(block):
        raise SpecError(f"{path}: block = {block!r} is not a SPICE identifier")
    topology = document["topology"]
    if not isinstance(topology, str) or topology not in TOPOLOGIES:
        raise SpecError(f"{path}: topology = {topology!r} is not a known topology (known topologies: {known()})")

    # Every table and value on its own
    values: dict[str, object] = {}
    for table, keys in SCHEMA.items():
        given = document[table]
        if not isinstance(given, dict):
            raise SpecError(f"{path}: {table} = {given!r} is not a table")
        _check_keys(path, f"{table}.", given, keys)
        for key, kind in keys.items():
            field = f"{table}.{key}"
            values[field] = _value(path, field, given[key], kind)

    # Values against each other
    for field, relation, other in (
        ("load.cload_min_pf", "at most", "load.cload_pf"),
        ("stretch.cload_light_pf", "at most", "load.cload_min_pf"),
        ("supply.vdd_min", "at most", "supply.vdd_nominal"),
        ("supply.vdd_max", "at least", "supply.vdd_nominal"),
        ("temperature.min_c", "at most", "temperature.nominal_c"),
        ("temperature.max_c", "at least", "temperature.nominal_c"),
        ("design.gbw_mhz", "at least", "limits.ugf_mhz"),
        ("design.phase_margin_deg", "at least", "limits.phase_margin_deg"),
        ("design.phase_margin_worst_deg", "at least", "limits.phase_margin_deg"),
    ):
        value, bound = values[field], values[other]
        beyond = value > bound if relation == "at most" else value < bound
        if beyond:
            raise SpecError(f"{path}: {field} = {value:.12g} must be {relation} {other} = {bound:.12g}")

    return Spec(
        block=block,
        topology=topology,
        cload=values["load.cload_pf"] / 1e12,
        cload_min=values["load.cload_min_pf"] / 1e12,
        feedback=values["load.feedback"],
        vdd_min=values["supply.vdd_min"],
        vdd_nominal=values["supply.vdd_nominal"],
        vdd_max=values["supply.vdd_max"],
        temperatures=(values["temperature.min_c"], values["temperature.nominal_c"], values["temperature.max_c"]),
        corners=values["process.corners"],
        signoff_corners=values["process.signoff"],
        limits=Limits(
            dc_gain_db=values["limits.dc_gain_db"],
            ugf_hz=values["limits.ugf_mhz"] * 1e6,
            phase_margin_deg=values["limits.phase_margin_deg"],
            supply_current_a=values["limits.supply_current_ua"] / 1e6,
            offset_sigma_v=values["limits.offset_sigma_mv"] / 1e3,
            area_um2=values["limits.area_um2"],
            slew_v_per_s=values["limits.slew_v_per_us"] * 1e6,
        ),
        design=Design(
            gbw_hz=values["design.gbw_mhz"] * 1e6,
            phase_margin_deg=values["design.phase_margin_deg"],
            dc_gain_margin_db=values["design.dc_gain_margin_db"],
            stage1=values["design.stage1"],
            stage2=values["design.stage2"],
            mirror_length_um=values["design.mirror_length_um"],
            min_width_um=values["design.min_width_um"],
            min_input_area_um2=values["design.min_input_area_um2"],
            min_mirror_area_um2=values["design.min_mirror_area_um2"],
            tail_vds_min_v=values["design.tail_vds_min_v"],
            phase_margin_worst_deg=values["design.phase_margin_worst_deg"],
            wiring_ff=values["design.wiring_ff"],
            supply_reserve_pct=values["design.supply_reserve_pct"],
            crossover_reserve_pct=values["design.crossover_reserve_pct"],
            step_v=values["design.step_v"],
            finger_max_um=values["design.finger_max_um"],
            resistor_width_um=values["design.resistor_width_um"],
        ),
        bias=Bias(**{
            key: int(values[f"bias.{key}"]) if kind == "count" else values[f"bias.{key}"]
            for key, kind in SCHEMA["bias"].items()
        }),
        stretch=Stretch(buy=values["stretch.buy"], cload_light=values["stretch.cload_light_pf"] / 1e12),
    )
