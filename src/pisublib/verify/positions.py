"""Fixed lists of off-grid positions at which direct runs judge a table.

A position is a cell of the grid (slew interval i, load interval j) and a
fraction along each axis of that cell, so a point lies off every grid line:
the refinement pass (which runs on grid lines) and the domain probe (on the
largest input transition) never run one. The cells are chosen from the
grid's shape alone: the diagonal and the anti-diagonal walked over the
longer axis (each interval of each axis holds at least one point), the four
corner cells of the table, and a diagonal shifted by half the load axis
when that leaves fewer than a list's minimum. Fractions are taken in turn
from the list's own set. A grid with no more cells than the minimum (a
scaled library whose declared load floor leaves one or two load intervals)
has every cell, each at more than one of the list's fraction pairs until the
minimum is reached or the pairs run out.

Two lists run at different points of the job and never share a point: the
leave-out check (on the candidate library, before it is written; arcs that
miss are left out) and the unseen-points gate (on the written library).
Their fraction pairs are disjoint.
"""
from __future__ import annotations

from dataclasses import dataclass


class PositionError(ValueError):
    """A grid too small for a list, or a position outside its grid."""


@dataclass(frozen=True)
class Position:
    slew_interval: int
    slew_fraction: float
    load_interval: int
    load_fraction: float


@dataclass(frozen=True)
class PositionList:
    name: str
    fractions: tuple[tuple[float, float], ...]     # (slew fraction, load fraction), used in turn
    minimum: int                                   # points a table at least
    every_cell: bool = False                       # every cell of the grid, not the walk's


GATE = PositionList("unseen-points gate", ((0.5, 0.5), (0.3, 0.7), (0.7, 0.3)), 16)
LEAVE_OUT = PositionList("leave-out check", ((0.4, 0.6), (0.6, 0.4), (0.2, 0.2)), 16)
# scale's leave-out check runs this list beside LEAVE_OUT (its fractions are neither the gate's nor
# LEAVE_OUT's): an arc of scale has to meet the bound at twice the leave-out points to be written.
LEAVE_OUT_SECOND = PositionList("leave-out check, second list", ((0.8, 0.8), (0.15, 0.85), (0.85, 0.15)), 16)
# and this one, one point in every cell of the grid, at its own supplies
LEAVE_OUT_EVERY_CELL = PositionList("leave-out check, every cell", ((0.65, 0.35),), 1, every_cell=True)
OUTSIDE = PositionList("outside the declared domain", ((0.5, 0.5), (0.3, 0.7), (0.7, 0.3)), 1)


def grid_cells(n_slew: int, n_load: int, minimum: int) -> list[tuple[int, int]]:
    """Cells (slew interval, load interval) of a grid with n_slew x n_load intervals; every cell when
    the grid has fewer than the minimum."""
    if n_slew < 1 or n_load < 1:
        raise PositionError(f"a grid of {n_slew} x {n_load} intervals has no cell")
    if n_slew * n_load <= minimum:
        return [(i, j) for i in range(n_slew) for j in range(n_load)]
    walk = max(n_slew, n_load)
    cells = [(k % n_slew, k % n_load) for k in range(walk)]
    cells += [(k % n_slew, (n_load - 1 - k) % n_load) for k in range(walk)]
    cells += [(0, 0), (0, n_load - 1), (n_slew - 1, 0), (n_slew - 1, n_load - 1)]
    unique = sorted(set(cells))
    if len(unique) < minimum:
        shifted = [(k % n_slew, (k + n_load // 2) % n_load) for k in range(walk)]
        unique = sorted(set(unique) | set(shifted))
    if len(unique) < minimum:
        raise PositionError(f"a grid of {n_slew} x {n_load} intervals gives {len(unique)} cells, "
                            f"fewer than {minimum}")
    return unique


def positions(plan: PositionList, n_slew: int, n_load: int) -> list[Position]:
    """The list's positions on a grid: its cells, fractions taken in turn. A grid with fewer cells
    than the list's minimum (a domain cut short by a high load floor) has every cell at every
    fraction pair of the list, in turn, until the minimum is reached (at most each pair once a cell)."""
    out = []
    cells = ([(i, j) for i in range(n_slew) for j in range(n_load)] if plan.every_cell
             else grid_cells(n_slew, n_load, plan.minimum))
    rounds = 1 if plan.every_cell else min(len(plan.fractions), -(-plan.minimum // len(cells)))
    for r in range(rounds):
        for k, (i, j) in enumerate(cells):
            slew_fraction, load_fraction = plan.fractions[(k + r) % len(plan.fractions)]
            out.append(Position(i, slew_fraction, j, load_fraction))
    return out


def point_at(axis: list[float], interval: int, fraction: float) -> float:
    if not 0 <= interval < len(axis) - 1 or not 0 < fraction < 1:
        raise PositionError(f"no interval {interval} at fraction {fraction} on an axis of {len(axis)}")
    return axis[interval] + fraction * (axis[interval + 1] - axis[interval])


def points(plan: PositionList, slews: list[float], loads: list[float]) -> list[tuple[float, float]]:
    """(input transition, load) of every position of the list on the grid slews x loads."""
    return [(point_at(slews, p.slew_interval, p.slew_fraction), point_at(loads, p.load_interval, p.load_fraction))
            for p in positions(plan, len(slews) - 1, len(loads) - 1)]
