"""The block's shortest benches at every crossing of its corners, temperatures and supplies, outside CI."""

from __future__ import annotations

import csv
import datetime
import hashlib
import math
import queue
import shutil
import subprocess
import textwrap
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ondel import bench, resistor_tc
from ondel.files import read_text

ROOT = Path(__file__).resolve().parents[2]
DECKS = {"loop": ROOT / "benches" / "loop.spice", "startup": ROOT / "benches" / "startup.spice"}
ROWS = ("dc_gain", "ugf", "phase_margin", "phase_margin_min_load", "supply_current", "startup")
LOADED = ("loop",)
KINDS = ("flat", "card")
PLOTTED = ("ugf", "phase_margin_min_load")
CSV_FIELDS = ("process", "resistor", "capacitor", "temp_c", "vdd_v", "kind", "bench", "figure", "value", "failure")

# What a bench prints that says why a figure is missing
CONTEXT = {"settle_us": ("final_error_mv", "final error", "mV")}

# Short labels of the progress line
LABELS = {"dc_gain_db": "gain", "ugf_mhz": "ugf", "phase_margin_deg": "pm", "supply_current_ua": "supply",
          "settle_us": "startup"}


class CrossingsError(RuntimeError):
    """A limits file, netlist or study that cannot be used."""


# Rows and points

@dataclass(frozen=True)
class Row:
    name: str
    label: str
    bench: str
    figure: str
    bound: str
    limit: float
    unit: str
    load: str | None
    temps: tuple[float, ...]
    supplies: tuple[float, ...]

    @property
    def run(self) -> str:
        return f"{self.bench}_{self.load}" if self.load else self.bench

    def limit_text(self) -> str:
        return f"{'at least' if self.bound == 'min' else 'at most'} {self.limit:g} {self.unit}".rstrip()


def _numbers(path: Path, name: str, at: dict, key: str) -> tuple[float, ...]:
    values = at.get(key)
    if values is None:
        raise CrossingsError(f"{path}: row {name} gives no {key} in its at table")
    values = values if isinstance(values, list) else [values]
    if not values or any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                         for value in values):
        raise CrossingsError(f"{path}: row {name}: {key} = {at.get(key)!r} is not a list of numbers")
    return tuple(float(value) for value in values)


def _row(path: Path, entry: dict) -> list[Row]:
    name = entry["name"]
    figure = entry.get("figure")
    if not isinstance(figure, str) or figure.count(".") != 1 or not all(figure.split(".")):
        raise CrossingsError(f"{path}: row {name}: figure = {figure!r} is not BENCH.NAME")
    bench_name, figure_name = figure.split(".")
    bounds = [key for key in ("min", "max") if key in entry]
    if len(bounds) != 1:
        raise CrossingsError(f"{path}: row {name} must give exactly one of min and max")
    bound = bounds[0]
    limit = entry[bound]
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
        raise CrossingsError(f"{path}: row {name}: {bound} = {limit!r} is not a number")
    unit = entry.get("unit", "")
    if not isinstance(unit, str):
        raise CrossingsError(f"{path}: row {name}: unit = {unit!r} is not text")
    at = entry.get("at")
    if not isinstance(at, dict):
        raise CrossingsError(f"{path}: row {name} has no at table of temperatures and supplies")
    temps, supplies = _numbers(path, name, at, "temp"), _numbers(path, name, at, "vdd")
    loads: list[str | None] = [None]
    if bench_name in LOADED:
        loads = at.get("cload")
        if not isinstance(loads, list) or not loads or not all(isinstance(load, str) and load.strip() for load in loads):
            raise CrossingsError(f"{path}: row {name}: cload = {loads!r} is not a list of loads such as \"5p\"")
    return [Row(name, name if len(loads) == 1 else f"{name} ({load})", bench_name, figure_name, bound, float(limit),
                unit, load, temps, supplies) for load in loads]


def read_rows(path: str | Path) -> list[Row]:
    """The binding rows of a limits file whose figure a loop or start-up bench prints, in the file's order."""
    path = Path(path)
    try:
        table = tomllib.loads(read_text(path, CrossingsError))
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: {error}") from None
    entries = table.get("spec")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CrossingsError(f"{path}: no [[spec]] rows")
    rows = []
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CrossingsError(f"{path}: a row has no name")
        stretch = entry.get("stretch", False)
        if not isinstance(stretch, bool):
            raise CrossingsError(f"{path}: row {name}: stretch = {stretch!r} is not true or false")
        figure = entry.get("figure")
        if name in ROWS and not isinstance(figure, str):
            raise CrossingsError(f"{path}: row {name}: figure = {figure!r} is not BENCH.NAME")
        if stretch or not isinstance(figure, str) or figure.split(".")[0] not in DECKS:
            if name in ROWS:
                raise CrossingsError(f"{path}: row {name} is not a binding row of the loop or start-up bench")
            continue
        rows += _row(path, entry)
    names = {row.name for row in rows}
    for name in ROWS:
        if name not in names:
            raise CrossingsError(f"{path}: no row named {name}")
    return rows


@dataclass(frozen=True)
class Point:
    process: str
    resistor: str
    capacitor: str
    temp: float
    vdd: float
    kind: str

    @property
    def name(self) -> str:
        return f"{self.process} res {self.resistor} cap {self.capacitor} {self.temp:g} C {self.vdd:g} V {self.kind}"

    @property
    def tag(self) -> str:
        text = f"{self.process}_res_{self.resistor}_cap_{self.capacitor}_{self.temp:g}C_{self.vdd:g}V_{self.kind}"
        return text.replace("-", "m").replace(".", "p")


def points(rows: list[Row]) -> list[Point]:
    """Every corner at every temperature and supply of the rows on the kit's resistor, then at the coldest and
    hottest on the card resistor."""
    temps = sorted({temp for row in rows for temp in row.temps})
    supplies = sorted({vdd for row in rows for vdd in row.supplies})
    found = []
    if not temps or not supplies:
        raise CrossingsError("the rows give no temperature or no supply")
    for kind, kind_temps in (("flat", temps), ("card", sorted({temps[0], temps[-1]}))):
        for process in bench.PROCESSES:
            for resistor, capacitor in bench.RESCAP:
                for temp in kind_temps:
                    for vdd in supplies:
                        found.append(Point(process, resistor, capacitor, temp, vdd, kind))
    return found


# Judging

@dataclass(frozen=True)
class Outcome:
    """One bench run at one point: what it printed, or why it failed."""
    figures: dict[str, float]
    failure: str | None = None


@dataclass(frozen=True)
class Verdict:
    status: str
    value: float | None
    note: str = ""


def judge(row: Row, outcome: Outcome) -> Verdict:
    if outcome.failure is not None:
        return Verdict("failed", None, outcome.failure)
    if row.figure not in outcome.figures:
        note = f"printed no {row.figure}"
        if row.figure in CONTEXT and CONTEXT[row.figure][0] in outcome.figures:
            name, words, unit = CONTEXT[row.figure]
            note += f", {words} {outcome.figures[name]:.3g} {unit}"
        return Verdict("miss", None, note)
    value = outcome.figures[row.figure]
    if not math.isfinite(value):
        return Verdict("failed", None, f"{row.figure} = {value} is not a number")
    holds = value >= row.limit if row.bound == "min" else value <= row.limit
    return Verdict("pass" if holds else "miss", value)


def worse(row: Row, first: Verdict, second: Verdict) -> bool:
    """Whether second is worse than first: no figure beats any number, and a tie is not worse."""
    if first.value is None:
        return False
    if second.value is None:
        return True
    return second.value < first.value if row.bound == "min" else second.value > first.value


def worst(row: Row, verdicts: list[tuple[Point, Verdict]]) -> tuple[Point, Verdict]:
    """The least figure of a min row or the greatest of a max row, a point without one first; ties keep the first."""
    if not verdicts:
        raise CrossingsError(f"row {row.label}: no points to pick from")
    chosen = verdicts[0]
    for entry in verdicts[1:]:
        if worse(row, chosen[1], entry[1]):
            chosen = entry
    return chosen


def margin(row: Row, value: float) -> float:
    return value - row.limit if row.bound == "min" else row.limit - value


# Netlists

@dataclass(frozen=True)
class Netlists:
    flat: Path
    card: Path | None
    resistors: dict[str, Path]

    def of(self, point: Point) -> list[Path]:
        return [self.flat] if point.kind == "flat" else [self.resistors[point.resistor], self.card]


def card_netlists(netlist: Path, tables: Path, out: Path, corners: set[str], command: str) -> Netlists:
    """A copy of the netlist with every res_xhigh_po on the card resistor, and the card resistor at each corner."""
    text = read_text(netlist, CrossingsError)
    out.mkdir(parents=True, exist_ok=True)
    try:
        found = resistor_tc.every_resistor(text)
        copy = out / f"{netlist.stem}_card.spice"
        copy.write_text(resistor_tc.swap_every(text, command))
        widths = sorted({resistor.width for resistor in found.values()})
        files = {}
        for corner in sorted(corners):
            path = out / f"res_xhigh_po_card_{corner}.spice"
            path.write_text("".join(resistor_tc.card_subckt(tables, corner, width, command) for width in widths))
            files[corner] = path
    except resistor_tc.ResistorTcError as error:
        raise CrossingsError(f"{netlist}: {error}") from None
    return Netlists(netlist, copy, files)


# Running

def runs_of(rows: list[Row]) -> dict[str, tuple[str, dict[str, str]]]:
    """Each bench run a point needs, by name, with its deck's bench and parameters."""
    found: dict[str, tuple[str, dict[str, str]]] = {}
    for row in rows:
        found.setdefault(row.run, (row.bench, {"cload": row.load} if row.load else {}))
    return found


def _one(point: Point, run: str, deck: str, params: dict[str, str], netlists: Netlists, folder: Path,
         failed: Path) -> Outcome:
    # The folder is reused from point to point, so a run that stops early must not leave the last point's files
    for suffix in (".spice", ".log"):
        (folder / f"{run}{suffix}").unlink(missing_ok=True)
    try:
        text = bench.render(DECKS[deck], netlists.of(point), process=point.process, resistor=point.resistor,
                            capacitor=point.capacitor, vdd=point.vdd, temp=point.temp, params=params)
        return Outcome(bench.run(text, folder, run, timeout=None))
    except bench.BenchError as error:
        kept = failed / f"{point.tag}_{run}"
        kept.mkdir(parents=True, exist_ok=True)
        for suffix in (".spice", ".log"):
            if (folder / f"{run}{suffix}").is_file():
                shutil.copy2(folder / f"{run}{suffix}", kept / f"{run}{suffix}")
        return Outcome({}, str(error).replace(str(folder / f"{run}.spice"), str(kept / f"{run}.spice")))


def progress(rows: list[Row], outcomes: dict[str, Outcome]) -> str:
    """Each figure of the rows at one point, the loads of one figure side by side, as 'pm 61.2/60.1 deg'."""
    groups: dict[tuple[str, str], list[Row]] = {}
    for row in rows:
        groups.setdefault((row.bench, row.figure), []).append(row)
    parts = []
    for (_, figure), members in groups.items():
        values = []
        for row in members:
            verdict = judge(row, outcomes[row.run])
            values.append("failed" if verdict.status == "failed" else
                          "none" if verdict.value is None else f"{verdict.value:.1f}")
        unit = members[0].unit if any(value not in ("failed", "none") for value in values) else ""
        parts.append(f"{LABELS.get(figure, figure)} {'/'.join(values)} {unit}".rstrip())
    return ", ".join(parts)


def study(rows: list[Row], chosen: list[Point], netlists: Netlists, out: Path, jobs: int,
          say: Callable[[str], None] = print) -> dict[Point, dict[str, Outcome]]:
    """Every run at every point, jobs workers each in a run folder of its own, the CSV written as points end."""
    if jobs < 1:
        raise CrossingsError(f"jobs = {jobs}: at least one worker is needed")
    runs = runs_of(rows)
    failed = out / "failed"
    shutil.rmtree(failed, ignore_errors=True)
    shutil.rmtree(out / "runs", ignore_errors=True)
    work: queue.Queue[Point] = queue.Queue()
    for point in chosen:
        work.put(point)
    results: dict[Point, dict[str, Outcome]] = {}
    lock = threading.Lock()
    crashes: list[str] = []

    with open(out / "crossings.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CSV_FIELDS)
        stream.flush()

        def record(point: Point, outcomes: dict[str, Outcome], seconds: float) -> None:
            with lock:
                results[point] = outcomes
                for run, outcome in outcomes.items():
                    head = [point.process, point.resistor, point.capacitor, f"{point.temp:g}", f"{point.vdd:g}",
                            point.kind, run]
                    if outcome.failure is not None:
                        writer.writerow([*head, "", "", outcome.failure])
                    for name, value in outcome.figures.items():
                        writer.writerow([*head, name, f"{value:.6g}", ""])
                stream.flush()
                say(f"crossings: {len(results)}/{len(chosen)} {point.name}: {progress(rows, outcomes)} "
                    f"({seconds:.0f} s)")

        def worker(number: int) -> None:
            folder = out / "runs" / f"worker{number}"
            folder.mkdir(parents=True, exist_ok=True)
            try:
                while True:
                    try:
                        point = work.get_nowait()
                    except queue.Empty:
                        return
                    start = time.monotonic()
                    outcomes = {run: _one(point, run, deck, params, netlists, folder, failed)
                                for run, (deck, params) in runs.items()}
                    record(point, outcomes, time.monotonic() - start)
            except Exception as error:
                # A worker that dies would leave its points unrun, and the study must not look complete
                with lock:
                    crashes.append(f"worker{number}: {type(error).__name__}: {error}")

        threads = [threading.Thread(target=worker, args=(number,), daemon=True) for number in range(1, jobs + 1)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()

    if crashes:
        raise CrossingsError("; ".join(crashes))
    missing = [point.name for point in chosen if point not in results]
    if missing:
        raise CrossingsError(f"{len(missing)} points were not run, the first {missing[0]}")
    return results


# Report

@dataclass(frozen=True)
class Summary:
    row: Row
    worst: dict[str, tuple[Point, Verdict]]
    misses: list[tuple[Point, Verdict]]
    failed: list[tuple[Point, Verdict]]


def summarise(rows: list[Row], chosen: list[Point], results: dict[Point, dict[str, Outcome]]) -> list[Summary]:
    summaries = []
    for row in rows:
        verdicts = [(point, judge(row, results[point][row.run])) for point in chosen]
        worst_of = {kind: worst(row, [entry for entry in verdicts if entry[0].kind == kind])
                    for kind in KINDS if any(point.kind == kind for point in chosen)}
        summaries.append(Summary(
            row, worst_of,
            [entry for entry in verdicts if entry[1].status == "miss"],
            [entry for entry in verdicts if entry[1].status == "failed"],
        ))
    return summaries


def _figure_text(row: Row, verdict: Verdict) -> str:
    if verdict.status == "failed":
        return "run failed"
    if verdict.value is None:
        return verdict.note
    return f"{verdict.value:.4g} {row.unit}".rstrip()


def _count(number: int, one: str, many: str) -> str:
    return f"{number} {one if number == 1 else many}"


def _paragraph(text: str) -> list[str]:
    return [*textwrap.wrap(text, 100, break_on_hyphens=False, break_long_words=False), ""]


def _load_text(load: str) -> str:
    return f"{load[:-1]} pF" if load.lower().endswith("p") else load


def _table(header: list[str], lines: list[list[str]]) -> list[str]:
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *lines]:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out


@dataclass(frozen=True)
class Provenance:
    command: str
    day: datetime.date
    commit: str
    dirty: bool
    netlist: Path
    digest: str
    jobs: int
    points: int
    runs: int
    seconds: float

    def line(self) -> str:
        minutes, seconds = divmod(round(self.seconds), 60)
        tree = "with uncommitted changes" if self.dirty else "clean tree"
        return (f"Written by ``{self.command}`` on {self.day.isoformat()} at commit {self.commit} ({tree}) from "
                f"``{self.netlist}`` (sha256 {self.digest}). It ran {self.points} points and {self.runs} runs with "
                f"{self.jobs} jobs in {minutes} min {seconds} s.")


def report(summaries: list[Summary], chosen: list[Point], results: dict[Point, dict[str, Outcome]],
           provenance: Provenance, picture: str) -> str:
    flat = [point for point in chosen if point.kind == "flat"]
    card = [point for point in chosen if point.kind == "card"]
    loads = list(dict.fromkeys(_load_text(summary.row.load) for summary in summaries if summary.row.load))
    card_temps = " and ".join(f"{temp:g} C" for temp in sorted({point.temp for point in card}))
    example = card[0] if card else chosen[0]
    shown = []
    for name in PLOTTED:
        row = next((summary.row for summary in summaries if summary.row.name == name), None)
        if row:
            shown.append(f"{row.label} row at {_load_text(row.load)}" if row.load else f"{row.label} row")
    lines = [
        provenance.line(),
        "",
        "Crossing study of sensor_buffer",
        "===============================",
        "",
        *_paragraph(
            "Sign-off holds the extracted buffer to its rows at the named corners of the specification. Before we "
            "count the corners as closed, we run the shortest benches once more at every crossing that the ranges "
            "allow, so that no combination of transistor corner, passive corner, temperature and supply is left "
            f"out. Each point runs the loop bench at {' and '.join(loads)} and the start-up bench on Magic's "
            "extraction of the layout, wiring capacitance included. ``make crossings`` runs the study, and CI "
            "does not."),
        *_paragraph(
            f"The {len(flat)} flat points take every transistor corner, each of the kit's five passive corners, "
            "every temperature and the lowest and highest supply of the rows, with the kit's res_xhigh_po as "
            "ngspice runs it, flat over temperature. The passive corners are the kit's own, typical resistor with "
            "typical MiM, low with low, high with high, low resistor with high MiM (lh) and high resistor with "
            "low MiM (hl). The kit has no corner of a typical resistor with an extreme MiM, so that is not run."),
        *_paragraph(
            f"The {len(card)} card points repeat these corners at {card_temps or 'no temperature'} with every "
            "res_xhigh_po instance of the netlist (RZ and RB) on a linear copy that carries the model card's "
            "temperature coefficients, as described in \"Resistor temperature coefficient of sensor_buffer\". "
            "The two resistors nearly agree at 27 C, so the card points are not run there. A point is named by "
            f"its corners, temperature, supply and resistor, for example ``{example.name}``."),
        *_paragraph(
            "Every row is judged at every point. A run that failed counts as failed, and a figure that was not "
            "printed counts as a miss (a start-up that never settles prints no settle_us). The margin is taken "
            "at the worse of the two worst points and is positive where the row holds. ``ondel crossings`` "
            "exits with an error when a row misses or a run fails."),
        "Results",
        "-------",
        "",
    ]
    body = []
    for summary in summaries:
        row = summary.row
        cells = [row.label, row.limit_text()]
        margins: list[float | None] = []
        for kind in KINDS:
            if kind not in summary.worst:
                cells += ["not run", ""]
                continue
            point, verdict = summary.worst[kind]
            cells += [_figure_text(row, verdict), point.name.removesuffix(f" {kind}")]
            margins.append(None if verdict.value is None else margin(row, verdict.value))
        if any(value is None for value in margins):
            cells.append("none, a point has no figure")
        else:
            cells.append(f"{min(margins):+.3g} {row.unit}".rstrip())
        body.append([*cells, str(len(summary.misses)), str(len(summary.failed))])
    lines += _table(["row", "limit", "worst flat", "at", "worst card", "at", "margin", "misses", "failed"], body)
    lines += ["", "Misses and failures", "-------------------", ""]
    misses = [(summary.row, point, verdict) for summary in summaries for point, verdict in summary.misses]
    failures = [(point, run, outcome.failure) for point in chosen for run, outcome in results[point].items()
                if outcome.failure is not None]
    if not misses and not failures:
        lines.append("None. Every row holds at every point, and every run printed its figures.")
    if misses:
        lines += [f"{_count(len(misses), 'miss', 'misses')} of a row at a point, listed below.", ""]
        lines += _table(["row", "limit", "point", "figure"],
                        [[row.label, row.limit_text(), point.name, _figure_text(row, verdict)]
                         for row, point, verdict in misses])
    elif failures:
        lines.append("No row misses its limit where its run printed figures.")
    if failures:
        kept = "Each message names the kept copy of its deck, with the log beside it."
        lines += ["", f"{_count(len(failures), 'run', 'runs')} failed. {kept}", ""]
        lines += _table(["point", "run", "failure"], [[point.name, run, message] for point, run, message in failures])
    elif misses:
        lines += ["", "No run failed."]
    lines += [
        "",
        "Figure",
        "------",
        "",
        f".. image:: {picture}",
        "",
        *_paragraph(
            f"The {' and the '.join(shown)} at every point of the run above, against their limits. Flat points "
            "come first, then card points, each in the order transistor corner, passive corner, temperature and "
            "supply. A ring marks a miss, and a cross on the limit line a point without a figure."),
    ]
    return "\n".join(lines) + "\n"


def plot(summaries: list[Summary], chosen: list[Point], results: dict[Point, dict[str, Outcome]], names: tuple[str, ...],
         path: Path, title: str) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    by_name: dict[str, Row] = {}
    for summary in summaries:
        by_name.setdefault(summary.row.name, summary.row)
    missing = [name for name in names if name not in by_name]
    if missing:
        raise CrossingsError(f"no row {missing[0]} to plot")
    figure, axes = plt.subplots(len(names), 1, figsize=(8.0, 2.6 * len(names)), sharex=True)
    for axis, name in zip(axes, names):
        row = by_name[name]
        for kind, colour, marker in (("flat", "tab:blue", "o"), ("card", "tab:red", "^")):
            where = [(index, judge(row, results[point][row.run])) for index, point in enumerate(chosen, 1)
                     if point.kind == kind]
            shown = [(index, verdict.value) for index, verdict in where if verdict.value is not None]
            missed = [(index, verdict.value) for index, verdict in where
                      if verdict.status == "miss" and verdict.value is not None]
            lost = [index for index, verdict in where if verdict.value is None]
            if shown:
                axis.plot(*zip(*shown), marker, ms=2.5, color=colour, label=f"{kind} resistor")
            if missed:
                axis.plot(*zip(*missed), "o", ms=9, markerfacecolor="none", color="black", label=f"{kind}: miss")
            if lost:
                axis.plot(lost, [row.limit] * len(lost), "x", color="black", label=f"{kind}: no figure")
        axis.axhline(row.limit, color="black", linestyle="--", linewidth=0.8, label=row.limit_text())
        axis.set_ylabel(f"{row.label} ({row.unit})")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="best")
    axes[-1].set_xlabel("point")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


# Provenance

def commit(root: Path = ROOT) -> tuple[str, bool]:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise CrossingsError("git is not on PATH, so the report cannot name its commit") from None
    if head.returncode != 0 or status.returncode != 0:
        raise CrossingsError(f"git cannot name the commit: {(head.stderr or status.stderr).strip()}")
    return head.stdout.strip(), bool(status.stdout.strip())


def digest(path: Path) -> str:
    try:
        return hashlib.sha256(path.read_bytes()).hexdigest()[:12]
    except OSError as error:
        raise CrossingsError(f"{path}: cannot be read ({error.strerror})") from None


def run(netlist: str | Path, limits: str | Path, tables: str | Path, out: str | Path, doc: str | Path, jobs: int,
        command: str, chosen: list[Point] | None = None, say: Callable[[str], None] = print
        ) -> tuple[list[Summary], dict[Point, dict[str, Outcome]], Path]:
    """The study on one netlist, its CSV in out, and the report with its figure at doc."""
    netlist, tables, out, doc = Path(netlist), Path(tables), Path(out), Path(doc)
    if jobs < 1:
        raise CrossingsError(f"jobs = {jobs}: at least one worker is needed")
    rows = read_rows(limits)
    chosen = points(rows) if chosen is None else chosen
    head, dirty = commit()
    fingerprint = digest(netlist)
    out.mkdir(parents=True, exist_ok=True)
    corners = {point.resistor for point in chosen if point.kind == "card"}
    netlists = card_netlists(netlist, tables, out / "card", corners, command) if corners else Netlists(netlist, None, {})

    start = time.monotonic()
    runs = len(runs_of(rows))
    say(f"crossings: {len(chosen)} points, {len(chosen) * runs} runs, {jobs} at a time, on {netlist}")
    results = study(rows, chosen, netlists, out, jobs, say)
    seconds = time.monotonic() - start

    summaries = summarise(rows, chosen, results)
    provenance = Provenance(command, datetime.date.today(), head, dirty, netlist, fingerprint, jobs, len(chosen),
                            len(chosen) * runs, seconds)
    picture = doc.with_suffix(".png")
    plot(summaries, chosen, results, PLOTTED, picture,
         f"ondel crossings, {provenance.day.isoformat()}, commit {head}, netlist sha256 {fingerprint}")
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(report(summaries, chosen, results, provenance, picture.name))
    return summaries, results, doc
