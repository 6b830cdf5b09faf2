"""The sizer's predictions against the figures of a sign-off run on the schematic."""

from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from ondel import loop, written
from ondel.operating import Tables
from ondel.spec import Spec

MARGIN_LIMIT_DEG = 3.0
RELATIVE_LIMIT = 0.10


class AgreementError(RuntimeError):
    """A values file or a design that cannot be compared."""


@dataclass(frozen=True)
class Figure:
    row: str            # the specification's row in values.csv
    key: str            # the sizer's figure
    label: str
    unit: str
    kind: str           # "relative", "degrees" or "decibels"
    sense: str          # "min" or "max", which way the row's limit faces
    cload: str          # the load the row is simulated at


FIGURES = (
    Figure("ugf", "ugf_mhz", "crossover, 5 pF", "MHz", "relative", "min", "5p"),
    Figure("phase_margin", "phase_margin_deg", "phase margin, 5 pF", "deg", "degrees", "min", "5p"),
    Figure("phase_margin_min_load", "phase_margin_deg_min_load", "phase margin, 1 pF", "deg", "degrees", "min", "1p"),
    Figure("dc_gain", "dc_gain_db", "DC gain", "dB", "decibels", "min", "5p"),
    Figure("supply_current", "supply_current_ua", "supply current", "uA", "relative", "max", "5p"),
)


@dataclass(frozen=True)
class Simulated:
    row: str
    corner: str
    temp: float
    vdd: float
    cload: str
    value: float

    @property
    def where(self) -> str:
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"


def read_values(path: str | Path) -> list[Simulated]:
    """The rows of signoff's spec/values.csv that the sizer predicts, each at a corner, temperature and supply."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"no values file {path}")
    wanted = {figure.row for figure in FIGURES}
    found = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        heading = next(reader, None)
        if heading != ["row", "where", "value", "unit", "netlist"]:
            raise AgreementError(f"{path}: the first line is not signoff's heading row,where,value,unit,netlist")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise AgreementError(f"{path}:{number}: {len(fields)} fields, not 5")
            row, where, value, _, _ = fields
            if row not in wanted:
                continue
            words = where.split()
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if not words or len(settings) != len(words) - 1 or set(settings) != {"cload", "temp", "vdd"}:
                raise AgreementError(f"{path}:{number}: {where!r} is not 'CORNER cload=C temp=T vdd=V'")
            try:
                found.append(Simulated(row, words[0], float(settings["temp"]), float(settings["vdd"]),
                                       settings["cload"], float(value)))
            except ValueError:
                raise AgreementError(f"{path}:{number}: {value!r} or the point {where!r} is not a number") from None
            if not math.isfinite(found[-1].value):
                raise AgreementError(f"{path}:{number}: {row} is {value}")
    missing = wanted - {value.row for value in found}
    if missing:
        raise AgreementError(f"{path}: no figures of {', '.join(sorted(missing))}")
    return found


@dataclass(frozen=True)
class Pair:
    figure: Figure
    simulated: Simulated
    predicted: float

    @property
    def difference(self) -> float:
        """Predicted less simulated, in the figure's unit."""
        return self.predicted - self.simulated.value

    @property
    def size(self) -> float:
        """How far apart, in degrees for a margin and as a fraction of the simulated figure otherwise."""
        if self.figure.kind == "degrees":
            return abs(self.difference)
        if self.figure.kind == "decibels":
            return abs(10 ** (self.difference / 20) - 1)
        return abs(self.difference / self.simulated.value)

    @property
    def apart(self) -> bool:
        limit = MARGIN_LIMIT_DEG if self.figure.kind == "degrees" else RELATIVE_LIMIT
        return self.size > limit


def largest(pairs: list[Pair]) -> Pair:
    if not pairs:
        raise AgreementError("no pairs to compare")
    return max(pairs, key=lambda pair: pair.size)


def worst_point(pairs: list[Pair]) -> Pair:
    """The pair at the simulated figure's worst, as the row's limit faces."""
    if not pairs:
        raise AgreementError("no pairs to compare")
    pick = min if pairs[0].figure.sense == "min" else max
    return pick(pairs, key=lambda pair: pair.simulated.value)


def pair_up(simulated: list[Simulated], design: written.Design, spec: Spec, tables: Path) -> list[Pair]:
    """Every simulated figure beside the sizer's prediction at its point, as the schematic stands: with
    ngspice's flat resistor and without the wiring that the sizer allows on the first-stage output."""
    loaded: dict[tuple[str, str, float], Tables] = {}
    predictions: dict[tuple[str, float, float], dict[str, float]] = {}
    pairs = []
    for figure in FIGURES:
        for value in (v for v in simulated if v.row == figure.row):
            if value.cload != figure.cload:
                raise AgreementError(f"{figure.row} at {value.where} has cload={value.cload}, not {figure.cload}")
            if value.corner not in spec.signoff_corners:
                raise AgreementError(f"{figure.row}: no corner {value.corner!r} in the specification")
            key = (value.corner, value.temp, value.vdd)
            if key not in predictions:
                process, passives = spec.signoff_corners[value.corner]
                point = loop.Point(value.corner, process, passives, value.temp, value.vdd)
                table_key = (process, passives, value.temp)
                if table_key not in loaded:
                    loaded[table_key] = Tables(tables, *table_key)
                predictions[key] = loop.predict(design, spec, loaded[table_key], point, card=False, headroom=False,
                                                   wiring=0.0).figures
            pairs.append(Pair(figure, value, predictions[key][figure.key]))
    return pairs


def render(pairs: list[Pair], corners: list[str], origin: str) -> str:
    """An RST table for each figure: each corner's largest difference and the grid's worst point."""
    lines = [f".. Written by {origin}; do not edit.", ""]
    for figure in FIGURES:
        mine = [pair for pair in pairs if pair.figure == figure]
        if not mine:
            raise AgreementError(f"no pairs of {figure.row}")
        rows = [(corner, largest([pair for pair in mine if pair.simulated.corner == corner]))
                for corner in corners if any(pair.simulated.corner == corner for pair in mine)]
        rows.append(("worst point", worst_point(mine)))
        cells = [("Corner", "Where", "Predicted", "Simulated", "Difference")]
        for name, pair in rows:
            share = "" if figure.kind == "degrees" else f" ({pair.size * 100:.1f}%)"
            flag = ", apart" if pair.apart else ""
            cells.append((name, pair.simulated.where, f"{pair.predicted:.2f}", f"{pair.simulated.value:.2f}",
                          f"{pair.difference:+.2f}{share}{flag}"))
        widths = [max(len(row[column]) for row in cells) for column in range(len(cells[0]))]
        rule = "  ".join("=" * width for width in widths)
        title = f"{figure.label[0].upper()}{figure.label[1:]} ({figure.unit})"
        lines += [title, "~" * len(title), "", rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
        lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
        lines += [rule, ""]
    return "\n".join(lines)


def summary(pairs: list[Pair]) -> list[str]:
    """The largest difference of each figure over every point, one line each."""
    said = []
    for figure in FIGURES:
        pair = largest([pair for pair in pairs if pair.figure == figure])
        share = "" if figure.kind == "degrees" else f" ({pair.size * 100:.1f}%)"
        apart = sum(1 for other in pairs if other.figure == figure and other.apart)
        said.append(f"{figure.label}: largest difference {pair.difference:+.2f} {figure.unit}{share} at "
                    f"{pair.simulated.where}; {apart} of {sum(1 for p in pairs if p.figure == figure)} points apart")
    return said
