"""Poles and zeros of the buffer's loop: ngspice's .pz on a linear netlist built from the operating point,
against the eigenvalues of the sizer's own loop model."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.linalg
from scipy.optimize import linear_sum_assignment

from ondel import bench, loop
from ondel.operating import TERMINALS, Bias

ROOT = Path(__file__).resolve().parents[2]
OP_DECK = ROOT / "benches" / "smallsignal_op.spice"

# Drain, gate and source of each signal-path device on the loop model's nodes; 0 is the AC ground
SIGNAL_PATH = {
    "M1": ("mirror", "inn", "tail"),
    "M2": ("first", "0", "tail"),
    "M3": ("mirror", "mirror", "0"),
    "M4": ("first", "mirror", "0"),
    "M5": ("tail", "0", "0"),
    "M6": ("out", "first", "0"),
    "M7": ("out", "0", "0"),
}
# The same terminals on the buffer's own nodes, for the DC voltages
DC_TERMINALS = {
    "M1": ("mirror", "inn", "tail"),
    "M2": ("first", "inp", "tail"),
    "M3": ("mirror", "mirror", "vdd"),
    "M4": ("first", "mirror", "vdd"),
    "M5": ("tail", "nbias", "vss"),
    "M6": ("out", "first", "vdd"),
    "M7": ("out", "nbias", "vss"),
}
# What the deck probes each device as; a netlist with another kind would leave its vectors empty
DECK_KINDS = {
    "M1": "nfet_01v8_lvt", "M2": "nfet_01v8_lvt",
    "M3": "pfet_01v8", "M4": "pfet_01v8", "M6": "pfet_01v8",
    "M5": "nfet_01v8", "M7": "nfet_01v8",
}
QUANTITIES = (
    "id", "gm", "gds", "gmbs", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css",
    "cgso", "cgdo", "capbd", "capbs",
)
NODES = ("inp", "inn", "out", "vdd", "mirror", "first", "comp", "tail", "nbias")
PASSIVES = ("rz", "cc", "rz_end_first", "rz_end_comp", "cload")
INPUT = "inn"
OUTPUT = "out"

# The sensing capacitor of the derivative sources; any value works, this one keeps the gains near 0.1
SENSE_FARADS = 1e-12

NUMBER = bench.NUMBER
VALUE_LINE = re.compile(rf"^\s*([a-z][a-z0-9_]*)\s*=\s*({NUMBER})\s*$")
PZ_LINE = re.compile(rf"^\s*(pole|zero)\((\d+)\)\s*=\s*({NUMBER})\s*,\s*({NUMBER})\s*$", re.IGNORECASE)
PZ_START = re.compile(r"^\s*(pole|zero)\(", re.IGNORECASE)
PZ_FAILURES = (
    re.compile(r"iteration limit reached", re.IGNORECASE),
    re.compile(r"numerical aberrations", re.IGNORECASE),
    re.compile(r"pole-zero analysis (interrupted|unsupported)", re.IGNORECASE),
    re.compile(r"not supported by pole-zero", re.IGNORECASE),
    re.compile(r"giving up", re.IGNORECASE),
)
# ngspice prints six or seven digits, so a conjugate's parts agree to about this share of |s|
CONJUGATE_TOLERANCE = 1e-5


class SmallSignalError(RuntimeError):
    """An operating point, linear netlist or pole-zero result that cannot be used."""


# Operating point

def device_kinds(netlist: str | Path) -> dict[str, str]:
    """The kit device of each signal-path transistor in a subcircuit netlist."""
    kinds = {}
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0].upper().startswith("XM"):
            name = fields[0][1:].upper()
            if name in SIGNAL_PATH:
                kinds[name] = fields[5].removeprefix("sky130_fd_pr__")
    return kinds


def value_names() -> list[str]:
    names = [f"{device.lower()}_{quantity}" for device in SIGNAL_PATH for quantity in QUANTITIES]
    return names + [f"v_{node}" for node in NODES] + list(PASSIVES)


def write_operating(netlist: str | Path, folder: str | Path, *, process: str = "tt", passives: str = "typical",
                    vdd: float = 1.8, temp: float = 27, cload: str = "5p") -> Path:
    """Run the operating-point deck on the buffer and write its values file; the file's path is returned."""
    if not Path(netlist).is_file():
        raise SmallSignalError(f"no netlist {netlist}")
    kinds = device_kinds(netlist)
    for device, kind in DECK_KINDS.items():
        if kinds.get(device) != kind:
            raise SmallSignalError(f"{netlist}: {device} is {kinds.get(device, 'missing')}, "
                                   f"but {OP_DECK.name} probes it as {kind}")
    folder = Path(folder)
    try:
        text = bench.render(OP_DECK, [netlist], process=process, passives=passives, vdd=vdd, temp=temp,
                            params={"cload": cload})
        found = bench.run(text, folder, "operating")
    except bench.BenchError as error:
        raise SmallSignalError(str(error)) from None
    missing = [name for name in value_names() if name not in found]
    if missing:
        raise SmallSignalError(f"{folder / 'operating.log'}: the deck printed no {', '.join(missing)}")
    path = folder / "operating.values"
    lines = [f"# Written by ondel.smallsignal.write_operating from {OP_DECK.name} on {Path(netlist).name}, "
             f"{process}, {passives}, {temp:g} C, {vdd:g} V, {cload}F"]
    lines += [f"{name} = {found[name]!r}" for name in value_names()]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_values(path: str | Path) -> dict[str, float]:
    """name = number lines; blank lines and # comments are skipped, anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise SmallSignalError(f"no values file {path}")
    values: dict[str, float] = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = VALUE_LINE.match(line)
        if not match:
            raise SmallSignalError(f"{path}:{number}: not a name = number line: {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if name in values:
            raise SmallSignalError(f"{path}:{number}: {name} is given twice")
        if not math.isfinite(value):
            raise SmallSignalError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    return values


@dataclass
class Operating:
    devices: dict[str, Bias]
    nodes: dict[str, float]
    rz: float
    cc: float
    cload: float
    rz_ends: dict[str, float]    # R_Z's end capacitance to the substrate at first and at comp


def load_operating(path: str | Path) -> Operating:
    """The signal path's Bias objects and the passives from a values file, every name present."""
    values = read_values(path)
    missing = [name for name in value_names() if name not in values]
    if missing:
        raise SmallSignalError(f"{path}: no {', '.join(missing)}")
    nodes = {node: values[f"v_{node}"] for node in NODES}
    nodes["vss"] = 0.0
    devices = {}
    for device, (drain, gate, source) in DC_TERMINALS.items():
        key = device.lower()
        figure = {quantity: values[f"{key}_{quantity}"] for quantity in QUANTITIES}
        charges = np.array([[figure["c" + row + column] for column in TERMINALS] for row in TERMINALS])
        devices[device] = Bias(
            vgs=nodes[gate] - nodes[source], vds=nodes[drain] - nodes[source], current=figure["id"],
            gm=figure["gm"], gmbs=figure["gmbs"], gds=figure["gds"], charges=charges,
            cgso=figure["cgso"], cgdo=figure["cgdo"], cdb=figure["capbd"], csb=figure["capbs"],
        )
    for name in ("rz", "cc", "cload"):
        if not values[name] > 0:
            raise SmallSignalError(f"{path}: {name} = {values[name]:g} must be positive")
    return Operating(devices, nodes, values["rz"], values["cc"], values["cload"],
                     {"first": values["rz_end_first"], "comp": values["rz_end_comp"]})


# Linear netlist

@dataclass(frozen=True)
class Placed:
    """A small-signal device on named nodes, the bulk on the AC ground."""

    name: str
    drain: str
    gate: str
    source: str
    bias: Bias


def signal_path(devices: dict[str, Bias]) -> list[Placed]:
    return [Placed(name, *SIGNAL_PATH[name], devices[name]) for name in SIGNAL_PATH]


def _number(value: float) -> str:
    return f"{value:.12g}"


def linear_netlist(devices: list[Placed], rz: float, cc: float, cload: float,
                   grounded: dict[str, float] | None = None, title: str = "Linear small-signal netlist") -> str:
    """A netlist of resistors, capacitors and linear controlled sources, R_Z from first to comp, C_C from
    comp to out and C_L on out, with inn driven by an AC source of 1 V.

    Each device's intrinsic capacitances are not reciprocal (cdg is far from cgd in saturation), so
    they are not drawn as capacitors. Every node that controls one is copied by a VCVS onto a sensing
    capacitor, whose current s*C_sense*V is read by a 0 V source, and a CCCS of gain C_ij/C_sense
    draws s*C_ij*V_j from node i. Only a positive capacitance from a node to itself is drawn as a
    capacitor to ground. grounded adds capacitors to ground by node.
    """
    for value, name in ((rz, "R_Z"), (cc, "C_C"), (cload, "C_L")):
        if not value > 0:
            raise SmallSignalError(f"{name} = {value:g} must be positive")
    lines = [title, "* Written by ondel.smallsignal.linear_netlist", "", f"vinput {INPUT} 0 dc 0 ac 1"]
    sensed: list[str] = []
    for device in devices:
        bias = device.bias
        tag = device.name.lower()
        drain, gate, source = device.drain, device.gate, device.source
        lines += ["", f"* {device.name}"]

        # Conductances
        if not bias.gds > 0:
            raise SmallSignalError(f"{device.name}: g_ds = {bias.gds:g} must be positive")
        if drain != source:
            if gate != source:
                lines.append(f"g{tag}_m {drain} {source} {gate} {source} {_number(bias.gm)}")
            if source != "0":
                lines.append(f"g{tag}_mbs {drain} {source} 0 {source} {_number(bias.gmbs)}")
            lines.append(f"r{tag}_ds {drain} {source} {_number(1 / bias.gds)}")

        # Overlaps and junctions
        for label, a, b, value in (("gso", gate, source, bias.cgso), ("gdo", gate, drain, bias.cgdo),
                                   ("db", drain, "0", bias.cdb), ("sb", source, "0", bias.csb)):
            if value < 0:
                raise SmallSignalError(f"{device.name}: c{label} = {value:g} is negative")
            if a != b and value > 0:
                lines.append(f"c{tag}_{label} {a} {b} {_number(value)}")

        # Intrinsic charges, summed where two terminals share a node
        entries: dict[tuple[str, str], float] = {}
        terminals = {"g": gate, "d": drain, "s": source}
        for row, row_node in terminals.items():
            for column, column_node in terminals.items():
                if row_node != "0" and column_node != "0":
                    key = (row_node, column_node)
                    entries[key] = entries.get(key, 0.0) + bias.capacitance(row, column)
        for (row_node, column_node), value in entries.items():
            if value == 0:
                continue
            if row_node == column_node and value > 0:
                lines.append(f"c{tag}_{row_node} {row_node} 0 {_number(value)}")
                continue
            if column_node not in sensed:
                sensed.append(column_node)
            lines.append(f"f{tag}_{row_node}_{column_node} {row_node} 0 vsense_{column_node} "
                         f"{_number(value / SENSE_FARADS)}")

    lines += ["", "* Compensation and load", f"rz first comp {_number(rz)}", f"cc comp {OUTPUT} {_number(cc)}",
              f"cload {OUTPUT} 0 {_number(cload)}"]
    for node, value in (grounded or {}).items():
        if not value > 0:
            raise SmallSignalError(f"grounded capacitance {value:g} on {node} must be positive")
        lines.append(f"cgrounded_{node} {node} 0 {_number(value)}")
    if sensed:
        lines += ["", "* Derivative sensors: I(vsense_n) = s*C_sense*V(n)"]
    for node in sensed:
        lines += [f"esense_{node} sensed_{node} 0 {node} 0 1",
                  f"csense_{node} sensed_{node} probe_{node} {_number(SENSE_FARADS)}",
                  f"vsense_{node} probe_{node} 0 dc 0"]
    return "\n".join(lines) + "\n"


# Running it

@dataclass(frozen=True)
class Singularity:
    """A real pole or zero, or a complex pair held by its member above the real axis (rad/s)."""

    value: complex

    @property
    def pair(self) -> bool:
        return self.value.imag != 0

    @property
    def hz(self) -> float:
        return abs(self.value) / (2 * math.pi)

    @property
    def q(self) -> float:
        return abs(self.value) / (2 * abs(self.value.real)) if self.value.real else math.inf

    def describe(self) -> str:
        side = "right" if self.value.real > 0 else "left"
        text = f"{self.hz / 1e6:.4g} MHz ({side} half-plane"
        return text + (f", pair of Q {self.q:.2f})" if self.pair else ")")


@dataclass
class Singularities:
    poles: list[Singularity]
    zeros: list[Singularity]


def _pairs(values: list[complex], what: str, source: str) -> list[Singularity]:
    """Real values as they are and complex ones matched to their conjugates; a lone complex value fails."""
    found = [Singularity(complex(value.real, 0.0)) for value in values if value.imag == 0]
    lone = [value for value in values if value.imag != 0]
    while lone:
        value = lone.pop(0)
        scale = CONJUGATE_TOLERANCE * abs(value)
        partner = next((index for index, other in enumerate(lone)
                        if abs(other.real - value.real) <= scale and abs(other.imag + value.imag) <= scale), None)
        if partner is None:
            raise SmallSignalError(f"{source}: the {what} {value.real:g}{value.imag:+g}j has no conjugate")
        lone.pop(partner)
        found.append(Singularity(complex(value.real, abs(value.imag))))
    return sorted(found, key=lambda item: abs(item.value))


def read_pz(text: str, source: str = "ngspice output") -> Singularities:
    """Poles and zeros as ngspice prints them (pole(1) = re,im in rad/s).

    Any failure message of ngspice or of its pole-zero search, a garbled pole or zero line, or no
    pole at all fails: a .pz that gave up still prints roots, and those are not results.
    """
    values: dict[str, list[complex]] = {"pole": [], "zero": []}
    for number, line in enumerate(text.splitlines(), start=1):
        if any(pattern.search(line) for pattern in PZ_FAILURES) or bench.failure(line):
            raise SmallSignalError(f"{source}:{number}: {line.strip()}")
        if not PZ_START.match(line):
            continue
        match = PZ_LINE.match(line)
        if not match:
            raise SmallSignalError(f"{source}:{number}: not a pole or zero: {line.strip()!r}")
        value = complex(float(match.group(3)), float(match.group(4)))
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise SmallSignalError(f"{source}:{number}: not finite: {line.strip()!r}")
        values[match.group(1).lower()].append(value)
    if not values["pole"]:
        raise SmallSignalError(f"{source}: no pole")
    return Singularities(_pairs(values["pole"], "pole", source), _pairs(values["zero"], "zero", source))


@dataclass
class Linear:
    found: Singularities
    ugf_hz: float
    folder: Path


def run_linear(text: str, folder: str | Path) -> Linear:
    """.pz from inn to out and the open-loop .ac of a linear netlist, in one ngspice process."""
    control = f"""
.control
set num_threads=1
pz {INPUT} 0 {OUTPUT} 0 vol pz
print all
ac dec 100 1 10g
let gain = db(-v({OUTPUT})/v({INPUT}))
meas ac ugf_hz when gain=0 fall=last
.endc
.end
"""
    folder = Path(folder)
    try:
        figures = bench.run(text + control, folder, "linear")
    except bench.BenchError as error:
        raise SmallSignalError(str(error)) from None
    log = folder / "linear.log"
    if "ugf_hz" not in figures or not figures["ugf_hz"] > 0:
        raise SmallSignalError(f"{log}: no 0 dB crossing")
    return Linear(read_pz(log.read_text(), str(log)), figures["ugf_hz"], folder)


# The sizer's own singularities

@dataclass
class Named:
    """Eigenvalues of a loop model, every pole named and the zeros that have an estimate."""

    found: Singularities
    names: dict[str, Singularity]
    estimates: dict[str, float]      # rad/s


POLE_NAMES = ("p1", "p2", "p3", "mirror_pole", "tail_pole")
ZERO_NAMES = ("z",)


def eigenvalues(g: np.ndarray, c: np.ndarray, nodes: tuple[str, ...] = loop.LOOP_NODES) -> Singularities:
    """Poles and zeros from inn to out of the nodal system (G + sC)v = 0 with inn driven.

    The poles solve det(G + sC) = 0 over the undriven nodes. By Cramer's rule the zeros solve the same
    with out's column replaced by the drive, which is again a pencil in s; its infinite roots are dropped.
    """
    inn, out = nodes.index(INPUT), nodes.index(OUTPUT)
    kept = [index for index in range(len(nodes)) if index != inn]
    a, b = g[np.ix_(kept, kept)], c[np.ix_(kept, kept)]
    column = kept.index(out)
    a_zero, b_zero = a.copy(), b.copy()
    a_zero[:, column] = -g[kept, inn]
    b_zero[:, column] = -c[kept, inn]

    def finite(a_matrix, b_matrix) -> list[complex]:
        roots = scipy.linalg.eigvals(-a_matrix, b_matrix)
        return [complex(root) for root in roots if np.isfinite(root) and abs(root) < 1e15]

    poles = finite(a, b)
    if len(poles) != len(kept):
        raise SmallSignalError(f"the loop model has {len(poles)} finite poles over {len(kept)} nodes")
    return Singularities(_pairs(poles, "pole", "loop model"), _pairs(finite(a_zero, b_zero), "zero", "loop model"))


def _members(items: list[Singularity]) -> list[Singularity]:
    """Each real singularity once and each pair twice, so that a pair can carry two names."""
    return [item for item in items for _ in range(2 if item.pair else 1)]


def assign(items: list[Singularity], anchors: dict[str, float]) -> dict[str, Singularity]:
    """One to one, the least total distance on a log scale between |s| and each anchor (rad/s).

    A complex pair is two singularities of one magnitude, so it can take two names. An anchor left
    without a singularity gets no name, and a singularity left over stays unnamed.
    """
    members = _members(items)
    names = list(anchors)
    if not members or not names:
        return {}
    for name, value in anchors.items():
        if not value > 0:
            raise SmallSignalError(f"the estimate of {name} is {value:g} rad/s")
    cost = np.array([[abs(math.log(abs(member.value) / anchors[name])) for name in names] for member in members])
    rows, columns = linear_sum_assignment(cost)
    return {names[column]: members[row] for row, column in zip(rows, columns)}


def estimates(g: np.ndarray, c: np.ndarray, ops: dict[str, Bias], cc: float, rz: float) -> dict[str, float]:
    """Closed forms (rad/s) that name the eigenvalues of the loop model.

    p1 is the Miller pole g_1*g_2/(g_m2*C_C), p2 = g_m2/C_2 (Eq. 3), p3 = g_m2*C_C/(C_1*(C_2 + C_C))
    (Eq. 5), z = 1/(C_C*(R_Z - 1/g_m2)) from Eq. 1, and the mirror and tail poles are each node's own
    conductance over its own capacitance. C_1 is everything on first, C_2 everything on out but C_C,
    and g_1 is first's conductance without R_Z.
    """
    index = {node: position for position, node in enumerate(loop.LOOP_NODES)}
    first, out, mirror, tail = index["first"], index["out"], index["mirror"], index["tail"]
    gm2 = ops["M6"].gm
    c1 = c[first, first]
    c2 = c[out, out] - cc
    values = {
        "p1": (g[first, first] - 1 / rz) * g[out, out] / (gm2 * cc),
        "p2": gm2 / c2,
        "p3": gm2 * cc / (c1 * (c2 + cc)),
        "mirror_pole": g[mirror, mirror] / c[mirror, mirror],
        "tail_pole": g[tail, tail] / c[tail, tail],
        "z": abs(1 / (cc * (rz - 1 / gm2))),
    }
    return values


def predict(ops: dict[str, Bias], cc: float, rz: float, cload: float, wiring: float) -> Named:
    """The loop model's poles and zeros, named by the closed forms of estimates().

    The five poles take the names p1, p2, p3, mirror_pole and tail_pole, and the zeros the name z,
    one to one with the least total distance between |s| and the closed forms on a log scale. A complex
    pair can carry two names (on our buffer the mirror and tail poles).
    """
    g, c = loop.loop_matrices(ops, cc, rz, cload, wiring)
    found = eigenvalues(g, c)
    anchors = estimates(g, c, ops, cc, rz)
    names = assign(found.poles, {name: anchors[name] for name in POLE_NAMES})
    names.update(assign(found.zeros, {name: anchors[name] for name in ZERO_NAMES}))
    return Named(found, names, anchors)


def match(found: Singularities, predicted: Named) -> dict[str, Singularity]:
    """Names for ngspice's singularities: each named prediction takes the nearest one on a log scale,
    one to one, poles with poles and zeros with zeros."""
    named = {}
    for items, kind in ((found.poles, POLE_NAMES), (found.zeros, ZERO_NAMES)):
        anchors = {name: abs(predicted.names[name].value) for name in kind if name in predicted.names}
        named.update(assign(items, anchors))
    return named
