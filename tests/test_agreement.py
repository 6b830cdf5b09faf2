from pathlib import Path

import pytest

from ondel import agreement
from ondel.agreement import FIGURES, Pair, Simulated

CASES = Path(__file__).parent / "cases"
FIGURE = {figure.row: figure for figure in FIGURES}


def pair(row: str, predicted: float, simulated: float, corner: str = "tt", temp: float = 27) -> Pair:
    figure = FIGURE[row]
    return Pair(figure, Simulated(row, corner, temp, 1.62, figure.cload, simulated), predicted)


def test_values_are_read_with_their_points():
    found = agreement.read_values(CASES / "values_small.csv")
    assert {value.row for value in found} == set(FIGURE)
    ugf = next(value for value in found if value.row == "ugf")
    assert (ugf.corner, ugf.temp, ugf.vdd, ugf.cload, ugf.value) == ("tt", 27.0, 1.62, "5p", 14.54)


@pytest.mark.parametrize("name, says", [
    ("values_missing.csv", "no values file"),
    ("values_no_heading.csv", "heading"),
    ("values_garbled_where.csv", "is not 'CORNER"),
    ("values_garbled_value.csv", "is not a number"),
    ("values_no_ugf.csv", "no figures of ugf"),
])
def test_a_bad_values_file_fails(name, says):
    with pytest.raises(agreement.AgreementError, match=says):
        agreement.read_values(CASES / name)


@pytest.mark.parametrize("row, predicted, simulated, apart", [
    ("ugf", 11.01, 10.0, True),
    ("ugf", 10.99, 10.0, False),
    ("ugf", 8.99, 10.0, True),
    ("supply_current", 55.1, 50.0, True),
    ("supply_current", 54.9, 50.0, False),
    ("phase_margin", 63.01, 60.0, True),
    ("phase_margin", 62.99, 60.0, False),
    ("phase_margin_min_load", 56.99, 60.0, True),
    ("dc_gain", 70.0 + 0.84, 70.0, True),
    ("dc_gain", 70.0 + 0.82, 70.0, False),
    ("dc_gain", 70.0 - 0.92, 70.0, True),
])
def test_a_pair_is_apart_just_past_the_limit(row, predicted, simulated, apart):
    assert pair(row, predicted, simulated).apart is apart


def test_the_difference_is_predicted_less_simulated():
    assert pair("phase_margin", 58.0, 61.0).difference == pytest.approx(-3.0)
    assert pair("ugf", 11.0, 10.0).size == pytest.approx(0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_difference_is_picked_in_either_order(order):
    pairs = [pair("phase_margin", 60.0, 61.0, "ss_hh"), pair("phase_margin", 60.0, 64.5, "ff_ll"),
             pair("phase_margin", 60.0, 57.0, "sf")][::order]
    assert agreement.largest(pairs).simulated.corner == "ff_ll"


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_point_faces_the_limit_in_either_order(order):
    margins = [pair("phase_margin", 60.0, 61.0, "ss_hh"), pair("phase_margin", 60.0, 58.0, "ff_ll")][::order]
    supplies = [pair("supply_current", 60.0, 61.0, "ss_hh"), pair("supply_current", 60.0, 72.0, "ff_ll")][::order]
    assert agreement.worst_point(margins).simulated.corner == "ff_ll"
    assert agreement.worst_point(supplies).simulated.corner == "ff_ll"


def test_no_pairs_fail():
    with pytest.raises(agreement.AgreementError):
        agreement.largest([])
    with pytest.raises(agreement.AgreementError):
        agreement.worst_point([])


def test_the_table_names_each_corner_and_the_worst_point():
    pairs = [pair(row, 10.0, 10.5, corner) for row in FIGURE for corner in ("tt", "sf")]
    text = agreement.render(pairs, ["tt", "ss_hh", "sf"], "a test")
    assert text.startswith(".. Written by a test")
    lines = text.splitlines()
    assert sum(line.startswith("worst point") for line in lines) == len(FIGURES)
    assert not any(line.startswith("ss_hh") for line in lines)
    assert sum(line.startswith("sf ") for line in lines) == len(FIGURES)


# The committed sizing against the schematic run of the same sizing

RUN = Path(__file__).parent / "fixtures" / "sensor_buffer_schematic_values.csv"
MISSES = {
    "dc_gain": "ondel:miss:dc_gain_pair_gds: at 1.62 V the input pair's V_DS falls between the 0.15 V and 0.25 V rows, "
               "and the DC gain is predicted up to 1.01 dB low (sf, 27 C; ff_ll and ss_ll at 125 C)",
}


@pytest.fixture(scope="module")
def committed_pairs(buffer, tables) -> list[Pair]:
    from ondel import written

    design = written.load_design(Path(__file__).parents[1] / "designs" / "sensor_buffer" / "sizing.toml")
    return agreement.pair_up(agreement.read_values(RUN), design, buffer, tables)


@pytest.mark.parametrize("row", [
    pytest.param(row, marks=pytest.mark.xfail(strict=True, reason=MISSES[row])) if row in MISSES else row
    for row in FIGURE
])
def test_the_committed_sizing_agrees_with_its_schematic_run(committed_pairs, row):
    apart = [f"{pair.simulated.where}: {pair.predicted:.2f} against {pair.simulated.value:.2f}"
             for pair in committed_pairs if pair.figure.row == row and pair.apart]
    assert len([pair for pair in committed_pairs if pair.figure.row == row]) == 42
    assert not apart, apart
