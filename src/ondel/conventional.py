"""The conventional design (I_2 = 5 x I_1) beside the optimum, predicted and on the loop bench."""

from __future__ import annotations

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ondel import bench, loop, resistor_tc, search, written
from ondel.characterise import CharacteriseError
from ondel.operating import Tables
from ondel.spec import Spec

CLOAD = "5p"
MAX_JOBS = 2
FIGURES = ("supply_current_ua", "ugf_mhz", "phase_margin_deg")
POSITIVE = ("supply_current_ua", "ugf_mhz")
ROLES = ("optimum", "conventional")
PLACES = ("tt", "worst")


class ConventionalError(RuntimeError):
    """A design, prediction or loop run that the comparison cannot use."""


def nominal_point(spec: Spec) -> loop.Point:
    if "tt" not in spec.signoff_corners:
        raise ConventionalError("the specification has no tt sign-off corner")
    return loop.Point("tt", *spec.signoff_corners["tt"], spec.temperatures[1], spec.vdd_nominal)


def worst_point(predictions: list[loop.Prediction]) -> loop.Prediction:
    """The prediction with the highest supply current; ties keep the first."""
    if not predictions:
        raise ConventionalError("no predictions to pick the highest supply current from")
    for prediction in predictions:
        value = prediction.figures.get("supply_current_ua")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConventionalError(f"supply_current_ua at {prediction.where} is {value!r}, not a number")
    return max(predictions, key=lambda prediction: prediction.figures["supply_current_ua"])


def checked(figures: dict[str, float], where: str, positive: tuple[str, ...] = POSITIVE) -> dict[str, float]:
    """The compared figures, each present and finite, and positive where it can only be."""
    return bench.required(figures, FIGURES, positive, where, ConventionalError)


# Designs

def _design(folder: Path, role: str) -> tuple[str, written.Design, Path, float]:
    """Block name, devices, netlist and written I_2/I_1 of a design folder, which must be the role it is given as."""
    sizing = Path(folder) / "sizing.toml"
    try:
        table = tomllib.loads(sizing.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConventionalError(f"{role}: {sizing} is not a sizing ({type(error).__name__}: {error})") from None
    block = table.get("block")
    if not isinstance(block, str) or not block:
        raise ConventionalError(f"{role}: {sizing} has no block name")
    try:
        held = search.held_x(table, sizing)
        design = written.load_design(sizing)
    except written.SizingError as error:
        raise ConventionalError(f"{role}: {error}") from None
    if (held is not None) != (role == "conventional"):
        said = "holds no x" if held is None else f"holds x at {held:g}"
        raise ConventionalError(f"{role}: {sizing} {said}, so it is not the {role} design")
    netlist = Path(folder) / f"{block}.spice"
    if not netlist.is_file():
        raise ConventionalError(f"{role}: no netlist {netlist}")
    first, second = design.currents.get("first"), design.currents.get("second")
    if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in (first, second)):
        raise ConventionalError(f"{role}: {sizing} has no positive first_ua and second_ua in [nominal]")
    return block, design, netlist, second / first


# Predictions with the flat resistor and no wiring, as the schematic stands on the loop bench

class _Predictor:
    def __init__(self, spec: Spec, tables: Path):
        self.spec = spec
        self.tables = Path(tables)
        self.loaded: dict[tuple[str, str, float], Tables] = {}

    def __call__(self, design: written.Design, point: loop.Point) -> loop.Prediction:
        key = (point.process, point.passives, point.temp)
        try:
            if key not in self.loaded:
                self.loaded[key] = Tables(self.tables, *key)
            return loop.predict(design, self.spec, self.loaded[key], point, card=False, headroom=False, wiring=0.0)
        except CharacteriseError as error:
            raise ConventionalError(f"prediction at {point.name}: {error}") from None


# Loop bench

def _deck(block: str, folder: Path) -> Path:
    try:
        text = resistor_tc.for_block(resistor_tc.LOOP_DECK.read_text(), block)
    except (OSError, resistor_tc.ResistorTcError) as error:
        raise ConventionalError(f"the loop bench for {block}: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "loop.spice"
    deck.write_text(text)
    return deck


def _simulate(deck: Path, netlist: Path, point: loop.Point, folder: Path, where: str) -> dict[str, float]:
    try:
        text = bench.render(deck, [netlist], process=point.process, passives=point.passives, vdd=point.vdd,
                            temp=point.temp, params={"cload": CLOAD})
        found = bench.run(text, folder, "loop")
    except bench.BenchError as error:
        raise ConventionalError(f"{where}: {error}") from None
    return checked(found, where)


def compare(optimum_dir: str | Path, conventional_dir: str | Path, tables: str | Path, folder: str | Path, spec: Spec,
            places: tuple[str, ...] = PLACES) -> dict:
    """Supply current, crossover and 5 pF margin of both designs at tt (27 C, nominal supply) and at each
    design's own worst point for the supply, predicted and on the loop bench, with the ratio of the
    simulated supply currents at tt.

    The worst point is the grid point with the highest predicted supply current on the kit's flat
    resistor, which is the one ngspice runs. Predictions leave out the wiring that the sizer allows on
    the first-stage output, because the netlists are schematics.
    """
    unknown = [place for place in places if place not in PLACES]
    if unknown or "tt" not in places:
        raise ConventionalError(f"places {places!r} must include tt and be among {', '.join(PLACES)}")
    folder = Path(folder)
    predictor = _Predictor(spec, tables)
    nominal = nominal_point(spec)
    result: dict = {}
    runs = {}
    for role, design_dir in zip(ROLES, (optimum_dir, conventional_dir)):
        block, design, netlist, x = _design(Path(design_dir), role)
        chosen = {"tt": predictor(design, nominal)}
        if "worst" in places:
            chosen["worst"] = worst_point([predictor(design, point) for point in loop.grid(spec)])
        deck = _deck(block, folder / role)
        entry = {"block": block, "x": x}
        for place, prediction in chosen.items():
            where = f"{role} at {prediction.point.name}"
            entry[place] = {"point": prediction.point.name,
                            "predicted": checked(prediction.figures, f"{where}, predicted")}
            runs[(role, place)] = (deck, netlist, prediction.point, folder / role / resistor_tc.tag(prediction.point), where)
        result[role] = entry

    # Two ngspice processes at a time, every failure named
    with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        futures = {key: pool.submit(_simulate, *arguments) for key, arguments in runs.items()}
        failures = []
        for (role, place), future in futures.items():
            try:
                result[role][place]["simulated"] = future.result()
            except ConventionalError as error:
                failures.append(str(error))
    if failures:
        raise ConventionalError("; ".join(failures))

    result["supply_ratio_tt"] = (result["conventional"]["tt"]["simulated"]["supply_current_ua"]
                                 / result["optimum"]["tt"]["simulated"]["supply_current_ua"])
    return result
