import math
from pathlib import Path

import numpy as np
import pytest

from ondel import bench, loop, probe, smallsignal, spec, written
from ondel.operating import Bias, Tables
from ondel.smallsignal import Named, Placed, Singularities, Singularity, SmallSignalError

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "char"
SPEC = ROOT / "specs" / "sensor_buffer.toml"
SIZING = ROOT / "designs" / "sensor_buffer" / "sizing.toml"
NETLIST = ROOT / "designs" / "sensor_buffer" / "sensor_buffer.spice"
VALUES = CASES / "sensor_buffer_operating.values"

NOMINAL = loop.Point("tt", "tt", "typical", 27, 1.8)
CLOAD = 5e-12
SINGULARITY_SHARE = 0.25
CROSSOVER_SHARE = 0.05
BUILDER_SHARE = 0.01
CHECKED = ("p2", "z", "p3", "mirror_pole")


def within(value: float, reference: float, share: float) -> bool:
    """value within share of reference; a value that is not a number is never within."""
    return bool(abs(value / reference - 1) <= share)


# The committed design at tt, 27 C

@pytest.fixture(scope="module")
def predicted() -> Named:
    if not (TABLES / ".done").is_file():
        pytest.fail(f"no characterisation tables in {TABLES}: run make characterise first")
    buffer = spec.load(SPEC)
    tables = Tables(TABLES, NOMINAL.process, NOMINAL.passives, NOMINAL.temp)
    ops, levels = loop.operating_point(written.load_design(SIZING), buffer, tables, NOMINAL, card=False)
    # The schematic has none of the wiring that the sizer allows on the first-stage output
    return smallsignal.predict(ops, levels["cc"], levels["rz"], CLOAD, 0.0)


@pytest.fixture(scope="module")
def linear(tmp_path_factory) -> smallsignal.Linear:
    folder = tmp_path_factory.mktemp("pz")
    values = smallsignal.write_operating(NETLIST, folder, process=NOMINAL.process, passives=NOMINAL.passives,
                                         vdd=NOMINAL.vdd, temp=NOMINAL.temp, cload="5p")
    operating = smallsignal.load_operating(values)
    text = smallsignal.linear_netlist(smallsignal.signal_path(operating.devices), operating.rz, operating.cc,
                                      operating.cload, operating.rz_ends, title="sensor_buffer at tt, 27 C")
    return smallsignal.run_linear(text, folder / "linear")


@pytest.fixture(scope="module")
def transistor_ugf_hz(tmp_path_factory) -> float:
    folder = tmp_path_factory.mktemp("pz_open")
    text = bench.render(probe.OPEN_DECK, [NETLIST], process=NOMINAL.process, passives=NOMINAL.passives,
                        vdd=NOMINAL.vdd, temp=NOMINAL.temp, params={"cload": "5p"})
    return bench.run(text, folder, "open")["ugf_mhz"] * 1e6


@pytest.fixture(scope="module")
def named(linear, predicted) -> dict[str, Singularity]:
    return smallsignal.match(linear.found, predicted)


@pytest.mark.parametrize("name", CHECKED)
def test_pz_lies_within_25_percent_of_the_prediction(name, named, predicted, record_property):
    assert name in predicted.names and name in named, (predicted.names, named)
    expected, found = predicted.names[name], named[name]
    record_property(f"{name}_predicted_hz", expected.hz)
    record_property(f"{name}_pz_hz", found.hz)
    print(f"{name}: predicted {expected.describe()}, .pz {found.describe()}, ratio {found.hz / expected.hz:.3f}")
    assert within(found.hz, expected.hz, SINGULARITY_SHARE)


def test_zero_lies_within_25_percent_of_p2(named, predicted):
    print(f".pz z/p2 {named['z'].hz / named['p2'].hz:.3f}, predicted {predicted.names['z'].hz / predicted.names['p2'].hz:.3f}")
    assert within(named["z"].hz, named["p2"].hz, SINGULARITY_SHARE)
    assert within(predicted.names["z"].hz, predicted.names["p2"].hz, SINGULARITY_SHARE)


def test_linear_crossover_lies_within_5_percent_of_the_transistor_netlist(linear, transistor_ugf_hz):
    print(f"crossover: linear {linear.ugf_hz / 1e6:.4g} MHz, transistor {transistor_ugf_hz / 1e6:.4g} MHz")
    assert within(linear.ugf_hz, transistor_ugf_hz, CROSSOVER_SHARE)


@pytest.mark.parametrize("value, share, inside", [
    (1.2499, SINGULARITY_SHARE, True), (1.2501, SINGULARITY_SHARE, False),
    (0.7501, SINGULARITY_SHARE, True), (0.7499, SINGULARITY_SHARE, False),
    (1.0499, CROSSOVER_SHARE, True), (1.0501, CROSSOVER_SHARE, False),
    (0.9501, CROSSOVER_SHARE, True), (0.9499, CROSSOVER_SHARE, False),
    (float("nan"), SINGULARITY_SHARE, False),
])
def test_tolerances_at_their_edges(value, share, inside):
    assert within(value, 1.0, share) is inside


# Builder

def device(gm: float, gds: float, cdb: float = 0.0, charges=None) -> Bias:
    return Bias(vgs=0.0, vds=0.0, current=0.0, gm=gm, gmbs=0.0, gds=gds,
                charges=np.zeros((3, 3)) if charges is None else np.array(charges),
                cgso=0.0, cgdo=0.0, cdb=cdb, csb=0.0)


G1, R1, C1 = 1e-4, 1e6, 1e-13
G2, R2, C2 = 5e-4, 1e5, 5e-12
CC = 1e-12


def two_stage(rz: float, folder: Path) -> Singularities:
    stages = [Placed("A", "first", "inn", "0", device(G1, 1 / R1, C1)),
              Placed("B", "out", "first", "0", device(G2, 1 / R2))]
    return smallsignal.run_linear(smallsignal.linear_netlist(stages, rz, CC, C2), folder).found


def close(found: Singularity, expected: complex) -> bool:
    return abs(found.value - expected) <= BUILDER_SHARE * abs(expected)


def test_builder_gives_the_two_stage_poles_and_right_half_plane_zero(tmp_path):
    """R_Z of 1 Ohm leaves the quadratic of the plain Miller amplifier and puts a third pole near 1e13 rad/s."""
    rz = 1.0
    a = C1 * C2 + CC * (C1 + C2)
    b = (C2 + CC) / R1 + (C1 + CC) / R2 + G2 * CC
    c = 1 / (R1 * R2)
    root = math.sqrt(b * b - 4 * a * c)
    dominant, second = (-b + root) / (2 * a), (-b - root) / (2 * a)
    zero = G2 / (CC * (1 - G2 * rz))

    found = two_stage(rz, tmp_path)
    assert close(found.poles[0], dominant), found.poles
    assert close(found.poles[1], second), found.poles
    assert abs(found.poles[2].value) > 1e12, found.poles
    assert len(found.zeros) == 1 and close(found.zeros[0], zero), found.zeros


def test_builder_moves_the_zero_into_the_left_half_plane_with_r_z(tmp_path):
    rz = 2 / G2
    found = two_stage(rz, tmp_path)
    assert len(found.zeros) == 1 and close(found.zeros[0], -G2 / CC), found.zeros


def test_builder_keeps_the_non_reciprocal_charges(tmp_path):
    """Only C_dg and a negative C_dd: i_d = g_m*v_g + g_ds*v_d + s*(C_dd*v_d + C_dg*v_g). A reciprocal
    capacitor would put half of C_dg on the gate as well and move the zero to 2*g_m/|C_dg|."""
    gm, gds, cdg, cdd, cload = 1e-4, 1e-6, -2e-13, -1e-15, 1e-12
    charges = [[0.0, 0.0, 0.0], [cdg, cdd, 0.0], [0.0, 0.0, 0.0]]
    stage = Placed("A", "out", "inn", "0", device(gm, gds, charges=charges))
    ground = Placed("B", "first", "0", "0", device(0.0, 1e-3))
    text = smallsignal.linear_netlist([stage, ground], 1e3, 1e-18, cload)
    assert "ca_out " not in text and "fa_out_out out 0 vsense_out" in text
    found = smallsignal.run_linear(text, tmp_path).found

    # R_Z and C_C of 1 kOhm and 1e-18 F, loaded by 1 kOhm on first, add a pole and a zero far above these
    assert close(found.poles[0], -gds / (cload + cdd)), found.poles
    assert close(found.zeros[0], gm / -cdg), found.zeros


def test_builder_reproduces_the_loop_model_on_the_same_devices(tmp_path):
    """The sizer's own devices at tt, 27 C in the linear netlist: .pz must give the loop model's eigenvalues."""
    if not (TABLES / ".done").is_file():
        pytest.fail(f"no characterisation tables in {TABLES}: run make characterise first")
    buffer = spec.load(SPEC)
    tables = Tables(TABLES, NOMINAL.process, NOMINAL.passives, NOMINAL.temp)
    ops, levels = loop.operating_point(written.load_design(SIZING), buffer, tables, NOMINAL, card=False)
    wiring = buffer.design.wiring_ff * 1e-15
    model = smallsignal.predict(ops, levels["cc"], levels["rz"], CLOAD, wiring)
    text = smallsignal.linear_netlist(smallsignal.signal_path(ops), levels["rz"], levels["cc"], CLOAD, {"first": wiring})
    found = smallsignal.run_linear(text, tmp_path).found
    assert len(found.poles) == len(model.found.poles) and len(found.zeros) == len(model.found.zeros)
    for ours, theirs in zip(model.found.poles + model.found.zeros, found.poles + found.zeros):
        assert close(theirs, ours.value), (model.found, found)


def test_builder_refuses_a_device_without_output_conductance():
    with pytest.raises(SmallSignalError, match="g_ds"):
        smallsignal.linear_netlist([Placed("A", "out", "inn", "0", device(1e-4, 0.0))], 1e3, 1e-12, 1e-12)


@pytest.mark.parametrize("rz, cc, cload, name", [(0.0, 1e-12, 1e-12, "R_Z"), (1e3, -1e-12, 1e-12, "C_C"),
                                                  (1e3, 1e-12, float("nan"), "C_L")])
def test_builder_refuses_a_passive_that_is_not_positive(rz, cc, cload, name):
    with pytest.raises(SmallSignalError, match=name):
        smallsignal.linear_netlist([], rz, cc, cload)


# Values file

def test_committed_values_read_back_into_every_device():
    operating = smallsignal.load_operating(VALUES)
    assert set(operating.devices) == set(smallsignal.SIGNAL_PATH)
    assert operating.devices["M1"].gm == pytest.approx(1.0742465919e-4)
    assert operating.devices["M6"].capacitance("d", "g") == pytest.approx(-3.62348499e-14)
    assert operating.rz == pytest.approx(12554.683907)
    assert operating.devices["M2"].vgs == pytest.approx(0.9 - 0.37041140844)
    assert operating.devices["M6"].vds == pytest.approx(0.89993215244 - 1.8)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(SmallSignalError, match="no values file"):
        smallsignal.load_operating(tmp_path / "operating.values")


def test_garbled_values_file_fails():
    with pytest.raises(SmallSignalError, match=r"smallsignal_garbled.values:4"):
        smallsignal.read_values(CASES / "smallsignal_garbled.values")


@pytest.mark.parametrize("dropped", ["m6_cdg ", "m3_gm ", "v_tail ", "rz ", "m6_"])
def test_values_file_without_a_device_or_quantity_fails(tmp_path, dropped):
    path = tmp_path / "operating.values"
    path.write_text("".join(line for line in VALUES.read_text().splitlines(keepends=True)
                            if not line.startswith(dropped)))
    with pytest.raises(SmallSignalError, match=dropped.strip()):
        smallsignal.load_operating(path)


def test_values_file_with_a_name_twice_fails(tmp_path):
    path = tmp_path / "operating.values"
    path.write_text(VALUES.read_text() + "m1_gm = 1e-4\n")
    with pytest.raises(SmallSignalError, match="m1_gm is given twice"):
        smallsignal.read_values(path)


def test_netlist_with_another_device_kind_is_refused_before_running(tmp_path):
    netlist = tmp_path / "sensor_buffer.spice"
    netlist.write_text(NETLIST.read_text().replace("XM6 out first vdd vdd sky130_fd_pr__pfet_01v8 ",
                                                   "XM6 out first vdd vdd sky130_fd_pr__pfet_01v8_lvt "))
    with pytest.raises(SmallSignalError, match="M6 is pfet_01v8_lvt"):
        smallsignal.write_operating(netlist, tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SmallSignalError, match="no netlist"):
        smallsignal.write_operating(tmp_path / "sensor_buffer.spice", tmp_path / "run")


# .pz reader and names

def read_case(name: str) -> Singularities:
    path = CASES / name
    return smallsignal.read_pz(path.read_text(), str(path))


@pytest.mark.parametrize("case, said", [
    ("pz_iteration_limit.out", "iteration limit reached"),
    ("pz_garbled.out", "not a pole or zero"),
    ("pz_no_pole.out", "no pole"),
    ("pz_lone_complex.out", "no conjugate"),
    ("pz_error.out", "unknown subckt"),
])
def test_pz_output_that_is_not_a_result_fails(case, said):
    with pytest.raises(SmallSignalError, match=said):
        read_case(case)


def test_complex_pair_is_reported_as_a_pair():
    found = read_case("pz_order_rising.out")
    assert [item.pair for item in found.poles] == [False, False, True, False]
    pair = found.poles[2]
    assert pair.value == complex(-4.1e8, 1.4e7)
    assert pair.hz == pytest.approx(abs(complex(-4.1e8, 1.4e7)) / (2 * math.pi))


PAIR = complex(-4.1e8, 1.4e7)
CONJUGATE_STEP = smallsignal.CONJUGATE_TOLERANCE * abs(PAIR)


@pytest.mark.parametrize("offset, paired", [(0.9, True), (1.1, False)])
def test_conjugate_is_matched_within_its_tolerance(offset, paired):
    text = f"pole(1) = {PAIR.real!r},{PAIR.imag!r}\npole(2) = {PAIR.real!r},{-PAIR.imag - offset * CONJUGATE_STEP!r}\n"
    if paired:
        assert smallsignal.read_pz(text).poles == [Singularity(PAIR)]
    else:
        with pytest.raises(SmallSignalError, match="no conjugate"):
            smallsignal.read_pz(text)


def test_eigenvalues_of_a_two_stage_pencil():
    """The plain Miller amplifier in closed form: its poles are the quadratic's roots and its zero is g_m2/C_C."""
    nodes = ("first", "out", "inn")
    g = np.array([[1 / R1, 0.0, G1], [G2, 1 / R2, 0.0], [0.0, 0.0, 0.0]])
    c = np.array([[C1 + CC, -CC, 0.0], [-CC, C2 + CC, 0.0], [0.0, 0.0, 0.0]])
    a = C1 * C2 + CC * (C1 + C2)
    b = (C2 + CC) / R1 + (C1 + CC) / R2 + G2 * CC
    root = math.sqrt(b * b - 4 / (R1 * R2) * a)
    found = smallsignal.eigenvalues(g, c, nodes)
    assert [item.value for item in found.poles] == pytest.approx([(-b + root) / (2 * a), (-b - root) / (2 * a)], rel=1e-9)
    assert [item.value for item in found.zeros] == pytest.approx([G2 / CC], rel=1e-9)


def anchors(**values: float) -> Named:
    names = {name: Singularity(complex(-value, 0.0)) for name, value in values.items()}
    return Named(Singularities([], []), names, {})


PREDICTED = anchors(p1=1.0e4, p2=1.2e8, p3=4.0e8, mirror_pole=4.5e8, tail_pole=6.0e8, z=1.0e8)


def test_poles_in_either_order_take_the_same_names():
    rising = smallsignal.match(read_case("pz_order_rising.out"), PREDICTED)
    falling = smallsignal.match(read_case("pz_order_falling.out"), PREDICTED)
    assert rising == falling
    assert rising["p1"].value == -1.3e4 and rising["p2"].value == -9.7e7 and rising["tail_pole"].value == -6.6e8
    assert rising["p3"] == rising["mirror_pole"] == Singularity(complex(-4.1e8, 1.4e7))
    assert rising["z"].value == -8.9e7


@pytest.mark.parametrize("order", [(1e8, 3e8), (3e8, 1e8)])
def test_nearer_singularity_takes_the_name_in_either_order(order):
    found = [Singularity(complex(-value, 0.0)) for value in order]
    named = smallsignal.assign(found, {"p2": 1.2e8})
    assert named == {"p2": Singularity(complex(-1e8, 0.0))}


@pytest.mark.parametrize("order", [("p2", "p3"), ("p3", "p2")])
def test_names_are_shared_out_one_to_one_in_either_order(order):
    """Both estimates lie nearer 1e8 than 3e8, so the least total distance decides, not the first name."""
    estimates = {"p2": 0.9e8, "p3": 1.6e8}
    found = [Singularity(complex(-1e8, 0.0)), Singularity(complex(-3e8, 0.0))]
    named = smallsignal.assign(found, {name: estimates[name] for name in order})
    assert named["p2"].value == -1e8 and named["p3"].value == -3e8


def test_name_without_a_singularity_is_left_out():
    named = smallsignal.assign([Singularity(complex(-1e8, 0.0))], {"p2": 1e8, "p3": 5e8})
    assert list(named) == ["p2"]


def test_loop_model_names_follow_the_closed_forms(predicted):
    """p2 and z of the committed design sit within 10% of Eq. 3 and of Eq. 1's zero."""
    for name in ("p2", "z"):
        assert within(abs(predicted.names[name].value), predicted.estimates[name], 0.10), (name, predicted)
