import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from ondel import bench, probe
from ondel.bench import BenchError
from ondel.probe import ProbeError

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
LOOP = ROOT / "benches" / "loop.spice"
LOOP_OPEN = ROOT / "benches" / "loop_open.spice"
NETLIST = ROOT / "build" / "sensor_buffer" / "sensor_buffer.spice"

# Elements of the stand-ins in tests/cases/loop_two_pole.spice and loop_reverse.spice
FIRST_GM, FIRST_R, FIRST_C = 100e-6, 10e6, 100e-12
SECOND_GM, SECOND_R, SECOND_C = 0.1, 1e3, 0.5e-12
INPUT_R, INPUT_C = 10e3, 1e-12
REVERSE_GM = 100e-6

# Elements of tests/cases/loop_peaking.spice
PEAK_FIRST_R, PEAK_FIRST_C = 1e6, 160e-12
PEAK_GYRATOR, PEAK_C, PEAK_R = 188.5e-6, 1e-12, 26.5e3
PEAK_SECOND_GM, PEAK_SECOND_R = 1.0, 100.0
SUPPLY_UA = 25.0

LOADS = {"5p": 5e-12, "1p": 1e-12}
GAIN_TOLERANCE_DB = 0.1
UGF_TOLERANCE = 0.01
PHASE_TOLERANCE_DEG = 0.5


def admittances(frequency, cload: float, reverse: float = 0.0):
    """The stand-in as a two-port between out and inn: (y_out, y_forward, y_reverse, y_in).

    y_forward is the current into out's side per volt on inn, y_reverse the current into inn's side
    per volt on out.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    first = 1 / FIRST_R + s * FIRST_C
    y_out = 1 / SECOND_R + s * (SECOND_C + cload)
    y_forward = FIRST_GM * SECOND_GM / first
    y_in = 1 / INPUT_R + s * INPUT_C
    return y_out, y_forward, reverse + 0 * s, y_in


def tian(frequency, cload: float, reverse: float = 0.0):
    """Tian's loop gain of the two-port. Without reverse transmission it is Bode's return ratio."""
    y_out, y_forward, y_reverse, y_in = admittances(frequency, cload, reverse)
    return (y_forward + y_reverse) / (y_out + y_in)


def middlebrook(frequency, cload: float, reverse: float = 0.0):
    """Middlebrook's combination of the separate voltage and current loop gains, for contrast."""
    y_out, y_forward, y_reverse, y_in = admittances(frequency, cload, reverse)
    return (y_forward - y_reverse) / (y_out + 2 * y_reverse + y_in)


def open_loop(frequency, cload: float):
    """-V(out)/V(inn) with inn driven, as loop_open.spice measures it: out is not loaded by inn."""
    y_out, y_forward, _, _ = admittances(frequency, cload)
    return y_forward / y_out


def voltage_only(frequency, cload: float, reverse: float = 0.0):
    """The loop gain that voltage injection alone reports, for contrast."""
    y_out, y_forward, y_reverse, y_in = admittances(frequency, cload, reverse)
    return (y_forward + y_in) / (y_out + y_reverse)


def peaking(frequency, cload: float):
    """Loop gain of tests/cases/loop_peaking.spice: a dominant pole, a resonance and the output pole."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    first = FIRST_GM / (1 / PEAK_FIRST_R + s * PEAK_FIRST_C)
    ring = PEAK_GYRATOR**2 / (s**2 * PEAK_C**2 + s * PEAK_C / PEAK_R + PEAK_GYRATOR**2)
    second = PEAK_SECOND_GM / (1 / PEAK_SECOND_R + s * (SECOND_C + cload))
    return first * ring * second


def crossings(loop) -> list[float]:
    """Every frequency where |T| falls through 1, between 1 Hz and 10 GHz."""
    exponents = np.linspace(0, 10, 20001)
    excess = np.abs(loop(10.0**exponents)) - 1
    falls = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    return [10.0 ** brentq(lambda exponent: abs(loop(10.0**exponent)) - 1, exponents[i], exponents[i + 1], xtol=1e-12)
            for i in falls]


def figures(loop, crossing: int = -1) -> dict[str, float]:
    """DC gain at 1 Hz, one 0 dB crossing (the last unless told) and the phase margin there, with the
    phase unwrapped from 1 Hz."""
    frequency = crossings(loop)[crossing]
    sweep = np.logspace(0, math.log10(frequency), 4000)
    phase = np.unwrap(np.angle(loop(sweep)))
    return {
        "dc_gain_db": 20 * math.log10(abs(loop(1.0))),
        "ugf_mhz": frequency / 1e6,
        "phase_margin_deg": 180 + math.degrees(phase[-1]),
    }


def at(loop, cload: float, reverse: float | None = None):
    if reverse is None:
        return lambda frequency: loop(frequency, cload)
    return lambda frequency: loop(frequency, cload, reverse)


def run_loop(netlist: Path, folder: Path, cload: str = "5p") -> dict[str, float]:
    return bench.run(bench.render(LOOP, [netlist], params={"cload": cload}), folder, "loop")


def assert_close(found: dict[str, float], expected: dict[str, float]):
    assert abs(found["dc_gain_db"] - expected["dc_gain_db"]) <= GAIN_TOLERANCE_DB, (found, expected)
    assert abs(found["ugf_mhz"] / expected["ugf_mhz"] - 1) <= UGF_TOLERANCE, (found, expected)
    assert abs(found["phase_margin_deg"] - expected["phase_margin_deg"]) <= PHASE_TOLERANCE_DEG, (found, expected)


def apart(one: dict[str, float], other: dict[str, float]) -> bool:
    return (abs(one["dc_gain_db"] - other["dc_gain_db"]) > GAIN_TOLERANCE_DB
            or abs(one["ugf_mhz"] / other["ugf_mhz"] - 1) > UGF_TOLERANCE
            or abs(one["phase_margin_deg"] - other["phase_margin_deg"]) > PHASE_TOLERANCE_DEG)


# Hand calculation

@pytest.mark.parametrize("cload", sorted(LOADS))
def test_probe_matches_the_two_pole_stand_in(tmp_path, cload):
    found = run_loop(CASES / "loop_two_pole.spice", tmp_path, cload)
    assert set(found) == {"dc_gain_db", "ugf_mhz", "phase_margin_deg", "supply_current_ua"}
    assert_close(found, figures(at(tian, LOADS[cload])))
    assert abs(found["supply_current_ua"] - SUPPLY_UA) <= 1e-3 * SUPPLY_UA


def test_probe_matches_tian_with_reverse_transmission(tmp_path):
    found = run_loop(CASES / "loop_reverse.spice", tmp_path)
    assert_close(found, figures(at(tian, LOADS["5p"], REVERSE_GM)))


def test_open_loop_deck_matches_the_two_pole_stand_in(tmp_path):
    text = bench.render(LOOP_OPEN, [CASES / "loop_two_pole.spice"], params={"cload": "5p"})
    found = bench.run(text, tmp_path, "open")
    expected = figures(at(open_loop, LOADS["5p"]))
    assert set(found) == {"dc_gain_db", "ugf_mhz", "phase_margin_deg"}
    assert_close(found, expected)
    megahertz, gain_db = probe.read_curve(tmp_path / probe.CURVE)
    assert probe.gain_at(megahertz, gain_db, expected["ugf_mhz"]) == pytest.approx(0.0, abs=GAIN_TOLERANCE_DB)


def test_stand_ins_tell_the_formulas_apart():
    cload = LOADS["5p"]
    assert apart(figures(at(tian, cload)), figures(at(voltage_only, cload)))
    assert apart(figures(at(tian, cload, REVERSE_GM)), figures(at(middlebrook, cload, REVERSE_GM)))


def test_tolerances_catch_a_doubled_gain_and_a_flipped_phase():
    expected = figures(at(tian, LOADS["5p"]))
    doubled = {**expected, "dc_gain_db": expected["dc_gain_db"] + 20 * math.log10(2)}
    flipped = {**expected, "phase_margin_deg": expected["phase_margin_deg"] - 180}
    assert apart(doubled, expected) and apart(flipped, expected)


def test_probe_judges_the_last_fall_through_0_db(tmp_path):
    loop = at(peaking, LOADS["5p"])
    assert len(crossings(loop)) == 2
    found = run_loop(CASES / "loop_peaking.spice", tmp_path)
    assert_close(found, figures(loop))
    assert apart(figures(loop, 0), figures(loop))


def test_loop_that_never_reaches_0_db_prints_no_crossover(tmp_path):
    with pytest.raises(BenchError, match="ugf_mhz"):
        run_loop(CASES / "loop_low_gain.spice", tmp_path)
    printed = bench.figures((tmp_path / "loop.log").read_text())
    assert printed["dc_gain_db"] < 0
    assert "ugf_mhz" not in printed and "phase_margin_deg" not in printed


def test_positive_feedback_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="not positive"):
        run_loop(CASES / "loop_positive.spice", tmp_path)
    printed = bench.figures((tmp_path / "loop.log").read_text())
    assert "phase_margin_deg" not in printed


# Deck, netlist and load

def test_load_has_no_default_of_its_own():
    for deck in (LOOP, LOOP_OPEN):
        assert not re.search(r"(?im)^\s*\.param\b.*\bcload\b", deck.read_text()), deck
        with pytest.raises(BenchError, match="cload"):
            bench.render(deck, [CASES / "loop_two_pole.spice"])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="no deck"):
        bench.render(tmp_path / "loop.spice", [CASES / "loop_two_pole.spice"], params={"cload": "5p"})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no netlist"):
        run_loop(tmp_path / "sensor_buffer.spice", tmp_path)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        run_loop(CASES / "loop_garbled.spice", tmp_path)


def test_deck_cut_before_its_control_block_fails(tmp_path):
    text = LOOP.read_text()
    deck = tmp_path / "loop.spice"
    deck.write_text(text[:text.index(".control")] + ".end\n")
    with pytest.raises(BenchError):
        bench.run(bench.render(deck, [CASES / "loop_two_pole.spice"], params={"cload": "5p"}), tmp_path / "run")


def test_deck_with_a_garbled_measure_fails(tmp_path):
    deck = tmp_path / "loop.spice"
    deck.write_text(LOOP.read_text().replace("when gain=0", "when gain="))
    with pytest.raises(BenchError):
        bench.run(bench.render(deck, [CASES / "loop_two_pole.spice"], params={"cload": "5p"}), tmp_path / "run")


# Probe against the open loop on the transistor netlist

def test_probe_agrees_with_the_open_loop(tmp_path):
    assert NETLIST.is_file(), f"no netlist {NETLIST}: build sensor_buffer first"
    result = probe.cross_check(NETLIST, tmp_path, process="tt", vdd=1.8, temp=27, cload="5p")
    assert result["agree"], result


def test_cross_check_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no netlist"):
        probe.cross_check(tmp_path / "sensor_buffer.spice", tmp_path)


# Judging two figure sets

PROBE = {"dc_gain_db": 80.0, "ugf_mhz": 12.0, "phase_margin_deg": 60.0, "supply_current_ua": 50.0}
OPEN = {"dc_gain_db": 80.0, "ugf_mhz": 12.2, "phase_margin_deg": 60.0, "gain_at_probe_ugf_db": 0.0}


@pytest.mark.parametrize("gain_db, margin_deg", [(0.999, 61.999), (-0.999, 58.001), (0.0, 60.0)])
def test_judge_accepts_figures_within_limits(gain_db, margin_deg):
    verdict = probe.judge(PROBE, {**OPEN, "gain_at_probe_ugf_db": gain_db, "phase_margin_deg": margin_deg})
    assert verdict["agree"], verdict


@pytest.mark.parametrize("gain_db, margin_deg", [
    (1.001, 60.0),
    (-1.001, 60.0),
    (0.0, 62.001),
    (0.0, 57.999),
])
def test_judge_refuses_figures_just_past_a_limit(gain_db, margin_deg):
    verdict = probe.judge(PROBE, {**OPEN, "gain_at_probe_ugf_db": gain_db, "phase_margin_deg": margin_deg})
    assert not verdict["agree"], verdict


def test_judge_refuses_a_probe_margin_above_the_open_loop_one():
    verdict = probe.judge({**PROBE, "phase_margin_deg": 62.001}, OPEN)
    assert verdict["difference"]["phase_deg"] == pytest.approx(-2.001)
    assert not verdict["agree"]


@pytest.mark.parametrize("which, name, value", [
    ("probe", "ugf_mhz", None),
    ("probe", "phase_margin_deg", math.nan),
    ("open", "gain_at_probe_ugf_db", None),
    ("open", "phase_margin_deg", "60"),
    ("open", "dc_gain_db", math.inf),
])
def test_judge_refuses_a_missing_or_garbled_figure(which, name, value):
    figures_probe, figures_open = dict(PROBE), dict(OPEN)
    chosen = figures_probe if which == "probe" else figures_open
    if value is None:
        del chosen[name]
    else:
        chosen[name] = value
    with pytest.raises(ProbeError, match=name):
        probe.judge(figures_probe, figures_open)


# Open-loop curve

def test_curve_gain_is_interpolated_on_a_log_axis():
    megahertz, gain_db = probe.read_curve(CASES / "loop_open_curve.data")
    assert probe.gain_at(megahertz, gain_db, math.sqrt(10)) == pytest.approx(10.0)
    assert probe.gain_at(megahertz, gain_db, 10.0) == pytest.approx(0.0)


@pytest.mark.parametrize("frequency_mhz", [1e-7, 100.001, math.nan])
def test_curve_refuses_a_frequency_outside_it(frequency_mhz):
    megahertz, gain_db = probe.read_curve(CASES / "loop_open_curve.data")
    with pytest.raises(ProbeError, match="outside"):
        probe.gain_at(megahertz, gain_db, frequency_mhz)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(ProbeError, match="no gain curve"):
        probe.read_curve(tmp_path / "open_loop.data")


def test_garbled_curve_fails():
    with pytest.raises(ProbeError, match=":4: not a row of numbers"):
        probe.read_curve(CASES / "loop_open_curve_garbled.data")


def test_curve_without_its_column_names_fails(tmp_path):
    curve = tmp_path / "open_loop.data"
    curve.write_text("\n".join((CASES / "loop_open_curve.data").read_text().split("\n")[1:]))
    with pytest.raises(ProbeError, match="name the columns"):
        probe.read_curve(curve)
