"""From the method's optimum to the buffer's devices, and the buffer's loop at every point of the grid."""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

import numpy as np

from ondel import method, topologies
from ondel.description import GRID
from ondel.operating import Bias, Tables, solve_beta_multiplier, source_follower_vgs
from ondel.spec import Spec

NOMINAL_PROCESS = "tt"
NOMINAL_PASSIVES = "typical"
MIM_MAX_SIDE = 30.0

# Start-up branch: three long pfets in series pull the start node up weakly, the running bias pulls
# it down through MS4, and while it is up MS5 pulls the pfet mirror's gate down, which turns on the
# core and the sink group's diode at once; sized once, because it only has to overpower zero current
STARTUP = {
    "MS1": ("pfet_01v8", 0.42, 12.0, 1),
    "MS2": ("pfet_01v8", 0.42, 12.0, 1),
    "MS3": ("pfet_01v8", 0.42, 12.0, 1),
    "MS4": ("nfet_01v8", 10.0, 1.0, 1),
    "MS5": ("nfet_01v8", 1.0, 1.0, 1),
}
PULL_UP = ("MS1", "MS2", "MS3")
# The pull-up is longer than any table, so its current is read at this length and scaled by the ratio
STARTUP_TABLE_LENGTH = 4.0


class SizingError(RuntimeError):
    """A specification that no sizing meets, with the constraint that fails."""


@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    passives: str
    temp: float
    vdd: float

    @property
    def name(self) -> str:
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"


def grid(spec: Spec) -> list[Point]:
    """Every sign-off corner at every temperature and at the lowest and highest supply."""
    temps = (spec.temperatures[0], spec.temperatures[1], spec.temperatures[2])
    return [
        Point(name, process, passives, temp, vdd)
        for name, (process, passives) in spec.signoff_corners.items()
        for temp in temps
        for vdd in (spec.vdd_min, spec.vdd_max)
    ]


# Devices

@dataclass(frozen=True)
class Sized:
    kind: str
    w: float
    l: float
    nf: int = 1
    group: str | None = None
    count: int = 1


@dataclass
class Design:
    """The buffer's devices with the currents and targets they were sized for, at the nominal point."""

    devices: dict[str, Sized]
    cc: float                # F, one instance times count
    rz: float                # Ohm, as sized at 27 C
    rb: float
    currents: dict[str, float]
    targets: dict[str, float]
    notes: dict[str, float] = field(default_factory=dict)


def _grid_up(value: float) -> float:
    return math.ceil(value / GRID - 1e-9) * GRID


def _grid_round(value: float) -> float:
    return max(GRID, round(value / GRID) * GRID)


def _fingers(width: float, finger_max: float, even: bool) -> tuple[float, int]:
    """Total width and finger count on the grid, each finger at most finger_max and none narrower than asked."""
    nf = max(1, math.ceil(width / finger_max - 1e-9))
    if even and nf % 2:
        nf += 1
    finger = _grid_up(width / nf)
    return round(finger * nf, 6), nf


def _mim(capacitance: float, per_area: float, grow: float) -> tuple[float, int]:
    """Side of a square MiM and the instances in parallel, each side at most 30 um."""
    count = 1
    while True:
        side = math.sqrt(capacitance / count / per_area) - grow
        if side <= MIM_MAX_SIDE:
            return _grid_round(side), count
        count += 1


def _resistor_length(tables: Tables, width: float, ohms: float) -> float:
    heads = tables.resistance(width, 0.0, card=False)
    per_um = tables.resistance(width, 1.0, card=False) - heads
    length = (ohms - heads) / per_um
    if length < 0.51:
        raise SizingError(f"a res_xhigh_po of {ohms:.4g} Ohm at {width:g} um would be shorter than 0.51 um")
    return _grid_round(length)


@dataclass
class Devices:
    """Transistors and the bias resistor, before the compensation is set."""

    devices: dict[str, Sized]
    currents: dict[str, float]
    gm1: float
    gm2: float
    c2: float
    rb: float
    width: float             # of RZ and RB
    mirror_vgs: float


def transistors(optimum: method.Optimum, spec: Spec, tables: Tables, lengths: tuple[float, float]) -> Devices:
    """Every transistor and RB from the method's optimum, at the nominal point."""
    design = spec.design
    bias = spec.bias
    first = tables.device(design.stage1, lengths[0])
    second = tables.device(design.stage2, lengths[1])
    load = tables.device(design.stage2, design.mirror_length_um)
    sink = tables.device(bias.nfet, bias.sink_length_um)
    beta = tables.device(bias.nfet, bias.beta_length_um)

    # Bias currents in whole fingers of the sink group
    i_tail_wanted = 2 * optimum.i1
    unit = i_tail_wanted / bias.ratio / bias.sink_diode_fingers
    tail_fingers = max(1, round(i_tail_wanted / unit))
    second_fingers = max(1, round(optimum.i2 / unit))
    i_bias = unit * bias.sink_diode_fingers
    i_tail = unit * tail_fingers
    i_1 = i_tail / 2
    i_2 = unit * second_fingers

    # Stage devices at the optimum's current densities; M6 is sized at the mirror's V_GS, so that the
    # first-stage output sits at the mirror's node
    density1 = optimum.i1 / optimum.w1
    w1, nf1 = _fingers(max(i_1 / density1, design.min_input_area_um2 / lengths[0]), design.finger_max_um, even=True)
    density_mirror = load.current_at(optimum.vgs2, 1.0, optimum.vgs2)
    w_mirror, nf_mirror = _fingers(max(i_1 / density_mirror, design.min_mirror_area_um2 / design.mirror_length_um),
                                   design.finger_max_um, even=True)
    mirror_vgs = load.vgs_at(i_1 / w_mirror, optimum.vgs2)
    w6, nf6 = _fingers(i_2 / second.current_at(mirror_vgs, 1.0, spec.vdd_nominal / 2), design.finger_max_um, even=False)

    def row(kind: str, finger: float, length: float, fingers: int, group: str) -> Sized:
        return Sized(kind, round(finger * fingers, 6), length, fingers, group)

    devices = {
        "M1": Sized(design.stage1, w1, lengths[0], nf1, "input"),
        "M2": Sized(design.stage1, w1, lengths[0], nf1, "input"),
        "M3": Sized(design.stage2, w_mirror, design.mirror_length_um, nf_mirror, "mirror"),
        "M4": Sized(design.stage2, w_mirror, design.mirror_length_um, nf_mirror, "mirror"),
        "M5": row(bias.nfet, bias.sink_finger_um, bias.sink_length_um, tail_fingers, "sink"),
        "M6": Sized(design.stage2, w6, lengths[1], nf6),
        "M7": row(bias.nfet, bias.sink_finger_um, bias.sink_length_um, second_fingers, "sink"),
        "MB1": row(bias.nfet, bias.beta_finger_um, bias.beta_length_um, bias.beta_fingers, "beta"),
        "MB2": row(bias.nfet, bias.beta_finger_um, bias.beta_length_um, bias.beta_fingers * bias.beta_k, "beta"),
        "MB3": row(bias.pfet, bias.core_finger_um, bias.core_length_um, bias.core_fingers, "core"),
        "MB4": row(bias.pfet, bias.core_finger_um, bias.core_length_um, bias.core_fingers, "core"),
        "MB5": row(bias.pfet, bias.core_finger_um, bias.core_length_um, bias.core_fingers, "core"),
        "MB6": row(bias.nfet, bias.sink_finger_um, bias.sink_length_um, bias.sink_diode_fingers, "sink"),
    }
    for name, (kind, width, length, nf) in STARTUP.items():
        devices[name] = Sized(kind, width, length, nf)

    # Stage figures at the nominal point
    common = spec.vdd_nominal / 2
    mirror = load.at_current(i_1, w_mirror, nf_mirror, mirror_vgs)
    six = second.at_current(i_2, w6, nf6, spec.vdd_nominal - common)
    seven = sink.at_current(i_2, devices["M7"].w, devices["M7"].nf, common)
    pair = first.at_current(i_1, w1, nf1, 0.25)
    c2 = spec.cload + six.drain_load + seven.drain_load + pair.follower_gate

    # RB sets I_B at the nominal point: V_GS(MB1) - V_GS(MB2) = I_B*RB, MB2's source I_B*RB above the bulk
    density = i_bias / devices["MB2"].w
    diode_vgs = beta.vgs_at(i_bias / devices["MB1"].w, 0.5)
    diode_vgs = beta.vgs_at(i_bias / devices["MB1"].w, diode_vgs)
    core_vgs = tables.device(bias.pfet, bias.core_length_um).vgs_at(i_bias / devices["MB4"].w, 0.9)
    rb = 0.0
    for _ in range(40):
        source = i_bias * rb
        ratioed = beta.vgs_at(density, spec.vdd_nominal - core_vgs - source) + beta.body_shift(density, source)
        rb = (diode_vgs - ratioed) / i_bias
    if rb <= 0:
        raise SizingError(f"bias: MB2 at {bias.beta_k} times MB1 gives no V_GS difference at {i_bias * 1e6:.3g} uA")

    return Devices(
        devices=devices,
        currents={"bias": i_bias, "tail": i_tail, "first": i_1, "second": i_2},
        gm1=pair.gm, gm2=six.gm, c2=c2, rb=rb,
        width=spec.design.resistor_width_um,
        mirror_vgs=mirror.vgs,
    )


def complete(sized: Devices, tables: Tables, cc: float, rz: float, targets: dict[str, float]) -> Design:
    """The drawn CC, RZ and RB on the grid, with the values they come out at."""
    devices = dict(sized.devices)
    typical = list(tables.mim.temps).index(27)
    side, count = _mim(cc, float(tables.mim.per_area[typical]), float(tables.mim.grow[typical]))
    rz_length = _resistor_length(tables, sized.width, rz)
    rb_length = _resistor_length(tables, sized.width, sized.rb)
    devices["CC"] = Sized("cap_mim_m3_1", side, side, 1, None, count)
    devices["RZ"] = Sized("res_xhigh_po", sized.width, rz_length)
    devices["RB"] = Sized("res_xhigh_po", sized.width, rb_length)
    return Design(
        devices=devices,
        cc=tables.capacitance(side, side) * count,
        rz=tables.resistance(sized.width, rz_length, card=False),
        rb=tables.resistance(sized.width, rb_length, card=False),
        currents=dict(sized.currents),
        targets={**targets, "cc_eq6": cc, "rz_eq2": rz, "c2": sized.c2, "gm1": sized.gm1, "gm2": sized.gm2,
                 "rb": sized.rb, "mirror_vgs": sized.mirror_vgs},
    )


def load_design(path: str | Path) -> Design:
    """A written sizing as the sizer holds it, from its [devices], [compensation] and [nominal] tables."""
    import tomllib

    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
        devices = {
            name: Sized(fields["kind"], fields["w"], fields["l"], fields.get("nf", 1), fields.get("group"), fields.get("count", 1))
            for name, fields in table["devices"].items()
        }
        compensation = table["compensation"]
        return Design(
            devices=devices,
            cc=compensation["cc_pf"] * 1e-12,
            rz=compensation["rz_kohm"] * 1e3,
            rb=compensation["rb_kohm"] * 1e3,
            currents={name.removesuffix("_ua"): value * 1e-6 for name, value in table["nominal"].items()},
            targets={},
        )
    except FileNotFoundError:
        raise SizingError(f"{path}: no such file") from None
    except KeyError as error:
        raise SizingError(f"{path}: no {error.args[0]}") from None
    except (OSError, tomllib.TOMLDecodeError, TypeError) as error:
        raise SizingError(f"{path}: not a sizing ({type(error).__name__}: {error})") from None


def devices_from_optimum(optimum: method.Optimum, spec: Spec, tables: Tables, lengths: tuple[float, float],
                         gbw: float) -> Design:
    """The sizing that is written: C_C by Eq. 6, then R_Z by Eq. 2 at the largest load.

    This runs once, after the search, so that nothing here is sized around.
    """
    sized = transistors(optimum, spec, tables, lengths)
    cc = sized.gm1 / gbw
    rz = method.eq2_rz(sized.gm2, sized.c2, cc)
    return complete(sized, tables, cc, rz, {"gbw": gbw})


# Loop model

FREQUENCIES = np.logspace(0, 10, 501)
LOOP_NODES = ("mirror", "first", "comp", "out", "tail", "inn")


def loop_matrices(ops: dict[str, Bias], cc: float, rz: float, cload: float, wiring: float) -> tuple[np.ndarray, np.ndarray]:
    """Conductance and capacitance matrices of the buffer's signal path over LOOP_NODES, with inn apart from out.

    This is Eq. 1 of the paper with the mirror node, the tail node and every transistor's
    capacitances added, the non-reciprocal ones included.
    """
    mirror, first, comp, out, tail, inn = range(len(LOOP_NODES))
    g = np.zeros((len(LOOP_NODES), len(LOOP_NODES)))
    c = np.zeros((len(LOOP_NODES), len(LOOP_NODES)))

    def branch(matrix, a, b, value):
        """A two-terminal element between a and b; None is the AC ground."""
        for node, other in ((a, b), (b, a)):
            if node is not None:
                matrix[node, node] += value
                if other is not None:
                    matrix[node, other] -= value

    def transistor(op, drain, gate, source):
        """i = g_m*v_gs + g_mbs*v_bs + g_ds*v_ds from drain to source, with the bulk on the AC ground."""
        for node, sign in ((drain, 1), (source, -1)):
            if node is None:
                continue
            if gate is not None:
                g[node, gate] += sign * op.gm
            if source is not None:
                g[node, source] -= sign * (op.gm + op.gmbs + op.gds)
            if drain is not None:
                g[node, drain] += sign * op.gds
        nodes = {"g": gate, "d": drain, "s": source}
        for row, row_node in nodes.items():
            for column, column_node in nodes.items():
                if row_node is not None and column_node is not None:
                    c[row_node, column_node] += op.capacitance(row, column)
        branch(c, gate, source, op.cgso)
        branch(c, gate, drain, op.cgdo)
        branch(c, drain, None, op.cdb)
        branch(c, source, None, op.csb)

    transistor(ops["M1"], mirror, inn, tail)
    transistor(ops["M2"], first, None, tail)
    transistor(ops["M3"], mirror, mirror, None)
    transistor(ops["M4"], first, mirror, None)
    transistor(ops["M5"], tail, None, None)
    transistor(ops["M6"], out, first, None)
    transistor(ops["M7"], out, None, None)
    branch(c, first, None, wiring)
    branch(g, first, comp, 1 / rz)
    branch(c, comp, out, cc)
    branch(c, out, None, cload)
    return g, c


def loop_gain(frequencies: np.ndarray, ops: dict[str, Bias], cc: float, rz: float, cload: float, wiring: float) -> np.ndarray:
    """The loop gain in unity gain, opened between out and inn by Tian's probe as the loop bench opens it.

    The probe's voltage and current injections are solved on the nodal model and combined by the
    bench's own formula, so M1's gate loads out and any reverse transmission is counted.
    """
    g, c = loop_matrices(ops, cc, rz, cload, wiring)
    out, inn = LOOP_NODES.index("out"), LOOP_NODES.index("inn")
    size = len(LOOP_NODES)
    s = 2j * np.pi * np.asarray(frequencies)

    # The probe's branch current is the last unknown: v(out) - v(inn) = V, leaving out and entering inn
    matrices = np.zeros((s.size, size + 1, size + 1), dtype=complex)
    matrices[:, :size, :size] = g[None] + s[:, None, None] * c[None]
    matrices[:, out, size] = 1
    matrices[:, inn, size] = -1
    matrices[:, size, out] = 1
    matrices[:, size, inn] = -1
    drives = np.zeros((size + 1, 2))
    drives[size, 0] = 1          # voltage injection
    drives[out, 1] = 1           # current injection into out
    solved = np.linalg.solve(matrices, np.broadcast_to(drives, (s.size, size + 1, 2)))
    v1, i1 = solved[:, out, 0], solved[:, size, 0]
    v2, i2 = solved[:, out, 1], solved[:, size, 1]
    ratio = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return ratio / (1 - ratio)


def loop_figures(frequencies: np.ndarray, gain: np.ndarray) -> dict[str, float]:
    """DC gain, the last fall through 0 dB and the phase margin there, as the loop bench reads them.

    No fall through 0 dB gives 0 Hz and no margin, and so does a loop gain that is not positive at
    the lowest frequency, which is positive feedback.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    figures = {"dc_gain_db": float(20 * np.log10(magnitude[0]))}
    if falls.size == 0 or not np.real(gain[0]) > 0:
        figures.update(ugf_hz=0.0, phase_margin_deg=float("nan"))
        return figures
    before = int(falls[-1])
    after = before + 1
    x = np.log(frequencies[[before, after]])
    y = np.log(magnitude[[before, after]])
    share = (0 - y[0]) / (y[1] - y[0])
    ugf = float(np.exp(x[0] + share * (x[1] - x[0])))
    margin = float(180 + phase[before] + share * (phase[after] - phase[before]))
    figures.update(ugf_hz=ugf, phase_margin_deg=margin)
    return figures


# Operating point at a grid point

@dataclass
class Prediction:
    point: Point
    figures: dict[str, float]
    blocked: list[str]


def operating_point(design: Design, spec: Spec, tables: Tables, point: Point, card: bool, common: float | None = None) -> tuple[dict[str, Bias], dict[str, float]]:
    """Every signal-path device's figures at one point, with the bias from the beta multiplier."""
    devices = design.devices
    bias = spec.bias
    temp = point.temp
    vdd = point.vdd
    common = vdd / 2 if common is None else common
    kinds = {name: tables.device(sized.kind, sized.l) for name, sized in devices.items()
             if name not in STARTUP and sized.kind.endswith(("fet_01v8", "fet_01v8_lvt"))}

    # Beta multiplier, with the V_DS difference of its pfet mirror iterated
    rb = tables.resistance(devices["RB"].w, devices["RB"].l, card)
    ratio = 1.0
    core = kinds["MB1"].vgs_at(1e-8, 0.5)
    diode_p = kinds["MB4"].vgs_at(1e-8, 0.9)
    current = 0.0
    for _ in range(4):
        current = solve_beta_multiplier(kinds["MB1"], kinds["MB2"], devices["MB1"].w, bias.beta_k, rb, ratio,
                                        diode_vds=core, ratioed_vds=vdd - diode_p - current * rb)
        diode_p = kinds["MB4"].vgs_at(current / devices["MB4"].w, diode_p)
        core = kinds["MB1"].vgs_at(current * ratio / devices["MB1"].w, core)
        ratio = kinds["MB3"].current_at(diode_p, devices["MB3"].w, vdd - core) / kinds["MB4"].current_at(diode_p, devices["MB4"].w, diode_p)

    # The copy into the sink group's diode sets every sink
    nbias = kinds["MB6"].vgs_at(current / devices["MB6"].w, 0.9)
    for _ in range(3):
        i_bias = kinds["MB5"].current_at(diode_p, devices["MB5"].w, vdd - nbias)
        nbias = kinds["MB6"].vgs_at(i_bias / devices["MB6"].w, nbias)
    diode = kinds["MB6"].current_at(nbias, devices["MB6"].w, nbias)

    # Input pair with its body effect, and the tail under it, iterated for the tail's V_DS
    tail_vds = 0.25
    for _ in range(4):
        i_tail = kinds["M5"].current_at(nbias, devices["M5"].w, tail_vds) * i_bias / diode
        i_1 = i_tail / 2
        vgs1 = source_follower_vgs(kinds["M1"], i_1 / devices["M1"].w, 0.25, common)
        tail_vds = max(common - vgs1, 1e-3)
    i_2 = kinds["M7"].current_at(nbias, devices["M7"].w, vdd - common) * i_bias / diode
    mirror = kinds["M3"].at_current(i_1, devices["M3"].w, devices["M3"].nf, 0.9)
    mirror = kinds["M3"].at_current(i_1, devices["M3"].w, devices["M3"].nf, mirror.vgs)
    six = kinds["M6"].at_current(i_2, devices["M6"].w, devices["M6"].nf, vdd - common)
    first_node = vdd - six.vgs
    mirror_node = vdd - mirror.vgs
    ops = {
        "M1": kinds["M1"].at_current(i_1, devices["M1"].w, devices["M1"].nf, max(mirror_node - tail_vds, 0.01)),
        "M2": kinds["M2"].at_current(i_1, devices["M2"].w, devices["M2"].nf, max(first_node - tail_vds, 0.01)),
        "M3": mirror,
        "M4": kinds["M4"].at_current(i_1, devices["M4"].w, devices["M4"].nf, vdd - first_node),
        "M5": kinds["M5"].at_current(i_tail, devices["M5"].w, devices["M5"].nf, tail_vds),
        "M6": six,
        "M7": kinds["M7"].at_current(i_2, devices["M7"].w, devices["M7"].nf, vdd - common),
    }
    # Start-up pull-up, in saturation with its gate on vss; the tables end at 1.8 V of V_GS
    pull_up = devices["MS1"]
    startup = tables.device(pull_up.kind, STARTUP_TABLE_LENGTH).current_at(min(vdd, 1.8), pull_up.w, 0.9)
    startup *= STARTUP_TABLE_LENGTH / (pull_up.l * len(PULL_UP))
    levels = {
        "vdd": vdd,
        "common": common,
        "bias": i_bias,
        "bias_branches": current * (1 + ratio) + i_bias,
        "tail": i_tail,
        "second": i_2,
        "startup": startup,
        "supply": current * (1 + ratio) + i_bias + i_tail + i_2 + startup,
        "nbias": nbias,
        "tail_vds": tail_vds,
        "vgs1": vgs1,
        "mirror_node": mirror_node,
        "first_node": first_node,
        "pair_vds": min(mirror_node, first_node) - tail_vds,
        "pair_saturation": ops["M1"].saturation_vds(temp),
        "tail_saturation": ops["M5"].saturation_vds(temp),
        "rz": tables.resistance(devices["RZ"].w, devices["RZ"].l, card),
        "rb": rb,
        "cc": tables.capacitance(devices["CC"].w, devices["CC"].l) * devices["CC"].count,
    }
    return ops, levels


def predict(design: Design, spec: Spec, tables: Tables, point: Point, card: bool = True, headroom: bool = True,
            wiring: float | None = None) -> Prediction:
    """The design's figures at one point; wiring on the first-stage output defaults to the specification's."""
    ops, levels = operating_point(design, spec, tables, point, card)
    wiring = spec.design.wiring_ff * 1e-15 if wiring is None else wiring

    # The card's coefficient gives less bias and so more tail V_DS when cold; the headroom takes the
    # worse of the card and of ngspice's flat resistor, which sign-off sees
    tail_vds = levels["tail_vds"]
    if card and _is_cold_slow(spec)(point):
        tail_vds = min(tail_vds, operating_point(design, spec, tables, point, False)[1]["tail_vds"])
    figures = {
        "supply_current_ua": levels["supply"] * 1e6,
        "bias_ua": levels["bias"] * 1e6,
        "tail_ua": levels["tail"] * 1e6,
        "second_ua": levels["second"] * 1e6,
        "tail_vds_v": tail_vds,
        "rz_gm2": levels["rz"] * ops["M6"].gm,
    }
    for label, cload in (("", spec.cload), ("_min_load", spec.cload_min)):
        gain = loop_gain(FREQUENCIES, ops, levels["cc"], levels["rz"], cload, wiring)
        found = loop_figures(FREQUENCIES, gain)
        if not label:
            figures["dc_gain_db"] = found["dc_gain_db"]
        figures[f"ugf_mhz{label}"] = found["ugf_hz"] * 1e-6
        figures[f"phase_margin_deg{label}"] = found["phase_margin_deg"]
    cc = levels["cc"]
    figures["slew_v_per_us"] = min(levels["second"] / (spec.cload + cc), levels["tail"] / cc) * 1e-6

    # Headroom at the step's extremes
    blocked = []
    step = spec.design.step_v / 2
    for edge, common in (("low", point.vdd / 2 - step), ("high", point.vdd / 2 + step)) if headroom else ():
        _, extreme = operating_point(design, spec, tables, point, card, common)
        if extreme["tail_vds"] < extreme["tail_saturation"]:
            blocked.append(f"{edge}: tail at {extreme['tail_vds']:.3f} V")
        if extreme["pair_vds"] < extreme["pair_saturation"]:
            blocked.append(f"{edge}: input pair at {extreme['pair_vds']:.3f} V")
    return Prediction(point, figures, blocked)


# Search

MAX_SETTLE = 25
SLEW_STEPS = 8
CROSSOVER_BAND = 1.02       # the slowest crossover is settled within 0 to 2% above the limit
MARGIN_BAND = 1.0           # degrees above the predicted-margin floor
EQ7_LADDER = (60.0, 64.0, 68.0, 72.0, 75.0, 78.0, 80.0, 82.0, 84.0, 86.0)   # Eq. 7 margins tried
X_MAX = 20.0                # the highest floor under x tried where the lightest load needs more g_m2
X_STEPS = 7
TAIL_BAND = 0.005           # V above the tail's floor


@dataclass
class Targets:
    gbw: float               # rad/s, given to the method and to Eq. 6
    pm_deg: float            # the method's Eq. 7 margin
    vgs1_max: float          # V, at the nominal point
    slew: float | None       # V/s at the nominal point, or no slew constraint
    x_min: float = method.Limits.x_min
    settled: bool = False    # the margin knobs were chosen by the ladder, which leaves the margins where they fall


@dataclass
class Attempt:
    targets: Targets
    optimum: method.Optimum
    design: Design
    predictions: list[Prediction]

    def worst(self, figure: str, pick=min, where: Callable[[Point], bool] = lambda point: True) -> tuple[float, Point]:
        """The least (or greatest) value of a figure over the points that where admits."""
        chosen = [(p.figures[figure], p.point) for p in self.predictions if where(p.point)]
        if not chosen:
            raise SizingError(f"no grid point carries {figure}")
        values = [value for value, _ in chosen]
        if any(math.isnan(value) for value in values):
            index = next(i for i, value in enumerate(values) if math.isnan(value))
            return float("nan"), chosen[index][1]
        index = values.index(pick(values))
        return chosen[index]


class Context:
    """The nominal curves and every point's tables, loaded once for a search."""

    def __init__(self, spec: Spec, tables: Path, lengths: tuple[float, float]):
        from ondel import size

        self.spec = spec
        self.lengths = lengths
        self.stages = size.Stages(spec, tables, lengths, size.Point(NOMINAL_PROCESS, spec.temperatures[1]))
        self.nominal = Tables(tables, NOMINAL_PROCESS, NOMINAL_PASSIVES, spec.temperatures[1])
        self.points = grid(spec)
        self.tables: dict[tuple[str, str, float], Tables] = {}
        for point in self.points:
            key = (point.process, point.passives, point.temp)
            if key not in self.tables:
                self.tables[key] = Tables(tables, *key)

    def at(self, point: Point) -> Tables:
        return self.tables[(point.process, point.passives, point.temp)]


def _limits(spec: Spec, targets: Targets) -> method.Limits:
    return method.Limits(
        min_width=spec.design.min_width_um,
        min_area_input=spec.design.min_input_area_um2,
        min_area_mirror=spec.design.min_mirror_area_um2,
        vgs1_max=targets.vgs1_max,
        slew_rate=targets.slew,
        x_min=targets.x_min,
    )


def search_design(context: Context, optimum: method.Optimum, gbw: float) -> Design:
    """The devices that the search predicts with, compensated as the written sizing will be."""
    sized = transistors(optimum, context.spec, context.nominal, context.lengths)
    compensation = sized.gm1 / gbw
    return complete(sized, context.nominal, compensation, method.eq2_rz(sized.gm2, sized.c2, compensation), {"gbw": gbw})


def attempt(context: Context, targets: Targets, headroom: bool = False) -> Attempt:
    spec = context.spec
    goal = method.Target(gbw=targets.gbw, cl=spec.cload, pm_deg=targets.pm_deg, f=spec.feedback)
    optimum = method.minimise(*context.stages.curves, goal, objective="exact", weights=(2.0, 1.0),
                              limits=_limits(spec, targets), mirror=context.stages.mirror)
    design = search_design(context, optimum, targets.gbw)
    predictions = [predict(design, spec, context.at(point), point, headroom=headroom) for point in context.points]
    return Attempt(targets, optimum, design, predictions)


def _is_cold_slow(spec: Spec) -> Callable[[Point], bool]:
    return lambda point: point.process == "ss" and point.temp == spec.temperatures[0] and point.vdd == spec.vdd_min


def _is_hot_fast(spec: Spec) -> Callable[[Point], bool]:
    return lambda point: point.process == "ff" and point.temp == spec.temperatures[2]


def supply_cap(spec: Spec) -> float:
    return spec.limits.supply_current_a * (1 - spec.design.supply_reserve_pct / 100)


def _margin(found: Attempt) -> float:
    return min(found.worst("phase_margin_deg")[0], found.worst("phase_margin_deg_min_load")[0])


def _try(context: Context, targets: Targets) -> Attempt:
    try:
        return attempt(context, targets)
    except method.Infeasible as error:
        raise SizingError(f"the method finds no sizing at GBW = {targets.gbw / 2 / math.pi * 1e-6:.2f} MHz, "
                          f"Eq. 7 margin {targets.pm_deg:.2f} degrees: {error}") from None


def _bisect(meets: Callable[[float], bool], low: float, high: float, steps: int, geometric: bool = False) -> float:
    """The least value in [low, high] that meets, given that high meets and meeting is monotonic."""
    for _ in range(steps):
        middle = math.sqrt(low * high) if geometric else (low + high) / 2
        if meets(middle):
            high = middle
        else:
            low = middle
    return high


def _margin_targets(context: Context, targets: Targets, floor: float) -> tuple[float, float]:
    """The Eq. 7 margin and the floor under x of the least-current sizing whose worst predicted margin,
    at the largest and at the lightest load, reaches floor.

    Each Eq. 7 margin of a ladder gets the least floor under x (so under g_m2) that lifts the
    lightest load's margin to floor; the cheapest pair whose largest load also keeps floor wins.
    """
    def tried(changed: Targets) -> Attempt | None:
        try:
            return attempt(context, changed)
        except (method.Infeasible, SizingError):
            return None

    def light(found: Attempt | None) -> bool:
        return found is not None and found.worst("phase_margin_deg_min_load")[0] >= floor

    best: tuple[float, float, float] | None = None
    for pm_deg in EQ7_LADDER:
        free = replace(targets, pm_deg=pm_deg, x_min=method.Limits.x_min)
        found = tried(free)
        x_min = method.Limits.x_min
        if found is not None and not light(found):
            low = found.optimum.x
            if not light(tried(replace(free, x_min=X_MAX))):
                continue
            x_min = _bisect(lambda value: light(tried(replace(free, x_min=value))), low, X_MAX, X_STEPS, geometric=True)
            found = tried(replace(free, x_min=x_min))
        if found is None or found.worst("phase_margin_deg")[0] < floor or not light(found):
            continue
        if best is None or found.optimum.cost < best[0]:
            best = (found.optimum.cost, pm_deg, x_min)
    if best is None:
        raise SizingError(f"phase_margin: no Eq. 7 margin up to {EQ7_LADDER[-1]:g} degrees with any x up to "
                          f"{X_MAX:g} keeps every grid point at {floor:g} degrees at both loads")
    return best[1], best[2]


def settle(context: Context, slew: float | None, report: Callable[[str], None] = lambda line: None) -> Attempt:
    """Move the method's GBW, V_GS1 limit and floor under x until the slowest crossover, the tail's
    headroom and the worst margin sit just on their floors."""
    spec = context.spec
    floor_ugf = spec.limits.ugf_hz * 1e-6
    floor_pm = spec.design.phase_margin_worst_deg
    floor_tail = spec.design.tail_vds_min_v
    start_vgs1 = spec.vdd_min / 2 - floor_tail
    targets = Targets(2 * math.pi * spec.design.gbw_hz, spec.design.phase_margin_deg, start_vgs1, slew)
    cold_slow = _is_cold_slow(spec)
    said: list[str] = []
    for _ in range(MAX_SETTLE):
        found = _try(context, targets)
        ugf, _ = found.worst("ugf_mhz")
        tail, _ = found.worst("tail_vds_v", where=cold_slow)
        margin = _margin(found)
        vgs1_bound = "vgs1_max" in found.optimum.binding
        report(f"size: settle GBW {targets.gbw / 2 / math.pi * 1e-6:.2f} MHz, V_GS1 <= {targets.vgs1_max:.3f} V, "
               f"Eq. 7 {targets.pm_deg:.2f} deg, x >= {targets.x_min:.3g}: crossover {ugf:.2f} MHz, margin {margin:.1f} deg, tail {tail:.3f} V, "
               f"{found.optimum.cost * 1e6:.1f} uA, binds {', '.join(found.optimum.binding)}")
        ugf_ok = floor_ugf <= ugf <= floor_ugf * CROSSOVER_BAND
        tail_ok = tail >= floor_tail and (tail <= floor_tail + TAIL_BAND or not vgs1_bound)
        margin_ok = margin >= floor_pm and (margin <= floor_pm + MARGIN_BAND or targets.settled)
        if ugf_ok and tail_ok and margin_ok:
            return found
        said = []
        if not ugf_ok:
            said.append(f"crossover {ugf:.2f} MHz against {floor_ugf:g} MHz")
            targets.gbw *= floor_ugf * (1 + (CROSSOVER_BAND - 1) / 2) / ugf
        if not tail_ok:
            said.append(f"tail V_DS {tail:.3f} V against {floor_tail:g} V")
            targets.vgs1_max = min(start_vgs1, targets.vgs1_max + tail - floor_tail - TAIL_BAND / 2)
        if ugf_ok and tail_ok:
            said.append(f"phase margin {margin:.1f} degrees against {floor_pm:g}")
            targets.pm_deg, targets.x_min = _margin_targets(context, targets, floor_pm)
            targets.settled = True
    raise SizingError(f"the search did not settle in {MAX_SETTLE} steps: {'; '.join(said)}")


def search(context: Context, report: Callable[[str], None] = print) -> tuple[Attempt, dict]:
    """The least-current sizing that meets every constraint, then as much slew as the supply row leaves."""
    spec = context.spec
    cap = supply_cap(spec) * 1e6
    least = settle(context, None, report)
    supply, where = least.worst("supply_current_ua", pick=max)
    report(f"size: least sizing draws {supply:.1f} uA at worst ({where.name}), the cap is {cap:.1f} uA")
    if supply > cap:
        raise SizingError(
            f"supply_current: the least sizing that meets the crossover, phase margin and headroom draws "
            f"{supply:.1f} uA at {where.name}, above {spec.limits.supply_current_a * 1e6:g} uA less "
            f"{spec.design.supply_reserve_pct:g}% ({cap:.1f} uA)"
        )

    # Slew as far as the supply row allows: bisect the nominal slew that the method is given
    wanted = spec.limits.slew_v_per_s
    nominal = next(p for p in least.predictions if p.point.process == NOMINAL_PROCESS and p.point.temp == spec.temperatures[1])
    slowest, _ = least.worst("supply_current_ua")
    high = wanted * nominal.figures["supply_current_ua"] / slowest * 1.05
    def fits(slew: float) -> Attempt | None:
        try:
            found = settle(context, slew)
        except SizingError:
            found = None
        verdict = found is not None and found.worst("supply_current_ua", pick=max)[0] <= cap
        report(f"size: {slew * 1e-6:.2f} V/us at the nominal point {'fits' if verdict else 'does not fit'} the supply row")
        return found if verdict else None

    best = fits(high)
    if best is None:
        best = least
        low, top = 0.0, high
        for _ in range(SLEW_STEPS):
            middle = (low + top) / 2
            found = fits(middle)
            if found is None:
                top = middle
            else:
                best, low = found, middle
    return best, {"searched_up_to_v_per_us": high * 1e-6}


# The written sizing

@dataclass(frozen=True)
class Constraint:
    name: str
    figure: str
    sense: str               # "min" or "max"
    limit: float
    value: float
    unit: str
    at: str
    band: float              # within this of the limit the constraint binds

    @property
    def slack(self) -> float:
        return self.value - self.limit if self.sense == "min" else self.limit - self.value

    @property
    def met(self) -> bool:
        return bool(not math.isnan(self.value) and self.slack >= 0)

    @property
    def binding(self) -> bool:
        return bool(self.met and self.slack <= self.band)


def constraints(spec: Spec, design: Design, predictions: list[Prediction]) -> list[Constraint]:
    found = Attempt(None, None, design, predictions)
    rows = []

    def worst(name, figure, sense, limit, unit, band, where=lambda point: True):
        value, point = found.worst(figure, pick=min if sense == "min" else max, where=where)
        rows.append(Constraint(name, figure, sense, limit, value, unit, point.name, band))

    floor_pm = spec.design.phase_margin_worst_deg
    ugf = spec.limits.ugf_hz * 1e-6
    worst("crossover", "ugf_mhz", "min", ugf, "MHz", ugf * (CROSSOVER_BAND - 1))
    worst("phase_margin", "phase_margin_deg", "min", floor_pm, "deg", MARGIN_BAND)
    worst("phase_margin_min_load", "phase_margin_deg_min_load", "min", floor_pm, "deg", MARGIN_BAND)
    worst("supply_current", "supply_current_ua", "max", supply_cap(spec) * 1e6, "uA", 0.01 * supply_cap(spec) * 1e6)
    worst("tail_vds", "tail_vds_v", "min", spec.design.tail_vds_min_v, "V", TAIL_BAND, _is_cold_slow(spec))
    worst("dc_gain", "dc_gain_db", "min", spec.limits.dc_gain_db + spec.design.dc_gain_margin_db, "dB", 1.0,
          _is_hot_fast(spec))
    for name, device, limit in (("area_input", "M1", spec.design.min_input_area_um2),
                                ("area_mirror", "M3", spec.design.min_mirror_area_um2)):
        sized = design.devices[device]
        rows.append(Constraint(name, f"{device} W*L", "min", limit, sized.w * sized.l, "um2", "every point", 0.01 * limit))
    worst("slew", "slew_v_per_us", "min", spec.limits.slew_v_per_s * 1e-6, "V/us", 0.0)
    return rows


def size_block(spec: Spec, tables: Path, lengths: tuple[float, float], report: Callable[[str], None] = print) -> dict:
    """Search, then write the devices once from the search's optimum, and predict the written design."""
    context = Context(spec, tables, lengths)
    found, searched = search(context, report)
    return finish(spec, context, found, searched, report)


def finish(spec: Spec, context: Context, found: Attempt, searched: dict, report: Callable[[str], None] = print) -> dict:
    """The written devices from a search's optimum, predicted at every point, with the constraints."""
    lengths = context.lengths
    design = devices_from_optimum(found.optimum, spec, context.nominal, lengths, found.targets.gbw)
    predictions = [predict(design, spec, context.at(point), point) for point in context.points]
    rows = constraints(spec, design, predictions)
    for row in rows:
        state = "binds" if row.binding else ("met" if row.met else "MISSED")
        report(f"size: {row.name:22s} {row.value:9.4g} {row.unit:4s} against {row.limit:g} ({row.sense}) at {row.at}: {state}")
    missed = [row for row in rows if not row.met and row.name != "slew"]
    if missed:
        report("size: warning: the written sizing misses " + ", ".join(row.name for row in missed)
               + "; its devices differ from the search's")
    return {"search": found, "searched": searched, "design": design, "predictions": predictions, "constraints": rows}


def size_from(spec: Spec, tables: Path, written: str | Path, report: Callable[[str], None] = print) -> dict:
    """The sizing again from the search targets of a written sizing.toml, without the search."""
    import tomllib

    written = Path(written)
    try:
        table = tomllib.loads(written.read_text())
        exact = table["search"]["exact"]
        targets = Targets(gbw=exact["gbw_rad_per_s"], pm_deg=exact["eq7_phase_margin_deg"],
                          vgs1_max=exact["vgs1_max_v"], slew=exact.get("slew_nominal_v_per_s"), x_min=exact["x_min"])
        searched = {"searched_up_to_v_per_us": exact["slew_searched_up_to_v_per_us"]}
        lengths = (table["devices"]["M1"]["l"], table["devices"]["M6"]["l"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SizingError(f"{written}: no search targets to size from ({type(error).__name__}: {error})") from None
    context = Context(spec, tables, lengths)
    found = _try(context, targets)
    report(f"size: the optimum at the targets of {written}: {found.optimum.cost * 1e6:.1f} uA")
    return finish(spec, context, found, searched, report)


def _size_text(value: float) -> str:
    """A size on the 0.005 um grid, exactly."""
    text = f"{value:.4f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def render(result: dict, spec: Spec, spec_path: str, tables: str) -> str:
    from ondel.size import _entries, _table, _toml_value

    found: Attempt = result["search"]
    design: Design = result["design"]
    optimum = found.optimum
    rows: list[Constraint] = result["constraints"]
    lines = [
        f"# Written by `ondel size {spec_path}` from the tables in {tables}; do not edit.",
        "# Predictions carry the resistor model card's temperature coefficients, which ngspice does not apply.",
        f'block = "{spec.block}"',
        f"binding = {_toml_value([row.name for row in rows if row.binding])}",
        f"missed = {_toml_value([row.name for row in rows if not row.met])}",
    ]
    _table(lines, "search", {
        "gbw_mhz": found.targets.gbw / 2 / math.pi * 1e-6,
        "eq7_phase_margin_deg": found.targets.pm_deg,
        "vgs1_max_v": found.targets.vgs1_max,
        "slew_nominal_v_per_us": (found.targets.slew or 0.0) * 1e-6,
        "slew_searched_up_to_v_per_us": result["searched"]["searched_up_to_v_per_us"],
    })
    # Every digit of the targets, so that ondel size --from finds the same optimum again
    exact = {"gbw_rad_per_s": found.targets.gbw, "eq7_phase_margin_deg": found.targets.pm_deg,
             "vgs1_max_v": found.targets.vgs1_max, "x_min": found.targets.x_min,
             "slew_searched_up_to_v_per_us": result["searched"]["searched_up_to_v_per_us"]}
    if found.targets.slew is not None:
        exact["slew_nominal_v_per_s"] = found.targets.slew
    lines.append("\n[search.exact]")
    lines += [f"{key} = {float(value)!r}" for key, value in exact.items()]
    _table(lines, "optimum", {
        "vgs1_v": optimum.vgs1, "vgs2_v": optimum.vgs2, "x": optimum.x,
        "i1_ua": optimum.i1 * 1e6, "i2_ua": optimum.i2 * 1e6, "cost_ua": optimum.cost * 1e6,
        "binding": list(optimum.binding),
    })
    _table(lines, "nominal", {name + "_ua": value * 1e6 for name, value in design.currents.items()})
    targets = design.targets
    _table(lines, "compensation", {
        "gm1_us": targets["gm1"] * 1e6,
        "gm2_us": targets["gm2"] * 1e6,
        "c2_pf": targets["c2"] * 1e12,
        "cc_eq6_pf": targets["cc_eq6"] * 1e12,
        "cc_pf": design.cc * 1e12,
        "rz_eq2_kohm": targets["rz_eq2"] * 1e-3,
        "rz_kohm": design.rz * 1e-3,
        "rb_kohm": design.rb * 1e-3,
    })
    for name, sized in design.devices.items():
        lines.append(f"\n[devices.{name}]")
        lines.append(f'kind = "{sized.kind}"')
        lines.append(f"w = {_size_text(sized.w)}")
        lines.append(f"l = {_size_text(sized.l)}")
        if sized.kind.endswith(("fet_01v8", "fet_01v8_lvt")):
            lines.append(f"nf = {sized.nf}")
        if sized.group:
            lines.append(f'group = "{sized.group}"')
        if sized.count != 1:
            lines.append(f"count = {sized.count}")
    for row in rows:
        lines.append("\n[[constraint]]")
        _entries(lines, "constraint", {
            "name": row.name, "figure": row.figure, "sense": row.sense, "limit": row.limit,
            "worst": row.value, "unit": row.unit, "at": row.at, "slack": row.slack,
            "binding": row.binding, "met": row.met,
        })
    for prediction in result["predictions"]:
        point = prediction.point
        lines.append("\n[[point]]")
        _entries(lines, "point", {
            "corner": point.corner, "temp_c": point.temp, "vdd_v": point.vdd,
            **prediction.figures,
            "blocked": prediction.blocked,
        })
    lines.append("\n" + topologies.END)
    return "\n".join(lines) + "\n"
