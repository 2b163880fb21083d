"""ngspice's spread per (arc, supply, node) from the study's results rows (runs.read_results).

Each key must hold one row for every sample 0 to samples - 1: a sample without a result is an
error naming the arc, supply, node and the samples it lacks, never a smaller count. The mean and
the sample standard deviation (n - 1) of the delay and of the output transition, and sigma over mu.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

KEY = ("cell", "pin", "when", "input_edge", "supply_v", "node")


class SpreadError(ValueError):
    """Results that do not hold every sample of a point."""


@dataclass(frozen=True)
class Spread:
    key: tuple                     # KEY's values
    slew_s: float
    load_f: float
    samples: int
    delay_mean_s: float
    delay_sigma_s: float
    transition_mean_s: float
    transition_sigma_s: float

    @property
    def delay_sigma_over_mu(self) -> float:
        return self.delay_sigma_s / self.delay_mean_s

    @property
    def transition_sigma_over_mu(self) -> float:
        return self.transition_sigma_s / self.transition_mean_s

    @property
    def label(self) -> str:
        cell, pin, when, edge, vdd, node = self.key
        return f"{cell} {pin}{' when ' + when if when else ''} {edge} at {vdd:g} V, {node} node"


def _grouped(rows: list[dict]) -> dict[tuple, list[dict]]:
    out: dict[tuple, list[dict]] = {}
    for r in rows:
        out.setdefault(tuple(r[k] for k in KEY), []).append(r)
    return out


def spreads(rows: list[dict], samples: int) -> list[Spread]:
    """One Spread a key, in the order keys first appear; every key must hold samples 0..samples-1,
    once each, at one input transition and load, every value finite, every transition and the mean
    delay positive."""
    if samples < 2:
        raise SpreadError(f"a spread needs at least two samples, not {samples}")
    if not rows:
        raise SpreadError("no results rows")
    out = []
    for key, group in _grouped(rows).items():
        where = " ".join(str(k) for k in key)
        held = sorted(r["sample"] for r in group)
        if held != list(range(samples)):
            lacking = sorted(set(range(samples)) - set(held))
            raise SpreadError(f"{where}: samples held {len(held)}, lacking {lacking[:8]}"
                              f"{' ...' if len(lacking) > 8 else ''} of 0 to {samples - 1}"
                              f"{'; a sample twice or outside the range' if not lacking else ''}")
        if len({(r["slew_s"], r["load_f"]) for r in group}) != 1:
            raise SpreadError(f"{where}: rows of more than one input transition and load")
        delay = np.array([r["delay_s"] for r in group], dtype=float)
        trans = np.array([r["transition_s"] for r in group], dtype=float)
        if not all(map(math.isfinite, [*delay, *trans])) or not np.all(trans > 0):
            raise SpreadError(f"{where}: a delay that is not finite or a transition that is not positive")
        if not delay.mean() > 0:
            raise SpreadError(f"{where}: mean delay {delay.mean():.4g} s is not positive: no sigma over mu")
        out.append(Spread(key, group[0]["slew_s"], group[0]["load_f"], samples, float(delay.mean()),
                          float(delay.std(ddof=1)), float(trans.mean()), float(trans.std(ddof=1))))
    return out
