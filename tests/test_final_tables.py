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
