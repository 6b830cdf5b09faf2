import math

import numpy as np
import pytest
from scipy.optimize import brentq

from ondel.method import (
    Curve,
    Infeasible,
    Limits,
    Target,
    eq2_rz,
    eq5_p3,
    eq6_gbw,
    eq11_ratio,
    eq14_current,
    eq17a_overdrive_ratio,
    eq21_current,
    eq23_current,
    eq26_current,
    evaluate,
    exact_current,
    loop_gain,
    minimise,
    phase_margin_deg,
    tan_margin,
    v_hat,
)

THERMAL = 0.02585
TWO_PI = 2 * math.pi


# Long-channel devices of Eq. 15
VT = 0.4
LENGTH = 1e-6
MU2 = 0.011
MU1 = 3.61 * MU2
XI1 = 1.0


def long_channel(name, mu, xi):
    return Curve(
        name, VT + 0.05, VT + 1.5,
        gamma=lambda vgs: 2 / (vgs - VT),
        omega_t=lambda vgs: 3 * mu * (vgs - VT) / (2 * LENGTH**2),
        xi=lambda vgs: xi,
    )


# Short-channel devices
def short_channel(name, vt, n, q_sat, j0, cgg, xi, vgs_min, length=0.5):
    """EKV-style charge q = ln(1 + exp((V_GS - V_t)/(2 n U_T))) and I_D/W = j0*q^2/(1 + q/q_sat).

    Gamma is the exact derivative of that current, so it tends to 1/(n U_T) in weak inversion and to
    2/V_OD in strong inversion until q_sat (mobility loss and velocity saturation) halves it.
    omega_T = Gamma*I_D/C_gg then saturates, and Gamma*omega_T has one interior peak.
    """
    def charge(vgs):
        u = (vgs - vt) / (2 * n * THERMAL)
        return math.log1p(math.exp(u)), 1 / (1 + math.exp(-u))

    def gamma(vgs):
        q, slope = charge(vgs)
        return slope / (2 * n * THERMAL) * (2 + q / q_sat) / (q * (1 + q / q_sat))

    def density(vgs):
        q, _ = charge(vgs)
        return j0 * q * q / (1 + q / q_sat)

    return Curve(name, vgs_min, 1.8, gamma, lambda vgs: gamma(vgs) * density(vgs) / cgg,
                 lambda vgs: xi, density, length)


# Roughly sky130 at L = 0.5 um: peaks of Gamma*omega_T of 3.3e11 and 8.9e10 1/s near 0.7 V and 1.18 V
NFET = short_channel("nfet_01v8 L=0.5 tt 27C", 0.5, 1.3, 15.0, 2.8e-6, 4.7e-15, 1.5, 0.3)
PFET = short_channel("pfet_01v8 L=0.5 tt 27C", 1.0, 1.4, 8.0, 1.1e-6, 4.7e-15, 1.0, 0.6)
BUFFER = Target(gbw=TWO_PI * 15e6, cl=5e-12, pm_deg=math.degrees(math.atan(3)))


@pytest.fixture(scope="module")
def free():
    return minimise(NFET, PFET, BUFFER)


def mirror_area(optimum):
    return optimum.i1 / PFET.current_density(optimum.vgs2) * PFET.length


def relative(a, b):
    return abs(a / b - 1)


# Long-channel acceptance
@pytest.fixture(scope="module")
def long_channel_optimum():
    target = Target(gbw=TWO_PI * 10e6, cl=5e-12, pm_deg=60.0)
    return minimise(long_channel("nmos", MU1, XI1), long_channel("pmos", MU2, 1.0), target,
                    objective="eq14", weights=(1.0, 1.0))


def test_acceptance_long_channel_currents_split_evenly(long_channel_optimum):
    x = long_channel_optimum.x
    assert relative(x, 1.0) <= 0.01, f"long-channel acceptance: x = {x:.4f}, Eq. 17b asks for 1 within 1%"


def test_acceptance_long_channel_overdrive_ratio(long_channel_optimum):
    ratio = (long_channel_optimum.vgs2 - VT) / (long_channel_optimum.vgs1 - VT)
    expected = eq17a_overdrive_ratio(MU1, MU2, XI1)
    assert relative(expected, 1.9) < 1e-9
    assert relative(ratio, expected) <= 0.01, (
        f"long-channel acceptance: V_OD2/V_OD1 = {ratio:.4f}, Eq. 17a asks for {expected:.4f} within 1%"
    )


# Phase margin and the feedback factor
def test_tan_two_gives_63_4_degrees():
    assert phase_margin_deg(p3=2.0e9, gbw=1.0e9) == pytest.approx(63.435, abs=1e-3)
    assert tan_margin(63.43494882292201) == pytest.approx(2.0, rel=1e-12)


def test_half_feedback_halves_t_in_every_equation():
    full, half = tan_margin(60.0, 1.0), tan_margin(60.0, 0.5)
    assert half == pytest.approx(full / 2, rel=1e-15)

    # Eq. 7: f*tan(PM) = p3/GBW
    assert 0.5 * math.tan(math.radians(phase_margin_deg(1.5e9, 1e9, f=0.5))) == pytest.approx(1.5, rel=1e-12)

    point = dict(gamma1=20.0, omega_t1=2e10, xi1=1.0, gamma2=10.0, omega_t2=1e10, x=1.0, gbw=1e8, cl=5e-12)
    assert eq14_current(**point, t=half) == pytest.approx(eq14_current(**point, t=full) / 2, rel=1e-15)
    c1_per_gm2 = 2e-10
    assert exact_current(**point, t=half) == pytest.approx(
        eq14_current(**point, t=full) / 2 / (1 - half * 1e8 * c1_per_gm2), rel=1e-12)

    assert eq21_current(3e11, 9e10, 1.5, 1e8, 5e-12, half) == pytest.approx(
        eq21_current(3e11, 9e10, 1.5, 1e8, 5e-12, full) / 2, rel=1e-15)
    assert eq23_current(1.3, 1.4, 10e-15, 5e-12, 1e8, half, THERMAL) == pytest.approx(
        eq23_current(1.3, 1.4, 10e-15, 5e-12, 1e8, full, THERMAL) / math.sqrt(2), rel=1e-15)


def test_feedback_factor_reaches_the_optimiser():
    # tan(PM) = 2 at f = 0.5 is the same t as tan(PM) = 1 at f = 1
    halved = minimise(NFET, PFET, Target(BUFFER.gbw, BUFFER.cl, math.degrees(math.atan(2)), f=0.5))
    unity = minimise(NFET, PFET, Target(BUFFER.gbw, BUFFER.cl, 45.0))
    assert halved.i_tot == pytest.approx(unity.i_tot, rel=1e-6)
    assert halved.pm_deg == pytest.approx(math.degrees(math.atan(2)), abs=1e-6)


# Equations of the loop
def test_eq2_cancels_p2_and_leaves_eq4():
    gm1, gm2, cc, c1, c2 = 20e-6, 10e-6, 0.2e-12, 2e-15, 5e-12
    rz = eq2_rz(gm2, c2, cc)
    gbw, p3 = eq6_gbw(gm1, cc), eq5_p3(gm2, cc, c1, c2)
    s = 1j * np.geomspace(1e3, 1e11, 9)
    assert np.allclose(loop_gain(s, gm1, gm2, cc, rz, c1, c2), -gbw / (s * (1 + s / p3)), rtol=1e-9)


def test_uncancelled_zero_does_not_give_eq4():
    gm1, gm2, cc, c1, c2 = 20e-6, 10e-6, 0.2e-12, 2e-15, 5e-12
    gbw, p3 = eq6_gbw(gm1, cc), eq5_p3(gm2, cc, c1, c2)
    s = 1j * np.array([gm2 / c2])
    assert not np.allclose(loop_gain(s, gm1, gm2, cc, 1 / gm2, c1, c2), -gbw / (s * (1 + s / p3)), rtol=0.05)


def test_exact_against_eq14_by_hand():
    # Gamma1 = 20 1/V, omega_T1 = 2e10 rad/s, xi1 = 1, Gamma2 = 10 1/V, omega_T2 = 1e10 rad/s,
    # x = 1, GBW = 1e8 rad/s, C_L = 5 pF, t = 2.
    # Eq. 14: 2*(20*1e10 + 10*2e10)/(20*2e10*10*1e10) * 2*1e16*5e-12 = 2*4e11/4e22 * 1e5 = 2.0 uA.
    # C_1/g_m2 = (1*20/2e10 + 1*10/1e10)/(1*10) = 2e-10 s, bracket 1 - 2*1e8*2e-10 = 0.96.
    # Exact: 2.0 uA/0.96 = 2.08333 uA, about 4% above Eq. 14.
    point = dict(gamma1=20.0, omega_t1=2e10, xi1=1.0, gamma2=10.0, omega_t2=1e10, x=1.0, gbw=1e8, cl=5e-12, t=2.0)
    assert eq14_current(**point) == pytest.approx(2.0e-6, rel=1e-12)
    assert exact_current(**point) == pytest.approx(2.0e-6 / 0.96, rel=1e-12)


def test_exact_solves_eq11():
    gamma1, omega_t1, xi1, gamma2, omega_t2, x = 12.0, 3.2e10, 1.5, 6.1, 1.2e10, 0.8
    gbw, cl, t = TWO_PI * 100e6, 5e-12, 3.0

    def margin(i_tot):
        gm1 = gamma1 * i_tot / (1 + x)
        gm2 = gamma2 * x * i_tot / (1 + x)
        c1 = xi1 * gm1 / omega_t1 + gm2 / omega_t2
        return eq11_ratio(gm1, gm2, c1, cl, gbw, t) - 1

    root = brentq(margin, 1e-9, 1.0, xtol=1e-20, rtol=1e-14)
    exact = exact_current(gamma1, omega_t1, xi1, gamma2, omega_t2, x, gbw, cl, t)
    assert exact == pytest.approx(root, rel=1e-10)
    assert exact > 1.1 * eq14_current(gamma1, omega_t1, xi1, gamma2, omega_t2, x, gbw, cl, t)


# Powers of two, so that the bracket is exactly zero: C_1/g_m2 = (16/2**34 + 8/2**33)/8 = 2**-32 s
EDGE = dict(gamma1=16.0, omega_t1=2.0**34, xi1=1.0, gamma2=8.0, omega_t2=2.0**33, x=1.0, cl=5e-12, t=2.0)


def test_bracket_at_zero_is_infeasible():
    with pytest.raises(Infeasible, match=r"bracket 1 - t\*GBW\*C_1/g_m2 = 0 is not positive"):
        exact_current(**EDGE, gbw=2.0**31)


def test_bracket_just_below_zero_is_infeasible():
    with pytest.raises(Infeasible, match=r"bracket 1 - t\*GBW\*C_1/g_m2 = -1e-06 is not positive"):
        exact_current(**EDGE, gbw=2.0**31 * (1 + 1e-6))


def test_bracket_just_above_zero_needs_a_large_current():
    current = exact_current(**EDGE, gbw=2.0**31 * (1 - 1e-6))
    assert current == pytest.approx(1e6 * eq14_current(**EDGE, gbw=2.0**31 * (1 - 1e-6)), rel=1e-6)


def test_unreachable_bandwidth_is_refused():
    target = Target(gbw=TWO_PI * 2e9, cl=5e-12, pm_deg=60.0)
    with pytest.raises(Infeasible, match=r"phase_margin: bracket 1 - t\*GBW\*C_1/g_m2 is never positive"):
        minimise(NFET, PFET, target)
    # Eq. 14 still returns a current here, which is why the sizer does not minimise it
    assert minimise(NFET, PFET, target, objective="eq14").i_tot > 0


def test_eq23_is_eq11_in_weak_inversion():
    eta1, eta2, c1_min, cl, gbw, t = 1.3, 1.4, 10e-15, 10e-12, TWO_PI * 20e6, 2.0
    i_tot = eq23_current(eta1, eta2, c1_min, cl, gbw, t, THERMAL)
    gm1 = i_tot / 2 / (eta1 * THERMAL)
    gm2 = i_tot / 2 / (eta2 * THERMAL)
    assert gm1 * gm2 / (c1_min * cl) == pytest.approx(t * gbw**2, rel=1e-12)
    assert eq23_current(eta1, eta2, c1_min, cl, 2 * gbw, t, THERMAL) == pytest.approx(2 * i_tot, rel=1e-12)


def test_eq26_is_eq25_for_large_x():
    cl, eta2, alpha, gbw = 10e-12, 1.4, 2.0, TWO_PI * 20e6
    x = 1e9
    eq25 = (1 + x) / x * cl * eta2 * THERMAL * alpha * gbw
    assert eq26_current(cl, eta2, THERMAL, alpha, gbw) == pytest.approx(eq25, rel=1e-8)
    # Eq. 24: the doublet g_m2/C_L then sits at alpha*GBW
    assert eq26_current(cl, eta2, THERMAL, alpha, gbw) / (eta2 * THERMAL) / cl == pytest.approx(alpha * gbw, rel=1e-12)


# Eq. 21 against the numerical optimum of Eq. 14
def test_eq21_within_six_percent_of_eq14_optimum():
    target = Target(gbw=TWO_PI * 100e6, cl=5e-12, pm_deg=63.43494882292201)
    optimum = minimise(NFET, PFET, target, objective="eq14")
    _, peak1 = v_hat(NFET)
    _, peak2 = v_hat(PFET)
    approximate = eq21_current(peak1, peak2, 1.5, target.gbw, target.cl, target.t)
    assert optimum.binding == ("phase_margin",)
    assert 1.0 <= optimum.i_tot / approximate <= 1.06, f"Eq. 14 optimum is {optimum.i_tot / approximate:.4f} of Eq. 21"


# V-hat
def bumps(left, right):
    def product(vgs):
        return 1 + left * math.exp(-((vgs - 0.6) / 0.08) ** 2) + right * math.exp(-((vgs - 1.4) / 0.08) ** 2)
    return Curve("bumps", 0.3, 1.8, product, lambda vgs: 1e9, lambda vgs: 1.0)


@pytest.mark.parametrize("left, right, expected", [(2.0, 1.0, 0.6), (1.0, 2.0, 1.4)])
def test_v_hat_picks_the_higher_of_two_peaks(left, right, expected):
    vgs, peak = v_hat(bumps(left, right))
    assert vgs == pytest.approx(expected, abs=1e-6)
    assert peak == pytest.approx(3e9, rel=1e-9)


@pytest.mark.parametrize("centre", [0.32, 1.78])
def test_v_hat_finds_a_peak_near_either_end(centre):
    curve = Curve("edge", 0.3, 1.8, lambda vgs: 0.1 + math.exp(-((vgs - centre) / 0.2) ** 2), lambda vgs: 1e9,
                  lambda vgs: 1.0)
    assert v_hat(curve)[0] == pytest.approx(centre, abs=1e-6)


@pytest.mark.parametrize("slope, end", [(1.0, "upper"), (-1.0, "lower")])
def test_v_hat_without_interior_peak_is_refused(slope, end):
    curve = Curve("monotonic", 0.3, 1.8, lambda vgs: 2 + slope * vgs, lambda vgs: 1e9, lambda vgs: 1.0)
    with pytest.raises(ValueError, match=rf"monotonic: Gamma\*omega_T is greatest at the {end} end .*, not inside the range"):
        v_hat(curve)


def test_v_hat_of_the_short_channel_curves():
    assert v_hat(NFET) == pytest.approx((0.70, 3.3e11), rel=0.02)
    assert v_hat(PFET) == pytest.approx((1.18, 8.9e10), rel=0.02)


# The optimum's own figures
def test_optimum_is_self_consistent(free):
    assert free.binding == ("phase_margin",)
    assert eq11_ratio(free.gm1, free.gm2, free.c1, BUFFER.cl, BUFFER.gbw, BUFFER.t) == pytest.approx(1.0, rel=1e-9)
    assert free.pm_deg == pytest.approx(BUFFER.pm_deg, abs=1e-7)
    assert free.i1 + free.i2 == pytest.approx(free.i_tot, rel=1e-12)
    assert free.i2 / free.i1 == pytest.approx(free.x, rel=1e-12)
    assert free.cc == pytest.approx(free.gm1 / BUFFER.gbw, rel=1e-12)
    assert free.rz == pytest.approx(eq2_rz(free.gm2, BUFFER.cl, free.cc), rel=1e-12)
    assert free.c1 == pytest.approx(free.xi1 * free.gm1 / free.omega_t1 + free.gm2 / free.omega_t2, rel=1e-12)
    assert free.w1 == pytest.approx(free.i1 / NFET.current_density(free.vgs1), rel=1e-12)
    assert free.bounds == {"phase_margin": free.i_tot}


def test_eq14_optimum_falls_short_of_the_margin():
    optimum = minimise(NFET, PFET, BUFFER, objective="eq14")
    assert eq11_ratio(optimum.gm1, optimum.gm2, optimum.c1, BUFFER.cl, BUFFER.gbw, BUFFER.t) < 1.0
    assert optimum.pm_deg < BUFFER.pm_deg


def test_exact_optimum_matches_a_dense_search(free):
    # Nothing on a fine grid around the optimum costs less
    for vgs1 in np.linspace(free.vgs1 - 0.05, free.vgs1 + 0.05, 7):
        for vgs2 in np.linspace(free.vgs2 - 0.05, free.vgs2 + 0.05, 7):
            for x in free.x * np.array([0.8, 0.95, 1.05, 1.25]):
                assert evaluate(NFET, PFET, BUFFER, vgs1, vgs2, x).cost >= free.cost * (1 - 1e-9)


def test_conventional_point_costs_more(free):
    conventional = evaluate(NFET, PFET, BUFFER, free.vgs1, free.vgs2, 5.0)
    fixed = minimise(NFET, PFET, BUFFER, x=5.0)
    assert conventional.cost > 1.3 * free.cost
    assert free.cost < fixed.cost <= conventional.cost
    assert fixed.x == 5.0 and "x_max" not in fixed.binding


def test_supply_weights_move_the_optimum_to_larger_x(free):
    single_ended = minimise(NFET, PFET, BUFFER, weights=(2.0, 1.0))
    assert single_ended.x > 1.3 * free.x
    assert single_ended.cost == pytest.approx(2 * single_ended.i1 + single_ended.i2, rel=1e-12)


# Limits: just past each one it binds and the cost rises; just short of it nothing changes
def limited(**fields):
    return minimise(NFET, PFET, BUFFER, limits=Limits(**fields))


def limit_cases(free):
    return {
        "width1": ("min_width", min(free.w1, free.w2), "width1" if free.w1 < free.w2 else "width2"),
        "area_input": ("min_area_input", free.w1 * NFET.length, "area_input"),
        "area_mirror": ("min_area_mirror", mirror_area(free), "area_mirror"),
        "slew": ("slew_rate", free.i2 / (BUFFER.cl + free.cc), "slew"),
    }


@pytest.mark.parametrize("case", ["width1", "area_input", "area_mirror", "slew"])
def test_current_limit_binds_just_past_it(free, case):
    field, reached, name = limit_cases(free)[case]
    tight = limited(**{field: 1.01 * reached})
    assert name in tight.binding
    assert tight.i_tot == pytest.approx(tight.bounds[name], rel=1e-12)
    assert limit_cases(tight)[case][1] >= 1.01 * reached * (1 - 1e-9)
    # The optimum is flat, so 1% past the limit costs little, and twice the limit costs plainly more
    assert tight.cost > free.cost * (1 + 1e-7)
    assert limited(**{field: 2 * reached}).cost > free.cost * 1.02


@pytest.mark.parametrize("case", ["width1", "area_input", "area_mirror", "slew"])
def test_current_limit_short_of_it_is_idle(free, case):
    field, reached, name = limit_cases(free)[case]
    loose = limited(**{field: 0.99 * reached})
    assert loose.binding == ("phase_margin",)
    assert loose.cost == pytest.approx(free.cost, rel=1e-9)
    assert loose.bounds[name] < loose.i_tot


@pytest.mark.parametrize("share, narrower", [(0.5, "width2"), (2.0, "width1")])
def test_narrower_stage_sets_the_width_bound(share, narrower):
    # At x = J2/J1 both stages are equally wide, so half of it makes stage 2 the narrower and twice stage 1
    vgs1, vgs2 = 0.6, 1.2
    x = share * PFET.current_density(vgs2) / NFET.current_density(vgs1)
    optimum = evaluate(NFET, PFET, BUFFER, vgs1, vgs2, x, limits=Limits(min_width=20.0))
    assert optimum.binding == (narrower,)
    assert min(optimum.w1, optimum.w2) == pytest.approx(20.0, rel=1e-12)
    assert max(optimum.w1, optimum.w2) == pytest.approx(40.0, rel=1e-12)


@pytest.mark.parametrize("field, name, shift", [("vgs1_max", "vgs1", -0.01), ("vgs2_max", "vgs2", -0.01)])
def test_headroom_binds_just_past_it(free, field, name, shift):
    reached = getattr(free, name)
    tight = limited(**{field: reached + shift})
    assert field in tight.binding
    assert getattr(tight, name) == pytest.approx(reached + shift, abs=1e-9)
    assert tight.cost > free.cost * (1 + 1e-7)
    loose = limited(**{field: reached + 0.01})
    assert loose.binding == ("phase_margin",)
    assert loose.cost == pytest.approx(free.cost, rel=1e-9)


@pytest.mark.parametrize("field, factor", [("x_max", 0.95), ("x_min", 1.05)])
def test_current_split_bound_binds_just_past_it(free, field, factor):
    tight = limited(**{field: factor * free.x})
    assert field in tight.binding
    assert tight.x == pytest.approx(factor * free.x, rel=1e-6)
    assert tight.cost > free.cost * (1 + 1e-6)
    loose = limited(**{field: free.x * 1.05 if field == "x_max" else free.x / 1.05})
    assert field not in loose.binding
    assert loose.cost == pytest.approx(free.cost, rel=1e-9)


def test_tail_slew_bounds_gamma1():
    # At 100 MHz the stage-2 slew binds first and pushes V_GS1 up, so the tail binds only later
    target = Target(gbw=TWO_PI * 100e6, cl=5e-12, pm_deg=BUFFER.pm_deg)
    free = minimise(NFET, PFET, target)
    rate = 2 * target.gbw / free.gamma1
    tight = minimise(NFET, PFET, target, limits=Limits(slew_rate=0.9 * rate))
    assert "gamma1_slew" in tight.binding
    assert tight.gamma1 <= 2 * target.gbw / (0.9 * rate)
    assert tight.gamma1 == pytest.approx(2 * target.gbw / (0.9 * rate), rel=1e-6)
    loose = minimise(NFET, PFET, target, limits=Limits(slew_rate=0.8 * rate))
    assert "gamma1_slew" not in loose.binding
    assert loose.gamma1 < 0.99 * 2 * target.gbw / (0.8 * rate)
    assert free.cost < loose.cost < tight.cost


def test_slew_is_impossible_below_its_ratio():
    limits = Limits(slew_rate=5e6)
    ratio = 5e6 * NFET.gamma(0.5) / BUFFER.gbw
    with pytest.raises(Infeasible, match=r"slew: x = .* is not above SR\*Gamma1/GBW"):
        evaluate(NFET, PFET, BUFFER, 0.5, 1.2, 0.99 * ratio, limits=limits)
    assert evaluate(NFET, PFET, BUFFER, 0.5, 1.2, 1.01 * ratio, limits=limits).binding[0] == "slew"


def test_slew_impossible_everywhere_is_refused():
    # x may not reach SR*Gamma1/GBW anywhere that the tail can slew
    rate = 1.7 * BUFFER.gbw / NFET.gamma(1.8)
    with pytest.raises(Infeasible, match=r"slew: x never exceeds SR\*Gamma1/GBW"):
        minimise(NFET, PFET, BUFFER, limits=Limits(slew_rate=rate, x_max=1.5))


def test_tail_slew_impossible_everywhere_is_refused():
    rate = 2.01 * BUFFER.gbw / NFET.gamma(1.8)
    with pytest.raises(Infeasible, match=r"gamma1_slew: Gamma1 is above 2\*GBW/SR"):
        minimise(NFET, PFET, BUFFER, limits=Limits(slew_rate=rate))


def test_headroom_below_the_range_is_refused():
    with pytest.raises(Infeasible, match=r"vgs1_max = 0.25 V is below the lower end 0.3 V"):
        minimise(NFET, PFET, BUFFER, limits=Limits(vgs1_max=0.25))
    with pytest.raises(Infeasible, match=r"vgs2_max: vgs2 = 1.3 V is above vgs2_max = 1.2 V"):
        evaluate(NFET, PFET, BUFFER, 0.7, 1.3, 1.0, limits=Limits(vgs2_max=1.2))


def test_every_failing_constraint_at_a_point_is_named():
    fast = Target(gbw=TWO_PI * 2e9, cl=5e-12, pm_deg=60.0)
    ratio = 5e6 * NFET.gamma(0.5) / fast.gbw
    with pytest.raises(Infeasible) as caught:
        evaluate(NFET, PFET, fast, 0.5, 1.3, 0.5 * ratio, limits=Limits(vgs2_max=1.2, slew_rate=5e6))
    said = str(caught.value)
    for name in ("vgs2_max: vgs2 = 1.3 V", "phase_margin: bracket", "slew: x = "):
        assert name in said, said


def test_both_headroom_limits_below_their_ranges_are_named():
    with pytest.raises(Infeasible) as caught:
        minimise(NFET, PFET, BUFFER, limits=Limits(vgs1_max=0.25, vgs2_max=0.5))
    said = str(caught.value)
    assert "vgs1_max = 0.25 V is below the lower end 0.3 V" in said
    assert "vgs2_max = 0.5 V is below the lower end 0.6 V" in said


@pytest.mark.parametrize("width, area, largest", [(40.0, 10.0, "width1"), (10.0, 40.0, "area_input")])
def test_largest_bound_sets_the_current(width, area, largest):
    # At 0.5 um the input area bound is area/0.5 um of width, so 10 um2 is 20 um against 40 um
    optimum = evaluate(NFET, PFET, BUFFER, 0.6, 1.2, 2.0, limits=Limits(min_width=width, min_area_input=area))
    assert optimum.binding == (largest,)
    assert optimum.i_tot == optimum.bounds[largest]
    assert optimum.i_tot == max(optimum.bounds.values())


# Garbled input
@pytest.mark.parametrize("fields, message", [
    (dict(gbw=float("nan")), r"gbw = nan must be a finite number"),
    (dict(gbw=-1e8), r"gbw = -100000000.0 must be positive"),
    (dict(cl=float("nan")), r"cl = nan must be a finite number"),
    (dict(cl=-5e-12), r"cl = -5e-12 must be positive"),
    (dict(cl="5p"), r"cl = '5p' must be a finite number"),
    (dict(pm_deg=0.0), r"pm_deg = 0.0 must lie strictly between 0 and 90"),
    (dict(pm_deg=90.0), r"pm_deg = 90.0 must lie strictly between 0 and 90"),
    (dict(pm_deg=-10.0), r"pm_deg = -10.0 must lie"),
    (dict(pm_deg=float("nan")), r"pm_deg = nan must be a finite number"),
    (dict(f=0.0), r"f = 0.0 must be greater than 0 and at most 1"),
    (dict(f=1.0001), r"f = 1.0001 must be greater than 0 and at most 1"),
    (dict(f=float("nan")), r"f = nan must be a finite number"),
])
def test_garbled_target_is_refused(fields, message):
    arguments = dict(gbw=1e8, cl=5e-12, pm_deg=60.0, f=1.0) | fields
    with pytest.raises(ValueError, match=message):
        Target(**arguments)


def test_target_at_its_edges_is_accepted():
    assert Target(gbw=1e8, cl=5e-12, pm_deg=89.9, f=1.0).t > 500
    assert Target(gbw=1e8, cl=5e-12, pm_deg=0.1, f=1e-3).t > 0


@pytest.mark.parametrize("low, high, message", [
    (1.2, 0.4, r"reversed: vgs_min = 1.2 V is not below vgs_max = 0.4 V"),
    (0.4, 0.4, r"reversed: vgs_min = 0.4 V is not below vgs_max = 0.4 V"),
    (float("nan"), 1.8, r"reversed: vgs_min = nan must be a finite number"),
    (-0.1, 1.8, r"reversed: vgs_min = -0.1 V must not be negative"),
])
def test_garbled_range_is_refused(low, high, message):
    with pytest.raises(ValueError, match=message):
        Curve("reversed", low, high, lambda vgs: 10.0, lambda vgs: 1e10, lambda vgs: 1.0)


def test_curve_without_callables_is_refused():
    with pytest.raises(ValueError, match=r"flat: omega_t is not callable"):
        Curve("flat", 0.3, 1.8, lambda vgs: 10.0, 1e10, lambda vgs: 1.0)


@pytest.mark.parametrize("call, message", [
    (lambda: phase_margin_deg(-1e9, 1e9), r"p3 = -1000000000.0 must be positive"),
    (lambda: phase_margin_deg(1e9, float("nan")), r"gbw = nan must be a finite number"),
    (lambda: phase_margin_deg(1e9, 1e9, f=1.5), r"f = 1.5 must be greater than 0 and at most 1"),
    (lambda: tan_margin(60.0, f=-0.5), r"f = -0.5 must be greater than 0"),
    (lambda: v_hat(NFET, points=3), r"points = 3 must be an integer of at least 5"),
])
def test_garbled_arguments_are_refused(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def breaks(curve, label, value, above=1.0):
    """The curve with one figure replaced by value above a V_GS inside the range."""
    original = getattr(curve, label)
    fields = dict(name=curve.name, vgs_min=curve.vgs_min, vgs_max=curve.vgs_max, gamma=curve.gamma,
                  omega_t=curve.omega_t, xi=curve.xi, current_density=curve.current_density, length=curve.length)
    fields[label] = lambda vgs: value if vgs > above else original(vgs)
    return Curve(**fields)


@pytest.mark.parametrize("label, value, message", [
    ("gamma", float("nan"), r"gamma\(.* V\) = nan must be positive and finite"),
    ("omega_t", 0.0, r"omega_t\(.* V\) = 0.0 must be positive and finite"),
    ("xi", -0.5, r"xi\(.* V\) = -0.5 must be positive and finite"),
    ("gamma", "ten", r"gamma\(.* V\) returned 'ten', not a number"),
])
def test_garbled_curve_is_refused(label, value, message):
    with pytest.raises(ValueError, match="nfet_01v8 L=0.5 tt 27C: " + message):
        minimise(breaks(NFET, label, value), PFET, BUFFER)


def test_garbled_density_is_refused_when_a_width_limit_needs_it():
    broken = breaks(PFET, "current_density", -1e-6)
    with pytest.raises(ValueError, match=r"pfet_01v8 L=0.5 tt 27C: current_density\(.* V\) = -1e-06 must be positive"):
        minimise(NFET, broken, BUFFER, limits=Limits(min_width=0.42))


def test_limit_without_its_figures_is_refused():
    bare = Curve("bare", 0.3, 1.8, NFET.gamma, NFET.omega_t, NFET.xi)
    with pytest.raises(ValueError, match=r"min_area_input needs the current_density of bare, which is missing"):
        minimise(bare, PFET, BUFFER, limits=Limits(min_area_input=25.0))
    no_length = Curve("no_length", 0.6, 1.8, PFET.gamma, PFET.omega_t, PFET.xi, PFET.current_density)
    with pytest.raises(ValueError, match=r"min_area_mirror needs the length of no_length, which is missing"):
        minimise(NFET, no_length, BUFFER, limits=Limits(min_area_mirror=25.0))


@pytest.mark.parametrize("arguments, message", [
    (dict(objective="eq15"), r"objective = 'eq15' must be one of eq14, exact"),
    (dict(weights=(1.0,)), r"weights = \(1.0,\) must be a pair"),
    (dict(weights=(0.0, 1.0)), r"weights\[0\] = 0.0 must be positive"),
    (dict(x=0.0), r"x = 0.0 must be positive"),
    (dict(x=float("nan")), r"x = nan must be a finite number"),
])
def test_garbled_options_are_refused(arguments, message):
    with pytest.raises(ValueError, match=message):
        minimise(NFET, PFET, BUFFER, **arguments)


@pytest.mark.parametrize("fields, message", [
    (dict(min_width=0.0), r"min_width = 0.0 must be positive"),
    (dict(slew_rate=float("nan")), r"slew_rate = nan must be a finite number"),
    (dict(x_min=2.0, x_max=1.0), r"x_min = 2.0 is not below x_max = 1.0"),
])
def test_garbled_limits_are_refused(fields, message):
    with pytest.raises(ValueError, match=message):
        Limits(**fields)


def test_point_outside_the_curve_is_refused():
    with pytest.raises(ValueError, match=r"vgs1 = 1.9 V is outside nfet_01v8 L=0.5 tt 27C's range 0.3 to 1.8 V"):
        evaluate(NFET, PFET, BUFFER, 1.9, 1.2, 1.0)
