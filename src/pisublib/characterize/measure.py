"""Small pure functions that measure a sampled waveform.

Times in seconds, voltages in volts. Each returns a value or raises
MeasureError; none returns a stand-in for a crossing that did not happen.
"""
from __future__ import annotations

import numpy as np

from pisublib.kit.header import Thresholds  # noqa: F401  (re-exported: measurements take it)


class MeasureError(ValueError):
    """A waveform does not hold the crossing or the settled edge asked for."""


def crossing(t: np.ndarray, v: np.ndarray, level: float, edge: str, after: float = -np.inf) -> float:
    """First time after `after` at which v crosses level going up (rise) or down (fall)."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    sign = 1.0 if edge == "rise" else -1.0
    d = sign * (np.asarray(v) - level)
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) & (t[1:] > after))[0]
    if idx.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:.4g} V after {after:.4g} s")
    i = int(idx[0])
    frac = -d[i] / (d[i + 1] - d[i])
    return float(t[i] + frac * (t[i + 1] - t[i]))


def edge_direction(v: np.ndarray, vdd: float, settle: float = 0.1) -> str:
    """rise or fall from the first and last samples, each within settle*vdd of a rail."""
    first, last = float(v[0]), float(v[-1])
    lo, hi = settle * vdd, (1 - settle) * vdd
    if first <= lo and last >= hi:
        return "rise"
    if first >= hi and last <= lo:
        return "fall"
    raise MeasureError(f"output did not settle from rail to rail: {first:.4g} V -> {last:.4g} V (vdd {vdd:.4g} V)")


def input_fraction(th: Thresholds, edge: str) -> float:
    """The input threshold of an edge as a fraction of the supply (input_threshold_pct_rise/fall / 100)."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    return th.input_rise if edge == "rise" else th.input_fall


def delay(t, vin, vout, vdd: float, in_edge: str, out_edge: str, th: Thresholds) -> float:
    in_level = vdd * input_fraction(th, in_edge)
    out_level = vdd * (th.output_rise if out_edge == "rise" else th.output_fall)
    t_in = crossing(t, vin, in_level, in_edge)
    return crossing(t, vout, out_level, out_edge, after=t[0]) - t_in


def transition(t, v, vdd: float, edge: str, th: Thresholds) -> float:
    """Liberty transition: the lower-to-upper threshold time times slew_derate_from_library."""
    if edge == "rise":
        t1 = crossing(t, v, vdd * th.slew_lower_rise, "rise")
        t2 = crossing(t, v, vdd * th.slew_upper_rise, "rise", after=t1)
    else:
        t1 = crossing(t, v, vdd * th.slew_upper_fall, "fall")
        t2 = crossing(t, v, vdd * th.slew_lower_fall, "fall", after=t1)
    return (t2 - t1) * th.slew_derate


def ramp_full_time(slew: float, edge: str, th: Thresholds) -> float:
    """0-100 % time of a linear ramp whose Liberty transition is `slew`."""
    if edge == "rise":
        span = th.slew_upper_rise - th.slew_lower_rise
    else:
        span = th.slew_upper_fall - th.slew_lower_fall
    return slew / th.slew_derate / span


def threshold_swing(vdd: float, edge: str, fraction: float) -> float:
    """The voltage a node covers from the rail where its edge starts to fraction*vdd, signed:
    fraction*vdd on a rising edge (from 0 V), (fraction - 1)*vdd on a falling one (from vdd)."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    if not 0.0 < fraction < 1.0:
        raise MeasureError(f"threshold fraction {fraction!r} is not between 0 and 1")
    return fraction * vdd if edge == "rise" else (fraction - 1.0) * vdd


def charge_at_crossing(t: np.ndarray, v: np.ndarray, i: np.ndarray, level: float, edge: str) -> float:
    """Integral of i from the record's first sample to v's first crossing of level on edge.

    Trapezoids up to each sample; inside the interval that holds the crossing the charge is
    interpolated at the same fraction of the interval as v, so q and v are read at one instant.
    """
    t, v, i = (np.asarray(x, dtype=float) for x in (t, v, i))
    at = crossing(t, v, level, edge)
    q = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    return float(np.interp(at, t, q))


def threshold_capacitance(t: np.ndarray, v: np.ndarray, i: np.ndarray, vdd: float, edge: str,
                          fraction: float) -> float:
    """Charge-to-threshold capacitance of a node driven on edge: the charge that current i
    (positive into the node) carried from the record's start until v first crossed fraction*vdd,
    over the voltage v covered to get there (threshold_swing). A linear capacitor gives its C on
    both edges; a node whose charge grows after the crossing gives less than its whole-swing
    charge over vdd. A record in which v never crosses raises MeasureError."""
    swing = threshold_swing(vdd, edge, fraction)
    return charge_at_crossing(t, v, i, fraction * vdd, edge) / swing
