"""The search for the least sizing that meets every constraint at every grid point."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable

from ondel import method
from ondel.loop import Point, Prediction, grid, is_cold_slow, is_hot_fast, predict
from ondel.operating import Tables
from ondel.spec import Spec
from ondel.written import NOMINAL_PASSIVES, NOMINAL_PROCESS, Design, SizingError, complete, devices_from_optimum, transistors

# Search

MAX_SETTLE = 25
SLEW_STEPS = 8
CROSSOVER_BAND = 1.02       # the slowest crossover is settled within 0 to 2% above the limit
MARGIN_BAND = 1.0           # degrees above the predicted-margin floor
EQ7_LADDER = (60.0, 64.0, 68.0, 72.0, 75.0, 78.0, 80.0, 82.0, 84.0, 86.0)   # Eq. 7 margins tried
X_MAX = 20.0                # the highest floor under x tried where the lightest load needs more g_m2
X_STEPS = 7
TAIL_BAND = 0.005           # V above the tail's floor


@dataclass
class Targets:
    gbw: float               # rad/s, given to the method and to Eq. 6
    pm_deg: float            # the method's Eq. 7 margin
    vgs1_max: float          # V, at the nominal point
    slew: float | None       # V/s at the nominal point, or no slew constraint
    x_min: float = method.Limits.x_min
    settled: bool = False    # the margin knobs were chosen by the ladder, which leaves the margins where they fall


@dataclass
class Attempt:
    targets: Targets
    optimum: method.Optimum
    design: Design
    predictions: list[Prediction]

    def worst(self, figure: str, pick=min, where: Callable[[Point], bool] = lambda point: True) -> tuple[float, Point]:
        """The least (or greatest) value of a figure over the points that where admits."""
        chosen = [(p.figures[figure], p.point) for p in self.predictions if where(p.point)]
        if not chosen:
            raise SizingError(f"no grid point carries {figure}")
        values = [value for value, _ in chosen]
        if any(math.isnan(value) for value in values):
            index = next(i for i, value in enumerate(values) if math.isnan(value))
            return float("nan"), chosen[index][1]
        index = values.index(pick(values))
        return chosen[index]


class Context:
    """The nominal curves and every point's tables, loaded once for a search."""

    def __init__(self, spec: Spec, tables: Path, lengths: tuple[float, float]):
        from ondel import size

        self.spec = spec
        self.lengths = lengths
        self.stages = size.Stages(spec, tables, lengths, size.Point(NOMINAL_PROCESS, spec.temperatures[1]))
        self.nominal = Tables(tables, NOMINAL_PROCESS, NOMINAL_PASSIVES, spec.temperatures[1])
        self.points = grid(spec)
        self.tables: dict[tuple[str, str, float], Tables] = {}
        for point in self.points:
            key = (point.process, point.passives, point.temp)
            if key not in self.tables:
                self.tables[key] = Tables(tables, *key)

    def at(self, point: Point) -> Tables:
        return self.tables[(point.process, point.passives, point.temp)]


def _limits(spec: Spec, targets: Targets) -> method.Limits:
    return method.Limits(
        min_width=spec.design.min_width_um,
        min_area_input=spec.design.min_input_area_um2,
        min_area_mirror=spec.design.min_mirror_area_um2,
        vgs1_max=targets.vgs1_max,
        slew_rate=targets.slew,
        x_min=targets.x_min,
    )


def search_design(context: Context, optimum: method.Optimum, gbw: float) -> Design:
    """The devices that the search predicts with, compensated as the written sizing will be."""
    sized = transistors(optimum, context.spec, context.nominal, context.lengths)
    compensation = sized.gm1 / gbw
    return complete(sized, context.nominal, compensation, method.eq2_rz(sized.gm2, sized.c2, compensation), {"gbw": gbw})


def attempt(context: Context, targets: Targets, headroom: bool = False) -> Attempt:
    spec = context.spec
    goal = method.Target(gbw=targets.gbw, cl=spec.cload, pm_deg=targets.pm_deg, f=spec.feedback)
    optimum = method.minimise(*context.stages.curves, goal, objective="exact", weights=(2.0, 1.0),
                              limits=_limits(spec, targets), mirror=context.stages.mirror)
    design = search_design(context, optimum, targets.gbw)
    predictions = [predict(design, spec, context.at(point), point, headroom=headroom) for point in context.points]
    return Attempt(targets, optimum, design, predictions)


def supply_cap(spec: Spec) -> float:
    return spec.limits.supply_current_a * (1 - spec.design.supply_reserve_pct / 100)


def _margin(found: Attempt) -> float:
    return min(found.worst("phase_margin_deg")[0], found.worst("phase_margin_deg_min_load")[0])


def _try(context: Context, targets: Targets) -> Attempt:
    try:
        return attempt(context, targets)
    except method.Infeasible as error:
        raise SizingError(f"the method finds no sizing at GBW = {targets.gbw / 2 / math.pi * 1e-6:.2f} MHz, "
                          f"Eq. 7 margin {targets.pm_deg:.2f} degrees: {error}") from None


def _bisect(meets: Callable[[float], bool], low: float, high: float, steps: int, geometric: bool = False) -> float:
    """The least value in [low, high] that meets, given that high meets and meeting is monotonic."""
    for _ in range(steps):
        middle = math.sqrt(low * high) if geometric else (low + high) / 2
        if meets(middle):
            high = middle
        else:
            low = middle
    return high


def _margin_targets(context: Context, targets: Targets, floor: float) -> tuple[float, float]:
    """The Eq. 7 margin and the floor under x of the least-current sizing whose worst predicted margin,
    at the largest and at the lightest load, reaches floor.

    Each Eq. 7 margin of a ladder gets the least floor under x (so under g_m2) that lifts the
    lightest load's margin to floor; the cheapest pair whose largest load also keeps floor wins.
    """
    def tried(changed: Targets) -> Attempt | None:
        try:
            return attempt(context, changed)
        except (method.Infeasible, SizingError):
            return None

    def light(found: Attempt | None) -> bool:
        return found is not None and found.worst("phase_margin_deg_min_load")[0] >= floor

    best: tuple[float, float, float] | None = None
    for pm_deg in EQ7_LADDER:
        free = replace(targets, pm_deg=pm_deg, x_min=method.Limits.x_min)
        found = tried(free)
        x_min = method.Limits.x_min
        if found is not None and not light(found):
            low = found.optimum.x
            if not light(tried(replace(free, x_min=X_MAX))):
                continue
            x_min = _bisect(lambda value: light(tried(replace(free, x_min=value))), low, X_MAX, X_STEPS, geometric=True)
            found = tried(replace(free, x_min=x_min))
        if found is None or found.worst("phase_margin_deg")[0] < floor or not light(found):
            continue
        if best is None or found.optimum.cost < best[0]:
            best = (found.optimum.cost, pm_deg, x_min)
    if best is None:
        raise SizingError(f"phase_margin: no Eq. 7 margin up to {EQ7_LADDER[-1]:g} degrees with any x up to "
                          f"{X_MAX:g} keeps every grid point at {floor:g} degrees at both loads")
    return best[1], best[2]


def settle(context: Context, slew: float | None, report: Callable[[str], None] = lambda line: None) -> Attempt:
    """Move the method's GBW, V_GS1 limit and floor under x until the slowest crossover, the tail's
    headroom and the worst margin sit just on their floors."""
    spec = context.spec
    floor_ugf = spec.limits.ugf_hz * 1e-6
    floor_pm = spec.design.phase_margin_worst_deg
    floor_tail = spec.design.tail_vds_min_v
    start_vgs1 = spec.vdd_min / 2 - floor_tail
    targets = Targets(2 * math.pi * spec.design.gbw_hz, spec.design.phase_margin_deg, start_vgs1, slew)
    cold_slow = is_cold_slow(spec)
    said: list[str] = []
    for _ in range(MAX_SETTLE):
        found = _try(context, targets)
        ugf, _ = found.worst("ugf_mhz")
        tail, _ = found.worst("tail_vds_v", where=cold_slow)
        margin = _margin(found)
        vgs1_bound = "vgs1_max" in found.optimum.binding
        report(f"size: settle GBW {targets.gbw / 2 / math.pi * 1e-6:.2f} MHz, V_GS1 <= {targets.vgs1_max:.3f} V, "
               f"Eq. 7 {targets.pm_deg:.2f} deg, x >= {targets.x_min:.3g}: crossover {ugf:.2f} MHz, margin {margin:.1f} deg, tail {tail:.3f} V, "
               f"{found.optimum.cost * 1e6:.1f} uA, binds {', '.join(found.optimum.binding)}")
        ugf_ok = floor_ugf <= ugf <= floor_ugf * CROSSOVER_BAND
        tail_ok = tail >= floor_tail and (tail <= floor_tail + TAIL_BAND or not vgs1_bound)
        margin_ok = margin >= floor_pm and (margin <= floor_pm + MARGIN_BAND or targets.settled)
        if ugf_ok and tail_ok and margin_ok:
            return found
        said = []
        if not ugf_ok:
            said.append(f"crossover {ugf:.2f} MHz against {floor_ugf:g} MHz")
            targets.gbw *= floor_ugf * (1 + (CROSSOVER_BAND - 1) / 2) / ugf
        if not tail_ok:
            said.append(f"tail V_DS {tail:.3f} V against {floor_tail:g} V")
            targets.vgs1_max = min(start_vgs1, targets.vgs1_max + tail - floor_tail - TAIL_BAND / 2)
        if ugf_ok and tail_ok:
            said.append(f"phase margin {margin:.1f} degrees against {floor_pm:g}")
            targets.pm_deg, targets.x_min = _margin_targets(context, targets, floor_pm)
            targets.settled = True
    raise SizingError(f"the search did not settle in {MAX_SETTLE} steps: {'; '.join(said)}")


def search(context: Context, report: Callable[[str], None] = print) -> tuple[Attempt, dict]:
    """The least-current sizing that meets every constraint, then as much slew as the supply row leaves."""
    spec = context.spec
    cap = supply_cap(spec) * 1e6
    least = settle(context, None, report)
    supply, where = least.worst("supply_current_ua", pick=max)
    report(f"size: least sizing draws {supply:.1f} uA at worst ({where.name}), the cap is {cap:.1f} uA")
    if supply > cap:
        raise SizingError(
            f"supply_current: the least sizing that meets the crossover, phase margin and headroom draws "
            f"{supply:.1f} uA at {where.name}, above {spec.limits.supply_current_a * 1e6:g} uA less "
            f"{spec.design.supply_reserve_pct:g}% ({cap:.1f} uA)"
        )

    # Slew as far as the supply row allows: bisect the nominal slew that the method is given
    wanted = spec.limits.slew_v_per_s
    nominal = next(p for p in least.predictions if p.point.process == NOMINAL_PROCESS and p.point.temp == spec.temperatures[1])
    slowest, _ = least.worst("supply_current_ua")
    high = wanted * nominal.figures["supply_current_ua"] / slowest * 1.05
    def fits(slew: float) -> Attempt | None:
        try:
            found = settle(context, slew)
        except SizingError:
            found = None
        verdict = found is not None and found.worst("supply_current_ua", pick=max)[0] <= cap
        report(f"size: {slew * 1e-6:.2f} V/us at the nominal point {'fits' if verdict else 'does not fit'} the supply row")
        return found if verdict else None

    best = fits(high)
    if best is None:
        best = least
        low, top = 0.0, high
        for _ in range(SLEW_STEPS):
            middle = (low + top) / 2
            found = fits(middle)
            if found is None:
                top = middle
            else:
                best, low = found, middle
    return best, {"searched_up_to_v_per_us": high * 1e-6}


# The written sizing

@dataclass(frozen=True)
class Constraint:
    name: str
    figure: str
    sense: str               # "min" or "max"
    limit: float
    value: float
    unit: str
    at: str
    band: float              # within this of the limit the constraint binds

    @property
    def slack(self) -> float:
        return self.value - self.limit if self.sense == "min" else self.limit - self.value

    @property
    def met(self) -> bool:
        return bool(not math.isnan(self.value) and self.slack >= 0)

    @property
    def binding(self) -> bool:
        return bool(self.met and self.slack <= self.band)


def constraints(spec: Spec, design: Design, predictions: list[Prediction]) -> list[Constraint]:
    found = Attempt(None, None, design, predictions)
    rows = []

    def worst(name, figure, sense, limit, unit, band, where=lambda point: True):
        value, point = found.worst(figure, pick=min if sense == "min" else max, where=where)
        rows.append(Constraint(name, figure, sense, limit, value, unit, point.name, band))

    floor_pm = spec.design.phase_margin_worst_deg
    ugf = spec.limits.ugf_hz * 1e-6
    worst("crossover", "ugf_mhz", "min", ugf, "MHz", ugf * (CROSSOVER_BAND - 1))
    worst("phase_margin", "phase_margin_deg", "min", floor_pm, "deg", MARGIN_BAND)
    worst("phase_margin_min_load", "phase_margin_deg_min_load", "min", floor_pm, "deg", MARGIN_BAND)
    worst("supply_current", "supply_current_ua", "max", supply_cap(spec) * 1e6, "uA", 0.01 * supply_cap(spec) * 1e6)
    worst("tail_vds", "tail_vds_v", "min", spec.design.tail_vds_min_v, "V", TAIL_BAND, is_cold_slow(spec))
    worst("dc_gain", "dc_gain_db", "min", spec.limits.dc_gain_db + spec.design.dc_gain_margin_db, "dB", 1.0,
          is_hot_fast(spec))
    for name, device, limit in (("area_input", "M1", spec.design.min_input_area_um2),
                                ("area_mirror", "M3", spec.design.min_mirror_area_um2)):
        sized = design.devices[device]
        rows.append(Constraint(name, f"{device} W*L", "min", limit, sized.w * sized.l, "um2", "every point", 0.01 * limit))
    worst("slew", "slew_v_per_us", "min", spec.limits.slew_v_per_s * 1e-6, "V/us", 0.0)
    return rows


def size_block(spec: Spec, tables: Path, lengths: tuple[float, float], report: Callable[[str], None] = print) -> dict:
    """Search, then write the devices once from the search's optimum, and predict the written design."""
    context = Context(spec, tables, lengths)
    found, searched = search(context, report)
    return finish(spec, context, found, searched, report)


def finish(spec: Spec, context: Context, found: Attempt, searched: dict, report: Callable[[str], None] = print) -> dict:
    """The written devices from a search's optimum, predicted at every point, with the constraints."""
    lengths = context.lengths
    design = devices_from_optimum(found.optimum, spec, context.nominal, lengths, found.targets.gbw)
    predictions = [predict(design, spec, context.at(point), point) for point in context.points]
    rows = constraints(spec, design, predictions)
    for row in rows:
        state = "binds" if row.binding else ("met" if row.met else "MISSED")
        report(f"size: {row.name:22s} {row.value:9.4g} {row.unit:4s} against {row.limit:g} ({row.sense}) at {row.at}: {state}")
    missed = [row for row in rows if not row.met and row.name != "slew"]
    if missed:
        report("size: warning: the written sizing misses " + ", ".join(row.name for row in missed)
               + "; its devices differ from the search's")
    return {"search": found, "searched": searched, "design": design, "predictions": predictions, "constraints": rows}


def size_from(spec: Spec, tables: Path, written: str | Path, report: Callable[[str], None] = print) -> dict:
    """The sizing again from the search targets of a written sizing.toml, without the search."""
    import tomllib

    written = Path(written)
    try:
        table = tomllib.loads(written.read_text())
        exact = table["search"]["exact"]
        targets = Targets(gbw=exact["gbw_rad_per_s"], pm_deg=exact["eq7_phase_margin_deg"],
                          vgs1_max=exact["vgs1_max_v"], slew=exact.get("slew_nominal_v_per_s"), x_min=exact["x_min"])
        searched = {"searched_up_to_v_per_us": exact["slew_searched_up_to_v_per_us"]}
        lengths = (table["devices"]["M1"]["l"], table["devices"]["M6"]["l"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SizingError(f"{written}: no search targets to size from ({type(error).__name__}: {error})") from None
    context = Context(spec, tables, lengths)
    found = _try(context, targets)
    report(f"size: the optimum at the targets of {written}: {found.optimum.cost * 1e6:.1f} uA")
    return finish(spec, context, found, searched, report)


