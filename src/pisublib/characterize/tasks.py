"""Plain-data sweep tasks (one arc, one input edge, one supply, a list of points) run by a process pool."""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from pisublib.characterize import measure, window
from pisublib.characterize.arcs import Arc
from pisublib.characterize.corner import Corner
from pisublib.characterize.grid import Grid
from pisublib.characterize.sweep import Cost, PointResult, sweep_arc
from pisublib.kit.netlist import read_subckt


@dataclass(frozen=True)
class SweepTask:
    arc: Arc
    in_edge: str
    corner: Corner
    points: tuple[tuple[float, float], ...]    # (input transition s, load F); row-major for a grid
    netlist: Path
    thresholds: measure.Thresholds
    run_dir: Path


@dataclass(frozen=True)
class SweepResult:
    task: SweepTask
    points: tuple[PointResult, ...]
    cost: Cost = field(default_factory=Cost)


def grid_points(grid: Grid) -> tuple[tuple[float, float], ...]:
    """Every node of the grid, row-major: index_1 (input transition) outer, index_2 (load) inner."""
    return tuple((s, c) for s in grid.slews for c in grid.loads)


def run_task(task: SweepTask) -> SweepResult:
    """Probe the slowest point for the window, sweep the points in one ngspice process, then sweep
    them again with each point's window and step set from the first pass."""
    if not task.points:
        raise ValueError(f"{task.arc.label} input {task.in_edge}: a sweep task with no points")
    cost = Cost()
    sub = read_subckt(task.netlist, task.arc.cell)
    slowest = (max(s for s, _ in task.points), max(c for _, c in task.points))
    probe = window.probe(sub, task.arc, task.in_edge, *slowest, task.corner, task.netlist,
                         task.thresholds, task.run_dir / "probe", cost)
    points = window.first_pass_points(list(task.points), probe.delay + 2 * probe.transition)
    first = sweep_arc(sub, task.arc, task.in_edge, points, task.corner, task.netlist,
                      task.thresholds, task.run_dir / "sweep", cost)
    second = [window.refined(p, r, task.in_edge, task.thresholds) for p, r in zip(points, first)]
    results = sweep_arc(sub, task.arc, task.in_edge, second, task.corner, task.netlist,
                        task.thresholds, task.run_dir / "refine", cost)
    return SweepResult(task, tuple(results), cost)


def run_tasks(tasks: list[SweepTask], jobs: int) -> list[SweepResult]:
    """Results in task order; the first failure is raised (its deck stays in its run folder)."""
    if jobs <= 1:
        return [run_task(t) for t in tasks]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run_task, tasks))
