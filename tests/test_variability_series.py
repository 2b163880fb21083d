"""The series-source check's verdict, fed rows (no ngspice): each term just past its limit on each
side, one failing point among passing ones, missing and garbled input; the reading of its sweep."""
from __future__ import annotations

import math

import numpy as np
import pytest

from pisublib.variability import series_check as S

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def _row(model, dvth, vgs, error=0.0, lower=0.5):
    """A row whose series current is `error` off the shifted one and `lower` times the plain one."""
    plain = 1e-9 * math.exp(vgs / 0.04)
    shifted = plain * lower
    return S.SeriesRow(model, dvth, vgs, shifted * (1 + error), shifted, plain)


def _passing() -> list[S.SeriesRow]:
    rows = []
    for model in (NMOS, PMOS):
        for dvth in S.DVTH_VALUES:
            for vgs in (0.05, 0.15, 0.30):
                rows.append(_row(model, dvth, vgs, error=0.002, lower=0.5 if dvth > 0 else 2.0))
    return rows


def test_passing_rows_pass():
    verdict = S.judge(_passing())
    assert verdict.passed and verdict.problems == []


@pytest.mark.parametrize("model", [NMOS, PMOS])
@pytest.mark.parametrize("error, passes", [(0.0101, False), (-0.0101, False), (0.0099, True), (-0.0099, True)])
def test_shift_term_just_past_one_percent_fails_on_each_side(model, error, passes):
    rows = _passing()
    k = next(i for i, r in enumerate(rows) if r.model == model and r.dvth == 0.02 and r.vgs == 0.15)
    rows[k] = _row(model, 0.02, 0.15, error=error)
    verdict = S.judge(rows)
    assert verdict.passed is passes
    if not passes:
        assert len(verdict.problems) == 1 and f"{model} delta-Vth +20 mV, |Vgs| 0.150 V" in verdict.problems[0]


@pytest.mark.parametrize("model", [NMOS, PMOS])
@pytest.mark.parametrize("lower, passes", [(1.0, False), (1.0 + 1e-9, False), (1.0 - 1e-9, True)])
def test_lowering_term_just_past_its_limit_fails(model, lower, passes):
    rows = _passing()
    k = next(i for i, r in enumerate(rows) if r.model == model and r.dvth == 0.05 and r.vgs == 0.30)
    rows[k] = _row(model, 0.05, 0.30, error=0.0, lower=lower)
    verdict = S.judge(rows)
    assert verdict.passed is passes
    if not passes:
        assert len(verdict.problems) == 1 and "does not lower the current" in verdict.problems[0]


def test_a_negative_delta_vth_that_raises_the_current_is_not_a_lowering_miss():
    rows = [_row(m, d, 0.1, lower=3.0 if d < 0 else 0.3) for m in (NMOS, PMOS) for d in S.DVTH_VALUES]
    assert S.judge(rows).passed


def test_one_failing_point_among_many_fails_and_is_named():
    rows = _passing()
    rows[len(rows) // 2] = _row(rows[len(rows) // 2].model, rows[len(rows) // 2].dvth, rows[len(rows) // 2].vgs,
                                error=0.05, lower=0.5)
    verdict = S.judge(rows)
    assert not verdict.passed and len(verdict.problems) == 1 and "+5.000% off" in verdict.problems[0]


@pytest.mark.parametrize("model", [NMOS, PMOS])
def test_a_device_type_without_rows_or_without_a_positive_delta_vth_fails(model):
    rows = [r for r in _passing() if r.model != model]
    assert not S.judge(rows).passed
    rows = [r for r in _passing() if not (r.model == model and r.dvth > 0)]
    verdict = S.judge(rows)
    assert not verdict.passed and f"{model}: no rows with a positive delta-Vth" in verdict.problems[0]


def test_no_rows_fail():
    assert not S.judge([]).passed


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -1e-12, float("inf")])
def test_a_current_that_cannot_be_judged_fails(bad):
    rows = _passing()
    r = rows[3]
    rows[3] = S.SeriesRow(r.model, r.dvth, r.vgs, bad, r.current_shifted, r.current_plain)
    verdict = S.judge(rows)
    assert not verdict.passed and "cannot be judged" in verdict.problems[0]


def test_worst_is_the_greatest_error_by_magnitude_in_either_order():
    small = _row(NMOS, 0.02, 0.1, error=0.001)
    large = _row(NMOS, 0.02, 0.2, error=-0.004)
    middle = _row(NMOS, 0.05, 0.2, error=0.003)
    pmos = _row(PMOS, 0.02, 0.1, error=0.0005)
    for order in ([small, large, middle, pmos], [pmos, middle, large, small]):
        verdict = S.judge(order)
        assert verdict.worst[NMOS] is large and verdict.worst[PMOS] is pmos


def _sweep(slope_sign: float = 1.0, break_at: int | None = None) -> np.ndarray:
    """A sweep whose columns are exp(|Vgs| / 40 mV) shifted by each delta-Vth (sign +1: as a series
    source should give; -1: the wrong sign)."""
    vgs = S.SWEEP[0] + S.SWEEP[2] * np.arange(round((S.SWEEP[1] - S.SWEEP[0]) / S.SWEEP[2]) + 1)
    cols = [vgs, -1e-9 * np.exp(vgs / 0.04)]
    for dvth in S.DVTH_VALUES:
        cols.append(-1e-9 * np.exp((vgs - slope_sign * dvth) / 0.04))
    data = np.column_stack(cols)
    if break_at is not None:
        data[break_at, 3] *= 1.02
    return data


@pytest.mark.parametrize("model", [NMOS, PMOS])
def test_rows_of_a_right_sweep_pass_and_cover_the_range(model):
    rows = S.rows_of(model, _sweep())
    per = round((S.RANGE[1] - S.RANGE[0]) / S.SWEEP[2]) + 1
    assert len(rows) == per * len(S.DVTH_VALUES)
    assert min(r.vgs for r in rows) == pytest.approx(S.RANGE[0]) and max(r.vgs for r in rows) == pytest.approx(S.RANGE[1])
    assert max(abs(r.error) for r in rows) < 1e-9
    assert S.judge(rows + S.rows_of(PMOS if model == NMOS else NMOS, _sweep())).passed


def test_a_sweep_of_the_wrong_sign_fails_both_terms():
    rows = S.rows_of(NMOS, _sweep(-1.0)) + S.rows_of(PMOS, _sweep())
    verdict = S.judge(rows)
    assert not verdict.passed
    assert any("off the Id-Vg shifted" in p for p in verdict.problems)
    assert any("does not lower" in p for p in verdict.problems)


def test_one_point_of_a_sweep_off_by_two_percent_fails_alone():
    index = round((0.2 - S.SWEEP[0]) / S.SWEEP[2])
    rows = S.rows_of(NMOS, _sweep(break_at=index)) + S.rows_of(PMOS, _sweep())
    verdict = S.judge(rows)
    assert not verdict.passed and len(verdict.problems) == 1 and "|Vgs| 0.200 V" in verdict.problems[0]


def test_a_missing_short_or_garbled_sweep_file_is_refused(tmp_path):
    with pytest.raises(S.SeriesCheckError, match="no sweep written"):
        S.read_sweep(tmp_path / "none.dat")
    data = _sweep()
    short = tmp_path / "short.dat"
    np.savetxt(short, data[:-3], header="v-sweep i(vd_plain)", comments="")
    with pytest.raises(S.SeriesCheckError, match="rows of"):
        S.read_sweep(short)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("v-sweep i\n0.1 x 0.2\n")
    with pytest.raises(S.SeriesCheckError, match="garbled.dat"):
        S.read_sweep(garbled)
    good = tmp_path / "good.dat"
    np.savetxt(good, data, header="v-sweep i(vd_plain)", comments="")
    assert S.read_sweep(good).shape == data.shape
