"""Plain-data sweep tasks (one arc, one input edge, one supply) run by a process pool."""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pisublib.characterize import measure, window
from pisublib.characterize.arcs import Arc
from pisublib.characterize.corner import Corner
from pisublib.characterize.grid import Grid
from pisublib.characterize.sweep import PointResult, sweep_arc
from pisublib.kit.netlist import read_subckt


@dataclass(frozen=True)
class SweepTask:
    arc: Arc
    in_edge: str
    corner: Corner
    grid: Grid
    netlist: Path
    thresholds: measure.Thresholds
    run_dir: Path


@dataclass(frozen=True)
class SweepResult:
    task: SweepTask
    points: tuple[PointResult, ...]


def run_task(task: SweepTask) -> SweepResult:
    """Probe the slowest point for the window, sweep the grid in one ngspice process, then sweep
    it again with each point's window and step set from the first pass."""
    sub = read_subckt(task.netlist, task.arc.cell)
    probe = window.probe(sub, task.arc, task.in_edge, task.grid.slews[-1], task.grid.loads[-1],
                         task.corner, task.netlist, task.thresholds, task.run_dir / "probe")
    points = window.grid_points(list(task.grid.slews), list(task.grid.loads),
                                probe.delay + 2 * probe.transition)
    first = sweep_arc(sub, task.arc, task.in_edge, points, task.corner, task.netlist,
                      task.thresholds, task.run_dir / "sweep")
    second = [window.refined(p, r, task.in_edge, task.thresholds) for p, r in zip(points, first)]
    results = sweep_arc(sub, task.arc, task.in_edge, second, task.corner, task.netlist,
                        task.thresholds, task.run_dir / "refine")
    return SweepResult(task, tuple(results))


def run_tasks(tasks: list[SweepTask], jobs: int) -> list[SweepResult]:
    """Results in task order; the first failure is raised (its deck stays in its run folder)."""
    if jobs <= 1:
        return [run_task(t) for t in tasks]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run_task, tasks))
