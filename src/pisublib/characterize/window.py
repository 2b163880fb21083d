"""How long each transient runs, and how fine its steps are.

A probe at the slowest grid point sets the first pass's tails.

The probe runs the arc at the largest input transition and load with a first
tail guessed from the supply (sub-threshold current falls about tenfold per
0.28 V below 1.2 V); sweep_arc's fixed retries stretch it fourfold at a time.
Every point's tail is then the probe's settle time scaled by its load, with a
threefold margin; a point that still does not settle is retried by sweep_arc.
That first pass sets each point's own window and step for the second, whose
measurements are the ones kept: its tail covers the measured output edge
twice over and its largest step is the measured output transition over
STEPS_PER_EDGE.
"""
from __future__ import annotations

import math
from pathlib import Path

from pisublib.characterize import measure
from pisublib.characterize.arcs import Arc
from pisublib.characterize.corner import Corner
from pisublib.characterize.sweep import Cost, Point, PointResult, sweep_arc
from pisublib.kit.netlist import Subckt

MARGIN = 3.0
FIRST_GUESS_AT_1P2V = 0.5e-9
STEPS_PER_EDGE = 40


def first_tail_guess(vdd: float) -> float:
    return FIRST_GUESS_AT_1P2V * math.exp(max(0.0, 1.2 - vdd) / 0.12)


def probe(subckt: Subckt, arc: Arc, in_edge: str, slew: float, load: float, corner: Corner,
          netlist: Path, th: measure.Thresholds, run_dir: Path, cost: Cost | None = None) -> PointResult:
    point = Point(slew, load, first_tail_guess(corner.vdd))
    return sweep_arc(subckt, arc, in_edge, [point], corner, netlist, th, run_dir, cost)[0]


def first_pass_points(points: list[tuple[float, float]], settle: float) -> list[Point]:
    """(input transition, load) pairs with the first pass's tails; settle: the probe's delay plus
    two transitions at the largest load."""
    cmax = max(c for _, c in points)
    c0 = 0.1 * cmax
    return [Point(s, c, MARGIN * settle * (c + c0) / (cmax + c0)) for s, c in points]


def refined(point: Point, first: PointResult, in_edge: str, th: measure.Thresholds) -> Point:
    """The second pass's window and step for a point, from its first-pass measurement."""
    tfull = measure.ramp_full_time(point.slew, in_edge, th)
    out_full = measure.ramp_full_time(first.transition, first.out_edge, th)
    out_end = 0.5 * tfull + first.delay + out_full
    tail = max(out_end - tfull, 0.0) + 2.0 * out_full
    return Point(point.slew, point.load, tail, first.transition / STEPS_PER_EDGE)
