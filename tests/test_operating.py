import dataclasses
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ondel import bench, characterise, loop, operating
from ondel.characterise import CharacteriseError
from ondel.operating import Device, Tables
from ondel.loop import Point
from ondel.written import Design, Sized

ROOT = Path(__file__).parents[1]
SIZING = ROOT / "designs" / "sensor_buffer" / "sizing.toml"
NETLIST = ROOT / "build" / "sensor_buffer" / "sensor_buffer.spice"
CASES = Path(__file__).parent / "cases"
LOOP = ROOT / "benches" / "loop.spice"

NOMINAL = Point("tt", "tt", "typical", 27.0, 1.8)
COLD_SLOW = {
    "ss_hh": Point("ss_hh", "ss", "high", -40.0, 1.62),
    "ss_ll": Point("ss_ll", "ss", "low", -40.0, 1.62),
}
FOLLOWER_GATE = 0.81
STEP = 0.5


@pytest.fixture(scope="module")
def design() -> Design:
    data = tomllib.loads(SIZING.read_text())
    devices = {
        name: Sized(fields["kind"], fields["w"], fields["l"], fields.get("nf", 1), fields.get("group"), fields.get("count", 1))
        for name, fields in data["devices"].items()
    }
    compensation = data["compensation"]
    return Design(devices, compensation["cc_pf"] * 1e-12, compensation["rz_kohm"] * 1e3, compensation["rb_kohm"] * 1e3, {}, {})


def point_tables(tables: Path, point: Point) -> Tables:
    return Tables(tables, point.process, point.passives, point.temp)


@pytest.fixture(scope="module")
def pair(tables) -> Device:
    """The input pair's device at tt and 27 C."""
    return Tables(tables, "tt", "typical", 27).device("nfet_01v8_lvt", 2.0)


# Table rows read without Device

def row_index(table, vds: float, vsb: float = 0.0) -> int:
    return int(np.flatnonzero((np.abs(table.vds - vds) < 1e-9) & (np.abs(table.vsb - vsb) < 1e-9))[0])


def row_vgs(table, row: int, density: float) -> float:
    """V_GS of one sweep at a current density, by log interpolation over its rising part above 0.2 V."""
    usable = table.vgs >= 0.2
    current = table.raw["id"][row][usable] / table.width
    assert np.all(np.diff(current) > 0)
    return float(np.interp(math.log(density), np.log(current), table.vgs[usable]))


def row_figure(table, row: int, name: str, vgs: float) -> float:
    return float(np.interp(vgs, table.vgs, table.raw[name][row])) / table.width


DENSITY = 0.16e-6   # A/um, near the input pair's at the nominal point


# V_DS rows

def test_vgs_at_each_row_is_that_row(pair):
    table = pair.table
    for vds in (0.25, 0.9):
        assert pair.vgs_at(DENSITY, vds) == pytest.approx(row_vgs(table, row_index(table, vds), DENSITY), abs=1e-9)


def test_vgs_is_linear_between_rows_held_below_and_extrapolated_above(pair):
    table = pair.table
    vgs = {vds: row_vgs(table, row_index(table, vds), DENSITY) for vds in (0.15, 0.5, 0.9, 1.3)}
    # Drain-induced barrier lowering: less V_GS at the higher V_DS
    assert 0.001 < vgs[0.5] - vgs[0.9] < 0.1
    assert pair.vgs_at(DENSITY, 0.7) == pytest.approx((vgs[0.5] + vgs[0.9]) / 2, abs=1e-9)
    assert pair.vgs_at(DENSITY, 0.1) == pytest.approx(vgs[0.15], abs=1e-9)
    assert pair.vgs_at(DENSITY, 1.5) == pytest.approx(-0.5 * vgs[0.9] + 1.5 * vgs[1.3], abs=1e-9)
    assert pair.vgs_at(DENSITY, 3.0) == pytest.approx(-1.5 * vgs[0.9] + 2.5 * vgs[1.3], abs=1e-9)


def test_current_is_interpolated_in_its_logarithm_between_rows(pair):
    table = pair.table
    vgs, width = 0.45, 36.04
    low = row_figure(table, row_index(table, 0.5), "id", vgs) * width
    high = row_figure(table, row_index(table, 0.9), "id", vgs) * width
    assert pair.current_at(vgs, width, 0.5) == pytest.approx(low, rel=1e-9)
    assert pair.current_at(vgs, width, 0.9) == pytest.approx(high, rel=1e-9)
    assert pair.current_at(vgs, width, 0.7) == pytest.approx(math.sqrt(low * high), rel=1e-9)


def test_figures_at_a_current_scale_with_the_width(pair):
    table = pair.table
    row = row_index(table, 0.25)
    width = 36.04
    found = pair.at_current(DENSITY * width, width, 8, 0.25)
    vgs = row_vgs(table, row, DENSITY)
    assert found.vgs == pytest.approx(vgs, abs=1e-9)
    for name, value in (("gm", found.gm), ("gds", found.gds), ("gmbs", found.gmbs), ("cgso", found.cgso)):
        assert value == pytest.approx(row_figure(table, row, name, vgs) * width, rel=1e-6), name
    doubled = pair.at_current(2 * DENSITY * width, 2 * width, 16, 0.25)
    assert doubled.gm == pytest.approx(2 * found.gm, rel=1e-9)
    assert found.gamma == pytest.approx(found.gm / (DENSITY * width), rel=1e-12)


def test_charge_matrix_keeps_bsim4_signs_and_is_not_reciprocal(pair):
    table = pair.table
    row = row_index(table, 0.25)
    width = 36.04
    found = pair.at_current(DENSITY * width, width, 8, 0.25)
    vgs = found.vgs
    for terminals in ("gg", "gd", "gs", "dg", "dd", "ds", "sg", "sd", "ss"):
        wanted = row_figure(table, row, "c" + terminals, vgs) * width
        assert found.capacitance(terminals[0], terminals[1]) == pytest.approx(wanted, rel=1e-6, abs=1e-22), terminals

    # dQ_row/dV_column with the bulk as reference: the gate's own term positive, its source term negative
    assert found.capacitance("g", "s") < 0 < found.capacitance("g", "g")
    assert abs(found.capacitance("d", "g")) > 10 * abs(found.capacitance("g", "d"))
    assert found.cgg == pytest.approx(found.capacitance("g", "g") + found.cgso + found.cgdo, rel=1e-12)


@pytest.mark.parametrize("fingers, drain, source", [(1, 1.0, 1.0), (3, 2 / 3, 2 / 3), (8, 0.5, 5 / 8)])
def test_junctions_follow_the_shared_diffusions(pair, fingers, drain, source):
    table = pair.table
    width = 36.04
    found = pair.at_current(DENSITY * width, width, fingers, 0.25)
    row = row_index(table, 0.25)
    assert found.cdb == pytest.approx(row_figure(table, row, "capbd", found.vgs) * width * drain, rel=1e-6)
    assert found.csb == pytest.approx(row_figure(table, row, "capbs", found.vgs) * width * source, rel=1e-6)


def test_current_outside_the_table_is_refused(pair):
    width = 10.0
    low, high = pair.density_range(0.25)
    assert low <= pair.min_density() < pair.max_density() <= high
    pair.at_current(0.99 * high * width, width, 2, 0.25)
    pair.at_current(1.01 * low * width, width, 2, 0.25)
    for density in (1.01 * high, 0.99 * low):
        with pytest.raises(CharacteriseError, match="lies outside the table"):
            pair.at_current(density * width, width, 2, 0.25)
    for current, size in ((0.0, width), (-1e-6, width), (1e-6, 0.0)):
        with pytest.raises(CharacteriseError, match="must be positive"):
            pair.at_current(current, size, 2, 0.25)


def test_garbled_table_is_refused(pair):
    table = pair.table
    flat = dataclasses.replace(table, raw={**table.raw, "id": np.full_like(table.raw["id"], 1e-9)})
    with pytest.raises(CharacteriseError, match="I_D rises with V_GS over fewer than four points"):
        Device(flat)

    biased = dataclasses.replace(table, vsb=np.full_like(table.vsb, 0.2))
    with pytest.raises(CharacteriseError, match="no sweep with the source on the bulk"):
        Device(biased)

    plain = np.flatnonzero(table.vsb == 0)
    unbiased = dataclasses.replace(table, vds=table.vds[plain], vsb=table.vsb[plain],
                                   raw={name: value[plain] for name, value in table.raw.items()})
    with pytest.raises(CharacteriseError, match="no sweep with the source above the bulk"):
        Device(unbiased).body_shift(DENSITY, 0.2)


# Body effect

def test_body_shift_is_the_swept_difference_and_linear(pair):
    table = pair.table
    swept = row_vgs(table, row_index(table, 0.25, 0.2), DENSITY) - row_vgs(table, row_index(table, 0.25), DENSITY)
    assert swept > 0.01
    assert pair.body_shift(DENSITY, 0.2) == pytest.approx(swept, abs=1e-9)
    assert pair.body_shift(DENSITY, 0.1) == pytest.approx(swept / 2, abs=1e-9)
    assert pair.body_shift(DENSITY, 0.0) == 0.0


def test_follower_vgs_is_its_own_fixed_point(pair):
    vgs = operating.source_follower_vgs(pair, DENSITY, 0.25, FOLLOWER_GATE)
    plain = pair.vgs_at(DENSITY, 0.25)
    assert vgs > plain + 0.01
    assert vgs == pytest.approx(plain + pair.body_shift(DENSITY, FOLLOWER_GATE - vgs), abs=1e-6)


# Beta multiplier

def test_beta_multiplier_meets_its_loop_equation(tables):
    beta = Tables(tables, "tt", "typical", 27).device("nfet_01v8", 2.0)
    width, k, resistance = 40.0, 8, 138e3
    current = operating.solve_beta_multiplier(beta, beta, width, k, resistance)
    ratioed = current / (k * width)
    residual = (beta.vgs_at(current / width, 0.5) - beta.vgs_at(ratioed, 0.5) - beta.body_shift(ratioed, current * resistance)
            - current * resistance)
    assert abs(residual) < 1e-6
    assert 0.3e-6 < current < 1e-6


def test_beta_multiplier_without_an_operating_point_is_refused(tables):
    beta = Tables(tables, "tt", "typical", 27).device("nfet_01v8", 2.0)
    with pytest.raises(CharacteriseError, match="no operating point within the tables with RB = 1 Ohm"):
        operating.solve_beta_multiplier(beta, beta, 40.0, 8, 1.0)


# Resistor model card

def kit() -> Path:
    """The kit's sky130A folder."""
    return characterise.library_path().parents[2]


def models(text: str) -> dict[str, dict[str, str]]:
    """Parameters of each .model line of a card."""
    found = {}
    for name, rest in re.findall(r"(?im)^\.model\s+(\w+)\s+r\s+(.*)$", text):
        found[name] = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", rest))
    return found


BODY_TC1 = re.compile(r"^\{(-[0-9.]+e-[0-9]+)-([0-9.]+e-[0-9]+)\*(\w+)\}$")


def card() -> dict:
    """The res_xhigh_po card of the kit's reference library, and the combined library that the benches load."""
    reference = (kit() / "libs.ref" / "sky130_fd_pr" / "spice" / "sky130_fd_pr__res_xhigh_po.model.spice").read_text()
    continuous = kit() / "libs.tech" / "combined" / "continuous"
    resistors = (continuous / "models_resistors.spice").read_text()
    start = resistors.index(".subckt  sky130_fd_pr__res_xhigh_po ")
    combined = resistors[start:resistors.index(".ends sky130_fd_pr__res_xhigh_po", start)]

    sheets = {}
    for passives, name in (("typical", "nom"), ("high", "high"), ("low", "low")):
        text = (continuous / f"parameters_res_{name}.spice").read_text()
        base, step = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([0-9.]+)\+corner_factor\*(-?[0-9.]+)\}", text).groups()
        # bench.header sets corner_factor = 1
        sheets[passives] = float(base) + float(step)
    return {
        "reference": models(reference),
        "rsheet": float(re.search(r"(?m)^\+\s*rsheet\s*=\s*([0-9.]+)", reference).group(1)),
        "combined": models(combined),
        "sheets": sheets,
    }


def body_tc1(model: dict[str, str], variable: str) -> tuple[float, float]:
    match = BODY_TC1.match(model["tc1"].replace("*rsheet", "").replace(" ", ""))
    assert match, model["tc1"]
    assert match.group(3) == variable, model["tc1"]
    return float(match.group(1)), float(match.group(2))


def test_card_constants_are_the_kit_ones():
    found = card()
    reference, combined = found["reference"], found["combined"]
    assert {"resbody", "reshead"} <= reference.keys() and {"resbody", "reshead"} <= combined.keys()
    for library in (reference, combined):
        assert float(library["resbody"]["tnom"]) == float(library["reshead"]["tnom"]) == operating.CARD_TNOM
        assert (float(library["reshead"]["tc1"]), float(library["reshead"]["tc2"])) == operating.CARD_HEADS
        assert float(library["resbody"]["tc2"]) == operating.CARD_BODY[1]

    # The body's tc1 falls with the sheet resistance, which is 2000 Ohm at the typical corner
    fixed, slope = body_tc1(combined["resbody"], "sw_sky130_fd_pr__res_xhigh_po_rs")
    assert (fixed, slope) == body_tc1(reference["resbody"], "sky130_fd_pr__res_xhigh_po__var_mult")
    assert found["rsheet"] == found["sheets"]["typical"] == 2000.0
    assert operating.CARD_BODY[0] == pytest.approx(fixed - slope * found["sheets"]["typical"], rel=1e-12)


def test_card_factor_at_125_c_by_hand(tables):
    # 100 K above the card's 25 C
    assert operating.card_factor(operating.CARD_BODY, 125) == pytest.approx(1 - 2.47e-3 * 100 + 2.7e-6 * 100**2, rel=1e-12)
    assert operating.card_factor(operating.CARD_BODY, 125) == pytest.approx(0.780, rel=1e-12)
    assert operating.card_factor(operating.CARD_HEADS, 125) == pytest.approx(1 - 4.3e-4 * 100 - 1.3e-5 * 100**2, rel=1e-12)
    assert operating.card_factor(operating.CARD_HEADS, 125) == pytest.approx(0.827, rel=1e-12)
    assert operating.card_factor(operating.CARD_BODY, 25) == 1.0

    resistor = characterise.load_resistor(tables, "typical")
    heads, per_um = resistor.resistance(1.41, 0.0), resistor.ohms_per_um(1.41)
    hot = Tables(tables, "tt", "typical", 125)
    assert hot.resistance(1.41, 93.455, card=False) == pytest.approx(heads + per_um * 93.455, rel=1e-12)
    assert hot.resistance(1.41, 93.455, card=True) == pytest.approx(0.827 * heads + 0.780 * per_um * 93.455, rel=1e-12)


@pytest.mark.parametrize("passives, temp", [("high", -40), ("low", 125)])
def test_card_factor_follows_the_corner_sheet_resistance(tables, passives, temp):
    found = card()
    fixed, slope = body_tc1(found["combined"]["resbody"], "sw_sky130_fd_pr__res_xhigh_po_rs")
    tc1 = fixed - slope * found["sheets"][passives]
    resistor = characterise.load_resistor(tables, passives)
    heads, body = resistor.resistance(1.41, 0.0), resistor.ohms_per_um(1.41) * 93.455
    delta = temp - operating.CARD_TNOM
    wanted = (heads * operating.card_factor(operating.CARD_HEADS, temp)
              + body * (1 + tc1 * delta + operating.CARD_BODY[1] * delta**2))
    assert Tables(tables, "ss", passives, temp).resistance(1.41, 93.455, card=True) == pytest.approx(wanted, rel=1e-6)


# Against ngspice

@pytest.fixture(scope="module")
def follower(tables, buffer, design) -> dict:
    """The input pair's device at ss and -40 C, carrying the I_1 that the buffer's prediction gives it there."""
    point = COLD_SLOW["ss_hh"]
    at = point_tables(tables, point)
    _, levels = loop.operating_point(design, buffer, at, point, card=False)
    pair = design.devices["M1"]
    device = at.device(pair.kind, pair.l)
    sink = levels["tail"] / 2
    density = sink / pair.w
    source = FOLLOWER_GATE - operating.source_follower_vgs(device, density, 0.25, FOLLOWER_GATE)
    plain = FOLLOWER_GATE - device.vgs_at(density, 0.25)
    params = {"drain": f"{source + 0.25:.6g}", "sink": f"{sink:.6g}", "width": f"{pair.w:g}", "length": f"{pair.l:g}",
              "fingers": str(pair.nf)}
    return {"source": source, "plain": plain, "params": params}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, follower) -> dict[str, dict[str, float]]:
    """Operating points of the built buffer, the loop bench at tt and the follower, two ngspice at a time."""
    if not NETLIST.is_file():
        pytest.fail(f"no netlist {NETLIST}: build sensor_buffer first")
    folder = tmp_path_factory.mktemp("operating")
    deck = CASES / "sensor_buffer_op.spice"
    runs = {
        "tt": bench.render(deck, [NETLIST]),
        "loop": bench.render(LOOP, [NETLIST], params={"cload": "5p"}),
        "follower": bench.render(CASES / "follower_op.spice", [], process="ss", vdd=1.62, temp=-40, params=follower["params"]),
        **{name: bench.render(deck, [NETLIST], process=point.process, passives=point.passives, vdd=point.vdd, temp=point.temp)
           for name, point in COLD_SLOW.items()},
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        running = {name: pool.submit(bench.run, text, folder / name, name) for name, text in runs.items()}
        return {name: future.result() for name, future in running.items()}


def test_follower_source_within_10_mv(simulated, follower):
    found = simulated["follower"]["source_v"]
    assert abs(follower["source"] - found) <= 0.010
    # Without its body effect the prediction would be far off
    assert abs(follower["plain"] - found) > 0.020


def test_beta_multiplier_within_5_percent(simulated, tables, design):
    found = simulated["tt"]
    nominal = point_tables(tables, NOMINAL)
    beta = nominal.device(design.devices["MB1"].kind, design.devices["MB1"].l)
    resistance = nominal.resistance(design.devices["RB"].w, design.devices["RB"].l, card=False)
    k = design.devices["MB2"].w / design.devices["MB1"].w
    assert k == 8
    current = operating.solve_beta_multiplier(
        beta, beta, design.devices["MB1"].w, k, resistance, found["mb1_id"] / found["mb2_id"],
        diode_vds=found["ncore_v"], ratioed_vds=found["pbias_v"] - found["nsrc_v"],
    )
    assert current == pytest.approx(found["mb2_id"], rel=0.05)


def test_supply_current_within_5_percent_of_the_loop_bench(simulated, tables, buffer, design):
    _, levels = loop.operating_point(design, buffer, point_tables(tables, NOMINAL), NOMINAL, card=False)
    measured = simulated["loop"]["supply_current_ua"]
    assert levels["supply"] * 1e6 == pytest.approx(measured, rel=0.05)
    assert simulated["tt"]["supply_current_ua"] == pytest.approx(measured, rel=1e-6)


def test_first_stage_output_sits_at_the_mirror_node(simulated, tables, buffer, design):
    _, levels = loop.operating_point(design, buffer, point_tables(tables, NOMINAL), NOMINAL, card=False)
    found = simulated["tt"]
    assert abs(levels["first_node"] - levels["mirror_node"]) < 0.015
    assert abs(found["first_v"] - found["mirror_v"]) < 0.015
    assert levels["mirror_node"] == pytest.approx(found["mirror_v"], abs=0.03)


@pytest.mark.parametrize("corner", sorted(COLD_SLOW))
def test_tail_at_the_cold_slow_lowest_supply(simulated, tables, buffer, design, corner):
    point = COLD_SLOW[corner]
    at = point_tables(tables, point)
    found = simulated[corner]

    # Half the supply: ngspice has no card coefficient, and the constraint's figure carries it
    assert found["tail_v"] >= 0.2
    plain = loop.predict(design, buffer, at, point, card=False, headroom=False)
    assert plain.figures["tail_vds_v"] == pytest.approx(found["tail_v"], abs=0.015)
    carded = loop.predict(design, buffer, at, point)
    assert carded.figures["tail_vds_v"] >= 0.2
    assert carded.figures["tail_vds_v"] == pytest.approx(found["tail_v"], abs=0.015)

    # The step's extremes: both are named, and ngspice shows each
    assert any(entry.startswith("low: tail at ") for entry in carded.blocked)
    assert any(entry.startswith("high: input pair at ") for entry in carded.blocked)
    _, low = loop.operating_point(design, buffer, at, point, False, point.vdd / 2 - STEP / 2)
    assert found["low_tail_v"] < low["tail_saturation"]
    assert found["low_tail_v"] == pytest.approx(low["tail_vds"], abs=0.015)
    high = point.vdd / 2 + STEP / 2
    assert min(found["high_mirror_v"], found["high_first_v"]) - found["high_tail_v"] < low["pair_saturation"]
    assert high - found["high_out_v"] > 0.01 * STEP


# A wide device against the one-finger tables and their finger factor

FINGER_GATE = 0.534
FINGER_DRAIN = 0.99
FINGERS = 78
FINGER_POINTS = {"tt": ("tt", 27.0), "sf": ("sf", 27.0), "ss_cold": ("ss", -40.0)}


@pytest.fixture(scope="module")
def fingers(tmp_path_factory) -> dict[str, dict[str, float]]:
    """The sink group's output device at the sink diode's V_GS, at tt and sf (27 C) and at ss (-40 C)."""
    folder = tmp_path_factory.mktemp("fingers")
    params = {"gate": f"{FINGER_GATE:g}", "drain": f"{FINGER_DRAIN:g}", "fingers": str(FINGERS)}
    with ThreadPoolExecutor(max_workers=3) as pool:
        running = {
            name: pool.submit(bench.run, bench.render(CASES / "finger_shift.spice", [], process=process, temp=temp, params=params),
                              folder / name, "fingers")
            for name, (process, temp) in FINGER_POINTS.items()
        }
        found = {name: future.result() for name, future in running.items()}
    for values in found.values():
        values["fingers_ua"] = values["many_ua"] / FINGERS
    return found


def sink(tables: Path, point: str) -> Device:
    process, temp = FINGER_POINTS[point]
    return Tables(tables, process, "typical", temp).device("nfet_01v8", 4.0)


def finger_prediction(tables: Path, point: str, nf: int = 1) -> float:
    """uA of one finger of an nf-finger device."""
    return sink(tables, point).current_at(FINGER_GATE, 5.0 * nf, FINGER_DRAIN, nf) / nf * 1e6


@pytest.mark.parametrize("point", ["tt", "sf"])
def test_the_one_finger_device_is_the_table(fingers, tables, point):
    assert fingers[point]["single_ua"] == pytest.approx(finger_prediction(tables, point), rel=0.01)


@pytest.mark.parametrize("point", ["tt", "sf"])
def test_a_finger_of_a_wide_device_is_the_finger_aware_table(fingers, tables, point):
    assert fingers[point]["fingers_ua"] == pytest.approx(finger_prediction(tables, point, FINGERS), rel=0.01)


@pytest.mark.parametrize("point, sign", [("sf", -1), ("ss_cold", 1)])
def test_finger_factor_is_the_ratio_that_ngspice_gives(fingers, tables, point, sign):
    found = fingers[point]["many_ua"] / (FINGERS * fingers[point]["single_ua"])
    factor = sink(tables, point).finger_factor(FINGERS, FINGER_GATE, FINGER_DRAIN)
    assert factor == pytest.approx(found, rel=0.002)
    assert sign * (factor - 1) > 0.015


def test_the_widest_device_is_the_one_finger_table_times_the_factor(fingers, tables):
    device = sink(tables, "sf")
    factor = device.finger_factor(FINGERS, FINGER_GATE, FINGER_DRAIN)
    assert factor == pytest.approx(0.971, abs=0.002)
    predicted = FINGERS * device.current_at(FINGER_GATE, 5.0, FINGER_DRAIN) * factor * 1e6
    assert fingers["sf"]["many_ua"] == pytest.approx(predicted, rel=0.005)


def test_the_widest_device_is_the_one_finger_table_times_the_factor_cold(fingers, tables):
    device = sink(tables, "ss_cold")
    factor = device.finger_factor(FINGERS, FINGER_GATE, FINGER_DRAIN)
    predicted = FINGERS * device.current_at(FINGER_GATE, 5.0, FINGER_DRAIN) * factor * 1e6
    assert fingers["ss_cold"]["many_ua"] == pytest.approx(predicted, rel=0.005)


# Finger factor from the tables

def at_point(tables: Path, process: str, temp: float, kind: str = "nfet_01v8", length: float = 4.0) -> Device:
    return Tables(tables, process, "typical", temp).device(kind, length)


def test_one_finger_is_the_table(tables):
    device = at_point(tables, "sf", 27)
    for vgs in (0.0, 0.534, 1.8):
        for vds in (0.15, 0.99, 1.5):
            assert device.finger_factor(1, vgs, vds) == 1.0


def test_at_tt_the_factor_is_one(tables):
    for kind, length in (("nfet_01v8", 4.0), ("pfet_01v8", 1.0), ("nfet_01v8_lvt", 2.0), ("pfet_01v8_lvt", 0.5)):
        for temp in (-40, 27, 125):
            device = at_point(tables, "tt", temp, kind, length)
            for nf in (2, 8, 78, 1000):
                for vgs in (0.3, 0.6, 1.2):
                    assert abs(device.finger_factor(nf, vgs, 0.5) - 1) < 1e-3, (kind, temp, nf, vgs)


def test_the_factor_rises_at_ss_and_falls_at_ff_more_so_when_cold(tables):
    factor = {(process, temp): at_point(tables, process, temp).finger_factor(FINGERS, FINGER_GATE, FINGER_DRAIN)
              for process in ("ss", "ff") for temp in (-40, 125)}
    assert factor["ss", -40] > factor["ss", 125] > 1.005
    assert factor["ff", -40] < factor["ff", 125] < 0.995
    assert factor["ss", -40] == pytest.approx(1.02, abs=0.01)


def test_the_factor_is_linear_in_one_over_nf_and_held_on_the_last_segment(tables):
    device = at_point(tables, "sf", 27)
    table = device.table
    column = int(np.argmin(np.abs(table.vgs - 0.6)))
    vgs = float(table.vgs[column])
    plain = list(np.flatnonzero(table.vsb == 0))
    row = plain.index(row_index(table, 0.9))
    two, sixty_four = table.finger_ratio[:, row, column]
    assert list(table.finger_nf) == [2, 64]

    def line(nf: int) -> float:
        return two + (sixty_four - two) * (1 / nf - 1 / 2) / (1 / 64 - 1 / 2)

    assert device.finger_factor(2, vgs, 0.9) == pytest.approx(two, rel=1e-12)
    assert device.finger_factor(64, vgs, 0.9) == pytest.approx(sixty_four, rel=1e-12)
    for nf in (3, 24, 63, 65, 78, 1000):
        assert device.finger_factor(nf, vgs, 0.9) == pytest.approx(line(nf), rel=1e-12), nf
    assert device.finger_factor(78, vgs, 0.9) < device.finger_factor(64, vgs, 0.9) < device.finger_factor(24, vgs, 0.9) < 1


def test_the_factor_follows_the_rows_as_the_current_does(tables):
    device = at_point(tables, "sf", 27)
    low, high = (device.finger_factor(FINGERS, 0.6, vds) for vds in (0.5, 0.9))
    assert low != high
    assert device.finger_factor(FINGERS, 0.6, 0.7) == pytest.approx((low + high) / 2, rel=1e-12)
    assert device.finger_factor(FINGERS, 0.6, 0.1) == device.finger_factor(FINGERS, 0.6, 0.15)


@pytest.mark.parametrize("nf", [0, -1, 2.5, 2.0, True, "2", None])
def test_a_finger_count_that_is_not_whole_is_refused(tables, nf):
    device = at_point(tables, "sf", 27)
    width = 5.0 * FINGERS
    calls = (
        lambda: device.finger_factor(nf, FINGER_GATE, FINGER_DRAIN),
        lambda: device.current_at(FINGER_GATE, width, FINGER_DRAIN, nf),
        lambda: device.vgs_at(1e-8, FINGER_DRAIN, nf),
        lambda: device.at_current(1e-8 * width, width, nf, FINGER_DRAIN),
    )
    for call in calls:
        with pytest.raises(CharacteriseError, match=rf"nfet_01v8 L=4 sf 27 C: nf = .* must be a whole number of at least 1"):
            call()


def test_numpy_finger_counts_are_whole_numbers(tables):
    device = at_point(tables, "sf", 27)
    factor = device.finger_factor(FINGERS, FINGER_GATE, FINGER_DRAIN)
    assert device.finger_factor(np.int64(FINGERS), FINGER_GATE, FINGER_DRAIN) == factor


# The device model with fingers

@pytest.mark.parametrize("process, temp", [("sf", 27), ("ss", -40)])
def test_vgs_and_current_with_fingers_invert_each_other(tables, process, temp):
    device = at_point(tables, process, temp)
    table = device.table
    width = 5.0 * FINGERS
    for vgs in (float(table.vgs[column]) for column in (55, 60, 80)):
        for vds in (0.5, 0.9):
            current = device.current_at(vgs, width, vds, FINGERS)
            found = device.vgs_at(current / width, vds, FINGERS)
            assert found == pytest.approx(vgs, rel=1e-6)
            assert device.current_at(found, width, vds, FINGERS) == pytest.approx(current, rel=1e-6)
            # The one-finger answer is a millivolt or so away
            assert abs(device.vgs_at(current / width, vds) - vgs) > 2e-4


def test_a_wide_device_at_a_current(tables):
    device = at_point(tables, "sf", 27)
    table = device.table
    row = row_index(table, 0.9)
    width = 5.0 * FINGERS
    current = 30e-6
    wide = device.at_current(current, width, FINGERS, 0.9)
    lone = device.at_current(current, width, 1, 0.9)
    factor = device.finger_factor(FINGERS, wide.vgs, 0.9)
    # Two fixed-point steps of the finger factor leave V_GS within a microvolt of its fixed point
    assert wide.vgs == pytest.approx(device.vgs_at(current / width, 0.9, FINGERS), abs=1e-6)
    assert wide.vgs - lone.vgs == pytest.approx(-math.log(factor) / (lone.gm / current), rel=0.05)
    assert wide.current == current
    for name, value in (("gm", wide.gm), ("gds", wide.gds), ("gmbs", wide.gmbs)):
        assert value == pytest.approx(row_figure(table, row, name, wide.vgs) * width * factor, rel=1e-6), name
    for terminals in ("gg", "gd", "dd", "sg"):
        wanted = row_figure(table, row, "c" + terminals, wide.vgs) * width
        assert wide.capacitance(terminals[0], terminals[1]) == pytest.approx(wanted, rel=1e-6, abs=1e-22), terminals
    assert wide.cgso == pytest.approx(row_figure(table, row, "cgso", wide.vgs) * width, rel=1e-6)
    assert wide.cdb == pytest.approx(row_figure(table, row, "capbd", wide.vgs) * width * 39 / 78, rel=1e-6)
    assert wide.csb == pytest.approx(row_figure(table, row, "capbs", wide.vgs) * width * 40 / 78, rel=1e-6)


def test_beta_multiplier_with_fingers(tables):
    beta = Tables(tables, "sf", "typical", 27).device("nfet_01v8", 2.0)
    width, k, resistance = 40.0, 8, 138e3
    plain = operating.solve_beta_multiplier(beta, beta, width, k, resistance)
    current = operating.solve_beta_multiplier(beta, beta, width, k, resistance, diode_nf=8, ratioed_nf=64)
    ratioed = current / (k * width)
    loop = (beta.vgs_at(current / width, 0.5, 8) - beta.vgs_at(ratioed, 0.5, 64) - beta.body_shift(ratioed, current * resistance)
            - current * resistance)
    assert abs(loop) < 1e-6
    # At sf the ratioed side's 64 fingers lose more per finger than the diode's 8, and the current settles 0.2% lower
    assert 0.001 < 1 - current / plain < 0.004
    assert operating.solve_beta_multiplier(beta, beta, width, k, resistance, diode_nf=1, ratioed_nf=1) == plain
