"""The job control of characterize.tasks: tasks split into work units of a few points, one pool for
every probe and unit of a call, and each task's result put back together in its own order."""
from __future__ import annotations

import time
from pathlib import Path

import pytest

from pisublib.characterize import tasks as T
from pisublib.characterize.arcs import Arc, arcs_from_function
from pisublib.characterize.corner import Corner
from pisublib.characterize.measure import Thresholds
from pisublib.characterize.sweep import CharacterisationError, Cost, Point, PointResult
from pisublib.kit import paths
from pisublib.kit.netlist import read_subckt

TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
INV = Arc("cell_x", "A", "Y", (), "negative_unate")
NAND = arcs_from_function("sg13g2_nand2_1", "!(A*B)", ["A", "B"], "Y")
POINTS = tuple((s, c) for s in (2e-11, 1e-10, 4e-10) for c in (1e-15, 3e-14, 2e-13))


def _task(root: Path, name: str, points=POINTS, arc: Arc = INV, edge: str = "rise") -> T.SweepTask:
    return T.SweepTask(arc, edge, Corner(1.2), tuple(points), Path("unused.spice"), TH, root / name)


# ------------------------------------------------ fake runners (module level: the pool pickles them)

def fake_probe(task: T.SweepTask) -> T.Probe:
    s, c = T.slowest(task)
    return T.Probe(PointResult(s, c, 1e-10, 1e-10, "fall", 1e-15), Cost(1, 0.5), None)


def _value(p: Point) -> PointResult:
    return PointResult(p.slew, p.load, 1e-11 + 0.3 * p.slew + 2e3 * p.load, 2e-11 + 1e4 * p.load, "fall", 1e-15)


def fake_unit(unit: T.Unit) -> tuple[tuple[PointResult, ...], Cost]:
    return tuple(_value(p) for p in unit.points), Cost(len(unit.points), 0.25 * len(unit.points))


def late_first_units(unit: T.Unit) -> tuple[tuple[PointResult, ...], Cost]:
    """The task's first units end last: each unit waits longer the earlier it starts."""
    time.sleep(0.03 * (len(unit.task.points) - unit.start))
    return fake_unit(unit)


def failing_unit(unit: T.Unit) -> tuple[tuple[PointResult, ...], Cost]:
    if unit.start == 3 and unit.task.run_dir.name == "b":
        raise CharacterisationError(f"{unit.task.arc.label} input {unit.task.in_edge}: point "
                                    f"(transition {unit.points[0].slew:.4g} s, load {unit.points[0].load:.4g} F) "
                                    f"not measured; deck kept in {unit.run_dir}")
    return fake_unit(unit)


def stand_in_probe(task: T.SweepTask) -> T.Probe:
    """A probe result that passes, with the cell's real subcircuit, for a task whose units must fail."""
    s, c = T.slowest(task)
    return T.Probe(PointResult(s, c, 1e-11, 1e-11, "fall", 1e-15), Cost(), read_subckt(task.netlist, task.arc.cell))


def _expected(task: T.SweepTask) -> tuple[PointResult, ...]:
    return tuple(_value(Point(s, c, 0.0)) for s, c in task.points)


# ---------------------------------------------------------------- fast tests (no ngspice)

FIXED = 10 ** 6          # a spread that leaves every unit at its least size


def _fixed(tasks, jobs, size, sweep=fake_unit):
    return T.run_split(tasks, jobs, least=size, spread=FIXED, probe=fake_probe, sweep=sweep)


def test_an_empty_task_list_gives_no_results():
    assert T.run_tasks([], 4) == []
    assert _fixed([], 1, 3) == [] and _fixed([], 3, 3) == []


def test_a_task_without_points_is_an_error_naming_its_arc(tmp_path):
    with pytest.raises(ValueError, match=r"cell_x/A->Y input fall: a sweep task with no points"):
        _fixed([_task(tmp_path, "a"), _task(tmp_path, "b", (), edge="fall")], 2, 3)


@pytest.mark.parametrize("jobs", [1, 2, 3])
@pytest.mark.parametrize("size", [1, 2, 4, 9, 100])
def test_results_hold_every_point_in_task_order_with_the_costs_summed(tmp_path, jobs, size):
    tasks = [_task(tmp_path, "a"), _task(tmp_path, "b", POINTS[::-1][:7], edge="fall"), _task(tmp_path, "c", POINTS[4:5])]
    results = _fixed(tasks, jobs, size, late_first_units if jobs > 1 else fake_unit)
    assert [r.task for r in results] == tasks
    for task, result in zip(tasks, results):
        assert result.points == _expected(task)
        assert result.cost.transients == 1 + len(task.points)                 # the probe and each point
        assert result.cost.cpu_seconds == pytest.approx(0.5 + 0.25 * len(task.points))


@pytest.mark.parametrize("jobs", [1, 2, 4])
def test_guided_units_give_every_point_in_task_order(tmp_path, jobs):
    tasks = [_task(tmp_path, k, POINTS * 3) for k in "abcde"]
    results = T.run_split(tasks, jobs, least=2, probe=fake_probe, sweep=late_first_units if jobs > 1 else fake_unit)
    assert [r.points for r in results] == [_expected(t) for t in tasks]


def _cuts(book: T.Assembly) -> list[tuple[int, int, int]]:
    out = []
    while (cut := book.cut()) is not None:
        out.append((cut[0], cut[1].start, len(cut[1].points)))
    return out


def test_units_are_cut_large_first_and_small_at_the_end(tmp_path):
    tasks = [_task(tmp_path, "a", POINTS * 4), _task(tmp_path, "b", POINTS * 4)]     # 36 points each
    book = T.Assembly(tasks, 3, 4)
    for i, t in enumerate(tasks):
        book.probed(i, fake_probe(t))
    # points left over 4, at least 3, at most what the task has left: 72 -> 18, 54 -> 14, 40 -> 10 but
    # task a has 4 left, 36 -> 9, 27 -> 7, 20 -> 5, 15 -> 4, 11 -> 3, 8 -> 2 so 3, 5 -> 3, 2 left
    assert _cuts(book) == [(0, 0, 18), (0, 18, 14), (0, 32, 4), (1, 0, 9), (1, 9, 7), (1, 16, 5), (1, 21, 4),
                           (1, 25, 3), (1, 28, 3), (1, 31, 3), (1, 34, 2)]


def test_only_probed_tasks_are_cut_and_in_task_order(tmp_path):
    tasks = [_task(tmp_path, "a"), _task(tmp_path, "b"), _task(tmp_path, "c")]
    book = T.Assembly(tasks, 4, FIXED)
    assert book.cut() is None                                  # nothing probed yet
    book.probed(2, fake_probe(tasks[2]))
    assert _cuts(book) == [(2, 0, 4), (2, 4, 4), (2, 8, 1)]
    book.probed(0, fake_probe(tasks[0]))
    assert [c[:2] for c in _cuts(book)] == [(0, 0), (0, 4), (0, 8)]


def test_units_that_end_in_any_order_are_put_back_in_the_tasks_order(tmp_path):
    tasks = [_task(tmp_path, "a"), _task(tmp_path, "b", POINTS[2:8])]
    book = T.Assembly(tasks, 2, FIXED)
    for i in (1, 0):
        book.probed(i, fake_probe(tasks[i]))
    units = []
    while (cut := book.cut()) is not None:
        units.append(cut)
    assert [len(u.points) for _, u in units] == [2, 2, 2, 2, 1, 2, 2, 2]
    for i, u in reversed(units):                        # the last unit of the last task first
        book.swept(i, u, fake_unit(u))
    assert [r.points for r in book.results()] == [_expected(t) for t in tasks]


@pytest.mark.parametrize("missing", [0, 1, 2])
def test_a_task_with_a_unit_missing_is_an_error(tmp_path, missing):
    tasks = [_task(tmp_path, "a")]
    book = T.Assembly(tasks, 4, FIXED)
    book.probed(0, fake_probe(tasks[0]))
    for k, (i, u) in enumerate(iter(book.cut, None)):
        if k != missing:
            book.swept(i, u, fake_unit(u))
    with pytest.raises(CharacterisationError, match=r"cell_x/A->Y input rise at 1p20V: [0-8] results in order for 9 points"):
        book.results()


def test_a_unit_with_too_few_results_is_an_error_naming_its_points(tmp_path):
    tasks = [_task(tmp_path, "a")]
    book = T.Assembly(tasks, 4, FIXED)
    book.probed(0, fake_probe(tasks[0]))
    book.cut()
    index, unit = book.cut()
    with pytest.raises(CharacterisationError, match=r"cell_x/A->Y input rise .*transition 1e-10 s, load 3e-14 F.*"
                                                    r"3 results for 4 points"):
        book.swept(index, unit, (fake_unit(unit)[0][:3], Cost()))


@pytest.mark.parametrize("jobs", [1, 2])
def test_a_failing_unit_is_raised_naming_its_point(tmp_path, jobs):
    tasks = [_task(tmp_path, "a"), _task(tmp_path, "b", edge="fall"), _task(tmp_path, "c")]
    with pytest.raises(CharacterisationError,
                       match=r"cell_x/A->Y input fall: point \(transition 1e-10 s, load 1e-15 F\) not measured"):
        _fixed(tasks, jobs, 3, failing_unit)


def test_units_take_the_first_pass_windows_of_their_tasks_probe_over_all_its_points(tmp_path):
    from pisublib.characterize import window
    task = _task(tmp_path, "a")
    probe = fake_probe(task)
    book = T.Assembly([task], 4, FIXED)
    book.probed(0, probe)
    units = [u for _, u in iter(book.cut, None)]
    whole = window.first_pass_points(list(task.points), probe.result.delay + 2 * probe.result.transition)
    assert [p for u in units for p in u.points] == whole == T.first_pass(task, probe)
    assert [u.start for u in units] == [0, 4, 8]
    assert [u.run_dir.name for u in units] == ["points_000_003", "points_004_007", "points_008_008"]


@pytest.mark.parametrize("least, spread", [(0, 4), (2, 0), (-1, 1)])
def test_a_unit_rule_below_one_is_an_error(tmp_path, least, spread):
    with pytest.raises(ValueError, match="at least one point"):
        T.run_split([_task(tmp_path, "a")], 1, least=least, spread=spread, probe=fake_probe, sweep=fake_unit)


# ---------------------------------------------------------------- ngspice runs

@pytest.mark.slow
def test_a_split_run_equals_a_one_unit_run(tmp_path):
    net = paths.stdcell_spice()
    points = ((2e-11, 1e-15), (2e-11, 1e-13), (3e-10, 1e-15), (3e-10, 5e-14), (3e-10, 1e-13))

    def tasks(root):
        return [T.SweepTask(a, e, Corner(1.2), points, net, TH, root / a.pin / e) for a in NAND for e in ("rise", "fall")]
    whole = T.run_split(tasks(tmp_path / "whole"), 1, least=len(points), spread=FIXED)
    split = T.run_split(tasks(tmp_path / "split"), 2, least=2, spread=FIXED)
    assert [r.points for r in split] == [r.points for r in whole]          # same points, same order, same values
    assert [(r.task.arc, r.task.in_edge) for r in split] == [(a, e) for a in NAND for e in ("rise", "fall")]
    assert [r.cost.transients for r in split] == [r.cost.transients for r in whole]
    assert sorted(p.name for p in (tmp_path / "split" / "A" / "rise").iterdir()) == \
        ["points_000_001", "points_002_003", "points_004_004", "probe"]
    assert all(r.points[k].out_edge == ("fall" if r.task.in_edge == "rise" else "rise")
               for r in split for k in range(len(points)))


@pytest.mark.slow
@pytest.mark.parametrize("jobs", [1, 2])
def test_a_dead_unit_fails_naming_arc_edge_and_point_and_keeps_its_deck(tmp_path, jobs):
    """B low holds the nand2's output high: every unit fails; the probe is a stand-in that passes."""
    net = paths.stdcell_spice()
    dead = Arc("sg13g2_nand2_1", "A", "Y", (("B", False),), "negative_unate")
    task = T.SweepTask(dead, "rise", Corner(1.2), ((1e-10, 1e-15), (1e-10, 2e-15), (2e-10, 1e-15)), net, TH,
                       tmp_path / "dead")
    with pytest.raises(CharacterisationError,
                       match=r"sg13g2_nand2_1/A->Y \(!B\) input rise at 1p20V: point \(transition [12]e-10 s, load [12]e-15 F\) "
                             r"not measured.*deck kept in ") as failed:
        T.run_split([task], jobs, least=2, spread=FIXED, probe=stand_in_probe)
    folder = Path(str(failed.value).split("deck kept in ")[1])
    assert folder.parent.name in ("points_000_001", "points_002_002") and folder.name == "sweep"
    assert (folder / "sweep_try3.sp").is_file()                          # the last retry's deck


@pytest.mark.slow
def test_an_ngspice_error_in_a_unit_names_arc_edge_points_and_folder(tmp_path):
    sub = read_subckt(paths.stdcell_spice(), "sg13g2_nand2_1")
    task = T.SweepTask(NAND[0], "fall", Corner(1.2), ((1e-10, 1e-15), (2e-10, 3e-15)),
                       tmp_path / "no_such_netlist.spice", TH, tmp_path / "t")
    unit = T.Unit(task, sub, 0, (Point(1e-10, 1e-15, 1e-9), Point(2e-10, 3e-15, 1e-9)))
    with pytest.raises(CharacterisationError,
                       match=r"sg13g2_nand2_1/A->Y \(B\) input fall at 1p20V: points \(transition 1e-10 s, load 1e-15 F\), "
                             r"\(transition 2e-10 s, load 3e-15 F\) failed: SimError: .*deck kept in .*points_000_001"):
        T.run_unit(unit)
