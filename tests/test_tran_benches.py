import math
import re
from pathlib import Path

import pytest

from ondel import bench
from ondel.bench import BenchError

ROOT = Path(__file__).parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases"

# Step bench: 0.5 V about half the supply, settled to 1% of it
STEP = 0.5
BAND = 0.01 * STEP

# Start-up bench: 10 us ramp to 1.8 V, input at half the supply
RAMP_US = 10.0
FINAL = 0.9


def simulate(deck: str, case: str, folder: Path, **conditions) -> dict[str, float]:
    return bench.run(bench.render(BENCHES / deck, [CASES / case], **conditions), folder)


def clipped_edge(current: float, gm: float, cap: float) -> tuple[float, float]:
    """Slew (V/us) and settling time (ns) of a transconductor clipped at current into cap, for one edge."""
    slew = current / cap
    tau = cap / gm
    knee = current / gm
    settle = (STEP - knee) / slew + tau * math.log(knee / BAND)
    return slew / 1e6, settle * 1e9


def single_pole(tau: float, start: float, final: float, level: float) -> float:
    """Time for a single pole to go from start to level on its way to final."""
    return tau * math.log((start - final) / (level - final))


# Step response
@pytest.mark.parametrize("case, slow, fast", [
    ("standin_slow_rise.spice", 2.5e-6, 5e-6),
    ("standin_slow_fall.spice", 2.5e-6, 5e-6),
], ids=["slow_rise", "slow_fall"])
def test_step_reports_the_slower_edge(case, slow, fast, tmp_path):
    figures = simulate("step.spice", case, tmp_path)

    # Both edges slew over 10% to 90%, since I/gm is 10 or 20 mV
    slow_slew, slow_settle = clipped_edge(slow, 250e-6, 1e-12)
    fast_slew, fast_settle = clipped_edge(fast, 250e-6, 1e-12)
    assert (slow_slew, fast_slew) == pytest.approx((2.5, 5.0))
    assert figures["slew_v_per_us"] == pytest.approx(slow_slew, rel=0.01)
    assert figures["settle_ns"] == pytest.approx(slow_settle, rel=0.01)
    assert slow_settle > 1.9 * fast_settle
    assert figures["settled_error_mv"] == pytest.approx(0, abs=0.01)


def test_step_of_a_single_pole_with_offset(tmp_path):
    figures = simulate("step.spice", "standin_offset_4mv.spice", tmp_path)
    tau, offset = 20e-9, 4e-3

    # Rising from offset to STEP + offset, falling back; the falling edge ends 1 mV inside the band
    rise = [single_pole(tau, offset, STEP + offset, level) for level in (0.1 * STEP, 0.9 * STEP)]
    fall = [single_pole(tau, STEP + offset, offset, level) for level in (0.9 * STEP, 0.1 * STEP)]
    rise_settle = single_pole(tau, offset, STEP + offset, STEP - BAND)
    fall_settle = single_pole(tau, STEP + offset, offset, BAND)
    slews = [0.8 * STEP / (edge[1] - edge[0]) / 1e6 for edge in (rise, fall)]
    assert slews[1] < 0.95 * slews[0] and fall_settle > 1.5 * rise_settle

    assert figures["slew_v_per_us"] == pytest.approx(slews[1], rel=0.01)
    assert figures["settle_ns"] == pytest.approx(fall_settle * 1e9, rel=0.01)
    assert figures["settled_error_mv"] == pytest.approx(4.0, abs=0.05)


def test_step_just_past_the_band_gives_no_slew(tmp_path):
    figures = simulate("step.spice", "standin_offset_6mv.spice", tmp_path)
    assert "slew_v_per_us" not in figures and "settle_ns" not in figures
    assert figures["settled_error_mv"] == pytest.approx(6.0, abs=0.05)


# The clipped outputs still cross 10% and 90% of the step on their clipped edge
@pytest.mark.parametrize("case, error_mv", [
    ("standin_clipped_top.spice", 1000 * (0.25 - 0.22 - 0.001)),
    ("standin_clipped_bottom.spice", 1000 * (0.25 - 0.23 + 0.001)),
    ("standin_stuck.spice", 1000 * (0.25 + 0.1)),
], ids=["clipped_top", "clipped_bottom", "stuck"])
def test_step_that_does_not_follow_gives_no_slew(case, error_mv, tmp_path):
    figures = simulate("step.spice", case, tmp_path)
    assert "slew_v_per_us" not in figures and "settle_ns" not in figures
    assert figures["settled_error_mv"] == pytest.approx(error_mv, abs=0.05)


# Offset
def test_offset_has_the_stand_in_sign(tmp_path):
    figures = simulate("offset.spice", "standin_offset_4mv.spice", tmp_path)
    assert figures["offset_mv"] == pytest.approx(4.0, abs=0.01)


# Start-up
def test_startup_from_a_known_wake_time(tmp_path):
    figures = simulate("startup.spice", "standin_wakes.spice", tmp_path)
    expected = (13.0 - RAMP_US) + 0.2 * math.log(FINAL / (0.01 * FINAL))
    assert figures["settle_us"] == pytest.approx(expected, rel=0.005)
    assert figures["supply_current_ua"] == pytest.approx(1.8 / 180e3 * 1e6, rel=0.001)
    assert figures["final_error_mv"] < 0.01


def test_startup_just_past_the_limit(tmp_path):
    figures = simulate("startup.spice", "standin_wakes_late.spice", tmp_path)
    expected = (30.0 - RAMP_US) + 0.2 * math.log(FINAL / (0.01 * FINAL))
    assert figures["settle_us"] == pytest.approx(expected, rel=0.005)
    assert figures["settle_us"] > 20


def test_startup_that_tracks_the_ramp_is_zero(tmp_path):
    # 20 ns behind a 0.09 V/us ramp is 1.8 mV, inside the 9 mV band when the ramp ends
    figures = simulate("startup.spice", "standin_tracks.spice", tmp_path)
    assert figures["settle_us"] == 0
    assert figures["final_error_mv"] < 0.1


def test_startup_short_of_the_input_gives_no_figure(tmp_path):
    figures = simulate("startup.spice", "standin_wakes_short.spice", tmp_path)
    assert "settle_us" not in figures
    assert figures["final_error_mv"] == pytest.approx(10.0, abs=0.05)


def test_startup_without_start_up_branch_stays_off(tmp_path):
    figures = simulate("startup.spice", "sensor_buffer_no_startup.spice", tmp_path)
    assert "settle_us" not in figures
    assert figures["supply_current_ua"] < 0.1
    assert figures["final_error_mv"] > 100


# Missing and garbled decks
def test_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="no deck"):
        bench.render(tmp_path / "step.spice", [CASES / "standin_slow_rise.spice"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no netlist"):
        bench.render(BENCHES / "step.spice", [tmp_path / "sensor_buffer.spice"])


@pytest.mark.parametrize("deck", ["startup.spice", "step.spice"])
def test_deck_cut_short_fails(deck, tmp_path):
    lines = (BENCHES / deck).read_text().splitlines()
    cut = tmp_path / deck
    cut.write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(BenchError):
        bench.run(bench.render(cut, [CASES / "standin_wakes.spice"]), tmp_path / "run")


def test_deck_with_a_misspelt_cell_fails(tmp_path):
    garbled = tmp_path / "step.spice"
    garbled.write_text((BENCHES / "step.spice").read_text().replace(" sensor_buffer\n", " sensor_bufer\n"))
    with pytest.raises(BenchError, match="unknown subckt"):
        bench.run(bench.render(garbled, [CASES / "standin_slow_rise.spice"]), tmp_path / "run")


# Decks leave corner, temperature and models to whoever runs them
@pytest.mark.parametrize("deck", ["startup.spice", "offset.spice", "step.spice"])
def test_deck_holds_no_corner_and_bounds_its_time_step(deck):
    text = (BENCHES / deck).read_text()
    assert not re.search(r"(?im)^\s*\.(lib|inc\w*|temp|opt\w*)\b", text)
    assert not re.search(r"(?i)\btemp\s*=|sky130\.lib|/opt/pdk|\$PDK_ROOT", text)
    assert re.search(r"(?m)^set num_threads=1$", text)
    for line in re.findall(r"(?im)^\s*\.?tran\b.*$", text):
        assert len(line.split()) == 5, f"{deck}: {line!r} has no maximum time step"
