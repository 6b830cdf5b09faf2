from pathlib import Path

import pytest

from ondel import datasheet
from ondel.datasheet import DatasheetError, Row, Value

ROOT = Path(__file__).parents[1]
FIXTURES = Path(__file__).parent / "fixtures" / "datasheet"
PAGES = ROOT / "doc" / "datasheet"
BLOCKS = ("sensor_buffer", "classab_buffer")


# The committed pages against the committed run

@pytest.mark.parametrize("block", BLOCKS)
def test_page_from_the_fixture_is_the_committed_page(block):
    assert datasheet.page(block, FIXTURES / block) == (PAGES / f"{block}.rst").read_text()


@pytest.mark.parametrize("block", BLOCKS)
def test_every_picture_of_the_page_is_committed(block):
    text = (PAGES / f"{block}.rst").read_text()
    pictures = [line.split("::", 1)[1].strip() for line in text.splitlines() if line.startswith(".. image::")]
    assert pictures
    for picture in pictures:
        assert (PAGES / picture).is_file(), picture


def test_a_changed_figure_is_a_difference():
    text = (PAGES / "sensor_buffer.rst").read_text()
    assert datasheet.differences(text, text) == []
    changed = text.replace("11.31 MHz", "11.32 MHz", 1)
    assert changed != text
    said = datasheet.differences(text, changed)
    assert len(said) == 1 and "11.32 MHz" in said[0]


def test_the_provenance_line_is_not_a_difference():
    text = (PAGES / "sensor_buffer.rst").read_text()
    lines = text.splitlines()
    assert lines[0].startswith(datasheet.PROVENANCE)
    other = "\n".join([lines[0].replace("digest", "digest 0000 of"), *lines[1:]]) + "\n"
    assert datasheet.differences(text, other) == []


def test_a_missing_line_is_a_difference():
    text = (PAGES / "sensor_buffer.rst").read_text()
    shorter = "\n".join(text.splitlines()[:-1]) + "\n"
    assert any("lines" in said for said in datasheet.differences(text, shorter))


# Values files that the page cannot use

def values_with(tmp_path: Path, block: str, old: str, new: str) -> Path:
    folder = tmp_path / block
    folder.mkdir()
    for name in ("figures.csv", "provenance.txt"):
        (folder / name).write_text((FIXTURES / block / name).read_text())
    text = (FIXTURES / block / "values.csv").read_text()
    assert old in text
    (folder / "values.csv").write_text(text.replace(old, new))
    return folder


def test_missing_row_fails_with_its_name(tmp_path):
    text = (FIXTURES / "sensor_buffer" / "values.csv").read_text()
    kept = "\n".join(line for line in text.splitlines() if not line.startswith("cmrr,")) + "\n"
    folder = values_with(tmp_path, "sensor_buffer", "cmrr,", "cmrr,")
    (folder / "values.csv").write_text(kept)
    with pytest.raises(DatasheetError, match="row cmrr has no value"):
        datasheet.page("sensor_buffer", folder)


def test_garbled_value_fails_with_its_name(tmp_path):
    folder = values_with(tmp_path, "sensor_buffer", "psrr,ss_ll,65.78513", "psrr,ss_ll,65.7B513")
    with pytest.raises(DatasheetError, match=r"psrr = '65\.7B513' is not a number"):
        datasheet.page("sensor_buffer", folder)


def test_unknown_point_fails_with_its_name(tmp_path):
    folder = values_with(tmp_path, "sensor_buffer", "psrr,ss_ll,", "psrr,ss_lx,")
    with pytest.raises(DatasheetError, match="psrr at an unknown point 'ss_lx'"):
        datasheet.page("sensor_buffer", folder)


def test_unknown_row_fails_with_its_name(tmp_path):
    folder = values_with(tmp_path, "sensor_buffer", "psrr,ss_ll,", "psrx,ss_ll,")
    with pytest.raises(DatasheetError, match="'psrx' is not a row"):
        datasheet.page("sensor_buffer", folder)


def test_unknown_block_fails_by_name():
    with pytest.raises(DatasheetError, match="no datasheet for a block named 'nobuffer'"):
        datasheet.block_of("nobuffer")


def test_garbled_figures_fail(tmp_path):
    path = tmp_path / "figures.csv"
    path.write_text("name,where,value,unit\nicmr_low_v,tt,0.4x,V\n")
    with pytest.raises(DatasheetError, match="icmr_low_v = '0.4x' is not a number"):
        datasheet.read_figures(path)
    path.write_text("name,where,value,unit\nicmr_low_v,tt,0.4,V\nicmr_low_v,tt,0.5,V\n")
    with pytest.raises(DatasheetError, match="given twice"):
        datasheet.read_figures(path)


# Worst points

LOW = Row("ugf", "", "loop.ugf_mhz", "MHz", 10.0, None, "sensor_buffer", False, None)
HIGH = Row("supply_current", "", "loop.supply_current_ua", "uA", None, 100.0, "sensor_buffer", False, None)
BOTH = Row("classab_iq_spread", "", "ab_quiescent.iq_ratio", "", 0.7, 1.4, "classab_buffer", True, None)


def values_of(row: str, numbers: list[float]) -> list[Value]:
    return [Value(row, f"c{index}", (), number, "", "layout") for index, number in enumerate(numbers)]


@pytest.mark.parametrize("numbers, expected", [([11.0, 12.0], 11.0), ([12.0, 11.0], 11.0)])
def test_worst_of_a_lower_bound_is_the_least(numbers, expected):
    assert datasheet.worst(LOW, values_of("ugf", numbers)).value == expected


@pytest.mark.parametrize("numbers, expected", [([80.0, 90.0], 90.0), ([90.0, 80.0], 90.0)])
def test_worst_of_an_upper_bound_is_the_greatest(numbers, expected):
    assert datasheet.worst(HIGH, values_of("supply_current", numbers)).value == expected


@pytest.mark.parametrize("numbers, expected", [([0.75, 1.38], 1.38), ([1.38, 0.75], 1.38), ([0.72, 1.3], 0.72), ([0.65, 1.3], 0.65)])
def test_worst_of_two_bounds_is_the_nearest_either_side(numbers, expected):
    assert datasheet.worst(BOTH, values_of("classab_iq_spread", numbers)).value == expected


def test_worst_of_a_tie_keeps_the_first():
    assert datasheet.worst(LOW, values_of("ugf", [11.0, 11.0])).corner == "c0"


def test_margin_just_past_each_limit():
    assert datasheet.margin(LOW, 9.999) < 0 < datasheet.margin(LOW, 10.001)
    assert datasheet.margin(HIGH, 100.001) < 0 < datasheet.margin(HIGH, 99.999)
    assert datasheet.margin(BOTH, 1.401) < 0 < datasheet.margin(BOTH, 1.399)


def test_worst_of_no_values_fails():
    with pytest.raises(DatasheetError, match="no value of row ugf"):
        datasheet.worst(LOW, [])


# Verdicts that hold only where sign-off runs a row, and rows with no figure

CAVEAT = datasheet.Caveat("ugf", "met on the flat resistor", "``ugf`` reads {worst} at {at} in sign-off only.")


def verdict_and_misses(lines: list[str], row: str) -> tuple[str, list[str]]:
    start = lines.index(f"   * - {row}")
    verdict = lines[start + 7].removeprefix("     - ")
    return verdict, [line for line in lines if line.startswith("* ")]


def test_a_caveat_on_a_met_row_gives_its_verdict_and_line():
    lines = datasheet.performance([LOW], values_of("ugf", [12.0, 11.0]), {}, (CAVEAT,))
    verdict, misses = verdict_and_misses(lines, "ugf")
    assert verdict == "met on the flat resistor"
    assert misses == ["* ``ugf`` reads 11 MHz at c1 in sign-off only."]


def test_a_caveat_on_a_missed_row_keeps_the_miss():
    lines = datasheet.performance([LOW], values_of("ugf", [9.0, 11.0]), {}, (CAVEAT,))
    verdict, misses = verdict_and_misses(lines, "ugf")
    assert verdict == "missed"
    assert len(misses) == 2 and "misses at 1 of 2 points" in misses[0] and "9 MHz at c0" in misses[1]


def test_a_caveat_on_a_row_not_on_the_page_fails():
    with pytest.raises(DatasheetError, match="a caveat on 'ugf', which is not a row of this page"):
        datasheet.performance([HIGH], values_of("supply_current", [80.0]), {}, (CAVEAT,))


def test_a_caveat_on_a_row_without_a_signoff_figure_fails():
    logged = {("logged_ugf", "tt"): datasheet.Figure("logged_ugf", "tt", 11.0, "MHz")}
    with pytest.raises(DatasheetError, match="no figure from sign-off to qualify"):
        datasheet.performance([LOW], [], logged, (CAVEAT,))


def test_a_row_whose_bench_is_not_built_is_not_measured(tmp_path):
    config = tmp_path / "signoff.toml"
    config.write_text('[[bench]]\nname = "ab_loop"\n')
    lines = datasheet.performance([LOW], [], {}, config=config)
    verdict, misses = verdict_and_misses(lines, "ugf")
    assert verdict == "not measured"
    assert misses == ["* ``ugf`` has no figure, because sign-off has no bench named loop yet."]


def test_a_row_whose_bench_is_built_but_has_no_figure_fails(tmp_path):
    config = tmp_path / "signoff.toml"
    config.write_text('[[bench]]\nname = "loop"\n')
    with pytest.raises(DatasheetError, match="row ugf has no value in the run and none in its bench logs"):
        datasheet.performance([LOW], [], {}, config=config)


def test_a_configuration_without_benches_fails(tmp_path):
    config = tmp_path / "signoff.toml"
    config.write_text('include = "limits.toml"\n')
    with pytest.raises(DatasheetError, match="no \\[\\[bench\\]\\] entries"):
        datasheet.configured_benches(config)
    config.write_text("[[bench]\nname = 'loop'\n")
    with pytest.raises(DatasheetError):
        datasheet.configured_benches(config)
    with pytest.raises(DatasheetError):
        datasheet.configured_benches(tmp_path / "absent.toml")
