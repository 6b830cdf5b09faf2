import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from ondel import bench, classab_benches
from ondel.classab_benches import ClassabError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "benches"
NETLIST = ROOT / "build" / "classab_buffer" / "classab_buffer.spice"
SUPPLY = 1.8

# Elements of tests/cases/classab_loop_two_pole.spice
FIRST_GM, FIRST_R, FIRST_C = 100e-6, 10e6, 100e-12
SECOND_GM, SECOND_R, SECOND_C = 0.1, 1e3, 0.5e-12
INPUT_R, INPUT_C = 10e3, 1e-12
SUPPLY_UA = 25.0

# Knees of tests/cases/classab_swing_*.spice, and the notch of classab_swing_notch.spice
KNEE_LOW, KNEE_HIGH, KNEE_WIDTH = 0.25, SUPPLY - 0.3, 0.025
NOTCH_DEPTH, NOTCH_AT, NOTCH_WIDTH = 0.03, 1.2, 0.02

# Transconductance steps of tests/cases/classab_gm_*.spice, into 1 Gohm and 1 pF
GM_CENTRE, GM_STEP, GM_AT, GM_WIDTH = 50e-6, 10e-6, 0.8, 0.05
NODE_R, NODE_C = 1e9, 1e-12
PROBE_HZ = 1e5

# tests/cases/classab_output_pair.spice draws 5 uA from out between XMOP and XMON
DRAWN_UA = 5.0


def measure(name: str, case: str, folder: Path, **conditions) -> dict[str, float]:
    return classab_benches.measure(name, [CASES / case], folder, **conditions)


# Loop bench on a two-pole stand-in

def loop_gain(hertz, cload: float):
    """Tian's loop gain of the two-pole stand-in, out to inn, with no reverse transmission."""
    s = 2j * np.pi * np.asarray(hertz, dtype=float)
    forward = FIRST_GM * SECOND_GM / (1 / FIRST_R + s * FIRST_C)
    return forward / (1 / SECOND_R + s * (SECOND_C + cload) + 1 / INPUT_R + s * INPUT_C)


def loop_figures(cload: float) -> dict[str, float]:
    crossing = 10 ** brentq(lambda exponent: abs(loop_gain(10.0**exponent, cload)) - 1, 3, 9, xtol=1e-12)
    phase = np.unwrap(np.angle(loop_gain(np.logspace(0, math.log10(crossing), 4000), cload)))
    return {"dc_gain_db": 20 * math.log10(abs(loop_gain(1.0, cload))), "ugf_mhz": crossing / 1e6,
            "phase_margin_deg": 180 + math.degrees(phase[-1])}


def test_loop_bench_matches_the_two_pole_stand_in_at_5_pf(tmp_path):
    found = measure("ab_loop", "classab_loop_two_pole.spice", tmp_path)
    expected = loop_figures(5e-12)
    assert found["dc_gain_db"] == pytest.approx(expected["dc_gain_db"], abs=0.1)
    assert found["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.01)
    assert found["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], abs=0.5)
    assert found["supply_current_ua"] == pytest.approx(SUPPLY_UA, rel=1e-3)

    # The load is the deck's own 5 pF: at 1 pF the margin would be far apart
    assert abs(loop_figures(1e-12)["phase_margin_deg"] - found["phase_margin_deg"]) > 5


# Swing bench on followers with soft knees

def knees(u: float, notch: bool = False) -> float:
    out = (u - KNEE_WIDTH * math.log1p(math.exp((u - KNEE_HIGH) / KNEE_WIDTH))
           + KNEE_WIDTH * math.log1p(math.exp((KNEE_LOW - u) / KNEE_WIDTH)))
    if notch:
        out -= NOTCH_DEPTH * NOTCH_WIDTH * math.tanh((u - NOTCH_AT) / NOTCH_WIDTH)
    return out


def knees_gain(u: float, notch: bool = False) -> float:
    gain = 1 - 1 / (1 + math.exp(-(u - KNEE_HIGH) / KNEE_WIDTH)) - 1 / (1 + math.exp(-(KNEE_LOW - u) / KNEE_WIDTH))
    if notch:
        gain -= NOTCH_DEPTH / math.cosh((u - NOTCH_AT) / NOTCH_WIDTH) ** 2
    return gain


def swing_ends(scale: float = 1.0, notch: bool = False, high_search: float = SUPPLY) -> tuple[float, float]:
    """Outputs where the gain first falls to 0.99 going out from mid-supply, for out = mid + scale*(f(u) - mid)."""
    middle = SUPPLY / 2

    def output(u):
        return middle + scale * (knees(u, notch) - middle)

    def excess(u):
        return scale * knees_gain(u, notch) - 0.99

    low = brentq(excess, 0.0, middle, xtol=1e-12)
    high = brentq(excess, middle, high_search, xtol=1e-12)
    return output(low), output(high)


def test_swing_of_a_follower_with_known_knees(tmp_path):
    found = measure("ab_swing", "classab_swing_knees.spice", tmp_path)
    low, high = swing_ends()

    # Asymmetric knees, so swapped ends cannot pass
    assert high - SUPPLY / 2 < SUPPLY / 2 - low - 0.04
    assert found["swing_low_v"] == pytest.approx(low, abs=0.5e-3)
    assert found["swing_high_v"] == pytest.approx(high, abs=0.5e-3)
    assert found["swing_v"] == pytest.approx(high - low, abs=1e-3)
    assert found["mid_gain"] == pytest.approx(1.0, abs=1e-6)


def test_swing_ends_at_a_dip_in_gain_that_later_recovers(tmp_path):
    found = measure("ab_swing", "classab_swing_notch.spice", tmp_path)
    low, high = swing_ends(notch=True, high_search=NOTCH_AT)
    assert knees_gain(NOTCH_AT + 0.1, notch=True) > 0.99
    assert found["swing_high_v"] == pytest.approx(high, abs=0.5e-3)
    assert found["swing_low_v"] == pytest.approx(low, abs=0.5e-3)
    assert found["swing_high_v"] < swing_ends()[1] - 0.2


def test_swing_of_a_gain_just_above_0_99(tmp_path):
    found = measure("ab_swing", "classab_swing_gain_above.spice", tmp_path)
    low, high = swing_ends(scale=0.9905)
    assert found["mid_gain"] == pytest.approx(0.9905, abs=1e-6)
    assert found["swing_low_v"] == pytest.approx(low, abs=0.5e-3)
    assert found["swing_high_v"] == pytest.approx(high, abs=0.5e-3)


def test_gain_just_below_0_99_gives_no_swing(tmp_path):
    with pytest.raises(ClassabError, match="no swing"):
        measure("ab_swing", "classab_swing_gain_below.spice", tmp_path)
    printed = bench.figures((tmp_path / "ab_swing.log").read_text())
    assert printed["mid_gain"] == pytest.approx(0.9895, abs=1e-6)
    assert not {"swing_v", "swing_low_v", "swing_high_v"} & set(printed)


# Quiescent bench on a pair of kit transistors

def test_quiescent_current_of_a_known_imbalance(tmp_path):
    found = measure("ab_quiescent", "classab_output_pair.spice", tmp_path)
    sensed = classab_benches.quiescent_by_sense([CASES / "classab_output_pair.spice"], tmp_path / "sense")

    # By KCL at out, XMOP carries exactly the drawn current more than XMON
    assert sensed["sense_top_ua"] - sensed["sense_bottom_ua"] == pytest.approx(DRAWN_UA, abs=1e-3)
    assert found["iq_mismatch_pct"] * found["iq_ua"] / 100 == pytest.approx(DRAWN_UA, abs=0.01)

    # The mean of the two, over the deck's design value
    mean = (sensed["sense_top_ua"] + sensed["sense_bottom_ua"]) / 2
    assert found["iq_ua"] == pytest.approx(mean, rel=1e-3)
    design = classab_benches.design_current_ua()
    assert found["iq_ratio"] == pytest.approx(found["iq_ua"] / design, rel=1e-9)
    classab_benches.agree_quiescent(found, sensed, design)


def test_quiescent_ratio_follows_the_design_value(tmp_path):
    deck = tmp_path / "ab_quiescent.spice"
    deck.write_text(re.sub(r"(?m)^\.param iq_design_ua = [0-9.]+$", ".param iq_design_ua = 40",
                           (BENCHES / "ab_quiescent.spice").read_text()))
    assert classab_benches.design_current_ua(deck) == 40
    found = classab_benches.measure("ab_quiescent", [CASES / "classab_output_pair.spice"], tmp_path / "run", deck=deck)
    assert found["iq_ratio"] == pytest.approx(found["iq_ua"] / 40, rel=1e-9)


@pytest.mark.parametrize("line", ["", ".param iq_design_ua = 20\n.param iq_design_ua = 20", ".param iq_design_ua = 2o",
                                  ".param iq_design_ua = -20"])
def test_missing_or_garbled_design_value_fails(tmp_path, line):
    deck = tmp_path / "ab_quiescent.spice"
    deck.write_text(re.sub(r"(?m)^\.param iq_design_ua = [0-9.]+$", line, (BENCHES / "ab_quiescent.spice").read_text()))
    with pytest.raises(ClassabError, match="iq_design_ua"):
        classab_benches.design_current_ua(deck)


# g_m bench on integrator followers with a step in transconductance

def gm_products(sign: float) -> list[float]:
    """Each point's |T(100 kHz)| times 100 kHz in MHz, T = G R/(1 + s R C)."""
    products = []
    for point in range(classab_benches.POINTS):
        level = 0.1 + point * (SUPPLY - 0.2) / (classab_benches.POINTS - 1)
        gm = GM_CENTRE + sign * GM_STEP * math.tanh((level - GM_AT) / GM_WIDTH)
        products.append(PROBE_HZ / 1e6 * gm * NODE_R / abs(1 + 2j * math.pi * PROBE_HZ * NODE_R * NODE_C))
    return products


@pytest.mark.parametrize("case, sign", [("classab_gm_rise.spice", 1.0), ("classab_gm_fall.spice", -1.0)],
                         ids=["rise", "fall"])
def test_gm_spread_of_a_known_step(tmp_path, case, sign):
    found = measure("ab_gm", case, tmp_path)
    products = gm_products(sign)
    for name, product in zip(classab_benches.GBW, products):
        assert found[name] == pytest.approx(product, rel=1e-4), name

    # The step lies between points 05 and 06, and the extremes sit at opposite ends in the two cases
    assert found["gbw_min_mhz"] == pytest.approx(min(products), rel=1e-4)
    assert found["gbw_max_mhz"] == pytest.approx(max(products), rel=1e-4)
    assert found["gbw_mid_mhz"] == pytest.approx(products[5], rel=1e-4)
    assert found["gm_spread_pct"] == pytest.approx(100 * (max(products) / min(products) - 1), abs=0.01)
    assert found["gm_spread_pct"] == pytest.approx(100 * ((GM_CENTRE + GM_STEP) / (GM_CENTRE - GM_STEP) - 1), abs=0.01)


def test_inputs_just_over_10_mv_apart_give_no_spread(tmp_path):
    with pytest.raises(ClassabError, match="point 11"):
        measure("ab_gm", "classab_gm_offset_11mv.spice", tmp_path)
    printed = bench.figures((tmp_path / "ab_gm.log").read_text())
    assert "gm_spread_pct" not in printed and "gbw_11_mhz" not in printed
    assert printed["gbw_10_mhz"] == pytest.approx(gm_products(1.0)[9], rel=1e-4)


def test_inputs_just_under_10_mv_apart_give_a_spread(tmp_path):
    found = measure("ab_gm", "classab_gm_offset_9mv.spice", tmp_path)
    products = gm_products(1.0)
    assert found["gm_spread_pct"] == pytest.approx(100 * (max(products) / min(products) - 1), abs=0.01)


# Operating point of the pairs

def test_operating_point_reads_each_pairs_first_device(tmp_path):
    values = classab_benches.gm_by_operating_point([CASES / "classab_pair_bias.spice"], tmp_path)

    # XMN1's current rises with the common mode, from 3 uA to 19 uA, and XMP1's holds at 5 uA
    assert 1.5 * values["gmn_low_us"] < values["gmn_mid_us"] < values["gmn_high_us"]
    assert values["gmp_low_us"] == pytest.approx(values["gmp_mid_us"], rel=1e-6)
    assert values["gmp_high_us"] == pytest.approx(values["gmp_mid_us"], rel=1e-6)
    assert all(abs(values[name]) < 0.1 for name in classab_benches.MISSES)


def test_operating_point_with_its_inputs_apart_fails(tmp_path):
    case = tmp_path / "classab_pair_bias.spice"
    case.write_text((CASES / "classab_pair_bias.spice").read_text().replace("inp inn 1e4", "inp inn 10"))
    with pytest.raises(ClassabError, match="mV apart"):
        classab_benches.gm_by_operating_point([case], tmp_path / "run")


# Deck conventions

DECKS = ("ab_loop", "ab_swing", "ab_quiescent", "ab_gm")


@pytest.mark.parametrize("name", DECKS)
def test_deck_follows_the_bench_conventions(name):
    text = (BENCHES / f"{name}.spice").read_text()
    lines = text.splitlines()
    assert lines[0].strip() and not lines[0].startswith((".", "*"))
    assert re.search(r"(?m)^\.param supply = \{vdd\}$", text)
    assert re.search(r"(?m)^set num_threads=1$", text)
    assert re.search(r"(?m)^\.nodeset v\(out\)=\{supply/2\} v\(xdut\.pg\)=\{supply-0\.65\} v\(xdut\.ng\)=0\.65$", text)
    assert not re.search(r"(?im)^\s*\.(lib|temp|option|include)\b", text)
    assert re.search(r"(?m)^Xdut inp (inn|out) out vdd vss classab_buffer$", text)
    assert "{cload}" not in text


# Decks that print nothing, a garbled or repeated line, or stop in ngspice

STAND_INS = {"ab_loop": "classab_loop_two_pole.spice", "ab_swing": "classab_swing_knees.spice",
             "ab_quiescent": "classab_output_pair.spice", "ab_gm": "classab_gm_rise.spice"}


@pytest.mark.parametrize("name", DECKS)
def test_deck_cut_before_its_figures_fails(name, tmp_path):
    lines = (BENCHES / f"{name}.spice").read_text().splitlines()
    cut = tmp_path / f"{name}.spice"
    cut.write_text("\n".join(lines[:lines.index(".control") + 2]) + "\nop\n.endc\n.end\n")
    with pytest.raises(ClassabError, match="printed no"):
        classab_benches.measure(name, [CASES / STAND_INS[name]], tmp_path / "run", deck=cut)


@pytest.mark.parametrize("name", DECKS)
def test_deck_with_a_garbled_figure_fails(name, tmp_path):
    deck = tmp_path / f"{name}.spice"
    first = classab_benches.FIGURES[name][0]
    deck.write_text((BENCHES / f"{name}.spice").read_text().replace(".endc", f'echo "{first} = 7o.5"\n.endc'))
    with pytest.raises(ClassabError, match="garbled"):
        classab_benches.measure(name, [CASES / STAND_INS[name]], tmp_path / "run", deck=deck)


@pytest.mark.parametrize("name", DECKS)
def test_deck_printing_a_figure_twice_fails(name, tmp_path):
    deck = tmp_path / f"{name}.spice"
    last = classab_benches.FIGURES[name][-1]
    deck.write_text((BENCHES / f"{name}.spice").read_text().replace(".endc", f'echo "{last} = 1.0"\n.endc'))
    with pytest.raises(ClassabError, match="printed twice"):
        classab_benches.measure(name, [CASES / STAND_INS[name]], tmp_path / "run", deck=deck)


@pytest.mark.parametrize("name", DECKS)
def test_deck_with_a_misspelt_cell_fails(name, tmp_path):
    deck = tmp_path / f"{name}.spice"
    deck.write_text((BENCHES / f"{name}.spice").read_text().replace(" classab_buffer\n", " classab_bufer\n"))
    with pytest.raises(ClassabError, match="unknown subckt"):
        classab_benches.measure(name, [CASES / STAND_INS[name]], tmp_path / "run", deck=deck)


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(ClassabError, match="no bench named 'ab_swings'"):
        classab_benches.measure("ab_swings", [CASES / "classab_swing_knees.spice"], tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ClassabError, match="no netlist"):
        classab_benches.measure("ab_quiescent", [tmp_path / "classab_buffer.spice"], tmp_path)


# Second methods on the class-AB netlist, at tt, 27 C, 1.8 V

def test_gm_spread_agrees_with_the_pairs_gm(tmp_path):
    assert NETLIST.is_file(), f"no netlist {NETLIST}: build classab_buffer first"
    figures = classab_benches.measure("ab_gm", [NETLIST], tmp_path / "bench")
    operating = classab_benches.gm_by_operating_point([NETLIST], tmp_path / "op")
    classab_benches.agree_gm(figures, operating)


def test_quiescent_ratio_agrees_with_the_drain_currents(tmp_path):
    assert NETLIST.is_file(), f"no netlist {NETLIST}: build classab_buffer first"
    figures = classab_benches.measure("ab_quiescent", [NETLIST], tmp_path / "bench")
    sensed = classab_benches.quiescent_by_sense([NETLIST], tmp_path / "sense")
    classab_benches.agree_quiescent(figures, sensed, classab_benches.design_current_ua())


# The g_m comparison's bound

# A first class-AB cut at tt: the pairs' g_m (uS) at 0.1 V, 0.9 V and 1.7 V
OPERATING = {"gmn_low_us": 0.0, "gmp_low_us": 77.86, "gmn_mid_us": 58.55, "gmp_mid_us": 30.40,
             "gmn_high_us": 97.98, "gmp_high_us": 0.0}


def products(low_share: float, high_share: float, operating: dict[str, float] = OPERATING) -> dict[str, float]:
    """Bench products whose ratios to mid miss the operating point's by the given shares."""
    sums = classab_benches.gm_sums(operating)
    return {"gbw_01_mhz": 8.0 * sums["low"] / sums["mid"] * (1 + low_share), "gbw_06_mhz": 8.0,
            "gbw_11_mhz": 8.0 * sums["high"] / sums["mid"] * (1 + high_share)}


@pytest.mark.parametrize("low, high", [(0.03, -0.099), (-0.099, 0.03), (0.099, 0.0), (0.0, 0.099)])
def test_gm_within_its_bound_gives_the_worse_share(low, high):
    worse = low if abs(low) > abs(high) else high
    assert classab_benches.agree_gm(products(low, high), OPERATING) == pytest.approx(worse)


@pytest.mark.parametrize("low, high, place", [(0.03, 0.101, "high"), (0.101, 0.03, "low"),
                                              (-0.101, 0.05, "low"), (0.05, -0.101, "high")])
def test_gm_just_past_its_bound_fails_at_the_worse_end(low, high, place):
    with pytest.raises(ClassabError, match=f"at the {place} common mode"):
        classab_benches.agree_gm(products(low, high), OPERATING)


@pytest.mark.parametrize("pair", ["n", "p"])
def test_gm_with_one_pair_counted_twice_fails(pair):
    doubled = {name: value * (2 if name.startswith(f"gm{pair}_") else 1) for name, value in OPERATING.items()}
    with pytest.raises(ClassabError, match="apart"):
        classab_benches.agree_gm(products(0.0, 0.0), doubled)


@pytest.mark.parametrize("name", ["gbw_01_mhz", "gbw_06_mhz", "gbw_11_mhz"])
def test_gm_with_one_product_doubled_fails(name):
    figures = products(0.0, 0.0)
    figures[name] *= 2
    with pytest.raises(ClassabError, match="apart"):
        classab_benches.agree_gm(figures, OPERATING)


@pytest.mark.parametrize("name, value", [("gbw_06_mhz", None), ("gbw_01_mhz", math.nan), ("gbw_11_mhz", 0.0),
                                         ("gmn_mid_us", None), ("gmp_low_us", math.inf), ("gmn_high_us", -1.0)])
def test_gm_comparison_of_a_missing_or_garbled_value_fails(name, value):
    figures, operating = products(0.0, 0.0), dict(OPERATING)
    chosen = figures if name.startswith("gbw") else operating
    if value is None:
        del chosen[name]
    else:
        chosen[name] = value
    with pytest.raises(ClassabError):
        classab_benches.agree_gm(figures, operating)


# The quiescent comparison's bound

SENSED = {"sense_top_ua": 25.0, "sense_bottom_ua": 25.0}


@pytest.mark.parametrize("share", [0.0199, -0.0199])
def test_quiescent_within_its_bound_agrees(share):
    assert classab_benches.agree_quiescent({"iq_ratio": 1.25 * (1 + share)}, SENSED, 20) == pytest.approx(share)


@pytest.mark.parametrize("ratio", [1.25 * 1.0201, 1.25 * 0.9799, 2.5, 0.625, 1.875])
def test_quiescent_just_past_its_bound_or_a_sum_for_the_mean_fails(ratio):
    with pytest.raises(ClassabError, match="apart"):
        classab_benches.agree_quiescent({"iq_ratio": ratio}, SENSED, 20)


@pytest.mark.parametrize("figures, sensed, design", [
    ({}, SENSED, 20),
    ({"iq_ratio": math.nan}, SENSED, 20),
    ({"iq_ratio": 1.25}, {"sense_top_ua": 25.0}, 20),
    ({"iq_ratio": 1.25}, SENSED, 0.0),
])
def test_quiescent_comparison_of_a_missing_or_garbled_value_fails(figures, sensed, design):
    with pytest.raises(ClassabError, match="not positive"):
        classab_benches.agree_quiescent(figures, sensed, design)


# Sense sources in the netlist

PAIR = (".subckt classab_buffer inp inn out vdd vss\n"
        "xmop out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=1\n"
        "XMON out ng vss vss sky130_fd_pr__nfet_01v8_lvt W=15 L=0.5 nf=1\n"
        ".ends\n")


def test_sense_sources_sit_in_series_with_each_drain():
    text = classab_benches.sense_netlist("XMOP out pg vdd vdd other_cell\n" + PAIR)
    lines = text.splitlines()
    assert lines[0] == "XMOP out pg vdd vdd other_cell"
    assert "xmop sense_xmop pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=1" in lines
    assert "XMON sense_xmon ng vss vss sky130_fd_pr__nfet_01v8_lvt W=15 L=0.5 nf=1" in lines
    assert lines.index("vsense_mop out sense_xmop dc 0") < lines.index(".ends")
    assert lines.index("vsense_mon out sense_xmon dc 0") < lines.index(".ends")


@pytest.mark.parametrize("text, message", [
    (PAIR.replace("XMON out ng vss vss sky130_fd_pr__nfet_01v8_lvt W=15 L=0.5 nf=1\n", ""), "no XMON"),
    (PAIR.replace("classab_buffer", "sensor_buffer"), "no .subckt classab_buffer"),
    (PAIR.replace(".ends\n", ""), "no .ends"),
    (PAIR.replace(".ends", "XMON out ng vss vss sky130_fd_pr__nfet_01v8_lvt W=15 L=0.5 nf=1\n.ends"), "twice"),
    (PAIR.replace("XMON out ng vss vss sky130_fd_pr__nfet_01v8_lvt W=15 L=0.5 nf=1", "XMON out ng"), "no drain"),
])
def test_sense_sources_in_a_netlist_without_its_pair_fail(text, message):
    with pytest.raises(ClassabError, match=message):
        classab_benches.sense_netlist(text)


def test_sense_run_without_the_cell_fails(tmp_path):
    with pytest.raises(ClassabError, match="0 netlists hold"):
        classab_benches.quiescent_by_sense([CASES / "loop_two_pole.spice"], tmp_path)
