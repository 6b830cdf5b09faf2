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
X_GRID = 1e-3               # the floor under x and its bisection's start lie on this grid
TAIL_BAND = 0.005           # V above the tail's floor


@dataclass
class Targets:
    gbw: float               # rad/s, given to the method and to Eq. 6
    pm_deg: float            # the method's Eq. 7 margin
    vgs1_max: float          # V, at the nominal point
    slew: float | None       # V/s at the nominal point, or no slew constraint
    x_min: float = method.Limits.x_min
    settled: bool = False    # the margin knobs were chosen by the ladder, which leaves the margins where they fall
    x: float | None = None   # I_2/I_1 held here instead of chosen, as in the conventional design


@dataclass
class Attempt:
    targets: Targets
    optimum: method.Optimum
    design: Design
    predictions: list[Prediction]

    def worst(self, figure: str, pick=min, where: Callable[[Point], bool] = lambda point: True) -> tuple[float, Point]:
        """The least (or greatest) value of a figure over the points that where admits."""
        value, prediction = self.worst_prediction(figure, pick, where)
        return value, prediction.point

    def worst_prediction(self, figure: str, pick=min,
                         where: Callable[[Point], bool] = lambda point: True) -> tuple[float, Prediction]:
        """As worst, with the prediction that holds it, card or flat."""
        chosen = [(p.figures[figure], p) for p in self.predictions if where(p.point)]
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
    """The method's optimum at targets, as devices, predicted with the card resistor and with the flat one."""
    spec = context.spec
    goal = method.Target(gbw=targets.gbw, cl=spec.cload, pm_deg=targets.pm_deg, f=spec.feedback)
    optimum = method.minimise(*context.stages.curves, goal, objective="exact", weights=(2.0, 1.0),
                              limits=_limits(spec, targets), mirror=context.stages.mirror, x=targets.x)
    design = search_design(context, optimum, targets.gbw)
    return Attempt(targets, optimum, design, predict_both(design, context, headroom))


def predict_both(design: Design, context: Context, headroom: bool = False) -> list[Prediction]:
    """Every grid point with the card's temperature coefficients, then with ngspice's flat resistor."""
    spec = context.spec
    return [predict(design, spec, context.at(point), point, card=card, headroom=headroom)
            for card in (True, False) for point in context.points]


@dataclass(frozen=True)
class Reserves:
    """What the least sizing keeps in hand on the crossover row at its slowest point and on the supply
    row at its hottest: extraction, from the specification, plus the gap measured on the card bench."""

    crossover_extraction: float
    supply_extraction: float
    crossover_gap: float = 0.0
    supply_gap: float = 0.0

    @classmethod
    def of(cls, spec: Spec) -> Reserves:
        return cls(spec.design.crossover_reserve_pct / 100, spec.design.supply_reserve_pct / 100)

    def crossover_floor(self, spec: Spec) -> float:
        """MHz that the slowest predicted crossover must reach, so that a bench reading the gap lower
        still clears the row by the extraction reserve."""
        return spec.limits.ugf_hz * 1e-6 * (1 + self.crossover_extraction) / (1 - self.crossover_gap)

    def supply_cap(self, spec: Spec) -> float:
        """A that the hottest predicted supply current may reach, likewise."""
        return spec.limits.supply_current_a * (1 - self.supply_extraction) / (1 + self.supply_gap)


def supply_cap(spec: Spec) -> float:
    return Reserves.of(spec).supply_cap(spec)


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


def _margin_targets(context: Context, targets: Targets, floor: float) -> tuple[float, float, bool]:
    """The Eq. 7 margin and the floor under x of the least-current sizing whose worst predicted margin,
    at the largest and at the lightest load, reaches floor, and whether it does.

    Each Eq. 7 margin of a ladder gets the least floor under x (so under g_m2) that lifts the
    lightest load's margin to floor; the cheapest pair whose largest load also keeps floor wins.
    Where x is held there is no floor to move, and where no rung reaches floor we keep the rung
    with the most margin, so that the held-x design is still written with the row missed.
    """
    def tried(changed: Targets) -> Attempt | None:
        try:
            return attempt(context, changed)
        except (method.Infeasible, SizingError):
            return None

    def light(found: Attempt | None) -> bool:
        return found is not None and found.worst("phase_margin_deg_min_load")[0] >= floor

    best: tuple[float, float, float] | None = None
    closest: tuple[float, float] | None = None
    for pm_deg in EQ7_LADDER:
        free = replace(targets, pm_deg=pm_deg, x_min=method.Limits.x_min)
        found = tried(free)
        x_min = method.Limits.x_min
        if found is not None:
            margin = _margin(found)
            margin = -math.inf if math.isnan(margin) else margin
            if closest is None or margin > closest[0]:
                closest = (margin, pm_deg)
        if found is not None and not light(found) and targets.x is None:
            # The optimiser's x differs in its last bits between hosts, so the bisection starts from it
            # snapped down to the grid and its result is snapped up, to keep the written floor byte-identical.
            low = round(math.floor(found.optimum.x / X_GRID + 1e-9) * X_GRID, 6)
            if not light(tried(replace(free, x_min=X_MAX))):
                continue
            x_min = _bisect(lambda value: light(tried(replace(free, x_min=value))), low, X_MAX, X_STEPS, geometric=True)
            x_min = min(X_MAX, round(math.ceil(x_min / X_GRID - 1e-9) * X_GRID, 6))
            found = tried(replace(free, x_min=x_min))
        if found is None or found.worst("phase_margin_deg")[0] < floor or not light(found):
            continue
        if best is None or found.optimum.cost < best[0]:
            best = (found.optimum.cost, pm_deg, x_min)
    if best is not None:
        return best[1], best[2], True
    if targets.x is not None:
        if closest is None:
            raise SizingError(f"phase_margin: the method finds no sizing at any Eq. 7 margin up to "
                              f"{EQ7_LADDER[-1]:g} degrees with x held at {targets.x:g}")
        return closest[1], method.Limits.x_min, False
    raise SizingError(f"phase_margin: no Eq. 7 margin up to {EQ7_LADDER[-1]:g} degrees with any x up to "
                      f"{X_MAX:g} keeps every grid point at {floor:g} degrees at both loads")


def first_targets(spec: Spec, x: float | None = None) -> Targets:
    """Where the search starts: the specification's GBW and Eq. 7 margin, and the V_GS1 that leaves
    the tail its floor at the lowest supply."""
    return Targets(2 * math.pi * spec.design.gbw_hz, spec.design.phase_margin_deg,
                   spec.vdd_min / 2 - spec.design.tail_vds_min_v, None, x=x)


def settle(context: Context, slew: float | None, report: Callable[[str], None] = lambda line: None,
           reserves: Reserves | None = None, start: Targets | None = None) -> Attempt:
    """Move the method's GBW, V_GS1 limit and floor under x until the slowest crossover, the tail's
    headroom and the worst margin sit just on their floors, from start where it is given."""
    spec = context.spec
    reserves = reserves or Reserves.of(spec)
    floor_ugf = reserves.crossover_floor(spec)
    floor_pm = spec.design.phase_margin_worst_deg
    floor_tail = spec.design.tail_vds_min_v
    start_vgs1 = spec.vdd_min / 2 - floor_tail
    targets = replace(start or first_targets(spec), slew=slew)
    cold_slow = is_cold_slow(spec)
    said: list[str] = []
    short = False
    for _ in range(MAX_SETTLE):
        found = _try(context, targets)
        ugf, _ = found.worst("ugf_mhz")
        tail, _ = found.worst("tail_vds_v", where=cold_slow)
        margin = _margin(found)
        vgs1_bound = "vgs1_max" in found.optimum.binding
        split = f"x >= {targets.x_min:.3g}" if targets.x is None else f"x = {targets.x:g}"
        report(f"size: settle GBW {targets.gbw / 2 / math.pi * 1e-6:.2f} MHz, V_GS1 <= {targets.vgs1_max:.3f} V, "
               f"Eq. 7 {targets.pm_deg:.2f} deg, {split}: crossover {ugf:.2f} MHz, margin {margin:.1f} deg, tail {tail:.3f} V, "
               f"{found.optimum.cost * 1e6:.1f} uA, binds {', '.join(found.optimum.binding)}")
        ugf_ok = floor_ugf <= ugf <= floor_ugf * CROSSOVER_BAND
        tail_ok = tail >= floor_tail and (tail <= floor_tail + TAIL_BAND or not vgs1_bound)
        margin_ok = (margin >= floor_pm or short) and (margin <= floor_pm + MARGIN_BAND or targets.settled)
        if ugf_ok and tail_ok and margin_ok:
            return found
        said = []
        if not ugf_ok:
            said.append(f"crossover {ugf:.2f} MHz against {floor_ugf:.4g} MHz")
            targets.gbw *= floor_ugf * (1 + (CROSSOVER_BAND - 1) / 2) / ugf
        if not tail_ok:
            said.append(f"tail V_DS {tail:.3f} V against {floor_tail:g} V")
            targets.vgs1_max = min(start_vgs1, targets.vgs1_max + tail - floor_tail - TAIL_BAND / 2)
        if ugf_ok and tail_ok:
            said.append(f"phase margin {margin:.1f} degrees against {floor_pm:g}")
            targets.pm_deg, targets.x_min, reached = _margin_targets(context, targets, floor_pm)
            targets.settled = True
            short = not reached
    raise SizingError(f"the search did not settle in {MAX_SETTLE} steps: {'; '.join(said)}")


# Order of work

ACCEPT_TRIES = 3
GAP_STEP = 0.001            # measured gaps are rounded up to this, so the sizing does not follow ngspice's last digits


def slowest_points(spec: Spec) -> list[Point]:
    """The corners with the high resistor at the lowest temperature and supply, where the card's RB
    starves the bias; every corner where the specification names no high resistor."""
    corners = {name: pair for name, pair in spec.signoff_corners.items() if pair[1] == "high"} or spec.signoff_corners
    return [Point(name, process, passives, spec.temperatures[0], spec.vdd_min) for name, (process, passives) in corners.items()]


def hottest_points(spec: Spec) -> list[Point]:
    """The corners with the low resistor at the highest temperature and supply, where the card's RB
    feeds the bias most."""
    corners = {name: pair for name, pair in spec.signoff_corners.items() if pair[1] == "low"} or spec.signoff_corners
    return [Point(name, process, passives, spec.temperatures[2], spec.vdd_max) for name, (process, passives) in corners.items()]


@dataclass(frozen=True)
class Check:
    """One figure of the card bench against the sizer's prediction at the same point."""

    point: Point
    figure: str              # ugf_mhz (at least bound) or supply_current_ua (at most bound)
    predicted: float
    measured: float
    bound: float
    attempt: int = 1

    @property
    def gap(self) -> float:
        """The prediction's error on the unsafe side, as a fraction of the prediction."""
        if self.figure == "ugf_mhz":
            return (self.predicted - self.measured) / self.predicted
        return (self.measured - self.predicted) / self.predicted

    @property
    def met(self) -> bool:
        if not math.isfinite(self.measured):
            return False
        return self.measured >= self.bound if self.figure == "ugf_mhz" else self.measured <= self.bound


Bench = Callable[[Design, list[Point], int], dict[Point, dict[str, float]]]


def checks(spec: Spec, found: Attempt, measured: dict[Point, dict[str, float]], attempt: int = 1) -> list[Check]:
    """The card bench's crossover at the slowest points and supply at the hottest, each against the
    card prediction and against the row less its extraction reserve."""
    extraction = Reserves.of(spec)
    cards = {p.point: p.figures for p in found.predictions if p.card}
    rows = []
    for figure, points, bound in (
        ("ugf_mhz", slowest_points(spec), spec.limits.ugf_hz * 1e-6 * (1 + extraction.crossover_extraction)),
        ("supply_current_ua", hottest_points(spec), extraction.supply_cap(spec) * 1e6),
    ):
        for point in points:
            if point not in measured or figure not in measured[point]:
                raise SizingError(f"the card bench gave no {figure} at {point.name}")
            if point not in cards:
                raise SizingError(f"no prediction at {point.name}, which the card bench ran")
            rows.append(Check(point, figure, cards[point][figure], float(measured[point][figure]), bound, attempt))
    return rows


def _gap(rows: list[Check], figure: str) -> float:
    """The worst gap of one figure, rounded up to GAP_STEP and never below zero."""
    worst = max(row.gap for row in rows if row.figure == figure)
    return max(0.0, math.ceil(worst / GAP_STEP - 1e-9) * GAP_STEP)


def _hold_supply(spec: Spec, found: Attempt, reserves: Reserves, report: Callable[[str], None]) -> None:
    supply, where = found.worst_prediction("supply_current_ua", pick=max)
    cap = reserves.supply_cap(spec) * 1e6
    report(f"size: the least sizing draws {supply:.1f} uA at worst ({where.where}), the cap is {cap:.1f} uA")
    if supply > cap and found.targets.x is not None:
        report(f"size: warning: with x held at {found.targets.x:g} the least sizing is above the cap; "
               f"it is kept, and the supply row shows as missed")
    elif supply > cap:
        ugf, slow = found.worst_prediction("ugf_mhz")
        raise SizingError(
            f"supply_current and crossover: the least sizing that holds the crossover at {ugf:.2f} MHz "
            f"({slow.where}, {reserves.crossover_floor(spec):.3g} MHz asked with its reserve) draws {supply:.1f} uA at "
            f"{where.where}, above {spec.limits.supply_current_a * 1e6:g} uA less its reserve ({cap:.1f} uA); "
            f"both rows cannot hold on the card's span, and the bias's temperature behaviour is the next lever"
        )


def least_sizing(context: Context, report: Callable[[str], None] = print,
                 bench: Bench | None = None, x: float | None = None) -> tuple[Attempt, Reserves, list[Check]]:
    """The least sizing that meets every binding row at every point, card and flat, with the reserves
    that the card bench at the slowest and hottest points asks for; with x held where it is given."""
    spec = context.spec
    reserves = Reserves.of(spec)
    found: list[Check] = []
    every: list[Check] = []
    least = None
    start = None if x is None else first_targets(spec, x)
    for number in range(1, ACCEPT_TRIES + 1):
        least = settle(context, None, report, reserves, start=least.targets if least else start)
        _hold_supply(spec, least, reserves, report)
        if bench is None:
            return least, reserves, []
        found = checks(spec, least, bench(least.design, slowest_points(spec) + hottest_points(spec), number), number)
        every += found
        for row in found:
            report(f"size: card bench {row.figure} at {row.point.name}: {row.measured:.4g} against {row.predicted:.4g} "
                   f"predicted (gap {row.gap * 100:+.2f}%), {'meets' if row.met else 'misses'} {row.bound:.4g}")
        crossover_gap = max(reserves.crossover_gap, _gap(found, "ugf_mhz"))
        supply_gap = max(reserves.supply_gap, _gap(found, "supply_current_ua"))
        if all(row.met for row in found) and (crossover_gap, supply_gap) == (reserves.crossover_gap, reserves.supply_gap):
            report(f"size: the card bench accepts the least sizing (attempt {number})")
            return least, reserves, every
        reserves = replace(reserves, crossover_gap=crossover_gap, supply_gap=supply_gap)
        report(f"size: reserves now {100 * (reserves.crossover_extraction + crossover_gap):.1f}% on the crossover and "
               f"{100 * (reserves.supply_extraction + supply_gap):.1f}% on the supply")
    missed = "; ".join(f"{row.figure} {row.measured:.4g} at {row.point.name} against {row.bound:.4g}" for row in found if not row.met)
    report(f"size: warning: the card bench did not accept the least sizing in {ACCEPT_TRIES} attempts"
           + (f" ({missed})" if missed else ", because the measured gap still grew"))
    return least, reserves, every


def _bought(spec: Spec, found: Attempt) -> tuple[float, ...]:
    """The worst figure of each stretch row bought, in the specification's order, to compare sizings by."""
    figures = {"slew": "slew_v_per_us", "light_load_margin": "phase_margin_deg_light_load"}
    return tuple(found.worst(figures[row])[0] for row in spec.stretch.buy)


def _stretch_missed(spec: Spec, found: Attempt) -> list[str]:
    """The stretch rows that the specification buys and that found misses."""
    missed = []
    if "slew" in spec.stretch.buy and not found.worst("slew_v_per_us")[0] >= spec.limits.slew_v_per_s * 1e-6:
        missed.append("slew")
    if ("light_load_margin" in spec.stretch.buy
            and not found.worst("phase_margin_deg_light_load")[0] >= spec.limits.phase_margin_deg):
        missed.append("light_load_margin")
    return missed


def stretch(context: Context, least: Attempt, reserves: Reserves, report: Callable[[str], None] = print) -> tuple[Attempt, float]:
    """The least nominal slew that the method is given under which every stretch row that the
    specification buys is met, or the most that the supply row leaves where none is."""
    spec = context.spec
    cap = reserves.supply_cap(spec) * 1e6
    if not _stretch_missed(spec, least):
        return least, 0.0
    wanted = spec.limits.slew_v_per_s
    nominal = next(p for p in least.predictions if p.point.process == NOMINAL_PROCESS and p.point.temp == spec.temperatures[1])
    slowest, _ = least.worst("supply_current_ua")
    high = wanted * nominal.figures["supply_current_ua"] / slowest * 1.05

    def tried(slew: float) -> Attempt | None:
        try:
            found = settle(context, slew, reserves=reserves, start=least.targets)
        except SizingError:
            found = None
        fits = found is not None and found.worst("supply_current_ua", pick=max)[0] <= cap
        missed = _stretch_missed(spec, found) if fits else []
        report(f"size: {slew * 1e-6:.2f} V/us at the nominal point {'fits' if fits else 'does not fit'} the supply row"
               + (f", misses {', '.join(missed)}" if missed else ", meets every stretch row bought" if fits else ""))
        return found if fits else None

    fitting, meeting = least, None
    found = tried(high)
    if found is not None:
        if _stretch_missed(spec, found):
            return (found if _bought(spec, found) > _bought(spec, least) else least), high
        meeting = found
    low, top = 0.0, high
    for _ in range(SLEW_STEPS):
        middle = (low + top) / 2
        found = tried(middle)
        if found is None:
            top = middle
        elif _stretch_missed(spec, found):
            low = middle
            # A larger slew target is no gain where the rows it buys come out no better
            if _bought(spec, found) > _bought(spec, fitting):
                fitting = found
        else:
            meeting, top = found, middle
    return meeting or fitting, high


def search(context: Context, report: Callable[[str], None] = print, bench: Bench | None = None,
           x: float | None = None) -> dict:
    """The least sizing that meets every binding row with its reserves, then the stretch rows that
    the specification buys with what the supply row leaves; with x held where it is given."""
    least, reserves, accepted = least_sizing(context, report, bench, x)
    shipped, high = stretch(context, least, reserves, report)
    return {"least": least, "found": shipped, "reserves": reserves, "checks": accepted,
            "searched": {"searched_up_to_v_per_us": high * 1e-6}}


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


def constraints(spec: Spec, design: Design, predictions: list[Prediction], reserves: Reserves | None = None) -> list[Constraint]:
    reserves = reserves or Reserves.of(spec)
    found = Attempt(None, None, design, predictions)
    rows = []

    def worst(name, figure, sense, limit, unit, band, where=lambda point: True):
        value, prediction = found.worst_prediction(figure, pick=min if sense == "min" else max, where=where)
        rows.append(Constraint(name, figure, sense, limit, value, unit, prediction.where, band))

    floor_pm = spec.design.phase_margin_worst_deg
    ugf = reserves.crossover_floor(spec)
    cap = reserves.supply_cap(spec) * 1e6
    worst("crossover", "ugf_mhz", "min", ugf, "MHz", ugf * (CROSSOVER_BAND - 1))
    worst("phase_margin", "phase_margin_deg", "min", floor_pm, "deg", MARGIN_BAND)
    worst("phase_margin_min_load", "phase_margin_deg_min_load", "min", floor_pm, "deg", MARGIN_BAND)
    worst("supply_current", "supply_current_ua", "max", cap, "uA", 0.01 * cap)
    worst("tail_vds", "tail_vds_v", "min", spec.design.tail_vds_min_v, "V", TAIL_BAND, is_cold_slow(spec))
    worst("dc_gain", "dc_gain_db", "min", spec.limits.dc_gain_db + spec.design.dc_gain_margin_db, "dB", 1.0,
          is_hot_fast(spec))
    for name, device, limit in (("area_input", "M1", spec.design.min_input_area_um2),
                                ("area_mirror", "M3", spec.design.min_mirror_area_um2)):
        sized = design.devices[device]
        rows.append(Constraint(name, f"{device} W*L", "min", limit, sized.w * sized.l, "um2", "every point", 0.01 * limit))
    worst("slew", "slew_v_per_us", "min", spec.limits.slew_v_per_s * 1e-6, "V/us", 0.0)
    worst("light_load_margin", "phase_margin_deg_light_load", "min", spec.limits.phase_margin_deg, "deg", 0.0)
    return rows


STRETCH = ("slew", "light_load_margin")


def nominal_point(spec: Spec) -> Point:
    return Point(NOMINAL_PROCESS, NOMINAL_PROCESS, NOMINAL_PASSIVES, spec.temperatures[1], spec.vdd_nominal)


def summary(spec: Spec, context: Context, design: Design, predictions: list[Prediction]) -> dict:
    """The figures that set a sizing beside another: supply at tt and at worst, the slowest crossover
    with the card, and the stretch rows."""
    found = Attempt(None, None, design, predictions)
    nominal = predict(design, spec, context.nominal, nominal_point(spec), card=True, headroom=False)
    figures = {"supply_tt_ua": nominal.figures["supply_current_ua"]}
    for key, unit, figure, pick, card_only in (("supply_worst", "ua", "supply_current_ua", max, False),
                                               ("crossover_slowest", "mhz", "ugf_mhz", min, True),
                                               ("slew", "v_per_us", "slew_v_per_us", min, False),
                                               ("light_load_margin", "deg", "phase_margin_deg_light_load", min, False)):
        chosen = Attempt(None, None, design, [p for p in predictions if p.card or not card_only])
        value, where = chosen.worst_prediction(figure, pick=pick)
        figures[f"{key}_{unit}"] = value
        figures[f"{key}_at"] = where.where
    return figures


def size_block(spec: Spec, tables: Path, lengths: tuple[float, float], report: Callable[[str], None] = print,
               bench: Bench | None = None, x: float | None = None) -> dict:
    """Search, then write the devices once from the search's optimum, and predict the written design."""
    context = Context(spec, tables, lengths)
    return finish(spec, context, search(context, report, bench, x), report)


def finish(spec: Spec, context: Context, searched: dict, report: Callable[[str], None] = print) -> dict:
    """The written devices from a search's optimum, predicted at every point, with the constraints,
    and the least sizing beside them."""
    lengths = context.lengths
    found, least, reserves = searched["found"], searched["least"], searched["reserves"]
    design = devices_from_optimum(found.optimum, spec, context.nominal, lengths, found.targets.gbw)
    predictions = predict_both(design, context, headroom=True)
    rows = constraints(spec, design, predictions, reserves)
    for row in rows:
        state = "binds" if row.binding else ("met" if row.met else "MISSED")
        report(f"size: {row.name:22s} {row.value:9.4g} {row.unit:4s} against {row.limit:.4g} ({row.sense}) at {row.at}: {state}")
    missed = [row for row in rows if not row.met and row.name not in STRETCH]
    if missed and found.targets.x is not None:
        report(f"size: warning: with x held at {found.targets.x:g} the written sizing misses "
               + ", ".join(row.name for row in missed))
    elif missed:
        report("size: warning: the written sizing misses " + ", ".join(row.name for row in missed)
               + "; its devices differ from the search's")
    least_design = devices_from_optimum(least.optimum, spec, context.nominal, lengths, least.targets.gbw)
    least_predictions = predict_both(least_design, context)
    return {"search": found, "searched": searched["searched"], "design": design, "predictions": predictions,
            "constraints": rows, "least": least, "least_design": least_design, "reserves": reserves,
            "checks": searched["checks"],
            "summary": {"least": summary(spec, context, least_design, least_predictions),
                        "shipped": summary(spec, context, design, predictions)}}


TARGET_KEYS = ("gbw_rad_per_s", "eq7_phase_margin_deg", "vgs1_max_v", "x_min")


def _section(table: dict, path: tuple[str, ...], written: Path) -> dict:
    found = table
    for key in path:
        if not isinstance(found, dict) or not isinstance(found.get(key), dict):
            raise SizingError(f"{written}: no [{'.'.join(path)}] section to size from")
        found = found[key]
    return found


def _number(section: dict, key: str, where: str) -> float:
    value = section.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def _targets(table: dict, path: tuple[str, ...], written: Path) -> Targets:
    section = _section(table, path, written)
    where = f"{written} [{'.'.join(path)}]"
    values = {key: _number(section, key, where) for key in TARGET_KEYS}
    slew = _number(section, "slew_nominal_v_per_s", where) if "slew_nominal_v_per_s" in section else None
    return Targets(gbw=values["gbw_rad_per_s"], pm_deg=values["eq7_phase_margin_deg"], vgs1_max=values["vgs1_max_v"],
                   slew=slew, x_min=values["x_min"])


def conventional(spec: Spec) -> Spec:
    """The specification under the block name of its conventional design."""
    return replace(spec, block=f"{spec.block}_conventional")


def held_x(table: dict, written: Path) -> float | None:
    """The x that a written sizing held through its search, or None where x was free."""
    if "conventional_x" not in table:
        return None
    value = _number(table, "conventional_x", str(written))
    if not value > 0:
        raise SizingError(f"{written}: conventional_x = {value!r} is not a positive number")
    return value


def size_from(spec: Spec, tables: Path, written: str | Path, report: Callable[[str], None] = print,
              least: bool = False, x: float | None = None) -> dict:
    """The sizing again from the search targets, reserves and bench checks of a written sizing.toml,
    without the search and without ngspice; x is the x that the file must hold, or None for x free."""
    import tomllib

    written = Path(written)
    try:
        table = tomllib.loads(written.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{written}: not a sizing to size from ({type(error).__name__}: {error})") from None
    held = held_x(table, written)
    if held != x:
        if x is None:
            raise SizingError(f"{written}: holds x at {held:g} (a conventional sizing), but a sizing with x free was asked for")
        if held is None:
            raise SizingError(f"{written}: has no conventional_x, so it is not a sizing with x held at {x:g}")
        raise SizingError(f"{written}: holds x at {held:g}, not at {x:g}")
    targets = replace(_targets(table, ("search", "exact"), written), x=held)
    least_targets = replace(_targets(table, ("least", "exact"), written), x=held)
    searched = {"searched_up_to_v_per_us": _number(_section(table, ("search", "exact"), written),
                                                   "slew_searched_up_to_v_per_us", f"{written} [search.exact]")}
    try:
        lengths = (table["devices"]["M1"]["l"], table["devices"]["M6"]["l"])
    except (KeyError, TypeError):
        raise SizingError(f"{written}: no lengths of M1 and M6 in its [devices]") from None
    held = _section(table, ("reserves",), written)
    where = f"{written} [reserves]"
    percent = {key: _number(held, key, where) for key in ("crossover_extraction_pct", "supply_extraction_pct",
                                                        "crossover_gap_pct", "supply_gap_pct")}
    reserves = Reserves(percent["crossover_extraction_pct"] / 100, percent["supply_extraction_pct"] / 100,
                        percent["crossover_gap_pct"] / 100, percent["supply_gap_pct"] / 100)
    bench_rows = []
    for row in table.get("acceptance", []):
        try:
            point = Point(row["corner"], *spec.signoff_corners[row["corner"]], row["temp_c"], row["vdd_v"])
            bench_rows.append(Check(point, row["figure"], row["predicted"], row["bench"], row["bound"], row["attempt"]))
        except (KeyError, TypeError):
            raise SizingError(f"{written}: an [[acceptance]] row is garbled: {row!r}") from None
    extraction = Reserves.of(spec)
    if (reserves.crossover_extraction, reserves.supply_extraction) != (extraction.crossover_extraction, extraction.supply_extraction):
        raise SizingError(f"{written}: its extraction reserves ({percent['crossover_extraction_pct']:g}% and "
                          f"{percent['supply_extraction_pct']:g}%) are not the specification's")
    context = Context(spec, tables, lengths)
    smallest = _try(context, least_targets)
    found = smallest if least else _try(context, targets)
    report(f"size: the {'least ' if least else ''}optimum at the targets of {written}: {found.optimum.cost * 1e6:.1f} uA")
    return finish(spec, context, {"found": found, "least": smallest, "reserves": reserves, "checks": bench_rows,
                                  "searched": searched}, report)
