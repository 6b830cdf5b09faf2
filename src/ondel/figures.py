"""Datasheet figures that no sign-off row gates: the input common-mode range and the mean input offset,
each with a second method."""

from __future__ import annotations

import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from ondel import bench, loop, smallsignal
from ondel.crosscheck import CrosscheckError, strict_figures
from ondel.files import read_text
from ondel.operating import Bias

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
RANGE_DECK = BENCHES / "input_range.spice"
OFFSET_DECK = BENCHES / "offset.spice"
OPEN_DECK = BENCHES / "offset_open.spice"

RANGE_FIGURES = ("icmr_low_v", "icmr_high_v", "icmr_mid_error_mv")

# The seven sign-off corners, each at its own temperature and supply
SIGNOFF_POINTS = (
    loop.Point("tt", "tt", "typical", 27.0, 1.8),
    loop.Point("ss_hh", "ss", "high", 125.0, 1.62),
    loop.Point("ff_ll", "ff", "low", -40.0, 1.98),
    loop.Point("ss_ll", "ss", "low", -40.0, 1.62),
    loop.Point("ff_hh", "ff", "high", 125.0, 1.62),
    loop.Point("sf", "sf", "typical", 27.0, 1.8),
    loop.Point("fs", "fs", "typical", 27.0, 1.8),
)
# ss_hh's passives at the cold end, the slow, cold, low-supply point the datasheet must hold at
COLD_POINT = loop.Point("ss_hh", "ss", "high", -40.0, 1.62)
DATASHEET_POINTS = (*SIGNOFF_POINTS, COLD_POINT)

# A factor of 2 in a saturation voltage moves its end by that voltage, which is at least 4 U_T (80 mV
# at -40 C), and swapped ends are each the range's width apart (0.31 V between the saturation edges at the cold point).
# 40 mV catches both.
END_BOUND_V = 0.040

# Sign-off's offset row: 30 mismatch samples at tt, each in its own folder of the run
SAMPLES = 30
OFFSET_ROW = Path("spec") / "offset"
SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")
SIGMA_ROW = "offset_sigma"
# Sign-off's sigma is computed from the same printed figures, so it agrees to rounding
SIGMA_SHARE = 1e-9

# The schematic's largest offset over seeds 1 to 30 is seed 23 (-5.32 mV), and seed 5 gives +2.32 mV
SIGN_SEEDS = (23, 5)
# The open-loop input differs from the unity-gain error by the offset over the open-loop gain (1 uV at
# 5 mV and 75 dB) and by the offset's common-mode shift over the CMRR (2 uV at 70 dB). 10 uV leaves
# room for both and for the solver, and is far below the 1.7 mV spread between mismatch samples, so a
# deck on another sample or with a scale error fails. Below 1 mV the sign is not worth checking.
OFFSET_GAP_MV = 0.010
SIGN_OFFSET_MV = 1.0


class FigureError(RuntimeError):
    """A bench, deck, log or comparison of a datasheet figure that failed or could not be read."""


def _run(deck: Path, netlists: list, folder: Path, name: str, names: tuple[str, ...], where: str,
         **conditions) -> dict[str, float]:
    """One rendered deck in its own folder, with every figure it must print read strictly."""
    try:
        bench.run(bench.render(deck, netlists, **conditions), folder, name)
    except bench.BenchError as error:
        raise FigureError(f"{where}: {error}") from None
    log = read_text(folder / f"{name}.log", FigureError)
    try:
        return strict_figures(log, names, where)
    except CrosscheckError as error:
        raise FigureError(str(error)) from None


# Input common-mode range

@dataclass(frozen=True)
class Range:
    point: loop.Point
    low: float              # V
    high: float             # V
    mid_error_mv: float


def point_folder(point: loop.Point) -> str:
    return f"{point.corner}_{point.temp:g}_{point.vdd:g}"


def input_range(netlist: str | Path, folder: str | Path, point: loop.Point, deck: str | Path | None = None) -> Range:
    """The inputs either side of mid-supply between which the follower's error stays within 10 mV."""
    where = f"input range at {point.name}"
    figures = _run(Path(deck) if deck else RANGE_DECK, [netlist], Path(folder), "input_range", RANGE_FIGURES, where,
                   process=point.process, passives=point.passives, vdd=point.vdd, temp=point.temp)
    low, high = figures["icmr_low_v"], figures["icmr_high_v"]
    if not 0 <= low <= point.vdd / 2 <= high <= point.vdd:
        raise FigureError(f"{where}: {low:.4f} V to {high:.4f} V is not a range about mid-supply within the supply")
    return Range(point, low, high, figures["icmr_mid_error_mv"])


def input_ranges(netlist: str | Path, folder: str | Path, points=DATASHEET_POINTS) -> list[Range]:
    """The input range at each point, one run after another, each in a folder of its own."""
    if not points:
        raise FigureError("no points to measure the input range at")
    return [input_range(netlist, Path(folder) / point_folder(point), point) for point in points]


def binding_ends(ranges: list[Range]) -> tuple[Range, Range]:
    """The range with the highest low end and the one with the lowest high end; the inputs between those
    two ends are within range at every point."""
    if not ranges:
        raise FigureError("no input ranges to pick the ends from")
    low = max(ranges, key=lambda item: item.low)
    high = min(ranges, key=lambda item: item.high)
    if not low.low < high.high:
        raise FigureError(f"no input is within range at every point: the low end at {low.point.name} is "
                          f"{low.low:.4f} V and the high end at {high.point.name} is {high.high:.4f} V")
    return low, high


# The range's ends from the operating point

@dataclass(frozen=True)
class HandRange:
    low: float              # V
    high: float             # V
    pair_vgs: float
    tail_edge: float        # V_DS of M5 at its saturation edge
    pair_edge: float        # V_DS of M1 at its saturation edge
    mirror: float           # V at the pair's drain


def _edge(name: str, device: Bias, temp: float) -> float:
    if not (device.current > 0 and device.gm > 0 and math.isfinite(device.current) and math.isfinite(device.gm)):
        raise FigureError(f"{name}: I_D {device.current:g} A and g_m {device.gm:g} S must be positive")
    return device.saturation_vds(temp)


def hand_ends(pair: Bias, tail: Bias, mirror: float, temp: float) -> HandRange:
    """The range's ends from the operating point with the input at mid-supply.

    The low end is where the tail M5 leaves saturation: the input sits V_GS1 above the tail, which needs
    V_DSsat5 = max(2*I_D5/g_m5, 4*U_T), so

        V_low = V_GS1 + V_DSsat5

    The high end is where M1 leaves saturation. Its drain is held at the mirror node, V_mirror = V_DD -
    |V_GS3|, and its source follows the input at V_in - V_GS1, so V_DS1 = V_mirror - V_in + V_GS1 falls to
    V_DSsat1 = max(2*I_D1/g_m1, 4*U_T) at

        V_high = V_mirror + V_GS1 - V_DSsat1

    V_GS1 and the currents are taken at mid-supply, so the body effect's change over the range is left out.
    """
    if not (math.isfinite(pair.vgs) and math.isfinite(mirror)):
        raise FigureError(f"V_GS1 {pair.vgs:g} V and V_mirror {mirror:g} V must be numbers")
    tail_edge = _edge("M5", tail, temp)
    pair_edge = _edge("M1", pair, temp)
    return HandRange(pair.vgs + tail_edge, mirror + pair.vgs - pair_edge, pair.vgs, tail_edge, pair_edge, mirror)


def hand_from_values(path: str | Path, temp: float) -> HandRange:
    """hand_ends() from a values file of smallsignal.write_operating."""
    try:
        operating = smallsignal.load_operating(path)
    except smallsignal.SmallSignalError as error:
        raise FigureError(f"operating point: {error}") from None
    return hand_ends(operating.devices["M1"], operating.devices["M5"], operating.nodes["mirror"], temp)


def hand_range(netlist: str | Path, folder: str | Path, point: loop.Point = COLD_POINT) -> HandRange:
    """hand_ends() at one point, from the operating point of the buffer in unity gain at mid-supply."""
    try:
        path = smallsignal.write_operating(netlist, Path(folder), process=point.process, passives=point.passives,
                                           vdd=point.vdd, temp=point.temp)
    except smallsignal.SmallSignalError as error:
        raise FigureError(f"operating point at {point.name}: {error}") from None
    return hand_from_values(path, point.temp)


def agree_end(what: str, bench_value: float, hand_value: float, bound: float = END_BOUND_V) -> float:
    """The bench's end less the hand's, which must lie within bound (V)."""
    gap = bench_value - hand_value
    if not math.isfinite(gap) or abs(gap) > bound:
        raise FigureError(f"{what}: the bench gives {bench_value:.4f} V and the hand value {hand_value:.4f} V, "
                          f"{1000 * gap:+.1f} mV apart against {1000 * bound:g} mV")
    return gap


# Mean and sigma of sign-off's offset samples

@dataclass(frozen=True)
class OffsetStatistics:
    mean_mv: float
    sigma_mv: float         # sample standard deviation, as sign-off's offset_sigma
    samples: tuple[float, ...]


def sample_offset(log_path: Path) -> float:
    """The one offset_mv figure of a sample's log."""
    text = read_text(log_path, FigureError)
    said = bench.failure(text)
    if said:
        raise FigureError(f"{log_path}: {said}")
    printed = [line for line in text.splitlines() if line.split("=", 1)[0].strip() == "offset_mv"]
    if len(printed) > 1:
        raise FigureError(f"{log_path}: offset_mv is printed {len(printed)} times")
    try:
        return strict_figures(text, ("offset_mv",), str(log_path))["offset_mv"]
    except CrosscheckError as error:
        raise FigureError(str(error)) from None


def signoff_sigma(run_folder: str | Path) -> float:
    """The offset_sigma figure of a sign-off run's values.csv."""
    from ondel import datasheet

    path = Path(run_folder) / "spec" / "values.csv"
    try:
        corners = datasheet.corners_of(datasheet.block_of("sensor_buffer"))
        values = datasheet.read_values(path, datasheet.read_rows(), corners)
    except datasheet.DatasheetError as error:
        raise FigureError(str(error)) from None
    found = [value.value for value in values if value.row == SIGMA_ROW]
    if len(found) != 1:
        raise FigureError(f"{path}: {len(found)} {SIGMA_ROW} rows, not one")
    return found[0]


def offset_statistics(run_folder: str | Path, samples: int = SAMPLES) -> OffsetStatistics:
    """Mean and sigma of the offset over sign-off's mismatch samples, from each sample's run.log.

    run_folder is the cell's folder of a sign-off run (build/signoff/sensor_buffer). Every sample from
    1 to samples must be there once, print offset_mv once and cleanly, and differ from every other, and
    the sigma must be the run's own offset_sigma.
    """
    folder = Path(run_folder) / OFFSET_ROW
    if not folder.is_dir():
        raise FigureError(f"{folder}: no offset row in this sign-off run")
    for entry in folder.iterdir():
        match = SAMPLE_FOLDER.match(entry.name)
        if match and (entry.name != f"tt_sample_{int(match.group(1))}" or not 1 <= int(match.group(1)) <= samples):
            raise FigureError(f"{entry}: not one of the samples 1 to {samples}")

    values = {}
    for number in range(1, samples + 1):
        sample = folder / f"tt_sample_{number}"
        if not sample.is_dir():
            raise FigureError(f"{sample}: no such sample")
        values[number] = sample_offset(sample / "run.log")
    seen: dict[float, int] = {}
    for number, value in values.items():
        if value in seen:
            raise FigureError(f"{folder}: tt_sample_{seen[value]} and tt_sample_{number} both give {value!r} mV, "
                              "so one mismatch sample was run twice")
        seen[value] = number

    found = tuple(values.values())
    result = OffsetStatistics(statistics.fmean(found), statistics.stdev(found), found)
    reference = signoff_sigma(run_folder)
    if abs(result.sigma_mv - reference) > SIGMA_SHARE * abs(reference):
        raise FigureError(f"{folder}: the samples' sigma is {result.sigma_mv!r} mV and the run's {SIGMA_ROW} "
                          f"{reference!r} mV")
    return result


# The offset's sign against an open-loop second method

@dataclass(frozen=True)
class SignCheck:
    seed: int
    closed_mv: float        # offset.spice: out - inp in unity gain
    open_mv: float          # offset_open.spice: inn - inp with the output at mid-supply
    gap_mv: float


def sample_offsets(netlist: str | Path, folder: str | Path, seed: int, closed_deck: str | Path | None = None,
                   open_deck: str | Path | None = None) -> tuple[float, float]:
    """The unity-gain and open-loop offsets of one mismatch sample at tt, 27 C, 1.8 V."""
    folder = Path(folder)
    conditions = {"process": "tt", "passives": "typical", "vdd": 1.8, "temp": 27.0, "mismatch": True, "seed": seed}
    closed = _run(Path(closed_deck) if closed_deck else OFFSET_DECK, [netlist], folder / "closed", "offset",
                  ("offset_mv",), f"offset, seed {seed}", **conditions)
    opened = _run(Path(open_deck) if open_deck else OPEN_DECK, [netlist], folder / "open", "offset_open",
                  ("offset_open_mv",), f"open-loop offset, seed {seed}", **conditions)
    return closed["offset_mv"], opened["offset_open_mv"]


def agree_offset(what: str, closed_mv: float, open_mv: float, bound: float = OFFSET_GAP_MV,
                 smallest: float = SIGN_OFFSET_MV) -> float:
    """The unity-gain offset less the open-loop one: of one sign, within bound, and large enough to tell."""
    if not (math.isfinite(closed_mv) and math.isfinite(open_mv)):
        raise FigureError(f"{what}: offsets of {closed_mv:g} and {open_mv:g} mV are not numbers")
    if abs(closed_mv) < smallest:
        raise FigureError(f"{what}: an offset of {closed_mv:+.4f} mV is under {smallest:g} mV, "
                          "too small to check its sign")
    if (closed_mv > 0) != (open_mv > 0):
        raise FigureError(f"{what}: the unity-gain offset is {closed_mv:+.4f} mV and the open-loop one "
                          f"{open_mv:+.4f} mV, of opposite signs")
    gap = closed_mv - open_mv
    if abs(gap) > bound:
        raise FigureError(f"{what}: the unity-gain offset is {closed_mv:+.4f} mV and the open-loop one "
                          f"{open_mv:+.4f} mV, {1000 * gap:+.1f} uV apart against {1000 * bound:g} uV")
    return gap


def sign_check(netlist: str | Path, folder: str | Path, seed: int = SIGN_SEEDS[0]) -> SignCheck:
    """offset.spice against offset_open.spice on one mismatch sample."""
    closed, opened = sample_offsets(netlist, folder, seed)
    return SignCheck(seed, closed, opened, agree_offset(f"offset sign, seed {seed}", closed, opened))
