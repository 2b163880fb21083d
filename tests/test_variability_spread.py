"""ngspice's spread per point from the results rows: the numbers on unequal inputs in both orders,
and a sample without a result, twice or garbled, refused."""
from __future__ import annotations

import numpy as np
import pytest

from pisublib.variability import spread as S


def _rows(delays, transitions=None, key=("sg13g2_nand2_1", "A", "B", "rise", 0.3, "middle"), samples=None):
    transitions = transitions or [2e-6] * len(delays)
    samples = samples if samples is not None else list(range(len(delays)))
    return [dict(zip(S.KEY, key), sample=s, slew_s=1e-6, load_f=1e-14, delay_s=d, transition_s=t)
            for s, d, t in zip(samples, delays, transitions)]


def test_mean_sigma_and_sigma_over_mu_on_unequal_inputs_in_both_orders():
    delays = [1e-6, 2e-6, 4e-6]
    trans = [3e-6, 1e-6, 2e-6]
    for order in (slice(None), slice(None, None, -1)):
        rows = _rows(delays[order], trans[order])
        (sp,) = S.spreads(rows, 3)
        assert sp.delay_mean_s == pytest.approx(7e-6 / 3)
        assert sp.delay_sigma_s == pytest.approx(np.std(delays, ddof=1))
        assert sp.delay_sigma_over_mu == pytest.approx(np.std(delays, ddof=1) / (7e-6 / 3))
        assert sp.transition_sigma_over_mu == pytest.approx(np.std(trans, ddof=1) / 2e-6)
        assert sp.label == "sg13g2_nand2_1 A when B rise at 0.3 V, middle node"


def test_each_key_is_its_own_spread_in_first_seen_order():
    other = ("sg13g2_inv_1", "A", "", "fall", 0.25, "fast_heavy")
    rows = _rows([1e-6, 3e-6], key=other) + _rows([1e-6, 1.1e-6])
    out = S.spreads(rows, 2)
    assert [s.key for s in out] == [other, ("sg13g2_nand2_1", "A", "B", "rise", 0.3, "middle")]
    assert out[0].delay_sigma_over_mu > out[1].delay_sigma_over_mu
    assert out[0].label == "sg13g2_inv_1 A fall at 0.25 V, fast_heavy node"


def test_a_sample_without_a_result_is_refused_by_name():
    rows = _rows([1e-6, 2e-6, 3e-6], samples=[0, 1, 3])
    with pytest.raises(S.SpreadError, match=r"sg13g2_nand2_1 A B rise 0.3 middle: samples held 3, lacking \[2\]"):
        S.spreads(rows, 4)


def test_one_point_short_of_a_sample_among_whole_ones_is_refused():
    whole = _rows([1e-6, 2e-6, 3e-6], key=("sg13g2_inv_1", "A", "", "rise", 0.3, "middle"))
    short = _rows([1e-6, 2e-6], samples=[0, 2])
    with pytest.raises(S.SpreadError, match=r"nand2_1 .*lacking \[1\]"):
        S.spreads(whole + short, 3)


def test_a_sample_twice_is_refused():
    with pytest.raises(S.SpreadError, match="a sample twice"):
        S.spreads(_rows([1e-6, 2e-6, 3e-6], samples=[0, 1, 1]), 2)


@pytest.mark.parametrize("delays, transitions, words", [
    ([1e-6, float("nan")], None, "not finite"),
    ([1e-6, 2e-6], [1e-6, 0.0], "transition that is not positive"),
    ([-3e-6, 1e-6], None, "mean delay .* is not positive"),
])
def test_values_that_give_no_spread_are_refused(delays, transitions, words):
    with pytest.raises(S.SpreadError, match=words):
        S.spreads(_rows(delays, transitions), 2)


def test_a_negative_delay_of_one_sample_is_kept_when_the_mean_is_positive():
    (sp,) = S.spreads(_rows([-1e-7, 3e-6]), 2)
    assert sp.delay_mean_s == pytest.approx(1.45e-6)


def test_rows_of_two_points_under_one_key_are_refused():
    rows = _rows([1e-6, 2e-6])
    rows[1]["load_f"] = 2e-14
    with pytest.raises(S.SpreadError, match="more than one input transition and load"):
        S.spreads(rows, 2)


def test_fewer_than_two_samples_or_no_rows_are_refused():
    with pytest.raises(S.SpreadError):
        S.spreads(_rows([1e-6]), 1)
    with pytest.raises(S.SpreadError, match="no results rows"):
        S.spreads([], 3)
