"""Kit device tables from ngspice: transistors against V_GS, resistor and MiM per corner."""

from __future__ import annotations

import math
import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np
from scipy.interpolate import PchipInterpolator

from ondel import netlist
from ondel.description import DIFFUSION_REACH, RESISTOR_WIDTHS, finger_junctions

LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")
TRANSISTORS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
RAW = (
    "id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css",
    "cgso", "cgdo", "capbd", "capbs",
)


# signoff's own start-up file, which our tables and benches share. In hsa mode the kit's multi-finger
# devices carry a different current per finger than lone fingers do.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class CharacteriseError(RuntimeError):
    """A sweep that did not run, or a table that cannot be used."""


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    transistors: bool
    passives: str | None = None


# ll and hh hold the typical transistors, so they serve the passives only
CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt", "tt", True, "typical"),
        Corner("ss", "ss", True),
        Corner("ff", "ff", True),
        Corner("sf", "sf", True),
        Corner("fs", "fs", True),
        Corner("ll", "ll", False, "low"),
        Corner("hh", "hh", False, "high"),
    )
}
PASSIVE_CORNERS = {corner.passives: corner.name for corner in CORNERS.values() if corner.passives}


@dataclass(frozen=True)
class Sweep:
    devices: tuple[str, ...] = TRANSISTORS
    lengths: tuple[float, ...] = (0.5, 1.0, 2.0, 4.0)
    temperatures: tuple[int, ...] = (-40, 27, 125)
    vds: tuple[float, ...] = (0.9, 0.15, 0.25, 0.5, 1.3)
    # One more sweep at the input pair's V_DS with the source above the bulk, for the body effect
    body_vds: float = 0.25
    body_vsb: float = 0.2
    vgs_start: float = 0.0
    vgs_stop: float = 1.8
    vgs_step: float = 0.01
    width: float = 5.0
    diffusion: float = DIFFUSION_REACH
    # Wide devices at the unbiased V_DS rows, each finger as wide as the one-finger device
    fingers: tuple[int, ...] = (2, 64)
    resistor_widths: tuple[float, ...] = RESISTOR_WIDTHS
    resistor_lengths: tuple[float, ...] = (10.0, 20.0)
    resistor_volts: float = 0.1
    mim_sides: tuple[float, ...] = (10.0, 20.0)
    mim_hertz: float = 1e6

    @property
    def rows(self) -> list[tuple[float, float]]:
        """(V_DS, V_SB) of every sweep, the unbiased ones first."""
        return [(vds, 0.0) for vds in self.vds] + [(self.body_vds, self.body_vsb)]

    @property
    def points(self) -> int:
        return round((self.vgs_stop - self.vgs_start) / self.vgs_step) + 1


def label(value: float) -> str:
    """0.5 -> 0p5, -40 -> m40, as in file names."""
    text = f"{value:g}".replace(".", "p")
    return "m" + text[1:] if text.startswith("-") else text


def mos_table_name(device: str, length: float, corner: str, temp: float) -> str:
    return f"{device}_l{label(length)}_{corner}_{label(temp)}.npz"


def passive_table_name(kind: str, passive_corner: str) -> str:
    return f"{kind}_{passive_corner}.npz"


# Deck

def library_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise CharacteriseError(f"no model library at {path}")
    return path


def _instance(device: str, index: int, nf: int = 1) -> str:
    wide = f"_f{nf}" if nf > 1 else ""
    return f"x{device}_{index}{wide}"


def _vectors(device: str, index: int) -> list[str]:
    return [f"@m.{_instance(device, index)}.msky130_fd_pr__{device}[{name}]" for name in RAW]


def _finger_vector(device: str, index: int, nf: int) -> str:
    return f"@m.{_instance(device, index, nf)}.msky130_fd_pr__{device}[id]"


def _mos_file(temp: float, vds: float, vsb: float = 0.0) -> str:
    body = f"_vsb{label(vsb)}" if vsb else ""
    return f"mos_t{label(temp)}_vds{label(vds)}{body}.dat"


def _finger_file(temp: float, vds: float) -> str:
    return f"fingers_t{label(temp)}_vds{label(vds)}.dat"


def _resistor_file(temp: float) -> str:
    return f"res_t{label(temp)}.dat"


def _mim_file(temp: float) -> str:
    return f"mim_t{label(temp)}.dat"


def _resistors(sweep: Sweep) -> list[dict]:
    return [
        {
            "name": f"r{label(width)}_l{label(length)}",
            "model": f"sky130_fd_pr__res_xhigh_po_{width:.2f}".replace(".", "p"),
            "width": width,
            "length": length,
        }
        for width in sweep.resistor_widths
        for length in sweep.resistor_lengths
    ]


def _capacitors(sweep: Sweep) -> list[dict]:
    return [{"name": f"c{label(side)}", "side": side} for side in sweep.mim_sides]


def deck(corner: Corner, sweep: Sweep, library: Path) -> str:
    transistors = []
    transistor_vectors = []
    finger_vectors = []
    if corner.transistors:
        for device in sweep.devices:
            polarity = device[0]
            for index, length in enumerate(sweep.lengths):
                for nf in (1, *sweep.fingers):
                    transistors.append(
                        {
                            "name": _instance(device, index, nf),
                            "model": f"sky130_fd_pr__{device}",
                            "width": sweep.width * nf,
                            "length": length,
                            "nf": nf,
                            "gate": f"g{polarity}",
                            "drain": f"d{polarity}",
                            "bulk": f"b{polarity}",
                            **finger_junctions(sweep.width, nf, sweep.diffusion),
                        }
                    )
                transistor_vectors += _vectors(device, index)
                finger_vectors += [_finger_vector(device, index, nf) for nf in sweep.fingers]
    resistors = _resistors(sweep) if corner.passives else []
    capacitors = _capacitors(sweep) if corner.passives else []
    resistor_vectors = [f"v{resistor['name']}#branch" for resistor in resistors]
    mim_vectors = [f"v{capacitor['name']}#branch" for capacitor in capacitors]
    return netlist.templates.get_template("characterise.spice.j2").render(
        corner=corner,
        library=library,
        sweep=sweep,
        transistors=transistors,
        resistors=resistors,
        capacitors=capacitors,
        transistor_vectors=transistor_vectors,
        finger_vectors=finger_vectors,
        resistor_vectors=resistor_vectors,
        mim_vectors=mim_vectors,
        saved=transistor_vectors + finger_vectors + resistor_vectors + mim_vectors,
        mos_file=_mos_file,
        finger_file=_finger_file,
        resistor_file=_resistor_file,
        mim_file=_mim_file,
    )


# Reading ngspice's output

def read_wrdata(path: Path, names: list[str], rows: int, complex_values: bool = False) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale (the first vector itself after an op), and a complex vector
    takes two columns, real then imaginary.
    """
    if not path.is_file():
        raise CharacteriseError(f"{path}: ngspice wrote no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise CharacteriseError(f"{path}: empty")
    step = 2 if complex_values else 1
    width = 1 + step * len(names)
    header = [name.lower() for name in lines[0].split()]
    if len(header) != width:
        raise CharacteriseError(f"{path}: header names {len(header)} columns, expected {width}")
    for index, name in enumerate(names):
        if header[1 + step * index] != name.lower():
            raise CharacteriseError(f"{path}: column {1 + step * index} is {header[1 + step * index]}, expected {name}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise CharacteriseError(f"{path}, line {number}: {len(fields)} fields, expected {width}")
        try:
            values.append([float(item) for item in fields])
        except ValueError as error:
            raise CharacteriseError(f"{path}, line {number}: {error}") from None
    if len(values) != rows:
        raise CharacteriseError(f"{path}: {len(values)} rows, expected {rows}")
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise CharacteriseError(f"{path}: a value is not finite")
    result = {"scale": table[:, 0]}
    for index, name in enumerate(names):
        column = 1 + step * index
        result[name] = table[:, column] + 1j * table[:, column + 1] if complex_values else table[:, column]
    return result


# One corner

@dataclass
class CornerResult:
    corner: str
    seconds: float
    tables: list[Path] = field(default_factory=list)


def run_corner(corner: Corner, sweep: Sweep, out: Path, library: Path | None = None) -> CornerResult:
    """Run one ngspice process for a corner in its own folder and write its tables to out."""
    library = library or library_path()
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacteriseError("ngspice is not on PATH")
    folder = out / "run" / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.spice").write_text(deck(corner, sweep, library))
    (folder / ".spiceinit").write_text(SPICEINIT)

    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(
            [ngspice, "-b", "deck.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL
        )
    seconds = time.monotonic() - start
    text = (folder / "ngspice.log").read_text(errors="replace")
    trouble = [line for line in text.splitlines() if line.lower().lstrip().startswith(("error", "fatal"))]
    if done.returncode != 0 or trouble:
        first = trouble[0] if trouble else f"exit status {done.returncode}"
        raise CharacteriseError(f"ngspice failed at corner {corner.name}: {first} (see {folder / 'ngspice.log'})")

    result = CornerResult(corner.name, seconds)
    if corner.transistors:
        result.tables += _write_transistors(corner, sweep, folder, out)
    if corner.passives:
        result.tables += _write_passives(corner, sweep, folder, out)
    return result


def _write_transistors(corner: Corner, sweep: Sweep, folder: Path, out: Path) -> list[Path]:
    written = []
    data = {
        (temp, row): read_wrdata(folder / _mos_file(temp, *row), _all_vectors(sweep), sweep.points)
        for temp in sweep.temperatures
        for row in sweep.rows
    }
    fingers = {
        (temp, vds): read_wrdata(folder / _finger_file(temp, vds), _all_finger_vectors(sweep), sweep.points)
        for temp in sweep.temperatures
        for vds in sweep.vds
    }
    for device in sweep.devices:
        for index, length in enumerate(sweep.lengths):
            names = _vectors(device, index)
            for temp in sweep.temperatures:
                raw = {
                    quantity: np.array([np.abs(data[temp, row][name]) if quantity in ("id", "gm", "gds", "gmbs") else data[temp, row][name] for row in sweep.rows])
                    for quantity, name in zip(RAW, names)
                }
                vgs = data[temp, sweep.rows[0]]["scale"]
                path = out / mos_table_name(device, length, corner.name, temp)
                currents = [[fingers[temp, vds][_finger_vector(device, index, nf)] for vds in sweep.vds] for nf in sweep.fingers]
                where = f"corner {corner.name}: {device} L={length:g} at {temp:g} C"
                ratio = per_finger_ratio(sweep.fingers, np.array(currents), raw["id"][: len(sweep.vds)], where)
                # The derived figures are stored for readers of the file; load_mos derives its own from the raw ones
                derived = _derive(raw, sweep.width)
                np.savez(
                    path,
                    vgs=vgs,
                    vds=np.array([vds for vds, _ in sweep.rows]),
                    vsb=np.array([vsb for _, vsb in sweep.rows]),
                    width=np.array(sweep.width),
                    length=np.array(length),
                    temp=np.array(float(temp)),
                    device=np.array(device),
                    corner=np.array(corner.name),
                    finger_nf=np.array(sweep.fingers),
                    finger_ratio=ratio,
                    **raw,
                    **derived,
                )
                written.append(path)
    return written


def per_finger_ratio(counts: tuple[int, ...], currents: np.ndarray, single: np.ndarray, where: str) -> np.ndarray:
    """I_D of nf fingers over nf times I_D of one, for each finger count, unbiased V_DS row and V_GS."""
    counts = _finger_counts(np.array(counts), where)
    if currents.shape != (counts.size, *single.shape):
        raise CharacteriseError(f"{where}: {currents.shape} finger currents for {counts.size} finger counts of {single.shape}")
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.abs(currents) / (counts[:, None, None] * np.abs(single)[None])
    if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise CharacteriseError(f"{where}: the finger ratio is not finite and positive at every V_GS")
    return ratio


def _finger_counts(counts: np.ndarray, where: str) -> np.ndarray:
    if counts.ndim != 1 or counts.size == 0 or not np.issubdtype(counts.dtype, np.number):
        raise CharacteriseError(f"{where}: finger_nf has shape {counts.shape}, expected one finger count or more")
    whole = np.all(np.isfinite(counts)) and np.all(counts == np.round(counts))
    if not whole or np.any(counts < 2) or np.any(np.diff(counts) <= 0):
        raise CharacteriseError(f"{where}: finger_nf {counts.tolist()} is not a rising list of whole numbers from 2")
    return counts.astype(int)


def _all_finger_vectors(sweep: Sweep) -> list[str]:
    return [
        _finger_vector(device, index, nf)
        for device in sweep.devices
        for index in range(len(sweep.lengths))
        for nf in sweep.fingers
    ]


def _all_vectors(sweep: Sweep) -> list[str]:
    return [name for device in sweep.devices for index in range(len(sweep.lengths)) for name in _vectors(device, index)]


def _write_passives(corner: Corner, sweep: Sweep, folder: Path, out: Path) -> list[Path]:
    resistors = _resistors(sweep)
    names = [f"v{resistor['name']}#branch" for resistor in resistors]
    resistance = np.zeros((len(sweep.temperatures), len(sweep.resistor_widths), len(sweep.resistor_lengths)))
    for t, temp in enumerate(sweep.temperatures):
        currents = read_wrdata(folder / _resistor_file(temp), names, 1)
        for resistor, name in zip(resistors, names):
            current = -currents[name][0]
            if current <= 0:
                raise CharacteriseError(f"corner {corner.name}: resistor {resistor['name']} carries {current:g} A")
            w = sweep.resistor_widths.index(resistor["width"])
            l = sweep.resistor_lengths.index(resistor["length"])
            resistance[t, w, l] = sweep.resistor_volts / current
    first, last = sweep.resistor_lengths[0], sweep.resistor_lengths[-1]
    per_um = (resistance[:, :, -1] - resistance[:, :, 0]) / (last - first)
    ends = resistance[:, :, 0] - per_um * first
    resistor_path = out / passive_table_name("res_xhigh_po", corner.passives)
    np.savez(
        resistor_path,
        widths=np.array(sweep.resistor_widths),
        lengths=np.array(sweep.resistor_lengths),
        temps=np.array(sweep.temperatures, dtype=float),
        resistance=resistance,
        per_um=per_um,
        ends=ends,
        corner=np.array(corner.passives),
    )

    capacitors = _capacitors(sweep)
    names = [f"v{capacitor['name']}#branch" for capacitor in capacitors]
    capacitance = np.zeros((len(sweep.temperatures), len(sweep.mim_sides)))
    for t, temp in enumerate(sweep.temperatures):
        currents = read_wrdata(folder / _mim_file(temp), names, 1, complex_values=True)
        for s, name in enumerate(names):
            capacitance[t, s] = abs(currents[name][0].imag) / (2 * math.pi * sweep.mim_hertz)
    # C = ca*(side + dw)^2, so sqrt(C) is linear in the side
    roots = np.sqrt(capacitance)
    slope = (roots[:, -1] - roots[:, 0]) / (sweep.mim_sides[-1] - sweep.mim_sides[0])
    per_area = slope**2
    grow = roots[:, 0] / slope - sweep.mim_sides[0]
    mim_path = out / passive_table_name("cap_mim_m3_1", corner.passives)
    np.savez(
        mim_path,
        sides=np.array(sweep.mim_sides),
        temps=np.array(sweep.temperatures, dtype=float),
        capacitance=capacitance,
        per_area=per_area,
        grow=grow,
        corner=np.array(corner.passives),
    )
    return [resistor_path, mim_path]


# Every corner

def characterise(
    out: Path,
    corners: list[str] | None = None,
    jobs: int | None = None,
    sweep: Sweep = Sweep(),
    report: Callable[[str], None] = print,
) -> list[CornerResult]:
    names = corners or list(CORNERS)
    unknown = [name for name in names if name not in CORNERS]
    if unknown:
        raise CharacteriseError(f"no corner named {', '.join(unknown)} (corners: {', '.join(CORNERS)})")
    library = library_path()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = jobs or len(os.sched_getaffinity(0))
    jobs = max(1, min(jobs, len(names)))
    report(f"characterise: {len(names)} corners, {jobs} at a time, tables in {out}")

    results = []
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {pool.submit(run_corner, CORNERS[name], sweep, out, library): name for name in names}
        for future in as_completed(running):
            name = running[future]
            try:
                result = future.result()
            except CharacteriseError as error:
                failures.append(str(error))
                report(f"characterise: {name} failed")
                continue
            results.append(result)
            report(f"characterise: {name} done in {result.seconds:.1f} s, {len(result.tables)} tables ({len(results)} of {len(names)})")
    if failures:
        raise CharacteriseError("; ".join(failures))
    return sorted(results, key=lambda result: names.index(result.corner))


# Tables

def _load(path: Path, keys: tuple[str, ...]) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise CharacteriseError(f"no table {path}: run ondel characterise")
    try:
        with np.load(path, allow_pickle=False) as archive:
            data = {key: archive[key] for key in archive.files}
    except Exception as error:  # a truncated or foreign file
        raise CharacteriseError(f"{path}: not a readable table ({error})") from None
    missing = [key for key in keys if key not in data]
    if missing:
        raise CharacteriseError(f"{path}: no {missing[0]} in the table")
    return data


@dataclass(frozen=True)
class MosTable:
    path: Path
    device: str
    corner: str
    temp: float
    length: float
    width: float
    vgs: np.ndarray
    vds: np.ndarray
    raw: dict[str, np.ndarray]
    vsb: np.ndarray
    # I_D of finger_nf fingers over finger_nf lone fingers, against V_GS at each row where V_SB is 0, in table order
    finger_nf: np.ndarray
    finger_ratio: np.ndarray

    def figure(self, name: str, vds: float, vsb: float = 0.0) -> np.ndarray:
        """A raw or derived figure against V_GS at one of the table's V_DS (and V_SB)."""
        row = self._row(vds, vsb)
        raw = {key: value[row] for key, value in self.raw.items()}
        derived = _derive(raw, self.width)
        if name in raw:
            return raw[name]
        if name in derived:
            return derived[name]
        raise CharacteriseError(f"{self.path}: no figure {name}")

    def _row(self, vds: float, vsb: float = 0.0) -> int:
        matches = np.flatnonzero((np.abs(self.vds - vds) < 1e-9) & (np.abs(self.vsb - vsb) < 1e-9))
        if matches.size == 0:
            given = ", ".join(f"{a:g}/{b:g}" for a, b in zip(self.vds, self.vsb))
            raise CharacteriseError(f"{self.path}: no sweep at V_DS = {vds:g} V, V_SB = {vsb:g} V (the table has {given} V)")
        return int(matches[0])

    def curve(self, vds: float, floor: float = 1e-10):
        """Interpolated figures for the method, where I_D/W is at least floor (A/um)."""
        from ondel.method import Curve

        id_w = self.figure("id_w", vds)
        usable = np.flatnonzero(id_w >= floor)
        if usable.size < 4:
            raise CharacteriseError(f"{self.path}: fewer than four points carry {floor:g} A/um at V_DS = {vds:g} V")
        start = int(usable[0])
        vgs = self.vgs[start:]
        figures = {name: self.figure(name, vds)[start:] for name in ("gamma", "omega_t", "xi", "id_w")}
        for name, values in figures.items():
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise CharacteriseError(f"{self.path}: {name} is not positive from V_GS = {vgs[0]:g} V at V_DS = {vds:g} V")
        gamma = PchipInterpolator(vgs, np.log(figures["gamma"]))
        omega_t = PchipInterpolator(vgs, np.log(figures["omega_t"]))
        xi = PchipInterpolator(vgs, figures["xi"])
        id_w = PchipInterpolator(vgs, np.log(figures["id_w"]))
        name = f"{self.device} L={self.length:g} {self.corner} {self.temp:g}C V_DS={vds:g}"
        return Curve(
            name=name,
            vgs_min=float(vgs[0]),
            vgs_max=float(vgs[-1]),
            gamma=lambda v: float(np.exp(gamma(v))),
            omega_t=lambda v: float(np.exp(omega_t(v))),
            xi=lambda v: float(xi(v)),
            current_density=lambda v: float(np.exp(id_w(v))),
            length=self.length,
        )


def _derive(raw: dict[str, np.ndarray], width: float) -> dict[str, np.ndarray]:
    """The method's figures from BSIM4's outputs, with the overlaps in C_gg and C_dd."""
    cgg_total = raw["cgg"] + raw["cgso"] + raw["cgdo"]
    cdd = raw["cgdo"] + raw["capbd"]
    with np.errstate(divide="ignore", invalid="ignore"):
        return {
            "gamma": raw["gm"] / raw["id"],
            "omega_t": raw["gm"] / cgg_total,
            "xi": cdd / cgg_total,
            "gain": raw["gm"] / raw["gds"],
            "id_w": raw["id"] / width,
            "cgg_total": cgg_total,
            "cdd_total": cdd,
        }


def load_mos(directory: Path, device: str, length: float, corner: str, temp: float) -> MosTable:
    path = Path(directory) / mos_table_name(device, length, corner, temp)
    data = _load(path, ("vgs", "vds", "vsb", "width", "length", "temp", "device", "corner") + RAW)
    vgs, vds, vsb = data["vgs"], data["vds"], data["vsb"]
    if vgs.ndim != 1 or vgs.size < 4 or not np.all(np.diff(vgs) > 0):
        raise CharacteriseError(f"{path}: V_GS is not an increasing sweep")
    if vds.ndim != 1 or vds.size == 0:
        raise CharacteriseError(f"{path}: no V_DS values")
    if vsb.shape != vds.shape or not np.all(np.isfinite(vsb)):
        raise CharacteriseError(f"{path}: V_SB does not give one value for each V_DS sweep")
    for key in RAW:
        if data[key].shape != (vds.size, vgs.size):
            raise CharacteriseError(f"{path}: {key} has shape {data[key].shape}, expected {(vds.size, vgs.size)}")
        if not np.all(np.isfinite(data[key])):
            raise CharacteriseError(f"{path}: {key} holds a value that is not finite")
    said = (str(data["device"]), str(data["corner"]), float(data["temp"]), float(data["length"]))
    if said != (device, corner, float(temp), float(length)):
        raise CharacteriseError(f"{path}: the table holds {said[0]} L={said[3]:g} at {said[1]}, {said[2]:g} C")
    width = float(data["width"])
    if not width > 0:
        raise CharacteriseError(f"{path}: width {width:g} is not positive")
    finger_nf, finger_ratio = _fingers(path, data, vgs, vsb)
    return MosTable(path, device, corner, float(temp), float(length), width, vgs, vds, {key: data[key] for key in RAW}, vsb,
                    finger_nf, finger_ratio)


def _fingers(path: Path, data: dict[str, np.ndarray], vgs: np.ndarray, vsb: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    for key in ("finger_nf", "finger_ratio"):
        if key not in data:
            raise CharacteriseError(f"{path}: no {key} in the table, which predates the finger ratio (run ondel characterise)")
    counts, ratio = _finger_counts(data["finger_nf"], str(path)), data["finger_ratio"]
    shape = (counts.size, int(np.count_nonzero(vsb == 0)), vgs.size)
    if ratio.shape != shape:
        raise CharacteriseError(f"{path}: finger_ratio has shape {ratio.shape}, expected {shape}")
    if not np.issubdtype(ratio.dtype, np.number) or not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise CharacteriseError(f"{path}: finger_ratio holds a value that is not finite and positive")
    return counts, ratio.astype(float)


@dataclass(frozen=True)
class Resistor:
    path: Path
    corner: str
    widths: np.ndarray
    temps: np.ndarray
    per_um: np.ndarray
    ends: np.ndarray

    def _index(self, width: float, temp: float) -> tuple[int, int]:
        w = np.flatnonzero(np.abs(self.widths - width) < 1e-9)
        t = np.flatnonzero(np.abs(self.temps - temp) < 1e-9)
        if w.size == 0:
            raise CharacteriseError(f"{self.path}: no res_xhigh_po of width {width:g} um")
        if t.size == 0:
            raise CharacteriseError(f"{self.path}: no sweep at {temp:g} C")
        return int(t[0]), int(w[0])

    def ohms_per_um(self, width: float, temp: float = 27) -> float:
        return float(self.per_um[self._index(width, temp)])

    def resistance(self, width: float, length: float, temp: float = 27) -> float:
        index = self._index(width, temp)
        return float(self.ends[index] + self.per_um[index] * length)

    def length_for(self, width: float, ohms: float, temp: float = 27) -> float:
        index = self._index(width, temp)
        length = (ohms - self.ends[index]) / self.per_um[index]
        if length <= 0:
            raise CharacteriseError(f"{ohms:g} Ohm is below the heads of a {width:g} um res_xhigh_po")
        return float(length)


def load_resistor(directory: Path, passive_corner: str) -> Resistor:
    path = Path(directory) / passive_table_name("res_xhigh_po", passive_corner)
    data = _load(path, ("widths", "temps", "per_um", "ends"))
    shape = (data["temps"].size, data["widths"].size)
    for key in ("per_um", "ends"):
        if data[key].shape != shape or not np.all(np.isfinite(data[key])):
            raise CharacteriseError(f"{path}: {key} is garbled")
    if np.any(data["per_um"] <= 0):
        raise CharacteriseError(f"{path}: a resistance per micrometre is not positive")
    return Resistor(path, passive_corner, data["widths"], data["temps"], data["per_um"], data["ends"])


@dataclass(frozen=True)
class Mim:
    path: Path
    corner: str
    temps: np.ndarray
    per_area: np.ndarray
    grow: np.ndarray

    def capacitance(self, w: float, l: float, temp: float = 27) -> float:
        t = np.flatnonzero(np.abs(self.temps - temp) < 1e-9)
        if t.size == 0:
            raise CharacteriseError(f"{self.path}: no sweep at {temp:g} C")
        index = int(t[0])
        return float(self.per_area[index] * (w + self.grow[index]) * (l + self.grow[index]))


def load_mim(directory: Path, passive_corner: str) -> Mim:
    path = Path(directory) / passive_table_name("cap_mim_m3_1", passive_corner)
    data = _load(path, ("temps", "per_area", "grow"))
    size = data["temps"].size
    for key in ("per_area", "grow"):
        if data[key].shape != (size,) or not np.all(np.isfinite(data[key])):
            raise CharacteriseError(f"{path}: {key} is garbled")
    if np.any(data["per_area"] <= 0):
        raise CharacteriseError(f"{path}: a capacitance per area is not positive")
    return Mim(path, passive_corner, data["temps"], data["per_area"], data["grow"])
