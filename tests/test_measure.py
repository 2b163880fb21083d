"""characterize.measure on synthetic ramps; grid.round_up_2sig and greater_ratio; tables.greatest."""
from __future__ import annotations

import numpy as np
import pytest

from pisublib.characterize.grid import greater_ratio, round_up_2sig
from pisublib.characterize.measure import (MeasureError, Thresholds, crossing, delay, edge_direction,
                                           ramp_full_time, transition)
from pisublib.characterize.tables import greatest

VDD = 1.2
TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def ramp(t0: float, tfull: float, edge: str, t_end: float = 10e-9, n: int = 1001):
    """A linear 0..VDD ramp from t0 lasting tfull, sampled on a grid that does not hit its crossings."""
    t = np.linspace(0.0, t_end, n) + 1.3e-13
    t[0] = 0.0
    up = np.clip((t - t0) / tfull, 0.0, 1.0) * VDD
    return t, (up if edge == "rise" else VDD - up)


# ---------------------------------------------------------------- crossing

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_crossing_is_the_interpolated_time(edge):
    t0, tfull = 1.0e-9, 2.0e-9
    t, v = ramp(t0, tfull, edge)
    for frac in (0.2, 0.5, 0.8):
        level = frac * VDD if edge == "rise" else (1 - frac) * VDD
        assert crossing(t, v, level, edge) == pytest.approx(t0 + frac * tfull, rel=1e-9)


def test_crossing_on_two_samples_is_exact():
    t, v = np.array([0.0, 1.0e-9]), np.array([0.0, 1.0])
    assert crossing(t, v, 0.25, "rise") == pytest.approx(0.25e-9, rel=1e-12)
    assert crossing(t, 1 - v, 0.25, "fall") == pytest.approx(0.75e-9, rel=1e-12)


def test_crossing_takes_the_first_after_the_given_time():
    t = np.linspace(0, 4e-9, 401)
    v = np.where((t > 1e-9) & (t < 2e-9), 1.0, 0.0) + np.where(t > 3e-9, 1.0, 0.0)
    first = crossing(t, v, 0.5, "rise")
    second = crossing(t, v, 0.5, "rise", after=2e-9)
    assert 0.99e-9 < first < 1.02e-9 and 2.98e-9 < second < 3.02e-9


@pytest.mark.parametrize("edge, level", [("rise", 1.3), ("fall", -0.1), ("fall", 0.6)])
def test_no_crossing_raises(edge, level):
    t, v = ramp(1e-9, 1e-9, "rise")             # a rising wave never falls, never reaches 1.3 V
    with pytest.raises(MeasureError):
        crossing(t, v, level, edge)


def test_crossing_bad_edge_name_raises():
    t, v = ramp(1e-9, 1e-9, "rise")
    with pytest.raises(MeasureError):
        crossing(t, v, 0.6, "up")


# ---------------------------------------------------------------- edge direction

def test_edge_direction():
    assert edge_direction(ramp(1e-9, 1e-9, "rise")[1], VDD) == "rise"
    assert edge_direction(ramp(1e-9, 1e-9, "fall")[1], VDD) == "fall"


@pytest.mark.parametrize("v", [[0.0, 0.6], [1.2, 0.6], [0.5, 1.2], [0.0, 0.0], [1.2, 1.2]])
def test_edge_direction_not_settled_raises(v):
    with pytest.raises(MeasureError):
        edge_direction(np.array(v), VDD)


# ---------------------------------------------------------------- transition, delay, ramp

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_transition_of_a_linear_ramp(edge, derate):
    th = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, derate)
    t, v = ramp(1e-9, 2.5e-9, edge)
    assert transition(t, v, VDD, edge, th) == pytest.approx(0.6 * 2.5e-9 * derate, rel=1e-9)


def test_transition_uses_each_edges_own_thresholds():
    th = Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.3, 0.7, 1.0)
    t, v = ramp(1e-9, 2e-9, "rise")
    assert transition(t, v, VDD, "rise", th) == pytest.approx(0.8 * 2e-9, rel=1e-9)
    t, v = ramp(1e-9, 2e-9, "fall")
    assert transition(t, v, VDD, "fall", th) == pytest.approx(0.4 * 2e-9, rel=1e-9)


@pytest.mark.parametrize("in_edge, out_edge", [("rise", "fall"), ("fall", "rise"), ("rise", "rise")])
def test_delay_value_and_sign(in_edge, out_edge):
    t, vin = ramp(1.0e-9, 1.0e-9, in_edge)
    _, late = ramp(1.7e-9, 2.0e-9, out_edge)            # output mid-point at 2.7 ns, input at 1.5 ns
    assert delay(t, vin, late, VDD, in_edge, out_edge, TH) == pytest.approx(1.2e-9, rel=1e-9)
    _, early = ramp(0.2e-9, 1.0e-9, out_edge)           # output mid-point at 0.7 ns: negative delay
    assert delay(t, vin, early, VDD, in_edge, out_edge, TH) == pytest.approx(-0.8e-9, rel=1e-9)


def test_delay_uses_input_and_output_thresholds():
    th = Thresholds(0.3, 0.5, 0.7, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    t, vin = ramp(1.0e-9, 1.0e-9, "rise")               # 30 % at 1.3 ns
    _, vout = ramp(2.0e-9, 1.0e-9, "rise")              # 70 % at 2.7 ns
    assert delay(t, vin, vout, VDD, "rise", "rise", th) == pytest.approx(1.4e-9, rel=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_ramp_full_time_is_the_inverse_of_transition(edge, derate):
    th = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.1, 0.9, derate)
    slew = 3.3e-10
    tfull = ramp_full_time(slew, edge, th)
    span = 0.6 if edge == "rise" else 0.8
    assert tfull == pytest.approx(slew / derate / span, rel=1e-12)
    t, v = ramp(1e-9, tfull, edge)
    assert transition(t, v, VDD, edge, th) == pytest.approx(slew, rel=1e-9)


# ---------------------------------------------------------------- grid and tables helpers

@pytest.mark.parametrize("x, expected", [
    (3999.9, 4000.0), (3539.66 / 0.895306, 4000.0), (1.0, 1.0), (1.001, 1.1), (0.0123, 0.013),
    (99.0, 99.0), (99.01, 100.0), (12000.0, 12000.0), (12001.0, 13000.0),
])
def test_round_up_2sig(x, expected):
    assert round_up_2sig(x) == pytest.approx(expected, rel=1e-12)
    assert round_up_2sig(x) >= x * (1 - 1e-9)


@pytest.mark.parametrize("x", [0.0, -1.0, float("nan")])
def test_round_up_2sig_rejects_non_positive(x):
    with pytest.raises(ValueError):
        round_up_2sig(x)


@pytest.mark.parametrize("low, nominal, expected", [
    ({"rise": 40.0, "fall": 90.0}, {"rise": 2.0, "fall": 3.0}, 30.0),   # fall holds the greater
    ({"rise": 90.0, "fall": 40.0}, {"rise": 3.0, "fall": 2.0}, 30.0),   # rise holds it
    ({"fall": 90.0, "rise": 40.0}, {"fall": 3.0, "rise": 2.0}, 30.0),   # dict order swapped
    ({"fall": 40.0, "rise": 90.0}, {"fall": 2.0, "rise": 3.0}, 30.0),
])
def test_greater_ratio_wins_whichever_edge_holds_it(low, nominal, expected):
    assert greater_ratio(low, nominal) == expected


def test_greater_ratio_is_per_edge_not_of_the_greatest_values():
    # per-edge ratios: rise 100/20 = 5, fall 80/10 = 8; the least ratio (5) and the greatest
    # value over the greatest value (100/20 = 5) both differ from the answer
    assert greater_ratio({"rise": 100.0, "fall": 80.0}, {"rise": 20.0, "fall": 10.0}) == 8.0


@pytest.mark.parametrize("a, b", [(3.2e-15, 3.1e-15), (3.1e-15, 3.2e-15)])
def test_greatest_in_both_orders(a, b):
    assert greatest(a, b) == 3.2e-15
