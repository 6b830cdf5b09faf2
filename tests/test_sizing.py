import dataclasses
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ondel import loop, method, search, spec, written
from ondel.description import GRID, RESISTOR_WIDTHS
from ondel.loop import Point, Prediction
from ondel.search import Attempt
from ondel.written import Design, Sized, SizingError
from ondel.topologies import miller

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "sensor_buffer.toml"
SIZING = ROOT / "designs" / "sensor_buffer" / "sizing.toml"


@pytest.fixture(scope="module")
def committed() -> dict:
    return tomllib.loads(SIZING.read_text())


def lengths_of(data: dict) -> tuple[float, float]:
    return data["devices"]["M1"]["l"], data["devices"]["M6"]["l"]


@pytest.fixture(scope="module")
def context(buffer, tables, committed) -> search.Context:
    return search.Context(buffer, tables, lengths_of(committed))


@pytest.fixture(scope="module")
def predictions(buffer, context, committed) -> list[Prediction]:
    """The committed devices at every point, with the card resistor and then the flat one, as written."""
    design = written.load_design(SIZING)
    return search.predict_both(design, context, headroom=True)


# Hand-made grid for the constraints

POINTS = {
    "tt_cold": Point("tt", "tt", "typical", -40.0, 1.62),
    "ss_hh_cold": Point("ss_hh", "ss", "high", -40.0, 1.62),
    "ss_ll_cold": Point("ss_ll", "ss", "low", -40.0, 1.62),
    "ss_hh_cold_high": Point("ss_hh", "ss", "high", -40.0, 1.98),
    "ss_hh_warm": Point("ss_hh", "ss", "high", 27.0, 1.62),
    "ff_ll_hot": Point("ff_ll", "ff", "low", 125.0, 1.62),
    "ff_hh_hot_high": Point("ff_hh", "ff", "high", 125.0, 1.98),
    "ff_ll_cold_high": Point("ff_ll", "ff", "low", -40.0, 1.98),
    "tt_hot": Point("tt", "tt", "typical", 125.0, 1.62),
}
COMFORTABLE = {
    "ugf_mhz": 14.0,
    "phase_margin_deg": 65.0,
    "phase_margin_deg_min_load": 70.0,
    "supply_current_ua": 60.0,
    "tail_vds_v": 0.3,
    "dc_gain_db": 75.0,
    "slew_v_per_us": 7.0,
    "phase_margin_deg_light_load": 60.0,
}


def hand_grid(changes: dict | None = None, order=None) -> list[Prediction]:
    """Every hand-made point at comfortable figures, with changes as {label: {figure: value}}."""
    changes = changes or {}
    labels = order or list(POINTS)
    return [Prediction(POINTS[label], {**COMFORTABLE, **changes.get(label, {})}, []) for label in labels]


def hand_design(input_area: float = 80.0, mirror_area: float = 30.0) -> Design:
    devices = {
        "M1": Sized("nfet_01v8_lvt", input_area / 2.0, 2.0, 8, "input"),
        "M3": Sized("pfet_01v8", mirror_area / 1.0, 1.0, 6, "mirror"),
    }
    return Design(devices, 1.3e-12, 12e3, 138e3, {}, {})


def rows_of(buffer, predictions, design=None) -> dict[str, search.Constraint]:
    return {row.name: row for row in search.constraints(buffer, design or hand_design(), predictions)}


def test_constraint_limits_are_the_specification(buffer):
    rows = search.constraints(buffer, hand_design(), hand_grid())
    assert [(row.name, row.sense, row.limit) for row in rows] == [
        ("crossover", "min", pytest.approx(10.25)),
        ("phase_margin", "min", pytest.approx(58.0)),
        ("phase_margin_min_load", "min", pytest.approx(58.0)),
        ("supply_current", "max", pytest.approx(98.5)),
        ("tail_vds", "min", pytest.approx(0.2)),
        ("dc_gain", "min", pytest.approx(66.0)),
        ("area_input", "min", pytest.approx(64.0)),
        ("area_mirror", "min", pytest.approx(25.0)),
        ("slew", "min", pytest.approx(5.0)),
        ("light_load_margin", "min", pytest.approx(55.0)),
    ]
    assert all(row.met and not row.binding for row in rows)


FIGURE_CASES = [
    # name, point, figure, value, met, binding
    # the row's 10 MHz and the specification's 2.5% extraction reserve
    ("crossover", "ss_hh_cold", "ugf_mhz", 10.24, False, False),
    ("crossover", "ss_hh_cold", "ugf_mhz", 10.26, True, True),
    ("crossover", "ss_hh_cold", "ugf_mhz", 10.45, True, True),
    ("crossover", "ss_hh_cold", "ugf_mhz", 10.46, True, False),
    ("phase_margin", "ss_ll_cold", "phase_margin_deg", 57.99, False, False),
    ("phase_margin", "ss_ll_cold", "phase_margin_deg", 58.01, True, True),
    ("phase_margin", "ss_ll_cold", "phase_margin_deg", 58.99, True, True),
    ("phase_margin", "ss_ll_cold", "phase_margin_deg", 59.01, True, False),
    ("phase_margin_min_load", "ff_hh_hot_high", "phase_margin_deg_min_load", 57.99, False, False),
    ("phase_margin_min_load", "ff_hh_hot_high", "phase_margin_deg_min_load", 58.01, True, True),
    ("phase_margin_min_load", "ff_hh_hot_high", "phase_margin_deg_min_load", 58.99, True, True),
    ("phase_margin_min_load", "ff_hh_hot_high", "phase_margin_deg_min_load", 59.01, True, False),
    # the row's 100 uA less the specification's 1.5% extraction reserve, binding within 1% of that
    ("supply_current", "ff_ll_hot", "supply_current_ua", 98.51, False, False),
    ("supply_current", "ff_ll_hot", "supply_current_ua", 98.49, True, True),
    ("supply_current", "ff_ll_hot", "supply_current_ua", 97.52, True, True),
    ("supply_current", "ff_ll_hot", "supply_current_ua", 97.51, True, False),
    ("tail_vds", "ss_ll_cold", "tail_vds_v", 0.1999, False, False),
    ("tail_vds", "ss_ll_cold", "tail_vds_v", 0.2001, True, True),
    ("tail_vds", "ss_ll_cold", "tail_vds_v", 0.2049, True, True),
    ("tail_vds", "ss_ll_cold", "tail_vds_v", 0.2051, True, False),
    ("dc_gain", "ff_hh_hot_high", "dc_gain_db", 65.99, False, False),
    ("dc_gain", "ff_hh_hot_high", "dc_gain_db", 66.01, True, True),
    ("dc_gain", "ff_hh_hot_high", "dc_gain_db", 66.99, True, True),
    ("dc_gain", "ff_hh_hot_high", "dc_gain_db", 67.01, True, False),
    ("slew", "tt_cold", "slew_v_per_us", 4.99, False, False),
    ("slew", "tt_cold", "slew_v_per_us", 5.0, True, True),
    ("slew", "tt_cold", "slew_v_per_us", 5.01, True, False),
    ("light_load_margin", "ff_ll_hot", "phase_margin_deg_light_load", 54.99, False, False),
    ("light_load_margin", "ff_ll_hot", "phase_margin_deg_light_load", 55.0, True, True),
    ("light_load_margin", "ff_ll_hot", "phase_margin_deg_light_load", 55.01, True, False),
]


@pytest.mark.parametrize("name, label, figure, value, met, binding", FIGURE_CASES)
def test_constraint_at_its_limit(buffer, name, label, figure, value, met, binding):
    rows = rows_of(buffer, hand_grid({label: {figure: value}}))
    row = rows[name]
    assert (row.value, row.at) == (pytest.approx(value), POINTS[label].name + " (card)")
    assert (row.met, row.binding) == (met, binding)
    others = [other for other in rows.values() if other.name != name]
    assert all(other.met and not other.binding for other in others)


@pytest.mark.parametrize("name, area, met, binding", [
    ("area_input", 63.99, False, False),
    ("area_input", 64.01, True, True),
    ("area_input", 64.63, True, True),
    ("area_input", 64.65, True, False),
    ("area_mirror", 24.99, False, False),
    ("area_mirror", 25.01, True, True),
    ("area_mirror", 25.24, True, True),
    ("area_mirror", 25.26, True, False),
])
def test_area_constraint_at_its_limit(buffer, name, area, met, binding):
    design = hand_design(input_area=area) if name == "area_input" else hand_design(mirror_area=area)
    row = rows_of(buffer, hand_grid(), design)[name]
    assert row.value == pytest.approx(area)
    assert (row.met, row.binding) == (met, binding)


def test_tail_headroom_is_held_at_the_cold_slow_low_supply_points_only(buffer):
    away = {label: {"tail_vds_v": 0.05} for label in ("tt_cold", "ss_hh_cold_high", "ss_hh_warm", "ff_ll_hot")}
    row = rows_of(buffer, hand_grid(away))["tail_vds"]
    assert row.met and row.value == pytest.approx(0.3)
    assert row.at in (POINTS["ss_hh_cold"].name + " (card)", POINTS["ss_ll_cold"].name + " (card)")


def test_dc_gain_is_held_at_the_hot_fast_points_only(buffer):
    away = {label: {"dc_gain_db": 50.0} for label in ("ff_ll_cold_high", "tt_hot", "ss_hh_cold")}
    row = rows_of(buffer, hand_grid(away))["dc_gain"]
    assert row.met and row.value == pytest.approx(75.0)
    row = rows_of(buffer, hand_grid({"ff_ll_hot": {"dc_gain_db": 65.9}}))["dc_gain"]
    assert not row.met and row.at == POINTS["ff_ll_hot"].name + " (card)"


@pytest.mark.parametrize("order", [list(POINTS), list(reversed(POINTS))], ids=["forward", "reversed"])
def test_constraint_takes_the_worse_of_two_points_in_either_order(buffer, order):
    changes = {
        "ss_hh_cold": {"tail_vds_v": 0.25, "ugf_mhz": 10.5, "supply_current_ua": 80.0},
        "ss_ll_cold": {"tail_vds_v": 0.21, "ugf_mhz": 11.0, "supply_current_ua": 90.0},
    }
    rows = rows_of(buffer, hand_grid(changes, order))
    assert (rows["tail_vds"].value, rows["tail_vds"].at) == (pytest.approx(0.21), POINTS["ss_ll_cold"].name + " (card)")
    assert (rows["crossover"].value, rows["crossover"].at) == (pytest.approx(10.5), POINTS["ss_hh_cold"].name + " (card)")
    assert (rows["supply_current"].value, rows["supply_current"].at) == (pytest.approx(90.0), POINTS["ss_ll_cold"].name + " (card)")


@pytest.mark.parametrize("label", ["tt_cold", "tt_hot"])
def test_margin_that_is_not_a_number_is_missed(buffer, label):
    rows = rows_of(buffer, hand_grid({label: {"phase_margin_deg": math.nan}}))
    row = rows["phase_margin"]
    assert math.isnan(row.value) and row.at == POINTS[label].name + " (card)"
    assert not row.met and not row.binding


# Worst point of a figure

def two_points(first: float, second: float) -> Attempt:
    return Attempt(None, None, hand_design(), [
        Prediction(POINTS["tt_cold"], {"figure": first}, []),
        Prediction(POINTS["tt_hot"], {"figure": second}, []),
    ])


@pytest.mark.parametrize("pick, low_wins", [(min, True), (max, False)])
def test_worst_picks_the_right_point_in_either_order(pick, low_wins):
    low, high = 10.5, 11.0
    for first, second in ((low, high), (high, low)):
        value, point = two_points(first, second).worst("figure", pick=pick)
        wanted = low if low_wins else high
        assert value == wanted
        assert point == (POINTS["tt_cold"] if first == wanted else POINTS["tt_hot"])


@pytest.mark.parametrize("pick", [min, max])
def test_worst_reports_a_missing_figure_as_the_worst(pick):
    for first, second, where in ((math.nan, 70.0, "tt_cold"), (70.0, math.nan, "tt_hot")):
        value, point = two_points(first, second).worst("figure", pick=pick)
        assert math.isnan(value) and point == POINTS[where]


def test_worst_over_no_point_is_refused():
    with pytest.raises(SizingError, match="no grid point carries figure"):
        two_points(1.0, 2.0).worst("figure", where=lambda point: point.process == "ff")


# Loop figures on textbook loops

def one_pole(gain: float, pole: float, frequency):
    return gain / (1 + 1j * frequency / pole)


def test_figures_of_a_one_pole_loop():
    found = loop.loop_figures(loop.FREQUENCIES, one_pole(1000.0, 1e4, loop.FREQUENCIES))
    crossover = 1e4 * math.sqrt(1000.0**2 - 1)
    assert found["dc_gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert found["ugf_hz"] == pytest.approx(crossover, rel=1e-3)
    assert found["phase_margin_deg"] == pytest.approx(180 - math.degrees(math.atan(crossover / 1e4)), abs=0.05)


def test_figures_of_a_two_pole_loop():
    gain, first, second = 1e4, 1e3, 2e7
    frequency = loop.FREQUENCIES
    found = loop.loop_figures(frequency, gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second)))

    # |T| = 1 is a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    assert 60 < margin < 70
    assert found["dc_gain_db"] == pytest.approx(80.0, abs=1e-3)
    assert found["ugf_hz"] == pytest.approx(crossover, rel=1e-3)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("gain, pole", [(0.5, 1e4), (1e6, 1e6)], ids=["below_1", "above_1_throughout"])
def test_loop_that_never_falls_through_1_has_no_crossover(gain, pole):
    found = loop.loop_figures(loop.FREQUENCIES, one_pole(gain, pole, loop.FREQUENCIES))
    assert found["ugf_hz"] == 0.0
    assert math.isnan(found["phase_margin_deg"])


def test_loop_that_crosses_three_times_is_judged_at_its_last_fall():
    # A resonance at 30 MHz with Q = 10 lifts the loop above 1 again after its first crossing
    frequency = loop.FREQUENCIES
    resonance = 1 / ((1j * frequency / 3e7) ** 2 + 1j * frequency / 3e7 / 10 + 1)
    found = loop.loop_figures(frequency, one_pole(1000.0, 1e4, frequency) * resonance)
    assert found["ugf_hz"] == pytest.approx(33.85e6, rel=0.01)
    assert found["phase_margin_deg"] < 0


def test_positive_feedback_has_no_margin():
    found = loop.loop_figures(loop.FREQUENCIES, -one_pole(1000.0, 1e4, loop.FREQUENCIES))
    assert math.isnan(found["phase_margin_deg"])


# Loop model against Eq. 1

@pytest.fixture(scope="module")
def nominal(buffer, context, committed):
    point = Point("tt", "tt", "typical", 27.0, 1.8)
    return loop.operating_point(written.load_design(SIZING), buffer, context.nominal, point, card=False)


def test_loop_gain_is_eq1_with_an_ideal_mirror_and_no_device_capacitance(nominal):
    ops, _ = nominal
    bare = {name: dataclasses.replace(op, charges=np.zeros((3, 3)), cgso=0.0, cgdo=0.0, cdb=0.0, csb=0.0, gds=0.0)
            for name, op in ops.items()}
    bare["M2"] = dataclasses.replace(bare["M2"], gm=ops["M1"].gm, gmbs=ops["M1"].gmbs)
    for name in ("M3", "M4"):
        bare[name] = dataclasses.replace(bare[name], gm=1.0)
    cc, rz, c1, cload = 1.3e-12, 12e3, 150e-15, 5e-12
    frequency = np.array([1e3, 1e5, 1e6, 1e7, 3e7, 1e8, 1e9])

    found = loop.loop_gain(frequency, bare, cc, rz, cload, c1)
    # Eq. 1 carries the sign of the inverting path, the loop gain its opposite
    paper = -method.loop_gain(2j * np.pi * frequency, ops["M1"].gm, ops["M6"].gm, cc, rz, c1, cload)
    assert np.allclose(found, paper, rtol=1e-6, atol=0)
    assert not np.allclose(found, -paper, rtol=0.5, atol=0)


def test_dc_gain_is_the_product_of_the_stage_gains(nominal):
    ops, levels = nominal
    found = loop.loop_gain(np.array([1e-3]), ops, levels["cc"], levels["rz"], 5e-12, 20e-15)[0]
    stages = ops["M1"].gm * ops["M6"].gm / ((ops["M2"].gds + ops["M4"].gds) * (ops["M6"].gds + ops["M7"].gds))
    assert found.real == pytest.approx(stages, rel=2e-3)
    assert abs(found.imag) < 1e-6 * found.real


# Compensation of the committed sizing

def test_compensation_follows_eq6_then_eq2(committed, context):
    compensation = committed["compensation"]
    gbw = 2 * math.pi * committed["search"]["gbw_mhz"] * 1e6
    gm1, gm2 = compensation["gm1_us"] * 1e-6, compensation["gm2_us"] * 1e-6
    c2, cc = compensation["c2_pf"] * 1e-12, compensation["cc_eq6_pf"] * 1e-12

    # Figures are written to four digits
    assert cc == pytest.approx(method.eq6_gbw(gm1, 1.0) / gbw, rel=2e-3)
    assert compensation["rz_eq2_kohm"] * 1e3 == pytest.approx(method.eq2_rz(gm2, c2, cc), rel=2e-3)
    assert 0 < c2 - 5e-12 < 0.5e-12

    # Drawn values against the tables and their targets
    devices = committed["devices"]
    tables = context.nominal
    side = devices["CC"]
    assert compensation["cc_pf"] * 1e-12 == pytest.approx(
        tables.capacitance(side["w"], side["l"]) * side.get("count", 1), rel=1e-3)
    assert compensation["cc_pf"] == pytest.approx(compensation["cc_eq6_pf"], rel=2e-3)
    rz = tables.resistance(devices["RZ"]["w"], devices["RZ"]["l"], card=False)
    rb = tables.resistance(devices["RB"]["w"], devices["RB"]["l"], card=False)
    assert compensation["rz_kohm"] * 1e3 == pytest.approx(rz, rel=1e-3)
    assert compensation["rz_kohm"] == pytest.approx(compensation["rz_eq2_kohm"], rel=2e-3)
    assert compensation["rb_kohm"] * 1e3 == pytest.approx(rb, rel=1e-3)


def test_rb_is_drawn_as_rz_is(committed, buffer):
    devices = committed["devices"]
    assert devices["RB"]["kind"] == devices["RZ"]["kind"] == "res_xhigh_po"
    assert devices["RB"]["w"] == devices["RZ"]["w"] == buffer.design.resistor_width_um
    assert devices["RZ"]["w"] in RESISTOR_WIDTHS and devices["RZ"]["w"] <= 1.41


def test_committed_predictions_are_the_written_ones(predictions, committed):
    assert len(predictions) == len(committed["point"]) == 84
    for found, stored in zip(predictions, committed["point"]):
        point = found.point
        assert (point.corner, point.temp, point.vdd) == (stored["corner"], stored["temp_c"], stored["vdd_v"])
        assert stored["resistor"] == ("card" if found.card else "flat")
        for figure, value in found.figures.items():
            assert value == pytest.approx(stored[figure], rel=1e-3, abs=1e-9), (point.name, figure)
        assert found.blocked == stored["blocked"], point.name


# The search's devices and the written ones

@pytest.fixture(scope="module")
def searched(buffer, context, committed) -> dict:
    """One attempt at the committed search targets, predicted and rendered as ondel size writes it."""
    targets = committed["search"]
    found = search.attempt(context, search._targets(committed, ("search", "exact"), SIZING))
    design = written.devices_from_optimum(found.optimum, buffer, context.nominal, context.lengths, found.targets.gbw)
    points = [loop.predict(design, buffer, context.at(point), point) for point in context.points]
    result = {
        "search": found,
        "searched": {"searched_up_to_v_per_us": targets["slew_searched_up_to_v_per_us"]},
        "design": design,
        "predictions": points,
        "constraints": search.constraints(buffer, design, points),
    }
    return {"result": result, "text": written.render(result, buffer, "specs/sensor_buffer.toml", "build/char")}


def test_written_devices_are_the_searched_ones(searched, context):
    result = searched["result"]
    found = result["search"]
    assert result["design"] == found.design
    assert result["design"] == search.search_design(context, found.optimum, found.targets.gbw)


def test_written_compensation_is_eq6_then_eq2(searched, buffer):
    design = searched["result"]["design"]
    gbw = searched["result"]["search"].targets.gbw
    targets = design.targets
    assert targets["cc_eq6"] == pytest.approx(targets["gm1"] / gbw, rel=1e-12)
    assert targets["rz_eq2"] == pytest.approx(method.eq2_rz(targets["gm2"], targets["c2"], targets["cc_eq6"]), rel=1e-12)
    assert targets["c2"] > buffer.cload
    assert design.cc == pytest.approx(targets["cc_eq6"], rel=2e-3)
    assert design.rz == pytest.approx(targets["rz_eq2"], rel=2e-3)
    assert design.devices["RB"].w == design.devices["RZ"].w == buffer.design.resistor_width_um


def test_mirror_area_is_held_on_the_mirror_own_curve(searched, context, buffer):
    optimum = searched["result"]["search"].optimum
    mirror = context.stages.mirror
    stage2 = context.stages.curves[1]
    assert mirror.length == buffer.design.mirror_length_um != stage2.length
    share = 1 + optimum.x
    own = share * buffer.design.min_mirror_area_um2 / mirror.length * mirror.current_density(optimum.vgs2)
    stage = share * buffer.design.min_mirror_area_um2 / stage2.length * stage2.current_density(optimum.vgs2)
    assert optimum.bounds["area_mirror"] == pytest.approx(own, rel=1e-9)
    assert abs(stage / own - 1) > 0.1
    mirror_device = searched["result"]["design"].devices["M3"]
    assert mirror_device.l == buffer.design.mirror_length_um
    assert mirror_device.w * mirror_device.l >= buffer.design.min_mirror_area_um2


# Drawing helpers

@pytest.mark.parametrize("width, finger_max, even, total, fingers", [
    (10.0, 5.0, False, 10.0, 2),
    (10.001, 5.0, False, 10.005, 3),
    (10.001, 5.0, True, 10.02, 4),
    (4.999, 5.0, True, 5.0, 2),
    (0.42, 5.0, False, 0.42, 1),
])
def test_fingers_cover_the_width_on_the_grid(width, finger_max, even, total, fingers):
    found, count = written._fingers(width, finger_max, even)
    assert (found, count) == (pytest.approx(total), fingers)
    assert found >= width and found / count <= finger_max + 1e-9
    assert abs(found / count / GRID - round(found / count / GRID)) < 1e-6


def test_mim_splits_above_30_um():
    per_area, grow = 2e-15, 0.1
    side, count = written._mim(1.0e-12, per_area, grow)
    assert count == 1 and per_area * (side + grow) ** 2 == pytest.approx(1.0e-12, rel=1e-3)
    side, count = written._mim(per_area * 30.2**2 * 1.001, per_area, grow)
    assert count == 2 and side <= 30.0


def test_resistor_shorter_than_the_kit_allows_is_refused(context):
    with pytest.raises(SizingError, match="shorter than 0.51 um"):
        written._resistor_length(context.nominal, 1.41, 100.0)


# The written sizing

def test_header_names_the_command(searched):
    lines = searched["text"].splitlines()
    assert lines[0] == "# Written by `ondel size specs/sensor_buffer.toml` from the tables in build/char; do not edit."
    assert SIZING.read_text().splitlines()[0] == lines[0]


def long_sizes(result: dict) -> dict:
    """The searched result with sizes that need five and six digits on the grid."""
    design = result["design"]
    devices = dict(design.devices)
    devices["M6"] = dataclasses.replace(devices["M6"], w=124.875, nf=25)
    devices["RB"] = dataclasses.replace(devices["RB"], l=93.455)
    devices["CC"] = dataclasses.replace(devices["CC"], w=25.265, l=25.265)
    return {**result, "design": dataclasses.replace(design, devices=devices)}


@pytest.mark.parametrize("sizes", ["searched", "long"])
def test_devices_are_written_exactly_on_the_grid(searched, buffer, sizes):
    result = searched["result"] if sizes == "searched" else long_sizes(searched["result"])
    design = result["design"]
    drawn = tomllib.loads(written.render(result, buffer, "specs/sensor_buffer.toml", "build/char"))["devices"]
    assert list(drawn) == list(design.devices)
    for name, sized in design.devices.items():
        fields = drawn[name]
        assert (fields["w"], fields["l"]) == (sized.w, sized.l), name
        for size in (fields["w"], fields["l"], fields["w"] / fields.get("nf", 1)):
            assert abs(size / GRID - round(size / GRID)) < 1e-6, (name, size)
        assert fields.get("nf", 1) == sized.nf and fields.get("count", 1) == sized.count


def significant_digits(text: str) -> int:
    mantissa = text.split("e")[0].lstrip("-")
    if mantissa.endswith(".0"):
        mantissa = mantissa[:-2]
    return len(mantissa.replace(".", "").lstrip("0"))


def test_every_figure_has_four_significant_digits(searched):
    number = re.compile(r"^(\w+) = (-?[0-9][0-9.e+-]*)$")
    table = ""
    checked = 0
    for line in searched["text"].splitlines():
        if line.startswith("["):
            table = line
        match = number.match(line)
        if match and not table.startswith(("[devices.", "[search.exact]")):
            value = match.group(2)
            assert significant_digits(value) <= 4, line
            checked += 1
    assert checked > 500


def test_written_sizing_builds(searched, tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(searched["text"])
    block = miller.build(miller.load_sizing(path))
    design = searched["result"]["design"]
    placed = {device.name: device for device in block.devices}
    for name, sized in design.devices.items():
        assert (placed[name].w, placed[name].l) == (pytest.approx(sized.w), pytest.approx(sized.l)), name


def test_written_constraints_and_points_read_back(searched):
    data = tomllib.loads(searched["text"])
    rows = searched["result"]["constraints"]
    assert [row["name"] for row in data["constraint"]] == [row.name for row in rows]
    assert data["binding"] == [row.name for row in rows if row.binding]
    assert data["missed"] == [row.name for row in rows if not row.met]
    assert len(data["point"]) == 42


# Headroom at the cold, slow, lowest supply

def cold_slow(predictions, vdd=1.62):
    return [found for found in predictions
            if found.card and found.point.process == "ss" and found.point.temp == -40 and found.point.vdd == vdd]


def test_tail_keeps_its_floor_at_half_the_supply(predictions):
    chosen = cold_slow(predictions)
    assert [found.point.corner for found in chosen] == ["ss_hh", "ss_ll"]
    for found in chosen:
        assert found.figures["tail_vds_v"] >= 0.2, found.point.name


def test_step_extremes_blocked_at_the_lowest_supply_are_named(predictions, buffer, context, committed):
    design = written.load_design(SIZING)
    for found in cold_slow(predictions):
        point = found.point
        _, low = loop.operating_point(design, buffer, context.at(point), point, True, point.vdd / 2 - 0.25)
        assert low["tail_vds"] < low["tail_saturation"]
        assert f"low: tail at {low['tail_vds']:.3f} V" in found.blocked
        assert any(entry.startswith("high: input pair at ") for entry in found.blocked)
        assert not any(entry.startswith(("low: input pair", "high: tail")) for entry in found.blocked)
    for found in cold_slow(predictions, vdd=1.98):
        assert found.blocked == [], found.point.name


# Specifications that no sizing meets

def variant(tmp_path: Path, old: str, new: str) -> spec.Spec:
    text = SPEC.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    return spec.load(path)


def test_supply_row_out_of_reach_is_refused(tmp_path, tables, committed):
    specification = variant(tmp_path, "supply_current_ua = 100", "supply_current_ua = 10")
    said = []
    with pytest.raises(SizingError) as caught:
        search.size_block(specification, tables, lengths_of(committed), report=said.append)
    assert str(caught.value).startswith("supply_current and crossover: ")
    assert re.search(r"above 10 uA less its reserve \(9\.[89] uA\)", str(caught.value))
    assert not any("V/us at the nominal point" in line for line in said)


def test_margin_floor_out_of_reach_is_refused(tmp_path, tables, committed):
    specification = variant(tmp_path, "phase_margin_worst_deg = 58", "phase_margin_worst_deg = 89")
    with pytest.raises(SizingError, match=r"^phase_margin: no Eq\. 7 margin up to 86 degrees .* at 89 degrees"):
        search.size_block(specification, tables, lengths_of(committed), report=lambda line: None)


def test_eq7_margin_out_of_reach_is_refused(tmp_path, tables, committed):
    specification = variant(tmp_path, "phase_margin_deg = 71.6", "phase_margin_deg = 89.9")
    with pytest.raises(SizingError, match=r"Eq\. 7 margin 89\.90 degrees: .*phase_margin: bracket"):
        search.size_block(specification, tables, lengths_of(committed), report=lambda line: None)
