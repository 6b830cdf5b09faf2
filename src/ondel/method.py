"""Minimum-power sizing by "Minimum power Miller-compensated CMOS operational amplifiers"."""

from __future__ import annotations

import math
from dataclasses import dataclass
from numbers import Real
from typing import Callable

import numpy as np
from scipy.ndimage import minimum_filter
from scipy.optimize import minimize, minimize_scalar

OBJECTIVES = ("eq14", "exact")
CONSTRAINTS = ("phase_margin", "width1", "width2", "area_input", "area_mirror", "slew")
BINDING_TOLERANCE = 1e-3
VGS_POINTS = 49
X_POINTS = 41
STARTS = 3


class Infeasible(ValueError):
    """No current meets the specification, at one point or anywhere in the domain."""


def _number(name: str, value: object) -> float:
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} must be a finite number")
    return float(value)


def _positive(name: str, value: object) -> float:
    number = _number(name, value)
    if number <= 0:
        raise ValueError(f"{name} = {value!r} must be positive")
    return number


def _feedback(f: object) -> float:
    number = _number("f", f)
    if not 0 < number <= 1:
        raise ValueError(f"f = {f!r} must be greater than 0 and at most 1")
    return number


# Equations of the paper

def tan_margin(pm_deg: float, f: float = 1.0) -> float:
    """t = f*tan(PM), which stands for tan(PM) in Eq. 7, 11 and all that follow (appendix)."""
    pm = _number("pm_deg", pm_deg)
    if not 0 < pm < 90:
        raise ValueError(f"pm_deg = {pm_deg!r} must lie strictly between 0 and 90 degrees")
    return _feedback(f) * math.tan(math.radians(pm))


def phase_margin_deg(p3: float, gbw: float, f: float = 1.0) -> float:
    """Eq. 7 with the appendix: PM = atan(p3/(f*GBW)), p3 as a magnitude."""
    p3 = _positive("p3", p3)
    gbw = _positive("gbw", gbw)
    return math.degrees(math.atan(p3 / (_feedback(f) * gbw)))


def loop_gain(s, gm1, gm2, cc, rz, c1, c2):
    """Eq. 1, the open-loop gain T(s) of the half circuit (complex)."""
    s = np.asarray(s, dtype=complex)
    numerator = -gm1 * gm2 * (1 + s * cc * (rz - 1 / gm2))
    denominator = s * (s**2 * rz * cc * c1 * c2 + s * (c1 * c2 + c1 * cc + c2 * cc) + gm2 * cc)
    return numerator / denominator


def eq2_rz(gm2, c2, cc):
    """Eq. 2, the nulling resistor that puts the zero on p2 = g_m2/C_2."""
    return (1 + c2 / cc) / gm2


def eq5_p3(gm2, cc, c1, c2):
    """Eq. 5, the magnitude of the non-dominant pole p3."""
    return gm2 * cc / (c1 * (c2 + cc))


def eq6_gbw(gm1, cc):
    """Eq. 6, GBW = g_m1/C_C."""
    return gm1 / cc


def eq11_ratio(gm1, gm2, c1, c2, gbw, t):
    """Left side of Eq. 11 over t*GBW**2, at least 1 where the margin is met."""
    return gm1 * gm2 / (c1 * (c2 + gm1 / gbw)) / (t * gbw**2)


def eq14_current(gamma1, omega_t1, xi1, gamma2, omega_t2, x, gbw, cl, t):
    """Eq. 14, the total current I_1 + I_2 that Eq. 11 needs when C_C is small beside C_L."""
    stages = xi1 * gamma1 * omega_t2 + x * gamma2 * omega_t1
    return (1 + x) * stages / (x * gamma1 * omega_t1 * gamma2 * omega_t2) * t * gbw**2 * cl


def _bracket(gamma1, omega_t1, xi1, gamma2, omega_t2, x, gbw, t):
    """1 - t*GBW*C_1/g_m2, with C_1/g_m2 from Eq. 12 and 13a."""
    c1_per_gm2 = (xi1 * gamma1 / omega_t1 + x * gamma2 / omega_t2) / (x * gamma2)
    return 1 - t * gbw * c1_per_gm2


def exact_current(gamma1, omega_t1, xi1, gamma2, omega_t2, x, gbw, cl, t):
    """Eq. 11 solved for the total current with Eq. 12, Eq. 13 and C_2 = C_L.

    We write g_m1 = a1*I, g_m2 = a2*I and C_1 = k*I (Eq. 12, 13a). Eq. 11 at equality is then
    a1*a2*I**2 = t*GBW**2 * k*I * (C_L + a1*I/GBW), so I*(a1*a2 - t*GBW*k*a1) = t*GBW**2*k*C_L and
    I = t*GBW**2*C_L*k/(a1*a2) / (1 - t*GBW*k/a2).
    The numerator is Eq. 14 exactly and k/a2 is C_1/g_m2. Eq. 14 drops the C_C = g_m1/GBW beside
    C_L, and where the bracket is zero or negative no current meets Eq. 11.
    """
    bracket = _bracket(gamma1, omega_t1, xi1, gamma2, omega_t2, x, gbw, t)
    if not np.all(np.asarray(bracket) > 0):
        worst = float(np.nanmin(bracket)) if np.any(np.isfinite(bracket)) else float("nan")
        raise Infeasible(f"bracket 1 - t*GBW*C_1/g_m2 = {worst:.6g} is not positive, so no current meets Eq. 11")
    return eq14_current(gamma1, omega_t1, xi1, gamma2, omega_t2, x, gbw, cl, t) / bracket


def eq17a_overdrive_ratio(mu1, mu2, xi1):
    """Eq. 17a, the optimum V_OD2/V_OD1 for long-channel devices."""
    return math.sqrt(mu1 / (xi1 * mu2))


def eq21_current(gw1_max, gw2_max, xi1, gbw, cl, t):
    """Eq. 21, the least total current with both stages at the peak of Gamma*omega_T."""
    return 4 * math.sqrt(xi1) * t * gbw**2 * cl / math.sqrt(gw1_max * gw2_max)


def eq23_current(eta1, eta2, c1_min, cl, gbw, t, vt):
    """Eq. 23, the least total current with minimum-width devices in weak inversion.

    The printed Eq. 22 and 23 put V_T*GBW under the square root, which is not a current. Solving
    Eq. 11 with Gamma = 1/(eta*V_T) and C_1 = C_1min leaves V_T*GBW outside the root, as the
    text's own remark (a current proportional to GBW) requires, and that is the form used here.
    """
    return 2 * vt * gbw * math.sqrt(t * eta1 * eta2 * c1_min * cl)


def eq26_current(cl, eta2, vt, alpha_min, gbw):
    """Eq. 26, the least total current that keeps the doublet at alpha_min*GBW."""
    return cl * eta2 * vt * alpha_min * gbw


# Device figures

@dataclass(frozen=True)
class Curve:
    name: str                      # e.g. "nfet_01v8 L=1 tt 27C"
    vgs_min: float                 # V, magnitude, the range where the callables are valid
    vgs_max: float
    gamma: Callable[[float], float]     # g_m/I_D, 1/V
    omega_t: Callable[[float], float]   # g_m/C_gg, rad/s
    xi: Callable[[float], float]        # C_dd/C_gg
    current_density: Callable[[float], float] | None = None   # I_D/W, A/um; needed only by width and area limits
    length: float | None = None         # um; needed only by area limits

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise ValueError(f"curve name {self.name!r} must be a non-empty string")
        low = _number(f"{self.name}: vgs_min", self.vgs_min)
        high = _number(f"{self.name}: vgs_max", self.vgs_max)
        if low < 0:
            raise ValueError(f"{self.name}: vgs_min = {low} V must not be negative (V_GS is a magnitude)")
        if not low < high:
            raise ValueError(f"{self.name}: vgs_min = {low} V is not below vgs_max = {high} V")
        for label in ("gamma", "omega_t", "xi"):
            if not callable(getattr(self, label)):
                raise ValueError(f"{self.name}: {label} is not callable")
        if self.current_density is not None and not callable(self.current_density):
            raise ValueError(f"{self.name}: current_density is not callable")
        if self.length is not None:
            _positive(f"{self.name}: length", self.length)


def _figure(curve: Curve, label: str, vgs: float) -> float:
    function = getattr(curve, label)
    if function is None:
        raise ValueError(f"{curve.name}: {label} is missing")
    value = function(vgs)
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{curve.name}: {label}({vgs:.6g} V) returned {value!r}, not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{curve.name}: {label}({vgs:.6g} V) = {number!r} must be positive and finite")
    return number


def _figures(curve: Curve, vgs, labels=("gamma", "omega_t", "xi")) -> dict[str, np.ndarray]:
    points = np.atleast_1d(np.asarray(vgs, dtype=float))
    return {label: np.array([_figure(curve, label, float(v)) for v in points]) for label in labels}


def v_hat(curve: Curve, points: int = 400) -> tuple[float, float]:
    """V-hat of the paper's Figure 4: the V_GS of the peak of Gamma*omega_T, and that peak."""
    if isinstance(points, bool) or not isinstance(points, int) or points < 5:
        raise ValueError(f"points = {points!r} must be an integer of at least 5")
    grid = np.linspace(curve.vgs_min, curve.vgs_max, points)
    figures = _figures(curve, grid, ("gamma", "omega_t"))
    product = figures["gamma"] * figures["omega_t"]
    best = int(np.argmax(product))
    if best in (0, points - 1):
        end = "lower" if best == 0 else "upper"
        raise ValueError(
            f"{curve.name}: Gamma*omega_T is greatest at the {end} end of {curve.vgs_min:.4g} to "
            f"{curve.vgs_max:.4g} V, not inside the range, so Eq. 18 to 21 do not apply"
        )

    def negative(v):
        return -_figure(curve, "gamma", v) * _figure(curve, "omega_t", v)

    refined = minimize_scalar(negative, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                              options={"xatol": 1e-9 * (curve.vgs_max - curve.vgs_min)})
    if -refined.fun >= product[best]:
        return float(refined.x), float(-refined.fun)
    return float(grid[best]), float(product[best])


# Optimiser

@dataclass(frozen=True)
class Target:
    gbw: float         # rad/s
    cl: float          # F
    pm_deg: float
    f: float = 1.0

    def __post_init__(self):
        _positive("gbw", self.gbw)
        _positive("cl", self.cl)
        tan_margin(self.pm_deg, self.f)

    @property
    def t(self) -> float:
        return tan_margin(self.pm_deg, self.f)


@dataclass(frozen=True)
class Limits:           # a field left at None turns its constraint off
    min_width: float | None = None        # um, stage-1 and stage-2 devices, W = I/current_density
    min_area_input: float | None = None   # um2, W1*L1 of one input device, which carries I_1
    min_area_mirror: float | None = None  # um2, one mirror device, which carries I_1 at stage 2's V_GS (and length, unless minimise has a mirror curve)
    vgs1_max: float | None = None         # V, stage-1 headroom
    vgs2_max: float | None = None         # V, stage-2 headroom
    slew_rate: float | None = None        # V/s, I_2 >= SR*(C_L + C_C) and I_tail = 2*I_1 >= SR*C_C with C_C of Eq. 6
    x_min: float = 0.05
    x_max: float = 50.0

    def __post_init__(self):
        for name in ("min_width", "min_area_input", "min_area_mirror", "vgs1_max", "vgs2_max", "slew_rate"):
            if getattr(self, name) is not None:
                _positive(name, getattr(self, name))
        low = _positive("x_min", self.x_min)
        high = _positive("x_max", self.x_max)
        if not low < high:
            raise ValueError(f"x_min = {low} is not below x_max = {high}")


@dataclass(frozen=True)
class Optimum:
    objective: str
    weights: tuple[float, float]
    vgs1: float
    vgs2: float
    x: float
    i_tot: float
    i1: float
    i2: float
    cost: float
    gamma1: float
    gamma2: float
    omega_t1: float
    omega_t2: float
    xi1: float
    gm1: float
    gm2: float
    c1: float
    cc: float
    rz: float
    p3: float
    pm_deg: float
    w1: float | None
    w2: float | None
    bounds: dict[str, float]
    binding: tuple[str, ...]


@dataclass(frozen=True)
class _Problem:
    stage1: Curve
    stage2: Curve
    target: Target
    objective: str
    weights: tuple[float, float]
    limits: Limits
    mirror: Curve | None = None     # the mirror's own device, where its length differs from stage 2's

    @property
    def mirror_curve(self) -> Curve:
        return self.mirror or self.stage2

    @property
    def vgs1_range(self) -> tuple[float, float]:
        return self.stage1.vgs_min, min(self.stage1.vgs_max, self.limits.vgs1_max or math.inf)

    @property
    def vgs2_range(self) -> tuple[float, float]:
        return self.stage2.vgs_min, min(self.stage2.vgs_max, self.limits.vgs2_max or math.inf)

    def stage_figures(self, curve: Curve, vgs) -> dict[str, np.ndarray]:
        labels = ["gamma", "omega_t", "xi"]
        limits = self.limits
        if (limits.min_width, limits.min_area_input, limits.min_area_mirror) != (None, None, None):
            labels.append("current_density")
        figures = _figures(curve, vgs, labels)
        if curve is self.stage2 and self.mirror is not None and limits.min_area_mirror is not None:
            figures["mirror_density"] = _figures(self.mirror, vgs, ("current_density",))["current_density"]
        return figures

    def lower_bounds(self, one: dict, two: dict, x) -> dict[str, np.ndarray]:
        """Each constraint's least I_tot, infinite where no current meets it."""
        target, limits = self.target, self.limits
        t = target.t
        share1 = 1 + x
        share2 = (1 + x) / x
        figures = (one["gamma"], one["omega_t"], one["xi"], two["gamma"], two["omega_t"], x)
        eq14 = eq14_current(*figures, target.gbw, target.cl, t)
        if self.objective == "eq14":
            phase = eq14
        else:
            bracket = _bracket(*figures, target.gbw, t)
            with np.errstate(divide="ignore", invalid="ignore"):
                phase = np.where(bracket > 0, eq14 / np.where(bracket > 0, bracket, 1.0), np.inf)
        bounds = {"phase_margin": phase}

        if limits.min_width is not None:
            bounds["width1"] = share1 * limits.min_width * one["current_density"]
            bounds["width2"] = share2 * limits.min_width * two["current_density"]
        if limits.min_area_input is not None:
            bounds["area_input"] = share1 * limits.min_area_input / self.stage1.length * one["current_density"]
        if limits.min_area_mirror is not None:
            density = two.get("mirror_density", two["current_density"])
            bounds["area_mirror"] = share1 * limits.min_area_mirror / self.mirror_curve.length * density
        if limits.slew_rate is not None:
            excess = x - limits.slew_rate * one["gamma"] / target.gbw
            with np.errstate(divide="ignore", invalid="ignore"):
                slew = limits.slew_rate * target.cl * (1 + x) / np.where(excess > 0, excess, 1.0)
            bounds["slew"] = np.where(excess > 0, slew, np.inf)
        shape = np.broadcast_shapes(*(np.shape(value) for value in bounds.values()))
        return {name: np.broadcast_to(value, shape) for name, value in bounds.items()}

    def tail_slew_ok(self, one: dict) -> np.ndarray:
        if self.limits.slew_rate is None:
            return np.ones_like(one["gamma"], dtype=bool)
        return one["gamma"] <= 2 * self.target.gbw / self.limits.slew_rate

    def spread(self, x):
        w1, w2 = self.weights
        return (w1 + w2 * x) / (1 + x)


def _check_limits_can_run(stage1: Curve, stage2: Curve, limits: Limits, mirror: Curve) -> None:
    needs = []
    if limits.min_width is not None:
        needs += [("min_width", stage1, "current_density"), ("min_width", stage2, "current_density")]
    if limits.min_area_input is not None:
        needs += [("min_area_input", stage1, "current_density"), ("min_area_input", stage1, "length")]
    if limits.min_area_mirror is not None:
        needs += [("min_area_mirror", mirror, "current_density"), ("min_area_mirror", mirror, "length")]
    for limit, curve, label in needs:
        if getattr(curve, label) is None:
            raise ValueError(f"{limit} needs the {label} of {curve.name}, which is missing")


def _problem(stage1, stage2, target, objective, weights, limits, mirror=None) -> _Problem:
    for label, curve in (("stage1", stage1), ("stage2", stage2)):
        if not isinstance(curve, Curve):
            raise ValueError(f"{label} must be a Curve, not {type(curve).__name__}")
    if not isinstance(target, Target):
        raise ValueError(f"target must be a Target, not {type(target).__name__}")
    if not isinstance(limits, Limits):
        raise ValueError(f"limits must be a Limits, not {type(limits).__name__}")
    if objective not in OBJECTIVES:
        raise ValueError(f"objective = {objective!r} must be one of {', '.join(OBJECTIVES)}")
    try:
        w1, w2 = weights
    except (TypeError, ValueError):
        raise ValueError(f"weights = {weights!r} must be a pair (w1, w2)") from None
    weights = (_positive("weights[0]", w1), _positive("weights[1]", w2))
    if mirror is not None and not isinstance(mirror, Curve):
        raise ValueError(f"mirror must be a Curve, not {type(mirror).__name__}")
    _check_limits_can_run(stage1, stage2, limits, mirror or stage2)
    problem = _Problem(stage1, stage2, target, objective, weights, limits, mirror)
    reasons = [f"{name} = {high:.6g} V is below the lower end {low:.6g} V of the {label} curve"
               for label, (low, high), name in (("stage1", problem.vgs1_range, "vgs1_max"),
                                                ("stage2", problem.vgs2_range, "vgs2_max"))
               if high < low]
    if reasons:
        raise Infeasible("; ".join(reasons))
    return problem


def _optimum(problem: _Problem, vgs1: float, vgs2: float, x: float, free_x: bool) -> Optimum:
    """The figures at one point, with I_tot the largest of the lower bounds."""
    target, limits = problem.target, problem.limits
    reasons = []
    for label, vgs, curve, (low, high), limit in (
        ("vgs1", vgs1, problem.stage1, problem.vgs1_range, "vgs1_max"),
        ("vgs2", vgs2, problem.stage2, problem.vgs2_range, "vgs2_max"),
    ):
        _number(label, vgs)
        if not curve.vgs_min <= vgs <= curve.vgs_max:
            raise ValueError(f"{label} = {vgs:.6g} V is outside {curve.name}'s range "
                             f"{curve.vgs_min:.6g} to {curve.vgs_max:.6g} V")
        if vgs > high:
            reasons.append(f"{limit}: {label} = {vgs:.6g} V is above {limit} = {high:.6g} V")
    _positive("x", x)

    # Every constraint that fails here is named, not only the first
    one = problem.stage_figures(problem.stage1, vgs1)
    two = problem.stage_figures(problem.stage2, vgs2)
    where = f"at V_GS1 = {vgs1:.4g} V, V_GS2 = {vgs2:.4g} V, x = {x:.4g}"
    if not problem.tail_slew_ok(one)[0]:
        reasons.append(f"gamma1_slew: Gamma1 = {one['gamma'][0]:.4g} 1/V is above 2*GBW/SR = "
                       f"{2 * target.gbw / limits.slew_rate:.4g} 1/V {where}")
    bounds = {name: float(value[0]) for name, value in problem.lower_bounds(one, two, x).items()}
    if not math.isfinite(bounds["phase_margin"]):
        bracket = _bracket(one["gamma"][0], one["omega_t"][0], one["xi"][0], two["gamma"][0], two["omega_t"][0],
                           x, target.gbw, target.t)
        reasons.append(f"phase_margin: bracket 1 - t*GBW*C_1/g_m2 = {bracket:.4g} is not positive {where}")
    if not math.isfinite(bounds.get("slew", 0.0)):
        reasons.append(f"slew: x = {x:.4g} is not above SR*Gamma1/GBW = "
                       f"{limits.slew_rate * one['gamma'][0] / target.gbw:.4g} {where}")
    if reasons:
        raise Infeasible("; ".join(reasons))

    i_tot = max(bounds.values())
    i1 = i_tot / (1 + x)
    i2 = x * i_tot / (1 + x)
    gamma1, omega_t1, xi1 = (float(one[label][0]) for label in ("gamma", "omega_t", "xi"))
    gamma2, omega_t2 = (float(two[label][0]) for label in ("gamma", "omega_t"))
    gm1 = gamma1 * i1
    gm2 = gamma2 * i2
    c1 = xi1 * gm1 / omega_t1 + gm2 / omega_t2
    cc = gm1 / target.gbw
    p3 = eq5_p3(gm2, cc, c1, target.cl)
    w1 = i1 / _figure(problem.stage1, "current_density", vgs1) if problem.stage1.current_density else None
    w2 = i2 / _figure(problem.stage2, "current_density", vgs2) if problem.stage2.current_density else None

    # Binding constraints and variables on a bound
    binding = [name for name in CONSTRAINTS if name in bounds and bounds[name] >= (1 - BINDING_TOLERANCE) * i_tot]
    for label, vgs, curve, limit in (("vgs1", vgs1, problem.stage1, limits.vgs1_max),
                                     ("vgs2", vgs2, problem.stage2, limits.vgs2_max)):
        near = 1e-4 * (curve.vgs_max - curve.vgs_min)
        if limit is not None and limit < curve.vgs_max and vgs >= limit - near:
            binding.append(f"{label}_max")
        elif vgs <= curve.vgs_min + near or vgs >= curve.vgs_max - near:
            binding.append(f"{label}_range")
    if free_x:
        if math.log(x) <= math.log(limits.x_min) + 1e-4:
            binding.append("x_min")
        if math.log(x) >= math.log(limits.x_max) - 1e-4:
            binding.append("x_max")
    if limits.slew_rate is not None and gamma1 >= (1 - BINDING_TOLERANCE) * 2 * target.gbw / limits.slew_rate:
        binding.append("gamma1_slew")

    return Optimum(
        objective=problem.objective, weights=problem.weights,
        vgs1=float(vgs1), vgs2=float(vgs2), x=float(x),
        i_tot=i_tot, i1=i1, i2=i2, cost=problem.weights[0] * i1 + problem.weights[1] * i2,
        gamma1=gamma1, gamma2=gamma2, omega_t1=omega_t1, omega_t2=omega_t2, xi1=xi1,
        gm1=gm1, gm2=gm2, c1=c1, cc=cc, rz=eq2_rz(gm2, target.cl, cc), p3=p3,
        pm_deg=phase_margin_deg(p3, target.gbw, target.f),
        w1=w1, w2=w2, bounds=bounds, binding=tuple(binding),
    )


def _grid_infeasible(problem: _Problem, bounds: dict, tail_ok: np.ndarray, one: dict, two: dict, x) -> Infeasible:
    """Name the constraints that rule out every point of the grid."""
    target = problem.target
    reasons = []
    if not np.any(np.isfinite(bounds["phase_margin"])):
        bracket = _bracket(one["gamma"], one["omega_t"], one["xi"], two["gamma"], two["omega_t"], x,
                           target.gbw, target.t)
        reasons.append(f"phase_margin: bracket 1 - t*GBW*C_1/g_m2 is never positive (at most {np.max(bracket):.4g})")
    if "slew" in bounds and not np.any(np.isfinite(bounds["slew"])):
        reasons.append("slew: x never exceeds SR*Gamma1/GBW, so I_2 cannot charge C_L + C_C at the slew rate")
    if not np.any(tail_ok):
        low, high = problem.vgs1_range
        reasons.append(f"gamma1_slew: Gamma1 is above 2*GBW/SR = {2 * target.gbw / problem.limits.slew_rate:.4g} 1/V "
                       f"for every V_GS1 from {low:.4g} to {high:.4g} V")
    if not reasons:
        reasons.append("phase_margin, slew and gamma1_slew: each is met somewhere but never together")
    return Infeasible("no feasible point over V_GS1, V_GS2 and x; " + "; ".join(reasons))


def _grid_starts(problem: _Problem, fixed_x: float | None) -> list[tuple[float, float, float]]:
    """The best local minima of the cost on a coarse grid, best first."""
    vgs1 = np.linspace(*problem.vgs1_range, VGS_POINTS)
    vgs2 = np.linspace(*problem.vgs2_range, VGS_POINTS)
    if fixed_x is None:
        xs = np.geomspace(problem.limits.x_min, problem.limits.x_max, X_POINTS)
    else:
        xs = np.array([fixed_x])
    one = {key: value[:, None, None] for key, value in problem.stage_figures(problem.stage1, vgs1).items()}
    two = {key: value[None, :, None] for key, value in problem.stage_figures(problem.stage2, vgs2).items()}
    x = xs[None, None, :]

    bounds = problem.lower_bounds(one, two, x)
    tail_ok = problem.tail_slew_ok(one) & np.ones(bounds["phase_margin"].shape, dtype=bool)
    i_tot = np.maximum.reduce(list(bounds.values()))
    cost = np.where(tail_ok, problem.spread(x) * i_tot, np.inf)
    if not np.any(np.isfinite(cost)):
        raise _grid_infeasible(problem, bounds, tail_ok, one, two, x)

    smallest = minimum_filter(cost, size=3, mode="nearest")
    local = np.isfinite(cost) & (cost <= smallest)
    order = np.argsort(cost[local], kind="stable")
    indices = np.argwhere(local)[order][:STARTS]
    return [(float(vgs1[i]), float(vgs2[j]), float(xs[k])) for i, j, k in indices]


def _refine(problem: _Problem, start: tuple[float, float, float],
            fixed_x: float | None) -> tuple[float, float, float] | None:
    """SLSQP over V_GS1, V_GS2, log x and log I_tot with each lower bound as a constraint."""
    target, limits = problem.target, problem.limits
    start_point = _optimum(problem, *start, free_x=fixed_x is None)
    reference = start_point.i_tot
    t = target.t

    def unpack(z):
        vgs1 = float(np.clip(z[0], *problem.vgs1_range))
        vgs2 = float(np.clip(z[1], *problem.vgs2_range))
        x = fixed_x if fixed_x is not None else math.exp(z[2])
        return vgs1, vgs2, x, reference * math.exp(z[-1])

    def objective(z):
        x = unpack(z)[2]
        return math.log(problem.spread(x)) + z[-1]

    def constraints(z):
        vgs1, vgs2, x, i_tot = unpack(z)
        one = problem.stage_figures(problem.stage1, vgs1)
        two = problem.stage_figures(problem.stage2, vgs2)
        values = []
        arguments = (one["gamma"][0], one["omega_t"][0], one["xi"][0], two["gamma"][0], two["omega_t"][0], x)
        eq14 = eq14_current(*arguments, target.gbw, target.cl, t)
        if problem.objective == "eq14":
            values.append(math.log(i_tot / eq14))
        else:
            values.append(i_tot * _bracket(*arguments, target.gbw, t) / eq14 - 1)
        for name, bound in problem.lower_bounds(one, two, x).items():
            if name in ("phase_margin", "slew"):
                continue
            values.append(math.log(i_tot / float(bound[0])))
        if limits.slew_rate is not None:
            excess = x - limits.slew_rate * one["gamma"][0] / target.gbw
            values.append(i_tot * excess / ((1 + x) * limits.slew_rate * target.cl) - 1)
            # A small margin keeps the refined point inside the strict tail-slew check
            values.append(math.log(2 * target.gbw / (limits.slew_rate * one["gamma"][0])) - 1e-9)
        return np.array(values)

    z0 = [start[0], start[1]] + ([] if fixed_x is not None else [math.log(start[2])]) + [0.0]
    box = [problem.vgs1_range, problem.vgs2_range]
    if fixed_x is None:
        box.append((math.log(limits.x_min), math.log(limits.x_max)))
    box.append((-20.0, 20.0))
    result = minimize(objective, z0, method="SLSQP", bounds=box,
                      constraints=[{"type": "ineq", "fun": constraints}],
                      options={"ftol": 1e-12, "maxiter": 300})
    if not np.all(np.isfinite(result.x)):
        return None
    vgs1, vgs2, x, _ = unpack(result.x)
    return vgs1, vgs2, x


def minimise(stage1: Curve, stage2: Curve, target: Target, *, objective: str = "exact",
             weights=(1.0, 1.0), limits: Limits = Limits(), x: float | None = None,
             mirror: Curve | None = None) -> Optimum:
    """Least w1*I_1 + w2*I_2 over V_GS1, V_GS2 and x (or at a fixed x) under every limit."""
    problem = _problem(stage1, stage2, target, objective, weights, limits, mirror)
    if x is not None:
        x = _positive("x", x)
    free_x = x is None

    best = None
    refused: list[str] = []
    for start in _grid_starts(problem, x):
        candidates = [start]
        refined = _refine(problem, start, x)
        if refined is not None:
            candidates.append(refined)
        for point in candidates:
            try:
                found = _optimum(problem, *point, free_x=free_x)
            except Infeasible as error:
                refused.append(str(error))
                continue
            if best is None or found.cost < best.cost:
                best = found
    if best is None:
        raise Infeasible("no start of the grid survives its own evaluation: " + "; ".join(dict.fromkeys(refused)))
    return best


def evaluate(stage1: Curve, stage2: Curve, target: Target, vgs1: float, vgs2: float, x: float, *,
             objective: str = "exact", weights=(1.0, 1.0), limits: Limits = Limits(),
             mirror: Curve | None = None) -> Optimum:
    """The least current and its figures at a given V_GS1, V_GS2 and x."""
    problem = _problem(stage1, stage2, target, objective, weights, limits, mirror)
    return _optimum(problem, vgs1, vgs2, x, free_x=False)
