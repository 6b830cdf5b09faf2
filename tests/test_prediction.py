from pathlib import Path

import pytest

from ondel import bench, loop, netlist, spec, written
from ondel.operating import Tables
from ondel.topologies import miller

ROOT = Path(__file__).parents[1]
TABLES = ROOT / "build" / "char"
SPEC = ROOT / "specs" / "sensor_buffer.toml"
SIZING = ROOT / "designs" / "sensor_buffer" / "sizing.toml"
LOOP_DECK = ROOT / "benches" / "loop.spice"

NOMINAL = loop.Point("tt", "tt", "typical", 27, 1.8)
UGF_TOLERANCE = 0.10
MARGIN_TOLERANCE_DEG = 2.0


def agrees(ugf_mhz: float, margin_deg: float, found: dict[str, float]) -> bool:
    """The predicted crossover within 10% of the simulated one, and the margin within 2 degrees."""
    return (abs(ugf_mhz / found["ugf_mhz"] - 1) <= UGF_TOLERANCE
            and abs(margin_deg - found["phase_margin_deg"]) <= MARGIN_TOLERANCE_DEG)


@pytest.fixture(scope="module")
def predicted() -> dict[str, float]:
    if not (TABLES / ".done").is_file():
        pytest.fail(f"no characterisation tables in {TABLES}: run make characterise first")
    tables = Tables(TABLES, NOMINAL.process, NOMINAL.passives, NOMINAL.temp)
    # The schematic has none of the wiring that the sizer allows on the first-stage output
    return loop.predict(written.load_design(SIZING), spec.load(SPEC), tables, NOMINAL, card=False, headroom=False,
                          wiring=0.0).figures


@pytest.fixture(scope="module")
def simulated(tmp_path_factory) -> dict[str, dict[str, float]]:
    """The loop bench (Tian's probe, as the sizer's model opens the loop) at 5 pF and 1 pF on the
    netlist built from the same sizing."""
    folder = tmp_path_factory.mktemp("prediction")
    built = folder / "sensor_buffer.spice"
    built.write_text(netlist.subckt(miller.build(miller.load_sizing(SIZING))))
    found = {}
    for cload in ("5p", "1p"):
        text = bench.render(LOOP_DECK, [built], process=NOMINAL.process, passives=NOMINAL.passives,
                            vdd=NOMINAL.vdd, temp=NOMINAL.temp, params={"cload": cload})
        found[cload] = bench.run(text, folder / cload, "loop")
    return found


def test_committed_design_reads_back_every_device():
    design = written.load_design(SIZING)
    assert set(design.devices) == set(miller.PARTS)
    assert design.devices["CC"].kind == "cap_mim_m3_1" and design.devices["M1"].kind == "nfet_01v8_lvt"


def test_prediction_matches_the_loop_bench_at_5_pf(predicted, simulated):
    assert agrees(predicted["ugf_mhz"], predicted["phase_margin_deg"], simulated["5p"]), (predicted, simulated["5p"])


def test_prediction_is_pessimistic_at_1_pf(predicted, simulated, record_property):
    """The lightest load is reported, not bounded: the predicted margin must lie below the simulated one."""
    ugf, margin = predicted["ugf_mhz_min_load"], predicted["phase_margin_deg_min_load"]
    found = simulated["1p"]
    record_property("ugf_ratio", ugf / found["ugf_mhz"])
    record_property("margin_difference_deg", margin - found["phase_margin_deg"])
    print(f"1 pF: predicted {ugf:.2f} MHz and {margin:.2f} deg, simulated {found['ugf_mhz']:.2f} MHz and "
          f"{found['phase_margin_deg']:.2f} deg")
    assert margin < found["phase_margin_deg"], (predicted, found)


# The tolerances themselves

SIMULATED = {"ugf_mhz": 15.0, "phase_margin_deg": 70.0}


@pytest.mark.parametrize("ugf_mhz, margin_deg, inside", [
    (16.49, 71.99, True), (13.51, 68.01, True),
    (16.51, 70.0, False), (13.49, 70.0, False), (15.0, 72.01, False), (15.0, 67.99, False),
])
def test_tolerances_at_their_edges(ugf_mhz, margin_deg, inside):
    assert agrees(ugf_mhz, margin_deg, SIMULATED) is inside


def test_garbled_or_missing_simulated_figure_fails():
    assert not agrees(15.0, 70.0, {**SIMULATED, "phase_margin_deg": float("nan")})
    assert not agrees(15.0, 70.0, {**SIMULATED, "ugf_mhz": float("nan")})
    with pytest.raises(KeyError, match="ugf_mhz"):
        agrees(15.0, 70.0, {"phase_margin_deg": 70.0})


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(written.SizingError, match="no such file"):
        written.load_design(tmp_path / "sizing.toml")


def test_sizing_without_compensation_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING.read_text().replace("[compensation]", "[compensations]"))
    with pytest.raises(written.SizingError, match="no compensation"):
        written.load_design(path)
