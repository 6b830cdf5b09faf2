import os
from pathlib import Path

import pytest

from ondel import bench
from ondel.bench import BenchError

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
DECK = CASES / "bench_divider.spice"
DIVIDER = CASES / "divider.spice"

# The divider: 3 kOhm over 1 kOhm
QUARTER = 1e3 / (3e3 + 1e3)

# signoff's decks name the kit under this root
FIXTURE_ROOT = "/opt/pdk"


def edited(tmp_path: Path, old: str, new: str) -> Path:
    text = DECK.read_text()
    assert old in text, old
    path = tmp_path / "deck.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def plain(deck: str) -> str:
    """The divider deck with its netlist and supply but without the kit, so that ngspice starts at once."""
    lines = deck.splitlines()
    return "\n".join([lines[0], ".param vdd=1.8", f".include {DIVIDER.resolve()}", *lines[1:]]) + "\n"


# Rendering

def test_render_puts_everything_after_the_title_line():
    text = bench.render(DECK, [DIVIDER], process="ss", passives="high", vdd=1.62, temp=125,
                        params={"cload": "5p"}, seed=7)
    lines = text.splitlines()
    deck = DECK.read_text().splitlines()
    models = bench.header("ss", "high").splitlines()
    assert lines[0] == deck[0]
    assert lines[1:1 + len(models)] == models
    assert lines[1 + len(models):] == [
        ".option seed=7",
        ".temp 125",
        ".param vdd=1.62",
        ".param cload=5p",
        f".include {DIVIDER.resolve()}",
        *deck[1:],
    ]


def test_render_defaults_to_the_nominal_point():
    lines = bench.render(DECK, [DIVIDER]).splitlines()
    models = bench.header().splitlines()
    assert lines[1:1 + len(models)] == models
    assert lines[1 + len(models):4 + len(models)] == [".option seed=1", ".temp 27", ".param vdd=1.8"]
    assert ".param MC_MM_SWITCH=0" in models


def test_render_with_mismatch_turns_the_switch_on():
    lines = bench.render(DECK, [DIVIDER], mismatch=True).splitlines()
    assert ".param MC_MM_SWITCH=1" in lines and ".param MC_MM_SWITCH=0" not in lines


def test_placeholder_without_a_value_is_refused(tmp_path):
    deck = edited(tmp_path, "Xdivider top mid 0 divider", "Xdivider top mid 0 divider\ncload mid 0 {cload}")
    with pytest.raises(BenchError, match=r"no value for \{cload\}"):
        bench.render(deck, [DIVIDER])
    assert "cload mid 0 {cload}" in bench.render(deck, [DIVIDER], params={"cload": "1p"})


@pytest.mark.parametrize("definition", [".param cload = 1p", ".csparam cload = 1p", ".PARAM cload=1p"])
def test_placeholder_with_a_definition_of_its_own_is_accepted(tmp_path, definition):
    deck = edited(tmp_path, "Xdivider top mid 0 divider", f"{definition}\nXdivider top mid 0 divider\ncload mid 0 {{cload}}")
    assert "cload mid 0 {cload}" in bench.render(deck, [DIVIDER])


def test_definition_of_another_name_does_not_count(tmp_path):
    deck = edited(tmp_path, "Xdivider top mid 0 divider", ".param cloads = 1p\nXdivider top mid 0 divider\ncload mid 0 {cload}")
    with pytest.raises(BenchError, match=r"no value for \{cload\}"):
        bench.render(deck, [DIVIDER])


def test_parameter_that_is_not_an_identifier_is_refused():
    with pytest.raises(BenchError, match="parameter name 'load value' is not an identifier"):
        bench.render(DECK, [DIVIDER], params={"load value": "5p"})


@pytest.mark.parametrize("first", [".param vdd = 1.8", "", "   "])
def test_deck_without_a_title_line_is_refused(tmp_path, first):
    deck = tmp_path / "deck.spice"
    deck.write_text("\n".join([first, *DECK.read_text().splitlines()[1:]]) + "\n")
    with pytest.raises(BenchError, match="the first line must be the deck's title"):
        bench.render(deck, [DIVIDER])


def test_empty_deck_is_refused(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("")
    with pytest.raises(BenchError, match="the first line must be the deck's title"):
        bench.render(deck, [DIVIDER])


def test_missing_deck_is_refused(tmp_path):
    with pytest.raises(BenchError, match=r"no deck .*nowhere\.spice"):
        bench.render(tmp_path / "nowhere.spice", [DIVIDER])


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(BenchError, match=r"no netlist .*nowhere\.spice"):
        bench.render(DECK, [DIVIDER, tmp_path / "nowhere.spice"])


# Kit corners

@pytest.mark.parametrize("process, passives, says", [
    ("nokit", "typical", r"process 'nokit' is not one of tt, ss, ff, sf, fs"),
    ("tt", "nokit", r"passive corner 'nokit' is not one of typical, low, high"),
    ("TT", "typical", r"process 'TT'"),
])
def test_header_refuses_a_corner_that_does_not_exist(process, passives, says):
    with pytest.raises(BenchError, match=says):
        bench.header(process, passives)
    with pytest.raises(BenchError, match=says):
        bench.render(DECK, [DIVIDER], process=process, passives=passives)


def test_header_files_exist():
    for passives in bench.PASSIVES:
        for line in bench.header("ss", passives).splitlines():
            if line.startswith(".include "):
                assert Path(line.split(maxsplit=1)[1]).is_file(), line


def signoff_lines(name: str) -> list[str]:
    """A deck's opening lines as signoff wrote them, on this machine's kit, without comments or trailing blanks."""
    root = os.environ["PDK_ROOT"].rstrip("/")
    text = (FIXTURES / name).read_text().replace(f"{FIXTURE_ROOT}/", f"{root}/")
    return [line.rstrip() for line in text.splitlines() if not line.startswith("*")]


@pytest.mark.parametrize("fixture, conditions", [
    ("signoff_header_tt.spice", {"process": "tt", "passives": "typical", "vdd": 1.62, "temp": 27, "params": {"cload": "5p"}}),
    ("signoff_header_ss_hh.spice", {"process": "ss", "passives": "high", "vdd": 1.62, "temp": 125, "params": {"cload": "5p"}}),
    ("signoff_header_ss_hh_mismatch.spice", {"process": "ss", "passives": "high", "vdd": 1.62, "temp": 125, "mismatch": True}),
])
def test_header_equals_the_one_signoff_writes(fixture, conditions):
    expected = signoff_lines(fixture)
    lines = bench.render(DECK, [DIVIDER], **conditions).splitlines()
    assert lines[1:1 + len(expected)] == expected


def test_header_comparison_sees_another_corner():
    expected = signoff_lines("signoff_header_ss_hh.spice")
    lines = bench.render(DECK, [DIVIDER], process="ss", passives="low", vdd=1.62, temp=125, params={"cload": "5p"}).splitlines()
    assert lines[1:1 + len(expected)] != expected


# Reading figures

def test_figures_reads_name_number_lines_and_keeps_the_last():
    log = "\n".join([
        "Circuit: divider",
        "mid_v = 4.500000e-01",
        "ugf_mhz             =  1.529240e+01",
        "count = 3",
        "gain = -.5",
        "mid_v = 0.46",
        "v(mid) = 0.45",
        "late = failed",
        "offset = 1.2 mV",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "  margin = 60",
    ])
    assert bench.figures(log) == {"mid_v": 0.46, "ugf_mhz": 15.2924, "count": 3.0, "gain": -0.5, "margin": 60.0}


def test_figures_of_a_log_without_any_is_empty():
    assert bench.figures("Note: Simulation executed from .control section\n") == {}
    assert bench.figures("") == {}


@pytest.mark.parametrize("line", [
    "Error: no such vector nowhere",
    "  error: indexing a scalar (empty)",
    " meas tran late when v(mid)=1.0 failed!",
    "late = failed",
    "Warning from checkvalid: vector nowhere is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-21: cause unrecorded.",
    "Warning: iteration limit reached",
])
def test_failure_finds_each_kind_of_line(line):
    assert bench.failure(f"Circuit: divider\n{line}\nmid_v = 0.45\n") == line.strip()


def test_failure_passes_a_clean_log():
    assert bench.failure("Circuit: divider\nNote: Compatibility modes selected: hs a\nmid_v = 0.45\n") is None


# Running ngspice

def test_divider_runs_to_its_hand_value(tmp_path):
    found = bench.run(bench.render(DECK, [DIVIDER], vdd=2.0), tmp_path, "divider")
    assert found == {"mid_v": pytest.approx(QUARTER * 2.0, rel=1e-6)}
    assert (tmp_path / "divider.spice").is_file()
    assert "mid_v" in (tmp_path / "divider.log").read_text()


def test_run_writes_spiceinit_and_ngspice_reads_it(tmp_path):
    bench.run(plain(DECK.read_text()), tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set ngbehavior=hsa" in lines and "set num_threads=1" in lines
    assert "Compatibility modes selected: hs a" in (tmp_path / "bench.log").read_text()


@pytest.mark.parametrize("old, new, says", [
    ("print mid_v", "let empty = vector(0)\nprint empty[1]", r"Error: indexing a scalar"),
    ("op\n", "tran 10n 1u 0 10n\nmeas tran late when v(mid)=10\nprint late\n", r"(measure\s+late|meas tran late .*failed)"),
    ("print mid_v", "print mid_v v(nowhere)", r"Warning from checkvalid: vector nowhere"),
    ("print mid_v", "echo \"Error: the divider is not a divider\"\nprint mid_v", r"Error: the divider is not a divider"),
])
def test_run_fails_on_what_ngspice_reports(tmp_path, old, new, says):
    deck = DECK.read_text()
    assert old in deck
    with pytest.raises(BenchError, match=says):
        bench.run(plain(deck.replace(old, new, 1)), tmp_path)


def test_run_fails_on_a_deck_that_prints_no_figures(tmp_path):
    deck = DECK.read_text()
    with pytest.raises(BenchError, match="printed no figures"):
        bench.run(plain(deck.replace("print mid_v", "echo divider done")), tmp_path)


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(BenchError, match="ngspice is not on PATH"):
        bench.run(plain(DECK.read_text()), tmp_path)


# Figures that a run must print

@pytest.mark.parametrize("found, says", [
    ({"gain": 1.0}, "printed no width"),
    ({"gain": float("nan"), "width": 1.0}, "gain = nan is not a number"),
    ({"gain": 1.0, "width": 0.0}, "width = 0 is not positive"),
    ({"gain": 1.0, "width": -1e-12}, "width = -1e-12 is not positive"),
])
def test_required_figures_refuse_what_is_missing_or_wrong(found, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.required(found, ("gain", "width"), ("width",), "here")


def test_required_figures_keep_only_the_names_asked_for():
    found = {"gain": -3.0, "width": 1e-12, "other": 7.0}
    assert bench.required(found, ("gain", "width"), ("width",), "here") == {"gain": -3.0, "width": 1e-12}
