"""Verdicts of the accuracy gates: every expected item present, each within its bound.

A gate passes only when it has every item it expects and each item passes;
a missing item, a NaN or an empty input fails it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable, Iterable, Sequence, TypeVar

T = TypeVar("T")


@dataclass
class Verdict:
    gate: str
    passed: bool
    failures: list[str] = field(default_factory=list)
    worst: object | None = None
    worst_value: float = math.nan

    def summary(self) -> str:
        state = "PASS" if self.passed else "FAIL"
        text = f"{self.gate}: {state}"
        if self.worst is not None:
            text += f", worst {self.worst_value:.4g} at {getattr(self.worst, 'label', self.worst)}"
        if self.failures:
            text += f"; {len(self.failures)} failing: " + "; ".join(self.failures[:10])
        return text


def worst(items: Sequence[T], score: Callable[[T], float]) -> tuple[T | None, float]:
    """The item with the greatest score; NaN counts as greatest."""
    best, best_score = None, -math.inf
    for item in items:
        s = score(item)
        if math.isnan(s):
            return item, s
        if s > best_score:
            best, best_score = item, s
    return best, best_score


def judge(gate: str, items: Sequence[T], passed: Callable[[T], bool], score: Callable[[T], float],
          label: Callable[[T], str], expected: Iterable[str] | None = None) -> Verdict:
    failures = []
    if not items:
        failures.append("no items to judge")
    present = {label(i) for i in items}
    for name in (expected or ()):
        if name not in present:
            failures.append(f"missing {name}")
    for item in items:
        s = score(item)
        if math.isnan(s) or not passed(item):
            failures.append(f"{label(item)}: {s:.4g}")
    top, top_score = worst(items, score)
    return Verdict(gate, not failures, failures, top, top_score)


def median(values: Sequence[float]) -> float:
    if not values:
        raise ValueError("median of no values")
    if any(math.isnan(v) for v in values):
        return math.nan
    s = sorted(values)
    n = len(s)
    return s[n // 2] if n % 2 else 0.5 * (s[n // 2 - 1] + s[n // 2])
