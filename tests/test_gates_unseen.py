"""Unseen-points verdict (worst error at most 5 % or 2 ps, whichever is larger) and its helpers.

Every case here is built in the test: Comparison rows just past the bound on
each side and for each term, a wrong output edge, one failing row among many,
empty and NaN input, the rows left out of the verdict, the worst-row pickers
on unequal inputs in both orders, the off-grid check points and the parser of
the direct runs' output on garbled text.
"""
from __future__ import annotations

import math

import pytest

from pisublib.characterize.measure import Thresholds
from pisublib.verify import gates, unseen
from pisublib.verify.unseen import (CheckError, Comparison, check_points, first_interval_misses,
                                    judge_unseen, missing_arcs, off_grid, parse_check)

TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def row(measured: float, predicted: float, *, cell="c", pin="A", in_edge="rise", quantity="delay",
        slew=1e-10, load=1e-14, predicted_edge="fall", measured_edge="fall", gated=True) -> Comparison:
    return Comparison("lib", cell, pin, in_edge, quantity, slew, load, predicted, measured,
                      predicted_edge, measured_edge, gated)


# ---------------------------------------------------------------- just past the bound

@pytest.mark.parametrize("factor, passes", [
    (1.0501, False), (0.9499, False),          # 5.01 % above and below
    (1.0499, True), (0.9501, True),            # 4.99 %
])
def test_relative_term_on_a_large_value(factor, passes):
    r = row(1e-9, 1e-9 * factor)
    assert r.allowed == pytest.approx(5e-11)
    assert r.passed is passes
    assert judge_unseen([r]).passed is passes


@pytest.mark.parametrize("error, passes", [
    (2.01e-12, False), (-2.01e-12, False),     # 2.01 ps above and below
    (1.99e-12, True), (-1.99e-12, True),       # 1.99 ps: 20 % of 10 ps, inside the absolute term
])
def test_absolute_term_on_a_small_value(error, passes):
    r = row(10e-12, 10e-12 + error)
    assert r.allowed == pytest.approx(2e-12)
    assert r.passed is passes
    assert judge_unseen([r]).passed is passes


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
    assert not judge_unseen([r]).passed


def test_single_failing_row_among_many_fails():
    good = [row(1e-9 * (1 + k / 10), 1e-9 * (1 + k / 10) * 1.01, pin=f"P{k}") for k in range(12)]
    assert judge_unseen(good).passed
    bad = row(3e-10, 3e-10 * 1.0501, pin="BAD")
    for rows in (good[:5] + [bad] + good[5:], [bad] + good, good + [bad]):
        verdict = judge_unseen(rows)
        assert not verdict.passed
        assert len(verdict.failures) == 1 and "BAD" in verdict.failures[0]
        assert verdict.worst is bad


def test_empty_list_fails():
    verdict = judge_unseen([])
    assert not verdict.passed and "no items to judge" in verdict.failures


@pytest.mark.parametrize("predicted, measured", [(math.nan, 1e-10), (1e-10, math.nan)])
def test_nan_fails(predicted, measured):
    r = row(measured, predicted)
    assert not r.passed
    verdict = judge_unseen([row(1e-10, 1e-10), r])
    assert not verdict.passed
    assert verdict.worst is r and math.isnan(verdict.worst_value)


def test_expected_label_missing_fails():
    r = row(1e-10, 1e-10)
    assert not judge_unseen([r], expected=[r.label, "lib c B input rise delay"]).passed
    assert judge_unseen([r], expected=[r.label]).passed


# ---------------------------------------------------------------- rows outside the verdict

def test_ungated_rows_do_not_decide_but_are_listed():
    gated_ok = row(1e-9, 1e-9)
    ungated_miss = row(1e-9, 1.2e-9, gated=False, pin="B")
    ungated_ok = row(1e-9, 1.01e-9, gated=False, pin="C")
    rows = [ungated_miss, gated_ok, ungated_ok]
    assert judge_unseen(rows).passed
    assert first_interval_misses(rows) == [ungated_miss]
    assert missing_arcs(rows) == {}
    assert not judge_unseen([ungated_ok, ungated_miss]).passed        # nothing gated: no items


def test_ungated_wrong_edge_is_listed():
    r = row(1e-9, 1e-9, gated=False, predicted_edge="rise", measured_edge="fall")
    assert first_interval_misses([r]) == [r]


# ---------------------------------------------------------------- worst pickers, both orders

def test_missing_arcs_picks_the_worst_row_per_arc_in_both_orders():
    worse = row(1e-9, 1.30e-9, slew=2e-10)                 # 6 x the allowance
    bad = row(1e-9, 1.10e-9, slew=3e-10)                   # 2 x
    other = row(1e-9, 0.90e-9, pin="B")                    # another arc
    fine = row(1e-9, 1.0e-9, slew=4e-10)
    for rows in ([worse, bad, other, fine], [fine, other, bad, worse]):
        picked = missing_arcs(rows)
        assert set(picked) == {("c", "A", "rise"), ("c", "B", "rise")}
        assert picked[("c", "A", "rise")] is worse
        assert picked[("c", "B", "rise")] is other


def test_missing_arcs_takes_a_nan_row_as_the_worst_in_both_orders():
    """As gates.worst does: a NaN error outranks any finite one, whichever comes first."""
    bad = row(1e-9, 1.30e-9, slew=2e-10)
    garbled = row(1e-9, math.nan, slew=3e-10)
    for rows in ([bad, garbled], [garbled, bad]):
        assert missing_arcs(rows)[("c", "A", "rise")] is garbled


def test_missing_arcs_keeps_input_edges_apart():
    r_rise = row(1e-9, 1.2e-9, in_edge="rise")
    r_fall = row(1e-9, 1.1e-9, in_edge="fall")
    assert missing_arcs([r_rise, r_fall]) == {("c", "A", "rise"): r_rise, ("c", "A", "fall"): r_fall}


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
    assert judge_unseen([small, big]).worst is big
    assert judge_unseen([big, small]).worst is big


# ---------------------------------------------------------------- check points

AXIS_1 = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0]
AXIS_2 = [10.0, 13.0, 20.0, 35.0, 60.0, 110.0, 200.0]


def test_off_grid_positions():
    assert off_grid([0.0, 1.0, 3.0, 7.0], 0, 0.5) == 0.5
    assert off_grid([0.0, 1.0, 3.0, 7.0], 2, 0.25) == 4.0
    assert off_grid([0.0, 1.0, 3.0, 7.0], -1, 0.25) == 4.0               # -1 is the last interval
    assert off_grid([0.0, 1.0, 3.0, 7.0], -3, 0.5) == 0.5


@pytest.mark.parametrize("interval, fraction", [(3, 0.5), (-4, 0.5), (1, 0.0), (1, 1.0), (1, 1.5)])
def test_off_grid_out_of_range_raises(interval, fraction):
    with pytest.raises(CheckError):
        off_grid([0.0, 1.0, 3.0, 7.0], interval, fraction)


def test_check_points_cover_the_last_interval_of_both_axes_off_grid():
    every = check_points(AXIS_1, AXIS_2)
    nodes = [p for p in every if p.on_grid]
    assert len(nodes) == len(unseen.ON_GRID_NODES)
    assert all(p.slew in AXIS_1 and p.load in AXIS_2 and not p.gated for p in nodes)
    points = [p for p in every if not p.on_grid]
    assert len(points) == len(unseen.CHECK_POSITIONS)
    for p in points:
        assert AXIS_1[0] < p.slew < AXIS_1[-1] and p.slew not in AXIS_1
        assert AXIS_2[0] < p.load < AXIS_2[-1] and p.load not in AXIS_2
    gated = [p for p in points if p.gated]
    assert len(gated) == len(unseen.GATED_POSITIONS)
    assert any(p.slew > AXIS_1[-2] for p in gated)
    assert any(p.load > AXIS_2[-2] for p in gated)
    assert any(p.slew > AXIS_1[-2] and p.load > AXIS_2[-2] for p in gated)
    assert (48.0, 155.0, True) in [(p.slew, p.load, p.gated) for p in points]    # (-1, .5, -1, .5)
    # the first load interval is run but not gated
    assert {p.gated for p in points if p.load < AXIS_2[1]} == {False}


def test_check_points_on_a_short_axis_raise():
    with pytest.raises(CheckError):
        check_points([1.0, 2.0, 3.0], AXIS_2)


# ---------------------------------------------------------------- parsing the direct runs

def check_line(k, tin=1e-10, mid=2.5e-10, lo_r=2.0e-10, hi_r=3.2e-10, lo_f=3.1e-10, hi_f=2.1e-10,
               v0=0.0, v1=1.2):
    return f"CHECK {k} {tin} {mid} {mid} {lo_r} {hi_r} {lo_f} {hi_f} {v0} {v1}"


def test_parse_check_reads_rise_and_fall():
    out = "noise\n" + check_line(0) + "\nmore noise\n" + check_line(1, v0=1.19, v1=0.01) + "\n"
    m = parse_check(out, 2, 1.2, TH)
    assert m[0].out_edge == "rise" and m[1].out_edge == "fall"
    assert m[0].delay == pytest.approx(1.5e-10) and m[1].delay == pytest.approx(1.5e-10)
    assert m[0].transition == pytest.approx(1.2e-10)          # hi_r - lo_r
    assert m[1].transition == pytest.approx(1.0e-10)          # lo_f - hi_f


def test_parse_check_applies_slew_derate():
    th = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 0.5)
    assert parse_check(check_line(0), 1, 1.2, th)[0].transition == pytest.approx(0.6e-10)


@pytest.mark.parametrize("text, count", [
    (check_line(0), 2),                                                  # point line missing
    (check_line(0) + "\n" + check_line(2), 2),                           # wrong point number
    ("", 1),                                                             # no output at all
    (check_line(0).replace(" 2.5e-10 ", " $&t_mid_rise ", 1), 1),         # non-numeric field
    (check_line(0).rsplit(" ", 1)[0], 1),                                # a field short
    (check_line(0, v1=0.6), 1),                                          # output not rail to rail
    (check_line(0, v0=0.6, v1=0.0), 1),                                  # nor falling
])
def test_parse_check_on_garbled_output_raises(text, count):
    with pytest.raises(CheckError):
        parse_check(text, count, 1.2, TH)
