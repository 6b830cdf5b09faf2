"""The sized block's devices as the sizer writes them, and the written sizing.toml."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from ondel import method, topologies
from ondel.description import GRID
from ondel.operating import Tables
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


# Sizes are rounded to 6 decimals after the grid step, so that 1578 steps are 7.89 um and not 7.890000000000001,
# which a written sizing could not hold exactly
def _grid_up(value: float) -> float:
    return round(math.ceil(value / GRID - 1e-9) * GRID, 6)


def _grid_round(value: float) -> float:
    return max(GRID, round(round(value / GRID) * GRID, 6))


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


def _size_text(value: float) -> str:
    """A size on the 0.005 um grid, exactly."""
    text = f"{value:.4f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def render(result: dict, spec: Spec, spec_path: str, tables: str) -> str:
    from ondel.size import _entries, _table, _toml_value

    found = result["search"]
    design: Design = result["design"]
    optimum = found.optimum
    rows = result["constraints"]
    held = found.targets.x
    lines = [
        f"# Written by `ondel size {spec_path}` from the tables in {tables}; do not edit.",
        "# Predictions carry the resistor model card's temperature coefficients, which ngspice does not apply.",
        *([f"# The conventional design: x = I_2/I_1 held at {held:g} through the same search, for comparison "
           "with the optimum."] if held is not None else []),
        f'block = "{spec.block}"',
        f'topology = "{spec.topology}"',
        *([f"conventional_x = {float(held)!r}"] if held is not None else []),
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
    _least(lines, result, spec)
    lines += device_lines(design)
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
            "resistor": "card" if prediction.card else "flat",
            **prediction.figures,
            "blocked": prediction.blocked,
        })
    lines.append("\n" + topologies.END)
    return "\n".join(lines) + "\n"


def device_lines(design: Design) -> list[str]:
    lines = []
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
    return lines


def devices_text(block: str, topology: str, design: Design, origin: str) -> str:
    """A sizing with the devices alone, which ondel build reads as it reads a whole one."""
    return "\n".join([f"# {origin}", f'block = "{block}"', f'topology = "{topology}"', *device_lines(design), "",
                      topologies.END]) + "\n"


def _least(lines: list[str], result: dict, spec: Spec) -> None:
    """The least sizing's targets and figures beside the shipped one's, the reserves and the card bench."""
    from ondel.size import _entries, _table

    if "least" not in result:
        return
    least = result["least"].targets
    for name in ("least", "shipped"):
        _table(lines, name, result["summary"][name])
    lines.append("\n[least.exact]")
    exact = {"gbw_rad_per_s": least.gbw, "eq7_phase_margin_deg": least.pm_deg, "vgs1_max_v": least.vgs1_max,
             "x_min": least.x_min}
    lines += [f"{key} = {float(value)!r}" for key, value in exact.items()]
    reserves = result["reserves"]
    lines.append("\n[reserves]")
    lines.append(f"crossover_extraction_pct = {spec.design.crossover_reserve_pct!r}")
    lines.append(f"crossover_gap_pct = {round(reserves.crossover_gap * 100, 6)!r}")
    lines.append(f"supply_extraction_pct = {spec.design.supply_reserve_pct!r}")
    lines.append(f"supply_gap_pct = {round(reserves.supply_gap * 100, 6)!r}")
    for row in result["checks"]:
        lines.append("\n[[acceptance]]")
        lines.append(f"attempt = {row.attempt}")
        _entries(lines, "acceptance", {
            "corner": row.point.corner, "temp_c": row.point.temp, "vdd_v": row.point.vdd, "figure": row.figure,
            "gap_pct": row.gap * 100, "met": row.met,
        })
        # Every digit, so that ondel size --from writes the same gaps again
        lines += [f"{key} = {float(value)!r}" for key, value in
                  (("predicted", row.predicted), ("bench", row.measured), ("bound", row.bound))]
