"""The loop bench with res_xhigh_po carrying its model card's temperature coefficients, against the kit's own.

ngspice drops the coefficients of the kit's behavioural resistor body, so sign-off sees RB and R_Z flat over
temperature. We swap RZ and RB of a netlist copy for a linear resistor of our own that carries them, run the
loop bench with each resistor at the hot, cold and slow points, and report the two side by side with the
sizer's prediction.
"""

from __future__ import annotations

import datetime
import math
import re
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ondel import bench, characterise, loop, spec as specs, written
from ondel.characterise import CharacteriseError
from ondel.files import read_text
from ondel.operating import CARD_HEADS, CARD_TNOM, Tables, card_body

ROOT = Path(__file__).resolve().parents[2]
LOOP_DECK = ROOT / "benches" / "loop.spice"
CLOAD = "5p"
MAX_JOBS = 2
TIMEOUT_S = 600.0
SWAPPED = ("XRZ", "XRB")
COPY_CURRENT = 1e-6     # A through the lone copy of RZ, so its voltage stays near RZ's own (none at DC)
KINDS = ("card", "flat")

POINTS = (
    loop.Point("tt", "tt", "typical", -40.0, 1.8),
    loop.Point("tt", "tt", "typical", 27.0, 1.8),
    loop.Point("tt", "tt", "typical", 125.0, 1.8),
    loop.Point("ss_hh", "ss", "high", -40.0, 1.62),
    loop.Point("ff_hh", "ff", "high", -40.0, 1.62),
    loop.Point("ff_ll", "ff", "low", 125.0, 1.98),
    loop.Point("ss_ll", "ss", "low", 125.0, 1.98),
    loop.Point("sf", "sf", "typical", -40.0, 1.62),
    loop.Point("fs", "fs", "typical", -40.0, 1.62),
)

# Figures of each run, with the report's label and format
FIGURES = (
    ("rz_kohm", "R_Z (kOhm)", "{:.3f}"),
    ("gm2_us", "g_m2 (uS)", "{:.1f}"),
    ("rz_gm2", "R_Z*g_m2", "{:.3f}"),
    ("ugf_mhz", "crossover (MHz)", "{:.2f}"),
    ("phase_margin_deg", "phase margin (deg)", "{:.2f}"),
    ("supply_current_ua", "supply current (uA)", "{:.2f}"),
)
POSITIVE = ("rz_kohm", "gm2_us", "rz_gm2", "ugf_mhz", "supply_current_ua")
REQUIRED = (*(name for name, _, _ in FIGURES), "dc_gain_db")

RESISTOR_LINE = re.compile(
    r"^(?P<instance>X\S+)\s+(?P<r0>\S+)\s+(?P<r1>\S+)\s+(?P<b>\S+)\s+"
    r"(?P<model>sky130_fd_pr__res_xhigh_po_(?P<whole>\d+)p(?P<fraction>\d+))\s+L=(?P<length>\S+)\s*$",
    re.IGNORECASE,
)
MOS_LINE = re.compile(r"^XM6\s+\S+\s+\S+\s+\S+\s+\S+\s+(?P<model>sky130_fd_pr__\S+)\s", re.IGNORECASE)


class ResistorTcError(RuntimeError):
    """A table, netlist, deck or run that the bench cannot use."""


# The card resistor

def card_model(width: float) -> str:
    return f"ondel_res_xhigh_po_{width:g}".replace(".", "p") + "_card"


def card_subckt(tables: str | Path, passives: str, width: float, command: str = "ondel resistor-tc") -> str:
    """res_xhigh_po of one width at one resistor corner, with the card's coefficients on linear resistors."""
    try:
        resistor = characterise.load_resistor(Path(tables), passives)
        heads = float(resistor.ends[resistor._index(width, 27)])
        per_um = resistor.ohms_per_um(width, 27)
    except CharacteriseError as error:
        raise ResistorTcError(f"res_xhigh_po at the {passives} corner: {error}") from None
    if not heads > 0:
        raise ResistorTcError(f"{resistor.path}: heads of {heads:g} Ohm at {width:g} um are not positive")
    body = card_body(passives)
    name = card_model(width)
    effective = f"{width:g}-0.056+2*sw_polycd"
    return "\n".join([
        f"* res_xhigh_po {width:g} um with the model card's temperature coefficients, {passives} resistor corner",
        f"* Written by {command} from {resistor.path}",
        "* Heads and body are linear resistors at the values that ngspice gives the kit's resistor at 27 C,",
        "* and the card's tc1 and tc2 apply from tnom. The kit's voltage coefficients (the body's own voltage",
        "* and the substrate term) are left out.",
        f".subckt {name} r0 r1 b l=1",
        f"rheads r0 middle heads r={heads:.10g}",
        f"rbody middle r1 body r={{{per_um:.10g}*l}}",
        "",
        "* End capacitances as the kit draws them, half at each end",
        f"xc0 r0 b sky130_fd_pr__model__parasitic__cap_p2ps w={{{effective}}} l={{(l+2.08)/2}}",
        f"xc1 r1 b sky130_fd_pr__model__parasitic__cap_p2ps w={{{effective}}} l={{(l+2.08)/2}}",
        "",
        f".model heads r (tnom={CARD_TNOM:g} tc1={CARD_HEADS[0]:.6g} tc2={CARD_HEADS[1]:.6g})",
        f".model body r (tnom={CARD_TNOM:g} tc1={body[0]:.6g} tc2={body[1]:.6g})",
        f".ends {name}",
        "",
    ])


@dataclass(frozen=True)
class Resistor:
    instance: str
    model: str
    width: float
    length: float


def _resistor(line: str, word: str) -> Resistor:
    match = RESISTOR_LINE.match(line.strip())
    if not match:
        raise ResistorTcError(f"{word} is not a res_xhigh_po instance with L=: {line.strip()!r}")
    try:
        length = float(match["length"])
    except ValueError:
        raise ResistorTcError(f"{word}: L={match['length']} is not a number") from None
    width = float(f"{match['whole']}.{match['fraction']}")
    return Resistor(match["instance"], match["model"], width, length)


def resistors(text: str, instances: tuple[str, ...] = SWAPPED) -> dict[str, Resistor]:
    """The named res_xhigh_po instances of a netlist, each found exactly once."""
    found: dict[str, list[Resistor]] = {name.upper(): [] for name in instances}
    for line in text.splitlines():
        word = line.split(maxsplit=1)[0].upper() if line.strip() else ""
        if word in found:
            found[word].append(_resistor(line, word))
    for name, rows in found.items():
        if len(rows) != 1:
            raise ResistorTcError(f"the netlist has {len(rows)} instances named {name}, not one")
    return {name: rows[0] for name, rows in found.items()}


def every_resistor(text: str) -> dict[str, Resistor]:
    """Every res_xhigh_po instance of a netlist, whatever its name, as Magic's extraction numbers them."""
    found: dict[str, Resistor] = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith(("*", ".")) or "res_xhigh_po" not in stripped.lower():
            continue
        word = stripped.split(maxsplit=1)[0].upper()
        if word in found:
            raise ResistorTcError(f"the netlist has two instances named {word}")
        found[word] = _resistor(stripped, word)
    if not found:
        raise ResistorTcError("the netlist has no res_xhigh_po instance")
    return found


def _swapped(text: str, chosen: dict[str, Resistor], command: str) -> str:
    lines = []
    for line in text.splitlines():
        word = line.split(maxsplit=1)[0].upper() if line.strip() else ""
        if word in chosen:
            resistor = chosen[word]
            line = re.sub(re.escape(resistor.model), card_model(resistor.width), line, count=1, flags=re.IGNORECASE)
        lines.append(line)
    names = ", ".join(resistor.instance for resistor in chosen.values())
    names = " and ".join(names.rsplit(", ", 1))
    return f"* Written by {command}: a copy of the block with {names} on the card resistor\n" + "\n".join(lines) + "\n"


def swap(text: str, instances: tuple[str, ...] = SWAPPED, command: str = "ondel resistor-tc") -> str:
    """The netlist with the named resistors on the card model and every other line as it was."""
    return _swapped(text, resistors(text, instances), command)


def swap_every(text: str, command: str = "ondel crossings") -> str:
    """The netlist with every res_xhigh_po instance on the card model and every other line as it was."""
    return _swapped(text, every_resistor(text), command)


def second_stage_model(text: str) -> str:
    models = [match["model"] for line in text.splitlines() if (match := MOS_LINE.match(line.strip()))]
    if len(models) != 1:
        raise ResistorTcError(f"the netlist has {len(models)} instances named XM6, not one")
    return models[0].lower()


# The bench

def loop_deck(loop_text: str, rz: Resistor, m6_model: str) -> str:
    """The loop bench with a lone copy of RZ, and R_Z, g_m2 and their product printed after the .op."""
    lines = loop_text.splitlines()
    if not lines or not lines[0].strip():
        raise ResistorTcError("the loop bench has no title line")
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    printed = [index for index, line in enumerate(lines) if line.strip() == "print supply_current_ua"]
    if len(control) != 1 or len(printed) != 1:
        raise ResistorTcError("the loop bench must have one .control line and one 'print supply_current_ua' line")
    copy = [
        "* Lone copy of RZ, read for its resistance",
        f"irzcopy 0 rzcopy dc {COPY_CURRENT:g}",
        f"xrzcopy rzcopy 0 0 {rz.model} L={rz.length:g}",
        "",
    ]
    measures = [
        "let rz_kohm = v(rzcopy)/" + f"{COPY_CURRENT:g}" + "/1e3",
        f"let gm2_us = @m.xdut.xm6.m{m6_model}[gm]*1e6",
        "let rz_gm2 = rz_kohm*gm2_us/1e3",
        "print rz_kohm",
        "print gm2_us",
        "print rz_gm2",
    ]
    head = [lines[0], "* Written by ondel resistor-tc from benches/loop.spice, with a lone copy of RZ and M6's g_m"]
    body = lines[1:]
    at_control, at_print = control[0] - 1, printed[0] - 1
    out = head + body[:at_control] + copy + body[at_control:at_print + 1] + measures + body[at_print + 1:]
    return "\n".join(out) + "\n"


def read_figures(found: dict[str, float], where: str) -> dict[str, float]:
    """The figures a run must print, each a finite number and positive where it can only be."""
    return bench.required(found, REQUIRED, POSITIVE, where, ResistorTcError)


def simulate(text: str, folder: Path, where: str, timeout: float = TIMEOUT_S) -> dict[str, float]:
    try:
        found = bench.run(text, folder, "loop", timeout=timeout)
    except bench.BenchError as error:
        raise ResistorTcError(f"{where}: {error}") from None
    return read_figures(found, where)


# Design and prediction

def load_design(path: str | Path) -> written.Design:
    try:
        return written.load_design(path)
    except written.SizingError as error:
        raise ResistorTcError(str(error)) from None


def predict(design: written.Design, specification: specs.Spec, tables: Path, point: loop.Point) -> dict[str, float]:
    """The sizer's figures at a point with the card's coefficients."""
    try:
        at = Tables(tables, point.process, point.passives, point.temp)
        figures = loop.predict(design, specification, at, point, card=True, headroom=False).figures
        rz = at.resistance(design.devices["RZ"].w, design.devices["RZ"].l, card=True)
    except CharacteriseError as error:
        raise ResistorTcError(f"prediction at {point.name}: {error}") from None
    return {**figures, "rz_kohm": rz / 1e3, "gm2_us": figures["rz_gm2"] / rz * 1e6}


def parse_point(text: str, specification: specs.Spec) -> loop.Point:
    """CORNER:TEMP:VDD with a sign-off corner of the specification, as ff_hh:-40:1.62."""
    words = text.split(":")
    if len(words) != 3:
        raise ResistorTcError(f"point {text!r} is not CORNER:TEMP:VDD")
    corner, temp, vdd = words
    if corner not in specification.signoff_corners:
        raise ResistorTcError(f"point {text!r}: {corner!r} is not a sign-off corner "
                              f"({', '.join(specification.signoff_corners)})")
    try:
        values = float(temp), float(vdd)
    except ValueError:
        raise ResistorTcError(f"point {text!r}: temperature and supply must be numbers") from None
    if not all(map(math.isfinite, values)) or not values[1] > 0:
        raise ResistorTcError(f"point {text!r}: temperature and supply must be finite, the supply positive")
    process, passives = specification.signoff_corners[corner]
    return loop.Point(corner, process, passives, *values)


# Results and the report

@dataclass
class Result:
    point: loop.Point
    predicted: dict[str, float]
    card: dict[str, float]
    flat: dict[str, float]

    def gap(self, figure: str) -> float:
        return self.card[figure] - self.flat[figure]


def worst(results: list[Result], figure: str, kind: str, pick: Callable = min) -> tuple[float, loop.Point]:
    """The least or greatest of one figure of one kind of run, with its point; ties keep the first."""
    if not results:
        raise ResistorTcError("no results to pick from")
    chosen = results[0]
    for result in results[1:]:
        value = getattr(result, kind)[figure]
        best = getattr(chosen, kind)[figure]
        if pick(value, best) == value and value != best:
            chosen = result
    return getattr(chosen, kind)[figure], chosen.point


def _signed(template: str, value: float) -> str:
    text = template.format(value)
    return text if text.startswith("-") else "+" + text


def report(results: list[Result], specification: specs.Spec, command: str, day: datetime.date) -> str:
    lines = [
        f"Written by `{command}` on {day.isoformat()}.",
        "",
        f"# Resistor temperature coefficient of {specification.block}",
        "",
        "The loop bench at 5 pF, once with the kit's res_xhigh_po, which ngspice runs flat over temperature as",
        "sign-off sees it, and once with RZ and RB on a linear copy that carries the model card's tc1 and tc2.",
        "R_Z is read from a lone copy of RZ in the same deck at 1 uA, and g_m2 is M6's g_m in the same .op.",
        "The card resistor leaves out the kit's voltage coefficients.",
        "",
        "| point | figure | predicted (card) | card bench | flat bench | card - flat |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        for name, label, template in FIGURES:
            lines.append(
                f"| {result.point.name} | {label} | {template.format(result.predicted[name])} | "
                f"{template.format(result.card[name])} | {template.format(result.flat[name])} | "
                f"{_signed(template, result.gap(name))} |"
            )
    limits = specification.limits
    extremes = (
        ("ugf_mhz", "lowest crossover (MHz)", min, f"at least {limits.ugf_hz / 1e6:g}"),
        ("phase_margin_deg", "lowest phase margin (deg)", min, f"at least {limits.phase_margin_deg:g}"),
        ("supply_current_ua", "highest supply current (uA)", max, f"at most {limits.supply_current_a * 1e6:g}"),
    )
    lines += [
        "",
        "## Extremes over these points",
        "",
        "| figure | limit | card bench | flat bench |",
        "|---|---|---|---|",
    ]
    formats = {name: template for name, _, template in FIGURES}
    for name, label, pick, limit in extremes:
        cells = []
        for kind in KINDS:
            value, point = worst(results, name, kind, pick)
            cells.append(f"{formats[name].format(value)} at {point.name}")
        lines.append(f"| {label} | {limit} | {cells[0]} | {cells[1]} |")
    return "\n".join(lines) + "\n"


# The runner

def _describe(figures: dict[str, float]) -> str:
    return (f"R_Z*g_m2 {figures['rz_gm2']:.3f}, crossover {figures['ugf_mhz']:.2f} MHz, "
            f"margin {figures['phase_margin_deg']:.1f} deg, supply {figures['supply_current_ua']:.1f} uA")


def tag(point: loop.Point) -> str:
    return f"{point.corner}_{point.temp:g}C_{point.vdd:g}V".replace("-", "m").replace(".", "p")


def run(design: str | Path, tables: str | Path, out: str | Path, specification: specs.Spec,
        points: tuple[loop.Point, ...] = POINTS, jobs: int = MAX_JOBS, timeout: float = TIMEOUT_S,
        command: str = "ondel resistor-tc", say: Callable[[str], None] = print) -> tuple[list[Result], Path]:
    """Both runs at every point, at most jobs ngspice processes at a time, and the report in out."""
    if not 1 <= jobs <= MAX_JOBS:
        raise ResistorTcError(f"jobs = {jobs}: at most {MAX_JOBS} ngspice processes at a time")
    design, tables, out = Path(design), Path(tables), Path(out)
    sized = load_design(design / "sizing.toml")
    block = read_text(design / f"{specification.block}.spice", ResistorTcError)
    loop_text = read_text(LOOP_DECK, ResistorTcError)
    out.mkdir(parents=True, exist_ok=True)

    # Netlists: the block as it is, its copy on the card resistor, and the card resistor per corner
    swapped = swap(block, command=command)
    chosen = resistors(block)
    m6 = second_stage_model(block)
    original = design / f"{specification.block}.spice"
    copy = out / f"{specification.block}_card.spice"
    copy.write_text(swapped)
    card_files = {}
    for passives in sorted({point.passives for point in points}):
        path = out / f"res_xhigh_po_card_{passives}.spice"
        text = "".join(card_subckt(tables, passives, width, command) for width in sorted({r.width for r in chosen.values()}))
        path.write_text(text)
        card_files[passives] = path
    rz_card = Resistor(chosen["XRZ"].instance, card_model(chosen["XRZ"].width), chosen["XRZ"].width, chosen["XRZ"].length)
    decks = {"card": out / "loop_card.spice", "flat": out / "loop_flat.spice"}
    decks["card"].write_text(loop_deck(loop_text, rz_card, m6))
    decks["flat"].write_text(loop_deck(loop_text, chosen["XRZ"], m6))

    def one(point: loop.Point, kind: str) -> dict[str, float]:
        netlists = [card_files[point.passives], copy] if kind == "card" else [original]
        where = f"{point.name} {kind}"
        try:
            text = bench.render(decks[kind], netlists, process=point.process, passives=point.passives, vdd=point.vdd,
                                temp=point.temp, params={"cload": CLOAD})
        except bench.BenchError as error:
            raise ResistorTcError(f"{where}: {error}") from None
        start = time.monotonic()
        figures = simulate(text, out / "runs" / f"{tag(point)}_{kind}", where, timeout)
        say(f"{where}: {_describe(figures)} ({time.monotonic() - start:.1f} s)")
        return figures

    predictions = {point: predict(sized, specification, tables, point) for point in points}
    runs = _gather(jobs, {(point, kind): (lambda point=point, kind=kind: one(point, kind)) for point in points for kind in KINDS})

    results = [Result(point, predictions[point], runs[(point, "card")], runs[(point, "flat")]) for point in points]
    path = out / "resistor_tc.md"
    path.write_text(report(results, specification, command, datetime.date.today()))
    return results, path


DUT_LINE = re.compile(r"^(?P<head>Xdut\s+inp\s+inn\s+out\s+vdd\s+vss\s+)(?P<cell>\S+)\s*$", re.IGNORECASE)


def for_block(loop_text: str, block: str) -> str:
    """The loop bench with its one instance on the named cell."""
    lines = loop_text.splitlines()
    found = [index for index, line in enumerate(lines) if DUT_LINE.match(line.strip())]
    if len(found) != 1:
        raise ResistorTcError(f"the loop bench has {len(found)} Xdut lines with five pins, not one")
    lines[found[0]] = DUT_LINE.sub(lambda match: match["head"] + block, lines[found[0]].strip())
    return "\n".join(lines) + "\n"


def card_runs(netlist: str | Path, block: str, tables: str | Path, out: str | Path, points: list[loop.Point],
              jobs: int = MAX_JOBS, timeout: float = TIMEOUT_S, command: str = "ondel size",
              say: Callable[[str], None] = print) -> dict[loop.Point, dict[str, float]]:
    """The loop bench at 5 pF with RZ and RB on the card resistor, once at each point."""
    if not 1 <= jobs <= MAX_JOBS:
        raise ResistorTcError(f"jobs = {jobs}: at most {MAX_JOBS} ngspice processes at a time")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    text = read_text(Path(netlist), ResistorTcError)
    chosen = resistors(text)
    copy = out / f"{block}_card.spice"
    copy.write_text(swap(text, command=command))
    card_files = {}
    for passives in sorted({point.passives for point in points}):
        path = out / f"res_xhigh_po_card_{passives}.spice"
        path.write_text("".join(card_subckt(tables, passives, width, command) for width in sorted({r.width for r in chosen.values()})))
        card_files[passives] = path
    rz_card = Resistor(chosen["XRZ"].instance, card_model(chosen["XRZ"].width), chosen["XRZ"].width, chosen["XRZ"].length)
    deck = out / "loop_card.spice"
    deck.write_text(loop_deck(for_block(read_text(LOOP_DECK, ResistorTcError), block), rz_card, second_stage_model(text)))

    def one(point: loop.Point) -> dict[str, float]:
        where = f"{point.name} card"
        try:
            rendered = bench.render(deck, [card_files[point.passives], copy], process=point.process,
                                    passives=point.passives, vdd=point.vdd, temp=point.temp, params={"cload": CLOAD})
        except bench.BenchError as error:
            raise ResistorTcError(f"{where}: {error}") from None
        figures = simulate(rendered, out / "runs" / f"{tag(point)}_card", where, timeout)
        say(f"size: card bench at {point.name}: {_describe(figures)}")
        return figures

    return _gather(jobs, {point: (lambda point=point: one(point)) for point in points})


def _gather(jobs: int, runs: dict) -> dict:
    """Every run at most jobs at a time, and every failure named, not the first alone."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run) for key, run in runs.items()}
        failures, found = [], {}
        for key, future in futures.items():
            try:
                found[key] = future.result()
            except ResistorTcError as error:
                failures.append(str(error))
    if failures:
        raise ResistorTcError("; ".join(failures))
    return found


def acceptance_bench(specification: specs.Spec, tables: str | Path, folder: str | Path,
                     say: Callable[[str], None] = print) -> Callable:
    """What the sizer calls to run its least sizing on the card bench: the netlist built from the
    devices as ondel build builds it, then one run at each point."""
    from ondel import netlist, topologies

    folder = Path(folder)

    def measure(design: written.Design, points: list[loop.Point], number: int) -> dict[loop.Point, dict[str, float]]:
        place = folder / f"attempt{number}"
        place.mkdir(parents=True, exist_ok=True)
        sizing = place / "sizing.toml"
        sizing.write_text(written.devices_text(specification.block, specification.topology, design,
                                              "Written by ondel size for its card bench"))
        try:
            topology = topologies.topology(sizing)
            block = topology.build(topology.load_sizing(sizing), specification.block)
        except (topologies.SizingError, ValueError) as error:
            raise written.SizingError(f"the least sizing does not build: {error}") from None
        path = netlist.write(block, place / f"{specification.block}.spice")
        try:
            return card_runs(path, specification.block, tables, place, points, say=say)
        except ResistorTcError as error:
            raise written.SizingError(f"the card bench failed: {error}") from None

    return measure


def load_block_name(path: str | Path) -> str:
    try:
        table = tomllib.loads(read_text(Path(path), ResistorTcError))
    except tomllib.TOMLDecodeError as error:
        raise ResistorTcError(f"{path}: {error}") from None
    if not isinstance(table.get("block"), str):
        raise ResistorTcError(f"{path}: no block name")
    return table["block"]


def read_report(text: str) -> dict[str, dict[str, tuple[float, float, float, float]]]:
    """The main table of a report: predicted, card, flat and gap of each figure at each point."""
    labels = {label: name for name, label, _ in FIGURES}
    rows: dict[str, dict[str, tuple[float, float, float, float]]] = {}
    header = "| point | figure | predicted (card) | card bench | flat bench | card - flat |"
    lines = text.splitlines()
    if header not in lines:
        raise ResistorTcError("the report has no table of figures")
    for line in lines[lines.index(header) + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 6 or cells[1] not in labels:
            raise ResistorTcError(f"not a row of the report: {line!r}")
        try:
            values = tuple(float(cell) for cell in cells[2:])
        except ValueError:
            raise ResistorTcError(f"not a row of numbers: {line!r}") from None
        if not all(map(math.isfinite, values)):
            raise ResistorTcError(f"not a row of finite numbers: {line!r}")
        rows.setdefault(cells[0], {})[labels[cells[1]]] = values
    for point, figures in rows.items():
        missing = [name for name, _, _ in FIGURES if name not in figures]
        if missing:
            raise ResistorTcError(f"the report has no {missing[0]} at {point}")
    if not rows:
        raise ResistorTcError("the report's table has no rows")
    return rows
