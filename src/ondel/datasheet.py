"""The datasheet of a block: sign-off's figures, the sizer's predictions and our own design benches on one page.

`collect` reads a sign-off run and runs the design benches (Bode, step, start-up and noise curves, the input
range, the offset's mean and the conventional design), writing every figure to figures.csv and every curve
to a PNG. `render` turns the run's values.csv and that figures.csv into the page, so the page can be built
again from the two files alone, and `differences` compares the figures of two pages.
"""

from __future__ import annotations

import csv
import datetime
import hashlib
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ondel import agreement, bench, loop, resistor_tc, spec as specs, written
from ondel.files import read_text

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "sensor_buffer.limits.toml"
CONFIG = ROOT / "signoff" / "sensor_buffer.toml"
HEADING = ["row", "where", "value", "unit", "netlist"]
FIGURE_HEADING = ["name", "where", "value", "unit"]
PROVENANCE = "Written by"


class DatasheetError(RuntimeError):
    """A run, values file or figure that the datasheet cannot use."""


# The specification's rows

@dataclass(frozen=True)
class Row:
    name: str
    about: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    cell: str | None
    stretch: bool
    statistic: str | None

    def limit_text(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"


def read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(read_text(path, DatasheetError))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_rows(path: str | Path = LIMITS) -> list[Row]:
    """Every [[spec]] row of the limits file, with its bounds."""
    path = Path(path)
    document = read_toml(path)
    rows = []
    for entry in document.get("spec", []):
        name = entry.get("name")
        bounds = [entry.get("min"), entry.get("max")]
        if not isinstance(name, str) or not isinstance(entry.get("figure"), str):
            raise DatasheetError(f"{path}: a row without a name or a figure: {entry!r}")
        for bound in bounds:
            if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
                raise DatasheetError(f"{path}: row {name}: bound {bound!r} is not a number")
        if bounds == [None, None]:
            raise DatasheetError(f"{path}: row {name} has neither min nor max")
        rows.append(Row(name, entry.get("about", ""), entry["figure"], entry.get("unit", ""),
                        None if bounds[0] is None else float(bounds[0]), None if bounds[1] is None else float(bounds[1]),
                        entry.get("cell"), bool(entry.get("stretch", False)), entry.get("statistic")))
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    return rows


def rows_of(rows: list[Row], block: str) -> list[Row]:
    """The rows that a block's page reports: those of its cell, and its area."""
    return [row for row in rows if row.cell == block or row.figure == f"{block}.area_um2"]


def configured_benches(path: str | Path = CONFIG) -> set[str]:
    """The names of the [[bench]] entries of the sign-off configuration."""
    path = Path(path)
    document = read_toml(path)
    names = {entry.get("name") for entry in document.get("bench", []) if isinstance(entry, dict)}
    if not names or not all(isinstance(name, str) for name in names):
        raise DatasheetError(f"{path}: no [[bench]] entries, or one without a name")
    return names


# Sign-off's values

@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    settings: tuple[tuple[str, str], ...]
    value: float
    unit: str
    netlist: str

    @property
    def where(self) -> str:
        named = dict(self.settings)
        words = [self.corner] if self.corner else []
        if "temp" in named:
            words.append(f"{float(named['temp']):g} C")
        if "vdd" in named:
            words.append(f"{float(named['vdd']):g} V")
        if "cload" in named:
            words.append(f"{named['cload']}F")
        return ", ".join(words[:1]) + (" (" + ", ".join(words[1:]) + ")" if len(words) > 1 else "")


def read_values(path: str | Path, rows: list[Row], corners: tuple[str, ...]) -> list[Value]:
    """signoff's spec/values.csv, each line named on failure: an unknown row or point, or a garbled value."""
    path = Path(path)
    known = {row.name for row in rows}
    text = read_text(path, DatasheetError)
    reader = csv.reader(text.splitlines())
    if next(reader, None) != HEADING:
        raise DatasheetError(f"{path}: the first line is not signoff's heading {','.join(HEADING)}")
    found = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not 5")
        name, where, text_value, unit, netlist = fields
        if name not in known:
            raise DatasheetError(f"{path}:{number}: {name!r} is not a row of the specification")
        row = next(row for row in rows if row.name == name)
        words = where.replace(",", " ").split()
        if row.figure.endswith(".area_um2"):
            corner, settings = "", []
        else:
            corner = words[0] if words else ""
            tail = words[1:]
            if row.statistic:
                tail = [word for word in tail if "=" in word]
            settings = [word.split("=", 1) for word in tail]
            if corner not in corners or any(len(pair) != 2 for pair in settings):
                raise DatasheetError(f"{path}:{number}: {name} at an unknown point {where!r}")
        try:
            value = float(text_value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {name} = {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {name} = {text_value} is not finite")
        found.append(Value(name, corner, tuple((key, setting) for key, setting in settings), value, unit, netlist))
    return found


def margin(row: Row, value: float) -> float:
    """How far inside its limits a value lies, in the row's unit; negative outside."""
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
    return min(sides)


def worst(row: Row, values: list[Value]) -> Value:
    """The value with the least margin; ties keep the first."""
    mine = [value for value in values if value.row == row.name]
    if not mine:
        raise DatasheetError(f"no value of row {row.name}")
    chosen = mine[0]
    for value in mine[1:]:
        if margin(row, value.value) < margin(row, chosen.value):
            chosen = value
    return chosen


def _number(value: float, unit: str = "") -> str:
    digits = 4 if abs(value) < 1000 else 6
    text = f"{value:.{digits}g}"
    return f"{text} {unit}".strip()


# Our own figures

@dataclass(frozen=True)
class Figure:
    name: str
    where: str
    value: float
    unit: str


def write_figures(path: Path, figures: list[Figure]) -> None:
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIGURE_HEADING)
        for figure in figures:
            writer.writerow([figure.name, figure.where, repr(figure.value), figure.unit])


def read_figures(path: str | Path) -> dict[tuple[str, str], Figure]:
    path = Path(path)
    reader = csv.reader(read_text(path, DatasheetError).splitlines())
    if next(reader, None) != FIGURE_HEADING:
        raise DatasheetError(f"{path}: the first line is not {','.join(FIGURE_HEADING)}")
    found = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 4:
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not 4")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {fields[0]} = {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {fields[0]} is not finite")
        key = (fields[0], fields[1])
        if key in found:
            raise DatasheetError(f"{path}:{number}: {fields[0]} at {fields[1]!r} is given twice")
        found[key] = Figure(fields[0], fields[1], value, fields[3])
    return found


def figure(figures: dict[tuple[str, str], Figure], name: str, where: str = "") -> Figure:
    if (name, where) not in figures:
        raise DatasheetError(f"figures.csv has no {name}{' at ' + where if where else ''}")
    return figures[(name, where)]


# Page helpers

def table(header: list[str], lines: list[list[str]]) -> list[str]:
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *lines]:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return out + [""]


def heading(text: str, mark: str = "-") -> list[str]:
    return [text, mark * len(text), ""]


def differences(committed: str, built: str) -> list[str]:
    """Lines whose numbers differ between two pages, the provenance line aside."""
    number = re.compile(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
    first = [line for line in committed.splitlines() if not line.startswith(PROVENANCE)]
    second = [line for line in built.splitlines() if not line.startswith(PROVENANCE)]
    said = []
    if len(first) != len(second):
        said.append(f"the committed page has {len(first)} lines and the built one {len(second)}")
    for index, (one, two) in enumerate(zip(first, second), start=1):
        if number.findall(one) != number.findall(two) or one != two:
            said.append(f"line {index}: {one.strip()!r} against {two.strip()!r}")
    return said


def run_name(run: Path) -> str:
    """The run folder's report digest, so a page names the run it came from."""
    report = run / "report.json"
    return hashlib.sha256(report.read_bytes()).hexdigest()[:12] if report.is_file() else "no report"


def commit() -> str:
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    if done.returncode != 0:
        return "unknown"
    return done.stdout.strip() + (" with changes" if dirty.stdout.strip() else "")


# Curves of the design benches

CURVES = {
    # bench deck, the line after which the curve is written, the vectors, the file
    "loop": ("loop.spice", "let margin = 180 + 180/pi*cph(tloop)", "gain margin"),
    "step": ("step.spice", "tran 1n 9u 0 1n", "v(inp) v(out)"),
    "startup": ("startup.spice", "tran 10n 40u 0 10n", "v(vdd) v(out)"),
    "noise": ("noise.spice", "let density = inoise_spectrum*1e9", "density"),
}


def curve_deck(kind: str, block: str, data: str) -> str:
    """A copy of a bench that also writes its curve to data, with the bench's own cell renamed to block."""
    deck, anchor, vectors = CURVES[kind]
    text = read_text(ROOT / "benches" / deck, DatasheetError)
    if text.count(anchor + "\n") != 1:
        raise DatasheetError(f"benches/{deck}: no single line {anchor!r} to write the curve after")
    writing = f"{anchor}\nset wr_singlescale\nset wr_vecnames\nwrdata {data} {vectors}\n"
    text = text.replace(anchor + "\n", writing)
    return re.sub(r"(?m)^(Xdut\s.*\s)sensor_buffer\s*$", lambda match: match.group(1) + block, text)


def read_curve(path: Path, columns: int) -> list[list[float]]:
    """The columns that wrdata wrote, scale first, each row finite."""
    lines = read_text(path, DatasheetError).splitlines()
    if not lines or len(lines[0].split()) != columns:
        raise DatasheetError(f"{path}: the first line does not name {columns} columns")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != columns or not all(map(math.isfinite, row)):
            raise DatasheetError(f"{path}:{number}: expected {columns} finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    return rows


def run_curve(kind: str, block: str, netlist: Path, folder: Path, point: loop.Point, cload: str | None = None) -> list[list[float]]:
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{kind}.spice"
    deck.write_text(curve_deck(kind, block, f"{kind}.data"))
    params = {"cload": cload} if cload else None
    try:
        text = bench.render(deck, [netlist], process=point.process, passives=point.passives, vdd=point.vdd,
                            temp=point.temp, params=params)
        bench.run(text, folder, kind)
    except bench.BenchError as error:
        raise DatasheetError(f"{kind} curve at {point.name}: {error}") from None
    columns = {"loop": 3, "step": 3, "startup": 3, "noise": 2}[kind]
    return read_curve(folder / f"{kind}.data", columns)


def plot_curves(curves: dict[str, object], out: Path, block: str) -> list[Path]:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    made = []
    if "bode" in curves:
        figure_, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
        for label, rows in curves["bode"]:
            frequency = [row[0] for row in rows]
            gain_axes.semilogx(frequency, [row[1] for row in rows], label=label)
            phase_axes.semilogx(frequency, [row[2] for row in rows], label=label)
        gain_axes.axhline(0, color="grey", linewidth=0.8)
        gain_axes.set_ylabel("loop gain (dB)")
        phase_axes.set_ylabel("180 + phase (deg)")
        phase_axes.set_xlabel("frequency (MHz)")
        gain_axes.legend(fontsize=8)
        for axes in (gain_axes, phase_axes):
            axes.grid(True, which="both", alpha=0.3)
        figure_.tight_layout()
        path = out / f"{block}_bode.png"
        figure_.savefig(path, dpi=110)
        plt.close(figure_)
        made.append(path)
    for kind, unit, scale, xlabel in (("step", "V", 1e6, "time (us)"), ("startup", "V", 1e6, "time (us)")):
        if kind not in curves:
            continue
        rows = curves[kind]
        figure_, axes = plt.subplots(figsize=(7, 3.2))
        axes.plot([row[0] * scale for row in rows], [row[1] for row in rows], label="input" if kind == "step" else "vdd")
        axes.plot([row[0] * scale for row in rows], [row[2] for row in rows], label="out")
        axes.set_xlabel(xlabel)
        axes.set_ylabel(unit)
        axes.legend(fontsize=8)
        axes.grid(True, alpha=0.3)
        figure_.tight_layout()
        path = out / f"{block}_{kind}.png"
        figure_.savefig(path, dpi=110)
        plt.close(figure_)
        made.append(path)
    if "noise" in curves:
        rows = curves["noise"]
        figure_, axes = plt.subplots(figsize=(7, 3.2))
        axes.loglog([row[0] for row in rows], [row[1] for row in rows])
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("input noise (nV/rtHz)")
        axes.grid(True, which="both", alpha=0.3)
        figure_.tight_layout()
        path = out / f"{block}_noise.png"
        figure_.savefig(path, dpi=110)
        plt.close(figure_)
        made.append(path)
    return made


# The blocks

@dataclass(frozen=True)
class Caveat:
    """A row whose sign-off verdict holds only where sign-off runs it, with the verdict and the line under the
    misses that the page gives instead. The line may name sign-off's worst figure as {worst} and its point as {at}."""
    row: str
    verdict: str
    miss: str


@dataclass(frozen=True)
class Block:
    name: str
    spec: Path
    notes: str                  # the design notes' title, cited for causes
    laid_out: bool
    summary: str
    ports: tuple[tuple[str, str, str], ...]
    conditions: tuple[tuple[str, str], ...]
    caveats: tuple[Caveat, ...] = ()


PORTS = (
    ("inp", "input", "non-inverting input"),
    ("inn", "input", "inverting input, tied to out in the application"),
    ("out", "output", "output"),
    ("vdd", "supply", "1.62 V to 1.98 V"),
    ("vss", "ground", "ground and substrate"),
)

BLOCKS = {
    "sensor_buffer": Block(
        "sensor_buffer", ROOT / "specs" / "sensor_buffer.toml", "The sensor buffer", True,
        "A unity-gain buffer for a capacitive sensor of 1 pF to 5 pF: a two-stage Miller amplifier with an "
        "NMOS input pair, a PMOS common-source output stage and a constant-g_m bias, sized by the minimum-power "
        "method and laid out from the same description.",
        PORTS,
        (("supply", "1.62 V to 1.98 V"), ("temperature", "-40 C to 125 C"), ("load", "1 pF to 5 pF to ground"),
         ("input common mode", "half the supply in every row"),
         ("corners", "tt, ss and ff with their resistor and MiM extremes (ss_hh, ff_ll, ss_ll, ff_hh), sf and fs")),
        (Caveat("ugf", "met on the flat resistor, missed on the card resistor (listed miss)",
                "``ugf`` is met in sign-off, whose ngspice runs the resistor flat over temperature, with {worst} at {at}. "
                "On the resistor card's temperature coefficient, which silicon is expected to follow, the extracted "
                "layout crosses at 9.995 MHz at ss_hh, -40 C, 1.62 V, under at least 10 MHz (the run of 2026-12-25 in "
                "\"Resistor temperature coefficient\" of \"The sensor buffer\"). It is listed as "
                "``ondel:miss:extracted_card_crossover``."),
         Caveat("psrr", "met at the seven corners, missed at sf, -40 C, 1.62 V (stretch)",
                "``psrr`` is met at the seven corners, each at its own temperature and supply, which is where sign-off "
                "runs it. Inside the operating conditions it misses at sf, -40 C, 1.62 V."),
         Caveat("cmrr", "met at the seven corners, missed at sf, -40 C, 1.62 V (stretch)",
                "``cmrr`` is met at the seven corners, each at its own temperature and supply, which is where sign-off "
                "runs it. Inside the operating conditions it misses at sf, -40 C, 1.62 V.")),
    ),
    "classab_buffer": Block(
        "classab_buffer", ROOT / "specs" / "classab_buffer.toml", "The class-AB buffer", False,
        "The rail-to-rail variant: complementary input pairs sharing one tail current through a current switch, a "
        "folded-cascode summing stage and a class-AB output with floating control. It ships as a netlist in this "
        "release, so every figure below is the schematic's.",
        PORTS,
        (("supply", "1.62 V to 1.98 V"), ("temperature", "-40 C to 125 C"), ("load", "5 pF, and 10 kOhm for the swing"),
         ("corners", "the seven sign-off corners, each at its own temperature and supply")),
        (Caveat("classab_ugf", "met at the seven corner points only (stretch)",
                "``classab_ugf`` is met at the seven corner points, each at its own temperature and supply. Across "
                "the supply and temperature range the crossover falls below 10 MHz at sf, -40 C, 1.62 V."),
         Caveat("classab_phase_margin", "met at the seven corner points only (stretch)",
                "``classab_phase_margin`` is met at the seven corner points, each at its own temperature and supply. "
                "Across the supply and temperature range the margin falls below 55 deg at ss_ll, 125 C, 1.62 V."),
         Caveat("classab_supply_current", "met at the seven corner points only (stretch)",
                "``classab_supply_current`` is met at the seven corner points, each at its own temperature and "
                "supply. Across the supply and temperature range it passes 100 uA at 125 C, at tt (1.8 V) as well as "
                "at ff_ll (1.98 V), because the current of the beta multiplier, which the tail, the folded sources "
                "and the sinks copy, rises with temperature.")),
    ),
}


def corner_conditions(path: str | Path = LIMITS) -> dict[str, tuple[float, float]]:
    """Each sign-off corner's own temperature and supply, from the limits file."""
    document = tomllib.loads(read_text(Path(path), DatasheetError))
    found = {}
    for corner in document.get("corner", []):
        try:
            found[corner["name"]] = (float(corner["temp"]), float(corner["vdd"]))
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: a corner without a name, temperature or supply: {corner!r}") from None
    return found


def block_of(name: str) -> Block:
    if name not in BLOCKS:
        raise DatasheetError(f"no datasheet for a block named {name!r} (known: {', '.join(BLOCKS)})")
    return BLOCKS[name]


def corners_of(block: Block) -> tuple[str, ...]:
    document = tomllib.loads(read_text(block.spec, DatasheetError))
    try:
        return tuple(document["process"]["signoff"])
    except (KeyError, TypeError):
        raise DatasheetError(f"{block.spec}: no process.signoff table of corners") from None


# Collecting the figures of a run

def logged(run: Path, row: Row, corners: tuple[str, ...]) -> list[Figure]:
    """A row's figure at each corner from the bench logs of the run, for a row that sign-off left unmeasured."""
    bench_name, name = row.figure.split(".", 1)
    found = []
    for corner in corners:
        log = run / "spec" / bench_name / corner / "run.log"
        if not log.is_file():
            continue
        values = bench.figures(read_text(log, DatasheetError))
        if name in values:
            found.append(Figure(f"logged_{row.name}", corner, values[name], row.unit))
    return found


def points_of(values: list[Value], row: str) -> list[Value]:
    return [value for value in values if value.row == row]


def collect(run: str | Path, block_name: str, out: str | Path, tables: str | Path = ROOT / "build" / "char",
            extras: list[Callable[..., list[Figure]]] = (), say: Callable[[str], None] = print) -> Path:
    """Every figure and curve of a block's page from a sign-off run, written to out."""
    run, out, tables = Path(run), Path(out), Path(tables)
    block = block_of(block_name)
    rows = rows_of(read_rows(), block.name)
    corners = corners_of(block)
    values = read_values(run / "spec" / "values.csv", read_rows(), corners)
    netlist = run / "netlists" / (f"{block.name}.spice" if block.laid_out else f"{block.name}.schematic.spice")
    if not netlist.is_file():
        raise DatasheetError(f"the run has no netlist {netlist}")
    out.mkdir(parents=True, exist_ok=True)
    figures: list[Figure] = []

    # Rows that sign-off could not measure at every corner
    for row in rows:
        if not points_of(values, row.name):
            figures += logged(run, row, corners)

    # The sizer's prediction at every simulated point
    if block.laid_out:
        specification = specs.load(block.spec)
        design = written.load_design(ROOT / "designs" / block.name / "sizing.toml")
        simulated = agreement.read_values(run / "spec" / "values.csv")
        for pair in agreement.pair_up(simulated, design, specification, tables):
            where = f"{pair.simulated.corner} {pair.simulated.temp:g} {pair.simulated.vdd:g} {pair.simulated.cload}"
            figures.append(Figure(f"predicted_{pair.figure.row}", where, pair.predicted, pair.figure.unit))

        # The card resistor's figures from the committed resistor bench
        report = resistor_tc.read_report(read_text(ROOT / "doc" / "resistor_tc.md", DatasheetError))
        for point, named in report.items():
            for name in ("ugf_mhz", "phase_margin_deg", "supply_current_ua"):
                figures.append(Figure(f"card_{name}", point, named[name][1], ""))

    else:
        # The class-AB sizer's own prediction at each corner point
        sizing = tomllib.loads(read_text(ROOT / "designs" / block.name / "sizing.toml", DatasheetError))
        for corner in corners:
            predicted = sizing.get("predicted", {}).get(corner)
            if not isinstance(predicted, dict):
                raise DatasheetError(f"designs/{block.name}/sizing.toml has no prediction at {corner}")
            for name in ("dc_gain_db", "ugf_mhz", "phase_margin_deg", "supply_current_ua"):
                figures.append(Figure(f"predicted_{name}", corner, float(predicted[name]), ""))

    # Curves: the loop at tt and at the worst 5 pF margin, then step, start-up and noise at tt
    specification_corners = tomllib.loads(read_text(block.spec, DatasheetError))["process"]["signoff"]
    nominal = loop.Point("tt", *specification_corners["tt"], 27.0, 1.8)
    margin_row = next(row for row in rows if row.figure.endswith("phase_margin_deg") and "min_load" not in row.name
                      and "no_load" not in row.name)
    worst_margin = worst(margin_row, values)
    settings = dict(worst_margin.settings)
    own = corner_conditions()[worst_margin.corner]
    worst_point = loop.Point(worst_margin.corner, *specification_corners[worst_margin.corner],
                             float(settings.get("temp", own[0])), float(settings.get("vdd", own[1])))
    curves: dict[str, object] = {"bode": []}
    for label, point in (("tt, 27 C, 1.8 V", nominal), (f"{worst_margin.where}, the worst margin", worst_point)):
        rows_ = run_curve("loop", block.name, netlist, out / "runs" / f"loop_{point.corner}_{point.temp:g}_{point.vdd:g}",
                          point, "5p")
        curves["bode"].append((label, rows_))
        say(f"datasheet: loop curve at {point.name}")
    if block.laid_out:
        for kind in ("step", "startup", "noise"):
            curves[kind] = run_curve(kind, block.name, netlist, out / "runs" / kind, nominal)
            say(f"datasheet: {kind} curve at tt")
    plot_curves(curves, out, block.name)

    for extra in extras or EXTRAS[block.name]:
        figures += extra(run=run, block=block, netlist=netlist, out=out, tables=tables, say=say)

    write_figures(out / "figures.csv", figures)
    (out / "values.csv").write_text(read_text(run / "spec" / "values.csv", DatasheetError))
    (out / "provenance.txt").write_text(
        f"the sign-off run with report digest {run_name(run)}, collected on {datetime.date.today().isoformat()} "
        f"at commit {commit()}\n")
    return out


# The page

def _verdict(row: Row, value: float) -> str:
    met = margin(row, value) >= 0
    if met:
        return "met"
    return "missed (stretch)" if row.stretch else "missed"


def performance(rows: list[Row], values: list[Value], figures: dict[tuple[str, str], Figure],
                caveats: tuple[Caveat, ...] = (), config: str | Path = CONFIG) -> list[str]:
    lines = []
    body = []
    misses = []
    known = {row.name for row in rows}
    for caveat in caveats:
        if caveat.row not in known:
            raise DatasheetError(f"a caveat on {caveat.row!r}, which is not a row of this page")
    caveat_of = {caveat.row: caveat for caveat in caveats}
    for row in sorted(rows, key=lambda row: row.stretch):
        mine = points_of(values, row.name)
        if not mine:
            logged_values = [value for (name, _), value in figures.items() if name == f"logged_{row.name}"]
            bench_name = row.figure.split(".", 1)[0]
            unbuilt = not logged_values and bench_name not in configured_benches(config)
            if not logged_values and not unbuilt:
                raise DatasheetError(f"row {row.name} has no value in the run and none in its bench logs")
            if row.name in caveat_of:
                raise DatasheetError(f"a caveat on {row.name}, which has no figure from sign-off to qualify")
            if unbuilt:
                body.append([row.name + (" (stretch)" if row.stretch else ""), row.about, row.limit_text(),
                             "no figure", "", "", "", "not measured"])
                misses.append(f"``{row.name}`` has no figure, because sign-off has no bench named {bench_name} yet.")
                continue
            chosen = min(logged_values, key=lambda value: margin(row, value.value))
            count = len(logged_values)
            body.append([row.name + (" (stretch)" if row.stretch else ""), row.about, row.limit_text(),
                         _number(chosen.value, row.unit), f"{chosen.where}, {count} of 7 corners measured",
                         _number(margin(row, chosen.value), row.unit), "bench logs", _verdict(row, chosen.value)])
            misses.append(f"``{row.name}`` has no figure from sign-off, which measured it at {count} of the 7 corners; "
                          f"of those, the worst is {_number(chosen.value, row.unit)} at {chosen.where}.")
            continue
        chosen = worst(row, mine)
        verdict = _verdict(row, chosen.value)
        caveat = caveat_of.get(row.name)
        if caveat and verdict == "met":
            verdict = caveat.verdict
        body.append([row.name + (" (stretch)" if row.stretch else ""), row.about, row.limit_text(),
                     _number(chosen.value, row.unit), chosen.where or "the layout",
                     _number(margin(row, chosen.value), row.unit),
                     "extracted layout" if chosen.netlist == "layout" else chosen.netlist, verdict])
        if margin(row, chosen.value) < 0:
            outside = sum(1 for value in mine if margin(row, value.value) < 0)
            misses.append(f"``{row.name}`` misses at {outside} of {len(mine)} points, worst "
                          f"{_number(chosen.value, row.unit)} at {chosen.where} against {row.limit_text()}.")
        if caveat:
            misses.append(caveat.miss.format(worst=_number(chosen.value, row.unit), at=chosen.where))
    lines += table(["row", "what", "limit", "worst", "at", "margin", "netlist", "verdict"], body)
    if misses:
        lines += ["Rows that miss (a stretch row gates no release):", ""]
        lines += [f"* {miss}" for miss in misses] + [""]
    return lines


def predictions(values: list[Value], figures: dict[tuple[str, str], Figure], corners: tuple[str, ...]) -> list[str]:
    lines = ["The sizer predicts every grid point with ngspice's flat resistor and without the wiring, as in the "
             "design notes. Each cell gives the prediction and the extracted layout's figure at the corner's worst "
             "grid point for that row.", ""]
    header = ["corner"]
    cells: dict[str, list[str]] = {corner: [corner] for corner in corners}
    for item in agreement.FIGURES:
        header.append(f"{item.label} ({item.unit}), predicted / simulated")
        row = Row(item.row, "", "", item.unit, 0.0 if item.sense == "min" else None,
                  None if item.sense == "min" else 0.0, None, False, None)
        for corner in corners:
            mine = [value for value in points_of(values, item.row) if value.corner == corner]
            if not mine:
                raise DatasheetError(f"no value of {item.row} at {corner}")
            chosen = worst(row, mine)
            named = dict(chosen.settings)
            where = f"{corner} {float(named['temp']):g} {float(named['vdd']):g} {named['cload']}"
            predicted = figure(figures, f"predicted_{item.row}", where).value
            cells[corner].append(f"{predicted:.2f} / {chosen.value:.2f} ({float(named['temp']):g} C, "
                                 f"{float(named['vdd']):g} V)")
    return lines + table(header, [cells[corner] for corner in corners])


def variant_predictions(values: list[Value], figures: dict[tuple[str, str], Figure], corners: tuple[str, ...]) -> list[str]:
    lines = ["The class-AB sizer predicts each corner point from a linear loop of the summing node, R_Z, C_C and the "
             "output. It leaves out the folded cascode's poles, so its margin reads far above the bench's.", ""]
    body = []
    pairs = (("classab_ugf", "ugf_mhz"), ("classab_phase_margin", "phase_margin_deg"),
             ("classab_dc_gain", "dc_gain_db"), ("classab_supply_current", "supply_current_ua"))
    for corner in corners:
        cells = [corner]
        for row, name in pairs:
            mine = [value for value in points_of(values, row) if value.corner == corner]
            if len(mine) != 1:
                raise DatasheetError(f"{row} has {len(mine)} values at {corner}, not one")
            cells.append(f"{figure(figures, f'predicted_{name}', corner).value:.2f} / {mine[0].value:.2f}")
        body.append(cells)
    return lines + table(["corner", "crossover (MHz), predicted / simulated", "margin (deg)", "DC gain (dB)",
                          "supply (uA)"], body)


def card_table(values: list[Value], figures: dict[tuple[str, str], Figure]) -> list[str]:
    points = sorted({where for (name, where) in figures if name == "card_ugf_mhz"},
                    key=lambda where: list(dict.fromkeys(where for (name, where) in figures if name == "card_ugf_mhz")).index(where))
    body = []
    for point in points:
        words = point.split()
        corner, temp, vdd = words[0], float(words[1]), float(words[3])
        signed = {}
        for row in ("ugf", "supply_current"):
            match = [value for value in points_of(values, row) if value.corner == corner
                     and float(dict(value.settings)["temp"]) == temp and float(dict(value.settings)["vdd"]) == vdd]
            signed[row] = f"{match[0].value:.2f}" if match else "not on sign-off's grid"
        body.append([point, f"{figure(figures, 'card_ugf_mhz', point).value:.2f}", signed["ugf"],
                     f"{figure(figures, 'card_phase_margin_deg', point).value:.2f}",
                     f"{figure(figures, 'card_supply_current_ua', point).value:.2f}", signed["supply_current"]])
    lines = ["ngspice runs res_xhigh_po flat over temperature, so sign-off cannot see the temperature coefficient "
             "of its model card. The resistor bench runs the schematic's loop at 5 pF with RZ and RB on a linear copy "
             "that carries it (\"Resistor temperature coefficient of sensor_buffer\"). Its figures stand beside "
             "sign-off's on the extracted layout at the same point; silicon is expected to follow the card.", ""]
    return lines + table(["point", "crossover with the card (MHz)", "sign-off (MHz)", "margin with the card (deg)",
                          "supply with the card (uA)", "sign-off (uA)"], body)


def render(block_name: str, values_path: str | Path, figures_path: str | Path, provenance: str,
           extra_sections: list[Callable[..., list[str]]] = ()) -> str:
    block = block_of(block_name)
    all_rows = read_rows()
    rows = rows_of(all_rows, block.name)
    corners = corners_of(block)
    values = read_values(values_path, all_rows, corners)
    figures = read_figures(figures_path)
    lines = [f"{PROVENANCE} ``ondel datasheet`` from {provenance.strip()}; do not edit, run ``make datasheet``.", ""]
    lines += heading(block.name, "=")
    lines += [block.summary, ""]
    lines += heading("Ports")
    lines += table(["port", "direction", "function"], [list(port) for port in block.ports])
    lines += heading("Operating conditions")
    lines += table(["condition", "range"], [list(condition) for condition in block.conditions])
    lines += heading("Performance")
    lines += [f"Every row of the specification at its worst point over the corners, temperatures, supplies and "
              f"loads that the row names. \"{block.notes}\" gives the design and the cause of each miss.", ""]
    lines += performance(rows, values, figures, block.caveats)
    lines += heading("Predicted against simulated")
    if block.laid_out:
        lines += predictions(values, figures, corners)
    else:
        lines += variant_predictions(values, figures, corners)
    lines += heading("Loop gain")
    lines += ["The loop gain in unity gain by Tian's probe into 5 pF, at tt and at the corner point with the least "
              "phase margin.", "", f".. image:: {block.name}_bode.png", ""]
    if block.laid_out:
        lines += heading("Step, start-up and noise at tt")
        lines += [f".. image:: {block.name}_step.png", "", f".. image:: {block.name}_startup.png", "",
                  f".. image:: {block.name}_noise.png", ""]
        lines += heading("Resistor temperature coefficient")
        lines += card_table(values, figures)
    for section in extra_sections:
        lines += section(block=block, values=values, figures=figures)
    if block.laid_out:
        area = worst(next(row for row in rows if row.figure.endswith("area_um2")), values)
        lines += heading("Layout")
        lines += [f"The layout's bounding box is {area.value:.0f} um2.", "", f".. image:: ../{block.name}_layout.png", ""]
    return "\n".join(lines).rstrip() + "\n"


def page(block_name: str, folder: str | Path, extra_sections: list[Callable[..., list[str]]] = ()) -> str:
    """The page from a folder of collected figures."""
    folder = Path(folder)
    provenance = read_text(folder / "provenance.txt", DatasheetError)
    return render(block_name, folder / "values.csv", folder / "figures.csv", provenance,
                  extra_sections or SECTIONS[block_of(block_name).name])


# Sections from our own design benches

def input_range_section(block: Block, values: list[Value], figures: dict[tuple[str, str], Figure]) -> list[str]:
    corners = [where for (name, where) in figures if name == "icmr_low_v"]
    if not corners:
        raise DatasheetError("figures.csv has no input range")
    body = []
    for corner in corners:
        low, high = figure(figures, "icmr_low_v", corner).value, figure(figures, "icmr_high_v", corner).value
        body.append([corner, f"{low:.3f}", f"{high:.3f}", f"{high - low:.3f}"])
    cold = [where for (name, where) in figures if name == "icmr_hand_low_v"]
    if len(cold) != 1:
        raise DatasheetError("figures.csv must hold the hand value of the input range at one point")
    point = cold[0]
    lines = ["The input common-mode range is where a unity-gain follower into 5 pF stays within 10 mV of its input, "
             "from a sweep of the input at each corner's own temperature and supply. No row gates it.", ""]
    lines += table(["corner", "lowest input (V)", "highest input (V)", "range (V)"], body)
    cold_low, cold_high = figure(figures, "icmr_cold_low_v", point).value, figure(figures, "icmr_cold_high_v", point).value
    hand_low, hand_high = figure(figures, "icmr_hand_low_v", point).value, figure(figures, "icmr_hand_high_v", point).value
    lines += ["A low end of 0 V means that the error stays within 10 mV down to ground.", "",
              f"At {point}, the slow, cold, low-supply point, the sweep of the schematic gives {cold_low:.3f} V to "
              f"{cold_high:.3f} V. The operating point's saturation edges put the tail M5 out of saturation below "
              f"{hand_low:.3f} V and the input pair above {hand_high:.3f} V. The sweep reaches "
              f"{1000 * (hand_low - cold_low):.0f} mV lower and {1000 * (cold_high - hand_high):.0f} mV higher than those "
              f"edges, because the pair runs in weak "
              f"inversion and keeps its gain while the tail current falls to picoamps at the low end, and while M1 runs "
              f"below its saturation edge at the high end. Those ends are DC figures whose currents settle in milliseconds, so for signals the range between the "
              f"saturation edges ({hand_low:.3f} V to {hand_high:.3f} V) is the one to use. The two comparisons are listed as "
              f"misses (``ondel:miss:icmr_low_hand`` and ``ondel:miss:icmr_high_hand``).", ""]
    return heading("Input common-mode range") + lines


def offset_section(block: Block, values: list[Value], figures: dict[tuple[str, str], Figure]) -> list[str]:
    mean = figure(figures, "offset_mean_mv", "tt").value
    sigma = figure(figures, "offset_sigma_mv", "tt").value
    seeds = [where for (name, where) in figures if name == "offset_bench_mv"]
    if len(seeds) != 1:
        raise DatasheetError("figures.csv must hold the offset's sign check at one sample")
    seed = seeds[0]
    lines = [f"Over the 30 mismatch samples of sign-off's offset row at tt, the input offset (out - inp in unity "
             f"gain) has a mean of {mean:+.3f} mV and a sigma of {sigma:.3f} mV, the row's figure. The mean's standard "
             f"error is {sigma / math.sqrt(30):.2f} mV, so 30 samples resolve no systematic offset.", "",
             f"On {seed}, the unity-gain bench reads {figure(figures, 'offset_bench_mv', seed).value:+.3f} mV and the "
             f"open-loop input that centres the output is {figure(figures, 'offset_open_mv', seed).value:+.3f} mV, "
             f"so the two methods agree in sign.", ""]
    return heading("Input offset") + lines


def conventional_section(block: Block, values: list[Value], figures: dict[tuple[str, str], Figure]) -> list[str]:
    body = []
    for design in ("optimum", "conventional"):
        worst_places = [where for (name, where) in figures if name == "supply_worst_simulated_ua" and where.startswith(design + ", ")]
        if len(worst_places) != 1:
            raise DatasheetError(f"figures.csv must hold the {design} design's worst point once")
        place = worst_places[0]
        get = lambda name, where=design: figure(figures, name, where).value
        body.append([design, f"{get('x'):.2f}", f"{get('supply_tt_predicted_ua'):.2f} / {get('supply_tt_simulated_ua'):.2f}",
                     f"{get('supply_worst_predicted_ua', place):.2f} / {get('supply_worst_simulated_ua', place):.2f} "
                     f"({place.split(', ', 1)[1]})",
                     f"{get('ugf_tt_simulated_mhz'):.2f}", f"{get('margin_tt_simulated_deg'):.2f}"])
    ratio = figure(figures, "supply_tt_simulated_ua", "conventional").value / figure(figures, "supply_tt_simulated_ua", "optimum").value
    lines = ["A conventional design with I_2 = 5 x I_1, sized by the same search to the same specification, beside "
             "the optimum of the method. The supply current is the sizer's prediction and the loop bench's figure on "
             "the schematic, at tt and at the grid point where the prediction is highest. This comparison gates "
             "nothing.", ""]
    lines += table(["design", "x = I_2/I_1", "supply at tt (uA), predicted / simulated",
                    "supply at its worst point (uA), predicted / simulated", "crossover at tt (MHz)",
                    "margin at tt (deg)"], body)
    optimum_x = figure(figures, "x", "optimum").value
    lines += [f"At tt the conventional design draws {ratio:.3f} times the optimum's current. The two are this close "
              f"because the optimum's own x is already {optimum_x:.2f}: the margin at 1 pF puts a floor under x, and "
              f"the slew bought in the stretch step raised it further.", ""]
    return heading("Conventional design") + lines


def conventional_figures(block: Block, tables: Path, out: Path, say: Callable[[str], None] = print, **_) -> list[Figure]:
    """Both designs' supply current, crossover and margin at tt and at their worst points."""
    from ondel import conventional

    try:
        result = conventional.compare(ROOT / "designs" / block.name, ROOT / "designs" / f"{block.name}_conventional",
                                      tables, out / "runs" / "conventional", specs.load(block.spec))
    except conventional.ConventionalError as error:
        raise DatasheetError(f"conventional design: {error}") from None
    found = []
    for role in ("optimum", "conventional"):
        entry = result[role]
        found.append(Figure("x", role, float(entry["x"]), ""))
        for place in ("tt", "worst"):
            where = role if place == "tt" else f"{role}, {entry[place]['point']}"
            for kind in ("predicted", "simulated"):
                named = entry[place][kind]
                found.append(Figure(f"supply_{place}_{kind}_ua", where, named["supply_current_ua"], "uA"))
                found.append(Figure(f"ugf_{place}_{kind}_mhz", where, named["ugf_mhz"], "MHz"))
                found.append(Figure(f"margin_{place}_{kind}_deg", where, named["phase_margin_deg"], "deg"))
    say(f"datasheet: conventional design at {result['supply_ratio_tt']:.3f} times the optimum's current at tt")
    return found


def range_figures(block: Block, netlist: Path, out: Path, say: Callable[[str], None] = print, **_) -> list[Figure]:
    """The input range at every corner point on the run's netlist, and at the cold point by the sweep and from the
    saturation edges of the schematic's operating point, whose device names that calculation reads."""
    from ondel import figures as own

    schematic = ROOT / "designs" / block.name / f"{block.name}.spice"
    try:
        ranges = own.input_ranges(netlist, out / "runs" / "input_range", own.SIGNOFF_POINTS)
        cold = own.input_range(schematic, out / "runs" / "input_range_cold", own.COLD_POINT)
        hand = own.hand_range(schematic, out / "runs" / "input_range_hand", own.COLD_POINT)
    except own.FigureError as error:
        raise DatasheetError(f"input range: {error}") from None
    found = []
    for item in ranges:
        found += [Figure("icmr_low_v", item.point.corner, item.low, "V"), Figure("icmr_high_v", item.point.corner, item.high, "V")]
    where = f"{own.COLD_POINT.process}, {own.COLD_POINT.passives} passives, {own.COLD_POINT.temp:g} C, {own.COLD_POINT.vdd:g} V"
    found += [Figure("icmr_cold_low_v", where, cold.low, "V"), Figure("icmr_cold_high_v", where, cold.high, "V"),
              Figure("icmr_hand_low_v", where, hand.low, "V"), Figure("icmr_hand_high_v", where, hand.high, "V")]
    say(f"datasheet: input range at {len(ranges) + 1} points")
    return found


def offset_figures(run: Path, block: Block, out: Path, say: Callable[[str], None] = print, **_) -> list[Figure]:
    """The mean and sigma of sign-off's offset samples, and the sign check on one sample of the schematic."""
    from ondel import figures as own

    schematic = ROOT / "designs" / block.name / f"{block.name}.spice"
    try:
        statistics = own.offset_statistics(run)
        check = own.sign_check(schematic, out / "runs" / "offset_sign")
    except own.FigureError as error:
        raise DatasheetError(f"offset: {error}") from None
    where = f"mismatch sample {check.seed}"
    say(f"datasheet: offset mean {statistics.mean_mv:+.4f} mV over {len(statistics.samples)} samples")
    return [Figure("offset_mean_mv", "tt", statistics.mean_mv, "mV"), Figure("offset_sigma_mv", "tt", statistics.sigma_mv, "mV"),
            Figure("offset_bench_mv", where, check.closed_mv, "mV"), Figure("offset_open_mv", where, check.open_mv, "mV")]


EXTRAS = {"sensor_buffer": (range_figures, offset_figures, conventional_figures), "classab_buffer": ()}
SECTIONS = {"sensor_buffer": (input_range_section, offset_section, conventional_section), "classab_buffer": ()}
