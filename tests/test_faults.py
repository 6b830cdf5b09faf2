import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ondel import method

ROOT = Path(__file__).parents[1]
SIZING = ROOT / "designs" / "sensor_buffer" / "sizing.toml"
TABLES = ROOT / "build" / "char"

# What each planted fault of the written sizing may change
CHANGED = {
    "rz_uncancelled": {"RZ"},
    "cc_halved": {"CC", "RZ"},
}


def size_again(tmp_path: Path, fault: str | None) -> Path:
    """ondel size --from the committed sizing, in a copy of src/ with the fault's patch applied."""
    if not (TABLES / ".done").is_file():
        pytest.fail(f"no characterisation tables in {TABLES}: run make characterise first")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    if fault:
        patch = ROOT / "tests" / "faults" / f"{fault}.patch"
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
    out = tmp_path / "out"
    environment = {**os.environ, "PYTHONPATH": str(copy / "src")}
    subprocess.run([sys.executable, "-m", "ondel", "size", "specs/sensor_buffer.toml", "--tables", "build/char",
                    "--from", str(SIZING.relative_to(ROOT)), "--out", str(out)],
                   cwd=ROOT, env=environment, check=True, capture_output=True, text=True)
    return out / "sizing.toml"


def test_the_committed_sizing_is_written_again_from_its_targets(tmp_path):
    assert size_again(tmp_path, None).read_text() == SIZING.read_text()


@pytest.mark.parametrize("fault", sorted(CHANGED))
def test_a_faulted_sizing_differs_only_in_its_compensation(tmp_path, fault):
    clean = tomllib.loads(SIZING.read_text())
    faulted = tomllib.loads(size_again(tmp_path, fault).read_text())
    assert faulted["devices"].keys() == clean["devices"].keys()
    changed = {name for name, device in clean["devices"].items() if faulted["devices"][name] != device}
    assert changed == CHANGED[fault]
    assert faulted["search"] == clean["search"]
    assert faulted["optimum"] == clean["optimum"]


def test_rz_is_eq2_of_the_sizing_own_cc():
    compensation = tomllib.loads(SIZING.read_text())["compensation"]
    gm2, c2 = compensation["gm2_us"] * 1e-6, compensation["c2_pf"] * 1e-12
    cc = compensation["cc_pf"] * 1e-12
    # Both are drawn on the 5 nm grid, so they lie within a few tenths of a percent of their targets
    assert compensation["rz_kohm"] * 1e3 == pytest.approx(method.eq2_rz(gm2, c2, cc), rel=5e-3)
    assert compensation["rz_kohm"] * 1e3 != pytest.approx(method.eq2_rz(gm2, c2, 2 * cc), rel=0.1)
    assert compensation["rz_kohm"] * 1e3 != pytest.approx(1 / gm2, rel=0.1)
