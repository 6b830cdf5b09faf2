"""Operating points of sized devices from the characterisation tables."""

from __future__ import annotations

import bisect
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ondel import characterise
from ondel.characterise import CharacteriseError, MosTable

BOLTZMANN_OVER_Q = 8.617333262e-5
MAX_SHARE = 2.5     # above the highest V_DS row, extrapolate at most 1.5 top steps further
# F moves V_GS by a millivolt or two and changes by about 1e-4 over that, so two fixed-point steps
# leave V_GS within a microvolt of the fixed point
FINGER_STEPS = 2

# res_xhigh_po temperature coefficients of the kit's model card, which ngspice does not apply: the
# body's tc1 is -1.47e-3 - 5e-7*rsheet, with the sheet resistance of the corner, the heads' as printed
CARD_TNOM = 25.0
CARD_SHEETS = {"typical": 2000.0, "high": 2300.0, "low": 1700.0}
CARD_HEADS = (-4.3e-4, -1.3e-5)


def card_body(passives: str) -> tuple[float, float]:
    return (-1.47e-3 - 5e-7 * CARD_SHEETS[passives], 2.7e-6)


CARD_BODY = card_body("typical")


def thermal_voltage(temp: float) -> float:
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def card_factor(coefficients: tuple[float, float], temp: float) -> float:
    delta = temp - CARD_TNOM
    return 1 + coefficients[0] * delta + coefficients[1] * delta**2


TERMINALS = ("g", "d", "s")


@dataclass(frozen=True)
class Bias:
    """One transistor's small-signal figures, for its whole width.

    charges holds BSIM4's intrinsic capacitances dQ_row/dV_column over gate, drain and source, with
    the bulk as reference; they are not reciprocal (cdg is far from cgd in saturation).
    """

    vgs: float
    vds: float
    current: float
    gm: float
    gmbs: float
    gds: float
    charges: np.ndarray
    cgso: float
    cgdo: float
    cdb: float          # drain junction, scaled to the drain area of the fingers
    csb: float          # source junction, likewise

    def capacitance(self, row: str, column: str) -> float:
        return float(self.charges[TERMINALS.index(row), TERMINALS.index(column)])

    @property
    def cgg(self) -> float:
        """Gate to every AC ground, with the overlaps."""
        return self.capacitance("g", "g") + self.cgso + self.cgdo

    @property
    def follower_gate(self) -> float:
        """The gate's load where the source follows it at half its swing, as the input pair's tail does."""
        return self.capacitance("g", "g") + self.capacitance("g", "s") / 2 + self.cgso / 2 + self.cgdo

    @property
    def drain_load(self) -> float:
        """What the drain adds to its node with gate and source held: intrinsic, overlap and junction."""
        return self.capacitance("d", "d") + self.cgdo + self.cdb

    @property
    def gamma(self) -> float:
        return self.gm / self.current

    def saturation_vds(self, temp: float) -> float:
        """2*I_D/g_m, and at least four thermal voltages in weak inversion."""
        return max(2 / self.gamma, 4 * thermal_voltage(temp))


def _monotone_start(current: np.ndarray) -> int:
    """The first index from which I_D is positive and rises with every step of V_GS."""
    bad = np.flatnonzero((current[:-1] <= 0) | (np.diff(current) <= 0))
    return int(bad[-1]) + 1 if bad.size else 0


class Device:
    """A transistor type at one length, corner and temperature, over V_GS and V_DS."""

    def __init__(self, table: MosTable):
        self.table = table
        unbiased = [int(row) for row in np.argsort(table.vds) if table.vsb[row] == 0]
        if not unbiased:
            raise CharacteriseError(f"{table.path}: no sweep with the source on the bulk")
        self.vds_rows = table.vds[unbiased]
        self.figures = [self._raw(row) for row in unbiased]
        self.ladders = [self._ladder(figure) for figure in self.figures]

        # Finger ratios in the order of vds_rows
        plain = [int(row) for row in range(table.vds.size) if table.vsb[row] == 0]
        self.finger_ratio = table.finger_ratio[:, [plain.index(row) for row in unbiased], :]
        self.finger_inverse = 1 / table.finger_nf.astype(float)
        self._vgs_grid = [float(value) for value in table.vgs]
        self._finger_rows = [[[float(value) for value in row] for row in ratio] for ratio in self.finger_ratio]
        self._finger_order = sorted(range(len(self.finger_inverse)), key=lambda position: self.finger_inverse[position])
        self._finger_inverse_rising = [float(self.finger_inverse[position]) for position in self._finger_order]

        # The body effect, from the sweep with the source above the bulk and the unbiased one at its V_DS
        biased = [int(row) for row in range(table.vds.size) if table.vsb[row] > 0]
        self.body = None
        if biased:
            row = biased[0]
            plain = table._row(float(table.vds[row]))
            self.body = (float(table.vsb[row]), self._ladder(self._raw(plain)), self._ladder(self._raw(row)))

    def _raw(self, row: int) -> dict[str, np.ndarray]:
        return {name: self.table.raw[name][row] for name in characterise.RAW}

    def _ladder(self, figure: dict[str, np.ndarray]) -> tuple[np.ndarray, np.ndarray]:
        current = figure["id"] / self.table.width
        start = _monotone_start(current)
        if current.size - start < 4:
            raise CharacteriseError(f"{self.name}: I_D rises with V_GS over fewer than four points")
        return np.log(current[start:]), self.table.vgs[start:]

    def body_shift(self, density: float, vsb: float) -> float:
        """The rise of V_GS at a current density when the source sits vsb above the bulk, linear in vsb."""
        if self.body is None:
            raise CharacteriseError(f"{self.table.path}: no sweep with the source above the bulk")
        swept, plain, biased = self.body
        return (self._vgs_on(biased, density) - self._vgs_on(plain, density)) * vsb / swept

    @property
    def name(self) -> str:
        table = self.table
        return f"{table.device} L={table.length:g} {table.corner} {table.temp:g} C"

    def _vgs_on(self, ladder: tuple[np.ndarray, np.ndarray], density: float) -> float:
        logs, vgs = ladder
        target = math.log(density)
        if not logs[0] <= target <= logs[-1]:
            raise CharacteriseError(
                f"{self.name}: {density:.3g} A/um lies outside the table's {math.exp(logs[0]):.3g} to {math.exp(logs[-1]):.3g} A/um"
            )
        return float(np.interp(target, logs, vgs))

    def _vgs(self, index: int, density: float) -> float:
        return self._vgs_on(self.ladders[index], density)

    def _row_at_current(self, index: int, density: float) -> dict:
        """Every figure of one V_DS row at the V_GS that carries density (A/um)."""
        vgs = self._vgs(index, density)
        row = self.figures[index]
        values = {name: float(np.interp(vgs, self.table.vgs, row[name])) / self.table.width for name in row}
        values["vgs"] = vgs
        return values

    def vgs_at(self, density: float, vds: float, nf: int = 1) -> float:
        """V_GS at which nf fingers carry density (A/um) at V_DS, interpolated between the rows."""
        return self._finger_vgs(density, vds, nf)[0]

    def _one_finger_vgs(self, density: float, vds: float) -> float:
        return sum(weight * self._vgs(index, density) for index, weight in self._weights(vds))

    def _finger_vgs(self, density: float, vds: float, nf: int) -> tuple[float, float]:
        """V_GS at which nf fingers carry density, and the finger factor there."""
        self._check_fingers(nf)
        vgs = self._one_finger_vgs(density, vds)
        if nf == 1:
            return vgs, 1.0
        for _ in range(FINGER_STEPS):
            factor = self.finger_factor(nf, vgs, vds)
            vgs = self._one_finger_vgs(density / factor, vds)
        return vgs, self.finger_factor(nf, vgs, vds)

    def _check_fingers(self, nf: int) -> None:
        if isinstance(nf, bool) or not isinstance(nf, numbers.Integral) or nf < 1:
            raise CharacteriseError(f"{self.name}: nf = {nf!r} must be a whole number of at least 1")

    def finger_factor(self, nf: int, vgs: float, vds: float) -> float:
        """Current of nf fingers over nf lone fingers at V_GS and V_DS.

        The kit scales its corner shift of the threshold with the device's total width, so F is
        close to linear in 1/nf. We interpolate in 1/nf through F(1) = 1 and the measured finger
        counts, and past the widest count we go on along the last segment.
        """
        self._check_fingers(nf)
        if nf == 1:
            return 1.0

        # The sizer calls this thousands of times a step, so it interpolates in plain Python
        grid = self._vgs_grid
        if vgs <= grid[0]:
            step, share = 0, 0.0
        elif vgs >= grid[-1]:
            step, share = len(grid) - 2, 1.0
        else:
            step = bisect.bisect_right(grid, vgs) - 1
            share = (vgs - grid[step]) / (grid[step + 1] - grid[step])
        weights = self._weights(vds)
        measured = []
        for rows in self._finger_rows:
            value = 0.0
            for index, weight in weights:
                row = rows[index]
                value += weight * (row[step] + share * (row[step + 1] - row[step]))
            measured.append(value)

        inverse = [*self._finger_inverse_rising, 1.0]
        factor = [*(measured[position] for position in self._finger_order), 1.0]
        point = 1 / int(nf)
        segment = 0 if point < inverse[0] else max(i for i in range(len(inverse) - 1) if inverse[i] <= point)
        segment = min(segment, len(inverse) - 2)
        slope = (factor[segment + 1] - factor[segment]) / (inverse[segment + 1] - inverse[segment])
        return float(factor[segment] + slope * (point - inverse[segment]))

    def _weights(self, vds: float) -> list[tuple[int, float]]:
        """The two V_DS rows around vds and their weights: held below the lowest row, and extrapolated
        along the top step above the highest, where channel-length modulation goes on much as below."""
        rows = self.vds_rows
        if len(rows) == 1:
            return [(0, 1.0)]
        upper = int(np.clip(np.searchsorted(rows, vds), 1, len(rows) - 1))
        low, high = rows[upper - 1], rows[upper]
        share = min(max((vds - low) / (high - low), 0.0), 1.0 if upper < len(rows) - 1 else MAX_SHARE)
        return [(upper - 1, 1 - share), (upper, share)]

    def at_current(self, current: float, width: float, nf: int, vds: float) -> Bias:
        """The device of total width and nf fingers carrying current, at V_DS (interpolated between rows).

        The figures are those of one finger at the V_GS where nf fingers carry the current. The
        finger factor there scales the conductances and leaves the charges and junctions alone.
        """
        if not current > 0 or not width > 0:
            raise CharacteriseError(f"{self.name}: current {current:g} A and width {width:g} um must be positive")
        _, factor = self._finger_vgs(current / width, vds, nf)
        density = current / width / factor
        weights = self._weights(vds)
        rows = [(self._row_at_current(index, density), weight) for index, weight in weights]
        values = {name: sum(weight * row[name] for row, weight in rows) for name in rows[0][0]}
        # The table's drain and source have a whole diffusion each; fingers share theirs
        drain_share = ((nf + 1) // 2) / nf
        source_share = ((nf + 2) // 2) / nf
        charges = width * np.array([[values["c" + row + column] for column in TERMINALS] for row in TERMINALS])
        return Bias(
            vgs=values["vgs"],
            vds=vds,
            current=current,
            gm=values["gm"] * width * factor,
            gmbs=values["gmbs"] * width * factor,
            gds=values["gds"] * width * factor,
            charges=charges,
            cgso=values["cgso"] * width,
            cgdo=values["cgdo"] * width,
            cdb=values["capbd"] * width * drain_share,
            csb=values["capbs"] * width * source_share,
        )

    def density_range(self, vds: float) -> tuple[float, float]:
        """The least and greatest current density (A/um) that the rows weighing at vds all carry."""
        used = [self.ladders[index][0] for index, _ in self._weights(vds)]
        return float(max(math.exp(logs[0]) for logs in used)), float(min(math.exp(logs[-1]) for logs in used))

    def min_density(self) -> float:
        return float(max(math.exp(logs[0]) for logs, _ in self.ladders))

    def max_density(self) -> float:
        return float(min(row["id"][-1] for row in self.figures) / self.table.width)

    def current_at(self, vgs: float, width: float, vds: float, nf: int = 1) -> float:
        """I_D of nf fingers at a given V_GS, for a mirror output."""
        factor = self.finger_factor(nf, vgs, vds)
        logs = [(self._log_density(index, vgs), weight) for index, weight in self._weights(vds)]
        density = math.exp(sum(weight * value for value, weight in logs))
        return float(density * width * factor)

    def _log_density(self, index: int, vgs: float) -> float:
        """log(I_D/W) of one V_DS row at vgs, interpolated in the log where the current rises, so
        that it is the exact inverse of vgs_at; a straight line in I_D reads up to 1% high between
        10 mV steps in weak inversion."""
        logs, steps = self.ladders[index]
        if steps[0] <= vgs <= steps[-1]:
            return float(np.interp(vgs, steps, logs))
        return math.log(np.interp(vgs, self.table.vgs, self.figures[index]["id"]) / self.table.width)


class Tables:
    """Devices and passives of one point, loaded once."""

    def __init__(self, directory: Path, process: str, passives: str, temp: float):
        self.directory = Path(directory)
        self.process = process
        self.passives = passives
        self.temp = temp
        self._devices: dict[tuple[str, float], Device] = {}
        self.resistor = characterise.load_resistor(self.directory, passives)
        self.mim = characterise.load_mim(self.directory, passives)

    def device(self, kind: str, length: float) -> Device:
        key = (kind, length)
        if key not in self._devices:
            self._devices[key] = Device(characterise.load_mos(self.directory, kind, length, self.process, self.temp))
        return self._devices[key]

    def resistance(self, width: float, length: float, card: bool) -> float:
        """res_xhigh_po at this point; card adds the model card's temperature coefficients."""
        index = self.resistor._index(width, 27)
        heads = float(self.resistor.ends[index])
        body = float(self.resistor.per_um[index]) * length
        if card:
            heads *= card_factor(CARD_HEADS, self.temp)
            body *= card_factor(card_body(self.passives), self.temp)
        return heads + body

    def capacitance(self, w: float, l: float) -> float:
        return self.mim.capacitance(w, l, 27)


def solve_beta_multiplier(diode: Device, ratioed: Device, width: float, k: float, resistance: float,
                          mirror_ratio: float = 1.0, diode_vds: float = 0.5, ratioed_vds: float = 0.5,
                          diode_nf: int = 1, ratioed_nf: int = 1) -> float:
    """Current of the ratioed branch, where V_GS(diode) = I*R + V_GS(K*W) with its source I*R above the bulk.

    The difference is a few tens of millivolts, so each V_DS is given: a millivolt of drain-induced
    barrier lowering moves the current by about 2%. Each side's fingers are given as well, since the
    kit's finger factor moves V_GS by a millivolt or so away from tt.
    """
    def mismatch(log_current: float) -> float:
        current = math.exp(log_current)
        density = current / (k * width)
        one = diode.vgs_at(current * mirror_ratio / width, diode_vds, diode_nf)
        two = ratioed.vgs_at(density, ratioed_vds, ratioed_nf) + ratioed.body_shift(density, current * resistance)
        return one - two - current * resistance

    top = min(diode.max_density() * width / mirror_ratio, ratioed.max_density() * k * width)
    bottom = max(diode.min_density() * width / mirror_ratio, ratioed.min_density() * k * width)
    # The finger factor moves the density that V_GS is read at by a few percent either way
    low, high = math.log(1.1 * bottom), math.log(0.9 * top)
    if mismatch(low) <= 0 or mismatch(high) >= 0:
        raise CharacteriseError(
            f"the beta multiplier of {diode.name} has no operating point within the tables with RB = {resistance:.4g} Ohm"
        )
    return math.exp(brentq(mismatch, low, high, xtol=1e-9))


def source_follower_vgs(device: Device, density: float, vds: float, gate: float, bulk: float = 0.0, nf: int = 1) -> float:
    """V_GS of a device whose source floats below a gate at a fixed voltage, with its body effect."""
    plain = device.vgs_at(density, vds, nf)
    vgs = plain
    for _ in range(40):
        following = plain + device.body_shift(density, max(gate - vgs - bulk, 0.0))
        if abs(following - vgs) < 1e-7:
            break
        vgs = following
    return vgs
