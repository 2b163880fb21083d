"""The circuit of the node model (models.node_model): a cell's transistors as arrays, their
channel currents with derivatives, the node capacitances from the fitted coefficients, and the DC
state, and a fit record's coefficients read back (the record: models.node_fit). The current form
and the biases it meets: models.node_model's docstring.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from functools import cached_property

import numpy as np
from scipy import sparse

from pisublib.extract.devices import spice_length
from pisublib.kit.netlist import Subckt

from . import stack

EXPONENT_LIMIT = 50.0      # a guard: the exponent's argument never exceeds it
NEWTON_STEPS = 3           # after the DC solve, on this module's own equations
# The DC states of points with their own parameter sets (settle_points): counts and limits
SAMPLE_DC_STEPS = 60       # Newton steps at most
SAMPLE_DC_LIMIT = 0.05     # of VDD: the largest move of a node in one step
SAMPLE_DC_SETTLED = 1e-9   # of VDD: a point whose last step moved no node by more is settled


class NodeModelError(ValueError):
    """A cell, arc, capacitance record or solve the node model cannot handle."""


class FitError(NodeModelError):
    """A library, cell or fit record the capacitance fit (models.node_fit) cannot use."""


FORMAT = "pisublib-node-capacitances-1"      # the fit record's format (models.node_fit)


@dataclass(frozen=True)
class Coefficients:
    """The capacitance coefficients of one cell and pin: F/m^2 of diffusion area (ad, as), F/m
    of overlap width (gate to drain and to source), F/m^2 of gate area W x L (a free node's
    gates, to ground)."""
    diffusion: float
    overlap: float
    gate: float

    NAMES = ("diffusion", "overlap", "gate")

    def values(self) -> np.ndarray:
        return np.array([self.diffusion, self.overlap, self.gate])

    @classmethod
    def of(cls, values, where: str = "coefficients") -> "Coefficients":
        values = [float(v) for v in values]
        if len(values) != 3 or not all(np.isfinite(v) and v >= 0 for v in values):
            raise NodeModelError(f"{where}: capacitance coefficients must be three finite non-negative "
                                 f"numbers ({', '.join(cls.NAMES)}), not {values}")
        return cls(*values)


# --- the circuit: the netlist as arrays ------------------------------------------------------------

@dataclass(frozen=True)
class Circuit:
    """A cell's transistors as arrays. Voltage columns: the free nodes (output first), the inputs,
    then VDD and VSS."""
    cell: str
    nodes: tuple[str, ...]
    inputs: tuple[str, ...]
    terminals: np.ndarray        # (T, 4) column of drain, gate, source, bulk
    polarity: np.ndarray         # (T,) +1 NMOS, -1 PMOS
    params: np.ndarray           # (T, 5) i0, m Vt, vth0, eta, gamma
    vt: float
    geometry: np.ndarray         # (T, 5) w, l, ad, as of the device (m, m, m^2, m^2), and 1
    transistors: tuple = field(repr=False, default=())

    @property
    def columns(self) -> dict[str, int]:
        names = self.nodes + self.inputs + ("VDD", "VSS")
        return {n: i for i, n in enumerate(names)}

    @cached_property
    def constants(self) -> dict[str, np.ndarray]:
        """Per-device factors of the exponent's argument, (T, 1) each (exponent_constants), with
        the polarity and the terminals' columns."""
        out = exponent_constants(self.params[:, None, :])
        out["pol"] = self.polarity[:, None]
        out["rows"] = self.terminals.T.ravel()                       # drain, gate, source, bulk columns
        out["pol4"] = np.tile(self.polarity, 4)[:, None]
        return out

    @property
    def width(self) -> int:
        return len(self.nodes) + len(self.inputs) + 2


def exponent_constants(params: np.ndarray) -> dict[str, np.ndarray]:
    """The factors of the exponent's argument, (T, P) each, of parameter sets (T, P, 5) laid out as
    Circuit.params (i0, m Vt, vth0, eta, gamma): I = exp(a_g Vg + a_b Vb + a_lo V_lower + a_ds Vds
    + a_0) (1 - exp(-Vds / Vt)) in the magnitudes' frame. P is 1 for one set a device, or one column
    a point of a batch whose points carry their own sets (the variability study's samples)."""
    i0, mvt, vth0, eta, gamma = (np.ascontiguousarray(params[..., k]) for k in range(5))
    return dict(a_g=1.0 / mvt, a_b=gamma / mvt, a_lo=-(1.0 + gamma) / mvt, a_ds=eta / mvt,
                a_0=np.log(i0) - vth0 / mvt, a_lo_all=-(1.0 + gamma + eta) / mvt, gamma=gamma)


def build_circuit(sub: Subckt, output: str, sets: stack.DeviceSets) -> Circuit:
    """The free nodes and the device arrays of a cell; a transistor of another model, or a cell
    whose output is not one of its nets, is refused."""
    inputs = tuple(p for p in sub.signal_ports if p != output)
    nets = {n for t in sub.transistors for n in (t.drain, t.gate, t.source)}
    if output not in nets:
        raise NodeModelError(f"{sub.name}: output {output} is not a net of its transistors")
    free = (output,) + tuple(sorted(nets - {output} - set(inputs) - set(stack.RAILS)))
    col = {n: i for i, n in enumerate(free + inputs + stack.RAILS)}
    rows, pol, par, geo = [], [], [], []
    vt = None
    for t in sub.transistors:
        if t.model not in (stack.NMOS, stack.PMOS):
            raise NodeModelError(f"{sub.name}: transistor {t.name} is a {t.model}, not {stack.NMOS} or {stack.PMOS}")
        unknown = [n for n in (t.drain, t.gate, t.source, t.bulk) if n not in col]
        if unknown:
            raise NodeModelError(f"{sub.name}: transistor {t.name} connects to {unknown}, neither a node nor a port")
        p = sets.of(t)
        vt = p.vt
        rows.append([col[t.drain], col[t.gate], col[t.source], col[t.bulk]])
        pol.append(1.0 if t.model == stack.NMOS else -1.0)
        par.append([p.i0, p.m * p.vt, p.vth0, p.eta, p.gamma])
        geo.append(_geometry(sub.name, t))
    return Circuit(sub.name, free, inputs, np.array(rows), np.array(pol), np.array(par), float(vt),
                   np.array(geo), tuple(sub.transistors))


def _geometry(cell: str, t) -> list[float]:
    try:
        return [spice_length(t.params["w"]), spice_length(t.params["l"]), float(t.params["ad"]),
                float(t.params["as"]), 1.0]
    except (KeyError, ValueError) as exc:
        raise NodeModelError(f"{cell}: transistor {t.name} lacks a readable w, l, ad or as ({exc})") from None


# --- the capacitances --------------------------------------------------------------------------------

def capacitance_parts(c: Circuit) -> np.ndarray:
    """(3, N, N) symmetric matrices, one a coefficient, of the capacitance between every two
    voltage columns (the diagonal: to ground), before the load."""
    n = c.width
    parts = np.zeros((3, n, n))
    vss = c.columns["VSS"]
    for (d, g, s, b), (w, l, ad, as_, _) in zip(c.terminals, c.geometry):
        parts[0, d, b] += ad
        parts[0, s, b] += as_
        for end in (d, s):
            parts[1, g, end] += w
        parts[2, g, vss] += w * l
    parts = parts + np.swapaxes(parts, 1, 2)
    parts[:, np.arange(n), np.arange(n)] = 0.0        # a device end on its own gate or bulk: no charge
    return parts


def node_matrices(c: Circuit, coeff: np.ndarray, pin: str) -> tuple[np.ndarray, np.ndarray]:
    """The free nodes' Maxwell capacitance matrix (n, n) without the load and each free node's
    coupling to the pin (n,), for coefficients (3,)."""
    pair = np.einsum("k,kij->ij", coeff, capacitance_parts(c))
    n = len(c.nodes)
    maxwell = -pair[:n, :n] + np.diag(pair[:n].sum(axis=1))
    return maxwell, pair[:n, c.columns[pin]]


# --- the channel currents --------------------------------------------------------------------------

def device_currents(c: Circuit, v: np.ndarray, gradients: bool = True, points: dict | None = None):
    """Drain-to-source currents (T, P) at column voltages v (P, N) and, when asked, their
    derivatives (T, 4, P) by the drain, gate, source and bulk voltages (the form: the module's
    docstring). Device-major, so every array is contiguous. points: exponent_constants (T, P) of
    each point's own parameter sets, in place of the circuit's one set a device."""
    k = c.constants if points is None else {**c.constants, **points}
    vt = np.ascontiguousarray(v.T)
    xd, xg, xs, xb = np.split(vt[k["rows"]] * k["pol4"], 4)    # the magnitudes' frame
    hi, lo = np.maximum(xd, xs), np.minimum(xd, xs)
    vds = hi - lo
    arg = xg * k["a_g"] + xb * k["a_b"] + lo * k["a_lo"] + vds * k["a_ds"] + k["a_0"]
    base = np.exp(np.minimum(arg, EXPONENT_LIMIT))         # I0 folded into a_0
    tail = np.exp(vds * (-1.0 / c.vt))
    current = base - base * tail
    flip = (xd >= xs) * 2.0 - 1.0                          # +1: the drain is the upper end
    if not gradients:
        return current * flip * k["pol"], None
    drain_term = base * tail * (1.0 / c.vt)
    d_hi = current * k["a_ds"] + drain_term                # by the upper end
    d_lo = current * k["a_lo_all"] - drain_term            # by the lower end
    d_g = current * k["a_g"]
    up = flip > 0
    grads = np.stack([np.where(up, d_hi, -d_lo), flip * d_g, np.where(up, d_lo, -d_hi), flip * d_g * k["gamma"]],
                     axis=1)
    return current * flip * k["pol"], grads


@dataclass(frozen=True)
class Scatter:
    """Sums device currents into the free nodes' currents, and their derivatives into the
    Jacobian of the free nodes' currents by every column (a sparse sum)."""
    into: np.ndarray       # (T, n): +1 at the source's node, -1 at the drain's
    jac: sparse.csr_matrix   # (n * N, T * 4)

    @classmethod
    def of(cls, c: Circuit) -> "Scatter":
        t, n, width = len(c.terminals), len(c.nodes), c.width
        into = np.zeros((t, width))
        for k, (d, _, s, _) in enumerate(c.terminals):
            into[k, s] += 1.0
            into[k, d] -= 1.0
        into = into[:, :n]
        jac = np.zeros((n, width, t, 4))
        for k, cols in enumerate(c.terminals):
            for term, j in enumerate(cols):
                jac[:, j, k, term] += into[k]
        return cls(into, sparse.csr_matrix(jac.reshape(n * width, t * 4)))


def node_currents(c: Circuit, scatter: "Scatter", v: np.ndarray, jacobian: bool = True, points: dict | None = None):
    """Currents into the free nodes (P, n) and, when asked, their Jacobian by every column (P, n, N);
    points: as device_currents takes them."""
    i, g = device_currents(c, v, jacobian, points)
    into = (scatter.into.T @ i).T
    if not jacobian:
        return into, None
    p = v.shape[0]
    return into, (scatter.jac @ g.reshape(-1, p)).T.reshape(p, len(c.nodes), c.width)



def output_row(maxwell: np.ndarray, coupling: np.ndarray) -> np.ndarray:
    """The output's row of the inverse of the mass matrix [[C, -c_pin], [0, 1]]: its slope is
    this row times (node currents, the pin's slope)."""
    p, n = coupling.shape
    mass = np.zeros((p, n + 1, n + 1))
    mass[:, :n, :n] = maxwell
    mass[:, :n, n] = -coupling
    mass[:, n, n] = 1.0
    return np.linalg.inv(mass)[:, 0, :]


def dc_state(c: Circuit, sub: Subckt, sets: stack.DeviceSets, held: dict[str, float], vdd: float) -> np.ndarray:
    """The free nodes' voltages with the inputs held: models.stack.solve_nodes, then NEWTON_STEPS
    Newton steps on this module's equations (the same current form, so the state is at rest)."""
    v = stack.solve_nodes(sub, sets, {"VDD": vdd, "VSS": 0.0, **held}, vdd)
    missing = [n for n in c.nodes if n not in v]
    if missing:
        raise NodeModelError(f"{c.cell}: the DC solve left nodes {missing} unset")
    x = np.zeros((1, c.width))
    for name, i in c.columns.items():
        x[0, i] = v[name] if name in v else held.get(name, 0.0)
    n = len(c.nodes)
    scatter = Scatter.of(c)
    for _ in range(NEWTON_STEPS):
        f, jac = node_currents(c, scatter, x)
        try:
            step = np.linalg.solve(jac[0, :, :n], -f[0])
        except np.linalg.LinAlgError:
            break
        x[0, :n] += np.clip(step, -0.01 * vdd, 0.01 * vdd)
    return x[0, :n]


def settle_points(c: Circuit, start: np.ndarray, points: dict, vdd: float) -> tuple[np.ndarray, np.ndarray]:
    """The free nodes' DC states (P, n) of points that carry their own parameter sets (points:
    exponent_constants (T, P)), by Newton steps on this module's equations from start (P, N: every
    column, the held ones at their levels), all points at once: at most SAMPLE_DC_STEPS steps, each
    node's move held to SAMPLE_DC_LIMIT of VDD. settled (P,): the point's last step moved no node by
    more than SAMPLE_DC_SETTLED of VDD (a singular Jacobian leaves every point unsettled)."""
    n = len(c.nodes)
    x = np.array(start, dtype=float)
    scatter = Scatter.of(c)
    settled = np.zeros(len(x), dtype=bool)
    limit = SAMPLE_DC_LIMIT * vdd
    for _ in range(SAMPLE_DC_STEPS):
        f, jac = node_currents(c, scatter, x, True, points)
        try:
            step = np.linalg.solve(jac[:, :, :n], -f[:, :, None])[:, :, 0]
        except np.linalg.LinAlgError:
            return x[:, :n], np.zeros(len(x), dtype=bool)
        finite = np.all(np.isfinite(step), axis=1)
        step[~finite] = 0.0
        x[:, :n] += np.clip(step, -limit, limit)
        settled = finite & (np.max(np.abs(step), axis=1) <= SAMPLE_DC_SETTLED * vdd)
        if settled.all():
            break
    return x[:, :n], settled


# --- a fit record's coefficients read back ----------------------------------------------------

def coefficients_of_record(record, where: str = "fit record") -> dict[tuple[str, str], Coefficients]:
    """The coefficients of every (cell, pin) in a record; a record of another format, or a
    coefficient missing or not a non-negative number, is refused naming it."""
    if not isinstance(record, dict) or record.get("format") != FORMAT:
        raise FitError(f"{where}: not a {FORMAT} record")
    cells = record.get("cells")
    if not isinstance(cells, dict) or not cells:
        raise FitError(f"{where}: no cells")
    out = {}
    for cell, pins in cells.items():
        if not isinstance(pins, dict) or not pins:
            raise FitError(f"{where}: cell {cell} has no pins")
        for pin, entry in pins.items():
            values = entry.get("coefficients") if isinstance(entry, dict) else None
            if not isinstance(values, dict) or set(values) != set(Coefficients.NAMES):
                raise FitError(f"{where}: {cell}/{pin}: coefficients must name {', '.join(Coefficients.NAMES)}")
            try:
                nums = [float(values[k]) for k in Coefficients.NAMES]
            except (TypeError, ValueError):
                raise FitError(f"{where}: {cell}/{pin}: a coefficient is not a number: {values}") from None
            if not all(math.isfinite(v) and v >= 0 for v in nums):
                raise FitError(f"{where}: {cell}/{pin}: coefficients must be finite and non-negative: {values}")
            out[(cell, pin)] = Coefficients(*nums)
    return out
