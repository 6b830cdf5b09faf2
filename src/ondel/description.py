"""Typed description of a block, shared by the netlist and layout writers."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from typing import Mapping

GRID = 0.005
NAME_PATTERN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
DIRECTIONS = ("input", "output", "inout", "supply", "ground")
SIDES = ("left", "right", "top", "bottom")
PIN_LAYERS = ("li1", "met1", "met2", "met3", "met4")
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
# Source and drain reach 0.285 um past the gate in our drawn transistor, and the junctions follow the drawing
DIFFUSION_REACH = 0.285


class DescriptionError(ValueError):
    """A block, device, net or pin that the kit cannot build."""


@dataclass(frozen=True)
class KitDevice:
    name: str
    family: str
    terminals: tuple[str, ...]
    min_w: float
    min_l: float
    max_w: float = math.inf
    max_l: float = math.inf

    @property
    def model(self) -> str:
        return "sky130_fd_pr__" + self.name


# Sizes in micrometres. A transistor's min_w is per finger, as the model bins are.
KIT: dict[str, KitDevice] = {
    kit.name: kit
    for kit in (
        KitDevice("nfet_01v8", "mos", ("d", "g", "s", "b"), 0.42, 0.15, max_l=100.0),
        KitDevice("pfet_01v8", "mos", ("d", "g", "s", "b"), 0.42, 0.15, max_l=100.0),
        KitDevice("nfet_01v8_lvt", "mos", ("d", "g", "s", "b"), 0.42, 0.15, max_l=100.0),
        KitDevice("pfet_01v8_lvt", "mos", ("d", "g", "s", "b"), 0.42, 0.35, max_l=100.0),
        KitDevice("cap_mim_m3_1", "mim", ("c0", "c1"), 2.0, 2.0, 30.0, 30.0),
        KitDevice("res_xhigh_po", "res", ("r0", "r1", "b"), 0.35, 0.5, 5.73, 1000.0),
    )
}


def _check_name(what: str, name: object) -> str:
    if not isinstance(name, str) or not NAME_PATTERN.match(name):
        raise DescriptionError(f"{what}: name {name!r} is not a SPICE identifier")
    return name


def _on_grid(value: float) -> bool:
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def _size(device: str, field_name: str, value: object) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DescriptionError(f"device {device}: {field_name} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise DescriptionError(f"device {device}: {field_name} = {value!r} must be positive and finite")
    return float(value)


@dataclass(frozen=True)
class Net:
    name: str

    def __post_init__(self) -> None:
        _check_name("net", self.name)


@dataclass(frozen=True)
class Pin:
    net: Net
    direction: str
    side: str = "left"
    layer: str = "met1"

    def __post_init__(self) -> None:
        if not isinstance(self.net, Net):
            raise DescriptionError(f"pin: net {self.net!r} is not a Net")
        where = f"pin {self.net.name}"
        if self.direction not in DIRECTIONS:
            raise DescriptionError(f"{where}: direction {self.direction!r} is not one of {', '.join(DIRECTIONS)}")
        if self.side not in SIDES:
            raise DescriptionError(f"{where}: side {self.side!r} is not one of {', '.join(SIDES)}")
        if self.layer not in PIN_LAYERS:
            raise DescriptionError(f"{where}: layer {self.layer!r} is not one of {', '.join(PIN_LAYERS)}")


@dataclass(frozen=True)
class Device:
    """One kit device. Transistor w is the total width over nf fingers."""

    name: str
    kind: str
    terminals: Mapping[str, Net]
    w: float
    l: float
    nf: int = 1
    group: str | None = None

    def __post_init__(self) -> None:
        _check_name("device", self.name)
        where = f"device {self.name}"
        if self.kind not in KIT:
            raise DescriptionError(f"{where}: kind {self.kind!r} is not a kit device ({', '.join(KIT)})")
        kit = KIT[self.kind]

        if not isinstance(self.terminals, Mapping):
            raise DescriptionError(f"{where}: terminals must map {', '.join(kit.terminals)} to nets")
        given = set(self.terminals)
        if given != set(kit.terminals):
            missing = sorted(set(kit.terminals) - given)
            extra = sorted(given - set(kit.terminals))
            parts = []
            if missing:
                parts.append("missing " + ", ".join(missing))
            if extra:
                parts.append("unknown " + ", ".join(extra))
            raise DescriptionError(f"{where}: terminals {'; '.join(parts)} (a {self.kind} has {', '.join(kit.terminals)})")
        for terminal, net in self.terminals.items():
            if not isinstance(net, Net):
                raise DescriptionError(f"{where}: terminal {terminal} is {net!r}, not a Net")
        object.__setattr__(self, "terminals", {t: self.terminals[t] for t in kit.terminals})

        w = _size(self.name, "w", self.w)
        l = _size(self.name, "l", self.l)
        if isinstance(self.nf, bool) or not isinstance(self.nf, int) or self.nf < 1:
            raise DescriptionError(f"{where}: nf = {self.nf!r} must be a whole number of at least 1")
        if self.nf > 1 and kit.family != "mos":
            raise DescriptionError(f"{where}: nf = {self.nf} applies only to transistors")
        if self.group is not None:
            _check_name(f"{where}: group", self.group)

        finger = w / self.nf
        if kit.family == "res":
            if not any(abs(w - allowed) < 1e-9 for allowed in RESISTOR_WIDTHS):
                widths = ", ".join(f"{allowed:g}" for allowed in RESISTOR_WIDTHS)
                raise DescriptionError(f"{where}: w = {w:g} um is not a {self.kind} width ({widths} um)")
        elif finger < kit.min_w - 1e-9:
            per = " per finger" if self.nf > 1 else ""
            raise DescriptionError(f"{where}: w = {finger:g} um{per} is below the {self.kind} minimum of {kit.min_w:g} um")
        elif finger > kit.max_w + 1e-9:
            raise DescriptionError(f"{where}: w = {finger:g} um is above the {self.kind} maximum of {kit.max_w:g} um")
        if l < kit.min_l - 1e-9:
            raise DescriptionError(f"{where}: l = {l:g} um is below the {self.kind} minimum of {kit.min_l:g} um")
        if l > kit.max_l + 1e-9:
            raise DescriptionError(f"{where}: l = {l:g} um is above the {self.kind} maximum of {kit.max_l:g} um")
        if not _on_grid(finger):
            raise DescriptionError(f"{where}: w = {w:g} um over {self.nf} fingers is off the {GRID:g} um grid")
        if not _on_grid(l):
            raise DescriptionError(f"{where}: l = {l:g} um is off the {GRID:g} um grid")
        object.__setattr__(self, "w", w)
        object.__setattr__(self, "l", l)

    @property
    def kit(self) -> KitDevice:
        return KIT[self.kind]

    @property
    def model(self) -> str:
        """Subcircuit name, as the kit's models and Magic's extraction spell it."""
        if self.kit.family == "res":
            return f"{self.kit.model}_{self.w:.2f}".replace(".", "p")
        return self.kit.model

    @property
    def finger_width(self) -> float:
        return self.w / self.nf

    @property
    def junctions(self) -> dict[str, float]:
        """ad, as, pd and ps of a transistor, every strip counted whole as the kit's symbols count them."""
        if self.kit.family != "mos":
            raise DescriptionError(f"device {self.name}: a {self.kind} has no source or drain")
        return finger_junctions(self.finger_width, self.nf)


def finger_junctions(finger: float, nf: int, reach: float = DIFFUSION_REACH) -> dict[str, float]:
    """Junctions of nf fingers of one width, whose strips alternate from a source and are each counted whole."""
    drains = (nf + 1) // 2
    sources = (nf + 2) // 2
    return {
        "ad": drains * finger * reach,
        "as": sources * finger * reach,
        "pd": 2 * drains * (finger + reach),
        "ps": 2 * sources * (finger + reach),
    }


@dataclass
class Block:
    name: str
    pins: list[Pin]
    devices: list[Device] = field(default_factory=list)

    def __post_init__(self) -> None:
        _check_name("block", self.name)
        where = f"block {self.name}"
        if not self.pins:
            raise DescriptionError(f"{where}: has no pins")
        for pin in self.pins:
            if not isinstance(pin, Pin):
                raise DescriptionError(f"{where}: pin {pin!r} is not a Pin")
        for device in self.devices:
            if not isinstance(device, Device):
                raise DescriptionError(f"{where}: device {device!r} is not a Device")

        seen: dict[str, str] = {}
        for pin in self.pins:
            key = pin.net.name.lower()
            if key in seen:
                raise DescriptionError(f"{where}: pin {pin.net.name} is given twice")
            seen[key] = pin.net.name
        names: set[str] = set()
        for device in self.devices:
            key = device.name.lower()
            if key in names:
                raise DescriptionError(f"{where}: device name {device.name} is used twice")
            names.add(key)

        used = {net.name.lower() for device in self.devices for net in device.terminals.values()}
        for pin in self.pins:
            if pin.net.name.lower() not in used:
                raise DescriptionError(f"{where}: pin {pin.net.name} reaches no device")

    @property
    def ports(self) -> list[str]:
        return [pin.net.name for pin in self.pins]

    def nets(self) -> list[Net]:
        ordered: dict[str, Net] = {pin.net.name: pin.net for pin in self.pins}
        for device in self.devices:
            for net in device.terminals.values():
                ordered.setdefault(net.name, net)
        return list(ordered.values())

    def pin(self, name: str) -> Pin:
        for pin in self.pins:
            if pin.net.name == name:
                return pin
        raise KeyError(name)
