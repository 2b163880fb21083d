"""Plain-data sweep tasks (one arc, one input edge, one supply, a list of points) run by a process pool.

A task runs as a probe at its slowest point (window.probe: the first pass's windows) and then its
points in work units of a few consecutive points. Each unit runs the first pass of its points and
the kept second pass (window.refined) in ngspice processes of its own, in a run folder of its own
under the task's (points_<first>_<last>/sweep and /refine); the probe runs in the task's probe/.
Every unit's first-pass windows come from its task's one probe, scaled by the load over the whole
task's largest (window.first_pass_points on all the task's points), so a point is run with the
same deck lines whatever unit it falls in.

A task with hints (the refinement's training points: each point's delay and transition interpolated
from the two nodes around it on its grid line) needs no probe and no first pass: each point runs once,
with the window and step window.refined sets from its hint, and that run is kept (a hint far off
makes the measurement fail and sweep_arc's retries stretch the window). Measured on sg13g2_nand2_1 at
1.20 and 0.30 V with hints 20 % off, the values agree with the two-pass run within 0.2 %
(tests/test_hints.py).

All probes and units of one call share one process pool, without a barrier between them: every
probe is queued first; then, whenever fewer items than workers are in the pool, the next unit is
cut from the first probed task with points left (Assembly.cut): the call's points left over the
workers, at least MIN_UNIT_POINTS, at most what the task has left. Units are large while much is
left and small at the call's end, so the workers end together (guided self-scheduling); the sizes
are counts, never times. The results are put back together per task: its points in the task's
order, its Cost the probe's plus its units' (added in unit order). A point's result does not depend
on its unit: a split run gives the same numbers as a run of one unit a task (tests/test_tasks.py).

Finer units fill the pool but cost CPU: each unit starts two ngspice processes, about 0.2 CPU s
each, as much as four points at 1.2 V. How the rule was chosen: whole characterise runs of the 3
cells at 1.20 and 0.30 V on 8 workers (a machine shared with other jobs), the workers' occupancy in
the pool calls (wall seconds of the probes and units over the calls' wall seconds times workers):
one pool item a task (before the split) 0.79; fixed units of a call's points over 4 a worker, at
least 10, 0.92 (402 units); over 8 a worker, at least 6, 0.96 (672 units); this rule with a least of
10 points, 0.96 and 0.97 (357 units). The measured CPU seconds of those units, re-split and
replayed on 8 idle workers, put this rule's span about 6 % below fixed units of 4 a worker, and a
least of 10 points a little below 4 or 6.
"""
from __future__ import annotations

import math
from concurrent.futures import FIRST_COMPLETED, Future, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from pisublib.characterize import measure, window
from pisublib.characterize.arcs import Arc
from pisublib.characterize.corner import Corner
from pisublib.characterize.grid import Grid
from pisublib.characterize.sweep import CharacterisationError, Cost, Point, PointResult, sweep_arc
from pisublib.kit.netlist import Subckt, read_subckt
from pisublib.progress import bar

MIN_UNIT_POINTS = 10


@dataclass(frozen=True)
class SweepTask:
    arc: Arc
    in_edge: str
    corner: Corner
    points: tuple[tuple[float, float], ...]    # (input transition s, load F); row-major for a grid
    netlist: Path
    thresholds: measure.Thresholds
    run_dir: Path
    # each point's expected delay, transition and output edge (the refinement's training points,
    # interpolated from the nodes around them): the point then runs once, with the window and step
    # window.refined sets from its hint, and no probe or first pass
    hints: tuple[PointResult, ...] | None = None


@dataclass(frozen=True)
class SweepResult:
    task: SweepTask
    points: tuple[PointResult, ...]
    cost: Cost = field(default_factory=Cost)


@dataclass(frozen=True)
class Probe:
    """A task's probe at its slowest point (None for a hinted task), and the cell's subcircuit its
    units reuse."""
    result: PointResult | None
    cost: Cost
    subckt: Subckt


@dataclass(frozen=True)
class Unit:
    """Consecutive points of one task, from index start, with their first-pass windows."""
    task: SweepTask
    subckt: Subckt
    start: int
    points: tuple[Point, ...]
    single: bool = False              # the points hold their final windows: one pass, kept

    @property
    def run_dir(self) -> Path:
        return self.task.run_dir / f"points_{self.start:03d}_{self.start + len(self.points) - 1:03d}"


def grid_points(grid: Grid) -> tuple[tuple[float, float], ...]:
    """Every node of the grid, row-major: index_1 (input transition) outer, index_2 (load) inner."""
    return tuple((s, c) for s in grid.slews for c in grid.loads)


def slowest(task: SweepTask) -> tuple[float, float]:
    return max(s for s, _ in task.points), max(c for _, c in task.points)


def _where(task: SweepTask, points: list[tuple[float, float]]) -> str:
    listed = ", ".join(f"(transition {s:.4g} s, load {c:.4g} F)" for s, c in points)
    return f"{task.arc.label} input {task.in_edge} at {task.corner.label}: point{'s' if len(points) > 1 else ''} {listed}"


def _named(task: SweepTask, points: list[tuple[float, float]], run_dir: Path, exc: Exception) -> Exception:
    """A failure that names the arc, edge and points (a CharacterisationError already does)."""
    if isinstance(exc, CharacterisationError):
        return exc
    return CharacterisationError(f"{_where(task, points)} failed: {type(exc).__name__}: {exc}; "
                                 f"deck kept in {run_dir}")


def probe_task(task: SweepTask) -> Probe:
    """The probe at the task's slowest point (largest input transition and load); a task with hints
    needs none (no ngspice run)."""
    cost = Cost()
    run_dir = task.run_dir / "probe"
    try:
        sub = read_subckt(task.netlist, task.arc.cell)
        if task.hints is not None:
            return Probe(None, cost, sub)
        result = window.probe(sub, task.arc, task.in_edge, *slowest(task), task.corner, task.netlist,
                              task.thresholds, run_dir, cost)
    except Exception as exc:
        raise _named(task, [slowest(task)], run_dir, exc) from exc
    return Probe(result, cost, sub)


def run_unit(unit: Unit) -> tuple[tuple[PointResult, ...], Cost]:
    """The unit's first pass, then the kept second pass with each point's window from the first (a
    unit of a hinted task: its one kept pass)."""
    task, cost = unit.task, Cost()
    try:
        if unit.single:
            results = sweep_arc(unit.subckt, task.arc, task.in_edge, list(unit.points), task.corner,
                                task.netlist, task.thresholds, unit.run_dir / "refine", cost)
            return tuple(results), cost
        first = sweep_arc(unit.subckt, task.arc, task.in_edge, list(unit.points), task.corner, task.netlist,
                          task.thresholds, unit.run_dir / "sweep", cost)
        second = [window.refined(p, r, task.in_edge, task.thresholds) for p, r in zip(unit.points, first)]
        results = sweep_arc(unit.subckt, task.arc, task.in_edge, second, task.corner, task.netlist,
                            task.thresholds, unit.run_dir / "refine", cost)
    except Exception as exc:
        raise _named(task, [(p.slew, p.load) for p in unit.points], unit.run_dir, exc) from exc
    return tuple(results), cost


def first_pass(task: SweepTask, probe: Probe) -> list[Point]:
    """The task's points with their first-pass windows, from its probe and all its points; a hinted
    task's with their final windows (window.refined from each hint)."""
    if task.hints is not None:
        if len(task.hints) != len(task.points):
            raise CharacterisationError(f"{task.arc.label} input {task.in_edge}: {len(task.hints)} hints for "
                                        f"{len(task.points)} points")
        return [window.refined(Point(s, c, 0.0), h, task.in_edge, task.thresholds)
                for (s, c), h in zip(task.points, task.hints)]
    return window.first_pass_points(list(task.points), probe.result.delay + 2 * probe.result.transition)


class Assembly:
    """Cuts each probed task into units and puts its result together from its probe and its units, in
    whatever order they end.

    A unit is cut when a worker is free: from the first probed task (in task order) with points left,
    max(least, ceil(points left in the call / spread)) points, at most what the task has left
    (guided self-scheduling: large units first, small ones at the call's end)."""

    def __init__(self, tasks: list[SweepTask], least: int, spread: int):
        if least < 1 or spread < 1:
            raise ValueError(f"a work unit needs at least one point and a spread of at least one "
                             f"(least {least}, spread {spread})")
        self.tasks, self.least, self.spread = tasks, least, spread
        self.left = self.total = sum(len(t.points) for t in tasks)
        self.done, self.units_done = 0, 0
        self.meter = None                # the call's progress bar (progress.bar), while it runs
        self.probes: dict[int, Probe] = {}
        self.first: dict[int, list[Point]] = {}
        self.next: dict[int, int] = {}
        self.units: dict[int, dict[int, tuple[tuple[PointResult, ...], Cost]]] = {}

    def probed(self, index: int, probe: Probe) -> None:
        self.probes[index], self.first[index] = probe, first_pass(self.tasks[index], probe)
        self.next[index], self.units[index] = 0, {}
        self.progress(0)

    def cut(self) -> tuple[int, Unit] | None:
        """The next unit and its task's index, or None while no probed task has points left."""
        index = next((i for i in sorted(self.next) if self.next[i] < len(self.first[i])), None)
        if index is None:
            return None
        start = self.next[index]
        size = min(max(self.least, math.ceil(self.left / self.spread)), len(self.first[index]) - start)
        self.next[index], self.left = start + size, self.left - size
        return index, Unit(self.tasks[index], self.probes[index].subckt, start,
                           tuple(self.first[index][start:start + size]), self.tasks[index].hints is not None)

    def swept(self, index: int, unit: Unit, done: tuple[tuple[PointResult, ...], Cost]) -> None:
        if len(done[0]) != len(unit.points):
            raise CharacterisationError(f"{_where(unit.task, [(p.slew, p.load) for p in unit.points])}: "
                                        f"{len(done[0])} results for {len(unit.points)} points")
        self.units[index][unit.start] = done
        self.done += len(unit.points)
        self.units_done += 1
        self.progress(len(unit.points))

    def progress(self, points: int) -> None:
        """The bar: points swept of the call's total, with the probes and units (pool items, each one
        or two ngspice processes) ended so far."""
        if self.meter is not None:
            self.meter.set_postfix_str(f"probes {len(self.probes)}/{len(self.tasks)}, units {self.units_done}",
                                       refresh=False)
            self.meter.update(points)

    def result(self, index: int) -> SweepResult:
        task = self.tasks[index]
        cost = Cost().add(self.probes[index].cost)
        points: list[PointResult] = []
        for start in sorted(self.units[index]):
            part, part_cost = self.units[index][start]
            if start != len(points):
                break
            points.extend(part)
            cost.add(part_cost)
        if len(points) != len(task.points):
            raise CharacterisationError(f"{task.arc.label} input {task.in_edge} at {task.corner.label}: "
                                        f"{len(points)} results in order for {len(task.points)} points")
        return SweepResult(task, tuple(points), cost)

    def results(self) -> list[SweepResult]:
        return [self.result(i) for i in range(len(self.tasks))]


ProbeRunner = Callable[[SweepTask], Probe]
UnitRunner = Callable[[Unit], tuple[tuple[PointResult, ...], Cost]]


def _in_order(tasks: list[SweepTask], jobs: int, book: Assembly, probe: ProbeRunner, sweep: UnitRunner) -> None:
    for i, task in enumerate(tasks):
        book.probed(i, probe(task))
        while (cut := book.cut()) is not None:
            book.swept(cut[0], cut[1], sweep(cut[1]))


def _in_pool(tasks: list[SweepTask], jobs: int, book: Assembly, probe: ProbeRunner, sweep: UnitRunner) -> None:
    """Every probe queued first; then a unit is cut and queued whenever fewer than jobs items are in
    the pool. The first failure to end (in task and unit order among those that ended together)
    cancels what has not started, waits for what runs, and is raised."""
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        pending: dict[Future, tuple[int, int, Unit | None]] = {pool.submit(probe, t): (i, -1, None)
                                                                for i, t in enumerate(tasks)}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            ended = sorted((pending.pop(f), f) for f in done)     # (task, unit start or -1 for the probe)
            for (index, _start, unit), fut in ended:
                if fut.exception() is not None:
                    pool.shutdown(wait=True, cancel_futures=True)
                    raise fut.exception()
                if unit is None:
                    book.probed(index, fut.result())
                else:
                    book.swept(index, unit, fut.result())
            while len(pending) < jobs and (cut := book.cut()) is not None:
                pending[pool.submit(sweep, cut[1])] = (cut[0], cut[1].start, cut[1])


def run_split(tasks: list[SweepTask], jobs: int, least: int = MIN_UNIT_POINTS, spread: int | None = None,
              probe: ProbeRunner = probe_task, sweep: UnitRunner = run_unit) -> list[SweepResult]:
    """run_tasks with the unit rule's least points and spread (default: jobs) and runners given
    (tests pass their own)."""
    for task in tasks:
        if not task.points:
            raise ValueError(f"{task.arc.label} input {task.in_edge}: a sweep task with no points")
    book = Assembly(tasks, least, max(jobs, 1) if spread is None else spread)
    if tasks:
        corners = ", ".join(sorted({t.corner.label for t in tasks}))
        with bar(book.total, f"sweeps at {corners}", "point") as book.meter:
            (_in_order if jobs <= 1 else _in_pool)(tasks, jobs, book, probe, sweep)
    return book.results()


def run_tasks(tasks: list[SweepTask], jobs: int) -> list[SweepResult]:
    """Results in task order; the first failure is raised naming the arc, input edge and points (its
    deck stays in its run folder)."""
    return run_split(tasks, jobs)
