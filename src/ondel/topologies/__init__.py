"""Topologies, each building a block's devices and nets from the sizer's sizing.toml."""

from __future__ import annotations

import importlib
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import ModuleType
from typing import Mapping

from ondel.description import KIT, NAME_PATTERN, Device, Net
from ondel.files import read_text

# Module of each topology that a specification or a sizing may name
TOPOLOGIES = {"miller": "ondel.topologies.miller", "classab": "ondel.topologies.classab"}

# Rail that ties every terminal of a dummy
TIES = {"nfet_01v8": "vss", "nfet_01v8_lvt": "vss", "pfet_01v8": "vdd", "pfet_01v8_lvt": "vdd"}

DEVICE_HEADER = re.compile(r"^\s*\[\s*devices\s*\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\]")
END = "# end of sizing.toml"
ERROR_LINE = re.compile(r"\(at line (\d+), column \d+\)")


class SizingError(ValueError):
    """A sizing file that cannot be read, or that does not fit its topology."""


@dataclass(frozen=True)
class Part:
    """A device as its topology places it: kit kind, nets in the kit's terminal order, matching group."""

    kind: str
    nets: tuple[str, ...]
    group: str | None = None
    alternatives: tuple[str, ...] = ()    # other kit kinds that may stand in this place

    @property
    def kinds(self) -> tuple[str, ...]:
        return (self.kind, *self.alternatives)

    @property
    def transistor(self) -> bool:
        return KIT[self.kind].family == "mos"


def read(path: Path) -> dict:
    path = Path(path)
    text = read_text(path, SizingError)

    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        lines = text.splitlines()
        found = ERROR_LINE.search(str(error))
        line = int(found.group(1)) if found else max(1, len(lines))
        message = ERROR_LINE.sub("", str(error)).replace("(at end of document)", "").strip()
        where = f"line {line}"
        for previous in reversed(lines[:line]):
            header = DEVICE_HEADER.match(previous)
            if header:
                where += f", in device {header.group(1)}"
                break
        raise SizingError(f"{path}: TOML syntax error at {where}: {message}") from None

    # A file cut at a line's end can still parse, with a size shortened or whole tables gone
    ending = [line for line in text.splitlines() if line.strip()]
    if not ending or ending[-1].strip() != END:
        raise SizingError(f"{path}: the last line is not {END!r}, so the file was cut short")
    return table


def known() -> str:
    return ", ".join(TOPOLOGIES)


def topology(path: Path) -> ModuleType:
    """The module of the topology that a sizing file names."""
    table = read(path)
    if "topology" not in table:
        raise SizingError(f"{path}: names no topology (known topologies: {known()})")
    name = table["topology"]
    if not isinstance(name, str) or name not in TOPOLOGIES:
        raise SizingError(f"{path}: topology = {name!r} is not a known topology (known topologies: {known()})")
    return importlib.import_module(TOPOLOGIES[name])


def load(path: Path, name: str, parts: Mapping[str, Part]) -> dict:
    """The block name and the checked devices of a sizing written for the named topology."""
    path = Path(path)
    table = read(path)
    if table.get("topology") != name:
        raise SizingError(f"{path}: topology = {table.get('topology')!r}, but this module builds the {name} topology")
    block = table.get("block")
    if not isinstance(block, str) or not NAME_PATTERN.match(block):
        raise SizingError(f"{path}: block = {block!r} is not a SPICE identifier")
    return {"block": block, "devices": devices(path, table, parts)}


def _number(where: str, key: str, value: object) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def _whole(where: str, key: str, value: object) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizingError(f"{where}: {key} = {value!r} is not a whole number")
    if value < 1:
        raise SizingError(f"{where}: {key} = {value} must be at least 1")
    return value


def devices(path: Path, table: dict, parts: Mapping[str, Part]) -> dict[str, dict]:
    """The [devices] tables of a sizing, checked against the topology's parts and in its order."""
    given = table.get("devices")
    if not isinstance(given, dict):
        raise SizingError(f"{path}: has no [devices] tables")
    for name in given:
        if name not in parts:
            raise SizingError(f"{path}: device {name} is not in the {table.get('topology')} topology")

    checked: dict[str, dict] = {}
    for name, part in parts.items():
        where = f"{path}: device {name}"
        if name not in given:
            raise SizingError(f"{where} is missing")
        fields = given[name]
        if not isinstance(fields, dict):
            raise SizingError(f"{where} is {fields!r}, not a table")

        required = ("kind", "w", "l", "nf") if part.transistor else ("kind", "w", "l")
        known = (*required, "group") if part.transistor else (*required, "count", "group")
        for key in fields:
            if key not in known:
                raise SizingError(f"{where}: {key} is not a known key (expected {', '.join(known)})")
        for key in required:
            if key not in fields:
                raise SizingError(f"{where}: {key} is missing")

        if fields["kind"] not in part.kinds:
            raise SizingError(f"{where}: kind = {fields['kind']!r}, but the topology places a {' or '.join(part.kinds)}")
        group = fields.get("group", part.group)
        if group != part.group:
            placed = f"in group {part.group}" if part.group else "in no group"
            raise SizingError(f"{where}: group = {group!r}, but the topology places it {placed}")

        device = {"kind": fields["kind"], "w": _number(where, "w", fields["w"]), "l": _number(where, "l", fields["l"])}
        if part.transistor:
            device["nf"] = _whole(where, "nf", fields["nf"])
        else:
            device["count"] = _whole(where, "count", fields.get("count", 1))
        device["group"] = part.group
        checked[name] = device
    return checked


def place(parts: Mapping[str, Part], sized: Mapping[str, dict]) -> list[Device]:
    """The sized devices in the topology's order, each passive repeated count times."""
    for name in parts:
        if name not in sized:
            raise SizingError(f"device {name} is missing")

    placed: list[Device] = []
    for name, part in parts.items():
        size = sized[name]
        terminals = {terminal: Net(net) for terminal, net in zip(KIT[part.kind].terminals, part.nets)}
        if part.transistor:
            placed.append(Device(name, size["kind"], terminals, size["w"], size["l"], size["nf"], part.group))
            continue

        # Passives in parallel are repeated instances, CC, CC2, CC3 and on
        for index in range(1, size["count"] + 1):
            copy = name if index == 1 else f"{name}{index}"
            placed.append(Device(copy, size["kind"], terminals, size["w"], size["l"], group=part.group))
    return placed


def check_groups(placed: list[Device]) -> None:
    """Every device of a matching group has the kind, length and finger width of the group's first."""
    firsts: dict[str, Device] = {}
    for device in placed:
        if device.group is None:
            continue
        first = firsts.setdefault(device.group, device)
        if device.kind != first.kind:
            raise SizingError(f"device {device.name}: a {device.kind}, but the {device.group} group has {first.kind} from {first.name}")
        if abs(device.l - first.l) > 1e-9 or abs(device.finger_width - first.finger_width) > 1e-9:
            raise SizingError(
                f"device {device.name}: l = {device.l:g} um and {device.finger_width:g} um fingers, but the"
                f" {device.group} group has l = {first.l:g} um and {first.finger_width:g} um fingers from {first.name}"
            )


def check_alike(sized: Mapping[str, dict], name: str, reference: str, keys: tuple[str, ...], reason: str) -> None:
    """name has reference's value of every key, or the sizing is refused with the reason."""
    for key in keys:
        value, wanted = sized[name][key], sized[reference][key]
        if abs(value - wanted) > 1e-9:
            unit = " um" if key in ("w", "l") else ""
            raise SizingError(f"device {name}: {key} = {value:g}{unit}, but {reference} has {key} = {wanted:g}{unit}; {reason}")


def dummies(placed: list[Device], prefixes: Mapping[str, str]) -> list[Device]:
    """Two dummies of each group, one finger of the group's first device, every terminal on its rail."""
    firsts: dict[str, Device] = {}
    for device in placed:
        if device.group is not None:
            firsts.setdefault(device.group, device)

    made: list[Device] = []
    for group, prefix in prefixes.items():
        first = firsts[group]
        tie = Net(TIES[first.kind])
        terminals = {terminal: tie for terminal in KIT[first.kind].terminals}
        finger = round(first.finger_width, 6)
        for index in (1, 2):
            made.append(Device(f"{prefix}{index}", first.kind, terminals, finger, first.l, 1, group))
    return made
