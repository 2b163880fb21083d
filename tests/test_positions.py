"""verify.positions: the fixed position lists, on the usual grids and on a domain cut short."""
from __future__ import annotations

import pytest

from pisublib.verify import positions as pos

LISTS = (pos.GATE, pos.LEAVE_OUT, pos.LEAVE_OUT_SECOND)


@pytest.mark.parametrize("plan", LISTS, ids=lambda p: p.name)
@pytest.mark.parametrize("n_slew, n_load", [(15, 1), (1, 15), (4, 2), (2, 1)])
def test_a_small_domain_has_every_cell_at_more_than_one_fraction_pair(plan, n_slew, n_load):
    got = pos.positions(plan, n_slew, n_load)
    cells = {(p.slew_interval, p.load_interval) for p in got}
    assert cells == {(i, j) for i in range(n_slew) for j in range(n_load)}
    assert len(got) == len({(p.slew_interval, p.slew_fraction, p.load_interval, p.load_fraction) for p in got})
    assert len(got) >= min(plan.minimum, n_slew * n_load * len(plan.fractions))
    assert len(got) <= n_slew * n_load * len(plan.fractions)


def test_fifteen_cells_reach_the_minimum_with_two_pairs_a_cell():
    got = pos.positions(pos.GATE, 15, 1)
    assert len(got) == 30 and len(got) >= pos.GATE.minimum


@pytest.mark.parametrize("n_slew, n_load", [(15, 1), (9, 12), (16, 13), (3, 2)])
def test_the_gate_and_the_leave_out_lists_share_no_point(n_slew, n_load):
    slews = [float(i + 1) for i in range(n_slew + 1)]
    loads = [float(j + 1) for j in range(n_load + 1)]
    gate = set(pos.points(pos.GATE, slews, loads))
    for other in (pos.LEAVE_OUT, pos.LEAVE_OUT_SECOND, pos.LEAVE_OUT_EVERY_CELL):
        assert not gate & set(pos.points(other, slews, loads)), other.name


def test_a_large_grid_keeps_the_walk_and_a_grid_with_no_cell_fails():
    got = pos.positions(pos.GATE, 9, 12)
    assert len(got) == len(pos.grid_cells(9, 12, pos.GATE.minimum)) >= pos.GATE.minimum
    assert {(0, 0), (0, 11), (8, 0), (8, 11)} <= {(p.slew_interval, p.load_interval) for p in got}
    with pytest.raises(pos.PositionError):
        pos.positions(pos.GATE, 0, 3)
