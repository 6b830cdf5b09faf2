import math
import shutil
import statistics
from pathlib import Path

import numpy as np
import pytest

from ondel import figures, loop
from ondel.figures import FigureError, Range
from ondel.operating import Bias, thermal_voltage

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "benches"
NETLIST = ROOT / "build" / "sensor_buffer" / "sensor_buffer.spice"
TT = figures.SIGNOFF_POINTS[0]


# Input range of stand-ins with known ends

def test_range_of_a_clipped_follower(tmp_path):
    found = figures.input_range(CASES / "standin_follower_clipped.spice", tmp_path, TT)
    assert found.low == pytest.approx(0.4073, abs=1e-6)
    assert found.high == pytest.approx(1.3223, abs=1e-6)
    assert found.mid_error_mv == pytest.approx(0.0, abs=1e-3)


def test_range_ends_at_the_first_crossing_from_mid_supply(tmp_path):
    # Below 0.2 V the error is small again, which must not carry the low end down to 0 V
    found = figures.input_range(CASES / "standin_follower_recovers.spice", tmp_path, TT)
    assert found.low == pytest.approx(0.4073, abs=1e-6)
    assert found.high == pytest.approx(1.3223, abs=1e-6)


def test_range_of_a_follower_within_10mv_everywhere_reaches_the_rails(tmp_path):
    found = figures.input_range(CASES / "standin_offset_4mv.spice", tmp_path, TT)
    assert (found.low, found.high) == (0.0, 1.8)
    assert found.mid_error_mv == pytest.approx(4.0, abs=1e-3)


def test_range_of_a_follower_12mv_off_at_mid_supply_fails(tmp_path):
    with pytest.raises(FigureError, match="no range"):
        figures.input_range(CASES / "standin_offset_12mv.spice", tmp_path, TT)


def printing_deck(folder: Path, low: float, high: float) -> Path:
    deck = folder / "printing.spice"
    deck.write_text("Prints a range as the input-range bench does\n.param supply = {vdd}\nrdummy vdd 0 1k\n"
                    f".control\nset num_threads=1\nop\nlet icmr_low_v = {low!r}\nlet icmr_high_v = {high!r}\n"
                    "let icmr_mid_error_mv = 0.1\nprint icmr_low_v icmr_high_v icmr_mid_error_mv\n.endc\n.end\n")
    return deck


@pytest.mark.parametrize("low, high", [(0.0, 1.8), (0.9, 0.9), (0.3, 1.2)])
def test_range_about_mid_supply_within_the_supply_is_taken(low, high, tmp_path):
    found = figures.input_range(CASES / "standin_offset_4mv.spice", tmp_path / "run", TT,
                                deck=printing_deck(tmp_path, low, high))
    assert (found.low, found.high) == (low, high)


@pytest.mark.parametrize("low, high", [(-0.001, 1.2), (0.901, 1.2), (0.3, 0.899), (0.3, 1.801)])
def test_range_just_past_the_supply_or_mid_supply_fails(low, high, tmp_path):
    with pytest.raises(FigureError, match="not a range about mid-supply"):
        figures.input_range(CASES / "standin_offset_4mv.spice", tmp_path / "run", TT,
                            deck=printing_deck(tmp_path, low, high))


# Decks that print nothing, print a garbled line or stop in ngspice

def run_range(deck, folder):
    return figures.input_range(CASES / "standin_follower_clipped.spice", folder, TT, deck=deck)


def run_open(deck, folder):
    return figures.sample_offsets(CASES / "standin_offset_4mv.spice", folder, 1, open_deck=deck)


def run_closed(deck, folder):
    return figures.sample_offsets(CASES / "standin_offset_4mv.spice", folder, 1, closed_deck=deck)


DECKS = {
    "input_range": (run_range, "icmr_low_v"),
    "offset_open": (run_open, "offset_open_mv"),
    "offset": (run_closed, "offset_mv"),
}


@pytest.mark.parametrize("name", list(DECKS))
def test_deck_cut_before_its_figures_fails(name, tmp_path):
    lines = (BENCHES / f"{name}.spice").read_text().splitlines()
    cut = tmp_path / f"{name}.spice"
    cut.write_text("\n".join(lines[:lines.index(".control") + 2]) + "\nop\n.endc\n.end\n")
    with pytest.raises(FigureError, match="printed no"):
        DECKS[name][0](cut, tmp_path / "run")


@pytest.mark.parametrize("name", list(DECKS))
def test_deck_with_a_garbled_figure_fails(name, tmp_path):
    deck = tmp_path / f"{name}.spice"
    text = (BENCHES / f"{name}.spice").read_text()
    deck.write_text(text.replace(".endc", f'echo "{DECKS[name][1]} = 0.1o5"\n.endc'))
    with pytest.raises(FigureError, match="garbled"):
        DECKS[name][0](deck, tmp_path / "run")


@pytest.mark.parametrize("name", list(DECKS))
def test_deck_with_a_misspelt_cell_fails(name, tmp_path):
    deck = tmp_path / f"{name}.spice"
    text = (BENCHES / f"{name}.spice").read_text()
    assert " sensor_buffer\n" in text
    deck.write_text(text.replace(" sensor_buffer\n", " sensor_bufer\n"))
    with pytest.raises(FigureError, match="unknown subckt"):
        DECKS[name][0](deck, tmp_path / "run")


# The ends that hold at every point

def span(corner: str, low: float, high: float) -> Range:
    return Range(loop.Point(corner, "tt", "typical", 27.0, 1.8), low, high, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_binding_ends_of_unequal_ranges_in_either_order(order):
    ranges = [span("a", 0.10, 1.30), span("b", 0.15, 1.35)][::order]
    low, high = figures.binding_ends(ranges)
    assert (low.point.corner, low.low) == ("b", 0.15)
    assert (high.point.corner, high.high) == ("a", 1.30)


@pytest.mark.parametrize("order", [1, -1])
def test_binding_ends_of_one_range_inside_another(order):
    low, high = figures.binding_ends([span("a", 0.10, 1.30), span("c", 0.05, 1.40)][::order])
    assert low.point.corner == high.point.corner == "a"


def test_ranges_with_no_common_input_fail():
    with pytest.raises(FigureError, match="no input is within range"):
        figures.binding_ends([span("a", 0.10, 0.50), span("b", 0.50, 1.30)])


def test_no_ranges_fail():
    with pytest.raises(FigureError, match="no input ranges"):
        figures.binding_ends([])


# The ends from the operating point

def device(vgs: float, saturation: float, current: float = 5e-6) -> Bias:
    """A device whose 2*I_D/g_m is saturation."""
    return Bias(vgs=vgs, vds=0.3, current=current, gm=2 * current / saturation, gmbs=0.0, gds=1e-7,
                charges=np.zeros((3, 3)), cgso=0.0, cgdo=0.0, cdb=0.0, csb=0.0)


def test_hand_ends_of_devices_in_strong_inversion():
    hand = figures.hand_ends(device(0.5, 0.2), device(0.6, 0.15), 1.0, 27.0)
    assert hand.low == pytest.approx(0.5 + 0.15)
    assert hand.high == pytest.approx(1.0 + 0.5 - 0.2)


def test_hand_ends_take_four_thermal_voltages_in_weak_inversion():
    floor = 4 * thermal_voltage(27.0)
    hand = figures.hand_ends(device(0.5, 0.05), device(0.6, 0.06), 1.0, 27.0)
    assert (hand.tail_edge, hand.pair_edge) == pytest.approx((floor, floor))
    assert hand.low == pytest.approx(0.5 + floor)
    assert hand.high == pytest.approx(1.5 - floor)


def test_hand_ends_of_the_tt_operating_point():
    # V_GS1 = 0.8999 - 0.3704 V, M5 and M1 both below 4 U_T = 0.1035 V, V_mirror = 0.7696 V
    hand = figures.hand_from_values(CASES / "sensor_buffer_operating.values", 27.0)
    assert hand.low == pytest.approx(0.6330, abs=1e-4)
    assert hand.high == pytest.approx(1.1956, abs=1e-4)


@pytest.mark.parametrize("which, current, gm", [("M5", 0.0, 1e-4), ("M5", 5e-6, -1e-4), ("M1", math.nan, 1e-4)])
def test_hand_ends_of_a_dead_device_fail(which, current, gm):
    dead = Bias(vgs=0.5, vds=0.3, current=current, gm=gm, gmbs=0.0, gds=1e-7, charges=np.zeros((3, 3)),
                cgso=0.0, cgdo=0.0, cdb=0.0, csb=0.0)
    pair, tail = (dead, device(0.6, 0.15)) if which == "M1" else (device(0.5, 0.2), dead)
    with pytest.raises(FigureError, match=f"{which}: I_D"):
        figures.hand_ends(pair, tail, 1.0, 27.0)


def test_hand_ends_from_a_garbled_values_file_fail():
    with pytest.raises(FigureError, match=r"smallsignal_garbled.values:4"):
        figures.hand_from_values(CASES / "smallsignal_garbled.values", 27.0)


def test_hand_ends_from_no_values_file_fail(tmp_path):
    with pytest.raises(FigureError, match="no values file"):
        figures.hand_from_values(tmp_path / "operating.values", 27.0)


@pytest.mark.parametrize("gap", [0.0399, -0.0399])
def test_end_within_its_bound_agrees(gap):
    assert figures.agree_end("low end", 0.6 + gap, 0.6) == pytest.approx(gap)


@pytest.mark.parametrize("gap", [0.0401, -0.0401])
def test_end_just_past_its_bound_fails(gap):
    with pytest.raises(FigureError, match="mV apart"):
        figures.agree_end("low end", 0.6 + gap, 0.6)


def test_a_doubled_saturation_voltage_or_swapped_ends_fail():
    hand = figures.hand_ends(device(0.55, 0.05), device(0.6, 0.05), 0.5, -40.0)
    doubled = figures.hand_ends(device(0.55, 0.05), device(0.6, 2 * 4 * thermal_voltage(-40.0)), 0.5, -40.0)
    with pytest.raises(FigureError, match="mV apart"):
        figures.agree_end("low end", hand.low, doubled.low)
    with pytest.raises(FigureError, match="mV apart"):
        figures.agree_end("low end", hand.low, hand.high)


# The real buffer's range at the cold point against the hand's ends

@pytest.fixture(scope="module")
def cold(tmp_path_factory):
    assert NETLIST.is_file(), f"no netlist {NETLIST}: build sensor_buffer first"
    folder = tmp_path_factory.mktemp("cold")
    return (figures.input_range(NETLIST, folder / "bench", figures.COLD_POINT),
            figures.hand_range(NETLIST, folder / "hand", figures.COLD_POINT))


def test_cold_range_holds_the_hand_range(cold):
    # Leaving saturation only starts the gain's fall, so the error reaches 10 mV further out
    found, hand = cold
    assert found.low < hand.low < hand.high < found.high


@pytest.mark.xfail(strict=True, raises=FigureError, reason=(
    "ondel:miss:icmr_low_hand: at ss, high, -40 C, 1.62 V the bench's low end is 0.148 V and the hand's 0.651 V. "
    "The pair in weak inversion keeps its gain as the tail current falls, and the error reaches 10 mV only with "
    "the tail down to 10 pA"))
def test_cold_low_end_agrees_with_the_hand_value(cold):
    found, hand = cold
    figures.agree_end("low end at the cold point", found.low, hand.low)


@pytest.mark.xfail(strict=True, raises=FigureError, reason=(
    "ondel:miss:icmr_high_hand: at ss, high, -40 C, 1.62 V the bench's high end is 1.050 V and the hand's 0.963 V. "
    "The error reaches 10 mV only with V_DS1 down to 44 mV, where g_m1/g_ds1 is 2"))
def test_cold_high_end_agrees_with_the_hand_value(cold):
    found, hand = cold
    figures.agree_end("high end at the cold point", found.high, hand.high)


def test_input_ranges_at_every_datasheet_point(tmp_path):
    assert NETLIST.is_file(), f"no netlist {NETLIST}: build sensor_buffer first"
    ranges = figures.input_ranges(NETLIST, tmp_path)
    assert [found.point for found in ranges] == list(figures.DATASHEET_POINTS)
    assert len({figures.point_folder(point) for point in figures.DATASHEET_POINTS}) == len(ranges)
    low, high = figures.binding_ends(ranges)
    assert all(found.low <= low.low and found.high >= high.high for found in ranges)


# Mean and sigma of a sign-off run's offset samples

SIGNOFF_SIGMA = "1.6579502547438483"


def printed_samples() -> dict[int, str]:
    lines = (CASES / "offset_signoff_samples.txt").read_text().splitlines()
    return {int(line.split()[0]): line.split()[1] for line in lines if line.strip() and not line.startswith("#")}


@pytest.fixture
def run(tmp_path) -> Path:
    """A sign-off run's folder with the offset row's 30 logs and its values.csv."""
    template = (CASES / "offset_sample_run.txt").read_text()
    for number, printed in printed_samples().items():
        sample = tmp_path / "spec" / "offset" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(template.replace("offset_mv = -2.184851789e+00", f"offset_mv = {printed}"))
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "dc_gain,tt cload=5p temp=-40 vdd=1.62,75.50187541,dB,layout\n"
        f'offset_sigma,"tt, sigma of 30 samples",{SIGNOFF_SIGMA},mV,layout\n')
    return tmp_path


def log_of(run: Path, number: int) -> Path:
    return run / "spec" / "offset" / f"tt_sample_{number}" / "run.log"


def test_statistics_of_a_signoff_run(run):
    values = [float(value) for value in printed_samples().values()]
    found = figures.offset_statistics(run)
    assert len(found.samples) == 30
    assert found.mean_mv == pytest.approx(statistics.fmean(values), abs=1e-12)
    assert found.sigma_mv == pytest.approx(float(SIGNOFF_SIGMA), rel=1e-12)

    # Sign-off divides by n - 1: the population sigma is 1.7% lower
    assert statistics.pstdev(values) < 0.99 * found.sigma_mv


def test_a_missing_sample_fails(run):
    shutil.rmtree(log_of(run, 17).parent)
    with pytest.raises(FigureError, match="tt_sample_17: no such sample"):
        figures.offset_statistics(run)


def test_a_missing_log_fails(run):
    log_of(run, 3).unlink()
    with pytest.raises(FigureError, match=r"tt_sample_3/run.log: no such file"):
        figures.offset_statistics(run)


def test_a_log_without_its_figure_fails(run):
    path = log_of(run, 8)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("offset_mv")))
    with pytest.raises(FigureError, match=r"tt_sample_8/run.log: printed no offset_mv"):
        figures.offset_statistics(run)


def test_a_garbled_figure_fails(run):
    path = log_of(run, 9)
    path.write_text(path.read_text().replace("offset_mv = -2.633325451e-01", "offset_mv = -2.63332S451e-01"))
    with pytest.raises(FigureError, match="garbled"):
        figures.offset_statistics(run)


def test_a_figure_printed_twice_fails(run):
    path = log_of(run, 12)
    path.write_text(path.read_text() + "offset_mv = 1.0\n")
    with pytest.raises(FigureError, match=r"tt_sample_12/run.log: offset_mv is printed 2 times"):
        figures.offset_statistics(run)


def test_one_sample_run_twice_fails(run):
    log_of(run, 30).write_text(log_of(run, 4).read_text())
    with pytest.raises(FigureError, match="tt_sample_4 and tt_sample_30 both give"):
        figures.offset_statistics(run)


@pytest.mark.parametrize("name", ["tt_sample_31", "tt_sample_0", "tt_sample_07"])
def test_a_sample_outside_the_row_fails(name, run):
    shutil.copytree(log_of(run, 7).parent, run / "spec" / "offset" / name)
    with pytest.raises(FigureError, match=f"{name}: not one of the samples 1 to 30"):
        figures.offset_statistics(run)


def test_a_log_with_an_error_fails(run):
    path = log_of(run, 21)
    path.write_text(path.read_text() + "Error: no such vector out\n")
    with pytest.raises(FigureError, match=r"tt_sample_21/run.log: Error"):
        figures.offset_statistics(run)


def test_a_run_without_the_offset_row_fails(tmp_path):
    with pytest.raises(FigureError, match="no offset row"):
        figures.offset_statistics(tmp_path)


def test_a_run_without_values_fails(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(FigureError, match="values.csv: no such file"):
        figures.offset_statistics(run)


def test_a_run_without_its_sigma_row_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(FigureError, match="0 offset_sigma rows"):
        figures.offset_statistics(run)


def test_a_population_sigma_in_the_run_fails(run):
    values = [float(value) for value in printed_samples().values()]
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace(SIGNOFF_SIGMA, repr(statistics.pstdev(values))))
    with pytest.raises(FigureError, match="the run's offset_sigma"):
        figures.offset_statistics(run)


# The offset's sign against the open loop

def test_both_decks_give_the_stand_in_offset(tmp_path):
    closed, opened = figures.sample_offsets(CASES / "standin_offset_4mv.spice", tmp_path, 1)
    assert closed == pytest.approx(4.0, abs=1e-4)
    assert opened == pytest.approx(4.0, abs=1e-4)


def test_open_loop_offset_outside_the_bracket_fails(tmp_path):
    with pytest.raises(FigureError, match="does not cross mid-supply"):
        figures.sample_offsets(CASES / "standin_offset_60mv.spice", tmp_path, 1)


@pytest.mark.parametrize("seed", figures.SIGN_SEEDS)
def test_sign_check_of_a_large_mismatch_sample(seed, tmp_path):
    assert NETLIST.is_file(), f"no netlist {NETLIST}: build sensor_buffer first"
    check = figures.sign_check(NETLIST, tmp_path, seed)
    assert abs(check.closed_mv) > 2.0
    assert (check.closed_mv > 0) == (check.open_mv > 0)


def test_a_seed_repeats_and_two_seeds_differ(tmp_path):
    assert NETLIST.is_file(), f"no netlist {NETLIST}: build sensor_buffer first"
    first, second = figures.SIGN_SEEDS
    again = figures.sample_offsets(NETLIST, tmp_path / "again", first)
    assert figures.sample_offsets(NETLIST, tmp_path / "once", first) == again
    other = figures.sample_offsets(NETLIST, tmp_path / "other", second)
    assert abs(other[0] - again[0]) > 1.0 and abs(other[1] - again[1]) > 1.0


@pytest.mark.parametrize("gap", [0.0099, -0.0099])
def test_offsets_within_their_bound_agree(gap):
    assert figures.agree_offset("offset", -5.0 + gap, -5.0) == pytest.approx(gap)


@pytest.mark.parametrize("gap", [0.0101, -0.0101])
def test_offsets_just_past_their_bound_fail(gap):
    with pytest.raises(FigureError, match="uV apart"):
        figures.agree_offset("offset", -5.0 + gap, -5.0)


@pytest.mark.parametrize("closed, opened", [(-5.32, 5.32), (5.32, -5.32)])
def test_offsets_of_flipped_sign_fail(closed, opened):
    with pytest.raises(FigureError, match="opposite signs"):
        figures.agree_offset("offset", closed, opened)


def test_an_offset_too_small_to_sign_fails():
    with pytest.raises(FigureError, match="too small"):
        figures.agree_offset("offset", 0.999, 0.999)
    assert figures.agree_offset("offset", 1.001, 1.001) == 0.0


@pytest.mark.parametrize("closed, opened", [(math.nan, 5.0), (5.0, math.inf)])
def test_offsets_that_are_not_numbers_fail(closed, opened):
    with pytest.raises(FigureError, match="not numbers"):
        figures.agree_offset("offset", closed, opened)
