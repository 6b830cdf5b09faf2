import dataclasses
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ondel import bench, cli, feedback, loop, method, size, spec, written
from ondel.feedback import FeedbackError
from ondel.operating import Tables
from ondel.size import SizeError
from ondel.spec import SpecError
from test_loop_bench import admittances, figures
from test_prediction import agrees

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "sensor_buffer.toml"
SIZING = ROOT / "designs" / "sensor_buffer" / "sizing.toml"
NETLIST = ROOT / "build" / "sensor_buffer" / "sensor_buffer.spice"
LOOP_DECK = ROOT / "benches" / "loop.spice"
SPECS = {"second": CASES / "spec_second.toml", "half": CASES / "spec_half_feedback.toml"}
LENGTHS = (0.5, 1.0, 2.0, 4.0)

# Elements of tests/cases/feedback_one_pole.spice
ONE_POLE_GAIN, ONE_POLE_HZ, ONE_POLE_SUPPLY_UA = 1000.0, 1e3, 10.0
STAND_IN_TOLERANCE = 0.01
UNITY_TOLERANCE = 1e-3


def ondel(arguments: list[str], folder: Path) -> subprocess.Popen:
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    return subprocess.Popen([sys.executable, "-m", "ondel", *arguments], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finished(process: subprocess.Popen, what: str) -> str:
    out, err = process.communicate(timeout=900)
    assert process.returncode == 0, f"{what} exited {process.returncode}: {err}"
    return out


def written_with(tmp_path: Path, old: str, new: str, source: Path = SPEC) -> Path:
    text = source.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    return path


# Both specifications through ondel size and ondel build, as a user runs them

@pytest.fixture(scope="module")
def built(tables, tmp_path_factory) -> dict[str, dict]:
    """Each specification sized in its own folder, the two at once, then built there."""
    folder = tmp_path_factory.mktemp("any_spec")
    sizing = {name: ondel(["size", str(path), "--tables", str(tables), "--out", name], folder)
              for name, path in SPECS.items()}
    found = {}
    for name, process in sizing.items():
        said = finished(process, f"ondel size {SPECS[name].name}")
        finished(ondel(["build", name, "--out", name], folder), f"ondel build {name}")
        found[name] = {"folder": folder / name, "spec": spec.load(SPECS[name]), "said": said}
    return found


def predicted(specification: spec.Spec, folder: Path, tables: Path) -> dict[str, float]:
    """The sizer's loop at tt, 27 C and the nominal supply, without the wiring that the schematic lacks."""
    point = loop.Point("tt", "tt", "typical", specification.temperatures[1], specification.vdd_nominal)
    at = Tables(tables, point.process, point.passives, point.temp)
    design = written.load_design(folder / "sizing.toml")
    return loop.predict(design, specification, at, point, card=False, headroom=False, wiring=0.0).figures


def measured(specification: spec.Spec, folder: Path) -> dict[str, float]:
    return feedback.measure([folder / f"{specification.block}.spice"], specification.block, folder / "loop",
                            feedback=specification.feedback, cload=specification.cload,
                            vdd=specification.vdd_nominal, temp=specification.temperatures[1])


@pytest.mark.parametrize("name, block, cell_spice", [("second", "probe_buffer", "probe_buffer.spice"),
                                                     ("half", "gain_two_amp", "gain_two_amp.spice")])
def test_sizing_and_cell_carry_the_block_and_topology(built, name, block, cell_spice):
    folder = built[name]["folder"]
    data = tomllib.loads((folder / "sizing.toml").read_text())
    assert (data["block"], data["topology"]) == (block, "miller")
    lines = (folder / cell_spice).read_text().splitlines()
    assert f".subckt {block} inp inn out vdd vss" in lines
    assert (folder / f"{block}.gds").is_file() and (folder / f"{block}.lef").is_file()
    said = built[name]["said"].splitlines()
    assert said[0].startswith("size: Eq. 11's bracket ") and said[1].startswith("size: lengths ")


def test_second_spec_loop_agrees_with_the_prediction(built, tables):
    found = built["second"]
    specification = found["spec"]
    assert (specification.cload, specification.feedback) == (2e-12, 1.0)
    expected = predicted(specification, found["folder"], tables)
    simulated = measured(specification, found["folder"])
    print(f"probe_buffer at 2 pF: predicted {expected['ugf_mhz']:.3f} MHz and {expected['phase_margin_deg']:.2f} deg, "
          f"bench {simulated['ugf_mhz']:.3f} MHz and {simulated['phase_margin_deg']:.2f} deg")
    assert agrees(expected["ugf_mhz"], expected["phase_margin_deg"], simulated), (expected, simulated)


def test_half_feedback_loop_agrees_with_the_prediction(built, tables):
    found = built["half"]
    specification = found["spec"]
    assert specification.feedback == 0.5
    expected = predicted(specification, found["folder"], tables)
    simulated = measured(specification, found["folder"])
    print(f"gain_two_amp at f = 0.5: predicted {expected['ugf_mhz']:.3f} MHz and {expected['phase_margin_deg']:.2f} deg, "
          f"bench {simulated['ugf_mhz']:.3f} MHz and {simulated['phase_margin_deg']:.2f} deg")
    assert agrees(expected["ugf_mhz"], expected["phase_margin_deg"], simulated), (expected, simulated)

    # The loop crosses near f*GBW, not near the GBW that the search settled on
    gbw = tomllib.loads((found["folder"] / "sizing.toml").read_text())["search"]["gbw_mhz"]
    assert abs(expected["ugf_mhz"] / (0.5 * gbw) - 1) < 0.1


# Topology named by the specification

def test_spec_without_a_topology_is_refused(tmp_path):
    path = written_with(tmp_path, 'topology = "miller"\n', "")
    with pytest.raises(SpecError, match=r"spec\.toml: key topology is missing \(known topologies: miller, classab\)$"):
        spec.load(path)


@pytest.mark.parametrize("value, shown", [('"nokit"', "'nokit'"), ('"Miller"', "'Miller'"), ("1", "1")])
def test_spec_with_an_unknown_topology_is_refused(tmp_path, value, shown):
    path = written_with(tmp_path, 'topology = "miller"', f"topology = {value}")
    with pytest.raises(SpecError, match=rf"spec\.toml: topology = {shown} is not a known topology \(known topologies: miller, classab\)$"):
        spec.load(path)


def test_spec_carries_its_topology():
    assert spec.load(SPEC).topology == "miller"
    assert spec.load(SPECS["second"]).block == "probe_buffer"


def test_build_refuses_a_sizing_without_a_topology(tmp_path, capsys):
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING.read_text().replace('topology = "miller"\n', ""))
    assert cli.main(["build", str(path), "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err == f"ondel build: {path}: names no topology (known topologies: miller, classab)\n"
    assert not (tmp_path / "out").exists()


# Eq. 11's bracket, before any length is tried

def test_gbw_past_the_bracket_is_refused_before_any_length(tables, tmp_path, capsys):
    closes = size.best_bracket(spec.load(SPEC), tables, LENGTHS).closes_hz
    gbw_mhz = round(closes * 1.01 * 1e-6, 1)
    path = written_with(tmp_path, "gbw_mhz = 15 ", f"gbw_mhz = {gbw_mhz} ")
    assert cli.main(["size", str(path), "--tables", str(tables), "--out", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    bracket = 1 - gbw_mhz * 1e6 / closes
    assert captured.err.startswith("ondel size: phase_margin: Eq. 11's bracket 1 - f*tan(PM)*GBW*C_1/g_m2 is at best "
                                   f"{bracket:.4g} at GBW = {gbw_mhz:.4g} MHz")
    assert f"closes at GBW = {closes * 1e-6:.4g} MHz" in captured.err
    assert "size: lengths" not in captured.out
    assert not (tmp_path / "out").exists()


def test_gbw_just_inside_the_bracket_passes_the_check(tables, tmp_path):
    closes = size.best_bracket(spec.load(SPEC), tables, LENGTHS).closes_hz
    path = written_with(tmp_path, "gbw_mhz = 15 ", f"gbw_mhz = {round(closes * 0.99 * 1e-6, 1)} ")
    said = []
    found = size.check_bracket(spec.load(path), tables, LENGTHS, said.append)
    assert 0 < found.value < 0.02
    assert len(said) == 1 and said[0].startswith("size: Eq. 11's bracket ")


def test_bracket_closes_at_twice_the_gbw_at_half_feedback(tables, tmp_path):
    unity = size.best_bracket(spec.load(SPEC), tables, LENGTHS)
    half = size.best_bracket(spec.load(written_with(tmp_path, "feedback = 1.0", "feedback = 0.5")), tables, LENGTHS)
    assert half.closes_hz == pytest.approx(2 * unity.closes_hz, rel=1e-12)
    assert 1 - half.value == pytest.approx((1 - unity.value) / 2, rel=1e-12)


@pytest.mark.parametrize("lengths", [(0.5, 4.0), (4.0, 0.5)])
def test_bracket_takes_the_fastest_length_in_either_order(tables, lengths):
    found = size.best_bracket(spec.load(SPEC), tables, lengths)
    slower = size.best_bracket(spec.load(SPEC), tables, (4.0,))
    assert found.length == 0.5
    assert found.closes_hz > 10 * slower.closes_hz


def test_bracket_over_no_length_is_refused(tables):
    with pytest.raises(SizeError, match="no lengths"):
        size.best_bracket(spec.load(SPEC), tables, ())


def test_bracket_without_tables_is_refused(tmp_path):
    with pytest.raises(SizeError, match="run ondel characterise"):
        size.size(spec.load(SPEC), tmp_path, report=lambda line: None)


def test_every_infeasible_corner_is_named(tables, monkeypatch):
    sized = size.corner_row

    def refusing(specification, stages, point):
        if point.process == "ss":
            raise method.Infeasible(f"slew: made up at {point.name}")
        return sized(specification, stages, point)

    monkeypatch.setattr(size, "corner_row", refusing)
    buffer = spec.load(SPEC)
    with pytest.raises(SizeError) as caught:
        size.size(dataclasses.replace(buffer, corners=("tt", "ss")), tables, report=lambda line: None)
    said = str(caught.value)
    assert said.startswith("3 of 6 points are infeasible: ")
    for name in ("ss_m40", "ss_27", "ss_125"):
        assert f"{name}: slew: made up at {name}" in said


# The loop model's feedback factor

@pytest.fixture(scope="module")
def nominal(tables):
    point = loop.Point("tt", "tt", "typical", 27.0, 1.8)
    at = Tables(tables, point.process, point.passives, point.temp)
    return loop.operating_point(written.load_design(SIZING), spec.load(SPEC), at, point, card=False)


def test_unity_feedback_gives_the_committed_predictions(tables):
    buffer = spec.load(SPEC)
    design = written.load_design(SIZING)
    stored = tomllib.loads(SIZING.read_text())["point"]
    assert len(stored) == 84
    for row in stored:
        process, passives = buffer.signoff_corners[row["corner"]]
        point = loop.Point(row["corner"], process, passives, row["temp_c"], row["vdd_v"])
        found = loop.predict(design, buffer, Tables(tables, process, passives, point.temp), point,
                             card=row["resistor"] == "card")
        for figure, value in found.figures.items():
            assert size._toml_value(value) == size._toml_value(row[figure]), (point.name, figure)


def test_unity_feedback_is_the_default(nominal):
    ops, levels = nominal
    default = loop.loop_gain(loop.FREQUENCIES, ops, levels["cc"], levels["rz"], 5e-12, 20e-15)
    unity = loop.loop_gain(loop.FREQUENCIES, ops, levels["cc"], levels["rz"], 5e-12, 20e-15, 1.0)
    assert np.array_equal(default, unity)


def test_half_feedback_lowers_the_dc_loop_gain_by_6_db(nominal):
    ops, levels = nominal
    gains = {f: loop.loop_figures(loop.FREQUENCIES, loop.loop_gain(loop.FREQUENCIES, ops, levels["cc"], levels["rz"],
                                                                   5e-12, 20e-15, f))
             for f in (1.0, 0.5)}
    assert gains[1.0]["dc_gain_db"] - gains[0.5]["dc_gain_db"] == pytest.approx(6.02, abs=0.05)
    assert gains[0.5]["phase_margin_deg"] > gains[1.0]["phase_margin_deg"]


@pytest.mark.parametrize("value", [0.0, -0.5, 1.0001, math.nan])
def test_feedback_outside_its_range_is_refused_by_the_model(nominal, value):
    ops, levels = nominal
    with pytest.raises(ValueError, match="feedback"):
        loop.loop_gain(loop.FREQUENCIES, ops, levels["cc"], levels["rz"], 5e-12, 20e-15, value)


# The feedback bench on stand-ins of known loop gain

def one_pole(f: float):
    return lambda frequency: f * ONE_POLE_GAIN / (1 + 1j * np.asarray(frequency) / ONE_POLE_HZ)


def divided(f: float, cload: float, reflected: bool = True):
    """The loop of tests/cases/loop_two_pole.spice through the divider, with inn's load seen from out as f**2*y_in."""
    def gain(frequency):
        y_out, y_forward, _, y_in = admittances(frequency, cload)
        return f * y_forward / (y_out + (f * f * y_in if reflected else 0))
    return gain


def close(found: dict[str, float], expected: dict[str, float], tolerance: float) -> bool:
    return all(abs(found[name] / expected[name] - 1) <= tolerance for name in expected)


@pytest.mark.parametrize("f", [0.5, 1.0])
def test_bench_matches_a_one_pole_stand_in(tmp_path, f):
    found = feedback.measure([CASES / "feedback_one_pole.spice"], "one_pole", tmp_path, feedback=f, cload=1e-15)
    crossover = ONE_POLE_HZ * math.sqrt((f * ONE_POLE_GAIN) ** 2 - 1)
    expected = {
        "dc_gain_db": 20 * math.log10(f * ONE_POLE_GAIN),
        "ugf_mhz": crossover / 1e6,
        "phase_margin_deg": 180 - math.degrees(math.atan(crossover / ONE_POLE_HZ)),
        "supply_current_ua": ONE_POLE_SUPPLY_UA,
    }
    assert close(found, expected, STAND_IN_TOLERANCE), (found, expected)


def test_bench_reflects_the_input_load_through_the_divider(tmp_path):
    found = feedback.measure([CASES / "loop_two_pole.spice"], "sensor_buffer", tmp_path, feedback=0.5, cload=5e-12)
    expected = figures(divided(0.5, 5e-12))
    assert close(found, expected, STAND_IN_TOLERANCE), (found, expected)
    assert not close(figures(divided(0.5, 5e-12, reflected=False)), expected, STAND_IN_TOLERANCE)


@pytest.mark.parametrize("cload", [5e-12, 1e-12])
def test_unity_feedback_bench_reads_what_the_loop_bench_reads(tmp_path, cload):
    assert NETLIST.is_file(), f"no netlist {NETLIST}: build sensor_buffer first"
    found = feedback.measure([NETLIST], "sensor_buffer", tmp_path / "feedback", feedback=1.0, cload=cload)
    text = bench.render(LOOP_DECK, [NETLIST], params={"cload": f"{cload:.10g}"})
    unity = bench.run(text, tmp_path / "loop", "loop")
    assert close(found, unity, UNITY_TOLERANCE), (found, unity)


@pytest.mark.parametrize("deck, says", [("feedback_silent.spice", "printed no figures"),
                                        ("feedback_garbled.spice", "printed no ugf_mhz")])
def test_deck_that_prints_nothing_or_a_garbled_line_fails(tmp_path, deck, says):
    with pytest.raises(FeedbackError, match=says):
        feedback.measure([CASES / "feedback_one_pole.spice"], "one_pole", tmp_path, feedback=0.5, cload=1e-12,
                         deck=CASES / deck)


def test_block_missing_from_the_netlist_fails(tmp_path):
    with pytest.raises(FeedbackError, match="unknown subckt"):
        feedback.measure([CASES / "feedback_one_pole.spice"], "probe_buffer", tmp_path, feedback=0.5, cload=1e-12)


def test_missing_netlist_and_deck_fail(tmp_path):
    with pytest.raises(FeedbackError, match="no netlist"):
        feedback.measure([tmp_path / "absent.spice"], "one_pole", tmp_path, feedback=0.5, cload=1e-12)
    with pytest.raises(FeedbackError, match="no deck"):
        feedback.measure([CASES / "feedback_one_pole.spice"], "one_pole", tmp_path, feedback=0.5, cload=1e-12,
                         deck=tmp_path / "absent.spice")


@pytest.mark.parametrize("changes, says", [
    ({"feedback": 0.0}, "feedback = 0.0 must be"),
    ({"feedback": 1.0001}, "feedback = 1.0001 must be"),
    ({"feedback": math.nan}, "feedback = nan must be"),
    ({"feedback": True}, "feedback = True must be"),
    ({"cload": 0.0}, "cload = 0.0 F must be"),
    ({"cload": math.inf}, "cload = inf F must be"),
    ({"block": "probe buffer"}, "block 'probe buffer' is not a SPICE identifier"),
])
def test_bad_arguments_are_refused(tmp_path, changes, says):
    arguments = {"block": "one_pole", "feedback": 0.5, "cload": 1e-12, **changes}
    block = arguments.pop("block")
    with pytest.raises(FeedbackError, match=says):
        feedback.measure([CASES / "feedback_one_pole.spice"], block, tmp_path, **arguments)
    assert not (tmp_path / "loop.spice").exists()


@pytest.mark.parametrize("lines", [0, 2])
def test_deck_without_exactly_one_block_line_is_refused(lines):
    text = feedback.DECK.read_text()
    line = "Xdut inp inn out vdd vss sensor_buffer"
    assert text.count(line) == 1
    with pytest.raises(FeedbackError, match=f"the deck has {lines} lines"):
        feedback.named(text.replace(line, "\n".join([line] * lines)), "probe_buffer")


def test_deck_takes_the_block_name():
    text = feedback.named(feedback.DECK.read_text(), "probe_buffer")
    assert "Xdut inp inn out vdd vss probe_buffer" in text.splitlines()
    assert "sensor_buffer" not in text


@pytest.mark.parametrize("found, says", [
    ({"dc_gain_db": 53.98, "ugf_mhz": 0.5, "phase_margin_deg": 90.1}, "printed no supply_current_ua"),
    ({"dc_gain_db": 53.98, "ugf_mhz": 0.0, "phase_margin_deg": 90.1, "supply_current_ua": 10.0}, "ugf_mhz = 0 is not positive"),
    ({"dc_gain_db": math.nan, "ugf_mhz": 0.5, "phase_margin_deg": 90.1, "supply_current_ua": 10.0}, "dc_gain_db = nan is not a number"),
])
def test_missing_or_garbled_figure_fails(found, says):
    with pytest.raises(FeedbackError, match=says):
        feedback.read(found, "stand-in")


# The order of work on a specification of its own

def test_second_spec_is_sized_with_its_stretch_rows_missed_and_printed(built):
    found = built["second"]
    table = tomllib.loads((found["folder"] / "sizing.toml").read_text())
    assert "slew" in table["missed"]
    assert not set(table["missed"]) - {"slew", "light_load_margin"}
    assert "slew" in found["said"] and "MISSED" in found["said"]


def test_second_spec_writes_its_least_sizing_and_its_acceptance(built):
    found = built["second"]
    table = tomllib.loads((found["folder"] / "sizing.toml").read_text())
    assert table["least"]["supply_worst_ua"] <= table["shipped"]["supply_worst_ua"]
    corners = {row["corner"] for row in table["acceptance"]}
    assert corners == {"ss_hh", "ff_ll"}
    assert all(row["met"] for row in table["acceptance"] if row["attempt"] == max(r["attempt"] for r in table["acceptance"]))
