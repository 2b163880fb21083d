"""Sweep results -> Liberty tables and pin capacitances (pisublib.liberty.data, SI)."""
from __future__ import annotations

import math

import numpy as np

from pisublib.characterize.arcs import Arc, TimingArc
from pisublib.characterize.grid import Grid
from pisublib.characterize.sweep import PointResult
from pisublib.liberty.data import ArcData, TableData

DELAY_KIND = {"rise": "cell_rise", "fall": "cell_fall"}
TRANSITION_KIND = {"rise": "rise_transition", "fall": "fall_transition"}
TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


GRID_TOLERANCE = 1e-9      # relative: a point's slew and load against its grid node (no absolute term,
                           # which at seconds and farads would accept any point)


class TableError(ValueError):
    """Sweep results that do not fill a table."""


def _matrix(points: tuple[PointResult, ...], grid: Grid, what: str) -> list[list[float]]:
    n1, n2 = len(grid.slews), len(grid.loads)
    if len(points) != n1 * n2:
        raise TableError(f"{len(points)} points for a {n1}x{n2} table")
    values = np.array([getattr(p, what) for p in points], dtype=float).reshape(n1, n2)
    for k, p in enumerate(points):
        i, j = divmod(k, n2)
        if not (math.isclose(p.slew, grid.slews[i], rel_tol=GRID_TOLERANCE)
                and math.isclose(p.load, grid.loads[j], rel_tol=GRID_TOLERANCE)):
            raise TableError(f"point {k} is at ({p.slew:g}, {p.load:g}), not on the grid")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{what} has a value that is not finite")
    return values.tolist()


def state_matrices(arc: Arc, by_edge: dict[str, tuple[PointResult, ...]], grid: Grid) -> dict[str, np.ndarray]:
    """One state's tables, by kind (cell_rise, rise_transition, ...): by_edge is input edge -> its
    points on the grid; the tables are named by the output edge the state gives."""
    out = {}
    for in_edge, points in sorted(by_edge.items()):
        out_edge = arc.output_edge(in_edge)
        if any(p.out_edge != out_edge for p in points):
            raise TableError(f"{arc.label}: input {in_edge} did not always give output {out_edge}")
        for kind, what in ((DELAY_KIND[out_edge], "delay"), (TRANSITION_KIND[out_edge], "transition")):
            out[kind] = np.asarray(_matrix(points, grid, what))
    return out


def worst_of(tables: list[np.ndarray]) -> np.ndarray:
    """The greatest value at each point of tables of one shape (a group's worst case)."""
    if not tables:
        raise TableError("the worst of no tables")
    shapes = {t.shape for t in tables}
    if len(shapes) != 1:
        raise TableError(f"tables of different shapes {sorted(shapes)}")
    return np.max(np.stack(tables), axis=0)


def group_tables(group: TimingArc, states: dict[Arc, dict[str, np.ndarray]], grid: Grid) -> ArcData:
    """A timing group's tables: at each point the greatest value of its states (one state: its own)."""
    data = ArcData(related_pin=group.pin, timing_sense=group.sense, when=group.when)
    for kind in TABLE_KINDS:
        found = [states[a][kind] for a in group.states if kind in states[a]]
        if len(found) != len(group.states):
            raise TableError(f"{group.label}: {kind} is missing for {len(group.states) - len(found)} of its states")
        data.tables[kind] = TableData(grid.template, list(grid.slews), list(grid.loads), worst_of(found).tolist())
    return data


def arc_tables(arc: Arc, by_edge: dict[str, tuple[PointResult, ...]], grid: Grid) -> ArcData:
    """One state as its own timing group (by_edge: input edge -> its points)."""
    group = TimingArc(arc.cell, arc.pin, arc.output, arc.sense, None, (arc,))
    return group_tables(group, {arc: state_matrices(arc, by_edge, grid)}, grid)


def pin_capacitance(points_rise: tuple[PointResult, ...], points_fall: tuple[PointResult, ...],
                    vdd: float) -> tuple[float, float]:
    """(rise_capacitance, fall_capacitance) of an input pin at supply vdd: the mean over the
    grid of each point's charge-to-threshold capacitance (PointResult.input_capacitance: the
    charge into the pin until the input crossed its input_threshold_pct, over the voltage it
    covered; measure.threshold_capacitance). A mean that is not positive raises: the current
    into the pin is -i(vin), ngspice's i(vin) being positive into the source's + terminal.
    """
    if not (points_rise and points_fall):
        raise TableError(f"input capacitance at {vdd:g} V: {len(points_rise)} rising and "
                         f"{len(points_fall)} falling points")
    rise = float(np.mean([p.input_capacitance for p in points_rise]))
    fall = float(np.mean([p.input_capacitance for p in points_fall]))
    if not (rise > 0 and fall > 0):
        raise TableError(f"input capacitance at {vdd:g} V is not positive (wrong sign of the input "
                         f"current?): rise {rise:g} F, fall {fall:g} F")
    return rise, fall


def state_pin_capacitance(states: list[tuple[tuple[PointResult, ...], tuple[PointResult, ...]]],
                          vdd: float) -> tuple[float, float]:
    """(rise_capacitance, fall_capacitance) of a pin with several sensitising states (each its
    (rising-input points, falling-input points)): per edge the greatest of the states' means
    (pin_capacitance), the load a driver sees at its worst."""
    if not states:
        raise TableError(f"input capacitance at {vdd:g} V: no state")
    pairs = [pin_capacitance(rise, fall, vdd) for rise, fall in states]
    rise = pairs[0][0]
    fall = pairs[0][1]
    for r, f in pairs[1:]:
        rise, fall = greatest(rise, r), greatest(fall, f)
    return rise, fall


def greatest(a: float, b: float) -> float:
    """capacitance is written as the greater of rise_capacitance and fall_capacitance."""
    return a if a >= b else b
