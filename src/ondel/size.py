"""The method's optimum at every corner of a specification, written to method.toml."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from ondel import characterise, method
from ondel.characterise import CharacteriseError
from ondel.spec import Spec

# V_DS of the characterisation that each stage sees in the buffer: the input pair sits near
# 0.25 V under the mirror, the second stage near half the supply
STAGE1_VDS = 0.25
STAGE2_VDS = 0.9
CONVENTIONAL_X = 5.0


class SizeError(RuntimeError):
    """A specification that the tables cannot size."""


@dataclass(frozen=True)
class Point:
    process: str
    temp: float

    @property
    def name(self) -> str:
        return f"{self.process}_{characterise.label(self.temp)}"


def target(spec: Spec) -> method.Target:
    return method.Target(gbw=2 * math.pi * spec.design.gbw_hz, cl=spec.cload, pm_deg=spec.design.phase_margin_deg, f=spec.feedback)


def limits(spec: Spec) -> method.Limits:
    """The buffer's constraints: gate sizes, the tail's headroom at the lowest supply, and slew."""
    common_mode = spec.vdd_min / 2
    return method.Limits(
        min_width=spec.design.min_width_um,
        min_area_input=spec.design.min_input_area_um2,
        min_area_mirror=spec.design.min_mirror_area_um2,
        vgs1_max=common_mode - spec.design.tail_vds_min_v,
        slew_rate=spec.limits.slew_v_per_s,
    )


class Stages:
    """Curves of both stages at one point, from the tables."""

    def __init__(self, spec: Spec, tables: Path, lengths: tuple[float, float], point: Point):
        self.tables = (
            characterise.load_mos(tables, spec.design.stage1, lengths[0], point.process, point.temp),
            characterise.load_mos(tables, spec.design.stage2, lengths[1], point.process, point.temp),
        )
        self.curves = (self.tables[0].curve(STAGE1_VDS), self.tables[1].curve(STAGE2_VDS))
        # The mirror load carries I_1 at stage 2's V_GS, at a length of its own
        self.mirror = characterise.load_mos(tables, spec.design.stage2, spec.design.mirror_length_um, point.process,
                                            point.temp).curve(STAGE2_VDS)

    def dc_gain_db(self, vgs1: float, vgs2: float) -> float:
        """Each stage's g_m/g_ds halved by a load of equal g_ds."""
        gains = [
            np.interp(vgs, table.vgs, table.figure("gain", vds))
            for table, vgs, vds in zip(self.tables, (vgs1, vgs2), (STAGE1_VDS, STAGE2_VDS))
        ]
        return 20 * math.log10(gains[0] / 2 * gains[1] / 2)


def nominal_point(spec: Spec) -> Point:
    return Point("tt" if "tt" in spec.corners else spec.corners[0], spec.temperatures[1])


@dataclass(frozen=True)
class Bracket:
    """Eq. 11's bracket 1 - f*tan(PM)*GBW*C_1/g_m2 at its most favourable over the tables."""

    value: float             # at the specification's GBW
    closes_hz: float         # the GBW at which it is zero
    omega_t2: float          # rad/s
    vgs2: float
    length: float
    point: str


def best_bracket(spec: Spec, tables: Path, lengths: tuple[float, ...]) -> Bracket:
    """The bracket of the exact form with the largest omega_T2 of stage 2 over V_GS2 and lengths, at the nominal point.

    By Eq. 12 and 13a, C_1/g_m2 = xi1*Gamma1/(x*Gamma2*omega_T1) + 1/omega_T2, which is more than
    1/omega_T2 at any x and V_GS1. The bracket can therefore never exceed 1 - t*GBW/omega_T2 at the best
    omega_T2, so a GBW past omega_T2/t is out of reach of every sizing, and nothing nearer is refused.
    """
    point = nominal_point(spec)
    t = target(spec).t
    best = None
    for length in lengths:
        table = characterise.load_mos(tables, spec.design.stage2, length, point.process, point.temp)
        curve = table.curve(STAGE2_VDS)
        knots = table.vgs[(table.vgs >= curve.vgs_min) & (table.vgs <= curve.vgs_max)]
        grid = np.union1d(knots, np.linspace(curve.vgs_min, curve.vgs_max, 401))
        omega = np.array([curve.omega_t(float(vgs)) for vgs in grid])
        index = int(np.argmax(omega))
        if best is None or omega[index] > best[0]:
            best = (float(omega[index]), float(grid[index]), length)
    if best is None:
        raise SizeError("no lengths to find the bracket of Eq. 11 over")
    omega_t2, vgs2, length = best
    gbw = 2 * math.pi * spec.design.gbw_hz
    return Bracket(1 - t * gbw / omega_t2, omega_t2 / t / (2 * math.pi), omega_t2, vgs2, length, point.name)


def check_bracket(spec: Spec, tables: Path, lengths: tuple[float, ...], report: Callable[[str], None]) -> Bracket:
    """Refuse a GBW at which Eq. 11's bracket is not positive, before any length is tried.

    This holds only because a Miller sizing must meet its crossover and margin rows at every point;
    a block that could leave them unmet would have no such bound.
    """
    found = best_bracket(spec, tables, lengths)
    said = (f"Eq. 11's bracket 1 - f*tan(PM)*GBW*C_1/g_m2 is at best {found.value:.4g} at GBW = "
            f"{spec.design.gbw_hz * 1e-6:.4g} MHz ({spec.design.stage2} at L = {found.length:g} um and "
            f"V_GS2 = {found.vgs2:.3g} V, {found.point}), and it closes at GBW = {found.closes_hz * 1e-6:.4g} MHz")
    if not found.value > 0:
        raise SizeError(f"phase_margin: {said}, so no current meets Eq. 11 at any length")
    report(f"size: {said}")
    return found


def block_optimum(stages: Stages, spec: Spec) -> method.Optimum:
    return method.minimise(*stages.curves, target(spec), objective="exact", weights=(2.0, 1.0), limits=limits(spec),
                           mirror=stages.mirror)


def choose_lengths(spec: Spec, tables: Path, candidates: tuple[float, ...], report: Callable[[str], None]) -> dict:
    """Least supply current at the nominal point among the lengths whose DC gain holds at the hot, fast one.

    The DC gain row is held on the loop, so below unity feedback the block's own gain must be
    1/f higher.
    """
    nominal = nominal_point(spec)
    hot_fast = Point("ff" if "ff" in spec.corners else spec.corners[0], spec.temperatures[2])
    needed = spec.limits.dc_gain_db + spec.design.dc_gain_margin_db - 20 * math.log10(spec.feedback)
    rows = []
    for first in candidates:
        for second in candidates:
            row = {"stage1_um": first, "stage2_um": second}
            try:
                cost = block_optimum(Stages(spec, tables, (first, second), nominal), spec).cost
                hot = Stages(spec, tables, (first, second), hot_fast)
                optimum = block_optimum(hot, spec)
            except method.Infeasible as error:
                row["refused"] = str(error)
                rows.append(row)
                continue
            row["current_ua"] = cost * 1e6
            row["dc_gain_db"] = hot.dc_gain_db(optimum.vgs1, optimum.vgs2)
            rows.append(row)
    chosen = pick_lengths(rows, needed, hot_fast.name)
    report(
        f"size: lengths {chosen['stage1_um']:g} um and {chosen['stage2_um']:g} um, "
        f"{chosen['current_ua']:.2f} uA at {nominal.name}, {chosen['dc_gain_db']:.1f} dB at {hot_fast.name}"
    )
    return {"chosen": chosen, "candidates": rows, "needed_db": needed, "nominal": nominal.name, "hot_fast": hot_fast.name}


def pick_lengths(rows: list[dict], needed: float, where: str) -> dict:
    """The least current among the rows whose DC gain reaches needed."""
    meeting = [row for row in rows if row.get("dc_gain_db", -math.inf) >= needed]
    if meeting:
        return min(meeting, key=lambda row: row["current_ua"])

    # Why each pair fails: too little gain, or a constraint of the method
    if not rows:
        raise SizeError(f"no pair of lengths reaches {needed:g} dB of DC gain at {where}: no lengths were tried")
    said = []
    best = max((row for row in rows if "dc_gain_db" in row), key=lambda row: row["dc_gain_db"], default=None)
    if best:
        said.append(f"the best is {best['dc_gain_db']:.1f} dB, at {best['stage1_um']:g} um and {best['stage2_um']:g} um")
    refused = [row for row in rows if "refused" in row]
    if refused:
        every = "every pair is infeasible" if len(refused) == len(rows) else f"{len(refused)} of {len(rows)} pairs are infeasible"
        said.append(every + ": " + "; ".join(f"{row['stage1_um']:g} um and {row['stage2_um']:g} um: {row['refused']}"
                                             for row in refused))
    raise SizeError(f"no pair of lengths reaches {needed:g} dB of DC gain at {where}: " + "; ".join(said))


def worst_corner(rows: list[dict]) -> dict:
    """The point that needs the most supply current, which sets the block's current."""
    if not rows:
        raise SizeError("no corner was sized")
    return max(rows, key=lambda row: row["block"]["cost_ua"])


def _optimum_row(optimum: method.Optimum) -> dict:
    row = {
        "vgs1_v": optimum.vgs1,
        "vgs2_v": optimum.vgs2,
        "x": optimum.x,
        "i1_ua": optimum.i1 * 1e6,
        "i2_ua": optimum.i2 * 1e6,
        "i_tot_ua": optimum.i_tot * 1e6,
        "cost_ua": optimum.cost * 1e6,
        "gamma1": optimum.gamma1,
        "gamma2": optimum.gamma2,
        "gm1_us": optimum.gm1 * 1e6,
        "gm2_us": optimum.gm2 * 1e6,
        "c1_ff": optimum.c1 * 1e15,
        "cc_pf": optimum.cc * 1e12,
        "rz_kohm": optimum.rz * 1e-3,
        "pm_deg": optimum.pm_deg,
        "binding": list(optimum.binding),
    }
    if optimum.w1 is not None:
        row["w1_um"] = optimum.w1
    if optimum.w2 is not None:
        row["w2_um"] = optimum.w2
    return row


def corner_row(spec: Spec, stages: Stages, point: Point) -> dict:
    goal = target(spec)
    row: dict = {"name": point.name, "process": point.process, "temp_c": point.temp}
    peaks = []
    for stage, curve in zip(("stage1", "stage2"), stages.curves):
        vgs, peak = method.v_hat(curve)
        row[stage] = {"v_hat_v": vgs, "gw_max": peak, "xi_at_v_hat": curve.xi(vgs)}
        peaks.append((vgs, peak))

    eq14 = method.minimise(*stages.curves, goal, objective="eq14", weights=(1.0, 1.0))
    exact = method.minimise(*stages.curves, goal, objective="exact", weights=(1.0, 1.0))
    eq21 = method.eq21_current(peaks[0][1], peaks[1][1], row["stage1"]["xi_at_v_hat"], goal.gbw, goal.cl, goal.t)
    row["eq21_ua"] = eq21 * 1e6
    row["eq21_over_eq14"] = eq21 / eq14.i_tot
    row["eq14"] = _optimum_row(eq14)
    row["exact"] = _optimum_row(exact)
    row["exact_over_eq14"] = exact.i_tot / eq14.i_tot

    block = block_optimum(stages, spec)
    conventional = method.evaluate(
        *stages.curves, goal, block.vgs1, block.vgs2, CONVENTIONAL_X, objective="exact", weights=(2.0, 1.0), limits=limits(spec),
        mirror=stages.mirror,
    )
    row["block"] = _optimum_row(block)
    row["block"]["dc_gain_db"] = stages.dc_gain_db(block.vgs1, block.vgs2)
    figures = (block.gamma1, block.omega_t1, block.xi1, block.gamma2, block.omega_t2, block.x, goal.gbw, goal.cl, goal.t)
    row["block"]["exact_over_eq14"] = method.exact_current(*figures) / method.eq14_current(*figures)
    row["conventional_ua"] = conventional.cost * 1e6
    row["conventional_over_block"] = conventional.cost / block.cost
    return row


def size(spec: Spec, tables: Path, report: Callable[[str], None] = print) -> dict:
    tables = Path(tables)
    try:
        candidates = _lengths_in(tables, spec)
        check_bracket(spec, tables, candidates, report)
        lengths = choose_lengths(spec, tables, candidates, report)
        pair = (lengths["chosen"]["stage1_um"], lengths["chosen"]["stage2_um"])
        rows = []
        refused = []
        for process in spec.corners:
            for temp in spec.temperatures:
                point = Point(process, temp)
                try:
                    row = corner_row(spec, Stages(spec, tables, pair, point), point)
                except method.Infeasible as error:
                    refused.append(f"{point.name}: {error}")
                    report(f"size: {point.name:7s} infeasible: {error}")
                    continue
                block = row["block"]
                report(
                    f"size: {point.name:7s} block {block['cost_ua']:6.2f} uA (x = {block['x']:.2f}), "
                    f"Eq. 14 {row['eq14']['i_tot_ua']:.2f} uA, Eq. 21 {row['eq21_ua']:.2f} uA, "
                    f"binds {', '.join(block['binding'])}"
                )
                rows.append(row)
        if refused:
            raise SizeError(f"{len(refused)} of {len(spec.corners) * len(spec.temperatures)} points are infeasible: "
                            + "; ".join(refused))
    except (CharacteriseError, ValueError) as error:
        # ValueError covers a curve the method refuses, such as one with no interior V-hat
        raise SizeError(str(error)) from None
    worst = worst_corner(rows)
    report(f"size: the most current is needed at {worst['name']}: {worst['block']['cost_ua']:.2f} uA")
    return {"lengths": lengths, "corners": rows, "worst": worst["name"]}


def _lengths_in(tables: Path, spec: Spec) -> tuple[float, ...]:
    lengths = characterise.Sweep().lengths
    found = tuple(
        length
        for length in lengths
        if (tables / characterise.mos_table_name(spec.design.stage1, length, spec.corners[0], spec.temperatures[1])).is_file()
    )
    if not found:
        raise SizeError(f"no characterisation tables for {spec.design.stage1} in {tables}: run ondel characterise")
    return found


# method.toml

def _toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, (int, float, np.floating)):
        number = float(value)
        if not math.isfinite(number):
            raise SizeError(f"a figure of the method is {number}")
        text = f"{number:.4g}"
        return text if any(mark in text for mark in ".en") else text + ".0"
    raise TypeError(f"no TOML form for {value!r}")


def _entries(lines: list[str], header: str, values: dict) -> None:
    """Plain keys first, then each nested table under header."""
    nested = []
    for key, value in values.items():
        if isinstance(value, dict):
            nested.append((key, value))
        else:
            lines.append(f"{key} = {_toml_value(value)}")
    for key, value in nested:
        lines.append(f"\n[{header}.{key}]")
        _entries(lines, f"{header}.{key}", value)


def _table(lines: list[str], header: str, values: dict) -> None:
    lines.append(f"\n[{header}]")
    _entries(lines, header, values)


def render(result: dict, spec: Spec, spec_path: str, tables: str) -> str:
    goal = target(spec)
    lines = [
        f"# Written by `ondel size {spec_path}` from the tables in {tables}; do not edit.",
        "# Currents in uA. eq14 and exact are the paper's half circuit (I_1 + I_2, no limits);",
        "# block is 2*I_1 + I_2 of the buffer on the exact form with its limits, bias not included.",
        f'block = "{spec.block}"',
        f'worst_corner = "{result["worst"]}"',
    ]
    _table(
        lines,
        "target",
        {
            "gbw_mhz": spec.design.gbw_hz * 1e-6,
            "cload_pf": spec.cload * 1e12,
            "phase_margin_deg": spec.design.phase_margin_deg,
            "feedback": spec.feedback,
            "f_tan_pm": goal.t,
            "slew_v_per_us": spec.limits.slew_v_per_s * 1e-6,
            "stage1": spec.design.stage1,
            "stage2": spec.design.stage2,
            "stage1_vds_v": STAGE1_VDS,
            "stage2_vds_v": STAGE2_VDS,
            "conventional_x": CONVENTIONAL_X,
        },
    )
    chosen = result["lengths"]["chosen"]
    _table(
        lines,
        "lengths",
        {
            "stage1_um": chosen["stage1_um"],
            "stage2_um": chosen["stage2_um"],
            "needed_db": result["lengths"]["needed_db"],
            "current_at": result["lengths"]["nominal"],
            "gain_at": result["lengths"]["hot_fast"],
        },
    )
    for row in result["lengths"]["candidates"]:
        lines.append("\n[[lengths.candidate]]")
        _entries(lines, "lengths.candidate", row)
    for row in result["corners"]:
        lines.append("\n[[corner]]")
        _entries(lines, "corner", row)
    return "\n".join(lines) + "\n"


def write(result: dict, spec: Spec, spec_path: str, tables: str, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(result, spec, spec_path, tables))
    return out
