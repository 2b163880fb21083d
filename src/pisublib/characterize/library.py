"""Characterise a set of cells at one corner into pisublib.liberty.data.LibraryData.

Each cell's input pins are measured state by state (characterize.arcs: one sweep a sensitising
state and input edge, on the cell's own grid); the timing groups are written from the states they
stand for, the greatest value of their states at each point.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from pisublib.characterize import measure
from pisublib.characterize.arcs import EDGES, Arc, TimingArc, arc_states, timing_arcs
from pisublib.characterize.corner import Corner
from pisublib.characterize.grid import Grid
from pisublib.characterize.tables import group_tables, greatest, state_matrices, state_pin_capacitance
from pisublib.characterize.sweep import PointResult
from pisublib.characterize.tasks import SweepResult, SweepTask, grid_points, run_tasks
from pisublib.characterize.truth import check_function
from pisublib.kit import switch_level
from pisublib.kit.header import CellView
from pisublib.kit.netlist import Subckt, read_subckt
from pisublib.liberty.data import CellData, LibraryData, OperatingPoint, PinData


@dataclass
class CellPlan:
    view: CellView
    area: float
    arcs: list[Arc]                  # every sensitising state of every input pin: what is measured
    groups: list[TimingArc]          # the timing groups written from them


def state_network(sub: Subckt, arc: Arc) -> tuple[frozenset, frozenset]:
    """A state's drive networks with its pin low and high (kit.switch_level)."""
    side = dict(arc.side)
    return tuple(switch_level.drive_network(sub, arc.output, {**side, arc.pin: level}) for level in (False, True))


def plan_cell(view: CellView, area: float, corner: Corner, netlist: Path, run_dir: Path) -> CellPlan:
    """Check the function against a DC run of the netlist, then derive the states and groups from it."""
    sub = read_subckt(netlist, view.name)
    check_function(sub, view.output, view.function, corner, netlist, run_dir / view.name / "truth")
    states = arc_states(view.name, view.function, list(view.inputs), view.output)
    groups = timing_arcs(states, lambda a: state_network(sub, a))
    return CellPlan(view, area, states, groups)


GridOf = Grid | dict[str, Grid]


def cell_grid(grids: GridOf, cell: str) -> Grid:
    """The grid of one cell: a single grid serves every cell, a mapping names each cell's."""
    if isinstance(grids, Grid):
        return grids
    if cell not in grids:
        raise KeyError(f"no index grid for cell {cell}; grids for {sorted(grids)}")
    return grids[cell]


def sweep_tasks(plans: list[CellPlan], corner: Corner, grids: GridOf, netlist: Path,
                th: measure.Thresholds, run_dir: Path) -> list[SweepTask]:
    return [SweepTask(arc, edge, corner, grid_points(cell_grid(grids, plan.view.name)), netlist, th,
                      run_dir / plan.view.name / f"{arc.tag}_{edge}")
            for plan in plans for arc in plan.arcs for edge in EDGES]


def input_pins(plan: CellPlan, results: dict[tuple[Arc, str], SweepResult], corner: Corner,
               grid: Grid) -> list[PinData]:
    """Every input pin with the greatest capacitance of its states, on each edge."""
    pins = []
    for name in plan.view.inputs:
        states = [a for a in plan.arcs if a.pin == name]
        rise, fall = state_pin_capacitance([(results[(a, "rise")].points, results[(a, "fall")].points)
                                            for a in states], corner.vdd)
        pins.append(PinData(name, "input", capacitance=greatest(rise, fall), rise_capacitance=rise,
                            fall_capacitance=fall, max_transition=grid.slews[-1]))
    return pins


def cell_data(plan: CellPlan, results: dict[tuple[Arc, str], SweepResult], corner: Corner,
              grid: Grid, floor: float | None = None) -> CellData:
    """results: (state, input edge) -> its sweep. floor: the output's load floor
    (characterize.domain), when it has one; otherwise the output's min_capacitance is the grid's
    first load, as the shipped library writes it."""
    matrices: dict[Arc, dict[str, np.ndarray]] = {
        a: state_matrices(a, {e: results[(a, e)].points for e in EDGES}, grid) for a in plan.arcs}
    arcs = [group_tables(g, matrices, grid) for g in plan.groups]
    pins = input_pins(plan, results, corner, grid)
    pins.append(PinData(plan.view.output, "output", function=plan.view.function,
                        max_capacitance=grid.loads[-1],
                        min_capacitance=grid.loads[0] if floor is None else floor, arcs=arcs))
    return CellData(plan.view.name, plan.area, pins)


Known = dict[tuple[Arc, str], dict[tuple[float, float], PointResult]]


def run_unknown(tasks: list[SweepTask], jobs: int, known: Known) -> list[SweepResult]:
    """Each task's points: those known runs hold (the refinement's, at the same state, edge, input
    transition and load) taken as they are, the rest run; the cost is that of the runs made."""
    todo = [replace(t, points=tuple(p for p in t.points if p not in known.get((t.arc, t.in_edge), {})))
            for t in tasks]
    ran = iter(run_tasks([t for t in todo if t.points], jobs))
    results = []
    for task, rest in zip(tasks, todo):
        new = next(ran) if rest.points else SweepResult(rest, ())
        found = {**known.get((task.arc, task.in_edge), {}), **dict(zip(rest.points, new.points))}
        results.append(SweepResult(task, tuple(found[p] for p in task.points), new.cost))
    return results


def characterise(plans: list[CellPlan], corner: Corner, grids: GridOf, netlist: Path,
                 th: measure.Thresholds, run_dir: Path, jobs: int, comment: str | None = None,
                 floors: dict[str, float] | None = None, known: Known | None = None,
                 name: str | None = None, point: OperatingPoint | None = None
                 ) -> tuple[LibraryData, list[SweepResult]]:
    """known: points already run (the refinement's); only the grid's other points run. name: the
    library's (default the corner's plain name); point: its operating_conditions (default one named
    by the library, process 1, at the corner's temperature and supply)."""
    tasks = sweep_tasks(plans, corner, grids, netlist, th, run_dir)
    results = run_unknown(tasks, jobs, known or {})
    cells = []
    for plan in plans:
        mine = {(r.task.arc, r.task.in_edge): r for r in results if r.task.arc.cell == plan.view.name}
        cells.append(cell_data(plan, mine, corner, cell_grid(grids, plan.view.name),
                               (floors or {}).get(plan.view.name)))
    name = name or corner.liberty_name
    point = point or OperatingPoint(name, 1.0, corner.temperature, corner.vdd)
    return LibraryData(name, point, cells, comment), results
