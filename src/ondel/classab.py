"""The rail-to-rail class-AB buffer sized by the minimum-power method, with the output pair's Gamma as Gamma_2.

The method picks the input pairs' and the output pair's operating points and the currents I_1 and I_2 as it
does for the Miller buffer. Every other current is a whole number of fingers of the beta multiplier's, and
the output pair's quiescent current is set by two translinear loops whose reference is half beta multiplier
and half a V_GS/R branch, so that it drifts less over temperature than the beta multiplier alone.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

import numpy as np
from scipy.optimize import brentq

from ondel import characterise, loop, method, spec as specs, written
from ondel.characterise import CharacteriseError
from ondel.loop import FREQUENCIES, loop_figures
from ondel.operating import Tables, solve_beta_multiplier, thermal_voltage
from ondel.topologies.classab import PARTS

TOPOLOGY = "classab"
STAGE_VDS = 0.5             # V, the pairs and the output pair, between the tables' rows
OUTPUT_VDS = 0.9
BRANCH_SHARE = 0.3          # the folded sources carry I_T and this much again
BETA_K = 8
BETA_FINGER = (5.0, 2.0)    # um wide and long, MB1, and every beta-group finger
CORE_FINGER = (5.0, 4.0)    # MB3, MB4 and every pbias mirror
VREF_FINGER = (5.0, 4.0)    # MV3, MV4, MQT2
WIRING = 40e-15             # F on the gates of the output pair
HOLD_TRIES = 3
HOLD_STEP = 1.02            # above the slowest point's shortfall, so the model's last digits do not decide
INPUT_GAMMA = 16.0          # 1/V at most on the input pairs, where the pfet can still match the nfet
OUTPUT_GAMMA = 7.0         # 1/V at most on each output device, so its V_GS leaves room for two devices above its gate
CONTROL_GAMMA = 12.0        # 1/V, class-AB control
CASCODE_GAMMA = 6.0         # 1/V, the folded cascodes, small so their gates add little to the summing nodes

SCHEMA = {
    "load": {"cload_pf": "positive", "feedback": "feedback", "swing_load_kohm": "positive"},
    "supply": {"vdd_min": "positive", "vdd_nominal": "positive", "vdd_max": "positive"},
    "temperature": {"min_c": "temperature", "nominal_c": "temperature", "max_c": "temperature"},
    "process": {"corners": "corners", "signoff": "signoff_corners"},
    "budget": {"crossover_mhz": "positive", "phase_margin_deg": "phase", "supply_current_ua": "positive"},
    "design": {
        "gbw_mhz": "positive",
        "phase_margin_deg": "phase",
        "input_nfet": "transistor",
        "input_pfet": "transistor",
        "output_nfet": "transistor",
        "output_pfet": "transistor",
        "input_length_um": "length",
        "output_length_um": "length",
        "min_width_um": "positive",
        "min_input_area_um2": "positive",
        "min_cc_pf": "positive",
        "min_quiescent_ua": "positive",
        "finger_max_um": "positive",
        "resistor_width_um": "resistor_width",
    },
}


class ClassabError(RuntimeError):
    """A class-AB specification or sizing that cannot be made."""


# Specification

@dataclass(frozen=True)
class Budget:
    crossover_hz: float
    phase_margin_deg: float
    supply_current_a: float


@dataclass(frozen=True)
class AbSpec:
    block: str
    cload: float
    feedback: float
    swing_load: float
    vdd_min: float
    vdd_nominal: float
    vdd_max: float
    temperatures: tuple[float, float, float]
    corners: tuple[str, ...]
    signoff_corners: dict[str, tuple[str, str]]
    budget: Budget
    gbw_hz: float
    phase_margin_deg: float
    devices: dict[str, str]
    input_length: float
    output_length: float
    min_width: float
    min_input_area: float
    min_cc: float
    min_quiescent: float
    finger_max: float
    resistor_width: float


def load_spec(path: str | Path) -> AbSpec:
    path = Path(path)
    document = specs._read(path)
    expected = ("block", "topology", *SCHEMA)
    for key in expected:
        if key not in document:
            hint = f" (known topologies: {specs.known()})" if key == "topology" else ""
            raise specs.SpecError(f"{path}: {key} is missing{hint}")
    for key in document:
        if key not in expected:
            raise specs.SpecError(f"{path}: {key} is not a known table or key (expected {', '.join(expected)})")
    if document["topology"] != TOPOLOGY:
        raise specs.SpecError(f"{path}: topology = {document['topology']!r}, but this sizer sizes the {TOPOLOGY} topology")
    block = document["block"]
    if not isinstance(block, str) or not specs.NAME_PATTERN.match(block):
        raise specs.SpecError(f"{path}: block = {block!r} is not a SPICE identifier")

    values: dict[str, object] = {}
    for table, keys in SCHEMA.items():
        given = document[table]
        if not isinstance(given, dict):
            raise specs.SpecError(f"{path}: {table} = {given!r} is not a table")
        for key in given:
            if key not in keys:
                raise specs.SpecError(f"{path}: {table}.{key} is not a known key (expected {', '.join(keys)})")
        for key, kind in keys.items():
            if key not in given:
                raise specs.SpecError(f"{path}: key {table}.{key} is missing")
            values[f"{table}.{key}"] = specs._value(path, f"{table}.{key}", given[key], kind)

    for low, high in (("supply.vdd_min", "supply.vdd_nominal"), ("supply.vdd_nominal", "supply.vdd_max"),
                      ("temperature.min_c", "temperature.nominal_c"), ("temperature.nominal_c", "temperature.max_c")):
        if values[low] > values[high]:
            raise specs.SpecError(f"{path}: {low} = {values[low]:g} must be at most {high} = {values[high]:g}")
    if values["design.gbw_mhz"] < values["budget.crossover_mhz"]:
        raise specs.SpecError(f"{path}: design.gbw_mhz = {values['design.gbw_mhz']:g} must be at least "
                              f"budget.crossover_mhz = {values['budget.crossover_mhz']:g}")

    return AbSpec(
        block=block,
        cload=values["load.cload_pf"] / 1e12,
        feedback=values["load.feedback"],
        swing_load=values["load.swing_load_kohm"] * 1e3,
        vdd_min=values["supply.vdd_min"],
        vdd_nominal=values["supply.vdd_nominal"],
        vdd_max=values["supply.vdd_max"],
        temperatures=(values["temperature.min_c"], values["temperature.nominal_c"], values["temperature.max_c"]),
        corners=values["process.corners"],
        signoff_corners=values["process.signoff"],
        budget=Budget(values["budget.crossover_mhz"] * 1e6, values["budget.phase_margin_deg"],
                      values["budget.supply_current_ua"] / 1e6),
        gbw_hz=values["design.gbw_mhz"] * 1e6,
        phase_margin_deg=values["design.phase_margin_deg"],
        devices={key: values[f"design.{key}"] for key in ("input_nfet", "input_pfet", "output_nfet", "output_pfet")},
        input_length=values["design.input_length_um"],
        output_length=values["design.output_length_um"],
        min_width=values["design.min_width_um"],
        min_input_area=values["design.min_input_area_um2"],
        min_cc=values["design.min_cc_pf"] / 1e12,
        min_quiescent=values["design.min_quiescent_ua"] / 1e6,
        finger_max=values["design.finger_max_um"],
        resistor_width=values["design.resistor_width_um"],
    )


# The method's curves

def matched_vgs(curve: method.Curve, gamma: float) -> float:
    """The V_GS at which a device gives the asked g_m/I_D, on the falling side of its Gamma."""
    grid = np.linspace(curve.vgs_min, curve.vgs_max, 400)
    values = np.array([curve.gamma(float(v)) for v in grid]) - gamma
    crossings = np.flatnonzero((values[:-1] >= 0) & (values[1:] < 0))
    if crossings.size == 0:
        raise ClassabError(f"{curve.name} reaches no g_m/I_D of {gamma:.4g} per volt")
    index = int(crossings[-1])
    return float(brentq(lambda v: curve.gamma(v) - gamma, grid[index], grid[index + 1], xtol=1e-7))


def pair_of(nfet: method.Curve, pfet: method.Curve, name: str) -> method.Curve:
    """Two devices, one of each type, carrying the same current at the same g_m/I_D, as one device.

    Gamma doubles, omega_T is 2/(1/omega_Tn + 1/omega_Tp), and the range is where the pfet can follow.
    """
    top = max(pfet.gamma(float(v)) for v in np.linspace(pfet.vgs_min, pfet.vgs_max, 400))
    grid = np.linspace(nfet.vgs_min, nfet.vgs_max, 400)
    usable = [float(v) for v in grid if nfet.gamma(float(v)) < 0.98 * top]
    if len(usable) < 4:
        raise ClassabError(f"{name}: the pfet reaches no g_m/I_D of the nfet")
    low = usable[0]

    def partner(v: float) -> float:
        return matched_vgs(pfet, nfet.gamma(v))

    return method.Curve(
        name=name,
        vgs_min=low,
        vgs_max=nfet.vgs_max,
        gamma=lambda v: 2 * nfet.gamma(v),
        omega_t=lambda v: 2 / (1 / nfet.omega_t(v) + 1 / pfet.omega_t(partner(v))),
        xi=nfet.xi,
        current_density=nfet.current_density,
        length=nfet.length,
    )


def curves(spec: AbSpec, tables: Path, process: str = "tt", temp: float = 27.0) -> dict[str, method.Curve]:
    load = lambda kind, length, vds: characterise.load_mos(tables, spec.devices[kind], length, process, temp).curve(vds)
    found = {
        "input_n": load("input_nfet", spec.input_length, STAGE_VDS),
        "input_p": load("input_pfet", spec.input_length, STAGE_VDS),
        "output_n": load("output_nfet", spec.output_length, OUTPUT_VDS),
        "output_p": load("output_pfet", spec.output_length, OUTPUT_VDS),
    }
    found["output"] = pair_of(found["output_n"], found["output_p"], "output pair")
    return found


def target(spec: AbSpec) -> method.Target:
    return method.Target(gbw=2 * math.pi * spec.gbw_hz, cl=spec.cload, pm_deg=spec.phase_margin_deg, f=spec.feedback)


def bracket(spec: AbSpec, found: dict[str, method.Curve]) -> float:
    """Eq. 11's bracket at its most favourable, 1 - t*GBW/omega_T2 at the output pair's best omega_T."""
    output = found["output"]
    best = max(output.omega_t(float(v)) for v in np.linspace(output.vgs_min, output.vgs_max, 200))
    return 1 - target(spec).t * 2 * math.pi * spec.gbw_hz / best


# Devices

def _transistor(kind: str, width: float, length: float, finger: float | None = None, finger_max: float = 5.0) -> dict:
    if finger is not None:
        nf = max(1, round(width / finger))
        return {"kind": kind, "w": round(finger * nf, 6), "l": length, "nf": nf}
    total, nf = written._fingers(max(width, 0.42), finger_max, even=False)
    return {"kind": kind, "w": total, "l": length, "nf": nf}


def _fingers_of(count: int, finger: tuple[float, float], kind: str) -> dict:
    return {"kind": kind, "w": round(finger[0] * count, 6), "l": finger[1], "nf": count}


@dataclass
class Sizing:
    devices: dict[str, dict]
    optimum: method.Optimum
    currents: dict[str, float]
    notes: dict[str, float] = field(default_factory=dict)


def _beta_resistor(spec: AbSpec, at: Tables, current: float) -> float:
    """RB's length for the beta multiplier to carry current in MB4, at the nominal point."""
    diode = at.device("nfet_01v8", BETA_FINGER[1])

    def mismatch(ohms: float) -> float:
        return solve_beta_multiplier(diode, diode, BETA_FINGER[0], BETA_K, ohms) - current

    grid = np.geomspace(2e3, 5e7, 60)
    values = []
    for ohms in grid:
        try:
            values.append((float(ohms), mismatch(float(ohms))))
        except CharacteriseError:
            continue
    pairs = [(low, high) for (low, one), (high, two) in zip(values, values[1:]) if one > 0 >= two]
    if not pairs:
        raise ClassabError(f"no RB gives the beta multiplier {current * 1e6:.3g} uA")
    ohms = brentq(mismatch, *pairs[0], xtol=1.0)
    return written._resistor_length(at, spec.resistor_width, ohms)


def _vgs_resistor(spec: AbSpec, at: Tables, current: float) -> float:
    """RV's length for the V_GS/R branch to carry current in MV1."""
    device = at.device("nfet_01v8", BETA_FINGER[1])
    vgs = device.vgs_at(current / BETA_FINGER[0], 0.6)
    return written._resistor_length(at, spec.resistor_width, vgs / current)


def _translinear(at: Tables, kind: str, length: float, reference: float, stacked: dict, output: dict,
                 control: dict, control_current: float) -> float:
    """The output device's current where its V_GS and the control device's equal the two diodes'."""
    big = at.device(kind, length)
    small = at.device(kind, 1.0)
    diodes = (big.vgs_at(reference / stacked["w"], 0.6, stacked["nf"])
              + small.vgs_at(reference / control["w"], 0.6, control["nf"]))
    held = small.vgs_at(control_current / control["w"], 0.3, control["nf"])
    return big.current_at(diodes - held, output["w"], OUTPUT_VDS, output["nf"])


def size(spec: AbSpec, tables: Path, report: Callable[[str], None] = print) -> Sizing:
    found = curves(spec, tables)
    value = bracket(spec, found)
    said = f"Eq. 11's bracket is at best {value:.4g} at GBW = {spec.gbw_hz * 1e-6:.4g} MHz on the output pair"
    if not value > 0:
        raise ClassabError(f"budget: {said}, so the crossover and margin of the budget cannot hold")
    report(f"size: {said}")

    # The method: the first stage draws the tail and both folded sources, 2*(1 + 2*(1 + share)) I_1
    weights = (2 * (1 + 2 * (1 + BRANCH_SHARE)), 1.0)
    # The input pairs sit at the g_m/I_D that both types reach, not where the method alone would put them
    input_vgs = matched_vgs(found["input_n"], INPUT_GAMMA)
    held = replace(found["input_n"], vgs_min=input_vgs - 0.01, vgs_max=input_vgs + 0.01)
    limits = method.Limits(min_width=spec.min_width, min_area_input=spec.min_input_area)
    output = replace(found["output"], vgs_min=matched_vgs(found["output_n"], OUTPUT_GAMMA))
    try:
        optimum = method.minimise(held, output, target(spec), objective="exact", weights=weights, limits=limits)
    except method.Infeasible as error:
        raise ClassabError(f"the method finds no sizing: {error}") from None
    report(f"size: the method's optimum: I_1 {optimum.i1 * 1e6:.2f} uA, I_2 {optimum.i2 * 1e6:.2f} uA, "
           f"C_C {optimum.cc * 1e12:.3f} pF")

    # The method counts C_1 as the output pair's gates alone, where the folded cascode, the class-AB control
    # and RZ's ends add about 0.2 pF, so C_C has a floor and both currents scale with it at the same GBW
    if optimum.cc < spec.min_cc:
        scale = spec.min_cc / optimum.cc
        optimum = replace(optimum, i1=optimum.i1 * scale, i2=optimum.i2 * scale, i_tot=optimum.i_tot * scale,
                          cost=optimum.cost * scale, gm1=optimum.gm1 * scale, gm2=optimum.gm2 * scale,
                          c1=optimum.c1 * scale, cc=spec.min_cc, rz=optimum.rz / scale,
                          w1=None if optimum.w1 is None else optimum.w1 * scale,
                          w2=None if optimum.w2 is None else optimum.w2 * scale,
                          binding=(*optimum.binding, "min_cc"))

    # The output pair's floor: Eq. 2's zero cancels p2 only at 5 pF, so p2 itself stays near the crossover
    if optimum.i2 < spec.min_quiescent:
        gm2 = optimum.gm2 * spec.min_quiescent / optimum.i2
        optimum = replace(optimum, i2=spec.min_quiescent, i_tot=optimum.i1 + spec.min_quiescent, gm2=gm2,
                          rz=(optimum.cc + spec.cload) / (gm2 * optimum.cc), binding=(*optimum.binding, "min_quiescent"))
    report(f"size: I_1 {optimum.i1 * 1e6:.2f} uA at V_GS1 {optimum.vgs1:.3f} V, I_2 {optimum.i2 * 1e6:.2f} uA at "
           f"V_GS2 {optimum.vgs2:.3f} V, C_C {optimum.cc * 1e12:.3f} pF, R_Z {optimum.rz * 1e-3:.2f} kOhm")

    at = Tables(tables, "tt", "typical", spec.temperatures[1])
    devices: dict[str, dict] = {}

    # Bias: the tail is five core fingers, so the beta multiplier carries a fifth of it
    tail = 2 * optimum.i1
    bias = tail / 5
    devices["MB1"] = _fingers_of(1, BETA_FINGER, "nfet_01v8")
    devices["MB2"] = _fingers_of(BETA_K, BETA_FINGER, "nfet_01v8")
    devices["RB"] = {"kind": "res_xhigh_po", "w": spec.resistor_width, "l": _beta_resistor(spec, at, bias)}
    devices["MB3"] = _fingers_of(1, CORE_FINGER, "pfet_01v8")
    devices["MB4"] = _fingers_of(1, CORE_FINGER, "pfet_01v8")
    devices["MS1"] = {"kind": "pfet_01v8", "w": 0.42, "l": 12.0, "nf": 1}
    devices["MS2"] = dict(devices["MS1"])
    devices["MS3"] = dict(devices["MS1"])
    devices["MS4"] = {"kind": "nfet_01v8", "w": 10.0, "l": 1.0, "nf": 1}
    devices["MS5"] = {"kind": "nfet_01v8", "w": 1.0, "l": 1.0, "nf": 1}

    # V_GS/R branch at the beta multiplier's current
    devices["MV1"] = _fingers_of(1, BETA_FINGER, "nfet_01v8")
    devices["MV2"] = _fingers_of(1, BETA_FINGER, "nfet_01v8")
    devices["RV"] = {"kind": "res_xhigh_po", "w": spec.resistor_width, "l": _vgs_resistor(spec, at, bias)}
    devices["MV3"] = _fingers_of(1, VREF_FINGER, "pfet_01v8_lvt")
    devices["MV4"] = _fingers_of(1, VREF_FINGER, "pfet_01v8_lvt")
    devices["MVS"] = {"kind": "pfet_01v8", "w": 0.42, "l": 20.0, "nf": 1}

    # Pairs at the same g_m/I_D, each device carrying I_1 when its pair takes the whole tail
    vgs_p = matched_vgs(found["input_p"], found["input_n"].gamma(optimum.vgs1))
    width_n = optimum.i1 / found["input_n"].current_density(optimum.vgs1)
    width_p = optimum.i1 / found["input_p"].current_density(vgs_p)
    input_n = _transistor(spec.devices["input_nfet"], width_n, spec.input_length, finger_max=spec.finger_max)
    input_p = _transistor(spec.devices["input_pfet"], width_p, spec.input_length, finger_max=spec.finger_max)
    devices["MTP"] = _fingers_of(5, CORE_FINGER, "pfet_01v8")
    devices["MP1"], devices["MP2"], devices["MSW"] = dict(input_p), dict(input_p), dict(input_p)
    devices["MW1"] = {"kind": spec.devices["input_nfet"], "w": 4.0, "l": 2.0, "nf": 1}
    devices["MW2"] = dict(devices["MW1"])
    devices["MN1"], devices["MN2"] = dict(input_n), dict(input_n)

    # Folded sources and the sink mirror, then the cascodes at moderate inversion
    folded = round(5 * (1 + BRANCH_SHARE))
    devices["MP3"] = _fingers_of(folded, CORE_FINGER, "pfet_01v8")
    devices["MP4"] = dict(devices["MP3"])
    top = bias * folded
    branch = top - tail / 2
    sink_density = at.device("nfet_01v8", 4.0).table.curve(0.25).current_density
    sink = _transistor("nfet_01v8", top / sink_density(0.7), 4.0, finger_max=spec.finger_max)
    devices["MN3"], devices["MN4"] = dict(sink), dict(sink)
    cascode_p = _transistor("pfet_01v8_lvt", branch / found["input_p"].current_density(matched_vgs(found["input_p"], CASCODE_GAMMA)),
                            1.0, finger_max=spec.finger_max)
    cascode_n = _transistor("nfet_01v8_lvt", top / found["input_n"].current_density(matched_vgs(found["input_n"], CASCODE_GAMMA)),
                            1.0, finger_max=spec.finger_max)
    devices["MP5"], devices["MP6"] = dict(cascode_p), dict(cascode_p)
    devices["MN5"], devices["MN6"] = dict(cascode_n), dict(cascode_n)

    # Class-AB control at half the branch each, and the output pair at I_2
    control = branch / 2
    devices["MFP"] = _transistor("pfet_01v8_lvt", control / found["input_p"].current_density(matched_vgs(found["input_p"], CONTROL_GAMMA)),
                                 1.0, finger_max=spec.finger_max)
    devices["MFN"] = _transistor("nfet_01v8_lvt", control / found["input_n"].current_density(matched_vgs(found["input_n"], CONTROL_GAMMA)),
                                 1.0, finger_max=spec.finger_max)
    devices["MABP"], devices["MQP2"] = dict(devices["MFP"]), dict(devices["MFP"])
    devices["MABN"], devices["MQN2"] = dict(devices["MFN"]), dict(devices["MFN"])
    vgs_op = matched_vgs(found["output_p"], found["output_n"].gamma(optimum.vgs2))
    width_on = optimum.i2 / found["output_n"].current_density(optimum.vgs2)
    width_op = optimum.i2 / found["output_p"].current_density(vgs_op)

    # Translinear references: one beta finger and one V_GS/R copy into each stack, 2 I_B in all
    reference = 2 * bias
    devices["MQS1"] = _fingers_of(1, BETA_FINGER, "nfet_01v8")
    devices["MQS2"] = _fingers_of(1, BETA_FINGER, "nfet_01v8")
    devices["MQT1"] = _fingers_of(1, CORE_FINGER, "pfet_01v8")
    devices["MQT2"] = _fingers_of(1, VREF_FINGER, "pfet_01v8_lvt")
    quiescent = {}
    for side, kind, width, name, stack in (("p", spec.devices["output_pfet"], width_op, "MOP", "MQP1"),
                                           ("n", spec.devices["output_nfet"], width_on, "MON", "MQN1")):
        # The stack's diode is one finger of the output device; the output gets as many fingers as I_2 needs
        finger_count = max(1, math.ceil(width / spec.finger_max))
        finger = written._grid_up(width / finger_count)
        devices[stack] = {"kind": kind, "w": finger, "l": spec.output_length, "nf": 1}
        control_device = devices["MABP"] if side == "p" else devices["MABN"]
        best = None
        for count in range(1, 4 * finger_count + 40):
            output = {"kind": kind, "w": round(finger * count, 6), "l": spec.output_length, "nf": count}
            current = _translinear(at, kind, spec.output_length, reference, devices[stack], output, control_device, control)
            if best is None or abs(math.log(current / optimum.i2)) < abs(math.log(best[1] / optimum.i2)):
                best = (output, current)
        devices[name] = best[0]
        quiescent[name] = best[1]

    # Cascode biases and the switch's reference at 0.45 of the supply
    devices["MCP"] = {"kind": "pfet_01v8_lvt", "w": 1.0, "l": 4.0, "nf": 1}
    devices["MCS"] = _fingers_of(1, BETA_FINGER, "nfet_01v8")
    devices["MCN"] = {"kind": "nfet_01v8", "w": 0.42, "l": 4.0, "nf": 1}
    devices["MCT"] = _fingers_of(1, CORE_FINGER, "pfet_01v8")
    devices["RS1"] = {"kind": "res_xhigh_po", "w": 0.35, "l": 60.0}
    devices["RS2"] = {"kind": "res_xhigh_po", "w": 0.35, "l": 50.0}

    # Compensation split over the two gates: each side carries half of C_C and, by Eq. 2, twice R_Z
    per_area = at.capacitance(10.0, 10.0) / 100.0
    side, count = written._mim(optimum.cc / 2, per_area, 0.0)
    if count != 1:
        raise ClassabError(f"C_C of {optimum.cc * 1e12:.3g} pF needs {count} MiM instances on each side")
    devices["CC1"] = {"kind": "cap_mim_m3_1", "w": side, "l": side}
    devices["CC2"] = dict(devices["CC1"])
    length = written._resistor_length(at, spec.resistor_width, 2 * optimum.rz)
    devices["RZ1"] = {"kind": "res_xhigh_po", "w": spec.resistor_width, "l": length}
    devices["RZ2"] = dict(devices["RZ1"])

    for name, part in PARTS.items():
        if name not in devices:
            raise ClassabError(f"the sizer sets no size for {name}")
        devices[name]["group"] = part.group
    currents = {"bias": bias, "tail": tail, "top": top, "branch": branch, "reference": reference,
                "quiescent": (quiescent["MOP"] + quiescent["MON"]) / 2, "quiescent_target": optimum.i2}
    return Sizing({name: devices[name] for name in PARTS}, optimum, currents, {"vgs_p": vgs_p, "vgs_op": vgs_op})


# Prediction at a corner point

def points(spec: AbSpec) -> list[loop.Point]:
    """The seven sign-off corners at their own temperature and supply, as the class-AB rows are judged."""
    own = {"tt": (27.0, 1.8), "ss_hh": (125.0, 1.62), "ff_ll": (-40.0, 1.98), "ss_ll": (-40.0, 1.62),
           "ff_hh": (125.0, 1.62), "sf": (27.0, 1.8), "fs": (27.0, 1.8)}
    missing = [name for name in spec.signoff_corners if name not in own]
    if missing:
        raise ClassabError(f"no temperature and supply for the sign-off corner {missing[0]}")
    return [loop.Point(name, *spec.signoff_corners[name], *own[name]) for name in spec.signoff_corners]


def _bias_of(at: Tables, device: dict, current: float, vds: float):
    return at.device(device["kind"], device["l"]).at_current(current, device["w"], device["nf"], vds)


def _resistance(at: Tables, device: dict) -> float:
    return at.resistance(device["w"], device["l"], card=False)


def loop_of(frequencies: np.ndarray, gm1: float, g1: float, c1: float, rz: float, cc: float, gm2: float, g2: float,
            cload: float) -> np.ndarray:
    """The loop gain of the summing node, RZ, C_C and the output, solved node by node at each frequency."""
    gains = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        matrix = np.array([
            [g1 + s * c1 + 1 / rz, -1 / rz, 0],
            [-1 / rz, 1 / rz + s * cc, -s * cc],
            [gm2, -s * cc, g2 + s * (cload + cc)],
        ])
        solved = np.linalg.solve(matrix, np.array([gm1, 0, 0]))
        gains.append(-solved[2])
    return np.array(gains)


def predict(spec: AbSpec, devices: dict[str, dict], tables: Path, point: loop.Point) -> dict[str, float]:
    """Crossover, margin, DC gain, quiescent and supply current at one point, with the kit's flat resistor."""
    at = Tables(tables, point.process, point.passives, point.temp)
    diode = at.device("nfet_01v8", BETA_FINGER[1])
    bias = solve_beta_multiplier(diode, diode, BETA_FINGER[0], BETA_K, _resistance(at, devices["RB"]))
    rv = _resistance(at, devices["RV"])
    reference_vgs = brentq(lambda current: diode.vgs_at(current / BETA_FINGER[0], 0.6) - current * rv, 1e-9, 1e-4)
    tail = devices["MTP"]["nf"] * bias
    top = devices["MP3"]["nf"] * bias
    branch = top - tail / 2
    reference = bias + reference_vgs
    quiescent = []
    for output, stack, control in (("MOP", "MQP1", "MABP"), ("MON", "MQN1", "MABN")):
        kind, length = devices[output]["kind"], devices[output]["l"]
        quiescent.append(_translinear(at, kind, length, reference, devices[stack], devices[output], devices[control],
                                      branch / 2))
    iq = sum(quiescent) / 2

    pair = _bias_of(at, devices["MN1"], tail / 2, STAGE_VDS)
    op, on = _bias_of(at, devices["MOP"], iq, OUTPUT_VDS), _bias_of(at, devices["MON"], iq, OUTPUT_VDS)
    source_p, cascode_p = _bias_of(at, devices["MP4"], top, 0.3), _bias_of(at, devices["MP6"], branch, 0.4)
    sink_n, cascode_n = _bias_of(at, devices["MN4"], top, 0.3), _bias_of(at, devices["MN6"], branch, 0.4)
    g1 = (source_p.gds * cascode_p.gds / cascode_p.gm + sink_n.gds * cascode_n.gds / cascode_n.gm)
    c1 = op.cgg + on.cgg + cascode_p.drain_load + cascode_n.drain_load + WIRING
    cc = at.capacitance(devices["CC1"]["w"], devices["CC1"]["l"]) + at.capacitance(devices["CC2"]["w"], devices["CC2"]["l"])
    rz = _resistance(at, devices["RZ1"]) / 2
    gain = loop_of(FREQUENCIES, pair.gm, g1, c1, rz, cc, op.gm + on.gm, op.gds + on.gds, spec.cload)
    figures = loop_figures(FREQUENCIES, gain)

    divider = point.vdd / (_resistance(at, devices["RS1"]) + _resistance(at, devices["RS2"]))
    supply = 4 * bias + 2 * reference_vgs + 2 * reference + tail + 2 * top + iq + divider
    return {
        "dc_gain_db": figures["dc_gain_db"],
        "ugf_mhz": figures["ugf_hz"] / 1e6,
        "phase_margin_deg": figures["phase_margin_deg"],
        "supply_current_ua": supply * 1e6,
        "quiescent_ua": iq * 1e6,
        "tail_ua": tail * 1e6,
        "bias_ua": bias * 1e6,
        "reference_ua": reference * 1e6,
    }


# The sizing file

def render(sizing: Sizing, spec: AbSpec, predictions: dict[str, dict[str, float]], spec_path: str, tables: str) -> str:
    from ondel.size import _table, _toml_value
    from ondel.topologies import END

    optimum = sizing.optimum
    lines = [
        f"# Written by `ondel size {spec_path}` from the tables in {tables}; do not edit.",
        "# Predictions use the kit's flat resistor, as ngspice runs it.",
        f'block = "{spec.block}"',
        f'topology = "{TOPOLOGY}"',
        f"binding = {_toml_value(list(optimum.binding))}",
    ]
    _table(lines, "method", {
        "gbw_mhz": spec.gbw_hz * 1e-6, "eq7_phase_margin_deg": spec.phase_margin_deg,
        "i1_ua": optimum.i1 * 1e6, "i2_ua": optimum.i2 * 1e6, "vgs1_v": optimum.vgs1, "vgs2_v": optimum.vgs2,
        "gamma1": optimum.gamma1, "gamma2": optimum.gamma2, "gm1_us": optimum.gm1 * 1e6, "gm2_us": optimum.gm2 * 1e6,
        "cc_pf": optimum.cc * 1e12, "rz_kohm": optimum.rz * 1e-3,
    })
    _table(lines, "currents", {f"{name}_ua": value * 1e6 for name, value in sizing.currents.items()})
    _table(lines, "budget", {"crossover_mhz": spec.budget.crossover_hz * 1e-6,
                             "phase_margin_deg": spec.budget.phase_margin_deg,
                             "supply_current_ua": spec.budget.supply_current_a * 1e6})
    for corner, figures in predictions.items():
        _table(lines, f"predicted.{corner}", figures)
    for name, device in sizing.devices.items():
        lines.append(f"\n[devices.{name}]")
        lines.append(f'kind = "{device["kind"]}"')
        lines.append(f"w = {written._size_text(device['w'])}")
        lines.append(f"l = {written._size_text(device['l'])}")
        if "nf" in device:
            lines.append(f"nf = {device['nf']}")
        if device.get("group"):
            lines.append(f'group = "{device["group"]}"')
    return "\n".join([*lines, "", END]) + "\n"


def worst_point(predictions: dict[str, dict[str, float]], figure: str, pick: Callable = min) -> tuple[str, float]:
    """The least or greatest of one figure over the points, with its point; ties keep the first."""
    if not predictions:
        raise ClassabError("no predictions to pick from")
    chosen = None
    for corner, figures in predictions.items():
        if figure not in figures or not math.isfinite(figures[figure]):
            raise ClassabError(f"{corner}: no {figure} to pick from")
        value = figures[figure]
        if chosen is None or (pick(value, chosen[1]) == value and value != chosen[1]):
            chosen = (corner, value)
    return chosen


def size_block(spec_path: str | Path, tables: str | Path, out: str | Path, report: Callable[[str], None] = print) -> Path:
    """Size the block, predict it at the seven corner points against the budget, and write sizing.toml."""
    spec = load_spec(spec_path)
    tables = Path(tables)

    # The budget's crossover is held at the slowest point by raising the nominal GBW, at most HOLD_TRIES times
    # while the supply budget holds; where the two collide, the last sizing within the supply budget is kept
    kept = None
    try:
        for attempt in range(1, HOLD_TRIES + 1):
            sizing = size(spec, tables, report)
            predictions = {point.corner: predict(spec, sizing.devices, tables, point) for point in points(spec)}
            hottest, supply = worst_point(predictions, "supply_current_ua", max)
            if kept is not None and supply > spec.budget.supply_current_a * 1e6:
                report(f"size: attempt {attempt} draws {supply:.4g} uA at {hottest}, over the supply budget, so the "
                       f"crossover and the supply budget collide and attempt {attempt - 1} is kept")
                spec, sizing, predictions = kept
                break
            kept = (spec, sizing, predictions)
            corner, slowest = worst_point(predictions, "ugf_mhz", min)
            if slowest >= spec.budget.crossover_hz * 1e-6 or attempt == HOLD_TRIES:
                break
            raised = spec.gbw_hz * spec.budget.crossover_hz * 1e-6 / slowest * HOLD_STEP
            report(f"size: attempt {attempt}: the crossover is {slowest:.3g} MHz at {corner}, so GBW goes from "
                   f"{spec.gbw_hz * 1e-6:.4g} to {raised * 1e-6:.4g} MHz")
            spec = replace(spec, gbw_hz=raised)
    except CharacteriseError as error:
        raise ClassabError(str(error)) from None
    for corner, figures in predictions.items():
        report(f"size: {corner}: crossover {figures['ugf_mhz']:.2f} MHz, margin {figures['phase_margin_deg']:.1f} deg, "
               f"supply {figures['supply_current_ua']:.1f} uA, quiescent {figures['quiescent_ua']:.1f} uA")
    budget = spec.budget
    for label, figure, bound, below in (
        ("crossover", "ugf_mhz", budget.crossover_hz * 1e-6, True),
        ("margin", "phase_margin_deg", budget.phase_margin_deg, True),
        ("supply", "supply_current_ua", budget.supply_current_a * 1e6, False),
    ):
        corner, value = worst_point(predictions, figure, min if below else max)
        missed = value < bound if below else value > bound
        report(f"size: budget {label}: {value:.4g} at {corner} against {bound:g}{', missed' if missed else ''}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "sizing.toml"
    path.write_text(render(sizing, spec, predictions, str(spec_path), str(tables)))
    return path
