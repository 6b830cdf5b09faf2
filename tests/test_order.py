"""The sizer's order of work: reserves, the card bench's acceptance and the stretch step, on stand-ins for the search."""

import dataclasses
import math
import re
import tomllib
from pathlib import Path

import pytest

from ondel import netlist, resistor_tc, search, topologies, written
from ondel.loop import Point, Prediction
from ondel.search import Attempt, Check, Reserves, Targets
from ondel.written import SizingError

SLOW = [Point("ss_hh", "ss", "high", -40.0, 1.62), Point("ff_hh", "ff", "high", -40.0, 1.62)]
HOT = [Point("ff_ll", "ff", "low", 125.0, 1.98), Point("ss_ll", "ss", "low", 125.0, 1.98)]
NOMINAL = Point("tt", "tt", "typical", 27.0, 1.62)


class Context:
    def __init__(self, spec):
        self.spec = spec


def attempt(reserves: Reserves, spec, supply: float = 80.0, slew: float = 3.0, light: float = 50.0, cost: float = 40e-6) -> Attempt:
    """A search result whose slowest crossover sits on the floor that reserves ask for."""
    floor = reserves.crossover_floor(spec)
    predictions = []
    for card in (True, False):
        for point in [*SLOW, *HOT, NOMINAL]:
            figures = {"ugf_mhz": floor if point in SLOW else 15.0, "supply_current_ua": supply if point in HOT else 40.0,
                       "slew_v_per_us": slew, "phase_margin_deg_light_load": light}
            predictions.append(Prediction(point, figures, [], card))
    optimum = dataclasses.make_dataclass("Optimum", ["cost"])(cost)
    return Attempt(Targets(1e8, 80.0, 0.6, None), optimum, None, predictions)


def fake_settle(spec, supply: float = 80.0, calls: list | None = None):
    def settle(context, slew, report=lambda line: None, reserves=None, start=None):
        reserves = reserves or Reserves.of(spec)
        if calls is not None:
            calls.append(reserves)
        return attempt(reserves, spec, supply)
    return settle


def bench(floor: float, crossover_gap: float):
    """Card figures with the crossover a fixed fraction under floor and the supply at 80 uA."""
    def measure(design, points, number):
        return {point: {"ugf_mhz": floor * (1 - crossover_gap), "supply_current_ua": 80.0} for point in points}
    return measure


# Reserves

def test_reserves_start_at_the_specification_extraction(buffer):
    reserves = Reserves.of(buffer)
    assert reserves.crossover_extraction == pytest.approx(buffer.design.crossover_reserve_pct / 100)
    assert reserves.supply_extraction == pytest.approx(buffer.design.supply_reserve_pct / 100)
    assert reserves.crossover_floor(buffer) == pytest.approx(10.0 * (1 + reserves.crossover_extraction))
    assert reserves.supply_cap(buffer) == pytest.approx(100e-6 * (1 - reserves.supply_extraction))


def test_a_gap_lifts_the_floor_so_the_bench_clears_extraction(buffer):
    reserves = dataclasses.replace(Reserves.of(buffer), crossover_gap=0.03, supply_gap=0.02)
    assert reserves.crossover_floor(buffer) * (1 - 0.03) == pytest.approx(10.0 * (1 + reserves.crossover_extraction))
    assert reserves.supply_cap(buffer) * (1 + 0.02) == pytest.approx(100e-6 * (1 - reserves.supply_extraction))


# The points the bench runs at

def test_slowest_points_are_the_high_resistor_corners_cold_at_low_supply(buffer):
    assert search.slowest_points(buffer) == SLOW


def test_hottest_points_are_the_low_resistor_corners_hot_at_high_supply(buffer):
    assert search.hottest_points(buffer) == HOT


def test_without_a_high_resistor_corner_every_corner_is_slowest(buffer):
    typical = dataclasses.replace(buffer, signoff_corners={"tt": ("tt", "typical"), "sf": ("sf", "typical")})
    assert [point.corner for point in search.slowest_points(typical)] == ["tt", "sf"]
    assert [point.corner for point in search.hottest_points(typical)] == ["tt", "sf"]


# Checks, just past each bound and in both orders

@pytest.mark.parametrize("measured, met", [(10.571, True), (10.569, False)])
def test_crossover_check_just_past_its_bound(measured, met):
    assert Check(SLOW[0], "ugf_mhz", 10.8, measured, 10.57).met is met


@pytest.mark.parametrize("measured, met", [(94.99, True), (95.01, False)])
def test_supply_check_just_past_its_bound(measured, met):
    assert Check(HOT[0], "supply_current_ua", 90.0, measured, 95.0).met is met


def test_a_check_without_a_number_is_missed():
    assert not Check(SLOW[0], "ugf_mhz", 10.8, math.nan, 10.57).met


def test_gap_signs():
    assert Check(SLOW[0], "ugf_mhz", 10.0, 9.5, 9.0).gap == pytest.approx(0.05)
    assert Check(HOT[0], "supply_current_ua", 90.0, 94.5, 95.0).gap == pytest.approx(0.05)
    assert Check(SLOW[0], "ugf_mhz", 10.0, 10.5, 9.0).gap < 0


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_gap_is_taken_in_either_order(order):
    rows = [Check(SLOW[0], "ugf_mhz", 10.0, 9.8, 9.0), Check(SLOW[1], "ugf_mhz", 10.0, 9.6, 9.0)][::order]
    assert search._gap(rows, "ugf_mhz") == pytest.approx(0.04)


def test_gap_rounds_up_and_never_below_zero():
    assert search._gap([Check(SLOW[0], "ugf_mhz", 10.0, 9.9699, 9.0)], "ugf_mhz") == pytest.approx(0.004)
    assert search._gap([Check(SLOW[0], "ugf_mhz", 10.0, 10.5, 9.0)], "ugf_mhz") == 0.0


def test_checks_refuse_a_bench_that_skipped_a_point(buffer):
    found = attempt(Reserves.of(buffer), buffer)
    measured = {point: {"ugf_mhz": 11.0, "supply_current_ua": 80.0} for point in SLOW + HOT[:1]}
    with pytest.raises(SizingError, match="no supply_current_ua at ss_ll 125 C 1.98 V"):
        search.checks(buffer, found, measured)


# The least sizing and its acceptance

def test_a_bench_that_meets_the_prediction_accepts_at_once(buffer, monkeypatch):
    calls = []
    monkeypatch.setattr(search, "settle", fake_settle(buffer, calls=calls))
    measure = bench(Reserves.of(buffer).crossover_floor(buffer), 0.0)
    least, reserves, rows = search.least_sizing(Context(buffer), lambda line: None, measure)
    assert len(calls) == 1 and reserves == Reserves.of(buffer)
    assert all(row.met for row in rows) and len(rows) == 4


def test_a_measured_gap_becomes_the_reserve_and_the_second_attempt_is_accepted(buffer, monkeypatch):
    calls = []
    monkeypatch.setattr(search, "settle", fake_settle(buffer, calls=calls))
    gap = 0.03
    state = {}

    def measure(design, points, number):
        floor = calls[-1].crossover_floor(buffer)
        state[number] = floor
        return {point: {"ugf_mhz": floor * (1 - gap), "supply_current_ua": 80.0} for point in points}

    least, reserves, rows = search.least_sizing(Context(buffer), lambda line: None, measure)
    assert len(calls) == 2
    assert reserves.crossover_gap == pytest.approx(gap)
    assert [row.attempt for row in rows] == [1] * 4 + [2] * 4
    assert all(row.met for row in rows if row.attempt == 2)
    assert not all(row.met for row in rows if row.attempt == 1)


def test_a_gap_that_keeps_growing_is_reported_after_three_attempts(buffer, monkeypatch):
    calls = []
    said = []
    monkeypatch.setattr(search, "settle", fake_settle(buffer, calls=calls))

    def measure(design, points, number):
        floor = calls[-1].crossover_floor(buffer)
        return {point: {"ugf_mhz": floor * (1 - 0.02 * number), "supply_current_ua": 80.0} for point in points}

    least, reserves, rows = search.least_sizing(Context(buffer), said.append, measure)
    assert len(calls) == search.ACCEPT_TRIES
    assert len(rows) == 4 * search.ACCEPT_TRIES
    assert not all(row.met for row in rows if row.attempt == search.ACCEPT_TRIES)
    assert any("did not accept the least sizing in 3 attempts" in line for line in said)


def test_crossover_and_supply_that_cannot_both_hold_are_refused_with_both_figures(buffer, monkeypatch):
    monkeypatch.setattr(search, "settle", fake_settle(buffer, supply=98.6))
    with pytest.raises(SizingError) as refused:
        search.least_sizing(Context(buffer), lambda line: None, None)
    text = str(refused.value)
    assert "98.6 uA" in text and "10.25 MHz" in text and "bias" in text


def test_supply_just_under_the_cap_is_sized(buffer, monkeypatch):
    monkeypatch.setattr(search, "settle", fake_settle(buffer, supply=98.4))
    least, reserves, rows = search.least_sizing(Context(buffer), lambda line: None, None)
    assert rows == []


# The floor under x

def light_load_stand_in(free_x: float, threshold: float = 4.7237911961):
    """An optimiser whose free x is free_x, and whose lightest load reaches 60 degrees once the floor
    under x passes threshold."""
    def stand_in(context, targets, headroom=False):
        x = max(targets.x_min, free_x)
        light = 60.0 if targets.x_min >= threshold else 50.0
        optimum = dataclasses.make_dataclass("Optimum", ["x", "cost"])(x, 1e-6 * (40.0 + x + targets.pm_deg))
        predictions = [Prediction(NOMINAL, {"phase_margin_deg": 62.0, "phase_margin_deg_min_load": light}, [], True)]
        return Attempt(targets, optimum, None, predictions)
    return stand_in


def floors_under_x(buffer, monkeypatch, free_xs: list[float]) -> list[float]:
    floors = []
    for free_x in free_xs:
        monkeypatch.setattr(search, "attempt", light_load_stand_in(free_x))
        pm_deg, x_min, reached = search._margin_targets(Context(buffer), Targets(1e8, 80.0, 0.6, None), 58.0)
        assert reached and pm_deg == search.EQ7_LADDER[0]
        floors.append(x_min)
    return floors


def test_the_floor_under_x_is_on_its_grid_whatever_the_optimiser_last_bits(buffer, monkeypatch):
    floors = floors_under_x(buffer, monkeypatch, [3.1234 + 3e-9, 3.1234 - 7e-9])
    assert floors[0] == floors[1]
    assert floors[0] >= 4.7237911961
    assert floors[0] == round(round(floors[0] / search.X_GRID) * search.X_GRID, 6)


@pytest.mark.xfail(strict=True, reason="ondel:miss:x_floor_grid_line: where the optimiser's free x lies within its "
                   "last bits of a grid line, the bisection starts from different grid points on different hosts")
def test_the_floor_under_x_is_the_same_when_the_free_x_sits_on_a_grid_line(buffer, monkeypatch):
    floors = floors_under_x(buffer, monkeypatch, [3.1 + 3e-9, 3.1 - 7e-9])
    assert floors[0] == floors[1]


# The stretch step

def stretch_settle(spec, slew_per_knob: float, supply_per_knob: float):
    """Slew and supply both rising with the nominal slew given to the method."""
    def settle(context, slew, report=lambda line: None, reserves=None, start=None):
        knob = (slew or 0.0) * 1e-6
        return attempt(reserves or Reserves.of(spec), spec, supply=80.0 + supply_per_knob * knob,
                       slew=3.0 + slew_per_knob * knob, light=60.0)
    return settle


def test_stretch_buys_no_more_slew_than_asked(buffer, monkeypatch):
    monkeypatch.setattr(search, "settle", stretch_settle(buffer, slew_per_knob=1.0, supply_per_knob=1.0))
    least = attempt(Reserves.of(buffer), buffer, slew=3.0, light=60.0)
    shipped, _ = search.stretch(Context(buffer), least, Reserves.of(buffer), lambda line: None)
    slew = shipped.worst("slew_v_per_us")[0]
    assert 5.0 <= slew < 5.2


def test_stretch_that_the_supply_cannot_pay_for_is_sized_and_missed(buffer, monkeypatch):
    monkeypatch.setattr(search, "settle", stretch_settle(buffer, slew_per_knob=0.1, supply_per_knob=5.0))
    least = attempt(Reserves.of(buffer), buffer, slew=3.0, light=60.0)
    shipped, _ = search.stretch(Context(buffer), least, Reserves.of(buffer), lambda line: None)
    assert shipped.worst("supply_current_ua", pick=max)[0] <= 98.5
    assert search._stretch_missed(buffer, shipped) == ["slew"]


def test_stretch_is_skipped_when_nothing_is_bought(buffer, monkeypatch):
    spec = dataclasses.replace(buffer, stretch=dataclasses.replace(buffer.stretch, buy=()))
    least = attempt(Reserves.of(spec), spec, slew=1.0, light=10.0)
    shipped, high = search.stretch(Context(spec), least, Reserves.of(spec), lambda line: None)
    assert shipped is least and high == 0.0


# The committed least and shipped sizings against the card bench

ROOT = Path(__file__).parents[1]
SIZING = ROOT / "designs" / "sensor_buffer" / "sizing.toml"
SHIPPED = ROOT / "designs" / "sensor_buffer" / "sensor_buffer.spice"
WHERE = re.compile(r"^(?P<corner>\S+) (?P<temp>-?\d+(?:\.\d+)?) C (?P<vdd>\d+(?:\.\d+)?) V \((?P<resistor>card|flat)\)$")
SUPPLY_TOLERANCE = 0.02


def point_of(text: str, spec) -> Point:
    found = WHERE.match(text)
    assert found, text
    return Point(found["corner"], *spec.signoff_corners[found["corner"]], float(found["temp"]), float(found["vdd"]))


@pytest.fixture(scope="module")
def committed() -> dict:
    return tomllib.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def least_netlist(tmp_path_factory, buffer, tables) -> Path:
    folder = tmp_path_factory.mktemp("least")
    result = search.size_from(buffer, tables, SIZING, report=lambda line: None, least=True)
    sizing = folder / "sizing.toml"
    sizing.write_text(written.devices_text(buffer.block, buffer.topology, result["design"], "the least sizing of a test"))
    topology = topologies.topology(sizing)
    return netlist.write(topology.build(topology.load_sizing(sizing), buffer.block), folder / f"{buffer.block}.spice")


@pytest.mark.parametrize("which", ["least", "shipped"])
def test_supply_at_the_worst_point_against_the_card_bench(which, committed, least_netlist, buffer, tables, tmp_path):
    summary = committed[which]
    assert summary["supply_worst_at"].endswith("(card)")
    point = point_of(summary["supply_worst_at"], buffer)
    path = least_netlist if which == "least" else SHIPPED
    measured = resistor_tc.card_runs(path, buffer.block, tables, tmp_path, [point], say=lambda line: None)[point]
    assert measured["supply_current_ua"] == pytest.approx(summary["supply_worst_ua"], rel=SUPPLY_TOLERANCE)


def test_least_sizing_draws_less_than_the_shipped_one(committed):
    assert committed["least"]["supply_worst_ua"] <= committed["shipped"]["supply_worst_ua"]
    assert committed["least"]["supply_tt_ua"] <= committed["shipped"]["supply_tt_ua"]


@pytest.mark.parametrize("cut, says", [
    ("\n[least.exact]\n", "least"),
    ("gbw_rad_per_s = ", "gbw_rad_per_s"),
    ("\n[reserves]\n", "reserves"),
])
def test_a_garbled_least_section_is_refused(cut, says, buffer, tables, tmp_path):
    text = SIZING.read_text()
    start = text.index("\n[least.exact]")
    head, tail = text[:start], text[start:]
    if cut == "gbw_rad_per_s = ":
        tail = tail.replace("gbw_rad_per_s = ", "gbw_rad_per_s = 'fast' # ", 1)
    else:
        tail = tail.replace(cut, "\n[unrelated]\n", 1)
    broken = tmp_path / "sizing.toml"
    broken.write_text(head + tail)
    with pytest.raises(SizingError, match=says):
        search.size_from(buffer, tables, broken, report=lambda line: None, least=True)


def test_stretch_that_buys_nothing_ships_the_least_sizing(buffer, monkeypatch):
    # Every larger slew target fits the supply row but comes out with less slew at the worst point
    monkeypatch.setattr(search, "settle", stretch_settle(buffer, slew_per_knob=-0.01, supply_per_knob=0.1))
    least = attempt(Reserves.of(buffer), buffer, slew=3.0, light=60.0)
    shipped, _ = search.stretch(Context(buffer), least, Reserves.of(buffer), lambda line: None)
    assert shipped is least
