"""The rejection and noise benches against a second method at one point of the real buffer."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ondel import bench, smallsignal
from ondel.files import read_text

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
DC_DECK = BENCHES / "rejection_dc.spice"

# What each bench must print
FIGURES = {
    "psrr": ("psrr_dc_db", "psrr_10khz_db", "psrr_1mhz_db"),
    "cmrr": ("cmrr_dc_db", "cmrr_10khz_db"),
    "noise": ("en_1khz_nv", "en_100khz_nv", "noise_uv"),
}
POSITIVE = {"psrr": (), "cmrr": (), "noise": FIGURES["noise"]}

# Agreement bounds: 0.5 dB is 6% in gain, against 6 dB for a factor of 2; 10% in noise density
REJECTION_DB = 0.5
NOISE_SHARE = 0.10
NOISE_HZ = 1e5

# The devices whose drain-current noise the hand value counts: the input pair and the mirror
INSTANCE = re.compile(r"^(?P<name>XM[1-4])\s+(?P<drain>\S+)\s+(?P<gate>\S+)\s+(?P<source>\S+)\s+(?P<bulk>\S+)\s+"
                      r"(?P<model>sky130_fd_pr__\S+)\s+(?P<size>.*\S)\s*$", re.IGNORECASE)


class CrosscheckError(RuntimeError):
    """A bench, deck or comparison that failed or could not be read."""


# Reading a run

def strict_figures(log: str, names: tuple[str, ...], where: str) -> dict[str, float]:
    """Each named figure exactly as printed: a line that names one and does not parse fails."""
    found = bench.figures(log)
    for line in log.splitlines():
        head = line.split("=", 1)[0].strip()
        if head in names and not bench.FIGURE.match(line):
            raise CrosscheckError(f"{where}: garbled line {line.strip()!r}")
    return bench.required(found, names, (), where, CrosscheckError)


def measure(name: str, netlists: list[str | Path], folder: str | Path, deck: str | Path | None = None,
            **conditions) -> dict[str, float]:
    """One run of the psrr, cmrr or noise bench, with every figure it must print."""
    if name not in FIGURES:
        raise CrosscheckError(f"no bench named {name!r}: {', '.join(FIGURES)}")
    deck = Path(deck) if deck else BENCHES / f"{name}.spice"
    folder = Path(folder)
    try:
        bench.run(bench.render(deck, netlists, **conditions), folder, name)
    except bench.BenchError as error:
        raise CrosscheckError(f"{name}: {error}") from None
    figures = strict_figures(read_text(folder / f"{name}.log", CrosscheckError), FIGURES[name], name)
    return bench.required(figures, FIGURES[name], POSITIVE[name], name, CrosscheckError)


# The comparisons

def rejection_db(slope: float) -> float:
    """A rejection in dB from the output's slope against its disturbance."""
    if not math.isfinite(slope) or slope == 0:
        raise CrosscheckError(f"a slope of {slope:g} gives no rejection")
    return -20 * math.log10(abs(slope))


def agree_db(what: str, bench_db: float, second_db: float, bound: float = REJECTION_DB) -> float:
    """The gap in dB between a bench figure and its second method, which must lie within bound."""
    gap = bench_db - second_db
    if not math.isfinite(gap) or abs(gap) > bound:
        raise CrosscheckError(f"{what}: the bench gives {bench_db:.3f} dB and the second method {second_db:.3f} dB, "
                              f"{gap:+.3f} dB apart against {bound:g} dB")
    return gap


def hand_noise_nv(gm_pair: float, pair_current: float, mirror_current: float) -> float:
    """Input-referred noise density (nV/rtHz) of a pair with a mirror load, from each device's drain-current
    noise density (A/rtHz): both halves of each pair add, and the sum is referred through g_m of the pair."""
    values = (gm_pair, pair_current, mirror_current)
    if not all(map(math.isfinite, values)) or min(values) <= 0:
        raise CrosscheckError(f"g_m {gm_pair:g} S and noise currents {pair_current:g}, {mirror_current:g} A/rtHz "
                              "must be positive")
    return 1e9 * math.sqrt(2 * pair_current**2 + 2 * mirror_current**2) / gm_pair


def agree_share(what: str, bench_value: float, hand_value: float, bound: float = NOISE_SHARE) -> float:
    """The bench over the hand value, less one, which must lie within bound."""
    if not hand_value > 0 or not math.isfinite(bench_value):
        raise CrosscheckError(f"{what}: no comparison of {bench_value:g} with a hand value of {hand_value:g}")
    share = bench_value / hand_value - 1
    if abs(share) > bound:
        raise CrosscheckError(f"{what}: the bench gives {bench_value:.3f} and the hand value {hand_value:.3f}, "
                              f"{100 * share:+.1f}% apart against {100 * bound:g}%")
    return share


# The second simulations

def dc_slopes(netlist: str | Path, folder: str | Path, **conditions) -> dict[str, float]:
    """The output's slopes against the supply and the common mode, from DC sweeps."""
    folder = Path(folder)
    try:
        bench.run(bench.render(DC_DECK, [netlist], **conditions), folder, "rejection_dc")
    except bench.BenchError as error:
        raise CrosscheckError(f"rejection_dc: {error}") from None
    log = read_text(folder / "rejection_dc.log", CrosscheckError)
    return strict_figures(log, ("supply_slope", "common_slope"), "rejection_dc")


@dataclass(frozen=True)
class Lone:
    name: str
    model: str
    size: str
    vgs: float
    vds: float
    vbs: float


def lone_devices(netlist: str | Path, nodes: dict[str, float]) -> dict[str, Lone]:
    """M1 and M3 of the netlist, each with its terminal voltages at the operating point."""
    found = {}
    for line in read_text(Path(netlist), CrosscheckError).splitlines():
        match = INSTANCE.match(line.strip())
        if match and match["name"].upper() in ("XM1", "XM3"):
            voltage = {}
            for terminal in ("drain", "gate", "source", "bulk"):
                node = match[terminal].lower()
                if f"v_{node}" in nodes:
                    voltage[terminal] = nodes[f"v_{node}"]
                elif node == "vss":
                    voltage[terminal] = 0.0
                else:
                    raise CrosscheckError(f"{netlist}: {match['name']} sits on {node}, whose voltage the operating point "
                                          "does not give")
            source = voltage["source"]
            found[match["name"].upper()] = Lone(match["name"].upper(), match["model"], match["size"],
                                                voltage["gate"] - source, voltage["drain"] - source,
                                                voltage["bulk"] - source)
    for name in ("XM1", "XM3"):
        if name not in found:
            raise CrosscheckError(f"{netlist}: no {name} line of a kit transistor")
    return found


def lone_deck(devices: dict[str, Lone], hertz: float = NOISE_HZ) -> str:
    """Each lone device at its terminal voltages, with its drain current sensed by a 1 V/A source."""
    lines = ["Drain-current noise of lone copies of the buffer's devices at their own bias",
             "* Written by ondel.crosscheck from the buffer's netlist and operating point"]
    for device in devices.values():
        tag = device.name.lower()
        lines += [
            "",
            f"* {device.name}",
            f"vg_{tag} g_{tag} 0 dc {device.vgs!r} ac 1",
            f"vd_{tag} top_{tag} 0 dc {device.vds!r}",
            f"vsense_{tag} top_{tag} d_{tag} dc 0",
            f"vb_{tag} b_{tag} 0 dc {device.vbs!r}",
            f"x{tag} d_{tag} g_{tag} 0 b_{tag} {device.model} {device.size}",
            f"hsense_{tag} sense_{tag} 0 vsense_{tag} 1",
        ]
    lines += ["", ".control", "set num_threads=1", "op"]
    for device in devices.values():
        tag = device.name.lower()
        lines += [
            f"noise v(sense_{tag}) vg_{tag} lin 2 {hertz:g} {2 * hertz:g}",
            "setplot previous",
            f"let noise_{tag} = onoise_spectrum[0]",
            f"print noise_{tag}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_by_hand(netlist: str | Path, folder: str | Path, **conditions) -> dict[str, float]:
    """The hand value of the 100 kHz noise: g_m of the pair from the operating point, and the drain-current
    noise of lone copies of M1 and M3 at their bias."""
    folder = Path(folder)
    try:
        values = smallsignal.read_values(smallsignal.write_operating(netlist, folder / "operating", **conditions))
    except smallsignal.SmallSignalError as error:
        raise CrosscheckError(f"operating point: {error}") from None
    devices = lone_devices(netlist, values)
    run_conditions = {key: value for key, value in conditions.items() if key != "cload"}
    deck = folder / "lone" / "lone_devices.spice"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(lone_deck(devices))
    try:
        bench.run(bench.render(deck, [], **run_conditions), folder / "lone", "lone")
    except bench.BenchError as error:
        raise CrosscheckError(f"lone devices: {error}") from None
    log = read_text(folder / "lone" / "lone.log", CrosscheckError)
    currents = strict_figures(log, ("noise_xm1", "noise_xm3"), "lone devices")
    gm_pair = (values["m1_gm"] + values["m2_gm"]) / 2
    return {
        "gm_pair": gm_pair,
        "pair_current": currents["noise_xm1"],
        "mirror_current": currents["noise_xm3"],
        "en_100khz_nv": hand_noise_nv(gm_pair, currents["noise_xm1"], currents["noise_xm3"]),
    }
