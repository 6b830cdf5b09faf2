import math
import tomllib
from pathlib import Path

import pytest

from ondel import bench, classab, spec
from ondel.classab import ClassabError
from ondel.spec import SpecError

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "classab_buffer.toml"
SIZING = ROOT / "build" / "classab_buffer" / "sizing.toml"
NETLIST = ROOT / "build" / "classab_buffer" / "classab_buffer.spice"
LOOP = ROOT / "benches" / "ab_loop.spice"
QUIESCENT = ROOT / "benches" / "ab_quiescent.spice"


def edited(tmp_path: Path, old: str, new: str) -> Path:
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "classab_buffer.toml"
    path.write_text(text.replace(old, new))
    return path


# The specification

def test_specification_names_the_classab_topology():
    assert spec.topology_of(SPEC) == "classab"
    found = classab.load_spec(SPEC)
    assert found.block == "classab_buffer"
    assert found.budget.crossover_hz == 10e6 and found.budget.supply_current_a == pytest.approx(100e-6)


def test_missing_topology_is_refused_by_name(tmp_path):
    path = edited(tmp_path, 'topology = "classab"\n', "")
    with pytest.raises(SpecError, match="topology is missing.*known topologies: .*classab"):
        spec.topology_of(path)


def test_unknown_topology_is_refused_by_name(tmp_path):
    path = edited(tmp_path, 'topology = "classab"', 'topology = "folded"')
    with pytest.raises(SpecError, match="'folded' is not a known topology"):
        spec.topology_of(path)


@pytest.mark.parametrize("old, new, said", [
    ("crossover_mhz = 10\n", "", "budget.crossover_mhz is missing"),
    ("supply_current_ua = 100", "supply_current_ua = -1", "budget.supply_current_ua"),
    ("gbw_mhz = 12 ", "gbw_mhz = 9 ", "design.gbw_mhz = 9 must be at least budget.crossover_mhz"),
    ("min_cc_pf = 1.2", "min_cc_pf = 1.2\nmin_slew = 3", "design.min_slew is not a known key"),
])
def test_garbled_specification_is_refused_by_name(tmp_path, old, new, said):
    with pytest.raises(SpecError, match=said):
        classab.load_spec(edited(tmp_path, old, new))


def test_specification_beyond_the_bracket_is_refused(tmp_path, tables):
    # The budget's crossover and margin bind, so Eq. 11's bracket refuses a GBW that no output pair reaches
    path = edited(tmp_path, "gbw_mhz = 12 ", "gbw_mhz = 3000 ")
    with pytest.raises(ClassabError, match="budget: Eq. 11's bracket is at best -"):
        classab.size(classab.load_spec(path), tables, report=lambda line: None)


# Worst points

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_point_picks_the_least_and_the_greatest_in_either_order(order):
    values = {"a": {"ugf_mhz": 9.0}, "b": {"ugf_mhz": 11.0}}
    predictions = {name: values[name] for name in order}
    assert classab.worst_point(predictions, "ugf_mhz", min) == ("a", 9.0)
    assert classab.worst_point(predictions, "ugf_mhz", max) == ("b", 11.0)


def test_worst_point_of_a_tie_keeps_the_first():
    assert classab.worst_point({"b": {"x": 1.0}, "a": {"x": 1.0}}, "x", min) == ("b", 1.0)


@pytest.mark.parametrize("predictions", [{}, {"a": {"y": 1.0}}, {"a": {"x": math.nan}}])
def test_worst_point_of_nothing_or_a_missing_figure_fails(predictions):
    with pytest.raises(ClassabError):
        classab.worst_point(predictions, "x", min)


# The written sizing against the loop bench at tt

@pytest.fixture(scope="module")
def sizing() -> dict:
    assert SIZING.is_file(), f"no sizing {SIZING}: run make buffer first"
    return tomllib.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def measured(tmp_path_factory) -> dict[str, float]:
    assert NETLIST.is_file(), f"no netlist {NETLIST}: run make buffer first"
    return bench.run(bench.render(LOOP, [NETLIST]), tmp_path_factory.mktemp("ab_loop"), "ab_loop")


def test_sizing_holds_every_device_of_the_topology(sizing):
    from ondel.topologies.classab import PARTS

    assert sizing["topology"] == "classab"
    assert list(sizing["devices"]) == list(PARTS)


def test_prediction_at_tt_against_the_loop_bench(sizing, measured):
    # The loop model leaves out the folded cascode's poles, which pull the crossover down by about 15% at tt
    predicted = sizing["predicted"]["tt"]
    assert predicted["ugf_mhz"] == pytest.approx(measured["ugf_mhz"], rel=0.20)
    assert predicted["dc_gain_db"] == pytest.approx(measured["dc_gain_db"], abs=3)
    assert predicted["supply_current_ua"] == pytest.approx(measured["supply_current_ua"], rel=0.05)


@pytest.mark.xfail(strict=True, reason="ondel:miss:classab_margin_prediction: the sizer's loop model has the summing "
                   "node, R_Z, C_C and the output alone, and predicts 100.5 degrees at tt where ab_loop reads 63.3")
def test_margin_prediction_at_tt_against_the_loop_bench(sizing, measured):
    assert sizing["predicted"]["tt"]["phase_margin_deg"] == pytest.approx(measured["phase_margin_deg"], abs=5)


def test_quiescent_bench_holds_the_sizing_design_value(sizing):
    from ondel import classab_benches

    assert classab_benches.design_current_ua(QUIESCENT) == pytest.approx(sizing["currents"]["quiescent_ua"], abs=0.005)
