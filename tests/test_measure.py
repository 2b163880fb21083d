"""characterize.measure on synthetic ramps and capacitors; grid.round_up_2sig and greater_ratio;
tables.greatest."""
from __future__ import annotations

import numpy as np
import pytest

from pisublib.characterize.grid import greater_ratio, round_up_2sig
from pisublib.characterize.measure import (MeasureError, Thresholds, charge_at_crossing, crossing, delay,
                                           edge_direction, input_fraction, ramp_full_time,
                                           threshold_capacitance, threshold_swing, transition)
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


# ---------------------------------------------------------------- charge-to-threshold capacitance

C = 2.0e-15


def driven_capacitor(edge: str, t_end: float = 1e-9, n: int = 97):
    """A linear capacitor C driven by v = VDD (t / t_end)^2 (rising) or VDD minus that (falling):
    the current into it, C dv/dt, is linear in t, so trapezoids integrate it exactly."""
    t = np.linspace(0.0, t_end, n)
    up = VDD * (t / t_end) ** 2
    i = C * VDD * 2 * t / t_end ** 2
    return (t, up, i) if edge == "rise" else (t, VDD - up, -i)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("fraction", [0.5, 0.3, 0.7])
def test_a_linear_capacitor_gives_its_capacitance(edge, fraction):
    t, v, i = driven_capacitor(edge)
    assert threshold_capacitance(t, v, i, VDD, edge, fraction) == pytest.approx(C, rel=1e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_charge_at_crossing_is_the_charge_at_that_instant(edge):
    """The charge of a linear capacitor at the 50 % crossing is C times the voltage covered."""
    t, v, i = driven_capacitor(edge)
    covered = 0.5 * VDD if edge == "rise" else -0.5 * VDD
    assert charge_at_crossing(t, v, i, 0.5 * VDD, edge) == pytest.approx(C * covered, rel=1e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_charge_that_comes_after_the_crossing_is_not_counted(edge):
    """C plus a late current (charge 3 C VDD) that starts after the 50 % crossing, as a gate's
    Miller charge does when its output switches: the measured value is C, while the whole
    record's charge over the supply is 4 C."""
    t, v, i = driven_capacitor(edge)
    at = crossing(t, v, 0.5 * VDD, edge)
    late = (t > at + 0.1e-9) & (t < at + 0.3e-9)
    extra = np.where(late, 1.0, 0.0)
    extra *= 3 * C * VDD / np.trapezoid(extra, t)
    i_total = i + (extra if edge == "rise" else -extra)
    whole = abs(np.trapezoid(i_total, t)) / VDD
    measured = threshold_capacitance(t, v, i_total, VDD, edge, 0.5)
    assert measured == pytest.approx(C, rel=1e-12)
    assert whole == pytest.approx(4 * C, rel=1e-9) and measured < whole


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_charge_that_comes_before_the_crossing_is_counted(edge):
    """The same late current moved before the crossing: measured (C VDD/2 + 3 C VDD) / (VDD/2) = 7 C."""
    t, v, i = driven_capacitor(edge)
    at = crossing(t, v, 0.5 * VDD, edge)
    early = (t > at - 0.3e-9) & (t < at - 0.1e-9)
    extra = np.where(early, 1.0, 0.0)
    extra *= 3 * C * VDD / np.trapezoid(extra, t)
    i_total = i + (extra if edge == "rise" else -extra)
    assert threshold_capacitance(t, v, i_total, VDD, edge, 0.5) == pytest.approx(7 * C, rel=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_charge_is_taken_to_the_first_crossing(edge):
    """An input that crosses 50 %, turns back and crosses again: the charge up to the first crossing."""
    t = np.linspace(0.0, 4e-9, 401)
    up = VDD * np.interp(t, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 0.6, 0.3, 1.0, 1.0])
    v = up if edge == "rise" else VDD - up
    i = C * np.gradient(v, t)
    first = threshold_capacitance(t, v, i, VDD, edge, 0.5)
    assert first == pytest.approx(C, rel=2e-2)
    late = np.where(t > crossing(t, v, 0.5 * VDD, edge) + 0.05e-9, 10 * i, i)
    assert threshold_capacitance(t, v, late, VDD, edge, 0.5) == pytest.approx(first, rel=1e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_waveform_that_never_crosses_the_threshold_raises(edge):
    t, v, i = driven_capacitor(edge)
    stuck = np.minimum(v, 0.45 * VDD) if edge == "rise" else np.maximum(v, 0.55 * VDD)
    with pytest.raises(MeasureError, match="no .* crossing"):
        threshold_capacitance(t, stuck, i, VDD, edge, 0.5)


def test_the_swing_is_measured_from_the_rail_the_edge_starts_at():
    assert threshold_swing(VDD, "rise", 0.3) == pytest.approx(0.3 * VDD, rel=1e-12)
    assert threshold_swing(VDD, "fall", 0.3) == pytest.approx(-0.7 * VDD, rel=1e-12)


@pytest.mark.parametrize("fraction", [0.0, 1.0, -0.5, 1.5, float("nan")])
def test_a_threshold_outside_the_supply_raises(fraction):
    with pytest.raises(MeasureError, match="threshold fraction"):
        threshold_swing(VDD, "rise", fraction)


def test_a_bad_edge_name_raises():
    with pytest.raises(MeasureError):
        threshold_swing(VDD, "up", 0.5)
    with pytest.raises(MeasureError):
        input_fraction(TH, "up")


def test_each_edge_takes_its_own_input_threshold():
    th = Thresholds(0.3, 0.6, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    assert (input_fraction(th, "rise"), input_fraction(th, "fall")) == (0.3, 0.6)
    for edge in ("rise", "fall"):
        t, v, i = driven_capacitor(edge)
        assert threshold_capacitance(t, v, i, VDD, edge, input_fraction(th, edge)) == pytest.approx(C, rel=1e-12)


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
