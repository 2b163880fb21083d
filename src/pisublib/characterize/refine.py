"""Refinement of a library's index grids by measurement, before its final sweep.

A library's cells fall in families by the load index the shipped file gives
them (sg13g2_buf_8's tables carry their own, up to 2.4 pF); each family has
its own grid and template, refined alike, and a round runs every family's
points in one pool. The shipped index values all stay; values are only
inserted. Each round runs every arc and input edge of a family at training points: the
geometric midpoint of every interval of one axis, on every index value of the
other axis. A training point lies on a grid line, so it is never one of the
unseen-point positions (those lie off every grid line). On that line the
table's bilinear interpolation is linear between the two neighbouring nodes;
where it misses the run by more than half the specification's bound (2.5 %
or 1 ps, whichever is larger) for the delay or the transition, the interval's
geometric midpoint is inserted into that axis. One template serves a whole
family, so an interval is split when any of its arcs misses in it.

ROUNDS rounds at most and MAX_INSERTED_PER_AXIS inserted values per axis at
most (counts, not time); when more intervals miss than the cap leaves room
for, the worst misses are split first. Misses that the last round or the cap
leaves are kept in the record: the unseen-points check judges the result.

Geometric midpoints are rounded to four significant digits (grid.
geometric_midpoint), and a training point is run at exactly the value that
would be inserted.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

from pisublib.characterize import measure
from pisublib.characterize.arcs import Arc
from pisublib.characterize.corner import Corner
from pisublib.characterize.grid import Grid, geometric_midpoint
from pisublib.characterize.sweep import Cost, PointResult
from pisublib.characterize.tasks import SweepResult, SweepTask, run_tasks

HALF_RELATIVE = 0.025      # half the specification's 5 %
HALF_ABSOLUTE = 1e-12      # half its 2 ps
ROUNDS = 4
MAX_INSERTED_PER_AXIS = 10
AXES = ("index_1", "index_2")       # input transition, load
QUANTITIES = ("delay", "transition")
EDGES = ("rise", "fall")


class RefineError(RuntimeError):
    """A training run that gave no usable value, or a grid that cannot be refined."""


@dataclass(frozen=True)
class TrainingPoint:
    axis: str            # the axis whose interval (lo, hi) the point splits
    lo: float
    hi: float
    mid: float
    fixed: float         # the index value of the other axis

    @property
    def slew_load(self) -> tuple[float, float]:
        return (self.mid, self.fixed) if self.axis == "index_1" else (self.fixed, self.mid)


@dataclass(frozen=True)
class Miss:
    """One training point of one arc whose interpolation misses half the bound."""
    cell: str
    pin: str
    in_edge: str
    quantity: str
    point: TrainingPoint
    predicted: float
    measured: float
    state: str = ""          # the side-input state (arcs.Arc.condition) when the pin has side inputs

    @property
    def error(self) -> float:
        return abs(self.predicted - self.measured)

    @property
    def allowed(self) -> float:
        return half_bound(self.measured)

    @property
    def score(self) -> float:
        return self.error / self.allowed

    @property
    def label(self) -> str:
        s, c = self.point.slew_load
        state = f" ({self.state})" if self.state else ""
        return (f"{self.cell} {self.pin}{state} input {self.in_edge} {self.quantity} at ({s:.4g} s, {c:.4g} F): "
                f"interpolated {self.predicted:.4g}, run {self.measured:.4g}, error "
                f"{self.error / abs(self.measured) * 100:.2f} % ({self.score:.2f} of half the bound)")


@dataclass(frozen=True)
class Insertion:
    axis: str
    value: float
    lo: float
    hi: float
    round: int
    cause: Miss          # the worst miss in that interval


@dataclass
class RoundRecord:
    round: int
    grid: Grid                       # the grid the round trained on
    training_points: int             # per arc and input edge (fewer for a cell with a load floor)
    node_runs: int                   # (arc, input edge, node) runs made this round
    training_runs: int               # (arc, input edge, training point) runs made this round
    node_cost: Cost                  # round 1: the whole shipped (or scaled) grid, as a plain sweep
    training_cost: Cost
    misses: list[Miss]
    inserted: list[Insertion]


@dataclass
class Refinement:
    grid: Grid
    base: Grid
    rounds: list[RoundRecord] = field(default_factory=list)
    # every point each (arc, input edge) ran, the final grid's nodes among them: the final sweep
    # takes its tables from these runs (in memory only, not in the record)
    runs: dict = field(default_factory=dict, repr=False)

    @property
    def inserted(self) -> list[Insertion]:
        return [i for r in self.rounds for i in r.inserted]

    @property
    def unresolved(self) -> list[Miss]:
        """Misses of the last round whose interval was not split (cap reached or no round left)."""
        if not self.rounds:
            return []
        last = self.rounds[-1]
        split = {(i.axis, i.lo, i.hi) for i in last.inserted}
        return [m for m in last.misses if (m.point.axis, m.point.lo, m.point.hi) not in split]


def half_bound(measured: float) -> float:
    return max(HALF_RELATIVE * abs(measured), HALF_ABSOLUTE)


def training_points(grid: Grid) -> list[TrainingPoint]:
    """The midpoint of every interval of each axis, on every index value of the other axis."""
    points = []
    for axis, split, other in (("index_1", grid.slews, grid.loads), ("index_2", grid.loads, grid.slews)):
        for lo, hi in zip(split, split[1:]):
            mid = geometric_midpoint(lo, hi)
            points += [TrainingPoint(axis, lo, hi, mid, fixed) for fixed in other]
    return points


def in_domain(tp: TrainingPoint, floor: float) -> bool:
    """On or above a cell's load floor (its declared min_capacitance): the point and both nodes."""
    return (tp.lo if tp.axis == "index_2" else tp.fixed) >= floor


def _node(tp: TrainingPoint, value: float) -> tuple[float, float]:
    return (value, tp.fixed) if tp.axis == "index_1" else (tp.fixed, value)


def _value(results: dict[tuple[float, float], PointResult], at: tuple[float, float], quantity: str,
           where: str) -> float:
    if at not in results:
        raise RefineError(f"{where}: no run at ({at[0]:.6g} s, {at[1]:.6g} F)")
    value = getattr(results[at], quantity)
    if not math.isfinite(value):
        raise RefineError(f"{where}: {quantity} at ({at[0]:.6g} s, {at[1]:.6g} F) is {value!r}")
    return value


def arc_misses(arc: Arc, in_edge: str, results: dict[tuple[float, float], PointResult],
               points: list[TrainingPoint]) -> list[Miss]:
    """Misses of one arc and input edge: linear interpolation on the grid line against the run."""
    where = f"{arc.label} input {in_edge}"
    misses = []
    for tp in points:
        for quantity in QUANTITIES:
            v_lo = _value(results, _node(tp, tp.lo), quantity, where)
            v_hi = _value(results, _node(tp, tp.hi), quantity, where)
            measured = _value(results, tp.slew_load, quantity, where)
            predicted = v_lo + (tp.mid - tp.lo) / (tp.hi - tp.lo) * (v_hi - v_lo)
            miss = Miss(arc.cell, arc.pin, in_edge, quantity, tp, predicted, measured,
                        arc.condition if arc.side else "")
            if miss.error > miss.allowed:
                misses.append(miss)
    return misses


def choose_insertions(misses: list[Miss], room: dict[str, int], round_no: int) -> list[Insertion]:
    """Per axis, the worst miss of each interval; the worst intervals first, up to the room left."""
    chosen = []
    for axis in AXES:
        worst: dict[tuple[float, float], Miss] = {}
        for m in misses:
            key = (m.point.lo, m.point.hi)
            if m.point.axis == axis and (key not in worst or m.score > worst[key].score):
                worst[key] = m
        ranked = sorted(worst.items(), key=lambda kv: (-kv[1].score, kv[0]))
        chosen += [Insertion(axis, m.point.mid, lo, hi, round_no, m)
                   for (lo, hi), m in ranked[:max(room.get(axis, 0), 0)]]
    return chosen


def with_insertions(grid: Grid, insertions: list[Insertion]) -> Grid:
    slews = sorted(set(grid.slews) | {i.value for i in insertions if i.axis == "index_1"})
    loads = sorted(set(grid.loads) | {i.value for i in insertions if i.axis == "index_2"})
    return Grid(grid.template, tuple(slews), tuple(loads), grid.slew_factor)


def template_name(grid: Grid, corner: Corner, family: str = "") -> str:
    """One template for each family of cells of a library, named by its size, supply and family
    (the family of the shipped delay template's loads has none)."""
    suffix = f"_{family}" if family else ""
    return f"TIMING_DELAY_{len(grid.slews)}x{len(grid.loads)}_{corner.label}{suffix}"


@dataclass(frozen=True)
class ArcKey:
    arc: Arc
    in_edge: str
    run_dir: Path


Runner = Callable[[list[SweepTask], int], list[SweepResult]]


def _round_tasks(keys: list[ArcKey], needed: dict[ArcKey, list[tuple[float, float]]], cache: dict,
                 corner: Corner, netlist: Path, th: measure.Thresholds, folder: str) -> list[SweepTask]:
    tasks = []
    for key in keys:
        todo = tuple(p for p in needed[key] if p not in cache[key])
        if todo:
            tasks.append(SweepTask(key.arc, key.in_edge, corner, todo, netlist, th, key.run_dir / folder))
    return tasks


def _store(results: list[SweepResult], tasks: list[SweepTask], keys: list[ArcKey], cache: dict) -> Cost:
    cost = Cost()
    by_arc = {(k.arc, k.in_edge): k for k in keys}
    for task, result in zip(tasks, results):
        if len(result.points) != len(task.points):
            raise RefineError(f"{task.arc.label} input {task.in_edge}: {len(result.points)} results "
                              f"for {len(task.points)} training points")
        for at, point in zip(task.points, result.points):
            cache[by_arc[(task.arc, task.in_edge)]][at] = point
        cost.add(result.cost)
    return cost


def _checked(results: list[SweepResult], tasks: list[SweepTask], round_no: int) -> list[SweepResult]:
    if len(results) != len(tasks):
        raise RefineError(f"round {round_no}: {len(results)} results for {len(tasks)} tasks")
    return results


def _keyed(keys: list[ArcKey], tasks: list[SweepTask]) -> list[tuple[ArcKey, SweepTask]]:
    by_arc = {(k.arc, k.in_edge): k for k in keys}
    return [(by_arc[(t.arc, t.in_edge)], t) for t in tasks]


def hint(tp: TrainingPoint, results: dict[tuple[float, float], PointResult], where: str) -> PointResult:
    """A training point's expected delay and transition: the linear interpolation of its two nodes on
    its grid line (what the check of arc_misses interpolates), which sets its one run's window."""
    lo, hi = _node(tp, tp.lo), _node(tp, tp.hi)
    for at in (lo, hi):
        if at not in results:
            raise RefineError(f"{where}: no run at the node ({at[0]:.6g} s, {at[1]:.6g} F) of a training point")
    a, b = results[lo], results[hi]
    if a.out_edge != b.out_edge:
        raise RefineError(f"{where}: the nodes around a training point give output {a.out_edge} and {b.out_edge}")
    f = (tp.mid - tp.lo) / (tp.hi - tp.lo)
    s, c = tp.slew_load
    return PointResult(s, c, a.delay + f * (b.delay - a.delay), a.transition + f * (b.transition - a.transition),
                       a.out_edge, math.nan)


def _hinted(task: SweepTask, results: dict, points: list[TrainingPoint]) -> SweepTask:
    """The training task with a hint for each of its points (hint)."""
    by_point = {tp.slew_load: tp for tp in points}
    where = f"{task.arc.label} input {task.in_edge}"
    return replace(task, hints=tuple(hint(by_point[p], results, where) for p in task.points))


@dataclass
class _Family:
    """One family's refinement in progress: its arcs, grid and record."""
    keys: list[ArcKey]
    grid: Grid
    refinement: Refinement
    done: bool = False


def _family_round(fam: _Family, floors: dict[str, float]):
    points = training_points(fam.grid)
    mine = {k: [tp for tp in points if in_domain(tp, floors.get(k.arc.cell, 0.0))] for k in fam.keys}
    nodes = {k: _grid_nodes(fam.grid) for k in fam.keys}
    training = {k: sorted({tp.slew_load for tp in mine[k]}) for k in fam.keys}
    return mine, nodes, training


def refine_grids(families: dict[str, tuple[Grid, list[Arc]]], corner: Corner, netlist: Path,
                 th: measure.Thresholds, run_dir: Path, jobs: int, floors: dict[str, float] | None = None,
                 run: Runner = run_tasks) -> dict[str, Refinement]:
    """The refined grid of each family of a library (name -> (base grid, its cells' arcs)), every
    family's runs of a round in one pool; a family whose round inserts nothing stops there.

    floors: cell -> its declared load floor; training points below a cell's floor are not run
    for its arcs (the grid's nodes are, for the tables)."""
    floors = floors or {}
    fams = {name: _Family([ArcKey(a, e, run_dir / a.cell / f"{a.tag}_{e}") for a in arcs for e in EDGES],
                          base, Refinement(base, base)) for name, (base, arcs) in families.items()}
    keys = [k for f in fams.values() for k in f.keys]
    cache: dict[ArcKey, dict[tuple[float, float], PointResult]] = {k: {} for k in keys}
    for round_no in range(1, ROUNDS + 1):
        active = [f for f in fams.values() if not f.done]
        if not active:
            break
        plans = {id(f): _family_round(f, floors) for f in active}
        mine = {k: v for f in active for k, v in plans[id(f)][0].items()}
        live = [k for f in active for k in f.keys]
        node_tasks = _round_tasks(live, {k: v for f in active for k, v in plans[id(f)][1].items()}, cache,
                                  corner, netlist, th, f"round{round_no}_nodes")
        node_results = _checked(run(node_tasks, jobs), node_tasks, round_no)
        _store(node_results, node_tasks, live, cache)
        train_tasks = [_hinted(t, cache[key], mine[key])
                       for key, t in _keyed(live, _round_tasks(live, {k: v for f in active for k, v in plans[id(f)][2].items()},
                                                                 cache, corner, netlist, th, f"round{round_no}_training"))]
        train_results = _checked(run(train_tasks, jobs), train_tasks, round_no)
        _store(train_results, train_tasks, live, cache)
        for f in active:
            _close_round(f, round_no, mine, cache, (node_tasks, node_results), (train_tasks, train_results))
    for name, f in fams.items():
        f.refinement.grid = Grid(template_name(f.grid, corner, name), f.grid.slews, f.grid.loads, f.grid.slew_factor)
        f.refinement.runs = {(k.arc, k.in_edge): cache[k] for k in f.keys}
    return {name: f.refinement for name, f in fams.items()}


def _own(f: _Family, tasks: list[SweepTask], results: list[SweepResult]) -> tuple[int, Cost]:
    """The runs and cost of a family's own tasks among a round's."""
    own = {(k.arc, k.in_edge) for k in f.keys}
    cost, runs = Cost(), 0
    for task, result in zip(tasks, results):
        if (task.arc, task.in_edge) in own:
            runs += len(task.points)
            cost.add(result.cost)
    return runs, cost


def _close_round(f: _Family, round_no: int, mine: dict, cache: dict, nodes: tuple[list, list],
                 training: tuple[list, list]) -> None:
    """Misses and insertions of one family's round, with its own runs and cost."""
    misses = [m for k in f.keys for m in arc_misses(k.arc, k.in_edge, cache[k], mine[k])]
    room = {axis: MAX_INSERTED_PER_AXIS - sum(i.axis == axis for i in f.refinement.inserted) for axis in AXES}
    inserted = choose_insertions(misses, room, round_no)
    node_runs, node_cost = _own(f, *nodes)
    training_runs, training_cost = _own(f, *training)
    f.refinement.rounds.append(RoundRecord(round_no, f.grid, max(len(mine[k]) for k in f.keys), node_runs,
                                           training_runs, node_cost, training_cost, misses, inserted))
    if inserted:
        f.grid = with_insertions(f.grid, inserted)
    else:
        f.done = True


def refine_grid(arcs: list[Arc], corner: Corner, base: Grid, netlist: Path, th: measure.Thresholds,
                run_dir: Path, jobs: int, floors: dict[str, float] | None = None,
                run: Runner = run_tasks) -> Refinement:
    """The refined grid of one family: every arc given, both input edges (refine_grids)."""
    return refine_grids({"": (base, arcs)}, corner, netlist, th, run_dir, jobs, floors, run)[""]


def _grid_nodes(grid: Grid) -> list[tuple[float, float]]:
    return [(s, c) for s in grid.slews for c in grid.loads]
