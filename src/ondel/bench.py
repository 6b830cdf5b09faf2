"""Plain ngspice runs of the project's benches and design decks, outside signoff."""

from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

from ondel.characterise import SPICEINIT, library_path

PASSIVES = ("typical", "low", "high")
RESCAP = (("typical", "typical"), ("low", "low"), ("high", "high"), ("low", "high"), ("high", "low"))
PARAMETERS = {"typical": "nom", "low": "low", "high": "high"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PLACEHOLDER = re.compile(r"\{([A-Za-z_][A-Za-z0-9_]*)\}")
DEFINED = re.compile(r"(?im)^\s*\.(?:cs)?param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")
FAILURES = (
    re.compile(r"^\s*Error\b", re.IGNORECASE),
    re.compile(r"\bmeas(?:ure)?\b.*\bfail", re.IGNORECASE),
    re.compile(r"=\s*failed\b", re.IGNORECASE),
    re.compile(r"\bno such vector\b", re.IGNORECASE),
    re.compile(r"\btimestep too small\b", re.IGNORECASE),
    re.compile(r"^Warning from checkvalid\b"),
    re.compile(r"\biteration limit reached\b", re.IGNORECASE),
)


class BenchError(RuntimeError):
    """A deck that could not be rendered, run or read."""


def header(process: str = "tt", passives: str = "typical", mismatch: bool = False, *,
           resistor: str | None = None, capacitor: str | None = None) -> str:
    """The kit's models at one transistor corner with one resistor and capacitor corner.

    passives sets both passive corners, and resistor or capacitor, where given, overrides its own.
    The kit's rescap files pair typical only with typical, so a split corner is low with high or
    high with low. The combined library ties the passive corners to the typical transistors (ll, hh,
    lh, hl), so we include its parameter and model files ourselves, as its sections do.
    """
    if process not in PROCESSES:
        raise BenchError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    if passives not in PASSIVES:
        raise BenchError(f"passive corner {passives!r} is not one of {', '.join(PASSIVES)}")
    resistor = passives if resistor is None else resistor
    capacitor = passives if capacitor is None else capacitor
    for device, corner in (("resistor", resistor), ("capacitor", capacitor)):
        if corner not in PASSIVES:
            raise BenchError(f"{device} corner {corner!r} is not one of {', '.join(PASSIVES)}")
    if (resistor, capacitor) not in RESCAP:
        raise BenchError(f"the kit has no res_{resistor}__cap_{capacitor} corner, "
                         "its typical resistor goes only with the typical MiM")
    root = library_path().parent
    switch = 1 if mismatch else 0
    lines = [
        f".param MC_MM_SWITCH={switch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {root}/continuous/parameters_fet_{process}.spice",
        f".include {root}/continuous/parameters_res_{PARAMETERS[resistor]}.spice",
        f".include {root}/continuous/parameters_cap_{PARAMETERS[capacitor]}.spice",
    ]
    lines += [f".include {root}/continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {root}/corners/{process}.spice",
        f".include {root}/corners/{process}/specialized_cells.spice",
        f".include {root}/rescap/res_{resistor}__cap_{capacitor}.spice",
        f".include {root}/rescap/res_{resistor}__cap_{capacitor}__lin.spice",
    ]
    return "\n".join(lines)


def render(deck: str | Path, netlists: list[str | Path], *, process: str = "tt", passives: str = "typical",
           vdd: float = 1.8, temp: float = 27, params: dict[str, str] | None = None, mismatch: bool = False,
           seed: int = 1, resistor: str | None = None, capacitor: str | None = None) -> str:
    """A bench deck with the models, corner, parameters and netlists after its title line, as signoff runs it.

    The deck's {vdd} and {cload} stay ngspice parameter expressions, set here by .param lines.
    """
    path = Path(deck)
    if not path.is_file():
        raise BenchError(f"no deck {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise BenchError(f"{path}: the first line must be the deck's title")
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise BenchError(f"no netlist {netlist}")
    values = {"vdd": f"{vdd:g}", **(params or {})}
    for name, value in values.items():
        if not PLACEHOLDER.fullmatch("{" + name + "}"):
            raise BenchError(f"{path}: parameter name {name!r} is not an identifier")
    defined = set(DEFINED.findall("\n".join(lines)))
    for name in PLACEHOLDER.findall("\n".join(lines[1:])):
        if name not in values and name not in defined:
            raise BenchError(f"{path}: no value for {{{name}}}")
    inserted = [
        header(process, passives, mismatch, resistor=resistor, capacitor=capacitor),
        f".option seed={seed}",
        f".temp {temp:g}",
        *(f".param {name}={value}" for name, value in values.items()),
        *(f".include {Path(n).resolve()}" for n in netlists),
    ]
    return "\n".join([lines[0], *inserted, *lines[1:]]) + "\n"


def figures(log: str) -> dict[str, float]:
    """name = number lines of a run's output; a name printed twice keeps its last value."""
    found: dict[str, float] = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def failure(log: str) -> str | None:
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in FAILURES):
            return line.strip()
    return None


def run(text: str, folder: str | Path, name: str = "bench", timeout: float | None = None) -> dict[str, float]:
    """Run one rendered deck in its own folder and return what it printed; a run past timeout (s) fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment,
                              timeout=timeout)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: ngspice did not finish within {timeout:g} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited {done.returncode}: {failure(log) or log.strip()[-300:]}")
    said = failure(log)
    if said:
        raise BenchError(f"{deck}: {said}")
    found = figures(log)
    if not found:
        raise BenchError(f"{deck}: printed no figures")
    return found


def required(found: dict[str, float], names: tuple[str, ...], positive: tuple[str, ...], where: str,
             error: type[Exception] = BenchError) -> dict[str, float]:
    """The figures a run must print, each a finite number, and positive where it can only be."""
    figures = {}
    for name in names:
        if name not in found:
            raise error(f"{where}: printed no {name}")
        value = found[name]
        if not math.isfinite(value):
            raise error(f"{where}: {name} = {value} is not a number")
        if name in positive and not value > 0:
            raise error(f"{where}: {name} = {value:g} is not positive")
        figures[name] = value
    return figures
