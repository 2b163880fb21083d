"""Training points run once with a window set from their nodes (refine.hint, tasks' hinted tasks)."""
from __future__ import annotations

from pathlib import Path

import pytest

from pisublib.characterize import refine
from pisublib.characterize import tasks as T
from pisublib.characterize.arcs import arcs_from_function
from pisublib.characterize.corner import Corner
from pisublib.characterize.sweep import Cost, PointResult
from pisublib.characterize.window import STEPS_PER_EDGE
from pisublib.kit import header, paths

TH = header.thresholds(header.shipped_library())
NAND = arcs_from_function("sg13g2_nand2_1", "!(A*B)", ["A", "B"], "Y")[0]


def _nodes(edge_lo="fall", edge_hi="fall"):
    # every corner value differs: delay and transition on the two nodes of each axis
    return {(1.0, 10.0): PointResult(1.0, 10.0, 2.0, 5.0, edge_lo, 1e-15),
            (3.0, 10.0): PointResult(3.0, 10.0, 6.0, 9.0, edge_hi, 1e-15),
            (1.0, 20.0): PointResult(1.0, 20.0, 4.0, 13.0, edge_lo, 1e-15)}


@pytest.mark.parametrize("axis, lo, hi, mid, fixed, delay, transition", [
    ("index_1", 1.0, 3.0, 2.5, 10.0, 5.0, 8.0),          # 3/4 of the way from (1, 10) to (3, 10)
    ("index_2", 10.0, 20.0, 12.5, 1.0, 2.5, 7.0),        # 1/4 of the way from (1, 10) to (1, 20)
])
def test_a_hint_interpolates_the_two_nodes_of_its_grid_line(axis, lo, hi, mid, fixed, delay, transition):
    tp = refine.TrainingPoint(axis, lo, hi, mid, fixed)
    got = refine.hint(tp, _nodes(), "x")
    assert (got.delay, got.transition) == pytest.approx((delay, transition), rel=1e-12)
    assert got.out_edge == "fall" and (got.slew, got.load) == tp.slew_load


def test_a_hint_without_its_nodes_or_with_two_output_edges_fails():
    with pytest.raises(refine.RefineError, match="no run at the node"):
        refine.hint(refine.TrainingPoint("index_1", 1.0, 5.0, 2.0, 10.0), _nodes(), "x")
    with pytest.raises(refine.RefineError, match="output fall and rise"):
        refine.hint(refine.TrainingPoint("index_1", 1.0, 3.0, 2.0, 10.0), _nodes("fall", "rise"), "x")


def _task(tmp_path: Path, hints) -> T.SweepTask:
    return T.SweepTask(NAND, "rise", Corner(1.2), ((1e-10, 5e-15), (2e-10, 5e-14)), paths.stdcell_spice(), TH,
                       tmp_path, hints)


def test_a_hinted_task_needs_no_probe_and_runs_its_final_windows_once(tmp_path):
    hints = (PointResult(1e-10, 5e-15, 3e-11, 4e-11, "fall", 0.0), PointResult(2e-10, 5e-14, 6e-11, 8e-11, "fall", 0.0))
    task = _task(tmp_path, hints)
    probe = T.probe_task(task)
    assert probe.result is None and probe.cost.transients == 0 and not (tmp_path / "probe").exists()
    points = T.first_pass(task, probe)
    assert [p.max_step for p in points] == [4e-11 / STEPS_PER_EDGE, 8e-11 / STEPS_PER_EDGE]
    book = T.Assembly([task], 10, 1)
    book.probed(0, probe)
    _, unit = book.cut()
    assert unit.single and unit.points == tuple(points)
    with pytest.raises(Exception, match="1 hints for 2 points"):
        T.first_pass(_task(tmp_path, hints[:1]), probe)


@pytest.mark.slow
@pytest.mark.parametrize("vdd", [1.2, 0.3])
def test_a_hinted_run_repeats_the_two_pass_run(tmp_path, vdd):
    """The same points of sg13g2_nand2_1 A, run in two passes and once with hints 20 % off: the
    delays and transitions agree within 0.2 % (the window and step from a hint do not move a value)."""
    scale = 1.0 if vdd == 1.2 else 25.0
    points = ((0.1e-9 * scale, 5e-15), (0.5e-9 * scale, 5e-14), (2e-9 * scale, 2e-13))
    plain = T.SweepTask(NAND, "rise", Corner(vdd), points, paths.stdcell_spice(), TH, tmp_path / "plain")
    (two,) = T.run_tasks([plain], 1)
    hints = tuple(PointResult(p.slew, p.load, p.delay * 1.2, p.transition * 0.8, p.out_edge, 0.0) for p in two.points)
    (one,) = T.run_tasks([T.SweepTask(NAND, "rise", Corner(vdd), points, paths.stdcell_spice(), TH,
                                      tmp_path / "hinted", hints)], 1)
    assert one.cost.transients < two.cost.transients
    for a, b in zip(two.points, one.points):
        assert b.delay == pytest.approx(a.delay, rel=2e-3) and b.transition == pytest.approx(a.transition, rel=2e-3)


# ---------------------------------------------------------------- a leave-out check's one-pass runs

@pytest.mark.slow
@pytest.mark.parametrize("vdd, off", [(1.2, 1.2), (0.3, 0.8), (0.3, 1.25)])
def test_a_run_windowed_from_expected_values_repeats_the_two_pass_run(tmp_path, vdd, off):
    """unseen.measure_points with expected values (here the two-pass values times off, in delay and
    in transition) gives the two-pass run's values within 0.2 %."""
    from pisublib.verify.unseen import CheckPoint, Measured, measure_points

    scale = 1.0 if vdd == 1.2 else 25.0
    points = [CheckPoint(0.15e-9 * scale, 7e-15), CheckPoint(0.9e-9 * scale, 9e-14)]
    two = measure_points(NAND, "rise", points, Corner(vdd), paths.stdcell_spice(), TH, tmp_path / "two")
    expected = [Measured(m.delay * off, m.transition * off, m.out_edge) for m in two]
    one = measure_points(NAND, "rise", points, Corner(vdd), paths.stdcell_spice(), TH, tmp_path / "one", expected)
    assert (tmp_path / "one" / "check_expected_try0.sp").is_file() and not (tmp_path / "one" / "check_try0.sp").exists()
    for a, b in zip(two, one):
        assert b.out_edge == a.out_edge
        assert b.delay == pytest.approx(a.delay, rel=2e-3) and b.transition == pytest.approx(a.transition, rel=2e-3)


def test_expected_values_come_from_the_first_group_the_run_drives(tmp_path):
    from pisublib.characterize.arcs import states_of_group
    from pisublib.liberty.library import Table, Timing
    from pisublib.verify import unseen

    import numpy as np

    def table(kind, v):
        return Table(kind, "T", "input_net_transition", "total_output_net_capacitance", np.array([1.0, 2.0]),
                     np.array([1.0, 2.0]), np.array([[v, v], [v, v]]))

    group = states_of_group("sg13g2_nand2_1", "!(A*B)", ["A", "B"], "Y", "A", "negative_unate", None)
    timing = Timing("A", "negative_unate", "combinational",
                    tables={"cell_fall": table("cell_fall", 3.0), "fall_transition": table("fall_transition", 4.0),
                            "cell_rise": table("cell_rise", 5.0), "rise_transition": table("rise_transition", 6.0)})
    check = unseen.GroupCheck("l", group, timing)
    points = (unseen.CheckPoint(1.5, 1.5),)
    (got,) = unseen.expected_values([check], (group.states[0], "rise", points))
    assert (got.delay, got.transition, got.out_edge) == (3.0, 4.0, "fall")        # input rise -> output fall
    with pytest.raises(unseen.CheckError, match="no group"):
        unseen.expected_values([check], (group.states[0], "sideways", points))
