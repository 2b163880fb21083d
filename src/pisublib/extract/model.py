"""The sub-threshold current of the CV/I method and its fit.

The reference paper on sub-threshold delay variability of NMOS and PMOS stacks, section 2.1,
Eqs. (2) and (7):  I = I0 exp((Vgs - Vth0 - gamma Vsb + eta Vds) / (m Vt)) (1 - exp(-Vds / Vt)),
with magnitudes of every voltage and of the current for the PMOS.

I0 and Vth0 are not separable in the exponent (only I0 exp(-Vth0 / (m Vt)) appears), so Vth0 is
set by its own criterion (vth_max_gm) and held while I0, m, eta and gamma are fitted on the log of
the current. The log of the model is linear in (ln I0, 1/(m Vt), gamma/(m Vt), eta/(m Vt)), so the
fit is a linear one: least squares, bounded when asked (fit_params, worst): every fit point's log
error at most ln(1 + worst), or at most the least worst error any set of the four reaches (the
Chebyshev fit, a linear program) when no set reaches ln(1 + worst).
"""
from __future__ import annotations

from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import linprog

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


# The bounded least squares stops after this many steps of its active set (4 unknowns; at most 7
# steps a fit in the widened box's run of the five corners).
BOUNDED_STEPS = 200


def fit_params(vgs, vds, vsb, current, vth0: float, vt: float, worst: float | None = None) -> tuple[Params, dict]:
    """I0, m, eta, gamma on the log current, Vth0 held: least squares, and with worst (a relative
    error) least squares bounded as the module says. Returns the parameters and the fit's figures
    (points, rms and worst of the log residual, the least worst reachable, the bound used)."""
    vgs, vds, vsb, current = (np.asarray(v, dtype=float) for v in (vgs, vds, vsb, current))
    if len(current) < 8:
        raise FitError(f"{len(current)} fit points; the fit needs at least 8")
    if np.any(~np.isfinite(current)) or np.any(current <= 0):
        raise FitError("a fit point's current is not a positive number")
    if np.ptp(vsb) <= 0 or np.ptp(vds) <= 0 or np.ptp(vgs) <= 0:
        raise FitError("the fit points do not vary Vgs, Vds and Vsb each")
    a, y = _linear_system(vgs, vds, vsb, np.log(current), vth0, vt)
    scale = np.max(np.abs(a), axis=0)         # columns of like size for the solvers
    b = a / scale
    least_worst = limit = None
    if worst is None:
        x = np.linalg.lstsq(b, y, rcond=None)[0]
    else:
        x_least, least_worst = _chebyshev(b, y)
        limit = max(float(np.log1p(worst)), least_worst)
        x = x_least if limit <= least_worst else _bounded_least_squares(b, y, limit, x_least)
    residual = b @ x - y
    return _params_of(x / scale, vth0, vt), dict(
        points=int(len(current)), rms_log=float(np.sqrt(np.mean(residual ** 2))),
        worst_log=float(np.max(np.abs(residual))), least_worst_log=least_worst, bound_log=limit)


def _linear_system(vgs, vds, vsb, log_current, vth0, vt) -> tuple[np.ndarray, np.ndarray]:
    """Columns for (ln I0, 1/(m Vt), gamma/(m Vt), eta/(m Vt)) and the log current less the drain term."""
    y = log_current - np.log1p(-np.exp(-vds / vt))
    return np.column_stack([np.ones_like(vgs), vgs - vth0, -vsb, vds]), y


def _params_of(c: np.ndarray, vth0: float, vt: float) -> Params:
    if not c[1] > 0:
        raise FitError("the current does not rise with the gate voltage over the fit points")
    p = Params(float(np.exp(c[0])), float(1.0 / (c[1] * vt)), vth0, float(c[3] / c[1]), float(c[2] / c[1]), vt)
    if not (p.m > 1.0 and p.i0 > 0):
        raise FitError(f"fit gave m {p.m:.4g} and I0 {p.i0:.4g}: m must exceed 1 and I0 be positive")
    return p


def _chebyshev(b: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, float]:
    """The coefficients whose greatest |b x - y| is least, and that least value (a linear program)."""
    n, k = b.shape
    ones = np.ones((n, 1))
    sol = linprog(np.r_[np.zeros(k), 1.0], A_ub=np.vstack([np.hstack([b, -ones]), np.hstack([-b, -ones])]),
                  b_ub=np.r_[y, -y], bounds=[(None, None)] * (k + 1), method="highs")
    if sol.status != 0:
        raise FitError(f"the least-worst fit (linear program) failed: {sol.message}")
    return sol.x[:k], float(sol.x[k])


def _bounded_least_squares(b: np.ndarray, y: np.ndarray, limit: float, start: np.ndarray) -> np.ndarray:
    """Least squares of b x - y with every |b x - y| <= limit, by a primal active set from start,
    which must hold every |b x - y| below limit."""
    g = np.vstack([b, -b])
    h = np.r_[y + limit, limit - y]
    x, active = start.copy(), []
    for _ in range(BOUNDED_STEPS):
        step = _step_on(b, y, x, g[active])
        if np.linalg.norm(step) <= 1e-12 * (1.0 + np.linalg.norm(x)):
            drop = _constraint_to_drop(b, y, x, g[active])
            if drop is None:
                return x
            active.pop(drop)
            continue
        x, blocking = _advance(g, h, x, step, active)
        if blocking is not None:
            active.append(blocking)
    raise FitError(f"the bounded least squares did not settle in {BOUNDED_STEPS} steps")


def _step_on(b, y, x, g_active) -> np.ndarray:
    """The least-squares step that keeps the active constraints at their bound."""
    basis = np.eye(b.shape[1])
    if len(g_active):
        _, sv, vt_ = np.linalg.svd(g_active)
        basis = vt_[int(np.sum(sv > 1e-12 * sv[0])):].T
    if basis.shape[1] == 0:
        return np.zeros_like(x)
    return basis @ np.linalg.lstsq(b @ basis, y - b @ x, rcond=None)[0]


def _constraint_to_drop(b, y, x, g_active) -> int | None:
    """The active constraint whose multiplier is most negative, or None when none is (optimal)."""
    if not len(g_active):
        return None
    gradient = b.T @ (b @ x - y)
    multipliers = np.linalg.lstsq(g_active.T, -gradient, rcond=None)[0]
    k = int(np.argmin(multipliers))
    return k if multipliers[k] < -1e-12 * max(1.0, float(np.max(np.abs(gradient)))) else None


def _advance(g, h, x, step, active) -> tuple[np.ndarray, int | None]:
    """Moves along step as far as the first inactive constraint it meets, at most the full step."""
    rate = g @ step
    room = h - g @ x
    blocking, fraction = None, 1.0
    for i in np.flatnonzero(rate > 1e-15):
        if i not in active and room[i] / rate[i] < fraction:
            blocking, fraction = int(i), float(room[i] / rate[i])
    return x + fraction * step, blocking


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
