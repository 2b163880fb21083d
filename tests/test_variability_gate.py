"""The gate "variability: model sigma" (verify.variability_checks): its verdict just past the
specification's 30 % on each side, a single failing row among passing ones on each side, a sample
without a result, rows missing, repeated or unexpected, the greatest sigma error in both orders,
the spread on unequal inputs, and the rows built from the study's files.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from pisublib.verify import variability_checks as vc

SAMPLES = 100


def row(ratio: float, cell: str = "sg13g2_inv_1", pin: str = "A", edge: str = "rise", point: str = "middle",
        supply: float = 0.3, samples: int = SAMPLES) -> vc.SigmaRow:
    """A row whose model sigma is ratio times ngspice's (means 1 us and 1.2 us, ngspice sigma/mu 0.2)."""
    return vc.SigmaRow(cell, pin, "", edge, supply, 1e-7, 1e-14, point, samples, 1e-6, 0.2, 1.2e-6,
                       0.2 * ratio / 1.2, 1.1e-6, 0.5, 0.99)


def keys(rows):
    return {r.key for r in rows}


@pytest.mark.parametrize("ratio, passes", [(1.301, False), (0.699, False), (1.299, True), (0.701, True),
                                           (1.0, True), (2.0, False), (0.5, False)])
def test_the_limit_just_past_and_just_inside_on_each_side(ratio, passes):
    r = row(ratio)
    assert r.sigma_ratio == pytest.approx(ratio, rel=1e-12)
    assert vc.judge_sigma([r], keys([r]), SAMPLES).passed is passes


@pytest.mark.parametrize("bad", [1.301, 0.699])
def test_one_failing_row_among_passing_ones_fails_naming_it(bad):
    rows = [row(1.05, edge="rise"), row(0.95, edge="fall"), row(bad, cell="sg13g2_nand2_1"),
            row(1.2, point="fast_heavy"), row(0.8, supply=0.25)]
    v = vc.judge_sigma(rows, keys(rows), SAMPLES)
    assert not v.passed
    assert len(v.failures) == 1 and "sg13g2_nand2_1" in v.failures[0]
    assert vc.judge_sigma(rows[:2] + rows[3:], keys(rows[:2] + rows[3:]), SAMPLES).passed


def test_a_missing_repeated_unexpected_or_short_row_fails():
    rows = [row(1.0, edge="rise"), row(1.0, edge="fall")]
    assert vc.judge_sigma(rows, keys(rows), SAMPLES).passed
    assert not vc.judge_sigma(rows[:1], keys(rows), SAMPLES).passed                    # missing
    assert not vc.judge_sigma(rows + rows[:1], keys(rows), SAMPLES).passed             # repeated
    assert not vc.judge_sigma(rows, keys(rows[:1]), SAMPLES).passed                    # not expected
    short = [rows[0], row(1.0, edge="fall", samples=99)]
    v = vc.judge_sigma(short, keys(rows), SAMPLES)
    assert not v.passed and any("99 samples of 100" in f for f in v.failures)
    assert not vc.judge_sigma([], set(), SAMPLES).passed                              # nothing judged


def test_a_row_without_a_spread_is_never_a_pass():
    r = vc.SigmaRow("sg13g2_inv_1", "A", "", "rise", 0.3, 1e-7, 1e-14, "middle", SAMPLES, 1e-6, 0.0, 1e-6, 0.1,
                    1e-6, 0.1, 0.9)
    assert math.isnan(r.sigma_ratio)
    assert not vc.judge_sigma([r], keys([r]), SAMPLES).passed


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_the_greatest_sigma_error_in_every_order(order):
    """Guards greatest_error and the verdict's worst: min, or the last row, would give another row."""
    rows = [row(1.1, edge="rise"), row(0.75, edge="fall"), row(1.2, point="fast_heavy")]
    ordered = [rows[i] for i in order]
    assert vc.greatest_error(ordered) is rows[1]
    v = vc.judge_sigma(ordered, keys(rows), SAMPLES)
    assert v.worst is rows[1] and v.worst_value == pytest.approx(0.25)
    with pytest.raises(vc.SigmaCheckError):
        vc.greatest_error([])


def test_within_goal_counts_ten_percent_on_each_side():
    rows = [row(1.099), row(0.901, edge="fall"), row(1.101, point="fast_heavy"), row(0.899, supply=0.25)]
    assert vc.within_goal(rows) == 2


def test_the_spread_of_unequal_delays_and_its_refusals():
    mean, s = vc.spread([1e-6, 2e-6, 3e-6])
    assert mean == pytest.approx(2e-6) and s == pytest.approx(0.5)          # std (n - 1) 1e-6 over 2e-6
    assert vc.spread([3e-6, 1e-6, 2e-6]) == pytest.approx((mean, s))
    for bad in ([1e-6], [1e-6, float("nan")], [1e-6, -1e-6], [1e-6, 0.0]):
        with pytest.raises(vc.SigmaCheckError):
            vc.spread(bad)


def _results(delays, value="delay_s", **extra):
    return [dict(sample=s, cell="sg13g2_inv_1", pin="A", when="", input_edge="rise", supply_v=0.3, node="middle",
                 slew_s=1e-7, load_f=1e-14, **{value: d}, **extra) for s, d in enumerate(delays)]


def test_rows_from_the_study_files_pair_samples_in_order():
    rng = np.random.default_rng(3)
    ngspice = 1e-6 * (1 + 0.2 * rng.standard_normal(SAMPLES))
    model = ngspice * 1.02
    pure = 1e-6 * (1 + 0.5 * rng.standard_normal(SAMPLES)).clip(0.1)
    model_rows = [dict(r, pure_delay_s=p) for r, p in zip(_results(model, "model_delay_s"), pure)]
    [r] = vc.sigma_rows(_results(ngspice), model_rows, SAMPLES)
    assert r.sigma_ratio == pytest.approx(1.02) and r.correlation == pytest.approx(1.0)
    assert r.ngspice_mean_s == pytest.approx(ngspice.mean())
    assert r.ngspice_sigma_over_mu == pytest.approx(ngspice.std(ddof=1) / ngspice.mean())
    assert r.pure_sigma_over_mu == pytest.approx(pure.std(ddof=1) / pure.mean())
    shuffled = list(reversed(_results(ngspice)))                 # file order does not pair the samples
    assert vc.sigma_rows(shuffled, model_rows, SAMPLES)[0].correlation == pytest.approx(1.0)


def test_a_sample_without_a_result_or_twice_fails_naming_the_point():
    delays = np.full(SAMPLES, 1e-6) * np.linspace(0.9, 1.1, SAMPLES)
    model_rows = [dict(r, pure_delay_s=1e-6) for r in _results(delays, "model_delay_s")]
    with pytest.raises(vc.SigmaCheckError, match="lacking \\[7\\]"):
        vc.sigma_rows([r for r in _results(delays) if r["sample"] != 7], model_rows, SAMPLES)
    with pytest.raises(vc.SigmaCheckError, match="twice"):
        vc.sigma_rows(_results(delays) + _results(delays)[:1], model_rows, SAMPLES)
    with pytest.raises(vc.SigmaCheckError, match="lacking"):
        vc.sigma_rows(_results(delays), model_rows[1:], SAMPLES)
    other = [dict(r, node="fast_heavy") for r in _results(delays)]
    with pytest.raises(vc.SigmaCheckError, match="different points"):
        vc.sigma_rows(_results(delays) + other, model_rows, SAMPLES)


def test_the_csv_has_the_issues_columns_in_order(tmp_path):
    path = vc.write_csv([row(1.0), row(1.1, edge="fall")], tmp_path / "variability.csv")
    lines = path.read_text().splitlines()
    assert lines[0] == ("cell,pin,when,input_edge,supply_v,slew_s,load_f,ngspice_mean_s,ngspice_sigma_over_mu,"
                        "model_mean_s,model_sigma_over_mu")
    assert len(lines) == 3 and lines[1].startswith("sg13g2_inv_1,A,,rise,0.3,1e-07,1e-14,1e-06,0.2,1.2e-06,")
