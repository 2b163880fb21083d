"""The model side of the variability study: each sample's parameter sets, the node model on them,
and the specification's pure form on the same draws.

The specification, paragraph 'The same release carries the variability study': Vth, L and W of
every device are drawn; a sample is, for every transistor of a cell (by its name in the kit
netlist's subcircuit), a delta-Vth (V), a W and an L (m). Here a sample becomes one parameter set
(extract.model.Params: I0, m, Vth0, eta, gamma) a transistor, and the node model
(models.node_model, NodeModel.sample_tables) solves every sample and point of an arc in one batch.
The node capacitances stay the nominal fit's.

What the extractor measured (the parameter file, read by size_scaling):
- width, at the drawn length L0 = 0.13 um: the sets of one finger (ng = 1) at several widths, the
  NMOS at 0.55 and 0.74 um, the PMOS at 0.84, 1.0 and 1.12 um; and sets of several fingers
  (2.22 um ng 3, 5.92 um ng 8; 3.36 um ng 3, 8.96 um ng 8), which equal ng times the set of their
  finger's width (I0 within 1e-6, the other four within 1e-5 in the tt file). The parameter file's
  i0_per_aspect record gives the same sets' I0 / (W/L) against their mean: not constant
  (NMOS 1.054 at 0.55 um, 0.982 at 0.74 um in the tt file), so I0 is not proportional to W alone;
  Vth0 and m move with the width as well.
- length, at one width a type (NMOS 0.74 um, PMOS 1.12 um, one finger): sets at 0.9, 1.0 and 1.1
  times L0. Near 0.13 um the sub-threshold current rises with L (Vth0 falls as L grows faster than
  I0 falls), the opposite sign of I0 proportional to 1/L.

How a sample's set is made (sample_set): the transistor's own nominal set (the parameter file's
set of its size), and to it, in the coordinates (ln I0, m, Vth0, eta, gamma),
- the width's change: ln(W'/W) on ln I0 (the fingers' total width), plus the change of the finger
  width's curve from W / ng to W' / ng: (ln(I0 / W), m, Vth0, eta, gamma) of the single-finger sets
  against the finger width, piecewise linear through the measured widths and extrapolated along
  its end intervals beyond them (the NMOS's two widths: one line);
- the length's change: the length sets' (ln I0, m, Vth0, eta, gamma) against ln L, the parabola
  through the three lengths (Lagrange), from L to L'; beyond 0.9 or 1.1 times L0 (past 3 sigma of
  the study's draws) the parabola extrapolates;
- Vth0 plus the draw's delta-Vth.
A draw equal to the netlist's W and L with delta-Vth 0 gives the nominal set exactly.

Assumed, not measured: that the length dependence measured at one width carries to the other
widths (as a ratio of I0 and a difference of the other four), and the width dependence measured at
L0 to the other lengths (the two add, in those coordinates); that the single-finger width curve
carries to a device of several fingers through its finger width; the extrapolations named above;
that a draw changes only the channel current (the capacitances are the nominal fit's).

Checked against ngspice at sizes the curves were not given (tt, 25 C):
- length: bench/variation_lengths.py sweeps and fits the length sets' widths at 0.95 and 1.05 x L0
  with the extractor's own deck; the worst current error of the parabola's set over every fit-box
  point of those sweeps was 6.9 % and 5.9 % (NMOS), 5.8 % and 5.2 % (PMOS), against 4.5 %, 4.5 %,
  4.9 % and 4.8 % of the sets extracted there, and 9.9 %, 5.2 %, 6.9 % and 6.2 % of piecewise
  linear interpolation in L (the run of this module's first version, on the tt file of the build
  it was written on).
- width: the PMOS set of 1.0 um left out of the file is predicted from 1.12 or 0.84 um through the
  other two widths within 0.25 % over the box (tests/test_variation.py; the set's own worst error
  at the leave-out check's points is 4.7 %). The NMOS has two widths only: from one of them
  (I0 proportional to W) the other is missed by 8.8 %, so both are used.

The specification's pure form (pure_form_ratios, pure_form_delays), the baseline: delay
proportional to 1/I of the arc's drive (models.stack.drive_current on the arc edge's DrivePath,
each position's device with its sample's set), with I0 proportional to W/L and Vth0 moved by the
draw, m, eta and gamma nominal: delay_sample = delay_nominal x I_nominal / I_sample.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from typing import Mapping

import numpy as np

from pisublib.extract.devices import spice_length
from pisublib.extract.model import Params
from pisublib.kit.netlist import Subckt, Transistor

from . import stack

FIELDS = ("i0", "m", "vth0", "eta", "gamma")      # a set's values, in NodeModel.sample_tables' order
DRAW_COLUMNS = ("delta_vth", "w", "l")             # a draw's columns: V, m, m
DRAWN_LENGTH = 0.13e-6                             # L0: the length of the width sets
LENGTH_FACTORS = (0.9, 1.0, 1.1)                   # the extractor's length sets, times L0
SAME = 1e-12                                       # m: two lengths or widths this close are one


class VariationError(ValueError):
    """A parameter file, draw or sample the variability model cannot use."""


# --- what the extractor measured -------------------------------------------------------------------

@dataclass(frozen=True)
class TypeScaling:
    """One device type's measured width and length curves, in the coordinates of the module's
    docstring: widths (finger widths at L0, m) with (ln(I0 / W), m, Vth0, eta, gamma) at each, and
    lengths (m, at length_width) with (ln I0, m, Vth0, eta, gamma) at each."""
    model: str
    widths: np.ndarray            # (nW,) ascending
    width_values: np.ndarray      # (nW, 5)
    lengths: np.ndarray           # (3,) ascending
    length_values: np.ndarray     # (3, 5)
    length_width: float

    def width_curve(self, finger_w: float) -> np.ndarray:
        """(ln(I0 / W), m, Vth0, eta, gamma) at a finger width: piecewise linear through the
        measured widths, the end intervals extended; one width alone: constant."""
        return piecewise_linear(self.widths, self.width_values, finger_w)

    def length_curve(self, length: float) -> np.ndarray:
        """(ln I0, m, Vth0, eta, gamma) at a length: the parabola in ln L through the three lengths."""
        return parabola(np.log(self.lengths), self.length_values, float(np.log(length)))


def piecewise_linear(x: np.ndarray, y: np.ndarray, at: float) -> np.ndarray:
    """y (n, k) against ascending x (n,) at one point, linear between neighbours and along the
    first or last interval beyond the ends; a single point: its values."""
    if len(x) == 1:
        return y[0].copy()
    i = int(np.clip(np.searchsorted(x, at) - 1, 0, len(x) - 2))
    frac = (at - x[i]) / (x[i + 1] - x[i])
    return y[i] + frac * (y[i + 1] - y[i])


def parabola(x: np.ndarray, y: np.ndarray, at: float) -> np.ndarray:
    """The Lagrange parabola through three points (x (3,), y (3, k)) at one point."""
    (a, b, c) = x
    weights = np.array([(at - b) * (at - c) / ((a - b) * (a - c)),
                        (at - a) * (at - c) / ((b - a) * (b - c)),
                        (at - a) * (at - b) / ((c - a) * (c - b))])
    return weights @ y


@dataclass(frozen=True)
class SizeScaling:
    """The measured curves of every device type of one parameter file (corner)."""
    types: dict[str, TypeScaling]
    corner: str

    def of(self, model: str) -> TypeScaling:
        if model not in self.types:
            raise VariationError(f"{self.corner}: no width and length sets of {model} (the file holds "
                                 f"{', '.join(sorted(self.types))})")
        return self.types[model]

    def shift(self, model: str, w: float, l: float, ng: int, w_new: float, l_new: float) -> np.ndarray:
        """The change of (ln I0, m, Vth0, eta, gamma) from size (w, l, ng) to (w_new, l_new, ng)."""
        ts = self.of(model)
        width = ts.width_curve(w_new / ng) - ts.width_curve(w / ng)
        width[0] += np.log(w_new / w)
        return width + ts.length_curve(l_new) - ts.length_curve(l)


def _vector(entry: dict, where: str) -> np.ndarray:
    try:
        values = [float(entry[k]) for k in FIELDS]
    except (KeyError, TypeError, ValueError) as exc:
        raise VariationError(f"{where}: set {entry.get('label', '?')}: {exc}") from None
    if not all(np.isfinite(values)) or values[0] <= 0:
        raise VariationError(f"{where}: set {entry.get('label', '?')}: values {values} are not usable")
    values[0] = float(np.log(values[0]))
    return np.array(values)


def _at(entries: list[dict], w: float | None, l: float) -> list[dict]:
    """The single-finger sets at length l (and width w, when given)."""
    return [e for e in entries if int(e["ng"]) == 1 and abs(float(e["l"]) - l) < SAME
            and (w is None or abs(float(e["w"]) - w) < SAME)]


def _type_scaling(model: str, entries: list[dict], where: str) -> TypeScaling:
    """A type's width sets (single-finger, at L0) and its length sets (the one width that holds a set
    at every factor of LENGTH_FACTORS)."""
    single = sorted(_at(entries, None, DRAWN_LENGTH), key=lambda e: float(e["w"]))
    if not single:
        raise VariationError(f"{where}: no single-finger {model} set at L {DRAWN_LENGTH * 1e6:g} um")
    widths = np.array([float(e["w"]) for e in single])
    width_values = np.array([_vector(e, where) - [np.log(float(e["w"])), 0, 0, 0, 0] for e in single])
    factors = [f * DRAWN_LENGTH for f in LENGTH_FACTORS]
    bases = [float(e["w"]) for e in single if all(_at(entries, float(e["w"]), l) for l in factors)]
    if len(bases) != 1:
        raise VariationError(f"{where}: {len(bases)} {model} widths hold sets at every length "
                             f"{', '.join(f'{f:g}' for f in LENGTH_FACTORS)} x {DRAWN_LENGTH * 1e6:g} um; "
                             "the model needs one")
    sets = [_at(entries, bases[0], l)[0] for l in factors]
    return TypeScaling(model, widths, width_values, np.array([float(e["l"]) for e in sets]),
                       np.array([_vector(e, where) for e in sets]), bases[0])


def size_scaling(params_data: dict, where: str = "parameter file") -> SizeScaling:
    """The measured curves of every device type in a parameter file's content (extract.params_file)."""
    devices = params_data.get("devices") if isinstance(params_data, dict) else None
    if not isinstance(devices, list) or not devices:
        raise VariationError(f"{where}: no device sets")
    by_model: dict[str, list[dict]] = {}
    for e in devices:
        if not isinstance(e, dict) or not {"model", "w", "l", "ng"} <= set(e):
            raise VariationError(f"{where}: a device set lacks its model, w, l or ng: {e!r:.120}")
        by_model.setdefault(str(e["model"]), []).append(e)
    return SizeScaling({m: _type_scaling(m, es, where) for m, es in sorted(by_model.items())},
                       str(params_data.get("corner", "?")))


# --- a sample's sets --------------------------------------------------------------------------------

def netlist_size(t: Transistor) -> tuple[float, float, int]:
    """W, L (m) and fingers of a transistor in the kit netlist."""
    try:
        return spice_length(t.params["w"]), spice_length(t.params["l"]), int(t.params.get("ng", "1"))
    except (KeyError, ValueError) as exc:
        raise VariationError(f"transistor {t.name}: no readable w, l or ng ({exc})") from None


def sample_set(nominal: Params, t: Transistor, delta_vth: float, w: float, l: float,
               scaling: SizeScaling) -> Params:
    """The set of one transistor drawn at delta-Vth (V), W and L (m): the module's docstring."""
    w0, l0, ng = netlist_size(t)
    d = scaling.shift(t.model, w0, l0, ng, w, l)
    return Params(i0=float(nominal.i0 * np.exp(d[0])), m=float(nominal.m + d[1]),
                  vth0=float(nominal.vth0 + d[2] + delta_vth), eta=float(nominal.eta + d[3]),
                  gamma=float(nominal.gamma + d[4]), vt=nominal.vt)


def checked_draws(sub: Subckt, draws: Mapping[str, np.ndarray]) -> tuple[dict[str, np.ndarray], int]:
    """The draws of every transistor of the cell, each (S, 3) of DRAW_COLUMNS, and S; a transistor
    without a draw, a draw of no transistor, unequal sample counts, a value that is not finite, or a
    W or L not above zero is refused, naming it."""
    names = [t.name for t in sub.transistors]
    missing, extra = sorted(set(names) - set(draws)), sorted(set(draws) - set(names))
    if missing or extra:
        raise VariationError(f"{sub.name}: draws missing for {missing}, draws for no transistor {extra}")
    out, counts = {}, set()
    for name in names:
        a = np.asarray(draws[name], dtype=float)
        if a.ndim != 2 or a.shape[1] != len(DRAW_COLUMNS) or not len(a):
            raise VariationError(f"{sub.name}/{name}: a draw must be (samples, 3: {', '.join(DRAW_COLUMNS)}), "
                                 f"not {a.shape}")
        if not np.all(np.isfinite(a)) or np.any(a[:, 1:] <= 0):
            raise VariationError(f"{sub.name}/{name}: a draw is not finite, or its W or L is not above zero")
        out[name] = a
        counts.add(len(a))
    if len(counts) != 1:
        raise VariationError(f"{sub.name}: the transistors' draws hold different sample counts {sorted(counts)}")
    return out, counts.pop()


def nominal_draws(sub: Subckt, samples: int = 1) -> dict[str, np.ndarray]:
    """The draws of the netlist's own sizes and delta-Vth 0, samples times: the nominal cell."""
    out = {}
    for t in sub.transistors:
        w, l, _ = netlist_size(t)
        out[t.name] = np.tile([0.0, w, l], (samples, 1))
    return out


def sample_sets(sub: Subckt, sets: stack.DeviceSets, draws: Mapping[str, np.ndarray],
                scaling: SizeScaling) -> np.ndarray:
    """(S, T, 5): every sample's set (FIELDS) of every transistor, in the subcircuit's order, the
    array NodeModel.sample_tables takes."""
    draws, samples = checked_draws(sub, draws)
    out = np.empty((samples, len(sub.transistors), len(FIELDS)))
    for k, t in enumerate(sub.transistors):
        nominal = sets.of(t)
        for s, (dv, w, l) in enumerate(draws[t.name]):
            p = sample_set(nominal, t, dv, w, l, scaling)
            out[s, k] = [getattr(p, f) for f in FIELDS]
    return out


def sample_tables(nodes, requests: list, vdd: float, points, draws: Mapping[str, np.ndarray],
                  scaling: SizeScaling, th) -> list[dict[str, np.ndarray]]:
    """The node model's {'delay', 'transition'} (S, K) of each (arc, input edge) of one cell, at the
    points (K pairs of input transition and load), on every sample of draws: one batch."""
    cells = {arc.cell for arc, _ in requests}
    if len(cells) != 1:
        raise VariationError(f"one cell's requests at a time, not {sorted(cells)}")
    arc = requests[0][0]
    sub, _ = nodes.cell(arc.cell, arc.output)
    return nodes.sample_tables(requests, vdd, points, sample_sets(sub, nodes.sets, draws, scaling), th)


# --- the specification's pure form ------------------------------------------------------------------

def pure_set(nominal: Params, t: Transistor, delta_vth: float, w: float, l: float) -> Params:
    """The pure form's set: I0 times (W'/L') / (W/L), Vth0 plus delta-Vth, m, eta, gamma nominal."""
    w0, l0, _ = netlist_size(t)
    return replace(nominal, i0=nominal.i0 * (w / l) / (w0 / l0), vth0=nominal.vth0 + delta_vth)


def pure_form_ratios(sub: Subckt, path: stack.DrivePath, sets: stack.DeviceSets, draws: Mapping[str, np.ndarray],
                     vdd: float) -> np.ndarray:
    """(S,) I_nominal / I_sample of the path's drive current (models.stack.drive_current), each
    device with its sample's pure set: the factor the pure form puts on the nominal delay."""
    draws, samples = checked_draws(sub, draws)
    nominal = stack.drive_current(path, sets, vdd)
    on_path = {t.name for p in path.positions for t in p.on}
    devices = [t for t in sub.transistors if t.name in on_path]
    out = np.empty(samples)
    for s in range(samples):
        own = stack.TransistorSets({t.name: pure_set(sets.of(t), t, *draws[t.name][s]) for t in devices},
                                   sets.corner)
        out[s] = nominal / stack.drive_current(path, own, vdd)
    return out


def pure_form_delays(sub: Subckt, path: stack.DrivePath, sets: stack.DeviceSets, draws: Mapping[str, np.ndarray],
                     vdd: float, nominal_delay) -> np.ndarray:
    """delay_nominal x I_nominal / I_sample: (S,) for one nominal delay, (S, K) for K of them (the
    points of an arc)."""
    ratios = pure_form_ratios(sub, path, sets, draws, vdd)
    nominal_delay = np.asarray(nominal_delay, dtype=float)
    return ratios * nominal_delay if nominal_delay.ndim == 0 else np.outer(ratios, nominal_delay)
