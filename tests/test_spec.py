import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from ondel.spec import SpecError, load

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "specs" / "sensor_buffer.toml"
LOCKED = ROOT / "signoff" / "sensor_buffer.limits.toml"
CASES = ROOT / "tests" / "cases"


def variant(tmp_path, old, new):
    text = COMMITTED.read_text()
    assert text.count(old) == 1, f"{old!r} is not exactly once in {COMMITTED}"
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    return path


def refused(path, pattern):
    with pytest.raises(SpecError) as caught:
        load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: "), message
    assert re.search(pattern, message), message
    return message


def locked_row(name):
    rows = [row for row in tomllib.loads(LOCKED.read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1, f"{LOCKED} has {len(rows)} rows named {name}"
    return rows[0]


def process_table():
    """The [process] table of the committed file, up to the blank line after it."""
    text = COMMITTED.read_text()
    start = text.index("[process]")
    return text[start:text.index("\n\n", start) + 1]


def picofarads(text):
    assert text.endswith("p"), text
    return float(text[:-1])


# Committed specification
def test_committed_file_says_it_is_written_by_hand():
    first = COMMITTED.read_text().splitlines()[0]
    assert first.startswith("#") and "by hand" in first


def test_committed_values_are_converted_to_si():
    spec = load(COMMITTED)
    assert spec.block == "sensor_buffer"
    assert spec.cload == 5e-12
    assert spec.cload_min == 1e-12
    assert spec.feedback == 1.0
    assert (spec.vdd_min, spec.vdd_nominal, spec.vdd_max) == (1.62, 1.8, 1.98)
    assert spec.temperatures == (-40.0, 27.0, 125.0)
    assert spec.corners == ("tt", "ss", "ff", "sf", "fs")
    assert spec.limits.ugf_hz == 1e7
    assert spec.limits.supply_current_a == 1e-4
    assert spec.limits.offset_sigma_v == 2e-3
    assert spec.limits.slew_v_per_s == 5e6
    assert spec.design.gbw_hz == 1.5e7
    assert spec.design.stage1 == "nfet_01v8_lvt"
    assert spec.design.stage2 == "pfet_01v8"


def test_spec_is_frozen():
    spec = load(COMMITTED)
    with pytest.raises(dataclasses.FrozenInstanceError):
        spec.cload = 1e-12
    with pytest.raises(dataclasses.FrozenInstanceError):
        spec.design.gbw_hz = 1e6


@pytest.mark.parametrize(
    "row, bound, unit, attribute, scale",
    [
        ("dc_gain", "min", "dB", "dc_gain_db", 1),
        ("ugf", "min", "MHz", "ugf_hz", 1e6),
        ("phase_margin", "min", "deg", "phase_margin_deg", 1),
        ("supply_current", "max", "uA", "supply_current_a", 1e-6),
        ("offset_sigma", "max", "mV", "offset_sigma_v", 1e-3),
        ("area", "max", "um2", "area_um2", 1),
        ("slew", "min", "V/us", "slew_v_per_s", 1e6),
    ],
)
def test_limits_equal_the_locked_rows(row, bound, unit, attribute, scale):
    locked = locked_row(row)
    assert locked["unit"] == unit
    assert getattr(load(COMMITTED).limits, attribute) == pytest.approx(locked[bound] * scale, rel=1e-12)


def test_light_load_row_holds_the_same_phase_margin():
    assert locked_row("phase_margin_min_load")["min"] == load(COMMITTED).limits.phase_margin_deg


def test_load_range_equals_the_locked_loads():
    spec = load(COMMITTED)
    largest = [picofarads(value) * 1e-12 for value in locked_row("ugf")["at"]["cload"]]
    lightest = [picofarads(value) * 1e-12 for value in locked_row("phase_margin_min_load")["at"]["cload"]]
    assert largest == [pytest.approx(spec.cload)]
    assert lightest == [pytest.approx(spec.cload_min)]


def test_grid_and_processes_equal_the_locked_corners():
    spec = load(COMMITTED)
    locked = tomllib.loads(LOCKED.read_text())
    grid = locked_row("dc_gain")["at"]
    assert sorted(grid["temp"]) == [spec.temperatures[0], spec.temperatures[1], spec.temperatures[2]]
    assert sorted(grid["vdd"]) == [spec.vdd_min, spec.vdd_max]
    assert {corner["process"] for corner in locked["corner"]} == set(spec.corners)
    nominal = [corner for corner in locked["corner"] if corner["name"] == "tt"]
    assert nominal[0]["vdd"] == spec.vdd_nominal


# Unreadable files
def test_missing_file_is_refused(tmp_path):
    refused(tmp_path / "absent.toml", r"no such file")


def test_syntax_error_names_the_line(tmp_path):
    path = variant(tmp_path, "feedback = 1.0", "feedback = = 1.0")
    lines = COMMITTED.read_text().splitlines()
    line = next(number for number, text in enumerate(lines, 1) if text.startswith("feedback"))
    refused(path, rf"TOML syntax error: .*line {line}\b")


def test_garbled_file_is_refused():
    refused(CASES / "spec_garbled.toml", r"TOML syntax error: .*line 1\b")


def test_truncated_value_is_refused_at_its_line():
    path = CASES / "spec_truncated.toml"
    last = len(path.read_text().splitlines())
    refused(path, rf"TOML syntax error: .*end of the file, line {last}\b")


def test_file_truncated_between_rows_names_the_missing_table():
    refused(CASES / "spec_truncated_limits.toml", r"table design is missing")


def test_file_truncated_between_rows_names_the_missing_key(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text((CASES / "spec_truncated_limits.toml").read_text() + "\n[design]\n[bias]\n[stretch]\n")
    refused(path, r"key limits\.ugf_mhz is missing")


def test_empty_file_is_refused(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text("")
    refused(path, r"key block is missing")


def test_binary_file_is_refused(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_bytes(b"block = \"sensor_buffer\"\n\xff\xfe\x00")
    refused(path, r"not UTF-8")


# Tables and keys
def test_missing_table_is_refused(tmp_path):
    path = variant(tmp_path, process_table(), "")
    refused(path, r"table process is missing")


def test_missing_key_is_refused(tmp_path):
    refused(variant(tmp_path, "vdd_nominal = 1.8\n", ""), r"key supply\.vdd_nominal is missing")


def test_unknown_table_is_refused(tmp_path):
    path = variant(tmp_path, "[process]", "[processes]\ncorners = []\n\n[process]")
    refused(path, r"processes is not a known table")


@pytest.mark.parametrize(
    "old, new, field",
    [
        ("cload_min_pf", "cload_mn_pf", r"load\.cload_mn_pf"),
        ("tail_vds_min_v", "tail_vds_min", r"design\.tail_vds_min"),
        ("block =", "blocks =", r"blocks"),
    ],
)
def test_misspelt_key_is_refused(tmp_path, old, new, field):
    refused(variant(tmp_path, old, new), rf"{field} is not a known key")


def test_extra_key_is_refused(tmp_path):
    path = variant(tmp_path, "tail_vds_min_v = 0.2", "tail_vds_min_v = 0.2\ntail_vds_max_v = 0.6")
    refused(path, r"design\.tail_vds_max_v is not a known key")


def test_table_given_as_value_is_refused(tmp_path):
    text = COMMITTED.read_text().replace(process_table(), "")
    text = text.replace('block = "sensor_buffer"', 'block = "sensor_buffer"\nprocess = "tt"')
    path = tmp_path / "spec.toml"
    path.write_text(text)
    refused(path, r"process = 'tt' is not a table")


# Value types
@pytest.mark.parametrize(
    "old, new, pattern",
    [
        ("ugf_mhz = 10", 'ugf_mhz = "10"', r"limits\.ugf_mhz = '10' is not a number"),
        ("feedback = 1.0", "feedback = true", r"load\.feedback = True is not a number"),
        ("min_c = -40", "min_c = [-40]", r"temperature\.min_c = \[-40\] is not a number"),
        ('corners = ["tt", "ss", "ff", "sf", "fs"]', "corners = 1.5", r"process\.corners = 1\.5 is not a list"),
        ('corners = ["tt", "ss", "ff", "sf", "fs"]', "corners = [1, 2]", r"process\.corners holds 1\b"),
        ('stage1 = "nfet_01v8_lvt"', "stage1 = 1", r"design\.stage1 = 1 is not a string"),
        ('block = "sensor_buffer"', "block = 5", r"block = 5 is not a SPICE identifier"),
        ('block = "sensor_buffer"', 'block = "sensor buffer"', r"block = 'sensor buffer' is not a SPICE identifier"),
    ],
)
def test_wrong_type_is_refused(tmp_path, old, new, pattern):
    refused(variant(tmp_path, old, new), pattern)


# Positive and finite quantities
@pytest.mark.parametrize(
    "old, new, field",
    [
        ("ugf_mhz = 10", "ugf_mhz = 0", r"limits\.ugf_mhz = 0"),
        ("ugf_mhz = 10", "ugf_mhz = -10", r"limits\.ugf_mhz = -10"),
        ("ugf_mhz = 10", "ugf_mhz = inf", r"limits\.ugf_mhz = inf"),
        ("gbw_mhz = 15", "gbw_mhz = -15", r"design\.gbw_mhz = -15"),
        ("gbw_mhz = 15", "gbw_mhz = nan", r"design\.gbw_mhz = nan"),
        ("cload_pf = 5.0", "cload_pf = 0", r"load\.cload_pf = 0"),
        ("cload_min_pf = 1.0", "cload_min_pf = -1.0", r"load\.cload_min_pf = -1\.0"),
        ("supply_current_ua = 100", "supply_current_ua = 0", r"limits\.supply_current_ua = 0"),
        ("area_um2 = 15000", "area_um2 = -15000", r"limits\.area_um2 = -15000"),
        ("min_mirror_area_um2 = 25", "min_mirror_area_um2 = 0", r"design\.min_mirror_area_um2 = 0"),
        ("vdd_min = 1.62", "vdd_min = 0", r"supply\.vdd_min = 0"),
        ("vdd_max = 1.98", "vdd_max = inf", r"supply\.vdd_max = inf"),
        ("offset_sigma_mv = 2", "offset_sigma_mv = 0", r"limits\.offset_sigma_mv = 0"),
        ("tail_vds_min_v = 0.2", "tail_vds_min_v = -0.2", r"design\.tail_vds_min_v = -0\.2"),
        ("slew_v_per_us = 5", "slew_v_per_us = 0", r"limits\.slew_v_per_us = 0"),
        ("dc_gain_db = 60", "dc_gain_db = 0", r"limits\.dc_gain_db = 0"),
        ("min_width_um = 0.42", "min_width_um = 0", r"design\.min_width_um = 0"),
    ],
)
def test_quantity_that_is_not_positive_and_finite_is_refused(tmp_path, old, new, field):
    refused(variant(tmp_path, old, new), rf"{field} must be positive and finite")


def test_zero_gain_margin_is_accepted_and_negative_refused(tmp_path):
    assert load(variant(tmp_path, "dc_gain_margin_db = 6", "dc_gain_margin_db = 0")).design.dc_gain_margin_db == 0
    path = variant(tmp_path, "dc_gain_margin_db = 6", "dc_gain_margin_db = -1")
    refused(path, r"design\.dc_gain_margin_db = -1 must be zero or more")


# Phase margins
def test_design_phase_margin_just_below_90_is_accepted(tmp_path):
    assert load(variant(tmp_path, "phase_margin_deg = 71.6", "phase_margin_deg = 89.9")).design.phase_margin_deg == 89.9


@pytest.mark.parametrize("value", ["90", "90.0", "120", "0", "-10"])
def test_design_phase_margin_outside_0_to_90_is_refused(tmp_path, value):
    path = variant(tmp_path, "phase_margin_deg = 71.6", f"phase_margin_deg = {value}")
    refused(path, rf"design\.phase_margin_deg = {value} must be greater than 0 and below 90 degrees")


def test_limit_phase_margin_just_below_90_is_accepted(tmp_path):
    text = COMMITTED.read_text().replace("phase_margin_deg = 55", "phase_margin_deg = 89.9")
    path = tmp_path / "spec.toml"
    text = text.replace("phase_margin_deg = 71.6", "phase_margin_deg = 89.9")
    path.write_text(text.replace("phase_margin_worst_deg = 58", "phase_margin_worst_deg = 89.9"))
    assert load(path).limits.phase_margin_deg == 89.9


def test_limit_phase_margin_of_90_is_refused(tmp_path):
    path = variant(tmp_path, "phase_margin_deg = 55", "phase_margin_deg = 90")
    refused(path, r"limits\.phase_margin_deg = 90 must be greater than 0 and below 90")


# Feedback factor
@pytest.mark.parametrize("value", ["1.0", "1", "0.5", "0.001"])
def test_feedback_within_range_is_accepted(tmp_path, value):
    assert load(variant(tmp_path, "feedback = 1.0", f"feedback = {value}")).feedback == float(value)


@pytest.mark.parametrize("value", ["1.0001", "0", "0.0", "-1.0", "2"])
def test_feedback_outside_range_is_refused(tmp_path, value):
    path = variant(tmp_path, "feedback = 1.0", f"feedback = {value}")
    refused(path, rf"load\.feedback = {value} must be greater than 0 and at most 1")


# Load range
def test_lightest_load_equal_to_largest_is_accepted(tmp_path):
    spec = load(variant(tmp_path, "cload_min_pf = 1.0", "cload_min_pf = 5.0"))
    assert spec.cload_min == spec.cload


def test_lightest_load_just_above_largest_is_refused(tmp_path):
    path = variant(tmp_path, "cload_min_pf = 1.0", "cload_min_pf = 5.0001")
    refused(path, r"load\.cload_min_pf = 5\.0001 must be at most load\.cload_pf = 5\b")


# Supply range
@pytest.mark.parametrize(
    "old, new, pattern",
    [
        ("vdd_nominal = 1.8", "vdd_nominal = 1.61", r"supply\.vdd_min = 1\.62 must be at most supply\.vdd_nominal = 1\.61"),
        ("vdd_nominal = 1.8", "vdd_nominal = 1.99", r"supply\.vdd_max = 1\.98 must be at least supply\.vdd_nominal = 1\.99"),
        ("vdd_min = 1.62", "vdd_min = 1.81", r"supply\.vdd_min = 1\.81 must be at most"),
        ("vdd_max = 1.98", "vdd_max = 1.79", r"supply\.vdd_max = 1\.79 must be at least"),
    ],
)
def test_supply_out_of_order_is_refused(tmp_path, old, new, pattern):
    refused(variant(tmp_path, old, new), pattern)


def test_supply_at_one_voltage_is_accepted(tmp_path):
    text = COMMITTED.read_text().replace("vdd_min = 1.62", "vdd_min = 1.8").replace("vdd_max = 1.98", "vdd_max = 1.8")
    path = tmp_path / "spec.toml"
    path.write_text(text)
    spec = load(path)
    assert spec.vdd_min == spec.vdd_nominal == spec.vdd_max == 1.8


# Temperature range
@pytest.mark.parametrize(
    "old, new",
    [("min_c = -40", "min_c = -55"), ("max_c = 125", "max_c = 175"), ("nominal_c = 27", "nominal_c = -40")],
)
def test_temperature_at_its_bounds_is_accepted(tmp_path, old, new):
    load(variant(tmp_path, old, new))


@pytest.mark.parametrize(
    "old, new, pattern",
    [
        ("min_c = -40", "min_c = -55.1", r"temperature\.min_c = -55\.1 must lie within -55 to 175 C"),
        ("max_c = 125", "max_c = 175.1", r"temperature\.max_c = 175\.1 must lie within -55 to 175 C"),
        ("nominal_c = 27", "nominal_c = 200", r"temperature\.nominal_c = 200 must lie within"),
        ("nominal_c = 27", "nominal_c = -41", r"temperature\.min_c = -40 must be at most temperature\.nominal_c = -41"),
        ("max_c = 125", "max_c = 26", r"temperature\.max_c = 26 must be at least temperature\.nominal_c = 27"),
    ],
)
def test_temperature_out_of_range_or_order_is_refused(tmp_path, old, new, pattern):
    refused(variant(tmp_path, old, new), pattern)


# Process corners
CORNERS = 'corners = ["tt", "ss", "ff", "sf", "fs"]'


@pytest.mark.parametrize(
    "new, pattern",
    [
        ("corners = []", r"process\.corners is empty"),
        ('corners = ["tt", "ss", "tt"]', r"process\.corners names 'tt' more than once"),
        ('corners = ["tt", "xx"]', r"process\.corners holds 'xx', which is not one of tt, ss, ff, sf, fs"),
        ('corners = ["TT"]', r"process\.corners holds 'TT'"),
        ('corners = "tt"', r"process\.corners = 'tt' is not a list"),
    ],
)
def test_bad_corners_are_refused(tmp_path, new, pattern):
    refused(variant(tmp_path, CORNERS, new), pattern)


def test_single_corner_is_accepted(tmp_path):
    assert load(variant(tmp_path, CORNERS, 'corners = ["ss"]')).corners == ("ss",)


# Stage devices
def test_lvt_stages_are_accepted(tmp_path):
    text = COMMITTED.read_text().replace('"nfet_01v8"', '"nfet_01v8_lvt"').replace('"pfet_01v8"', '"pfet_01v8_lvt"')
    path = tmp_path / "spec.toml"
    path.write_text(text)
    design = load(path).design
    assert (design.stage1, design.stage2) == ("nfet_01v8_lvt", "pfet_01v8_lvt")


def test_unknown_kit_name_is_refused_for_stage1(tmp_path):
    path = variant(tmp_path, 'stage1 = "nfet_01v8_lvt"', 'stage1 = "nokit"')
    refused(path, r"design\.stage1 = 'nokit' is not a kit transistor \(nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt\)")


def test_kit_device_that_is_not_a_transistor_is_refused_for_stage2(tmp_path):
    path = variant(tmp_path, 'stage2 = "pfet_01v8"', 'stage2 = "cap_mim_m3_1"')
    refused(path, r"design\.stage2 = 'cap_mim_m3_1' is not a kit transistor")


# Design targets against their limits
def test_crossover_target_at_the_limit_is_accepted(tmp_path):
    assert load(variant(tmp_path, "gbw_mhz = 15", "gbw_mhz = 10")).design.gbw_hz == 1e7


def test_crossover_target_below_the_limit_is_refused(tmp_path):
    path = variant(tmp_path, "gbw_mhz = 15", "gbw_mhz = 9.99")
    refused(path, r"design\.gbw_mhz = 9\.99 must be at least limits\.ugf_mhz = 10\b")


def test_phase_margin_target_at_the_limit_is_accepted(tmp_path):
    assert load(variant(tmp_path, "phase_margin_deg = 71.6", "phase_margin_deg = 55")).design.phase_margin_deg == 55


def test_phase_margin_target_below_the_limit_is_refused(tmp_path):
    path = variant(tmp_path, "phase_margin_deg = 71.6", "phase_margin_deg = 54.9")
    refused(path, r"design\.phase_margin_deg = 54\.9 must be at least limits\.phase_margin_deg = 55\b")


# Keys of the sizer's design and bias tables
def table_text(table):
    """The [table] section of the committed file, up to the next table."""
    text = COMMITTED.read_text()
    start = text.index(f"[{table}]")
    following = text.find("\n[", start + 1)
    return text, start, len(text) if following < 0 else following + 1


def with_key(tmp_path, table, key, value):
    """The committed file with table.key set to a TOML value, or taken out for None."""
    text, start, end = table_text(table)
    section = text[start:end]
    line = re.compile(rf"(?m)^{key} = .*\n")
    assert len(line.findall(section)) == 1, f"{table}.{key}"
    section = line.sub("" if value is None else f"{key} = {value}\n", section)
    path = tmp_path / "spec.toml"
    path.write_text(text[:start] + section + text[end:])
    return path


NEW_KEYS = {
    "design": {
        "mirror_length_um": "length",
        "min_input_area_um2": "positive",
        "min_mirror_area_um2": "positive",
        "phase_margin_worst_deg": "phase",
        "wiring_ff": "margin",
        "supply_reserve_pct": "percent",
        "step_v": "positive",
        "finger_max_um": "positive",
        "resistor_width_um": "resistor_width",
    },
    "bias": {
        "nfet": "transistor",
        "pfet": "transistor",
        "ratio": "positive",
        "beta_k": "count",
        "beta_fingers": "count",
        "beta_finger_um": "positive",
        "beta_length_um": "length",
        "sink_diode_fingers": "count",
        "sink_finger_um": "positive",
        "sink_length_um": "length",
        "core_fingers": "count",
        "core_finger_um": "positive",
        "core_length_um": "length",
    },
}
KEYS = [(table, key, kind) for table, keys in NEW_KEYS.items() for key, kind in keys.items()]

# Values just outside each kind's range, and the phrase that refuses them
OUT_OF_RANGE = {
    "positive": [("0", "must be positive and finite"), ("-1.0", "must be positive and finite"), ("inf", "must be positive and finite")],
    "margin": [("-0.001", "must be zero or more and finite"), ("nan", "must be zero or more and finite")],
    "phase": [("0", "must be greater than 0 and below 90 degrees"), ("90", "must be greater than 0 and below 90 degrees")],
    "percent": [("100", "must be at least 0 and below 100"), ("-1", "must be at least 0 and below 100")],
    "length": [("0.7", r"must be a characterised length \(0\.5, 1, 2 or 4 um\)"), ("3", "must be a characterised length"),
               ("8", "must be a characterised length")],
    "resistor_width": [("1.0", r"must be a res_xhigh_po width \(0\.35, 0\.69, 1\.41, 2\.85, 5\.73 um\)"),
                       ("1.4", "must be a res_xhigh_po width")],
    "count": [("0", "must be a whole number of at least 1"), ("2.5", "must be a whole number of at least 1")],
    "transistor": [('"nokit"', r"is not a kit transistor \(nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt\)"),
                   ('"res_xhigh_po"', "is not a kit transistor")],
}
WRONG_TYPE = {"transistor": ("5", "is not a string")}


@pytest.mark.parametrize("table, key, kind", KEYS, ids=[f"{table}.{key}" for table, key, _ in KEYS])
def test_new_key_missing_is_refused(tmp_path, table, key, kind):
    refused(with_key(tmp_path, table, key, None), rf"key {table}\.{key} is missing")


@pytest.mark.parametrize("table, key, kind", KEYS, ids=[f"{table}.{key}" for table, key, _ in KEYS])
def test_new_key_of_the_wrong_type_is_refused(tmp_path, table, key, kind):
    value, phrase = WRONG_TYPE.get(kind, ('"1"', "is not a number"))
    refused(with_key(tmp_path, table, key, value), rf"{table}\.{key} = .* {phrase}")
    if kind != "transistor":
        refused(with_key(tmp_path, table, key, "true"), rf"{table}\.{key} = True is not a number")


CASES_OUT = [(table, key, value, phrase) for table, key, kind in KEYS for value, phrase in OUT_OF_RANGE[kind]]


@pytest.mark.parametrize("table, key, value, phrase", CASES_OUT,
                         ids=[f"{table}.{key}={value}" for table, key, value, _ in CASES_OUT])
def test_new_key_out_of_range_is_refused(tmp_path, table, key, value, phrase):
    shown = re.escape(value.strip('"'))
    refused(with_key(tmp_path, table, key, value), rf"{table}\.{key} = '?{shown}'? {phrase}")


@pytest.mark.parametrize("table, key, value, read", [
    ("design", "supply_reserve_pct", "0", 0.0),
    ("design", "supply_reserve_pct", "99.9", 99.9),
    ("design", "wiring_ff", "0", 0.0),
    ("design", "phase_margin_worst_deg", "89.9", 89.9),
    ("design", "mirror_length_um", "0.5", 0.5),
    ("design", "mirror_length_um", "4", 4.0),
    ("design", "resistor_width_um", "0.35", 0.35),
    ("design", "resistor_width_um", "5.73", 5.73),
    ("bias", "beta_k", "1", 1),
    ("bias", "beta_k", "2.0", 2),
    ("bias", "nfet", '"nfet_01v8_lvt"', "nfet_01v8_lvt"),
])
def test_new_key_at_the_edge_of_its_range_is_accepted(tmp_path, table, key, value, read):
    loaded = load(with_key(tmp_path, table, key, value))
    found = getattr(loaded.design if table == "design" else loaded.bias, key)
    assert found == read and type(found) is type(read)


def test_committed_design_and_bias_values():
    loaded = load(COMMITTED)
    design, bias = loaded.design, loaded.bias
    assert (design.mirror_length_um, design.min_input_area_um2, design.min_mirror_area_um2) == (1.0, 64.0, 25.0)
    assert (design.phase_margin_worst_deg, design.wiring_ff, design.supply_reserve_pct) == (58.0, 20.0, 1.5)
    assert (design.step_v, design.finger_max_um, design.resistor_width_um) == (0.5, 5.0, 1.41)
    assert (bias.nfet, bias.pfet, bias.ratio, bias.beta_k) == ("nfet_01v8", "pfet_01v8", 24.0, 8)
    assert all(type(getattr(bias, key)) is int for key, kind in NEW_KEYS["bias"].items() if kind == "count")


def test_margin_floor_below_the_locked_row_is_refused(tmp_path):
    path = with_key(tmp_path, "design", "phase_margin_worst_deg", "54.9")
    refused(path, r"design\.phase_margin_worst_deg = 54\.9 must be at least limits\.phase_margin_deg = 55\b")


# Sign-off corners
SIGNOFF = re.compile(r"(?m)^signoff = .*$")


def with_signoff(tmp_path, value):
    text = COMMITTED.read_text()
    assert len(SIGNOFF.findall(text)) == 1
    path = tmp_path / "spec.toml"
    path.write_text(SIGNOFF.sub(f"signoff = {value}" if value is not None else "", text))
    return path


def test_signoff_corners_equal_the_locked_corners():
    locked = tomllib.loads(LOCKED.read_text())["corner"]
    for corner in locked:
        # One passive corner serves both the resistor and the capacitor
        assert corner.get("res", "typical") == corner.get("cap", "typical"), corner["name"]
    wanted = {corner["name"]: (corner["process"], corner.get("res", "typical")) for corner in locked}
    assert load(COMMITTED).signoff_corners == wanted
    assert list(load(COMMITTED).signoff_corners) == [corner["name"] for corner in locked]


def test_signoff_missing_is_refused(tmp_path):
    refused(with_signoff(tmp_path, None), r"key process\.signoff is missing")


@pytest.mark.parametrize("value, pattern", [
    ('"tt"', r"process\.signoff = 'tt' is not a table of corners"),
    ("{}", r"process\.signoff = \{\} is not a table of corners"),
    ('["tt", "typical"]', r"process\.signoff = \['tt', 'typical'\] is not a table of corners"),
    ('{ tt = ["tt", "nominal"] }', r"process\.signoff\.tt = \['tt', 'nominal'\] must be \[process, passive corner\]"),
    ('{ tt = ["tt", "ll"] }', r"process\.signoff\.tt = \['tt', 'll'\] must be \[process, passive corner\].* typical, low, high"),
    ('{ tt = ["xx", "typical"] }', r"process\.signoff\.tt = \['xx', 'typical'\] must be"),
    ('{ tt = ["tt"] }', r"process\.signoff\.tt = \['tt'\] must be"),
    ('{ tt = ["tt", "typical", "typical"] }', r"process\.signoff\.tt = .* must be"),
    ('{ tt = "tt" }', r"process\.signoff\.tt = 'tt' must be"),
    ('{ tt = [1, 2] }', r"process\.signoff\.tt = \[1, 2\] must be"),
    ('{ "1tt" = ["tt", "typical"] }', r"process\.signoff\.1tt is not a corner name"),
])
def test_bad_signoff_corners_are_refused(tmp_path, value, pattern):
    refused(with_signoff(tmp_path, value), pattern)


def test_single_signoff_corner_is_accepted(tmp_path):
    assert load(with_signoff(tmp_path, '{ ss_hh = ["ss", "high"] }')).signoff_corners == {"ss_hh": ("ss", "high")}


# Stretch rows that the sizer buys

def test_stretch_rows_are_read():
    spec = load(COMMITTED)
    assert spec.stretch.buy == ("slew", "light_load_margin")
    assert spec.stretch.cload_light == pytest.approx(0.2e-12)
    assert spec.design.crossover_reserve_pct == 2.5


def test_an_unknown_stretch_row_is_refused(tmp_path):
    path = variant(tmp_path, 'buy = ["slew", "light_load_margin"]', 'buy = ["slew", "noise"]')
    refused(path, r"stretch\.buy holds 'noise', which is not one of slew, light_load_margin")


def test_a_stretch_row_named_twice_is_refused(tmp_path):
    refused(variant(tmp_path, 'buy = ["slew", "light_load_margin"]', 'buy = ["slew", "slew"]'), r"names 'slew' more than once")


def test_no_stretch_row_is_bought_when_the_list_is_empty(tmp_path):
    assert load(variant(tmp_path, 'buy = ["slew", "light_load_margin"]', "buy = []")).stretch.buy == ()


@pytest.mark.parametrize("light, accepted", [(1.0, True), (1.01, False)])
def test_the_light_load_lies_at_or_under_the_lightest_load_of_the_range(tmp_path, light, accepted):
    path = variant(tmp_path, "cload_light_pf = 0.2 ", f"cload_light_pf = {light} ")
    if accepted:
        assert load(path).stretch.cload_light == pytest.approx(light * 1e-12)
    else:
        refused(path, r"stretch\.cload_light_pf = 1\.01 must be at most load\.cload_min_pf = 1")


@pytest.mark.parametrize("reserve, accepted", [(99.9, True), (100, False), (-0.1, False)])
def test_the_crossover_reserve_is_a_percentage(tmp_path, reserve, accepted):
    path = variant(tmp_path, "crossover_reserve_pct = 2.5\n", f"crossover_reserve_pct = {reserve}\n")
    if accepted:
        assert load(path).design.crossover_reserve_pct == reserve
    else:
        refused(path, r"design\.crossover_reserve_pct")
