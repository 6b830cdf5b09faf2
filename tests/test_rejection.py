import math
from pathlib import Path

import pytest

from ondel import crosscheck
from ondel.crosscheck import CrosscheckError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "benches"
NETLIST = ROOT / "build" / "sensor_buffer" / "sensor_buffer.spice"

# Elements of the stand-ins: one pole of 1e4 at 100 Hz, 3.1623 V/V from vdd, 0.5 V/V of common mode
OPEN_GAIN, POLE_HZ = 1e4, 100.0
SUPPLY_GAIN, COMMON_GAIN = 3.1623, 0.5
NOISE_OHM, CORNER_HZ = 10e3, 10e3
KELVIN = 300.15
BOLTZMANN = 1.380649e-23


def open_loop(hertz: float) -> complex:
    return OPEN_GAIN / (1 + 1j * hertz / POLE_HZ)


def resistor_density(hertz: float) -> float:
    return math.sqrt(4 * BOLTZMANN * KELVIN * NOISE_OHM / (1 + (hertz / CORNER_HZ) ** 2))


# Stand-ins with known answers

def test_psrr_of_a_set_supply_gain(tmp_path):
    figures = crosscheck.measure("psrr", [CASES / "standin_supply_gain.spice"], tmp_path)
    for name, hertz in (("psrr_dc_db", 10), ("psrr_10khz_db", 1e4), ("psrr_1mhz_db", 1e6)):
        expected = 20 * math.log10(abs(1 + open_loop(hertz)) / SUPPLY_GAIN)
        assert figures[name] == pytest.approx(expected, abs=0.01), name


def test_cmrr_of_a_set_common_mode_gain(tmp_path):
    figures = crosscheck.measure("cmrr", [CASES / "standin_common_gain.spice"], tmp_path)
    for name, hertz in (("cmrr_dc_db", 10), ("cmrr_10khz_db", 1e4)):
        expected = 20 * math.log10(abs(1 + open_loop(hertz) - COMMON_GAIN / 2) / COMMON_GAIN)
        assert figures[name] == pytest.approx(expected, abs=0.01), name


def test_noise_of_a_shunted_resistor(tmp_path):
    figures = crosscheck.measure("noise", [CASES / "standin_resistor_noise.spice"], tmp_path)
    assert figures["en_1khz_nv"] == pytest.approx(1e9 * resistor_density(1e3), rel=0.001)
    assert figures["en_100khz_nv"] == pytest.approx(1e9 * resistor_density(1e5), rel=0.001)

    # The densities sit either side of the corner, so a swapped pair of readings cannot pass
    assert figures["en_1khz_nv"] > 9 * figures["en_100khz_nv"]
    power = 4 * BOLTZMANN * KELVIN * NOISE_OHM * CORNER_HZ * (math.atan(1e6 / CORNER_HZ) - math.atan(10 / CORNER_HZ))
    assert figures["noise_uv"] == pytest.approx(1e6 * math.sqrt(power), rel=0.005)


def test_dc_slopes_of_the_stand_ins(tmp_path):
    supply = crosscheck.dc_slopes(CASES / "standin_supply_gain.spice", tmp_path / "supply")
    assert supply["supply_slope"] == pytest.approx(SUPPLY_GAIN / (1 + OPEN_GAIN), rel=1e-4)
    assert supply["common_slope"] == pytest.approx(0, abs=1e-9)
    common = crosscheck.dc_slopes(CASES / "standin_common_gain.spice", tmp_path / "common")
    assert common["common_slope"] == pytest.approx(COMMON_GAIN / (1 + OPEN_GAIN - COMMON_GAIN / 2), rel=1e-4)
    assert common["supply_slope"] == pytest.approx(0, abs=1e-9)


# Decks that print nothing, print a garbled line or stop in ngspice

STAND_INS = {"psrr": "standin_supply_gain.spice", "cmrr": "standin_common_gain.spice",
             "noise": "standin_resistor_noise.spice"}


@pytest.mark.parametrize("name", list(STAND_INS))
def test_deck_cut_before_its_figures_fails(name, tmp_path):
    lines = (BENCHES / f"{name}.spice").read_text().splitlines()
    cut = tmp_path / f"{name}.spice"
    cut.write_text("\n".join(lines[:lines.index(".control") + 3]) + "\n.endc\n.end\n")
    with pytest.raises(CrosscheckError, match="printed no figures|printed no"):
        crosscheck.measure(name, [CASES / STAND_INS[name]], tmp_path / "run", deck=cut)


@pytest.mark.parametrize("name", list(STAND_INS))
def test_deck_with_a_garbled_figure_fails(name, tmp_path):
    first = crosscheck.FIGURES[name][0]
    deck = tmp_path / f"{name}.spice"
    text = (BENCHES / f"{name}.spice").read_text()
    deck.write_text(text.replace(".endc", f'echo "{first} = 7o.5"\n.endc'))
    with pytest.raises(CrosscheckError, match="garbled"):
        crosscheck.measure(name, [CASES / STAND_INS[name]], tmp_path / "run", deck=deck)


@pytest.mark.parametrize("name", list(STAND_INS))
def test_deck_with_a_misspelt_cell_fails(name, tmp_path):
    deck = tmp_path / f"{name}.spice"
    deck.write_text((BENCHES / f"{name}.spice").read_text().replace(" sensor_buffer\n", " sensor_bufer\n"))
    with pytest.raises(CrosscheckError, match="unknown subckt"):
        crosscheck.measure(name, [CASES / STAND_INS[name]], tmp_path / "run", deck=deck)


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="no bench named 'psr'"):
        crosscheck.measure("psr", [CASES / "standin_supply_gain.spice"], tmp_path)


# The real buffer against a second method, at tt, 27 C, 1.8 V

@pytest.fixture(scope="module")
def slopes(tmp_path_factory):
    assert NETLIST.is_file(), f"no netlist {NETLIST}: build sensor_buffer first"
    return crosscheck.dc_slopes(NETLIST, tmp_path_factory.mktemp("dc"))


def test_psrr_agrees_with_the_supply_slope(slopes, tmp_path):
    figures = crosscheck.measure("psrr", [NETLIST], tmp_path)
    assert slopes["supply_slope"] > 0
    crosscheck.agree_db("psrr", figures["psrr_dc_db"], crosscheck.rejection_db(slopes["supply_slope"]))


def test_cmrr_agrees_with_the_common_mode_slope(slopes, tmp_path):
    figures = crosscheck.measure("cmrr", [NETLIST], tmp_path)
    crosscheck.agree_db("cmrr", figures["cmrr_dc_db"], crosscheck.rejection_db(slopes["common_slope"]))


def test_noise_agrees_with_the_hand_value(tmp_path):
    assert NETLIST.is_file(), f"no netlist {NETLIST}: build sensor_buffer first"
    hand = crosscheck.noise_by_hand(NETLIST, tmp_path / "hand")
    figures = crosscheck.measure("noise", [NETLIST], tmp_path / "bench")
    crosscheck.agree_share("noise at 100 kHz", figures["en_100khz_nv"], hand["en_100khz_nv"])

    # The mirror is counted: without it the hand value is far below the bench
    pair_only = crosscheck.hand_noise_nv(hand["gm_pair"], hand["pair_current"], 1e-30)
    assert figures["en_100khz_nv"] > 1.1 * pair_only


# The comparisons' bounds

@pytest.mark.parametrize("gap", [0.499, -0.499])
def test_rejection_within_its_bound_agrees(gap):
    assert crosscheck.agree_db("psrr", 80.0 + gap, 80.0) == pytest.approx(gap)


@pytest.mark.parametrize("gap", [0.501, -0.501, 6.02, -160.0])
def test_rejection_just_past_its_bound_or_of_swapped_sign_fails(gap):
    with pytest.raises(CrosscheckError, match="dB apart"):
        crosscheck.agree_db("psrr", 80.0 + gap, 80.0)


@pytest.mark.parametrize("share", [0.099, -0.099])
def test_noise_within_its_bound_agrees(share):
    assert crosscheck.agree_share("noise", 24.0 * (1 + share), 24.0) == pytest.approx(share)


@pytest.mark.parametrize("share", [0.101, -0.101, 1.0, -0.5])
def test_noise_just_past_its_bound_or_a_factor_of_two_fails(share):
    with pytest.raises(CrosscheckError, match="apart"):
        crosscheck.agree_share("noise", 24.0 * (1 + share), 24.0)


def test_rejection_from_a_slope_of_either_sign():
    assert crosscheck.rejection_db(1e-4) == pytest.approx(80.0)
    assert crosscheck.rejection_db(-1e-4) == pytest.approx(80.0)


@pytest.mark.parametrize("slope", [0.0, math.nan, math.inf])
def test_rejection_of_no_slope_fails(slope):
    with pytest.raises(CrosscheckError, match="no rejection"):
        crosscheck.rejection_db(slope)


def test_hand_noise_of_a_known_pair():
    # Each of the four devices carries 1 pA/rtHz, referred through 100 uS: 2 x 10 nV/rtHz
    assert crosscheck.hand_noise_nv(100e-6, 1e-12, 1e-12) == pytest.approx(20.0)


@pytest.mark.parametrize("values", [(0.0, 1e-12, 1e-12), (100e-6, -1e-12, 1e-12), (100e-6, 1e-12, math.nan)])
def test_hand_noise_of_garbled_values_fails(values):
    with pytest.raises(CrosscheckError, match="must be positive"):
        crosscheck.hand_noise_nv(*values)


def test_no_hand_value_gives_no_agreement():
    with pytest.raises(CrosscheckError, match="no comparison"):
        crosscheck.agree_share("noise", 24.0, 0.0)


# The lone devices' bias

NODES = {"v_inn": 0.9, "v_tail": 0.2, "v_mirror": 1.0, "v_vdd": 1.8}


def test_lone_devices_take_their_terminal_voltages(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text("XM1 mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=8\n"
                       "XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=25 L=1 nf=6\n")
    devices = crosscheck.lone_devices(netlist, NODES)
    pair, mirror = devices["XM1"], devices["XM3"]
    assert (pair.vgs, pair.vds, pair.vbs) == pytest.approx((0.7, 0.8, -0.2))
    assert (mirror.vgs, mirror.vds, mirror.vbs) == pytest.approx((-0.8, -0.8, 0.0))
    assert mirror.size == "W=25 L=1 nf=6"
    deck = crosscheck.lone_deck(devices)
    assert "xxm1 d_xm1 g_xm1 0 b_xm1 sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=8" in deck


def test_lone_devices_of_a_netlist_without_the_mirror_fail(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text("XM1 mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=8\n")
    with pytest.raises(CrosscheckError, match="no XM3"):
        crosscheck.lone_devices(netlist, NODES)


def test_lone_device_on_a_node_without_a_voltage_fails(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text("XM1 mirror inn other vss sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=8\n"
                       "XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=25 L=1 nf=6\n")
    with pytest.raises(CrosscheckError, match="sits on other"):
        crosscheck.lone_devices(netlist, NODES)
