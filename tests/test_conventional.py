"""The conventional design: x held through the search, its committed sizing, and the comparison with the optimum."""

import math
import shutil
import tomllib
from pathlib import Path

import pytest

from ondel import agreement, cli, conventional, method, netlist, search, size, topologies, written
from ondel.conventional import ConventionalError
from ondel.loop import Point, Prediction
from ondel.search import Attempt

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
OPTIMUM = ROOT / "designs" / "sensor_buffer"
CONVENTIONAL = ROOT / "designs" / "sensor_buffer_conventional"
SIZING = CONVENTIONAL / "sizing.toml"
HELD = size.CONVENTIONAL_X


# Stand-in for the method's tables and the loop model

THRESHOLD = 0.4


def square_law(name: str, mobility: float) -> method.Curve:
    return method.Curve(name, THRESHOLD + 0.05, THRESHOLD + 1.2,
                        gamma=lambda vgs: 2 / (vgs - THRESHOLD),
                        omega_t=lambda vgs: 1.5 * mobility * (vgs - THRESHOLD) / 1e-12,
                        xi=lambda vgs: 1.0)


NFET = square_law("nfet stand-in", 0.04)
PFET = square_law("pfet stand-in", 0.011)
POINTS = [Point("tt", "tt", "typical", 27.0, 1.62), Point("ss_hh", "ss", "high", -40.0, 1.62),
          Point("ff_ll", "ff", "low", 125.0, 1.98)]


class Context:
    def __init__(self, spec):
        self.spec = spec


def stand_in(spec, calls: list, min_load_penalty: float = 4.0, supply_scale: float = 1.0):
    """attempt on square-law curves, with a loop whose 1 pF margin improves with x and whose supply
    doubles when hot."""
    def attempt(context, targets, headroom=False):
        calls.append(targets.x)
        goal = method.Target(gbw=targets.gbw, cl=spec.cload, pm_deg=targets.pm_deg, f=spec.feedback)
        limits = method.Limits(vgs1_max=targets.vgs1_max, slew_rate=targets.slew, x_min=targets.x_min)
        optimum = method.minimise(NFET, PFET, goal, weights=(2.0, 1.0), limits=limits, x=targets.x)
        predictions = []
        for card in (True, False):
            for point in POINTS:
                figures = {
                    "ugf_mhz": targets.gbw / 2 / math.pi * 1e-6 * (0.6 if point.temp < 0 else 0.7),
                    "tail_vds_v": spec.vdd_min / 2 - optimum.vgs1,
                    "phase_margin_deg": optimum.pm_deg - 20,
                    "phase_margin_deg_min_load": optimum.pm_deg - 20 - min_load_penalty / optimum.x,
                    "supply_current_ua": optimum.cost * 1e6 * supply_scale * (2 if point.temp > 100 else 1),
                    "slew_v_per_us": optimum.i2 / (spec.cload + optimum.cc) * 1e-6,
                    "phase_margin_deg_light_load": 60.0,
                    "dc_gain_db": 80.0,
                }
                predictions.append(Prediction(point, figures, [], card))
        return Attempt(targets, optimum, None, predictions)
    return attempt


# The search with x held

def test_x_is_held_through_every_attempt_of_the_search(buffer, monkeypatch):
    calls = []
    monkeypatch.setattr(search, "attempt", stand_in(buffer, calls))
    held = search.search(Context(buffer), lambda line: None, None, x=HELD)
    assert calls and set(calls) == {HELD}
    assert held["least"].optimum.x == pytest.approx(HELD, rel=1e-9)
    assert held["found"].optimum.x == pytest.approx(HELD, rel=1e-9)

    calls.clear()
    free = search.search(Context(buffer), lambda line: None, None)
    assert set(calls) == {None}
    assert free["least"].optimum.x < 0.8 * HELD
    assert free["least"].optimum.cost < held["least"].optimum.cost


def test_held_x_short_of_the_margin_is_sized_with_the_row_missed(buffer, monkeypatch):
    # At x = 5 no rung of the ladder lifts the 1 pF margin to the floor
    monkeypatch.setattr(search, "attempt", stand_in(buffer, [], min_load_penalty=50.0))
    found = search.search(Context(buffer), lambda line: None, None, x=HELD)["found"]
    assert found.optimum.x == pytest.approx(HELD, rel=1e-9)
    assert search._margin(found) < buffer.design.phase_margin_worst_deg
    assert found.targets.pm_deg == search.EQ7_LADDER[-1]


def test_held_x_above_the_supply_cap_is_kept_and_said(buffer, monkeypatch):
    monkeypatch.setattr(search, "attempt", stand_in(buffer, [], supply_scale=1.4))
    cap = search.supply_cap(buffer) * 1e6
    said = []
    held = search.search(Context(buffer), said.append, None, x=HELD)["least"]
    assert held.worst("supply_current_ua", pick=max)[0] > cap
    assert any("with x held at 5 the least sizing is above the cap" in line for line in said)
    free = search.search(Context(buffer), lambda line: None, None)["least"]
    assert free.worst("supply_current_ua", pick=max)[0] <= cap


# The committed conventional sizing and netlist

@pytest.fixture(scope="module")
def committed() -> dict:
    return tomllib.loads(SIZING.read_text())


def test_the_committed_sizing_is_the_conventional_design(committed, buffer):
    assert committed["block"] == "sensor_buffer_conventional"
    assert committed["conventional_x"] == HELD
    assert committed["optimum"]["x"] == pytest.approx(HELD, rel=1e-3)
    # The written currents are whole fingers of the sink group, I_tail/ratio each
    nominal = committed["nominal"]
    assert nominal["second_ua"] / nominal["first_ua"] == pytest.approx(HELD, abs=2 / buffer.bias.ratio)
    assert "# The conventional design: x = I_2/I_1 held at 5" in SIZING.read_text()


def test_the_committed_sizing_is_written_again_from_its_targets(buffer, tables):
    specification = search.conventional(buffer)
    result = search.size_from(specification, tables, SIZING, report=lambda line: None, x=HELD)
    text = written.render(result, specification, "specs/sensor_buffer.toml --conventional", "build/char")
    assert text == SIZING.read_text()


def test_the_committed_netlist_is_built_from_the_committed_sizing(tmp_path):
    topology = topologies.topology(SIZING)
    block = topology.build(topology.load_sizing(SIZING))
    path = netlist.write(block, tmp_path / f"{block.name}.spice", "ondel build from the sizing.toml of ondel size")
    assert path.read_text() == (CONVENTIONAL / "sensor_buffer_conventional.spice").read_text()


# Requests that ondel size refuses

@pytest.mark.parametrize("arguments, says", [
    (["--conventional", "--least", "--from", str(SIZING)], "--least does not go with --conventional"),
    (["--conventional", "--from", str(OPTIMUM / "sizing.toml")], "has no conventional_x"),
    (["--from", str(SIZING)], "holds x at 5 (a conventional sizing), but a sizing with x free was asked for"),
    (["--conventional", "--from", str(CASES / "conventional_x_garbled.toml")], "conventional_x = 'five' is not a number"),
    (["--conventional", "--from", str(CASES / "conventional_x_four.toml")], "holds x at 4, not at 5"),
])
def test_size_refuses_a_garbled_conventional_request(arguments, says, tables, tmp_path, capsys):
    out = tmp_path / "out"
    spec_path = str(ROOT / "specs" / "sensor_buffer.toml")
    assert cli.main(["size", spec_path, "--tables", str(tables), "--out", str(out), *arguments]) == 1
    assert says in capsys.readouterr().err
    assert not out.exists()


def test_size_refuses_conventional_for_the_classab_topology(tables, tmp_path, capsys):
    out = tmp_path / "out"
    spec_path = str(ROOT / "specs" / "classab_buffer.toml")
    assert cli.main(["size", spec_path, "--conventional", "--tables", str(tables), "--out", str(out)]) == 1
    assert "apply to the miller topology only" in capsys.readouterr().err
    assert not out.exists()


# The comparison

def test_comparison_at_tt_of_the_committed_designs(buffer, tables, tmp_path):
    result = conventional.compare(OPTIMUM, CONVENTIONAL, tables, tmp_path, buffer, places=("tt",))
    for role in conventional.ROLES:
        entry = result[role]
        assert set(entry) == {"block", "x", "tt"}
        assert entry["tt"]["point"] == "tt 27 C 1.8 V"
        predicted, simulated = entry["tt"]["predicted"], entry["tt"]["simulated"]
        assert all(math.isfinite(value) for value in [*predicted.values(), *simulated.values()])
        for figure in ("supply_current_ua", "ugf_mhz"):
            assert predicted[figure] == pytest.approx(simulated[figure], rel=agreement.RELATIVE_LIMIT)
        assert predicted["phase_margin_deg"] == pytest.approx(simulated["phase_margin_deg"], abs=agreement.MARGIN_LIMIT_DEG)
    assert result["conventional"]["x"] == pytest.approx(HELD)
    assert result["optimum"]["x"] != pytest.approx(HELD)
    supplies = [result[role]["tt"]["simulated"]["supply_current_ua"] for role in conventional.ROLES]
    assert result["supply_ratio_tt"] == pytest.approx(supplies[1] / supplies[0], rel=1e-12)
    assert result["supply_ratio_tt"] > 1


def test_designs_given_the_wrong_way_round_are_refused(buffer, tables, tmp_path):
    with pytest.raises(ConventionalError, match="optimum: .* holds x at 5, so it is not the optimum design"):
        conventional.compare(CONVENTIONAL, OPTIMUM, tables, tmp_path, buffer, places=("tt",))


def test_a_design_without_its_netlist_is_refused(buffer, tables, tmp_path):
    lone = tmp_path / "lone"
    lone.mkdir()
    shutil.copy(SIZING, lone / "sizing.toml")
    with pytest.raises(ConventionalError, match="conventional: no netlist .*sensor_buffer_conventional.spice"):
        conventional.compare(OPTIMUM, lone, tables, tmp_path / "runs", buffer, places=("tt",))


@pytest.mark.parametrize("printed, says", [
    ({"supply_current_ua": 48.0, "ugf_mhz": 16.0}, "printed no phase_margin_deg"),
    ({"supply_current_ua": 48.0, "ugf_mhz": 16.0, "phase_margin_deg": math.nan}, "phase_margin_deg = nan is not a number"),
    ({"supply_current_ua": 0.0, "ugf_mhz": 16.0, "phase_margin_deg": 70.0}, "supply_current_ua = 0 is not positive"),
])
def test_a_run_short_of_a_figure_fails_by_name(printed, says, buffer, tables, tmp_path, monkeypatch):
    monkeypatch.setattr(conventional.bench, "run", lambda text, folder, name="bench", timeout=None: dict(printed))
    with pytest.raises(ConventionalError, match=f"optimum at tt 27 C 1.8 V: {says}"):
        conventional.compare(OPTIMUM, CONVENTIONAL, tables, tmp_path, buffer, places=("tt",))


def test_a_prediction_short_of_a_figure_fails_by_name():
    with pytest.raises(ConventionalError, match="conventional at tt, predicted: printed no ugf_mhz"):
        conventional.checked({"supply_current_ua": 48.0, "phase_margin_deg": 70.0}, "conventional at tt, predicted")


def test_places_without_tt_are_refused(buffer, tables, tmp_path):
    with pytest.raises(ConventionalError, match="must include tt"):
        conventional.compare(OPTIMUM, CONVENTIONAL, tables, tmp_path, buffer, places=("worst",))


# The worst point for the supply

HOT_LOW = Point("ss_ll", "ss", "low", 125.0, 1.98)
HOT_HIGH = Point("ff_ll", "ff", "low", 125.0, 1.98)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_point_is_the_highest_supply_in_either_order(order):
    lower = Prediction(HOT_HIGH, {"supply_current_ua": 77.9}, [], False)
    higher = Prediction(HOT_LOW, {"supply_current_ua": 78.1}, [], False)
    assert conventional.worst_point([lower, higher][::order]) is higher


@pytest.mark.parametrize("value", [math.nan, None])
def test_a_supply_that_is_not_a_number_fails_the_pick(value):
    figures = {} if value is None else {"supply_current_ua": value}
    rows = [Prediction(HOT_HIGH, {"supply_current_ua": 77.9}, [], False), Prediction(HOT_LOW, figures, [], False)]
    with pytest.raises(ConventionalError, match=r"supply_current_ua at ss_ll 125 C 1.98 V \(flat\)"):
        conventional.worst_point(rows)


def test_no_predictions_fail_the_pick():
    with pytest.raises(ConventionalError, match="no predictions"):
        conventional.worst_point([])
