"""The declared domain of a library: the load floor written as min_capacitance.

Below threshold a slow input and a light load give delays that change sign:
the output crosses its 50 % level before the input does. Near that zero line
no table meets the specification's relative bound (the value goes to zero,
the interpolation error does not), and its 2 ps term is far below the time
scale there. So the library declares where its tables hold, with Liberty's
own design-rule attribute that OpenSTA checks: min_capacitance on a cell's
output pin.

The floor is measured. Every arc and input edge of a cell runs at the grid's
largest input transition over probe loads across the first load interval
(its geometric subdivision, PROBE_DEPTH times); the cell's floor is the
smallest probe load at and above which every one of its delays is positive.
A floor above the grid's first load is inserted into the load index and
written as min_capacitance on the cell's output; the unseen-points gate then
covers loads from it up, and the points below it are run and listed on the
unmet list with their errors. The probe runs the largest input transition
only, because there the zero line reaches its largest load in every arc
measured so far; the gate, which runs the whole declared domain, is what
would show a case where that does not hold.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from pisublib.characterize import measure
from pisublib.characterize.arcs import Arc
from pisublib.characterize.corner import Corner
from pisublib.characterize.grid import Grid, geometric_midpoint
from pisublib.characterize.sweep import Cost
from pisublib.characterize.tasks import SweepResult, SweepTask, run_tasks

PROBE_DEPTH = 3            # 2**3 + 1 = 9 probe loads across the first load interval
EDGES = ("rise", "fall")


class DomainError(RuntimeError):
    """A probe whose delays leave no floor inside the first load interval."""


@dataclass(frozen=True)
class SignProbe:
    """Delays of one arc and input edge at the largest input transition, over the probe loads."""
    cell: str
    pin: str
    in_edge: str
    slew: float
    loads: tuple[float, ...]
    delays: tuple[float, ...]
    state: str = ""                  # the side-input state (arcs.Arc.condition) when it has side inputs

    def first_positive_run(self) -> int:
        """Index of the first probe load from which every delay is positive."""
        last_bad = max((k for k, d in enumerate(self.delays) if not d > 0), default=-1)
        return last_bad + 1


@dataclass
class Domain:
    floors: dict[str, float]         # cell -> min_capacitance, F (only cells whose floor is above the first load)
    probes: list[SignProbe]
    cost: Cost


def probe_loads(loads: tuple[float, ...], depth: int = PROBE_DEPTH) -> tuple[float, ...]:
    """The first load interval and its geometric midpoints, depth levels deep."""
    points = [loads[0], loads[1]]
    for _ in range(depth):
        points = sorted(set(points) | {geometric_midpoint(a, b) for a, b in zip(points, points[1:])})
    return tuple(points)


def cell_floor(probes: list[SignProbe]) -> float:
    """The smallest probe load at and above which every delay of the cell's probes is positive."""
    if not probes:
        raise DomainError("no probes to set a floor from")
    start = max(p.first_positive_run() for p in probes)
    loads = probes[0].loads
    if start >= len(loads):
        bad = [f"{p.cell} {p.pin} input {p.in_edge}" for p in probes if p.first_positive_run() >= len(loads)]
        raise DomainError(f"delay not positive at the end of the first load interval ({loads[-1]:.4g} F) "
                          f"at input transition {probes[0].slew:.4g} s: {', '.join(bad)}")
    return loads[start]


def _cell_grid(grids, cell: str) -> Grid:
    return grids if isinstance(grids, Grid) else grids[cell]


def _name(task: SweepTask) -> str:
    return f"{task.arc.label} input {task.in_edge}"


def paired(tasks: list[SweepTask], results: list[SweepResult]) -> list[tuple[SweepTask, SweepResult]]:
    """Each probe task with its result: one result a task, in task order, one delay a probe load
    (the refinement checks its runs alike); anything else raises DomainError naming the tasks with
    no result, or the task short of delays."""
    want = [(t.arc, t.in_edge) for t in tasks]
    have = [(r.task.arc, r.task.in_edge) for r in results]
    if have != want:
        missing = [_name(t) for t, key in zip(tasks, want) if key not in have]
        extra = [_name(r.task) for r, key in zip(results, have) if key not in want]
        raise DomainError(f"load-floor probe: {len(results)} results for {len(tasks)} tasks; "
                          f"no result for: {', '.join(missing) or 'none'}; not asked for: {', '.join(extra) or 'none'}"
                          + ("" if missing or extra else "; results out of task order"))
    for task, result in zip(tasks, results):
        if len(result.points) != len(task.points):
            raise DomainError(f"load-floor probe {_name(task)}: {len(result.points)} results for "
                              f"{len(task.points)} probe loads")
    return list(zip(tasks, results))


def probe_signs(arcs: list[Arc], corner: Corner, grids: Grid | dict[str, Grid], netlist: Path,
                th: measure.Thresholds, run_dir: Path, jobs: int, run=run_tasks,
                depth: int = PROBE_DEPTH) -> tuple[list[SignProbe], Cost]:
    """Every arc and input edge at its grid's largest input transition over the probe loads of its
    grid's first load interval (depth levels of geometric midpoints). grids: one grid for every
    cell, or each cell's own (cell -> grid)."""
    tasks = []
    for a in arcs:
        grid = _cell_grid(grids, a.cell)
        slew, loads = grid.slews[-1], probe_loads(grid.loads, depth)
        tasks += [SweepTask(a, e, corner, tuple((slew, c) for c in loads), netlist, th,
                            run_dir / a.cell / f"{a.tag}_{e}") for e in EDGES]
    probes, cost = [], Cost()
    for task, result in paired(tasks, run(tasks, jobs)):
        probes.append(SignProbe(task.arc.cell, task.arc.pin, task.in_edge, task.points[0][0],
                                tuple(c for _, c in task.points), tuple(p.delay for p in result.points),
                                task.arc.condition if task.arc.side else ""))
        cost.add(result.cost)
    return probes, cost


def measure_domain(arcs: list[Arc], corner: Corner, grids: Grid | dict[str, Grid], netlist: Path,
                   th: measure.Thresholds, run_dir: Path, jobs: int, run=run_tasks) -> Domain:
    """The probe (probe_signs) and each cell's floor; a cell with no floor inside the first load
    interval raises DomainError."""
    probes, cost = probe_signs(arcs, corner, grids, netlist, th, run_dir, jobs, run)
    floors = {}
    for cell in dict.fromkeys(a.cell for a in arcs):
        floor = cell_floor([p for p in probes if p.cell == cell])
        if floor > _cell_grid(grids, cell).loads[0]:
            floors[cell] = floor
    return Domain(floors, probes, cost)


def with_floors(grid: Grid, floors: dict[str, float]) -> Grid:
    """The grid with the given floors inserted into its load index (pass the floors of its own cells)."""
    loads = sorted(set(grid.loads) | set(floors.values()))
    return Grid(grid.template, grid.slews, tuple(loads), grid.slew_factor)
