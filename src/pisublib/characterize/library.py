"""Characterise a set of cells at one corner into pisublib.liberty.data.LibraryData."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from pisublib.characterize import measure
from pisublib.characterize.arcs import Arc, arcs_from_function
from pisublib.characterize.corner import Corner
from pisublib.characterize.grid import Grid
from pisublib.characterize.tables import arc_tables, greatest, pin_capacitance
from pisublib.characterize.tasks import SweepResult, SweepTask, grid_points, run_tasks
from pisublib.characterize.truth import check_function
from pisublib.kit.header import CellView
from pisublib.kit.netlist import read_subckt
from pisublib.liberty.data import CellData, LibraryData, OperatingPoint, PinData

EDGES = ("rise", "fall")


@dataclass
class CellPlan:
    view: CellView
    area: float
    arcs: list[Arc]


def plan_cell(view: CellView, area: float, corner: Corner, netlist: Path, run_dir: Path) -> CellPlan:
    """Check the function against a DC run of the netlist, then derive the arcs from it."""
    sub = read_subckt(netlist, view.name)
    check_function(sub, view.output, view.function, corner, netlist, run_dir / view.name / "truth")
    arcs = arcs_from_function(view.name, view.function, list(view.inputs), view.output)
    return CellPlan(view, area, arcs)


def sweep_tasks(plans: list[CellPlan], corner: Corner, grid: Grid, netlist: Path,
                th: measure.Thresholds, run_dir: Path) -> list[SweepTask]:
    return [SweepTask(arc, edge, corner, grid_points(grid), netlist, th,
                      run_dir / plan.view.name / f"{arc.pin}_{edge}")
            for plan in plans for arc in plan.arcs for edge in EDGES]


def cell_data(plan: CellPlan, results: dict[tuple[str, str], SweepResult], corner: Corner,
              grid: Grid, floor: float | None = None) -> CellData:
    """floor: the output's load floor (characterize.domain), when it has one; otherwise the output's
    min_capacitance is the grid's first load, as the shipped library writes it."""
    pins, arcs = [], []
    for arc in plan.arcs:
        by_edge = {e: results[(arc.pin, e)].points for e in EDGES}
        rise, fall = pin_capacitance(by_edge["rise"], by_edge["fall"], corner.vdd)
        pins.append(PinData(arc.pin, "input", capacitance=greatest(rise, fall), rise_capacitance=rise,
                            fall_capacitance=fall, max_transition=grid.slews[-1]))
        arcs.append(arc_tables(arc, by_edge, grid))
    pins.append(PinData(plan.view.output, "output", function=plan.view.function,
                        max_capacitance=grid.loads[-1],
                        min_capacitance=grid.loads[0] if floor is None else floor, arcs=arcs))
    return CellData(plan.view.name, plan.area, pins)


def characterise(plans: list[CellPlan], corner: Corner, grid: Grid, netlist: Path,
                 th: measure.Thresholds, run_dir: Path, jobs: int, comment: str | None = None,
                 floors: dict[str, float] | None = None) -> tuple[LibraryData, list[SweepResult]]:
    tasks = sweep_tasks(plans, corner, grid, netlist, th, run_dir)
    results = run_tasks(tasks, jobs)
    cells = []
    for plan in plans:
        mine = {(r.task.arc.pin, r.task.in_edge): r for r in results if r.task.arc.cell == plan.view.name}
        cells.append(cell_data(plan, mine, corner, grid, (floors or {}).get(plan.view.name)))
    point = OperatingPoint(corner.liberty_name, 1.0, corner.temperature, corner.vdd)
    return LibraryData(corner.liberty_name, point, cells, comment), results
