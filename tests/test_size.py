import dataclasses
import math
import tomllib
from pathlib import Path

import pytest

from ondel import cli, method, size, spec
from ondel.characterise import load_mos
from ondel.size import SizeError

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "sensor_buffer.toml"


def only(specification: spec.Spec, corners=("tt",)) -> spec.Spec:
    return dataclasses.replace(specification, corners=tuple(corners))


# Picks

def test_lengths_pick_the_least_current_that_meets_the_gain():
    cheap = {"stage1_um": 0.5, "stage2_um": 0.5, "current_ua": 40.0, "dc_gain_db": 65.9}
    good = {"stage1_um": 1.0, "stage2_um": 0.5, "current_ua": 48.0, "dc_gain_db": 66.1}
    dear = {"stage1_um": 2.0, "stage2_um": 1.0, "current_ua": 52.0, "dc_gain_db": 78.0}
    refused = {"stage1_um": 4.0, "stage2_um": 4.0, "refused": "phase_margin"}
    for rows in ([cheap, good, dear, refused], [refused, dear, good, cheap]):
        assert size.pick_lengths(rows, 66.0, "ff_125") is good
    with pytest.raises(SizeError, match="no pair of lengths reaches 80 dB of DC gain at ff_125: the best is 78.0 dB, at 2 um and 1 um$"):
        size.pick_lengths([cheap, good, dear], 80.0, "ff_125")
    with pytest.raises(SizeError, match="every pair is infeasible: 4 um and 4 um: phase_margin$"):
        size.pick_lengths([refused], 66.0, "ff_125")


def test_lengths_refusal_names_every_failing_pair():
    short = {"stage1_um": 1.0, "stage2_um": 0.5, "current_ua": 48.0, "dc_gain_db": 62.0}
    slew = {"stage1_um": 0.5, "stage2_um": 0.5, "refused": "slew: x never exceeds SR*Gamma1/GBW"}
    margin = {"stage1_um": 4.0, "stage2_um": 4.0, "refused": "phase_margin: bracket never positive"}
    for rows in ([short, slew, margin], [margin, slew, short]):
        with pytest.raises(SizeError) as caught:
            size.pick_lengths(rows, 66.0, "ff_125")
        said = str(caught.value)
        assert "the best is 62.0 dB, at 1 um and 0.5 um" in said
        assert "2 of 3 pairs are infeasible" in said
        assert "0.5 um and 0.5 um: slew: x never exceeds" in said and "4 um and 4 um: phase_margin:" in said
    with pytest.raises(SizeError, match="no lengths were tried"):
        size.pick_lengths([], 66.0, "ff_125")


def test_worst_corner_is_the_most_current():
    low = {"name": "ff_m40", "block": {"cost_ua": 45.8}}
    high = {"name": "fs_125", "block": {"cost_ua": 51.0}}
    assert size.worst_corner([low, high]) is high
    assert size.worst_corner([high, low]) is high
    with pytest.raises(SizeError, match="no corner was sized"):
        size.worst_corner([])


# The method on the kit's tables

@pytest.mark.xfail(strict=True, reason="ondel:miss:eq21_high_gbw: Eq. 21 is 7% below the optimum of Eq. 14 here")
def test_eq21_against_the_numerical_optimum_where_nothing_binds(tables):
    # A high GBW into a small load keeps every device above the minimum width
    stages = (load_mos(tables, "nfet_01v8", 0.5, "tt", 27).curve(0.25), load_mos(tables, "pfet_01v8", 0.5, "tt", 27).curve(0.9))
    goal = method.Target(gbw=2 * math.pi * 200e6, cl=0.5e-12, pm_deg=63.43)
    optimum = method.minimise(*stages, goal, objective="eq14", limits=method.Limits(min_width=0.42))
    assert optimum.binding == ("phase_margin",)
    (v1, peak1), (v2, peak2) = (method.v_hat(curve) for curve in stages)
    eq21 = method.eq21_current(peak1, peak2, stages[0].xi(v1), goal.gbw, goal.cl, goal.t)
    assert eq21 / optimum.i_tot == pytest.approx(1.0, abs=0.06)


def test_the_buffer_at_tt(tables, buffer):
    result = size.size(only(buffer), tables, report=lambda line: None)
    assert [row["name"] for row in result["corners"]] == ["tt_m40", "tt_27", "tt_125"]
    nominal = result["corners"][1]
    assert abs(nominal["eq21_over_eq14"] - 1) < 0.06

    # The buffer sits in the physical-limit regime: the mirror's gate area and slew set its current, not Eq. 14
    block = nominal["block"]
    assert {"area_mirror", "slew"} <= set(block["binding"])
    assert block["cost_ua"] > 5 * nominal["eq14"]["i_tot_ua"]
    assert block["w1_um"] * result["lengths"]["chosen"]["stage1_um"] >= 25 * (1 - 1e-6)
    # Slew of the second stage into C_L + C_C, and R_Z by Eq. 2 of its own C_C
    assert block["i2_ua"] * 1e-6 >= 5e6 * (5e-12 + block["cc_pf"] * 1e-12) * (1 - 1e-6)
    rz = method.eq2_rz(block["gm2_us"] * 1e-6, 5e-12, block["cc_pf"] * 1e-12)
    assert block["rz_kohm"] == pytest.approx(rz * 1e-3, rel=1e-6)
    assert nominal["conventional_over_block"] > 1
    assert block["exact_over_eq14"] > 1


def test_method_file_reads_back(tables, buffer, tmp_path):
    result = size.size(only(buffer, ("tt", "ss")), tables, report=lambda line: None)
    path = size.write(result, buffer, "specs/sensor_buffer.toml", "build/char", tmp_path / "method.toml")
    text = path.read_text()
    assert text.startswith("# Written by `ondel size specs/sensor_buffer.toml`")
    data = tomllib.loads(text)
    assert data["worst_corner"] in {"tt_m40", "tt_27", "tt_125", "ss_m40", "ss_27", "ss_125"}
    assert len(data["corner"]) == 6
    assert data["corner"][1]["block"]["binding"] == result["corners"][1]["block"]["binding"]


def test_an_unreachable_specification_is_refused(tables, buffer, tmp_path, capsys):
    # 2 GHz into 5 pF: the bracket of the exact form is never positive
    text = SPEC.read_text().replace("gbw_mhz = 15 ", "gbw_mhz = 2000 ")
    assert text != SPEC.read_text()
    path = tmp_path / "spec.toml"
    path.write_text(text)
    assert cli.main(["size", str(path), "--tables", str(tables), "--out", str(tmp_path / "method.toml")]) == 1
    said = capsys.readouterr().err
    assert "ondel size:" in said and "bracket" in said
    assert not (tmp_path / "method.toml").exists()


def test_missing_tables_are_refused(tmp_path, capsys):
    assert cli.main(["size", str(SPEC), "--tables", str(tmp_path)]) == 1
    assert "run ondel characterise" in capsys.readouterr().err


def test_a_bad_specification_is_refused(tmp_path, capsys):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace("feedback = 1.0", "feedback = 1.5"))
    assert cli.main(["size", str(path), "--tables", str(tmp_path)]) == 1
    assert "load.feedback = 1.5" in capsys.readouterr().err


def test_jobs_must_be_a_count(capsys):
    with pytest.raises(SystemExit):
        cli.main(["characterise", "--jobs", "0"])
    assert "must be at least 1" in capsys.readouterr().err


def test_eq21_of_the_worked_example():
    # doc/method.rst, tt and 27 C: 4*sqrt(0.1339)*3.006*(2*pi*15 MHz)^2*5 pF / sqrt(6.647e10*8.515e10)
    t = method.tan_margin(71.6)
    assert t == pytest.approx(3.006, rel=1e-3)
    current = method.eq21_current(6.647e10, 8.515e10, 0.1339, 2 * math.pi * 15e6, 5e-12, t)
    assert current == pytest.approx(2.598e-6, rel=2e-3)


# One BLAS thread, whatever the caller's environment says

BLAS_THREADS = """
import ctypes, os, sys
from pathlib import Path
{first}
import numpy
libraries = sorted(Path(numpy.__file__).parents[1].glob("numpy.libs/*openblas*.so*"))
for library in libraries:
    for symbol in ("scipy_openblas_get_num_threads64_", "openblas_get_num_threads64_", "openblas_get_num_threads"):
        function = getattr(ctypes.CDLL(str(library)), symbol, None)
        if function is not None:
            print(function())
            sys.exit(0)
sys.exit("no OpenBLAS thread count to read in " + ", ".join(map(str, libraries)))
"""


def blas_threads(first: str) -> int:
    import os
    import subprocess
    import sys

    environment = dict(os.environ, OPENBLAS_NUM_THREADS="2", PYTHONPATH=str(ROOT / "src"))
    done = subprocess.run([sys.executable, "-c", BLAS_THREADS.format(first=first)], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return int(done.stdout)


def test_ondel_runs_numpy_on_one_blas_thread():
    assert blas_threads("import ondel") == 1


def test_numpy_alone_takes_the_threads_it_is_given():
    import os

    if len(os.sched_getaffinity(0)) < 2:
        pytest.fail("this case needs two cores to tell one BLAS thread from two")
    assert blas_threads("") == 2
