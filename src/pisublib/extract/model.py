"""The sub-threshold current of the CV/I method and its fit.

The reference paper on sub-threshold delay variability of NMOS and PMOS stacks, section 2.1,
Eqs. (2) and (7):  I = I0 exp((Vgs - Vth0 - gamma Vsb + eta Vds) / (m Vt)) (1 - exp(-Vds / Vt)),
with magnitudes of every voltage and of the current for the PMOS.

I0 and Vth0 are not separable in the exponent (only I0 exp(-Vth0 / (m Vt)) appears), so Vth0 is
set by its own criterion (vth_max_gm) and held while I0, m, eta and gamma are fitted by least
squares on the log of the current.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class FitError(RuntimeError):
    """A fit or a criterion that could not be computed from the sweep given."""


def thermal_voltage(temperature_c: float) -> float:
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


@dataclass(frozen=True)
class Params:
    """I0 in A, m, Vth0 in V (magnitude), eta, gamma, and the Vt they hold for."""
    i0: float
    m: float
    vth0: float
    eta: float
    gamma: float
    vt: float

    def log_current(self, vgs, vds, vsb):
        vgs, vds, vsb = (np.asarray(v, dtype=float) for v in (vgs, vds, vsb))
        return (np.log(self.i0) + (vgs - self.vth0 - self.gamma * vsb + self.eta * vds) / (self.m * self.vt)
                + np.log1p(-np.exp(-vds / self.vt)))

    def current(self, vgs, vds, vsb):
        """Drain current magnitude at bias magnitudes (V)."""
        return np.exp(self.log_current(vgs, vds, vsb))

    def as_dict(self) -> dict:
        return asdict(self)


def fit_params(vgs, vds, vsb, current, vth0: float, vt: float) -> tuple[Params, dict]:
    """Least squares on log current of I0, m, eta, gamma, Vth0 held; returns the parameters and
    the fit's figures (points, rms of the log residual, solver status)."""
    vgs, vds, vsb, current = (np.asarray(v, dtype=float) for v in (vgs, vds, vsb, current))
    if len(current) < 8:
        raise FitError(f"{len(current)} fit points; the fit needs at least 8")
    if np.any(~np.isfinite(current)) or np.any(current <= 0):
        raise FitError("a fit point's current is not a positive number")
    if np.ptp(vsb) <= 0 or np.ptp(vds) <= 0 or np.ptp(vgs) <= 0:
        raise FitError("the fit points do not vary Vgs, Vds and Vsb each")
    target = np.log(current)

    def residual(p):
        trial = Params(np.exp(p[0]), p[1], vth0, p[2], p[3], vt)
        return trial.log_current(vgs, vds, vsb) - target

    start = _linear_start(vgs, vds, vsb, target, vth0, vt)
    sol = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=2000)
    if not sol.success:
        raise FitError(f"least squares did not converge: {sol.message}")
    p = Params(float(np.exp(sol.x[0])), float(sol.x[1]), vth0, float(sol.x[2]), float(sol.x[3]), vt)
    if not (p.m > 1.0 and p.i0 > 0):
        raise FitError(f"fit gave m {p.m:.4g} and I0 {p.i0:.4g}: m must exceed 1 and I0 be positive")
    return p, dict(points=int(len(current)), rms_log=float(np.sqrt(np.mean(sol.fun ** 2))),
                   evaluations=int(sol.nfev))


def _linear_start(vgs, vds, vsb, target, vth0, vt) -> list[float]:
    """The log model is linear in (ln I0, 1/(m Vt), gamma/(m Vt), eta/(m Vt)): its linear solve
    starts the solver."""
    y = target - np.log1p(-np.exp(-vds / vt))
    a = np.column_stack([np.ones_like(vgs), vgs - vth0, -vsb, vds])
    c, *_ = np.linalg.lstsq(a, y, rcond=None)
    if c[1] <= 0:
        raise FitError("the current does not rise with the gate voltage over the fit points")
    m = 1.0 / (c[1] * vt)
    return [c[0], m, c[3] / c[1], c[2] / c[1]]


def vth_max_gm(vgs, current, vds: float) -> float:
    """Threshold by maximum-transconductance extrapolation on an Id-Vg sweep at low |Vds|:
    the tangent at the greatest gm crosses zero current at Vgs0; Vth = Vgs0 - Vds / 2."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    if len(vgs) < 5 or np.any(np.diff(vgs) <= 0):
        raise FitError("the threshold sweep needs at least 5 increasing gate voltages")
    gm = np.gradient(current, vgs)
    k = int(np.argmax(gm))
    if k == 0 or k == len(vgs) - 1:
        raise FitError(f"the greatest transconductance lies at the sweep's end (Vgs {vgs[k]:.3f} V): "
                       "the sweep does not reach past it")
    return float(vgs[k] - current[k] / gm[k] - vds / 2.0)
