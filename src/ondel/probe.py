"""The loop bench's probe against the open-loop .ac of the same netlist."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ondel import bench

ROOT = Path(__file__).resolve().parents[2]
PROBE_DECK = ROOT / "benches" / "loop.spice"
OPEN_DECK = ROOT / "benches" / "loop_open.spice"
CURVE = "open_loop.data"

GAIN_LIMIT_DB = 1.0
PHASE_LIMIT_DEG = 2.0

# signoff runs ngspice in HSPICE compatibility, and the kit bins a multi-finger device differently
# without it (nfet_01v8 W=4 L=2 nf=2 draws 11% more in it), so our runs use the same mode.
SPICEINIT = "set ngbehavior=hsa\n"


class ProbeError(ValueError):
    """A figure set or gain curve that the cross-check cannot judge."""


def read_curve(path: str | Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency (MHz) and gain (dB) from the curve that loop_open.spice writes."""
    path = Path(path)
    if not path.is_file():
        raise ProbeError(f"no gain curve {path}")
    lines = path.read_text().split("\n")
    if not lines or lines[0].split()[:3] != ["megahertz", "gain", "margin"]:
        raise ProbeError(f"{path}: the first line must name the columns megahertz gain margin")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise ProbeError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(row) != 3 or not all(map(math.isfinite, row)):
            raise ProbeError(f"{path}:{number}: expected three finite numbers, got {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise ProbeError(f"{path}: fewer than two points")
    table = np.array(rows)
    if np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise ProbeError(f"{path}: frequencies must be positive and rising")
    return table[:, 0], table[:, 1]


def gain_at(megahertz: np.ndarray, gain_db: np.ndarray, frequency_mhz: float) -> float:
    """The gain at one frequency, interpolated on a logarithmic frequency axis."""
    if not math.isfinite(frequency_mhz) or not megahertz[0] <= frequency_mhz <= megahertz[-1]:
        raise ProbeError(f"{frequency_mhz} MHz lies outside the curve, {megahertz[0]:g} to {megahertz[-1]:g} MHz")
    return float(np.interp(math.log10(frequency_mhz), np.log10(megahertz), gain_db))


def _figure(figures: dict[str, float], name: str, which: str) -> float:
    if name not in figures:
        raise ProbeError(f"the {which} figures have no {name}")
    value = figures[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProbeError(f"the {which} figure {name} = {value!r} is not a finite number")
    return float(value)


def judge(probe: dict[str, float], open_loop: dict[str, float]) -> dict:
    """Differences between the probe's figures and the open loop's, and whether they agree.

    The open loop's gain at the probe's crossover must lie within GAIN_LIMIT_DB of 0 dB, and the
    two phase margins within PHASE_LIMIT_DEG of each other.
    """
    margin_probe = _figure(probe, "phase_margin_deg", "probe")
    ugf_probe = _figure(probe, "ugf_mhz", "probe")
    gain = _figure(open_loop, "gain_at_probe_ugf_db", "open-loop")
    margin_open = _figure(open_loop, "phase_margin_deg", "open-loop")
    ugf_open = _figure(open_loop, "ugf_mhz", "open-loop")
    difference = {
        "gain_db": gain,
        "phase_deg": margin_open - margin_probe,
        "ugf_ratio": ugf_open / ugf_probe,
        "dc_gain_db": _figure(open_loop, "dc_gain_db", "open-loop") - _figure(probe, "dc_gain_db", "probe"),
    }
    agree = abs(difference["gain_db"]) <= GAIN_LIMIT_DB and abs(difference["phase_deg"]) <= PHASE_LIMIT_DEG
    return {"difference": difference, "agree": agree}


def cross_check(netlist: str | Path, folder: str | Path, *, process: str = "tt", passives: str = "typical",
                vdd: float = 1.8, temp: float = 27, cload: str = "5p") -> dict:
    """Run loop.spice and loop_open.spice on one netlist, each in its own folder, and judge them."""
    folder = Path(folder)
    conditions = {"process": process, "passives": passives, "vdd": vdd, "temp": temp, "params": {"cload": cload}}
    found = {}
    for name, deck in (("probe", PROBE_DECK), ("open", OPEN_DECK)):
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / ".spiceinit").write_text(SPICEINIT)
        found[name] = bench.run(bench.render(deck, [netlist], **conditions), place, name)

    megahertz, gain_db = read_curve(folder / "open" / CURVE)
    found["open"]["gain_at_probe_ugf_db"] = gain_at(megahertz, gain_db, _figure(found["probe"], "ugf_mhz", "probe"))
    return {"probe": found["probe"], "open": found["open"], **judge(found["probe"], found["open"])}
