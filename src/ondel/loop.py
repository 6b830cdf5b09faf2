"""The sized buffer at one point of the grid: its operating point from the tables and its loop gain."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np

from ondel.operating import Bias, Tables, solve_beta_multiplier, source_follower_vgs
from ondel.spec import Spec
from ondel.written import PULL_UP, STARTUP, STARTUP_TABLE_LENGTH, Design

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


def loop_gain(frequencies: np.ndarray, ops: dict[str, Bias], cc: float, rz: float, cload: float, wiring: float,
              feedback: float = 1.0) -> np.ndarray:
    """The loop gain with out fed back to inn through an ideal divider of gain feedback, opened by Tian's
    probe at the divider's output as the loop bench opens it.

    The probe's voltage and current injections are solved on the nodal model and combined by the
    bench's own formula, so M1's gate loads out and any reverse transmission is counted.

    The divider is an ideal transformer: v(fb) = feedback*v(out), and out supplies feedback times
    the current that leaves fb. It loads out with M1's gate scaled by feedback squared, and at
    feedback = 1 it is a wire, so the unity-gain loop is exactly the one without it. fb is
    eliminated, which leaves the probe's rows scaled by feedback.
    """
    if not 0 < feedback <= 1:
        raise ValueError(f"feedback = {feedback!r} must be greater than 0 and at most 1")
    g, c = loop_matrices(ops, cc, rz, cload, wiring)
    out, inn = LOOP_NODES.index("out"), LOOP_NODES.index("inn")
    size = len(LOOP_NODES)
    s = 2j * np.pi * np.asarray(frequencies)

    # The probe's branch current is the last unknown: v(fb) - v(inn) = V, leaving fb and entering inn
    matrices = np.zeros((s.size, size + 1, size + 1), dtype=complex)
    matrices[:, :size, :size] = g[None] + s[:, None, None] * c[None]
    matrices[:, out, size] = feedback
    matrices[:, inn, size] = -1
    matrices[:, size, out] = feedback
    matrices[:, size, inn] = -1
    drives = np.zeros((size + 1, 2))
    drives[size, 0] = 1          # voltage injection
    drives[out, 1] = feedback    # current injection into fb, as out sees it through the divider
    solved = np.linalg.solve(matrices, np.broadcast_to(drives, (s.size, size + 1, 2)))
    v1, i1 = feedback * solved[:, out, 0], solved[:, size, 0]
    v2, i2 = feedback * solved[:, out, 1], solved[:, size, 1]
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
    card: bool = True        # the resistor model card's temperature coefficients, or ngspice's flat resistor

    @property
    def where(self) -> str:
        return f"{self.point.name} ({'card' if self.card else 'flat'})"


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
                                        diode_vds=core, ratioed_vds=vdd - diode_p - current * rb,
                                        diode_nf=devices["MB1"].nf, ratioed_nf=devices["MB2"].nf)
        diode_p = kinds["MB4"].vgs_at(current / devices["MB4"].w, diode_p, devices["MB4"].nf)
        core = kinds["MB1"].vgs_at(current * ratio / devices["MB1"].w, core, devices["MB1"].nf)
        ratio = (kinds["MB3"].current_at(diode_p, devices["MB3"].w, vdd - core, devices["MB3"].nf)
                 / kinds["MB4"].current_at(diode_p, devices["MB4"].w, diode_p, devices["MB4"].nf))

    # The copy into the sink group's diode sets every sink
    nbias = kinds["MB6"].vgs_at(current / devices["MB6"].w, 0.9, devices["MB6"].nf)
    for _ in range(3):
        i_bias = kinds["MB5"].current_at(diode_p, devices["MB5"].w, vdd - nbias, devices["MB5"].nf)
        nbias = kinds["MB6"].vgs_at(i_bias / devices["MB6"].w, nbias, devices["MB6"].nf)
    diode = kinds["MB6"].current_at(nbias, devices["MB6"].w, nbias, devices["MB6"].nf)

    # Input pair with its body effect, and the tail under it, iterated for the tail's V_DS
    tail_vds = 0.25
    for _ in range(4):
        i_tail = kinds["M5"].current_at(nbias, devices["M5"].w, tail_vds, devices["M5"].nf) * i_bias / diode
        i_1 = i_tail / 2
        vgs1 = source_follower_vgs(kinds["M1"], i_1 / devices["M1"].w, 0.25, common, nf=devices["M1"].nf)
        tail_vds = max(common - vgs1, 1e-3)
    i_2 = kinds["M7"].current_at(nbias, devices["M7"].w, vdd - common, devices["M7"].nf) * i_bias / diode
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
    if card and is_cold_slow(spec)(point):
        tail_vds = min(tail_vds, operating_point(design, spec, tables, point, False)[1]["tail_vds"])
    figures = {
        "supply_current_ua": levels["supply"] * 1e6,
        "bias_ua": levels["bias"] * 1e6,
        "tail_ua": levels["tail"] * 1e6,
        "second_ua": levels["second"] * 1e6,
        "tail_vds_v": tail_vds,
        "rz_gm2": levels["rz"] * ops["M6"].gm,
    }
    for label, cload in (("", spec.cload), ("_min_load", spec.cload_min), ("_light_load", spec.stretch.cload_light)):
        gain = loop_gain(FREQUENCIES, ops, levels["cc"], levels["rz"], cload, wiring, spec.feedback)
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
    return Prediction(point, figures, blocked, card)


def is_cold_slow(spec: Spec) -> Callable[[Point], bool]:
    return lambda point: point.process == "ss" and point.temp == spec.temperatures[0] and point.vdd == spec.vdd_min


def is_hot_fast(spec: Spec) -> Callable[[Point], bool]:
    return lambda point: point.process == "ff" and point.temp == spec.temperatures[2]


