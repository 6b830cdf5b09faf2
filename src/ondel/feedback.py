"""The loop bench with a feedback divider, benches/loop_feedback.spice, on a block of any name."""

from __future__ import annotations

import math
import re
from pathlib import Path

from ondel import bench
from ondel.description import NAME_PATTERN

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "loop_feedback.spice"
FIGURES = ("dc_gain_db", "ugf_mhz", "phase_margin_deg", "supply_current_ua")
POSITIVE = ("ugf_mhz", "supply_current_ua")
DUT = re.compile(r"^(?P<head>Xdut\s+inp\s+inn\s+out\s+vdd\s+vss\s+)(?P<block>\S+)\s*$", re.IGNORECASE)


class FeedbackError(RuntimeError):
    """A deck, block or run that the feedback bench cannot use."""


def named(text: str, block: str) -> str:
    """The deck with block on its one Xdut line."""
    if not isinstance(block, str) or not NAME_PATTERN.match(block):
        raise FeedbackError(f"block {block!r} is not a SPICE identifier")
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if DUT.match(line.strip())]
    if len(found) != 1:
        raise FeedbackError(f"the deck has {len(found)} lines 'Xdut inp inn out vdd vss BLOCK', not one")
    index = found[0]
    lines[index] = DUT.match(lines[index].strip())["head"] + block
    return "\n".join(lines) + "\n"


def _feedback(value: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value <= 1:
        raise FeedbackError(f"feedback = {value!r} must be greater than 0 and at most 1")
    return float(value)


def read(found: dict[str, float], where: str) -> dict[str, float]:
    """The four figures of a run, each a finite number, and positive where it can only be."""
    return bench.required(found, FIGURES, POSITIVE, where, FeedbackError)


def measure(netlists: list[str | Path], block: str, folder: str | Path, *, feedback: float, cload: float,
            process: str = "tt", passives: str = "typical", vdd: float = 1.8, temp: float = 27,
            deck: str | Path = DECK, timeout: float | None = 600.0) -> dict[str, float]:
    """The loop of block at one point, fed back through feedback, with cload (F) on out."""
    folder = Path(folder)
    feedback = _feedback(feedback)
    if isinstance(cload, bool) or not isinstance(cload, (int, float)) or not math.isfinite(cload) or not cload > 0:
        raise FeedbackError(f"cload = {cload!r} F must be positive and finite")
    deck = Path(deck)
    if not deck.is_file():
        raise FeedbackError(f"no deck {deck}")
    folder.mkdir(parents=True, exist_ok=True)
    placed = folder / "loop_feedback.spice"
    placed.write_text(named(deck.read_text(), block))

    where = f"{block} at {process}/{passives} {temp:g} C {vdd:g} V, feedback {feedback:g}"
    try:
        text = bench.render(placed, netlists, process=process, passives=passives, vdd=vdd, temp=temp,
                            params={"cload": f"{cload:.10g}", "feedback": f"{feedback:.10g}"})
        found = bench.run(text, folder, "loop", timeout=timeout)
    except bench.BenchError as error:
        raise FeedbackError(f"{where}: {error}") from None
    return read(found, where)
