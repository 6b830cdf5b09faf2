"""The class-AB buffer's benches: what each must print, a strict reading of it, and two second methods."""

from __future__ import annotations

import math
import re
from pathlib import Path

from ondel import bench
from ondel.files import read_text

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CELL = "classab_buffer"
GM_DECK = BENCHES / "ab_gm_op.spice"
SENSE_DECK = BENCHES / "ab_quiescent_sense.spice"
QUIESCENT_DECK = BENCHES / "ab_quiescent.spice"

# What each bench must print
POINTS = 11
GBW = tuple(f"gbw_{point:02d}_mhz" for point in range(1, POINTS + 1))
FIGURES = {
    "ab_loop": ("dc_gain_db", "ugf_mhz", "phase_margin_deg", "supply_current_ua"),
    "ab_swing": ("mid_gain", "swing_v", "swing_low_v", "swing_high_v"),
    "ab_quiescent": ("iq_ua", "iq_mismatch_pct", "iq_ratio"),
    "ab_gm": GBW + ("gbw_min_mhz", "gbw_max_mhz", "gbw_mid_mhz", "gm_spread_pct"),
}
POSITIVE = {
    "ab_loop": ("ugf_mhz", "supply_current_ua"),
    "ab_swing": ("mid_gain", "swing_v", "swing_high_v"),
    "ab_quiescent": ("iq_ua", "iq_ratio"),
    "ab_gm": GBW + ("gbw_min_mhz", "gbw_max_mhz", "gbw_mid_mhz"),
}

# The points of ab_gm.spice that ab_gm_op.spice repeats: 0.1 V, half the supply and 0.1 V below it
GM_POINTS = {"low": "gbw_01_mhz", "mid": "gbw_06_mhz", "high": "gbw_11_mhz"}
GM_VALUES = tuple(f"gm{pair}_{place}_us" for place in GM_POINTS for pair in "np")
MISSES = tuple(f"miss_{place}_mv" for place in GM_POINTS)
FOLLOW_MV = 10.0

# Agreement bounds. With each pair off at its far end, counting one pair twice moves one of the two g_m
# ratios by a third or more, whatever the split between the pairs at mid common mode, and a factor of 2
# moves one by half or more. A sum in place of the mean doubles the quiescent current.
GM_SHARE = 0.10
IQ_SHARE = 0.02

DESIGN = re.compile(r"^\s*\.param\s+iq_design_ua\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SUBCKT = re.compile(rf"^\s*\.subckt\s+{CELL}\b", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
SENSED = {"XMOP": "vsense_mop", "XMON": "vsense_mon"}


class ClassabError(RuntimeError):
    """A class-AB bench, deck or comparison that failed or could not be read."""


# Reading a run

def strict_figures(log: str, names: tuple[str, ...], where: str, positive: tuple[str, ...] = ()) -> dict[str, float]:
    """Each named figure exactly as printed once: a garbled line, a repeat or a missing name fails."""
    seen: dict[str, int] = {}
    for line in log.splitlines():
        head = line.split("=", 1)[0].strip()
        if head not in names:
            continue
        if not bench.FIGURE.match(line):
            raise ClassabError(f"{where}: garbled line {line.strip()!r}")
        seen[head] = seen.get(head, 0) + 1
        if seen[head] > 1:
            raise ClassabError(f"{where}: {head} printed twice")
    return bench.required(bench.figures(log), names, positive, where, ClassabError)


def run(deck: str | Path, netlists: list[str | Path], folder: str | Path, name: str, names: tuple[str, ...],
        positive: tuple[str, ...] = (), **conditions) -> dict[str, float]:
    folder = Path(folder)
    try:
        bench.run(bench.render(deck, netlists, **conditions), folder, name)
    except bench.BenchError as error:
        raise ClassabError(f"{name}: {error}") from None
    return strict_figures(read_text(folder / f"{name}.log", ClassabError), names, name, positive)


def measure(name: str, netlists: list[str | Path], folder: str | Path, deck: str | Path | None = None,
            **conditions) -> dict[str, float]:
    """One run of a class-AB bench, with every figure it must print."""
    if name not in FIGURES:
        raise ClassabError(f"no bench named {name!r}: {', '.join(FIGURES)}")
    deck = Path(deck) if deck else BENCHES / f"{name}.spice"
    return run(deck, netlists, folder, name, FIGURES[name], POSITIVE[name], **conditions)


def design_current_ua(deck: str | Path = QUIESCENT_DECK) -> float:
    """The design quiescent current that ab_quiescent.spice divides by."""
    found = DESIGN.findall(read_text(Path(deck), ClassabError))
    if len(found) != 1:
        raise ClassabError(f"{deck}: needs exactly one .param iq_design_ua line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ClassabError(f"{deck}: iq_design_ua = {found[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ClassabError(f"{deck}: iq_design_ua = {found[0]} must be positive")
    return value


# Input g_m against the operating point

def gm_by_operating_point(netlists: list[str | Path], folder: str | Path, **conditions) -> dict[str, float]:
    """g_m of XMN1 and XMP1 (uS) at the low, mid and high common modes of ab_gm.spice."""
    values = run(GM_DECK, netlists, folder, "ab_gm_op", GM_VALUES + MISSES, (), **conditions)
    for name in MISSES:
        if abs(values[name]) > FOLLOW_MV:
            raise ClassabError(f"ab_gm_op: the inputs are {values[name]:.2f} mV apart ({name}), more than {FOLLOW_MV:g} mV")
    return values


def relative(values: dict[str, float], what: str) -> dict[str, float]:
    """Low and high over mid; values holds one finite, positive number per place."""
    for place in GM_POINTS:
        if place not in values:
            raise ClassabError(f"{what}: no value at the {place} common mode")
        if not math.isfinite(values[place]) or values[place] <= 0:
            raise ClassabError(f"{what}: {values[place]!r} at the {place} common mode is not positive")
    return {place: values[place] / values["mid"] for place in ("low", "high")}


def gm_sums(operating: dict[str, float]) -> dict[str, float]:
    """The summed g_m of one device of each pair, at each common mode."""
    for name in GM_VALUES:
        if name not in operating or not math.isfinite(operating[name]) or operating[name] < 0:
            raise ClassabError(f"operating point: {name} = {operating.get(name)!r} is not a g_m")
    return {place: operating[f"gmn_{place}_us"] + operating[f"gmp_{place}_us"] for place in GM_POINTS}


def agree_gm(figures: dict[str, float], operating: dict[str, float], bound: float = GM_SHARE) -> float:
    """The worse of the low and high ratios to mid, bench over operating point less one, within bound."""
    bench_ratio = relative({place: figures.get(name, math.nan) for place, name in GM_POINTS.items()}, "ab_gm")
    second = relative(gm_sums(operating), "operating point")
    shares = {place: bench_ratio[place] / second[place] - 1 for place in bench_ratio}
    worst = max(shares, key=lambda place: abs(shares[place]))
    if abs(shares[worst]) > bound:
        raise ClassabError(f"g_m spread at the {worst} common mode: the bench gives {bench_ratio[worst]:.4f} of mid "
                           f"and the pairs' g_m {second[worst]:.4f}, {100 * shares[worst]:+.1f}% apart against "
                           f"{100 * bound:g}%")
    return shares[worst]


# Quiescent current against sense sources

def sense_netlist(text: str) -> str:
    """The netlist with XMOP's and XMON's drains reaching their node through zero-volt sources.

    Each source runs from the drain's node to a new one, so its current is the device's drain current.
    """
    lines = text.splitlines()
    start = next((number for number, line in enumerate(lines) if SUBCKT.match(line)), None)
    if start is None:
        raise ClassabError(f"no .subckt {CELL}")
    end = next((number for number in range(start + 1, len(lines)) if ENDS.match(lines[number])), None)
    if end is None:
        raise ClassabError(f".subckt {CELL} has no .ends")
    sources = []
    for number in range(start + 1, end):
        fields = lines[number].split()
        if not fields or fields[0].upper() not in SENSED:
            continue
        source = SENSED[fields[0].upper()]
        if any(line.startswith(f"{source} ") for line in sources):
            raise ClassabError(f"{fields[0]} appears twice in {CELL}")
        if len(fields) < 6:
            raise ClassabError(f"{fields[0]} has no drain, gate, source, bulk and model: {lines[number].strip()!r}")
        node = f"sense_{fields[0].lower()}"
        lines[number] = " ".join([fields[0], node, *fields[2:]])
        sources.append(f"{source} {fields[1]} {node} dc 0")
    missing = [name for name, source in SENSED.items() if not any(line.startswith(f"{source} ") for line in sources)]
    if missing:
        raise ClassabError(f"{CELL} has no {' or '.join(missing)}")
    return "\n".join(lines[:end] + sources + lines[end:]) + "\n"


def quiescent_by_sense(netlists: list[str | Path], folder: str | Path, **conditions) -> dict[str, float]:
    """The output devices' drain currents (uA) through sense sources, in the bias of ab_quiescent.spice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copies, sensed = [], 0
    for number, netlist in enumerate(netlists):
        text = read_text(Path(netlist), ClassabError)
        if any(SUBCKT.match(line) for line in text.splitlines()):
            copy = folder / f"sensed_{number}_{Path(netlist).name}"
            copy.write_text(f"* Written by ondel.classab_benches from {Path(netlist).resolve()}\n" + sense_netlist(text))
            copies.append(copy)
            sensed += 1
        else:
            copies.append(Path(netlist))
    if sensed != 1:
        raise ClassabError(f"{sensed} netlists hold .subckt {CELL}, not one: {', '.join(map(str, netlists))}")
    return run(SENSE_DECK, copies, folder, "ab_quiescent_sense", ("sense_top_ua", "sense_bottom_ua"),
               ("sense_top_ua", "sense_bottom_ua"), **conditions)


def agree_quiescent(figures: dict[str, float], sensed: dict[str, float], design_ua: float,
                    bound: float = IQ_SHARE) -> float:
    """The bench's iq_ratio over the sensed mean current's, less one, within bound."""
    values = {"iq_ratio": figures.get("iq_ratio", math.nan), "design": design_ua,
              **{name: sensed.get(name, math.nan) for name in ("sense_top_ua", "sense_bottom_ua")}}
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise ClassabError(f"quiescent current: {name} = {value!r} is not positive")
    second = (sensed["sense_top_ua"] + sensed["sense_bottom_ua"]) / 2 / design_ua
    share = figures["iq_ratio"] / second - 1
    if abs(share) > bound:
        raise ClassabError(f"quiescent current: the bench gives a ratio of {figures['iq_ratio']:.4f} and the sense "
                           f"sources {second:.4f}, {100 * share:+.2f}% apart against {100 * bound:g}%")
    return share
