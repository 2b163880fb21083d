"""The final tables take the refinement's runs at the final grid's nodes and run only the others
(characterize.library.run_unknown), on a fake runner (no ngspice)."""
from __future__ import annotations

from pathlib import Path

import pytest

from pisublib.characterize import library
from pisublib.characterize.arcs import Arc
from pisublib.characterize.corner import Corner
from pisublib.characterize.measure import Thresholds
from pisublib.characterize.sweep import Cost, PointResult
from pisublib.characterize.tasks import SweepResult, SweepTask

TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
ARC = Arc("c", "A", "Y", (("B", True),), "negative_unate")
OTHER = Arc("c", "B", "Y", (("A", True),), "negative_unate")


def _point(s: float, c: float, mark: float) -> PointResult:
    return PointResult(s, c, mark, mark, "fall", 1e-15)


def _task(arc: Arc, points) -> SweepTask:
    return SweepTask(arc, "rise", Corner(1.2), tuple(points), Path("n.sp"), TH, Path("run"))


def test_known_points_are_taken_and_only_the_others_run(monkeypatch):
    ran = []

    def fake(tasks, jobs):
        ran.extend(tasks)
        return [SweepResult(t, tuple(_point(s, c, 2.0) for s, c in t.points), Cost(len(t.points), 1.5))
                for t in tasks]

    monkeypatch.setattr(library, "run_tasks", fake)
    grid = [(1.0, 1.0), (1.0, 2.0), (2.0, 1.0), (2.0, 2.0)]
    known = {(ARC, "rise"): {(1.0, 2.0): _point(1.0, 2.0, 1.0), (2.0, 1.0): _point(2.0, 1.0, 1.0),
                             (9.0, 9.0): _point(9.0, 9.0, 1.0)},
             (OTHER, "rise"): {p: _point(*p, 1.0) for p in grid}}
    results = library.run_unknown([_task(ARC, grid), _task(OTHER, grid)], 2, known)
    # only ARC's two unknown points ran, in one task; OTHER, wholly known, ran nothing
    assert [(t.arc, t.points) for t in ran] == [(ARC, ((1.0, 1.0), (2.0, 2.0)))]
    assert [p.delay for p in results[0].points] == [2.0, 1.0, 1.0, 2.0]      # in the grid's order
    assert [(p.slew, p.load) for p in results[0].points] == grid
    assert results[0].cost.transients == 2 and results[1].cost.transients == 0
    assert [p.delay for p in results[1].points] == [1.0] * 4
    assert results[0].task.points == tuple(grid)


def test_with_nothing_known_every_point_runs(monkeypatch):
    monkeypatch.setattr(library, "run_tasks", lambda tasks, jobs: [
        SweepResult(t, tuple(_point(s, c, 3.0) for s, c in t.points)) for t in tasks])
    results = library.run_unknown([_task(ARC, [(1.0, 1.0), (2.0, 2.0)])], 1, {})
    assert [p.delay for p in results[0].points] == [3.0, 3.0]


def test_a_runner_that_drops_a_point_fails(monkeypatch):
    monkeypatch.setattr(library, "run_tasks", lambda tasks, jobs: [SweepResult(t, ()) for t in tasks])
    with pytest.raises(KeyError):
        library.run_unknown([_task(ARC, [(1.0, 1.0)])], 1, {})


# ---------------------------------------------------------------- the spread a merged group writes the worst of

def _spread_run(first: list[float], second: list[float]):
    from types import SimpleNamespace

    from pisublib.characterize.arcs import TimingArc

    a = Arc("c", "A0", "X", (("A1", False), ("S", False)), "positive_unate")
    b = Arc("c", "A0", "X", (("A1", True), ("S", False)), "positive_unate")
    group = TimingArc("c", "A0", "X", "positive_unate", None, (a, b))
    results = []
    for arc, values in ((a, first), (b, second)):
        for edge in ("rise", "fall"):
            task = _task(arc, [(1.0, float(k)) for k in range(len(values))])
            task = SweepTask(arc, edge, task.corner, task.points, task.netlist, task.thresholds, task.run_dir)
            results.append(SweepResult(task, tuple(PointResult(1.0, float(k), v, 2 * v, "rise", 1e-15)
                                                   for k, v in enumerate(values))))
    return SimpleNamespace(groups=[group], results=results)


@pytest.mark.parametrize("order", [0, 1])
def test_the_spread_of_a_merged_group_is_its_greatest_relative_difference_in_either_order(order):
    from pisublib.characterize.record import state_spread

    one, two = [1.0, 2.0, -1.0], [1.1, 1.5, 3.0]        # 10 % and 33 %; the third node changes sign
    first, second = (one, two) if order == 0 else (two, one)
    (row,) = state_spread(_spread_run(first, second))
    assert row["delay"] == pytest.approx(1 / 3) and row["transition"] == pytest.approx(1 / 3)
    assert row["states"] == ["(!A1 * !S)", "(A1 * !S)"]
