"""Unseen-points verdict (worst error at most 5 % or 2 ps, whichever is larger) and its helpers.

Every case here is built in the test: Comparison rows just past the bound on
each side and for each term, a wrong output edge, one failing row among many
(just past each side of each term, the rest just inside),
empty and NaN input, the arcs the gate expects (each in the library or left
out, never both nor neither; an arc is a timing group's output edge, named
(cell, related pin, when or '', output edge)), the rows below a declared
floor, the worst-row pickers on unequal inputs in both orders, a timing
group's table against the greatest of its states' measured values (fake
measurements, no ngspice), the off-grid check points on a refined grid with
and without a floor, and the parser of the direct runs' output on unequal and
garbled text.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from pisublib.characterize.arcs import Arc, TimingArc
from pisublib.characterize.measure import Thresholds
from pisublib.characterize.grid import Grid
from pisublib.characterize.refine import training_points
from pisublib.liberty.library import Table, Timing
from pisublib.verify import gates, positions, unseen
from pisublib.verify.unseen import (CheckError, Comparison, GroupCheck, Measured, check_points, compare_group,
                                    judge_unseen, missing_arcs, outside_misses, parse_check, state_runs)

TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
ARC = ("c", "A", "", "fall")          # (cell, pin, when, output edge) of row()'s defaults


def judge(rows, expected=None, left_out=frozenset()):
    """The gate with every arc of the rows expected, unless told otherwise."""
    if expected is None:
        expected = {r.key for r in rows}
    return judge_unseen(rows, expected, left_out)


def row(measured: float, predicted: float, *, cell="c", pin="A", in_edge="rise", quantity="delay",
        slew=1e-10, load=1e-14, predicted_edge="fall", measured_edge="fall", gated=True, when="",
        state="") -> Comparison:
    return Comparison("lib", cell, pin, in_edge, quantity, slew, load, predicted, measured,
                      predicted_edge, measured_edge, gated, when=when, state=state)


# ---------------------------------------------------------------- just past the bound

@pytest.mark.parametrize("factor, passes", [
    (1.0501, False), (0.9499, False),          # 5.01 % above and below
    (1.0499, True), (0.9501, True),            # 4.99 %
])
def test_relative_term_on_a_large_value(factor, passes):
    r = row(1e-9, 1e-9 * factor)
    assert r.allowed == pytest.approx(5e-11)
    assert r.passed is passes
    assert judge([r]).passed is passes


@pytest.mark.parametrize("error, passes", [
    (2.01e-12, False), (-2.01e-12, False),     # 2.01 ps above and below
    (1.99e-12, True), (-1.99e-12, True),       # 1.99 ps: 20 % of 10 ps, inside the absolute term
])
def test_absolute_term_on_a_small_value(error, passes):
    r = row(10e-12, 10e-12 + error)
    assert r.allowed == pytest.approx(2e-12)
    assert r.passed is passes
    assert judge([r]).passed is passes


def test_the_larger_term_wins_on_either_side_of_40ps():
    # 100 ps: 5 % is 5 ps, so 2.5 ps passes (a bound taking the smaller term would fail it)
    assert row(100e-12, 102.5e-12).passed
    # 10 ps: 2 ps > 0.5 ps, so 1.5 ps passes (a bound taking the smaller term would fail it)
    assert row(10e-12, 8.5e-12).passed
    assert row(100e-12, 105.01e-12).passed is False


def test_limits_are_the_specifications():
    assert unseen.RELATIVE_LIMIT == 0.05
    assert unseen.ABSOLUTE_LIMIT == 2e-12


def test_wrong_output_edge_fails_with_equal_values():
    r = row(1e-10, 1e-10, predicted_edge="rise", measured_edge="fall")
    assert r.error == 0 and not r.passed
    assert not judge([r]).passed


# the rest: rows just inside the bound on each side of each term, and rows well inside it
JUST_INSIDE = [row(1e-9, 1.0499e-9, pin="RP"), row(1e-9, 0.9501e-9, pin="RN"),
               row(10e-12, 11.99e-12, pin="AP"), row(10e-12, 8.01e-12, pin="AN")]


@pytest.mark.parametrize("measured, predicted", [
    (3e-10, 3e-10 * 1.0501), (3e-10, 3e-10 * 0.9499),     # relative term: 5.01 % above and below
    (10e-12, 12.01e-12), (10e-12, 7.99e-12),              # absolute term: 2.01 ps above and below 10 ps
], ids=["relative_over", "relative_under", "absolute_over", "absolute_under"])
def test_single_failing_row_among_many_fails(measured, predicted):
    good = [row(1e-9 * (1 + k / 10), 1e-9 * (1 + k / 10) * 1.01, pin=f"P{k}") for k in range(12)] + JUST_INSIDE
    assert judge(good).passed
    bad = row(measured, predicted, pin="BAD")
    assert bad.allowed == pytest.approx(max(0.05 * measured, 2e-12))
    assert bad.allowed < bad.error < 1.01 * bad.allowed         # just past the bound
    for rows in (good[:5] + [bad] + good[5:], [bad] + good, good + [bad]):
        verdict = judge(rows)
        assert not verdict.passed
        assert len(verdict.failures) == 1 and "BAD" in verdict.failures[0]
        assert verdict.worst is bad


def test_empty_list_fails():
    verdict = judge([])
    assert not verdict.passed and "no items to judge" in verdict.failures


@pytest.mark.parametrize("predicted, measured", [(math.nan, 1e-10), (1e-10, math.nan)])
def test_nan_fails(predicted, measured):
    r = row(measured, predicted)
    assert not r.passed
    verdict = judge([row(1e-10, 1e-10), r])
    assert not verdict.passed
    assert verdict.worst is r and math.isnan(verdict.worst_value)


# ---------------------------------------------------------------- the arcs the gate expects

def test_every_expected_arc_present_and_passing_passes():
    rows = [row(1e-9, 1e-9), row(1e-9, 1e-9, pin="B")]
    assert judge_unseen(rows, {("c", "A", "", "fall"), ("c", "B", "", "fall")}).passed


def test_an_arc_is_named_by_its_groups_when_and_its_output_edge():
    r = row(1e-9, 1e-9, in_edge="fall", predicted_edge="rise", measured_edge="rise", when="B", state="B")
    assert r.key == ("c", "A", "B", "rise")
    assert "c A when B output rise, input fall (state B), delay" in r.label
    assert judge_unseen([r], {("c", "A", "B", "rise")}).passed
    # the same pin and edge in another group is another arc
    assert not judge_unseen([r], {("c", "A", "", "rise")}).passed


def test_an_expected_arc_neither_in_the_library_nor_left_out_fails():
    verdict = judge_unseen([row(1e-9, 1e-9)], {ARC, ("c", "A", "", "rise")})
    assert not verdict.passed
    assert verdict.failures == ["c A output rise: neither in the library nor on the left-out list"]


def test_an_expected_when_group_neither_in_the_library_nor_left_out_fails():
    """Two groups of one pin with different `when`: one present does not stand for the other."""
    rows = [row(1e-9, 1e-9, when="!B"), row(1e-9, 1e-9)]
    expected = {("c", "A", "!B", "fall"), ("c", "A", "B", "fall"), ARC}
    verdict = judge_unseen(rows, expected)
    assert not verdict.passed
    assert verdict.failures == ["c A when B output fall: neither in the library nor on the left-out list"]
    assert judge_unseen(rows, expected, {("c", "A", "B", "fall")}).passed


def test_a_left_out_arc_absent_from_the_library_passes():
    verdict = judge_unseen([row(1e-9, 1e-9)], {ARC, ("c", "A", "", "rise")}, {("c", "A", "", "rise")})
    assert verdict.passed, verdict.failures


def test_a_left_out_arc_that_the_library_still_holds_fails():
    verdict = judge_unseen([row(1e-9, 1e-9)], {ARC}, {ARC})
    assert not verdict.passed and "on the left-out list, yet the library holds it" in verdict.failures[0]


def test_an_arc_the_job_did_not_characterise_fails():
    verdict = judge_unseen([row(1e-9, 1e-9), row(1e-9, 1e-9, pin="Z")], {ARC})
    assert not verdict.passed and verdict.failures == [
        "c Z output fall: in the library, but not an arc the job characterised"]


def test_one_arc_of_one_library_missing_among_many_fails_naming_it():
    other = {"rise": "fall", "fall": "rise"}
    rows = [row(1e-9, 1e-9, cell=f"cell{k}", pin=p, when=w, in_edge=other[e], predicted_edge=e, measured_edge=e)
            for k in range(3) for p in "AB" for w in ("", "S") for e in ("rise", "fall")]
    expected = {r.key for r in rows}
    assert len(expected) == 24 and judge_unseen(rows, expected).passed
    for gone_key in (("cell1", "B", "", "fall"), ("cell2", "A", "S", "rise")):
        gone = [r for r in rows if r.key != gone_key]
        verdict = judge_unseen(gone, expected)
        assert not verdict.passed and verdict.failures == [
            f"{unseen.arc_label(gone_key)}: neither in the library nor on the left-out list"]
    assert unseen.arc_label(("cell2", "A", "S", "rise")) == "cell2 A when S output rise"


# ---------------------------------------------------------------- rows below a declared floor

def test_rows_below_the_floor_do_not_decide_but_are_listed():
    gated_ok = row(1e-9, 1e-9)
    below_miss = row(1e-9, 1.2e-9, gated=False)
    below_ok = row(1e-9, 1.01e-9, gated=False)
    rows = [below_miss, gated_ok, below_ok]
    assert judge(rows).passed
    assert outside_misses(rows) == [below_miss]
    assert missing_arcs(rows) == {}
    assert not judge([below_ok, below_miss]).passed        # nothing gated: no items


def test_a_wrong_edge_below_the_floor_is_listed():
    r = row(1e-9, 1e-9, gated=False, predicted_edge="rise", measured_edge="fall")
    assert outside_misses([r]) == [r]


# ---------------------------------------------------------------- worst pickers, both orders

def test_missing_arcs_picks_the_worst_row_per_arc_in_both_orders():
    worse = row(1e-9, 1.30e-9, slew=2e-10)                 # 6 x the allowance
    bad = row(1e-9, 1.10e-9, slew=3e-10)                   # 2 x
    other = row(1e-9, 0.90e-9, pin="B")                    # another arc
    fine = row(1e-9, 1.0e-9, slew=4e-10)
    for rows in ([worse, bad, other, fine], [fine, other, bad, worse]):
        picked = missing_arcs(rows)
        assert set(picked) == {("c", "A", "", "fall"), ("c", "B", "", "fall")}
        assert picked[("c", "A", "", "fall")] is worse
        assert picked[("c", "B", "", "fall")] is other


def test_missing_arcs_takes_a_nan_row_as_the_worst_in_both_orders():
    """As gates.worst does: a NaN error outranks any finite one, whichever comes first."""
    bad = row(1e-9, 1.30e-9, slew=2e-10)
    garbled = row(1e-9, math.nan, slew=3e-10)
    for rows in ([bad, garbled], [garbled, bad]):
        assert missing_arcs(rows)[ARC] is garbled


def test_missing_arcs_keeps_output_edges_apart():
    """The two input edges of one negative_unate group drive two output edges: two arcs."""
    r_fall = row(1e-9, 1.2e-9, in_edge="rise", predicted_edge="fall", measured_edge="fall")
    r_rise = row(1e-9, 1.1e-9, in_edge="fall", predicted_edge="rise", measured_edge="rise")
    assert missing_arcs([r_fall, r_rise]) == {("c", "A", "", "fall"): r_fall, ("c", "A", "", "rise"): r_rise}


def test_missing_arcs_keeps_the_groups_of_one_pin_apart_by_their_when():
    """Three groups of pin A (when !B, when B, unconditioned), each missing on output fall: three
    arcs, each with its own row, whatever the rows' order."""
    rows = [row(1e-9, 1.3e-9, when="!B", state="!B"), row(1e-9, 1.1e-9, when="B", state="B", in_edge="fall"),
            row(1e-9, 1.2e-9, state="!B")]
    for ordered in (rows, rows[::-1]):
        picked = missing_arcs(ordered)
        assert picked == {("c", "A", "!B", "fall"): rows[0], ("c", "A", "B", "fall"): rows[1],
                          ("c", "A", "", "fall"): rows[2]}


def test_missing_arcs_joins_the_states_of_a_non_unate_group_on_one_output_edge():
    """A non_unate group's output fall comes from input rise in one state and input fall in the
    other: one arc, its worst row in either order."""
    worse = row(1e-9, 1.30e-9, in_edge="rise", state="!B")
    bad = row(1e-9, 1.10e-9, in_edge="fall", state="B", slew=3e-10)
    for rows in ([worse, bad], [bad, worse]):
        assert missing_arcs(rows) == {ARC: worse}


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 1.0, 2.0]])
def test_gates_worst_picks_the_greatest_in_any_order(values):
    item, score = gates.worst(values, lambda v: v)
    assert item == 3.0 and score == 3.0


@pytest.mark.parametrize("values", [[1.0, math.nan, 3.0], [3.0, math.nan, 1.0], [math.nan, 1.0, 3.0]])
def test_gates_worst_treats_nan_as_worst(values):
    item, score = gates.worst(values, lambda v: v)
    assert math.isnan(item) and math.isnan(score)


def test_judge_unseen_worst_in_both_orders():
    small, big = row(1e-9, 1.01e-9, pin="S"), row(1e-9, 1.04e-9, pin="G")
    assert judge([small, big]).worst is big
    assert judge([big, small]).worst is big


# ---------------------------------------------------------------- check points

# A refined, non-uniform grid: 9 slews (8 intervals), 11 loads (10 intervals), shipped-like values
# with inserted ones, and a declared floor at the third load.
REFINED = Grid("T", (1.86e-11, 4.239e-11, 9.66e-11, 1.74e-10, 3.294e-10, 6.408e-10, 1.263e-9, 1.8e-9, 2.5074e-9),
               (1e-15, 2.199e-15, 4.837e-15, 1.064e-14, 2.34e-14, 3.9e-14, 6.48e-14, 1.08e-13, 1.8e-13, 2.4e-13, 3e-13))
S, L = list(REFINED.slews), list(REFINED.loads)


def _intervals(axis, value):
    return [k for k in range(len(axis) - 1) if axis[k] < value < axis[k + 1]]


def test_gate_points_cover_every_interval_and_the_four_corner_cells_off_every_grid_line():
    points = check_points(S, L, extras=False)
    assert len(points) >= 16 and all(p.gated and not p.on_grid for p in points)
    for p in points:
        assert p.slew not in S and p.load not in L
        assert len(_intervals(S, p.slew)) == 1 and len(_intervals(L, p.load)) == 1
    cells = {(_intervals(S, p.slew)[0], _intervals(L, p.load)[0]) for p in points}
    assert {i for i, _ in cells} == set(range(len(S) - 1))
    assert {j for _, j in cells} == set(range(len(L) - 1))
    assert {(0, 0), (0, len(L) - 2), (len(S) - 2, 0), (len(S) - 2, len(L) - 2)} <= cells


def test_gate_and_leave_out_points_are_disjoint_and_never_a_training_point():
    gate = {(p.slew, p.load) for p in check_points(S, L, extras=False)}
    leave = {(p.slew, p.load) for p in check_points(S, L, plan=positions.LEAVE_OUT, extras=False)}
    assert gate and leave and not gate & leave
    assert not set(positions.GATE.fractions) & set(positions.LEAVE_OUT.fractions)
    training = {tp.slew_load for tp in training_points(REFINED)}
    assert not (gate | leave) & training


def test_a_floor_moves_the_gate_above_it_and_runs_the_rest_ungated():
    floor = L[2]
    every = check_points(S, L, floor)
    gated = [p for p in every if p.gated]
    below = [p for p in every if not p.gated and not p.on_grid]
    nodes = [p for p in every if p.on_grid]
    assert len(gated) >= 16 and all(p.load > floor for p in gated)
    assert {_intervals(L, p.load)[0] for p in gated} == set(range(2, len(L) - 1))
    assert below and all(p.load < floor for p in below)
    assert {_intervals(L, p.load)[0] for p in below} == {0, 1}
    assert len(nodes) == len(unseen.ON_GRID_NODES) and all(p.slew in S and p.load in L for p in nodes)


def test_a_floor_that_is_not_an_index_value_is_an_error():
    with pytest.raises(CheckError, match="min_capacitance .* is not a value of the load index"):
        check_points(S, L, 3e-15)


def test_check_points_on_a_grid_with_no_interval_raise_and_a_small_one_has_every_cell():
    with pytest.raises(CheckError, match="no cell"):
        check_points([1.0, 2.0, 3.0], L[:1])
    small = check_points([1.0, 2.0, 3.0], L[:4], extras=False)      # 2 x 3 cells, each at every pair
    assert len(small) == 18 and len({(p.slew, p.load) for p in small}) == 18


# ---------------------------------------------------------------- a timing group against its states

# Two states of pin A of a two-input cell (as xor2's A: B low gives positive_unate, B high
# negative_unate), and two states of one sense (as a21oi's B1 over two side states).
LOW = Arc("c", "A", "Y", (("B", False),), "positive_unate")
HIGH = Arc("c", "A", "Y", (("B", True),), "negative_unate")
NEG_1 = Arc("c", "A", "Y", (("B", False),), "negative_unate")
NEG_2 = Arc("c", "A", "Y", (("B", True),), "negative_unate")
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# each kind's table is a plane in slew and load (bilinear interpolation gives it exactly off the grid),
# its own scale so that rise and fall, delay and transition all differ
SCALES = {"cell_rise": 1.0, "rise_transition": 0.7, "cell_fall": 1.5, "fall_transition": 0.4}


def _plane(kind: str, slew: float, load: float) -> float:
    return SCALES[kind] * (2e-11 + 0.3 * slew + 3e3 * load)


def _group_check(sense: str, when: str | None, states: tuple[Arc, ...], kinds=KINDS, scale=1.0) -> GroupCheck:
    s, c = np.array(S), np.array(L)
    tables = {k: Table(k, "t", "input_net_transition", "total_output_net_capacitance", s, c,
                       np.array([[scale * _plane(k, x, y) for y in c] for x in s])) for k in kinds}
    return GroupCheck("lib", TimingArc("c", "A", "Y", sense, when, states), Timing("A", sense, "combinational", when,
                                                                                   tables))


def _fake_runs(checks, factor, edge=None) -> dict:
    """What direct runs would give: each state's own output edge (edge(arc, in_edge, k) may change
    it) and the planes' values times factor(arc, quantity, k)."""
    measured = {}
    for key, run in state_runs(checks, positions.GATE, False).items():
        rows = []
        for k, p in enumerate(run.points):
            out = run.arc.output_edge(run.in_edge)
            shown = edge(run.arc, run.in_edge, k) if edge else out
            rows.append(Measured(_plane(f"cell_{out}", p.slew, p.load) * factor(run.arc, "delay", k),
                                 _plane(f"{out}_transition", p.slew, p.load) * factor(run.arc, "transition", k),
                                 shown))
        measured[key] = rows
    return measured


@pytest.mark.parametrize("order", [0, 1], ids=["first_second", "second_first"])
def test_a_group_is_held_against_the_greatest_of_its_states_at_each_point(order):
    """Two states of one negative_unate group, 20 % apart, the greater alternating from point to
    point and the other way round for the transition: the table (the greater) passes at every
    point, naming the greater state; a gate taking the lesser would miss by 20 %."""
    states = (NEG_1, NEG_2) if order == 0 else (NEG_2, NEG_1)
    check = _group_check("negative_unate", None, states)
    index = {NEG_1: 0, NEG_2: 1}

    def factor(arc, quantity, k):
        big = (k + index[arc] + (quantity == "transition")) % 2 == 0
        return 1.0 if big else 0.8
    rows = compare_group(check, _fake_runs([check], factor), positions.GATE, False)
    points = check_points(S, L, extras=False)
    assert len(rows) == 2 * 2 * len(points)                  # two output edges, delay and transition
    assert all(r.passed for r in rows), [r.label for r in rows if not r.passed][:3]
    for r in rows:
        k = points.index(unseen.CheckPoint(r.slew, r.load))
        greater = [a for a in (NEG_1, NEG_2) if factor(a, r.quantity, k) == 1.0][0]
        assert r.state == greater.condition
        assert r.in_edge == ("fall" if r.predicted_edge == "rise" else "rise")
        assert r.key == ("c", "A", "", r.predicted_edge)
    assert {r.state for r in rows} == {"!B", "B"}

    def lesser(arc, quantity, k):
        return 1.25 if factor(arc, quantity, k) == 1.0 else 1.0    # the table now holds the lesser state
    missed = compare_group(check, _fake_runs([check], lesser), positions.GATE, False)
    assert not any(r.passed for r in missed)
    assert all(r.relative_error == pytest.approx(0.2) for r in missed)


@pytest.mark.parametrize("order", [0, 1], ids=["wrong_first", "wrong_second"])
def test_a_state_giving_another_output_edge_fails_the_row_even_when_not_the_greatest(order):
    """At one point one state (the lesser there) gives the other output edge on the rising input:
    the rows of that point and output edge fail, every other row passes, in either order."""
    states = (NEG_1, NEG_2) if order == 0 else (NEG_2, NEG_1)
    check = _group_check("negative_unate", None, states)
    target = check_points(S, L, extras=False)[5]

    def factor(arc, quantity, k):
        return 0.8 if arc == NEG_2 else 1.0

    def edge(arc, in_edge, k):
        out = arc.output_edge(in_edge)
        if arc == NEG_2 and in_edge == "rise" and k == 5:
            return "rise"
        return out
    rows = compare_group(check, _fake_runs([check], factor, edge), positions.GATE, False)
    failed = [r for r in rows if not r.passed]
    assert {(r.slew, r.load, r.predicted_edge) for r in failed} == {(target.slew, target.load, "fall")}
    assert sorted(r.quantity for r in failed) == ["delay", "transition"]
    assert all(r.measured_edge == "fall/rise" and r.error == 0 for r in failed)
    assert not judge(rows).passed
    assert judge([r for r in rows if r.passed]).passed


@pytest.mark.parametrize("order", [0, 1], ids=["nan_second", "nan_first"])
def test_a_nan_in_one_state_fails_the_row_in_either_order(order):
    """A state whose run gives NaN at one point is no smaller than the other: the row fails,
    whichever state comes first (as gates.worst counts NaN the worst)."""
    states = (NEG_1, NEG_2) if order == 0 else (NEG_2, NEG_1)
    check = _group_check("negative_unate", None, states)

    def factor(arc, quantity, k):
        return math.nan if (arc == NEG_2 and k == 3 and quantity == "delay") else 1.0
    rows = compare_group(check, _fake_runs([check], factor), positions.GATE, False)
    failed = [r for r in rows if not r.passed]
    assert len(failed) == 2 and {r.quantity for r in failed} == {"delay"}     # both output edges at point 3
    assert all(math.isnan(r.measured) for r in failed)


def test_a_non_unate_group_takes_each_states_own_input_edge():
    """xor2-like pin A: output rise comes from input rise with B low and input fall with B high.
    Written non_unate (its tables those of B high, the greater state), every row passes, each from
    B high's own input edge; the `when` groups run the same states, each once."""
    groups = [_group_check("positive_unate", "!B", (LOW,), scale=0.9), _group_check("negative_unate", "B", (HIGH,)),
              _group_check("non_unate", None, (LOW, HIGH))]
    runs = state_runs(groups, positions.GATE, False)
    assert sorted((r.arc.condition, r.in_edge) for r in runs.values()) == [
        ("!B", "fall"), ("!B", "rise"), ("B", "fall"), ("B", "rise")]

    def factor(arc, quantity, k):
        return 1.0 if arc == HIGH else 0.9
    measured = _fake_runs(groups, factor)
    for check in groups:
        rows = compare_group(check, measured, positions.GATE, False)
        assert rows and all(r.passed for r in rows), check.group.label
        assert {r.key for r in rows} == {("c", "A", check.group.when or "", e) for e in ("rise", "fall")}
    rows = compare_group(groups[2], measured, positions.GATE, False)
    assert {(r.predicted_edge, r.in_edge, r.state) for r in rows} == {("rise", "fall", "B"), ("fall", "rise", "B")}


def test_a_non_unate_group_written_positive_unate_fails_on_its_negative_state():
    """The planted fault's shape: the same two states under positive_unate drive output rise with
    input rise in both; B high then gives a falling output, so every row fails."""
    written = _group_check("positive_unate", None, (LOW, HIGH))
    runs = state_runs([written], positions.GATE, False)
    assert sorted((r.arc.condition, r.in_edge) for r in runs.values()) == [
        ("!B", "fall"), ("!B", "rise"), ("B", "fall"), ("B", "rise")]
    rows = compare_group(written, _fake_runs([written], lambda a, q, k: 1.0), positions.GATE, False)
    assert rows and not any(r.passed for r in rows)
    assert {r.measured_edge for r in rows} == {"fall/rise"}


def test_a_group_holding_one_output_edge_runs_and_judges_that_edge_alone():
    check = _group_check("negative_unate", None, (NEG_1, NEG_2), kinds=("cell_fall", "fall_transition"))
    runs = state_runs([check], positions.GATE, False)
    assert {r.in_edge for r in runs.values()} == {"rise"}
    rows = compare_group(check, _fake_runs([check], lambda a, q, k: 1.0), positions.GATE, False)
    assert {r.predicted_edge for r in rows} == {"fall"} and all(r.passed for r in rows)


def test_a_state_without_its_run_is_an_error_never_a_pass():
    check = _group_check("negative_unate", None, (NEG_1, NEG_2))
    measured = _fake_runs([check], lambda a, q, k: 1.0)
    for key in [k for k in measured if k[0] == NEG_2 and k[1] == "rise"]:
        del measured[key]
    with pytest.raises((KeyError, CheckError)):
        compare_group(check, measured, positions.GATE, False)


# ---------------------------------------------------------------- parsing the direct runs

# Unequal thresholds: input 45/55 %, output 40/60 %, slews 10-90 % rising and 30-70 % falling.
TH_UNEQUAL = Thresholds(0.45, 0.55, 0.4, 0.6, 0.1, 0.9, 0.3, 0.7, 1.0)


def check_line(k, tin=1e-10, mid_r=2.5e-10, mid_f=3.5e-10, lo_r=2.0e-10, hi_r=3.2e-10, lo_f=4.1e-10,
               hi_f=3.4e-10, v0=0.0, v1=1.2):
    return f"CHECK {k} {tin} {mid_r} {mid_f} {lo_r} {hi_r} {lo_f} {hi_f} {v0} {v1}"


def test_parse_check_reads_rise_and_fall_from_their_own_fields():
    out = "noise\n" + check_line(0) + "\nmore noise\n" + check_line(1, v0=1.19, v1=0.01) + "\n"
    m = parse_check(out, 2, 1.2, TH)
    assert m[0].out_edge == "rise" and m[1].out_edge == "fall"
    assert m[0].delay == pytest.approx(1.5e-10)               # mid_r - tin
    assert m[1].delay == pytest.approx(2.5e-10)               # mid_f - tin
    assert m[0].transition == pytest.approx(1.2e-10)          # hi_r - lo_r
    assert m[1].transition == pytest.approx(0.7e-10)          # lo_f - hi_f


def test_parse_check_applies_slew_derate():
    th = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 0.5)
    assert parse_check(check_line(0), 1, 1.2, th)[0].transition == pytest.approx(0.6e-10)


def test_deck_levels_follow_unequal_thresholds():
    levels = dict(unseen._out_levels(1.0, TH_UNEQUAL))
    assert {k: float(v) for k, v in levels.items()} == {
        "t_mid_rise": 0.4, "t_mid_fall": 0.6, "t_lo_rise": 0.1, "t_hi_rise": 0.9, "t_lo_fall": 0.3, "t_hi_fall": 0.7}


@pytest.mark.parametrize("text, count", [
    (check_line(0), 2),                                                  # point line missing
    (check_line(0) + "\n" + check_line(2), 2),                           # wrong point number
    (check_line(0) + "\n" + check_line(0, tin=2e-10), 1),                # a point printed twice
    ("", 1),                                                             # no output at all
    (check_line(0).replace(" 2.5e-10 ", " $&t_mid_rise ", 1), 1),         # non-numeric field
    (check_line(0).rsplit(" ", 1)[0], 1),                                # a field short
    (check_line(0, v1=0.6), 1),                                          # output not rail to rail
    (check_line(0, v0=0.6, v1=0.0), 1),                                  # nor falling
])
def test_parse_check_on_garbled_output_raises(text, count):
    with pytest.raises(CheckError):
        parse_check(text, count, 1.2, TH)
