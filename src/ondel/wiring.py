"""Wiring capacitance on each net of a netlist that Magic extracted."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)

# Terminals of the elements other than X, which ends in its subcircuit's name
TERMINALS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "q": 3, "j": 3, "e": 4, "g": 4}


class WiringError(RuntimeError):
    """A netlist or a net whose wiring cannot be read."""


@dataclass(frozen=True)
class Wiring:
    path: Path
    farads: dict[str, float]   # every net, in the netlist's own spelling
    total: float
    capacitors: int

    def net(self, name: str) -> tuple[str, float]:
        """A net's own spelling and its farads, found whatever the case, as SPICE reads names."""
        for spelled, farads in self.farads.items():
            if spelled.lower() == name.lower():
                return spelled, farads
        raise WiringError(f"{self.path}: no net {name} in the netlist")

    def largest_first(self) -> list[tuple[str, float]]:
        return sorted(self.farads.items(), key=lambda item: (-item[1], item[0]))


def value(text: str) -> float | None:
    """A SPICE number with its scale (1.2f, 0.5p, 3e-15, 1.2fF), or None."""
    match = VALUE.fullmatch(text)
    if not match:
        return None
    number, scale = match.groups()
    return float(number) * SCALES[scale.lower()] if scale else float(number)


def _cards(path: Path) -> list[tuple[int, list[str]]]:
    """Each card's words with the number of its first line, continuations joined and comments dropped."""
    cards: list[tuple[int, list[str]]] = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = []
        for word in line.split():
            # Magic ends a lone net's capacitor with **FLOATING
            if word.startswith(("*", "$", ";")):
                break
            words.append(word)
        if not words:
            continue
        if words[0].startswith("+"):
            if not cards:
                raise WiringError(f"{path}:{number}: a continuation line with nothing before it")
            rest = [words[0][1:], *words[1:]]
            cards[-1][1].extend(word for word in rest if word)
        else:
            cards.append((number, words))
    return cards


def _nodes(words: list[str]) -> list[str]:
    letter = words[0][0].lower()
    if letter == "x":
        positional = [word for word in words[1:] if "=" not in word]
        return positional[:-1]
    return words[1:1 + TERMINALS.get(letter, 0)]


def read(path: str | Path) -> Wiring:
    """Sum every capacitor on each net, to ground and to other nets alike, and all of them once."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no netlist {path}")

    nets: dict[str, dict[str, str]] = {}       # scope: folded name, spelling
    farads: dict[str, dict[str, float]] = {}   # scope: folded name, farads
    counts: dict[str, int] = {}
    total, summed = 0.0, 0
    scope = ""
    for number, words in _cards(path):
        keyword = words[0].lower()
        names = nets.setdefault(scope, {})
        if keyword == ".subckt":
            if len(words) < 2:
                raise WiringError(f"{path}:{number}: a .subckt line without a name")
            scope = words[1]
            for port in words[2:]:
                if "=" not in port:
                    nets.setdefault(scope, {}).setdefault(port.lower(), port)
            continue
        if keyword == ".ends":
            scope = ""
            continue
        if keyword.startswith("."):
            continue

        for node in _nodes(words):
            names.setdefault(node.lower(), node)
        if keyword[0] != "c":
            continue

        card = " ".join(words)
        if len(words) < 4:
            raise WiringError(f"{path}:{number}: no value in '{card}'")
        farad = value(words[3])
        if farad is None:
            raise WiringError(f"{path}:{number}: cannot read the value {words[3]!r} of '{card}'")
        if len(words) > 4:
            raise WiringError(f"{path}:{number}: words after the value of '{card}'")
        counts[scope] = counts.get(scope, 0) + 1
        sums = farads.setdefault(scope, {})
        first, second = words[1].lower(), words[2].lower()
        # A capacitor with both ends on one net holds no charge, so it is left out
        if first == second:
            continue
        total += farad
        summed += 1
        for node in (first, second):
            sums[node] = sums.get(node, 0.0) + farad

    if not counts:
        raise WiringError(f"{path}: no capacitor in the netlist")
    if len(counts) > 1:
        scopes = ", ".join(name or "the top level" for name in counts)
        raise WiringError(f"{path}: capacitors in more than one subcircuit ({scopes}), so the nets are ambiguous")

    scope = next(iter(counts))
    sums = farads.get(scope, {})
    spelled = {nets[scope][node]: sums.get(node, 0.0) for node in nets[scope]}
    return Wiring(path, spelled, total, summed)


def table(rows: list[tuple[str, float]], wiring: Wiring) -> str:
    width = max([len("net"), *(len(name) for name, _ in rows)])
    lines = [f"{'net':<{width}}  {'fF':>9}"]
    lines += [f"{name:<{width}}  {farads * 1e15:9.2f}" for name, farads in rows]
    count = wiring.capacitors
    lines.append(f"total {wiring.total * 1e15:.2f} fF in {count} capacitor{'s' * (count != 1)}")
    return "\n".join(lines)
