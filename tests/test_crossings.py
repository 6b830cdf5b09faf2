import csv
import datetime
import tomllib
from pathlib import Path

import pytest

from ondel import bench, cli, crossings, resistor_tc
from ondel.crossings import CrossingsError, Outcome, Point, Verdict

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "sensor_buffer.limits.toml"
KIT = bench.library_path().parent
EXTRACTED = CASES / "crossings_extracted_small.spice"

COLD = Point("ss", "low", "high", -40.0, 1.62, "flat")
HOT = Point("ff", "high", "low", 125.0, 1.98, "flat")


@pytest.fixture(scope="module")
def rows() -> dict[str, crossings.Row]:
    return {row.name: row for row in crossings.read_rows(LIMITS)}


# Reading the limits file

def test_rows_are_the_binding_rows_of_the_loop_and_startup_benches(rows):
    raw = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["spec"]}
    assert list(rows) == list(crossings.ROWS)
    for name, row in rows.items():
        assert row.limit == raw[name][row.bound]
        assert f"{row.bench}.{row.figure}" == raw[name]["figure"]
        assert row.load == raw[name]["at"].get("cload", [None])[0]
    assert (rows["ugf"].bound, rows["supply_current"].bound, rows["startup"].bound) == ("min", "max", "max")
    assert "phase_margin_no_load" not in rows


def test_each_load_is_one_run(rows):
    assert crossings.runs_of(list(rows.values())) == {
        "loop_5p": ("loop", {"cload": "5p"}),
        "loop_1p": ("loop", {"cload": "1p"}),
        "startup": ("startup", {}),
    }


def test_missing_row_fails_by_name():
    with pytest.raises(CrossingsError, match="no row named ugf"):
        crossings.read_rows(CASES / "crossings_limits_no_ugf.toml")


def test_garbled_limit_fails_by_name():
    with pytest.raises(CrossingsError, match=r"row ugf: min = 'ten' is not a number"):
        crossings.read_rows(CASES / "crossings_limits_garbled.toml")


@pytest.mark.parametrize("old, new, says", [
    (', cload = ["1p"]', "", r"row phase_margin_min_load: cload = None is not a list of loads"),
    ('name = "startup"', 'name = "startup"\nstretch = true', "row startup is not a binding row"),
    ("max = 100", "max = 100\nmin = 0", "row supply_current must give exactly one of min and max"),
    ('vdd = [1.62, 1.98], cload = ["5p"]}\n\n[[spec]]\nname = "phase_margin_min_load"',
     'vdd = ["low"], cload = ["5p"]}\n\n[[spec]]\nname = "phase_margin_min_load"',
     r"row phase_margin: vdd = \['low'\] is not a list of numbers"),
])
def test_garbled_row_fails_by_name(tmp_path, old, new, says):
    text = (CASES / "crossings_limits_garbled.toml").read_text().replace('min = "ten"', "min = 10")
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CrossingsError, match=says):
        crossings.read_rows(path)


def test_missing_or_unreadable_limits_file_fails(tmp_path):
    with pytest.raises(CrossingsError, match="nowhere.toml: no such file"):
        crossings.read_rows(tmp_path / "nowhere.toml")
    with pytest.raises(CrossingsError, match="crossings_extracted_small.spice: "):
        crossings.read_rows(EXTRACTED)


# Points

def test_points_cross_every_corner_temperature_and_supply(rows):
    found = crossings.points(list(rows.values()))
    flat = [point for point in found if point.kind == "flat"]
    card = [point for point in found if point.kind == "card"]
    assert (len(flat), len(card)) == (150, 100)
    assert len(set(found)) == len(found)
    assert {point.process for point in found} == set(bench.PROCESSES)
    assert {(point.resistor, point.capacitor) for point in found} == set(bench.RESCAP)
    assert ("typical", "high") not in bench.RESCAP and ("low", "high") in bench.RESCAP
    assert {point.temp for point in flat} == {-40.0, 27.0, 125.0}
    assert {point.temp for point in card} == {-40.0, 125.0}
    assert {point.vdd for point in found} == {1.62, 1.98}


def test_point_names_its_corners():
    assert Point("ss", "low", "high", -40.0, 1.62, "card").name == "ss res low cap high -40 C 1.62 V card"
    assert Point("ss", "low", "high", -40.0, 1.62, "card").tag == "ss_res_low_cap_high_m40C_1p62V_card"


# The kit's split passive corner

def test_header_names_the_resistor_and_mim_corners_apart():
    lines = bench.header("ss", resistor="low", capacitor="high").splitlines()
    includes = [line.split(maxsplit=1)[1] for line in lines if line.startswith(".include ")]
    assert includes[:3] == [f"{KIT}/continuous/parameters_fet_ss.spice", f"{KIT}/continuous/parameters_res_low.spice",
                            f"{KIT}/continuous/parameters_cap_high.spice"]
    assert includes[-2:] == [f"{KIT}/rescap/res_low__cap_high.spice", f"{KIT}/rescap/res_low__cap_high__lin.spice"]
    for path in includes:
        assert Path(path).is_file(), path

    # Against the low corner, only the MiM's lines change
    low = bench.header("ss", "low").splitlines()
    changed = [(old, new) for old, new in zip(low, lines) if old != new]
    assert len(low) == len(lines) and len(changed) == 3
    assert bench.header("ss", "low", capacitor="high") == "\n".join(lines)


def test_header_of_one_passive_corner_is_unchanged():
    for passives in bench.PASSIVES:
        assert bench.header("ff", passives) == bench.header("ff", resistor=passives, capacitor=passives)


@pytest.mark.parametrize("corners, says", [
    ({"resistor": "typical", "capacitor": "high"}, "the kit has no res_typical__cap_high corner"),
    ({"resistor": "low", "capacitor": "typical"}, "the kit has no res_low__cap_typical corner"),
    ({"capacitor": "nokit"}, "capacitor corner 'nokit' is not one of typical, low, high"),
    ({"resistor": "nokit"}, "resistor corner 'nokit' is not one of typical, low, high"),
])
def test_header_refuses_a_passive_corner_the_kit_does_not_have(corners, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.header("tt", **corners)


def test_render_passes_the_split_corner_on():
    text = bench.render(CASES / "bench_divider.spice", [CASES / "divider.spice"], resistor="high", capacitor="low")
    assert f".include {KIT}/rescap/res_high__cap_low.spice" in text.splitlines()


# The card copy of the netlist

def test_card_copy_swaps_every_res_xhigh_po_whatever_its_name():
    text = EXTRACTED.read_text()
    copy = resistor_tc.swap_every(text, "ondel crossings").splitlines()
    assert copy[0] == "* Written by ondel crossings: a copy of the block with X52 and X91 on the card resistor"
    changed = [(old, new) for old, new in zip(text.splitlines(), copy[1:]) if old != new]
    assert len(copy) == len(text.splitlines()) + 1
    assert [new.split()[0] for _, new in changed] == ["X52", "X91"]
    for old, new in changed:
        assert new == old.replace("sky130_fd_pr__res_xhigh_po_1p41", "ondel_res_xhigh_po_1p41_card")
    assert [resistor.length for resistor in resistor_tc.every_resistor(text).values()] == [7.89, 83.475]


@pytest.mark.parametrize("old, new, says", [
    ("X52 comp first vss sky130_fd_pr__res_xhigh_po_1p41 l=7.89", "X52 comp first vss sky130_fd_pr__res_xhigh_po_1p41\n+ l=7.89",
     "not a res_xhigh_po instance with L="),
    ("l=83.475", "l=long", "X91: L=long is not a number"),
    ("X91 ", "X52 ", "two instances named X52"),
])
def test_card_copy_of_a_garbled_netlist_fails(old, new, says):
    with pytest.raises(resistor_tc.ResistorTcError, match=says):
        resistor_tc.swap_every(EXTRACTED.read_text().replace(old, new, 1))


def test_card_copy_of_a_netlist_without_res_xhigh_po_fails(tmp_path, tables):
    with pytest.raises(CrossingsError, match="standin_tracks.spice: the netlist has no res_xhigh_po instance"):
        crossings.card_netlists(CASES / "standin_tracks.spice", tables, tmp_path, {"low"}, "ondel crossings")


def test_card_netlists_give_each_resistor_corner_its_file(tmp_path, tables):
    netlists = crossings.card_netlists(EXTRACTED, tables, tmp_path, {"low", "high"}, "ondel crossings")
    assert sorted(netlists.resistors) == ["high", "low"]
    assert netlists.of(COLD) == [EXTRACTED]
    card = Point("ss", "low", "high", -40.0, 1.62, "card")
    assert netlists.of(card) == [tmp_path / "res_xhigh_po_card_low.spice", tmp_path / "crossings_extracted_small_card.spice"]
    assert "low resistor corner" in netlists.resistors["low"].read_text()
    assert ".subckt ondel_res_xhigh_po_1p41_card" in netlists.resistors["high"].read_text()


# Judging

@pytest.mark.parametrize("name, value, status", [
    ("dc_gain", 60.0, "pass"),
    ("dc_gain", 59.99, "miss"),
    ("ugf", 10.0, "pass"),
    ("ugf", 9.99, "miss"),
    ("phase_margin_min_load", 54.99, "miss"),
    ("supply_current", 100.0, "pass"),
    ("supply_current", 100.01, "miss"),
    ("startup", 20.01, "miss"),
])
def test_figure_is_judged_against_its_limit(rows, name, value, status):
    row = rows[name]
    assert crossings.judge(row, Outcome({row.figure: value})) == Verdict(status, value)


def test_failed_run_counts_as_failed_whatever_it_printed(rows):
    for name in ("ugf", "supply_current"):
        verdict = crossings.judge(rows[name], Outcome({"ugf_mhz": 50.0, "supply_current_ua": 0.0}, "ngspice exited 1"))
        assert verdict == Verdict("failed", None, "ngspice exited 1")


def test_startup_that_never_settles_is_a_miss_with_its_final_error(rows):
    verdict = crossings.judge(rows["startup"], Outcome({"final_error_mv": 412.3, "supply_current_ua": 31.0}))
    assert verdict == Verdict("miss", None, "printed no settle_us, final error 412 mV")


def test_missing_loop_figure_is_a_miss(rows):
    assert crossings.judge(rows["ugf"], Outcome({"dc_gain_db": 75.0})) == Verdict("miss", None, "printed no ugf_mhz")


@pytest.mark.parametrize("order", [1, -1], ids=["in_order", "reversed"])
@pytest.mark.parametrize("name, low, high, expected", [
    ("ugf", 10.4, 12.0, "low"),
    ("supply_current", 77.4, 80.1, "high"),
])
def test_worst_is_the_least_of_a_min_row_and_the_greatest_of_a_max_row(rows, order, name, low, high, expected):
    entries = [(COLD, Verdict("pass", low)), (HOT, Verdict("pass", high))][::order]
    point, verdict = crossings.worst(rows[name], entries)
    assert (point, verdict.value) == ((COLD, low) if expected == "low" else (HOT, high))


@pytest.mark.parametrize("name", ["ugf", "supply_current"])
def test_worst_tie_keeps_the_first(rows, name):
    for first, second in ((COLD, HOT), (HOT, COLD)):
        assert crossings.worst(rows[name], [(first, Verdict("pass", 50.0)), (second, Verdict("pass", 50.0))])[0] == first


@pytest.mark.parametrize("order", [1, -1], ids=["in_order", "reversed"])
@pytest.mark.parametrize("name, value", [("ugf", 0.0), ("supply_current", 0.0), ("startup", 400.0)])
def test_point_without_a_figure_is_worse_than_any_number(rows, order, name, value):
    entries = [(COLD, Verdict("failed", None, "ngspice exited 1")), (HOT, Verdict("miss", value))][::order]
    assert crossings.worst(rows[name], entries)[0] == COLD


def test_worst_of_nothing_fails(rows):
    with pytest.raises(CrossingsError, match="no points"):
        crossings.worst(rows["ugf"], [])


# The report

def small_study(rows) -> tuple[list, list[Point], dict]:
    card = Point("ss", "low", "high", -40.0, 1.62, "card")
    good = {"loop_5p": Outcome({"dc_gain_db": 75.0, "ugf_mhz": 11.0, "phase_margin_deg": 62.0, "supply_current_ua": 40.0}),
            "loop_1p": Outcome({"dc_gain_db": 75.0, "ugf_mhz": 14.0, "phase_margin_deg": 70.0, "supply_current_ua": 40.0}),
            "startup": Outcome({"settle_us": 0.0, "final_error_mv": 0.2, "supply_current_ua": 40.0})}
    bad = {**good, "loop_5p": Outcome({}, "deck: Error: the loop gain at 1 Hz is not positive"),
           "startup": Outcome({"final_error_mv": 412.3, "supply_current_ua": 40.0})}
    chosen = [COLD, HOT, card]
    results = {COLD: good, HOT: bad, card: good}
    return crossings.summarise(list(rows.values()), chosen, results), chosen, results


def provenance(dirty: bool = False) -> crossings.Provenance:
    return crossings.Provenance("ondel crossings build/crossings/extracted/sensor_buffer.spice --jobs 4",
                                datetime.date(2026, 12, 25), "abc1234", dirty, Path("x.spice"), "0123456789ab", 4, 3, 9,
                                125.0)


def test_summary_keeps_failed_runs_and_misses_apart(rows):
    summaries, _, _ = small_study(rows)
    by_name = {summary.row.name: summary for summary in summaries}
    assert [point for point, _ in by_name["ugf"].failed] == [HOT] and by_name["ugf"].misses == []
    assert by_name["ugf"].worst["flat"][0] == HOT and by_name["ugf"].worst["card"][1].value == 11.0
    assert [point for point, _ in by_name["startup"].misses] == [HOT] and by_name["startup"].failed == []
    assert by_name["phase_margin_min_load"].misses == by_name["phase_margin_min_load"].failed == []


def test_report_lists_every_miss_and_failure(rows):
    summaries, chosen, results = small_study(rows)
    text = crossings.report(summaries, chosen, results, provenance(), "crossings.png")
    first = text.splitlines()[0]
    assert first.startswith("Written by ``ondel crossings build/crossings/extracted/sensor_buffer.spice --jobs 4`` on "
                            "2026-12-25 at commit abc1234 (clean tree) from ``x.spice`` (sha256 0123456789ab).")
    assert first.endswith("It ran 3 points and 9 runs with 4 jobs in 2 min 5 s.")
    assert "printed no settle_us, final error 412 mV" in text
    assert "deck: Error: the loop gain at 1 Hz is not positive" in text
    assert "1 run failed." in text and "1 miss of a row at a point" in text
    assert "none, a point has no figure" in text
    assert ".. image:: crossings.png" in text
    assert "(with uncommitted changes)" in crossings.report(summaries, chosen, results, provenance(True), "x.png")


def test_report_says_none_plainly(rows):
    summaries, chosen, results = small_study(rows)
    clean = {point: results[COLD] for point in chosen}
    text = crossings.report(crossings.summarise(list(rows.values()), chosen, clean), chosen, clean, provenance(), "x.png")
    assert "None. Every row holds at every point, and every run printed its figures." in text
    assert "   * - ugf\n     - at least 10 MHz\n     - 11 MHz\n" in text


# The command

def test_command_refuses_no_workers(capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["crossings", str(EXTRACTED), "--jobs", "0"])
    assert stopped.value.code == 2
    assert "0 must be at least 1" in capsys.readouterr().err


def test_command_with_a_missing_row_fails_before_running(tmp_path, capsys):
    code = cli.main(["crossings", str(EXTRACTED), "--limits", str(CASES / "crossings_limits_no_ugf.toml"),
                     "--out", str(tmp_path / "out"), "--doc", str(tmp_path / "crossings.rst")])
    assert code == 1
    assert "ondel crossings: " in capsys.readouterr().err and not (tmp_path / "out").exists()


def test_study_refuses_no_workers(rows, tmp_path):
    with pytest.raises(CrossingsError, match="at least one worker"):
        crossings.study(list(rows.values()), [COLD], crossings.Netlists(EXTRACTED, None, {}), tmp_path, 0)


# Short runs on stand-ins

def test_stand_in_runs_flat_and_card_and_prints_the_loop_figures(tmp_path, tables):
    said = []
    chosen = [Point("ss", "low", "high", -40.0, 1.62, "flat"), Point("ss", "low", "high", -40.0, 1.62, "card")]
    summaries, results, doc = crossings.run(CASES / "crossings_standin.spice", LIMITS, tables, tmp_path / "out",
                                            tmp_path / "doc" / "crossings.rst", 2, "ondel crossings test", chosen,
                                            said.append)
    progress = [line for line in said if " V flat: " in line or " V card: " in line]
    assert len(progress) == 2 and all("ugf 8.0 MHz, pm 90.0/90.0 deg" in line for line in progress)
    assert {line.split()[1] for line in progress} == {"1/2", "2/2"}

    # The stand-in's 50 uS into 1 pF crosses at 8 MHz, so ugf misses at both points and the rest hold
    by_name = {summary.row.name: summary for summary in summaries}
    assert [point.kind for point, _ in by_name["ugf"].misses] == ["flat", "card"]
    assert all(not summary.misses for name, summary in by_name.items() if name != "ugf")

    # RB's copy on the card resistor is higher when cold, so it draws less
    flat, card = (results[point]["loop_5p"].figures["supply_current_ua"] for point in chosen)
    assert card < 0.95 * flat

    with open(tmp_path / "out" / "crossings.csv") as stream:
        lines = list(csv.DictReader(stream))
    assert {(line["kind"], line["bench"]) for line in lines if line["figure"] == "ugf_mhz"} == {
        ("flat", "loop_5p"), ("flat", "loop_1p"), ("card", "loop_5p"), ("card", "loop_1p")}
    assert sorted(path.name for path in (tmp_path / "out" / "runs").iterdir()) == ["worker1", "worker2"]
    assert not (tmp_path / "out" / "failed").exists()
    assert doc.read_text().startswith("Written by ``ondel crossings test`` on ")
    assert (tmp_path / "doc" / "crossings.png").stat().st_size > 0


def test_stand_in_that_wakes_late_fails_the_loop_and_misses_startup(tmp_path, tables, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "points", lambda rows: [COLD])
    code = cli.main(["crossings", str(CASES / "standin_wakes_late.spice"), "--tables", str(tables),
                     "--out", str(tmp_path / "out"), "--doc", str(tmp_path / "crossings.rst"), "--jobs", "1"])
    captured = capsys.readouterr()
    assert code == 1
    assert "ondel crossings: 1 miss and 2 failed runs, listed in " in captured.err
    assert "gain failed, ugf failed, pm failed/failed, supply failed, startup 20.9 us" in captured.out

    kept = tmp_path / "out" / "failed" / f"{COLD.tag}_loop_5p"
    assert (kept / "loop_5p.spice").is_file()
    assert "the loop gain at 1 Hz is not positive" in (kept / "loop_5p.log").read_text()
    text = (tmp_path / "crossings.rst").read_text()
    assert f"{kept / 'loop_5p.spice'}: Error: the loop gain at 1 Hz is not positive" in text
    assert "2 runs failed." in text
    assert "     - at most 20 us\n     - ss res low cap high -40 C 1.62 V flat\n     - 20.92 us" in text
