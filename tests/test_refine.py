"""Index-grid refinement (characterize.refine) and the load floor (characterize.domain).

Every case is built in the test: measured values come from functions written
here (a fake runner stands in for ngspice), so each insertion, each miss and
each error can be checked against numbers computed in the test.
"""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from pisublib.characterize import domain, refine
from pisublib.characterize.arcs import Arc
from pisublib.characterize.corner import Corner
from pisublib.characterize.grid import Grid, GridError, geometric_midpoint
from pisublib.characterize.measure import Thresholds
from pisublib.characterize.refine import (Miss, RefineError, TrainingPoint, arc_misses, choose_insertions,
                                         refine_grid, training_points, with_insertions)
from pisublib.characterize.sweep import Cost, PointResult
from pisublib.characterize.tasks import SweepResult

TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
INV = Arc("cell_x", "A", "Y", (), "negative_unate")
NAND_A = Arc("cell_y", "A", "Y", (("B", True),), "negative_unate")


def _result(s: float, c: float, delay: float, transition: float = 1e-10) -> PointResult:
    return PointResult(s, c, delay, transition, "fall", 1e-15)


def fake_runner(delay_of, transition_of=lambda s, c: 1e-11 + 0.2 * s + 1e3 * c, log=None):
    """Stands in for characterize.tasks.run_tasks: values from functions of (slew, load)."""
    def run(tasks, jobs):
        if log is not None:
            log.extend(tasks)
        return [SweepResult(t, tuple(PointResult(s, c, delay_of(t.arc, t.in_edge, s, c),
                                                 transition_of(s, c), "fall", 1e-15) for s, c in t.points),
                            Cost(len(t.points), 0.0)) for t in tasks]
    return run


# ---------------------------------------------------------------- geometric midpoints

@pytest.mark.parametrize("lo, hi", [(1e-15, 2.34e-14), (1.86e-11, 9.66e-11), (7.44e-08, 3.864e-07),
                                    (1e-15, 1.1e-15), (3.9e-14, 6.48e-14)])
def test_an_inserted_value_lies_strictly_inside_its_interval(lo, hi):
    mid = geometric_midpoint(lo, hi)
    assert lo < mid < hi
    assert mid == pytest.approx(math.sqrt(lo * hi), rel=5e-4)          # four significant digits


def test_the_midpoint_of_the_shipped_first_load_interval():
    assert geometric_midpoint(1e-15, 2.34e-14) == 4.837e-15            # sqrt(23.4) fF = 4.8374 fF


@pytest.mark.parametrize("lo, hi", [(2.0, 1.0), (0.0, 1.0), (1.0, 1.0), (1.0, 1.0001)])
def test_an_interval_that_cannot_be_split_is_an_error(lo, hi):
    with pytest.raises(GridError):
        geometric_midpoint(lo, hi)


def test_with_insertions_keeps_every_value_and_sorts():
    grid = Grid("T", (1.0, 4.0, 16.0), (1.0, 9.0))
    ins = [refine.Insertion("index_2", 3.0, 1.0, 9.0, 1, None), refine.Insertion("index_1", 2.0, 1.0, 4.0, 1, None)]
    out = with_insertions(grid, ins)
    assert out.slews == (1.0, 2.0, 4.0, 16.0) and out.loads == (1.0, 3.0, 9.0)


# ---------------------------------------------------------------- training points

def test_training_points_lie_on_grid_lines_at_each_interval_midpoint():
    grid = Grid("T", (1e-11, 4e-11, 1.6e-10), (1e-15, 9e-15))
    points = training_points(grid)
    assert len(points) == 2 * 2 + 1 * 3                 # 2 slew intervals x 2 loads, 1 load interval x 3 slews
    for tp in points:
        s, c = tp.slew_load
        assert (s in grid.slews) != (c in grid.loads)   # on exactly one grid line
        assert tp.lo < tp.mid < tp.hi


# ---------------------------------------------------------------- the rule, both terms, each side

def _one_point(v_lo: float, v_hi: float, measured: float, axis: str = "index_2") -> list[Miss]:
    lo, hi = (1e-15, 9e-15) if axis == "index_2" else (1e-11, 9e-11)
    mid = geometric_midpoint(lo, hi)
    fixed = 1e-10 if axis == "index_2" else 2e-14
    tp = TrainingPoint(axis, lo, hi, mid, fixed)
    at = (lambda v: (v, fixed)) if axis == "index_1" else (lambda v: (fixed, v))
    results = {at(lo): _result(*at(lo), v_lo), at(hi): _result(*at(hi), v_hi), at(mid): _result(*at(mid), measured)}
    return [m for m in arc_misses(INV, "rise", results, [tp]) if m.quantity == "delay"]


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
@pytest.mark.parametrize("relative, inserts", [(0.0251, True), (-0.0251, True), (0.0249, False), (-0.0249, False)])
def test_relative_term_just_past_and_just_inside_half_the_bound(axis, relative, inserts):
    # flat nodes: the interpolation is 1 ns; the run sits at 1 ns / (1 + r), so |error| / run = |r|
    measured = 1e-9 / (1 + relative)
    misses = _one_point(1e-9, 1e-9, measured, axis)
    assert bool(misses) is inserts
    if misses:
        assert misses[0].allowed == pytest.approx(0.025 * measured)


@pytest.mark.parametrize("error, inserts", [(1.01e-12, True), (-1.01e-12, True), (0.99e-12, False), (-0.99e-12, False)])
def test_absolute_term_just_past_and_just_inside_one_ps(error, inserts):
    # 10 ps: 2.5 % is 0.25 ps, so the 1 ps term decides
    misses = _one_point(10e-12 + error, 10e-12 + error, 10e-12)
    assert bool(misses) is inserts
    if misses:
        assert misses[0].allowed == pytest.approx(1e-12)


def test_interpolation_between_unequal_nodes_is_linear_on_the_line():
    lo, hi = 1e-15, 9e-15
    mid = geometric_midpoint(lo, hi)                    # 3 fF: a third of the way from 1 to 9 fF is 3.667 fF
    frac = (mid - lo) / (hi - lo)
    predicted = 1e-9 + frac * 2e-9
    assert _one_point(1e-9, 3e-9, predicted * 1.024) == []
    misses = _one_point(1e-9, 3e-9, predicted * 1.03)
    assert misses and misses[0].predicted == pytest.approx(predicted, rel=1e-12)


# ---------------------------------------------------------------- choosing, worst first, both orders

def _miss(axis, lo, hi, score_error):
    tp = TrainingPoint(axis, lo, hi, geometric_midpoint(lo, hi), 1.0)
    return Miss("c", "A", "rise", "delay", tp, 1e-9 * (1 + score_error), 1e-9)


def test_the_worst_intervals_are_split_first_in_either_order():
    a, b, c = _miss("index_2", 1.0, 4.0, 0.10), _miss("index_2", 4.0, 16.0, 0.30), _miss("index_2", 16.0, 64.0, 0.05)
    for misses in ([a, b, c], [c, b, a], [b, a, c]):
        chosen = choose_insertions(misses, {"index_1": 5, "index_2": 2}, 1)
        assert [(i.lo, i.hi) for i in chosen] == [(4.0, 16.0), (1.0, 4.0)]


def test_the_worst_miss_of_an_interval_is_its_cause_in_either_order():
    small, large = _miss("index_1", 1.0, 4.0, 0.03), _miss("index_1", 1.0, 4.0, 0.09)
    for misses in ([small, large], [large, small]):
        (chosen,) = choose_insertions(misses, {"index_1": 1, "index_2": 0}, 1)
        assert chosen.cause is large and chosen.value == geometric_midpoint(1.0, 4.0)


def test_no_room_left_inserts_nothing():
    assert choose_insertions([_miss("index_2", 1.0, 4.0, 0.5)], {"index_1": 3, "index_2": 0}, 1) == []


# ---------------------------------------------------------------- the whole pass on a fake runner

BASE = Grid("T", (1e-11, 1e-10, 1e-9), (1e-15, 3e-14, 3e-13))


def concave_in_load(arc, edge, s, c):
    return 2e-11 * math.sqrt(c / 1e-15) + 0.5 * s


def test_refinement_splits_the_concave_axis_only_and_stops_when_nothing_misses(tmp_path):
    ref = refine_grid([INV], Corner(1.2), BASE, Path(tmp_path), TH, tmp_path, 1, run=fake_runner(concave_in_load))
    assert set(ref.grid.slews) == set(BASE.slews)               # linear in slew: no slew inserted
    assert set(BASE.loads) < set(ref.grid.loads)                # every shipped value kept, more inserted
    assert all(i.axis == "index_2" for i in ref.inserted)
    assert ref.grid.template == f"TIMING_DELAY_3x{len(ref.grid.loads)}_1p20V"
    last = ref.rounds[-1]
    if len(ref.rounds) < refine.ROUNDS:
        assert last.misses == [] and ref.unresolved == []


def test_refinement_is_deterministic(tmp_path):
    one = refine_grid([INV, NAND_A], Corner(1.2), BASE, Path(tmp_path), TH, tmp_path, 1, run=fake_runner(concave_in_load))
    two = refine_grid([NAND_A, INV], Corner(1.2), BASE, Path(tmp_path), TH, tmp_path, 1, run=fake_runner(concave_in_load))
    assert one.grid == two.grid
    assert [(i.axis, i.value) for i in one.inserted] == [(i.axis, i.value) for i in two.inserted]


def test_the_cap_leaves_misses_unresolved_and_listed(tmp_path, monkeypatch):
    monkeypatch.setattr(refine, "MAX_INSERTED_PER_AXIS", 1)
    ref = refine_grid([INV], Corner(1.2), BASE, Path(tmp_path), TH, tmp_path, 1, run=fake_runner(concave_in_load))
    assert len(ref.grid.loads) == len(BASE.loads) + 1
    assert ref.unresolved and all(m.point.axis == "index_2" for m in ref.unresolved)


def test_unresolved_misses_are_the_last_rounds_misses_outside_the_intervals_it_split(tmp_path, monkeypatch):
    """One round, one insertion an axis: both load intervals miss, the worse one is split, and only
    the other interval's misses are unresolved (not every miss of the round, nor none)."""
    monkeypatch.setattr(refine, "ROUNDS", 1)
    monkeypatch.setattr(refine, "MAX_INSERTED_PER_AXIS", 1)
    ref = refine_grid([INV], Corner(1.2), BASE, Path(tmp_path), TH, tmp_path, 1, run=fake_runner(concave_in_load))
    (last,) = ref.rounds
    (split,) = last.inserted
    intervals = {(m.point.axis, m.point.lo, m.point.hi) for m in last.misses}
    assert intervals == {("index_2", 1e-15, 3e-14), ("index_2", 3e-14, 3e-13)}
    in_split = [m for m in last.misses if (m.point.axis, m.point.lo, m.point.hi) == (split.axis, split.lo, split.hi)]
    rest = [m for m in last.misses if m not in in_split]
    assert in_split and rest
    assert ref.unresolved == rest


def _floored_family(tmp_path, arcs, floor):
    """Round 1's training points of each cell (cell_x has the floor, cell_y none) and its record."""
    log = []
    ref = refine_grid(arcs, Corner(0.3), BASE, Path(tmp_path), TH, tmp_path, 1, floors={"cell_x": floor},
                                run=fake_runner(concave_in_load, log=log))
    run = {}
    for task in log:
        if task.run_dir.name == "round1_training":
            run.setdefault(task.arc.cell, set()).update(task.points)
    return run, ref.rounds[0]


@pytest.mark.parametrize("arcs", [[INV, NAND_A], [NAND_A, INV]], ids=["floored_first", "floored_second"])
def test_a_rounds_training_points_an_arc_and_edge_are_the_greatest_count(tmp_path, arcs):
    """cell_x's floor leaves it fewer training points than cell_y: the round reports cell_y's count
    whichever arc comes first."""
    run, first = _floored_family(tmp_path, arcs, 3e-14)
    every = len(training_points(BASE))
    assert len(run["cell_y"]) == every and len(run["cell_x"]) < every
    assert first.training_points == every


def test_training_points_on_the_load_floor_are_run(tmp_path):
    """The floor is the load 30 fF: points on it (the slew intervals' midpoints at 30 fF) and the
    load interval that starts at it are run; the interval that ends at it, and points at 1 fF, are not."""
    floor = 3e-14
    run, _ = _floored_family(tmp_path, [INV], floor)
    slew_mids = [geometric_midpoint(a, b) for a, b in zip(BASE.slews, BASE.slews[1:])]
    expected = ({(m, c) for m in slew_mids for c in (floor, 3e-13)}
                | {(s, geometric_midpoint(floor, 3e-13)) for s in BASE.slews})
    assert run["cell_x"] == expected
    assert any(c == floor for _, c in run["cell_x"])
    on_floor = [tp for tp in training_points(BASE) if tp.axis == "index_1" and tp.fixed == floor]
    from_floor = [tp for tp in training_points(BASE) if tp.axis == "index_2" and tp.lo == floor]
    assert on_floor and from_floor and all(refine.in_domain(tp, floor) for tp in on_floor + from_floor)
    below = [tp for tp in training_points(BASE) if not refine.in_domain(tp, floor)]
    assert below and all((tp.hi if tp.axis == "index_2" else tp.fixed) <= floor for tp in below)


def test_a_nan_training_value_is_an_error_naming_the_arc_and_point(tmp_path):
    mid = geometric_midpoint(3e-14, 3e-13)

    def broken(arc, edge, s, c):
        return math.nan if c == mid else concave_in_load(arc, edge, s, c)
    with pytest.raises(RefineError, match=r"cell_x/A->Y input (rise|fall): delay at \(.* s, 9\.487e-14 F\)"):
        refine_grid([INV], Corner(1.2), BASE, Path(tmp_path), TH, tmp_path, 1, run=fake_runner(broken))


def test_a_training_run_that_fails_is_raised_not_skipped(tmp_path):
    def failing(tasks, jobs):
        raise RuntimeError("cell_x/A->Y input rise at 1.2 V: point (transition 1e-10 s, load 9.487e-14 F) not measured")
    with pytest.raises(RuntimeError, match="not measured"):
        refine_grid([INV], Corner(1.2), BASE, Path(tmp_path), TH, tmp_path, 1, run=failing)


def test_a_runner_that_returns_too_few_results_is_an_error(tmp_path):
    def short(tasks, jobs):
        return [SweepResult(t, tuple(_result(s, c, 1e-10) for s, c in t.points[:-1])) for t in tasks]
    with pytest.raises(RefineError, match="results for"):
        refine_grid([INV], Corner(1.2), BASE, Path(tmp_path), TH, tmp_path, 1, run=short)


def test_training_points_below_a_cells_floor_are_not_run(tmp_path):
    log = []
    floor = 3e-14
    refine_grid([INV], Corner(0.3), BASE, Path(tmp_path), TH, tmp_path, 1, floors={"cell_x": floor},
                run=fake_runner(concave_in_load, log=log))
    training = [p for t in log if "training" in t.run_dir.name for p in t.points]
    assert training and all(c >= floor for _, c in training)


# ---------------------------------------------------------------- the load floor

def _probe(delays, cell="c", pin="A", edge="fall"):
    loads = tuple(float(k + 1) for k in range(len(delays)))
    return domain.SignProbe(cell, pin, edge, 1e-5, loads, tuple(delays))


@pytest.mark.parametrize("delays, floor", [
    ((1.0, 2.0, 3.0), 1.0),                # all positive: the first load
    ((-2.0, -1.0, 0.5, 2.0), 3.0),         # the first positive run
    ((-2.0, 0.0, 0.5, 2.0), 3.0),          # zero is not positive
    ((1.0, -1.0, 0.5, 2.0), 3.0),          # a positive load below a negative one does not count
])
def test_floor_is_the_first_load_of_the_last_positive_run(delays, floor):
    assert domain.cell_floor([_probe(delays)]) == floor


def test_floor_of_a_cell_is_the_greatest_of_its_arcs_in_either_order():
    early, late = _probe((-1.0, 1.0, 2.0, 3.0), pin="A"), _probe((-1.0, -0.5, -0.1, 3.0), pin="B")
    assert domain.cell_floor([early, late]) == 4.0
    assert domain.cell_floor([late, early]) == 4.0


def test_no_positive_delay_at_the_end_of_the_probe_is_an_error():
    with pytest.raises(domain.DomainError, match="c A input fall"):
        domain.cell_floor([_probe((-1.0, -0.5))])


def test_probe_loads_subdivide_the_first_interval_geometrically():
    loads = domain.probe_loads((1e-15, 2.34e-14, 3e-13))
    assert len(loads) == 2 ** domain.PROBE_DEPTH + 1
    assert loads[0] == 1e-15 and loads[-1] == 2.34e-14 and 4.837e-15 in loads
    assert list(loads) == sorted(loads)


def test_measure_domain_sets_floors_only_above_the_first_load(tmp_path):
    def sign_change(arc, edge, s, c):             # cell_x: negative below 3 fF at the largest slew
        return (c - 3e-15) * 1e5 if arc.cell == "cell_x" and edge == "fall" else 1e-9
    found = domain.measure_domain([INV, NAND_A], Corner(0.3), BASE, Path(tmp_path), TH, tmp_path, 1,
                                  run=fake_runner(sign_change))
    loads = domain.probe_loads(BASE.loads)
    assert set(found.floors) == {"cell_x"}
    assert found.floors["cell_x"] == min(c for c in loads if c > 3e-15)
    assert all(p.slew == BASE.slews[-1] for p in found.probes)
    grid = domain.with_floors(BASE, found.floors)
    assert found.floors["cell_x"] in grid.loads and set(BASE.loads) < set(grid.loads)


def test_a_rounds_reported_worst_miss_is_the_greatest_error_in_either_order():
    from pisublib.characterize.record import worst_miss

    small, large = _miss("index_2", 1.0, 4.0, 0.03), _miss("index_1", 1.0, 4.0, 0.09)
    for misses in ([small, large], [large, small]):
        assert worst_miss(misses)["relative_error"] == pytest.approx(0.09)
        assert worst_miss(misses)["axis"] == "index_1"
    assert worst_miss([]) is None


# ---------------------------------------------------------------- the probe's runs, counted

def _sign_change(arc, edge, s, c):                  # cell_x: negative below 3 fF at the largest slew
    return (c - 3e-15) * 1e5 if arc.cell == "cell_x" and edge == "fall" else 1e-9


@pytest.mark.parametrize("dropped", [0, 1, 3])
def test_a_probe_runner_that_drops_a_result_is_an_error_naming_it(tmp_path, dropped):
    """Four probe tasks (two arcs, two input edges); the runner loses one result. A probe that
    paired tasks and results by position without counting would set floors from the rest."""
    full = fake_runner(_sign_change)
    asked = []

    def losing(tasks, jobs):
        asked.extend(tasks)
        results = full(tasks, jobs)
        return results[:dropped] + results[dropped + 1:]
    with pytest.raises(domain.DomainError) as err:
        domain.measure_domain([INV, NAND_A], Corner(0.3), BASE, Path(tmp_path), TH, tmp_path, 1, run=losing)
    lost = asked[dropped]
    assert len(asked) == 4
    assert f"3 results for 4 tasks; no result for: {lost.arc.label} input {lost.in_edge};" in str(err.value)


def test_a_probe_result_short_of_a_load_is_an_error_naming_its_task(tmp_path):
    full = fake_runner(_sign_change)

    def short(tasks, jobs):
        results = full(tasks, jobs)
        last = results[-1]
        return results[:-1] + [SweepResult(last.task, last.points[:-1], last.cost)]
    with pytest.raises(domain.DomainError, match=r"cell_y/A->Y \(B\) input fall: 8 results for 9 probe loads"):
        domain.measure_domain([INV, NAND_A], Corner(0.3), BASE, Path(tmp_path), TH, tmp_path, 1, run=short)


def test_probe_results_out_of_task_order_are_an_error(tmp_path):
    full = fake_runner(_sign_change)
    with pytest.raises(domain.DomainError, match="4 results for 4 tasks; .* out of task order"):
        domain.measure_domain([INV, NAND_A], Corner(0.3), BASE, Path(tmp_path), TH, tmp_path, 1,
                              run=lambda tasks, jobs: full(tasks, jobs)[::-1])
