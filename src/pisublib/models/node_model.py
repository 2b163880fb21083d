"""The cell's own node equations, integrated in time: delay and transition tables of any cell.

The circuit: every transistor of the kit netlist's subcircuit. The free nodes are the output and
every other net that is neither a rail nor an input (stack nodes, a two-stage cell's inner stage
output such as sg13g2_buf_8's net1, sg13g2_mux2_1's Sb and net6, sg13g2_xor2_1's net1). The arc's
pin is an ideal linear ramp, 0 to VDD (or VDD to 0) over ramp_full_time(slew) as the
characterisation drives it; the side inputs sit at the arc state's levels (Arc.side).

Each node obeys Kirchhoff's current law with its charge: C dV/dt = I(V, u) + c_pin du/dt, where C
is the nodes' capacitance matrix (each node's capacitance to ground and to the held nodes on its
diagonal, the couplings between free nodes off it), I the currents the channels carry into the
nodes, u the pin's voltage and c_pin each node's coupling to the pin. The capacitances come from
a few coefficients per cell and pin (Coefficients, fitted by models.node_fit) and the netlist's
geometry: diffusion area (ad, as) of the device terminals on a node, gate area W x L of the
gates a node drives, and overlap W between a transistor's gate node and its drain and source
nodes; the load adds to the output's own capacitance.

A transistor's channel current comes from the parameter set of its own size (DeviceSets.of):
the reference paper on sub-threshold delay variability of NMOS and PMOS stacks, section 2.1,
Eqs. (2) and (7), I = I0 exp((Vgs - Vth0 - gamma Vsb + eta Vds)/(m Vt)) (1 - exp(-Vds/Vt)), with
magnitudes for the PMOS; of a device's two channel terminals, the lower (NMOS; the upper for a
PMOS) acts as its source, so a reverse Vds exchanges source and drain (the form is continuous with
a continuous first derivative through Vds = 0). Biases outside the extractor's box met during a
transition (a node pushed beyond a rail by coupling, so a negative Vsb or a gate beyond the rail;
|Vsb| above 0.10 V in a stack; |Vds| above 0.30 V or below 0.01 V) are evaluated by the
exponential form as it stands, without limit or correction. Only a guard against overflow
clips the exponent's argument at EXPONENT_LIMIT (e^50, never reached by a bias within a volt of
the rails; it exists for a diverging solve, which then fails its step count).

The solve: every (input transition, load) point of a table, and several arcs of one cell, in one
batch of numpy arrays (device-major: every device's terminals gathered for all points at once).
The variability study's samples (NodeModel.sample_tables) are points of one batch too, each row
with its own parameter set a transistor (the exponent's constants (T, P) in place of (T, 1)),
starting from its own DC state (Newton steps from the nominal state, node_circuit.settle_points);
the capacitances stay the nominal fit's.
Each point starts from the DC state of its input's first level (models.stack.solve_nodes, then
Newton steps on this module's own equations) and is integrated by the linearly implicit
Rosenbrock method Rodas3 (four stages, order 3, L-stable: the small-C internal nodes beside a
large load make the system stiff; one Jacobian and one batched inverse a step). The pin's
voltage is one more state whose row is solved in closed form, and the ramp's corners fall on
step boundaries. Every point takes its own step, set by its own error estimate (the embedded
second-order solution, at most TOLERANCE of VDD on any node) and by a largest move of the output
in one step; a threshold crossing is placed on the cubic through the two accepted points around
it with their slopes (Hermite). A point ends once its output has crossed every threshold its
delay and transition need. Limits are counts: a point not done after MAX_ATTEMPTS step attempts
raises, naming the arc and the point. The crossings are measured as characterize.measure
measures a sampled waveform: delay from the input's crossing of its threshold to the output's
first crossing of its own, transition the time between the slew thresholds' first crossings (the
second after the first) times slew_derate.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from pisublib.characterize.arcs import Arc
from pisublib.characterize.measure import Thresholds, ramp_full_time
from pisublib.kit.netlist import Subckt

from . import stack
from pisublib.extract.model import Params

from .node_circuit import (SAMPLE_DC_STEPS, Circuit, Coefficients, NodeModelError, Scatter, build_circuit,
                           coefficients_of_record, dc_state, exponent_constants, node_currents, node_matrices,
                           output_row, settle_points)

# Rodas3 (Sandu et al., 1997: four stages, order 3, an embedded order-2 solution for the error,
# stiffly accurate, L-stable) in the form (M / (h GAMMA) - J) K_i = F(z + sum_j A_ij K_j)
# + M sum_j C_ij K_j / h; z_new = z + sum_i WEIGHTS_i K_i; the error estimate is K_4.
STAGES = 4
GAMMA = 0.5
A = ((), (0.0,), (2.0, 0.0), (2.0, 0.0, 1.0))
C = ((), (4.0,), (1.0, -1.0), (1.0, -1.0, -8.0 / 3.0))
WEIGHTS = (2.0, 0.0, 1.0, 1.0)
NEW_F = (True, False, True, True)
ORDER = 3                  # the error estimate's order in h
MAX_ATTEMPTS = 20000       # step attempts a point may take (accepted and rejected)
TOLERANCE = 2e-4           # of VDD: the local error each step may make on any node
OUTPUT_MOVE = 1.0 / 10.0   # of VDD: the largest move of the output in one step
STEP_SAFETY = 0.85         # the next step: this times the step the error estimate allows
STEP_GROWTH = 3.0          # at most this many times the last
FIRST_STEP = 3e-2          # of the input ramp's full time
HERMITE_BISECTIONS = 6     # halvings of a step to bracket a crossing on its cubic,
HERMITE_NEWTON = 3         # then Newton steps inside the bracket
EDGES = ("rise", "fall")



# --- the batch: one row a point ----------------------------------------------------------------------

@dataclass(frozen=True)
class Request:
    """One arc state and input edge over a grid, with its pin's capacitance coefficients (3,)."""
    arc: Arc
    in_edge: str
    coefficients: np.ndarray


@dataclass
class Batch:
    """Every point of a cell's requests as arrays (P rows)."""
    circuit: Circuit
    vdd: float
    fixed: np.ndarray            # (P, N) the held columns' voltages (the free columns unused)
    pin: np.ndarray              # (P,) column of the ramped input
    u0: np.ndarray               # (P,) the pin's first level
    u1: np.ndarray               # (P,) and its last
    ramp: np.ndarray             # (P,) the ramp's full time
    maxwell: np.ndarray          # (P, n, n) with the load
    coupling: np.ndarray         # (P, n) to the pin
    levels: np.ndarray           # (P, 3) output levels: the delay's, the first and second slew threshold
    rising: np.ndarray           # (P,) the output rises
    start: np.ndarray            # (P, n) the free nodes' DC state at the pin's first level
    out_row: np.ndarray = None   # (P, n + 1) the output's row of the inverse mass matrix
    labels: list = field(default_factory=list)    # (arc label, in edge) of each request
    request: np.ndarray = None   # (P,) the request of each row
    slews: np.ndarray = None     # (P,) the point's input transition
    loads: np.ndarray = None     # (P,) and load
    points: dict = None          # exponent_constants (T, P) of each row's own parameter sets, or None
    sample: np.ndarray = None    # (P,) the sample of each row, when the rows carry their own sets
    _taken: tuple = (None, None)  # the last rows array given to constants_at (held), and its constants

    def constants_at(self, rows: np.ndarray) -> dict | None:
        """The active rows' own exponent constants (T, A), or None (one set a device). The integration
        passes one rows array until a point finishes, so the last one's gather is kept."""
        if self.points is None:
            return None
        if self._taken[0] is not rows:
            self._taken = (rows, {name: value[:, rows] for name, value in self.points.items()})
        return self._taken[1]


def _levels(out_edge: str, vdd: float, th: Thresholds) -> list[float]:
    if out_edge == "rise":
        return [th.output_rise * vdd, th.slew_lower_rise * vdd, th.slew_upper_rise * vdd]
    return [th.output_fall * vdd, th.slew_upper_fall * vdd, th.slew_lower_fall * vdd]


def input_crossing(in_edge: str, ramp: np.ndarray, th: Thresholds) -> np.ndarray:
    """Time from the ramp's start to the input's threshold crossing."""
    frac = th.input_rise if in_edge == "rise" else th.input_fall
    return (frac if in_edge == "rise" else 1.0 - frac) * ramp


def held_levels(c: Circuit, arc: Arc, in_edge: str, vdd: float) -> dict[str, float]:
    """The inputs' voltages at the start of the edge (the pin at its first level)."""
    if arc.pin not in c.inputs:
        raise NodeModelError(f"{arc.label}: pin {arc.pin} is not an input of {c.cell} ({', '.join(c.inputs)})")
    side = dict(arc.side)
    missing = [p for p in c.inputs if p != arc.pin and p not in side]
    if missing or in_edge not in EDGES:
        raise NodeModelError(f"{arc.label}: side inputs {missing} have no level, or input edge {in_edge!r} "
                             f"is not one of {EDGES}")
    levels = {p: (vdd if side[p] else 0.0) for p in c.inputs if p != arc.pin}
    levels[arc.pin] = 0.0 if in_edge == "rise" else vdd
    return levels


ROW_KEYS = ("fixed", "pin", "u0", "u1", "ramp", "maxwell", "coupling", "levels", "rising", "start")


def _request_rows(c: Circuit, r: Request, held: dict[str, float], vdd: float, grid_s: np.ndarray,
                  grid_c: np.ndarray, th: Thresholds, start: np.ndarray) -> dict[str, np.ndarray]:
    """The rows of one request at the points (grid_s, grid_c), each starting from start (k, n)."""
    k = len(grid_s)
    col = c.columns
    fixed = np.zeros(c.width)
    for name, value in {**held, "VDD": vdd, "VSS": 0.0}.items():
        fixed[col[name]] = value
    maxwell, coupling = node_matrices(c, r.coefficients, r.arc.pin)
    big = np.repeat(maxwell[None], k, axis=0)
    big[:, 0, 0] += grid_c
    out_edge = r.arc.output_edge(r.in_edge)
    return dict(fixed=np.repeat(fixed[None], k, axis=0), pin=np.full(k, col[r.arc.pin]),
                u0=np.full(k, held[r.arc.pin]), u1=np.full(k, vdd - held[r.arc.pin]),
                ramp=np.array([ramp_full_time(s, r.in_edge, th) for s in grid_s]), maxwell=big,
                coupling=np.repeat(coupling[None], k, axis=0),
                levels=np.repeat(np.array(_levels(out_edge, vdd, th))[None], k, axis=0),
                rising=np.full(k, out_edge == "rise"), start=start)


def _joined(c: Circuit, vdd: float, requests: list[Request], rows: list[dict], grid_s, grid_c, **extra) -> Batch:
    arrays = {key: np.concatenate([r[key] for r in rows]) for key in ROW_KEYS}
    arrays["out_row"] = output_row(arrays["maxwell"], arrays["coupling"])
    k = len(grid_s)
    return Batch(c, vdd, labels=[(r.arc.label, r.in_edge) for r in requests],
                 request=np.repeat(np.arange(len(requests)), k), slews=np.tile(grid_s, len(requests)),
                 loads=np.tile(grid_c, len(requests)), **arrays, **extra)


def build_batch(c: Circuit, sub: Subckt, requests: list[Request], vdd: float, slews, loads,
                th: Thresholds, sets: stack.DeviceSets) -> Batch:
    """Rows request by request, then input transition, then load."""
    slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
    grid_s, grid_c = (g.ravel() for g in np.meshgrid(slews, loads, indexing="ij"))
    k = len(grid_s)
    rows = []
    for r in requests:
        held = held_levels(c, r.arc, r.in_edge, vdd)
        start = np.repeat(dc_state(c, sub, sets, held, vdd)[None], k, axis=0)
        rows.append(_request_rows(c, r, held, vdd, grid_s, grid_c, th, start))
    return _joined(c, vdd, requests, rows, grid_s, grid_c)


# --- the integration ---------------------------------------------------------------------------------

@dataclass
class _State:
    """The active rows' integration state, and the last accepted point of each row (time, output,
    and the output's slope on its left) for the crossings."""
    rows: np.ndarray      # indices into the batch
    t: np.ndarray
    y: np.ndarray         # (A, n) free nodes
    u: np.ndarray         # (A,) the pin
    h: np.ndarray
    slope: np.ndarray     # (A,) the pin's slope over the last accepted step
    last: np.ndarray      # (A, 3) time, output and its left derivative at the step before; nan: none
    fresh: np.ndarray     # (A,) the state is a newly accepted point

    def keep(self, mask: np.ndarray) -> "_State":
        return _State(*(getattr(self, k)[mask] for k in self.__dataclass_fields__))


def _system(b: Batch, scatter: Scatter, rows, y, u, jacobian: bool = True):
    """Node currents (A, n) and, when asked, their Jacobian by the free nodes (A, n, n) and by the
    pin (A, n)."""
    n = len(b.circuit.nodes)
    v = b.fixed[rows].copy()
    v[:, :n] = y
    v[np.arange(len(rows)), b.pin[rows]] = u
    f, jac = node_currents(b.circuit, scatter, v, jacobian, b.constants_at(rows))
    if not jacobian:
        return f, None, None
    return f, jac[:, :, :n], jac[np.arange(len(rows)), :, b.pin[rows]]


def _rosenbrock(b: Batch, scatter: Scatter, s: _State):
    """One Rodas3 step of every active row: the new time, free nodes and pin, the step taken, the
    ratio of its error to what is allowed (at most 1: accepted), the node currents at the step's
    start and the pin's slope. The pin's row of the system, K_u / (h GAMMA) = slope + sum_j C_ij
    K_j,u / h, is solved in closed form; the nodes' rows by one inverse (n, n) a row."""
    rows = s.rows
    ramping = s.t < b.ramp[rows]
    h = np.where(ramping, np.minimum(s.h, b.ramp[rows] - s.t), s.h)
    slope = np.where(ramping, (b.u1[rows] - b.u0[rows]) / b.ramp[rows], 0.0)
    f, jyy, jyu = _system(b, scatter, rows, s.y, s.u)
    first = f
    cap, pin = b.maxwell[rows], b.coupling[rows]
    hg = (GAMMA * h)[:, None]
    inv = np.linalg.inv(cap / hg[:, :, None] - jyy)
    drive = pin / hg + jyu                          # the pin's column of the nodes' rows, moved right
    ky: list[np.ndarray] = []
    ku: list[np.ndarray] = []
    for i in range(STAGES):
        if i and NEW_F[i]:
            y = s.y + sum(A[i][j] * ky[j] for j in range(i) if A[i][j])
            u = s.u + sum(A[i][j] * ku[j] for j in range(i) if A[i][j])
            f, _, _ = _system(b, scatter, rows, y, u, jacobian=False)
        rhs, rhs_u = f, slope
        if i:
            cy = sum(C[i][j] * ky[j] for j in range(i))
            cu = sum(C[i][j] * ku[j] for j in range(i))
            rhs = f + (np.einsum("pij,pj->pi", cap, cy) - pin * cu[:, None]) / h[:, None]
            rhs_u = slope + cu / h
        ku.append(hg[:, 0] * rhs_u)
        ky.append(np.einsum("pij,pj->pi", inv, rhs + drive * ku[-1][:, None]))
    y = s.y + sum(w * k for w, k in zip(WEIGHTS, ky) if w)
    u = s.u + sum(w * k for w, k in zip(WEIGHTS, ku) if w)
    err = np.max(np.abs(ky[-1]), axis=1) / (TOLERANCE * b.vdd)
    move = np.abs(y[:, 0] - s.y[:, 0]) / (OUTPUT_MOVE * b.vdd)
    ratio = np.maximum(err, move ** ORDER)
    ratio[~np.all(np.isfinite(y), axis=1)] = np.inf
    ends = ramping & (s.h >= b.ramp[rows] - s.t)      # the step ends on the ramp's last corner
    return np.where(ends, b.ramp[rows], s.t + h), y, np.where(ends, b.u1[rows], u), h, ratio, first, slope


def hermite_crossings(b: Batch, rows, ends: np.ndarray, found: np.ndarray) -> None:
    """Records each level's first crossing, in the output's direction, between two accepted points
    (ends (A, 6): time, output and its derivative at each), on the cubic through their values and
    derivatives; the second slew level only once the first is found."""
    t0, v0, d0, t1, v1, d1 = ends.T
    h = t1 - t0
    sign = np.where(b.rising[rows], 1.0, -1.0)
    for j in range(3):
        level = b.levels[rows, j]
        hit = np.isnan(found[rows, j]) & (sign * (v0 - level) < 0) & (sign * (v1 - level) >= 0)
        if j == 2:
            hit &= ~np.isnan(found[rows, 1])
        if hit.any():
            found[rows[hit], j] = t0[hit] + h[hit] * cubic_root(v0[hit], h[hit] * d0[hit], v1[hit],
                                                                 h[hit] * d1[hit], level[hit], sign[hit])


def cubic_root(p0, m0, p1, m1, level, sign) -> np.ndarray:
    """The fraction s in [0, 1] at which the Hermite cubic crosses level (it lies on the level's
    one side at 0 and on the other at 1): HERMITE_BISECTIONS halvings of the bracket, then
    HERMITE_NEWTON Newton steps kept inside it."""
    def cubic(x):
        x2, x3 = x * x, x * x * x
        value = (2 * x3 - 3 * x2 + 1) * p0 + (x3 - 2 * x2 + x) * m0 + (-2 * x3 + 3 * x2) * p1 + (x3 - x2) * m1
        slope = (6 * x2 - 6 * x) * (p0 - p1) + (3 * x2 - 4 * x + 1) * m0 + (3 * x2 - 2 * x) * m1
        return value - level, slope

    lo, hi = np.zeros_like(p0), np.ones_like(p0)
    for _ in range(HERMITE_BISECTIONS):
        mid = 0.5 * (lo + hi)
        below = sign * cubic(mid)[0] < 0
        lo, hi = np.where(below, mid, lo), np.where(below, hi, mid)
    x = 0.5 * (lo + hi)
    for _ in range(HERMITE_NEWTON):
        value, slope = cubic(x)
        step = np.divide(value, slope, out=np.zeros_like(value), where=slope != 0)
        x = np.clip(x - step, lo, hi)
    return x


def integrate(b: Batch) -> np.ndarray:
    """(P, 3) times of the output's crossings of its three levels, from the ramp's start."""
    scatter = Scatter.of(b.circuit)
    p, n = len(b.ramp), len(b.circuit.nodes)
    found = np.full((p, 3), np.nan)
    s = _State(np.arange(p), np.zeros(p), b.start.copy(), b.u0.copy(), FIRST_STEP * b.ramp, np.zeros(p),
               np.full((p, 3), np.nan), np.ones(p, dtype=bool))
    for _ in range(MAX_ATTEMPTS):
        t, y, u, h, ratio, f, slope = _rosenbrock(b, scatter, s)
        row = b.out_row[s.rows]
        rate = np.einsum("pi,pi->p", row[:, :n], f)
        _settle_crossings(b, s, rate + row[:, n] * s.slope, found)
        s.last = np.where(s.fresh[:, None], np.column_stack([s.t, s.y[:, 0], rate + row[:, n] * slope]), s.last)
        ok = ratio <= 1.0
        s.t, s.u, s.slope = np.where(ok, t, s.t), np.where(ok, u, s.u), np.where(ok, slope, s.slope)
        s.y = np.where(ok[:, None], y, s.y)
        s.h = h * np.clip(STEP_SAFETY * np.maximum(ratio, 1e-12) ** (-1.0 / ORDER), 0.2, STEP_GROWTH)
        s.fresh = ok
        keep = np.isnan(found[s.rows, 2]) | np.isnan(found[s.rows, 0])
        if not keep.all():
            s = s.keep(keep)
        if not len(s.rows):
            return found
    first = int(s.rows[0])
    label, in_edge = b.labels[int(b.request[first])]
    if b.sample is not None:
        label = f"{label} sample {int(b.sample[first])}"
    raise NodeModelError(f"{label} input {in_edge} at {b.vdd:g} V: point (transition {b.slews[first]:.4g} s, "
                         f"load {b.loads[first]:.4g} F) did not reach its output thresholds in {MAX_ATTEMPTS} "
                         f"step attempts ({len(s.rows)} points left)")


def _settle_crossings(b: Batch, s: _State, left_rate: np.ndarray, found: np.ndarray) -> None:
    """The crossings between each row's previous accepted point and its newly accepted one."""
    new = s.fresh & ~np.isnan(s.last[:, 0])
    if new.any():
        ends = np.column_stack([s.last[new], s.t[new], s.y[new, 0], left_rate[new]])
        hermite_crossings(b, s.rows[new], ends, found)


def measured_tables(b: Batch, found: np.ndarray, requests: list[Request], th: Thresholds,
                    shape: tuple[int, int]) -> list[dict[str, np.ndarray]]:
    """Delay and transition of every request, each (len(slews), len(loads))."""
    out = []
    for k, r in enumerate(requests):
        rows = b.request == k
        t_in = input_crossing(r.in_edge, b.ramp[rows], th)
        cross = found[rows]
        out.append(dict(delay=(cross[:, 0] - t_in).reshape(shape),
                        transition=((cross[:, 2] - cross[:, 1]) * th.slew_derate).reshape(shape)))
    return out


def solve_requests(c: Circuit, sub: Subckt, sets: stack.DeviceSets, requests: list[Request], vdd: float,
                   slews, loads, th: Thresholds) -> list[dict[str, np.ndarray]]:
    """The tables of several arc states and edges of one cell, in one batch."""
    if not requests:
        return []
    b = build_batch(c, sub, requests, vdd, slews, loads, th, sets)
    return measured_tables(b, integrate(b), requests, th, (len(slews), len(loads)))


# --- points with their own parameter sets: the variability study's samples ---------------------------

SET_FIELDS = ("i0", "m", "vth0", "eta", "gamma")      # the last axis of a samples' parameter array


def sample_constants(c: Circuit, params: np.ndarray) -> dict[str, np.ndarray]:
    """exponent_constants (T, S) of the samples' sets (S, T, 5; SET_FIELDS), m times the circuit's Vt
    as build_circuit lays out one set."""
    laid = np.array(params, dtype=float)
    laid[..., 1] = laid[..., 1] * c.vt
    return exponent_constants(np.swapaxes(laid, 0, 1))


def checked_params(c: Circuit, params, where: str) -> np.ndarray:
    """The samples' sets as an array (S, T, 5), one row a transistor in the subcircuit's order; a
    wrong shape, a value that is not finite, or an I0 or m that is not positive is refused."""
    arr = np.asarray(params, dtype=float)
    t = len(c.terminals)
    if arr.ndim != 3 or arr.shape[1:] != (t, len(SET_FIELDS)) or arr.shape[0] < 1:
        raise NodeModelError(f"{where}: the samples' sets must be (samples, {t} transistors, "
                             f"{len(SET_FIELDS)}: {', '.join(SET_FIELDS)}), not {arr.shape}")
    bad = ~np.all(np.isfinite(arr), axis=2) | (arr[..., 0] <= 0) | (arr[..., 1] <= 0)
    if bad.any():
        s, k = np.argwhere(bad)[0]
        raise NodeModelError(f"{where}: sample {s}, transistor {c.transistors[k].name}: a set must be finite "
                             f"with I0 and m above zero, not {dict(zip(SET_FIELDS, arr[s, k]))}")
    return arr


def sample_starts(c: Circuit, sub: Subckt, held: dict[str, float], vdd: float, nominal: np.ndarray,
                  params: np.ndarray, consts: dict, where: str) -> np.ndarray:
    """Each sample's DC state (S, n) at the held levels: Newton steps from the nominal state, all
    samples at once (node_circuit.settle_points); a sample left unsettled is solved alone by
    models.stack.solve_nodes on its own sets and settled again, or refused."""
    fixed = np.zeros(c.width)
    for name, value in {**held, "VDD": vdd, "VSS": 0.0}.items():
        fixed[c.columns[name]] = value
    n = len(c.nodes)
    x = np.repeat(fixed[None], len(params), axis=0)
    x[:, :n] = nominal
    states, settled = settle_points(c, x, consts, vdd)
    for s in np.flatnonzero(~settled):
        own = stack.TransistorSets({t.name: Params(*params[s, k], vt=c.vt) for k, t in enumerate(c.transistors)},
                                   "sample")
        v = stack.solve_nodes(sub, own, {"VDD": vdd, "VSS": 0.0, **held}, vdd)
        one = fixed[None].copy()
        one[0, :n] = [v[name] for name in c.nodes]
        state, ok = settle_points(c, one, {k: a[:, [s]] for k, a in consts.items()}, vdd)
        if not ok[0]:
            raise NodeModelError(f"{where}: sample {s}: the DC state did not settle in {SAMPLE_DC_STEPS} Newton steps")
        states[s] = state[0]
    return states


def build_sample_batch(c: Circuit, sub: Subckt, requests: list[Request], vdd: float, points, th: Thresholds,
                       sets: stack.DeviceSets, params: np.ndarray) -> Batch:
    """Rows request by request, then sample, then point; each row with its sample's sets."""
    pts = np.asarray(points, dtype=float)
    if pts.ndim != 2 or pts.shape[1] != 2 or not len(pts):
        raise NodeModelError(f"{c.cell}: points must be (input transition, load) pairs, not shape {pts.shape}")
    samples, k = len(params), len(pts)
    grid_s, grid_c = np.tile(pts[:, 0], samples), np.tile(pts[:, 1], samples)
    consts = sample_constants(c, params)
    rows = []
    for r in requests:
        held = held_levels(c, r.arc, r.in_edge, vdd)
        nominal = dc_state(c, sub, sets, held, vdd)
        starts = sample_starts(c, sub, held, vdd, nominal, params, consts, f"{r.arc.label} input {r.in_edge}")
        rows.append(_request_rows(c, r, held, vdd, grid_s, grid_c, th, np.repeat(starts, k, axis=0)))
    per_row = {name: np.tile(np.repeat(a, k, axis=1), (1, len(requests))) for name, a in consts.items()}
    sample = np.tile(np.repeat(np.arange(samples), k), len(requests))
    return _joined(c, vdd, requests, rows, grid_s, grid_c, points=per_row, sample=sample)


def solve_samples(c: Circuit, sub: Subckt, sets: stack.DeviceSets, requests: list[Request], vdd: float, points,
                  params, th: Thresholds) -> list[dict[str, np.ndarray]]:
    """Delay and transition (S, K) of several arc states and edges of one cell, every sample's sets
    (S, T, 5) at every point (K pairs of input transition and load), in one batch."""
    if not requests:
        return []
    params = checked_params(c, params, c.cell)
    b = build_sample_batch(c, sub, requests, vdd, points, th, sets, params)
    return measured_tables(b, integrate(b), requests, th, (len(params), len(np.asarray(points))))


class NodeModel:
    """The node equations of a library's cells: parameter sets, netlist and the capacitance
    coefficients of every (cell, pin) that it models."""

    def __init__(self, model, netlist, capacitances: dict[tuple[str, str], Coefficients]):
        self.sets = model if isinstance(model, stack.DeviceSets) else getattr(model, "sets", None)
        if not isinstance(self.sets, stack.DeviceSets):
            raise NodeModelError(f"NodeModel needs DeviceSets or a scale Model, not {type(model).__name__}")
        self.netlist = netlist
        self.capacitances = dict(capacitances)
        self._cells: dict[str, tuple[Subckt, Circuit]] = {}

    @classmethod
    def from_record(cls, model, netlist, record: dict, where: str = "fit record") -> "NodeModel":
        return cls(model, netlist, coefficients_of_record(record, where))

    def cell(self, cell: str, output: str) -> tuple[Subckt, Circuit]:
        if cell not in self._cells:
            from pisublib.kit.netlist import read_subckt
            sub = read_subckt(self.netlist, cell)
            self._cells[cell] = (sub, build_circuit(sub, output, self.sets))
        return self._cells[cell]

    def coefficients(self, arc: Arc) -> np.ndarray:
        key = (arc.cell, arc.pin)
        if key not in self.capacitances:
            raise NodeModelError(f"{arc.label}: no fitted capacitances for cell {arc.cell} pin {arc.pin} "
                                 f"(the record holds {sorted(self.capacitances)})")
        return self.capacitances[key].values()

    def tables_many(self, requests: list[tuple[Arc, str]], vdd: float, slews, loads,
                    th: Thresholds) -> list[dict[str, np.ndarray]]:
        """tables of several (arc, input edge), each cell's in one batch, in the order given."""
        out: list = [None] * len(requests)
        by_cell: dict[str, list[int]] = {}
        for i, (arc, _) in enumerate(requests):
            by_cell.setdefault(arc.cell, []).append(i)
        for cell, idx in by_cell.items():
            sub, c = self.cell(cell, requests[idx[0]][0].output)
            reqs = [Request(requests[i][0], requests[i][1], self.coefficients(requests[i][0])) for i in idx]
            for i, t in zip(idx, solve_requests(c, sub, self.sets, reqs, vdd, slews, loads, th)):
                out[i] = t
        return out

    def sample_tables(self, requests: list[tuple[Arc, str]], vdd: float, points, params,
                      th: Thresholds) -> list[dict[str, np.ndarray]]:
        """{'delay': (S, K), 'transition': (S, K)} in s of each (arc, input edge) of one cell, every
        sample's own parameter sets params (S, T, 5: SET_FIELDS of each transistor, in the cell's
        subcircuit order) at the points (K pairs of input transition and load), in one batch. The
        capacitances stay the nominal fit's; each sample starts from its own DC state."""
        cells = {arc.cell for arc, _ in requests}
        if len(cells) > 1:
            raise NodeModelError(f"sample_tables solves one cell's requests at a time, not {sorted(cells)}")
        if not requests:
            return []
        sub, c = self.cell(requests[0][0].cell, requests[0][0].output)
        reqs = [Request(arc, edge, self.coefficients(arc)) for arc, edge in requests]
        return solve_samples(c, sub, self.sets, reqs, vdd, points, params, th)

    def tables(self, arc: Arc, in_edge: str, vdd: float, slews, loads, th: Thresholds) -> dict[str, np.ndarray]:
        """{'delay': (len(slews), len(loads)), 'transition': ...} in s, of the output edge that
        the input edge gives."""
        return self.tables_many([(arc, in_edge)], vdd, slews, loads, th)[0]

    def group_tables(self, group, out_edge: str, vdd: float, slews, loads, th: Thresholds) -> dict[str, np.ndarray]:
        """The tables of one Liberty timing group (characterize.arcs.TimingArc) for an output edge:
        at each point the greatest delay and the greatest transition over its states, each state
        driven by the input edge the group's sense gives (TimingArc.drivers)."""
        drivers = group.drivers(out_edge)
        solved = self.tables_many(drivers, vdd, slews, loads, th)
        return {q: np.max([t[q] for t in solved], axis=0) for q in ("delay", "transition")}

    def node_voltages(self, arc: Arc, pin_high: bool, vdd: float, output: float | None = None) -> dict[str, float]:
        """The settled free nodes of a DC state: the pin at its level, the side inputs at the
        arc's levels; with output, the output held there (a stack node at the start of an edge:
        the output still at its first rail, the inputs already at their last levels)."""
        sub, c = self.cell(arc.cell, arc.output)
        held = held_levels(c, arc, "fall" if pin_high else "rise", vdd)
        if output is None:
            return dict(zip(c.nodes, (float(v) for v in dc_state(c, sub, self.sets, held, vdd))))
        v = stack.solve_nodes(sub, self.sets, {"VDD": vdd, "VSS": 0.0, arc.output: output, **held}, vdd)
        return {n: float(v[n]) for n in c.nodes}
