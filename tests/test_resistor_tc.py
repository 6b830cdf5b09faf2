import datetime
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ondel import bench, loop, resistor_tc
from ondel.operating import Tables
from ondel.resistor_tc import Resistor, ResistorTcError, Result

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "designs" / "sensor_buffer"
NETLIST = DESIGN / "sensor_buffer.spice"
DEVICES = tomllib.loads((DESIGN / "sizing.toml").read_text())["devices"]
RZ_LENGTH = DEVICES["RZ"]["l"]
RB_LENGTH = DEVICES["RB"]["l"]
REPORT = ROOT / "doc" / "resistor_tc.md"
HOT = loop.Point("tt", "tt", "typical", 125.0, 1.8)

# The lone copy of the resistor against the sizer's card value
RESISTANCE_TOLERANCE = 0.005
LONE_LENGTH = 20.0

# The card bench against the sizer at the hot point: the prediction tests' tolerances, and 5% on R_Z*g_m2
UGF_TOLERANCE = 0.10
MARGIN_TOLERANCE_DEG = 2.0
PRODUCT_TOLERANCE = 0.05


# The card resistor

def test_card_subckt_carries_the_corner_coefficients(tables):
    text = resistor_tc.card_subckt(tables, "high", 1.41)
    assert ".subckt ondel_res_xhigh_po_1p41_card r0 r1 b l=1" in text
    assert ".model body r (tnom=25 tc1=-0.00262 tc2=2.7e-06)" in text
    assert ".model heads r (tnom=25 tc1=-0.00043 tc2=-1.3e-05)" in text
    assert "voltage coefficients" in text
    assert "tc1=-0.00232" in resistor_tc.card_subckt(tables, "low", 1.41)


def test_card_subckt_without_a_table_fails(tmp_path):
    with pytest.raises(ResistorTcError, match="no table"):
        resistor_tc.card_subckt(tmp_path, "typical", 1.41)


def test_card_subckt_from_a_garbled_table_fails(tmp_path, tables):
    (tmp_path / "res_xhigh_po_typical.npz").write_text("widths temps per_um ends\n")
    with pytest.raises(ResistorTcError, match="not a readable table"):
        resistor_tc.card_subckt(tmp_path, "typical", 1.41)

    with np.load(tables / "res_xhigh_po_typical.npz") as archive:
        data = {key: archive[key] for key in archive.files}
    data["ends"] = data["ends"][:, :2]
    np.savez(tmp_path / "res_xhigh_po_typical.npz", **data)
    with pytest.raises(ResistorTcError, match="ends is garbled"):
        resistor_tc.card_subckt(tmp_path, "typical", 1.41)


def test_card_subckt_of_a_width_outside_the_table_fails(tables):
    with pytest.raises(ResistorTcError, match="no res_xhigh_po of width 1"):
        resistor_tc.card_subckt(tables, "typical", 1.0)


def test_card_subckt_with_negative_heads_fails(tables):
    """The narrowest width's fitted heads are negative, and a negative linear resistor is refused."""
    with pytest.raises(ResistorTcError, match="not positive"):
        resistor_tc.card_subckt(tables, "typical", 0.35)


@pytest.fixture(scope="module")
def lone(tables, tmp_path_factory) -> dict[tuple[str, float], dict[str, float]]:
    folder = tmp_path_factory.mktemp("lone")
    found = {}
    for passives, temp in (("typical", -40.0), ("typical", 125.0), ("high", -40.0), ("low", 125.0)):
        card = folder / f"card_{passives}.spice"
        card.write_text(resistor_tc.card_subckt(tables, passives, 1.41))
        text = bench.render(CASES / "tc_lone.spice", [card], passives=passives, temp=temp,
                            params={"length": f"{LONE_LENGTH:g}"})
        found[(passives, temp)] = bench.run(text, folder / f"{passives}_{temp:g}", "lone", timeout=120)
    return found


@pytest.mark.parametrize("passives, temp", [("typical", -40.0), ("typical", 125.0), ("high", -40.0), ("low", 125.0)])
def test_lone_card_resistor_matches_the_sizer(lone, tables, passives, temp):
    expected = Tables(tables, "tt", passives, temp).resistance(1.41, LONE_LENGTH, card=True)
    assert lone[(passives, temp)]["card_ohm"] == pytest.approx(expected, rel=RESISTANCE_TOLERANCE)


@pytest.mark.parametrize("temp, body_factor", [
    # 1 - 2.47e-3*(T - 25) + 2.7e-6*(T - 25)^2 at the typical sheet resistance of 2000 Ohm
    (-40.0, 1 + 2.47e-3 * 65 + 2.7e-6 * 65**2),
    (125.0, 1 - 2.47e-3 * 100 + 2.7e-6 * 100**2),
])
def test_lone_card_resistor_against_the_hand_factor(lone, temp, body_factor):
    """The kit's copy stays at its 25 C value in the body, so the ratio is the card's body factor."""
    found = lone[("typical", temp)]
    assert found["card_ohm"] / found["kit_ohm"] == pytest.approx(body_factor, rel=RESISTANCE_TOLERANCE)


def test_lone_card_resistor_is_higher_when_cold(lone):
    cold, hot = lone[("typical", -40.0)], lone[("typical", 125.0)]
    assert cold["card_ohm"] > cold["kit_ohm"] > hot["card_ohm"]
    assert cold["card_ohm"] / hot["card_ohm"] > 1.4


# The netlist copy

def test_swap_changes_only_the_model_of_rz_and_rb():
    original = NETLIST.read_text().splitlines()
    copy = resistor_tc.swap(NETLIST.read_text()).splitlines()
    assert copy[0].startswith("* Written by ondel resistor-tc")
    changed = [(old, new) for old, new in zip(original, copy[1:]) if old != new]
    assert len(copy) == len(original) + 1
    assert [new.split()[0] for _, new in changed] == ["XRZ", "XRB"]
    for old, new in changed:
        assert new == old.replace("sky130_fd_pr__res_xhigh_po_1p41", "ondel_res_xhigh_po_1p41_card")


def test_resistors_reads_width_and_length():
    found = resistor_tc.resistors(NETLIST.read_text())
    assert found["XRZ"] == Resistor("XRZ", "sky130_fd_pr__res_xhigh_po_1p41", 1.41, RZ_LENGTH)
    assert found["XRB"].length == RB_LENGTH


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"(?m)^XRZ .*\n", "", text), "0 instances named XRZ"),
    (lambda text: re.sub(r"(?m)^(XRB .*\n)", r"\1\1", text), "2 instances named XRB"),
    (lambda text: text.replace(f"L={RZ_LENGTH:g}", "L=eight"), "not a number"),
    (lambda text: text.replace(f"L={RZ_LENGTH:g}", f"W={RZ_LENGTH:g}"), "not a res_xhigh_po instance"),
])
def test_swap_of_a_garbled_netlist_fails(edit, message):
    with pytest.raises(ResistorTcError, match=message):
        resistor_tc.swap(edit(NETLIST.read_text()))


def test_second_stage_model_is_read_from_xm6():
    assert resistor_tc.second_stage_model(NETLIST.read_text()) == "sky130_fd_pr__pfet_01v8"
    with pytest.raises(ResistorTcError, match="0 instances named XM6"):
        resistor_tc.second_stage_model(re.sub(r"(?m)^XM6 .*\n", "", NETLIST.read_text()))


def test_loop_deck_adds_the_copy_and_the_measures_only():
    original = resistor_tc.LOOP_DECK.read_text()
    rz = Resistor("XRZ", "ondel_res_xhigh_po_1p41_card", 1.41, 8.47)
    deck = resistor_tc.loop_deck(original, rz, "sky130_fd_pr__pfet_01v8")
    assert deck.splitlines()[0] == original.splitlines()[0]
    assert "xrzcopy rzcopy 0 0 ondel_res_xhigh_po_1p41_card L=8.47" in deck
    assert "let gm2_us = @m.xdut.xm6.msky130_fd_pr__pfet_01v8[gm]*1e6" in deck
    # A title comment, the copy's comment and two lines, three lets and three prints, and one blank line
    added = [line for line in deck.splitlines() if line not in original.splitlines()]
    assert len(added) == 10
    assert len(deck.splitlines()) == len(original.splitlines()) + 11
    assert deck.index("xrzcopy") < deck.index(".control") < deck.index("print supply_current_ua") < deck.index("print rz_gm2")


def test_loop_deck_without_its_anchor_fails():
    original = resistor_tc.LOOP_DECK.read_text().replace("print supply_current_ua", "print supply")
    with pytest.raises(ResistorTcError, match="print supply_current_ua"):
        resistor_tc.loop_deck(original, Resistor("XRZ", "m", 1.41, 8.47), "p")


# The bench's output

GOOD = {"supply_current_ua": 45.5, "rz_kohm": 12.5, "gm2_us": 490.1, "rz_gm2": 6.15, "dc_gain_db": 77.0,
        "ugf_mhz": 15.2, "phase_margin_deg": 67.4}


def test_read_figures_keeps_every_figure():
    assert resistor_tc.read_figures({**GOOD, "other": 1.0}, "here") == GOOD


@pytest.mark.parametrize("name", sorted(GOOD))
def test_read_figures_without_one_fails(name):
    found = {key: value for key, value in GOOD.items() if key != name}
    with pytest.raises(ResistorTcError, match=f"printed no {name}"):
        resistor_tc.read_figures(found, "here")


@pytest.mark.parametrize("name", ["supply_current_ua", "rz_kohm", "gm2_us", "rz_gm2", "ugf_mhz"])
def test_read_figures_with_a_zero_fails(name):
    with pytest.raises(ResistorTcError, match="not positive"):
        resistor_tc.read_figures({**GOOD, name: 0.0}, "here")


def test_read_figures_with_nan_fails():
    with pytest.raises(ResistorTcError, match="not a number"):
        resistor_tc.read_figures({**GOOD, "phase_margin_deg": float("nan")}, "here")


def test_garbled_line_is_no_figure():
    found = bench.figures("ugf_mhz = 1.2.3\nrz_gm2 = six\n" + "\n".join(f"{k} = {v}" for k, v in GOOD.items()
                                                                        if k not in ("ugf_mhz", "rz_gm2")))
    with pytest.raises(ResistorTcError, match="printed no rz_gm2"):
        resistor_tc.read_figures(found, "here")


def test_run_without_a_crossover_fails(tmp_path):
    text = (CASES / "tc_partial.spice").read_text()
    with pytest.raises(ResistorTcError, match="printed no ugf_mhz"):
        resistor_tc.simulate(text, tmp_path, "partial", timeout=60)


def test_ngspice_error_fails(tmp_path):
    text = (CASES / "tc_unknown_model.spice").read_text()
    with pytest.raises(ResistorTcError, match="unknown subckt"):
        resistor_tc.simulate(text, tmp_path, "unknown", timeout=60)


def test_run_past_its_time_out_fails(tmp_path):
    text = (CASES / "tc_endless.spice").read_text()
    with pytest.raises(ResistorTcError, match="did not finish within 2 s"):
        resistor_tc.simulate(text, tmp_path, "endless", timeout=2)


def test_more_than_two_ngspice_processes_are_refused(tmp_path, buffer):
    with pytest.raises(ResistorTcError, match="at most 2"):
        resistor_tc.run(DESIGN, tmp_path, tmp_path, buffer, jobs=3)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(ResistorTcError, match="no such file"):
        resistor_tc.load_design(tmp_path / "sizing.toml")


def test_sizing_without_compensation_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text((DESIGN / "sizing.toml").read_text().replace("[compensation]", "[compensations]"))
    with pytest.raises(ResistorTcError, match="no compensation"):
        resistor_tc.load_design(path)


def test_parse_point_maps_the_corner(buffer):
    assert resistor_tc.parse_point("ff_hh:-40:1.62", buffer) == loop.Point("ff_hh", "ff", "high", -40.0, 1.62)


@pytest.mark.parametrize("text, message", [
    ("ff_hh:-40", "not CORNER:TEMP:VDD"),
    ("hh:-40:1.62", "not a sign-off corner"),
    ("ff_hh:cold:1.62", "must be numbers"),
    ("ff_hh:-40:0", "the supply positive"),
    ("ff_hh:nan:1.62", "must be finite"),
])
def test_garbled_point_fails(buffer, text, message):
    with pytest.raises(ResistorTcError, match=message):
        resistor_tc.parse_point(text, buffer)


# Gaps, extremes and the report

COLD = loop.Point("ss_hh", "ss", "high", -40.0, 1.62)
POINT_NAMES = (HOT.name, COLD.name)


def result(point: loop.Point, card: dict[str, float], flat: dict[str, float]) -> Result:
    return Result(point, {**GOOD}, {**GOOD, **card}, {**GOOD, **flat})


@pytest.mark.parametrize("card, flat, gap", [(16.0, 15.0, 1.0), (15.0, 16.0, -1.0)])
def test_gap_is_card_minus_flat(card, flat, gap):
    assert result(HOT, {"ugf_mhz": card}, {"ugf_mhz": flat}).gap("ugf_mhz") == pytest.approx(gap)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_the_least_and_the_greatest_in_either_order(order):
    results = [result(HOT, {"ugf_mhz": 19.9, "supply_current_ua": 78.3}, {"ugf_mhz": 16.8}),
               result(COLD, {"ugf_mhz": 9.8, "supply_current_ua": 25.5}, {"ugf_mhz": 11.2})]
    results = [results[index] for index in order]
    assert resistor_tc.worst(results, "ugf_mhz", "card", min) == (9.8, COLD)
    assert resistor_tc.worst(results, "ugf_mhz", "card", max) == (19.9, HOT)
    assert resistor_tc.worst(results, "supply_current_ua", "card", max) == (78.3, HOT)
    assert resistor_tc.worst(results, "ugf_mhz", "flat", min) == (11.2, COLD)


def test_worst_of_nothing_fails():
    with pytest.raises(ResistorTcError, match="no results"):
        resistor_tc.worst([], "ugf_mhz", "card")


def test_report_rows_read_back_with_signed_gaps(buffer):
    results = [result(HOT, {"ugf_mhz": 19.89}, {"ugf_mhz": 16.83}),
               result(COLD, {"ugf_mhz": 9.83}, {"ugf_mhz": 11.22})]
    text = resistor_tc.report(results, buffer, "ondel resistor-tc X", datetime.date(2026, 12, 25))
    assert text.splitlines()[0] == "Written by `ondel resistor-tc X` on 2026-12-25."
    assert "| tt 125 C 1.8 V | crossover (MHz) | 15.20 | 19.89 | 16.83 | +3.06 |" in text
    assert "| ss_hh -40 C 1.62 V | crossover (MHz) | 15.20 | 9.83 | 11.22 | -1.39 |" in text
    assert "| lowest crossover (MHz) | at least 10 | 9.83 at ss_hh -40 C 1.62 V | 11.22 at ss_hh -40 C 1.62 V |" in text
    rows = resistor_tc.read_report(text)
    assert set(rows) == set(POINT_NAMES)
    assert rows[COLD.name]["ugf_mhz"] == (15.2, 9.83, 11.22, -1.39)


def test_garbled_report_fails(buffer):
    text = resistor_tc.report([result(HOT, {}, {})], buffer, "ondel resistor-tc X", datetime.date(2026, 12, 25))
    with pytest.raises(ResistorTcError, match="not a row of numbers"):
        resistor_tc.read_report(text.replace("| 15.20 |", "| fifteen |", 1))
    with pytest.raises(ResistorTcError, match="no ugf_mhz"):
        resistor_tc.read_report("\n".join(line for line in text.splitlines() if "crossover (MHz) | 15" not in line))
    with pytest.raises(ResistorTcError, match="no table"):
        resistor_tc.read_report(text.replace("| card - flat |", "| gap |"))


# The committed report

@pytest.fixture(scope="module")
def committed() -> dict:
    return resistor_tc.read_report(REPORT.read_text())


def test_committed_report_says_what_wrote_it():
    first = REPORT.read_text().splitlines()[0]
    assert re.fullmatch(r"Written by `ondel resistor-tc designs/sensor_buffer --tables build/char "
                        r"--out build/resistor_tc` on \d{4}-\d{2}-\d{2}\.", first), first


def test_committed_report_has_every_point(committed):
    assert set(committed) == {point.name for point in resistor_tc.POINTS}


def test_committed_card_crossover_meets_the_limit(committed, buffer):
    lowest = min(figures["ugf_mhz"][1] for figures in committed.values())
    assert lowest >= buffer.limits.ugf_hz / 1e6


def test_committed_card_margin_and_supply_meet_the_limits(committed, buffer):
    assert min(figures["phase_margin_deg"][1] for figures in committed.values()) >= buffer.limits.phase_margin_deg
    assert max(figures["supply_current_ua"][1] for figures in committed.values()) <= buffer.limits.supply_current_a * 1e6


# One point end to end

@pytest.fixture(scope="module")
def hot(tables, buffer, tmp_path_factory) -> tuple[Result, Path]:
    out = tmp_path_factory.mktemp("resistor_tc")
    results, path = resistor_tc.run(DESIGN, tables, out, buffer, points=(HOT,), say=print)
    return results[0], path


def test_hot_point_writes_its_report(hot):
    result, path = hot
    text = path.read_text()
    assert text.startswith("Written by `ondel resistor-tc` on ")
    assert resistor_tc.read_report(text)[HOT.name]["rz_kohm"][1] == pytest.approx(result.card["rz_kohm"], abs=1e-3)


def test_hot_card_resistor_is_the_sizers(hot, tables):
    result, _ = hot
    expected = Tables(tables, "tt", "typical", 125.0).resistance(1.41, RZ_LENGTH, card=True)
    assert result.card["rz_kohm"] * 1e3 == pytest.approx(expected, rel=RESISTANCE_TOLERANCE)


def test_hot_card_resistor_is_lower_and_draws_more(hot):
    result, _ = hot
    assert result.gap("rz_kohm") < 0
    assert result.gap("gm2_us") > 0
    assert result.gap("supply_current_ua") > 0
    assert result.gap("ugf_mhz") > 0


def test_hot_card_bench_stays_where_the_sizer_predicts(hot):
    result, _ = hot
    predicted, found = result.predicted, result.card
    assert abs(predicted["ugf_mhz"] / found["ugf_mhz"] - 1) <= UGF_TOLERANCE
    assert abs(predicted["phase_margin_deg"] - found["phase_margin_deg"]) <= MARGIN_TOLERANCE_DEG
    assert abs(predicted["rz_gm2"] / found["rz_gm2"] - 1) <= PRODUCT_TOLERANCE


def test_hot_prediction_lies_between_the_committed_grid_supplies(tables, buffer):
    """The committed sizing holds 1.62 V and 1.98 V at tt, 125 C, and the 1.8 V prediction must lie between."""
    rows = [row for row in tomllib.loads((DESIGN / "sizing.toml").read_text())["point"]
            if row["corner"] == "tt" and row["temp_c"] == 125.0 and row["resistor"] == "card"]
    assert len(rows) == 2
    low, high = sorted(row["supply_current_ua"] for row in rows)
    predicted = resistor_tc.predict(resistor_tc.load_design(DESIGN / "sizing.toml"), buffer, tables, HOT)
    assert low < predicted["supply_current_ua"] < high


# The command line

def test_command_without_a_sizing_fails(tmp_path, capsys):
    from ondel import cli

    assert cli.main(["resistor-tc", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "sizing.toml: no such file" in capsys.readouterr().err


def test_command_with_a_garbled_point_fails(tmp_path, capsys):
    from ondel import cli

    assert cli.main(["resistor-tc", str(DESIGN), "--point", "ff_hh:-40", "--out", str(tmp_path)]) == 1
    assert "not CORNER:TEMP:VDD" in capsys.readouterr().err
    assert not (tmp_path / "resistor_tc.md").exists()


# The finger factor's acceptance: prediction and card bench within 1% at the six points away from tt

AGREEMENT = 0.01
NON_TT = [point.name for point in resistor_tc.POINTS if point.corner != "tt"]


@pytest.mark.parametrize("figure", [
    pytest.param("ugf_mhz", marks=pytest.mark.xfail(strict=True, reason=(
        "ondel:miss:crossover_card_agreement: the card bench reads the crossover 1.0 to 2.3% away from the "
        "prediction at all six points away from tt, low when cold and high when hot, and 1.4% high at tt, 125 C, "
        "where the finger factor is 1"))),
    "supply_current_ua",
])
def test_committed_prediction_agrees_with_the_card_bench_away_from_tt(committed, figure):
    assert len(NON_TT) == 6
    apart = {name: committed[name][figure][:2] for name in NON_TT
             if abs(committed[name][figure][1] / committed[name][figure][0] - 1) > AGREEMENT}
    assert not apart, apart


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_check_finds_the_point_apart_in_either_order(order):
    rows = {"ss_hh -40 C 1.62 V": (10.0, 10.05), "ff_hh -40 C 1.62 V": (10.0, 9.85)}
    names = list(rows)[::order]
    apart = [name for name in names if abs(rows[name][1] / rows[name][0] - 1) > AGREEMENT]
    assert apart == ["ff_hh -40 C 1.62 V"]


# The extracted layout on the card resistor, the closest we get to silicon

EXTRACTED_NAMES = (
    (re.compile(r"^X\S+(?= comp first \S+ sky130_fd_pr__res_xhigh_po_)", re.IGNORECASE), "XRZ"),
    (re.compile(r"^X\S+(?= \S+ nsrc \S+ sky130_fd_pr__res_xhigh_po_)", re.IGNORECASE), "XRB"),
    (re.compile(r"^X\S+(?= out first vdd vdd sky130_fd_pr__pfet_01v8 )", re.IGNORECASE), "XM6"),
)


def name_extracted(text: str) -> str:
    """The extracted netlist with RZ, RB and one finger of M6 under the names the card bench swaps and reads."""
    lines = text.splitlines()
    for pattern, name in EXTRACTED_NAMES:
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        assert found, f"no instance for {name} in the extracted netlist"
        lines[found[0]] = pattern.sub(name, lines[found[0]], count=1)
    return "\n".join(lines) + "\n"


def test_extracted_names_are_found_by_their_nets():
    text = ("X7 out first vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.5\n"
            "X52 comp first vss sky130_fd_pr__res_xhigh_po_1p41 l=7.89\n"
            "X91 vss nsrc vss sky130_fd_pr__res_xhigh_po_1p41 l=83.475\n")
    named = name_extracted(text)
    assert "XRZ comp first vss" in named and "XRB vss nsrc vss" in named and "XM6 out first vdd vdd" in named
    with pytest.raises(AssertionError, match="no instance for XRB"):
        name_extracted(text.replace(" nsrc ", " other "))


@pytest.mark.xfail(strict=True, reason="ondel:miss:extracted_card_crossover: the extracted layout on the card resistor "
                   "crosses at 9.995 MHz at ss_hh, -40 C, 1.62 V, because extraction costs 7.6% of crossover there and "
                   "the reserve holds the 2.5% measured at ff_hh")
def test_extracted_layout_on_the_card_resistor_crosses_above_the_row(tmp_path, tables, buffer):
    import shutil
    import subprocess

    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH, so the layout cannot be extracted")
    done = subprocess.run(["signoff", "extract", "signoff/sensor_buffer.toml", "sensor_buffer", "--to", str(tmp_path / "pex")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    named = tmp_path / "sensor_buffer_named.spice"
    named.write_text(name_extracted((tmp_path / "pex" / "sensor_buffer.spice").read_text()))
    cold = [loop.Point("ss_hh", "ss", "high", -40.0, 1.62), loop.Point("ff_hh", "ff", "high", -40.0, 1.62)]
    runs = resistor_tc.card_runs(named, "sensor_buffer", tables, tmp_path / "card", cold, say=lambda line: None)
    assert min(runs[point]["ugf_mhz"] for point in cold) >= buffer.limits.ugf_hz / 1e6
