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


def delay(t, vin, vout, vdd: float, in_edge: str, out_edge: str, th: Thresholds) -> float:
    in_level = vdd * (th.input_rise if in_edge == "rise" else th.input_fall)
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


def charge(t: np.ndarray, i: np.ndarray) -> float:
    """Integral of a current over the whole record (trapezoids)."""
    return float(np.trapezoid(i, t))
