"""The CV/I model of a cell's driving network, from the kit netlist and the extracted parameters.

The reference paper on sub-threshold delay variability of NMOS and PMOS stacks:
- section 2.1, Eq. (11): the node of a two-high NMOS stack, Vx = Vt ln(exp(eta VDD / (m Vt)) + 1);
  Eq. (12): the worst-case stack current, the lower device at Vgs = VDD and Vds = Vx;
- section 2.2, Eq. (16): the node of a two-high PMOS stack, Vx1 = (1 + eta + gamma) VDD /
  (1 + gamma + 2 eta) from ground; its counterpart of Eq. (12) is the upper device (source at
  VDD) at |Vgs| = VDD and |Vds| = VDD - Vx1;
- Eq. (5): tau = C VDD / I.

An arc's class is the network that drives its output edge (NMOS for a falling output, PMOS for
a rising one) on the path through the switching input's transistor: its depth (one device or
two in series) and whether a device of the same type stands in parallel with it. Each class's
current uses the parameter set of the cell's own device sizes.

The DC transfer of an arc (dc_input: the input voltage at which the output is a given voltage,
the side inputs at their non-controlling levels; the switching point Vm at VDD / 2) evaluates
every transistor of the cell with the extracted current model, the internal nodes solved by
Kirchhoff's current law.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from pisublib.extract.devices import Device, spice_length
from pisublib.extract.model import Params
from pisublib.kit.netlist import Subckt, Transistor

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
RAILS = ("VDD", "VSS")


class ModelError(ValueError):
    """A cell, arc or device set that the CV/I model cannot describe."""


def device_of(t: Transistor) -> Device:
    return Device(t.model, spice_length(t.params["w"]), spice_length(t.params["l"]), int(t.params.get("ng", "1")))


def nmos_stack_node(p: Params, vdd: float) -> float:
    """Eq. (11), V from ground."""
    return float(p.vt * np.logaddexp(p.eta * vdd / (p.m * p.vt), 0.0))


def pmos_stack_node(p: Params, vdd: float) -> float:
    """Eq. (16), V from ground."""
    return (1.0 + p.eta + p.gamma) * vdd / (1.0 + p.gamma + 2.0 * p.eta)


@dataclass(frozen=True)
class ArcClass:
    """The network that drives one output edge of an arc."""
    polarity: str            # NMOS | PMOS
    depth: int               # devices in series on the path
    parallel: bool           # a device of the same type in parallel with the switching one

    @property
    def name(self) -> str:
        kind = "NMOS" if self.polarity == NMOS else "PMOS"
        if self.depth == 2:
            return f"two series {kind}"
        return f"one of two parallel {kind}" if self.parallel else f"single {kind}"


@dataclass(frozen=True)
class DrivePath:
    """The class of an arc's output edge and the devices of its path, output side first."""
    arc_class: ArcClass
    devices: tuple[Transistor, ...]


def _on(t: Transistor, levels: dict[str, bool]) -> bool:
    if t.gate not in levels:
        raise ModelError(f"transistor {t.name}: gate {t.gate} is not an input of the cell (a two-stage "
                         "cell's inner stage is not modelled)")
    return levels[t.gate] if t.model == NMOS else not levels[t.gate]


def drive_path(sub: Subckt, output: str, pin: str, final_level: bool, side: dict[str, bool],
               out_edge: str) -> DrivePath:
    """The conducting path from the output to the rail through the pin's transistor, in the final
    state of an output edge (falling: to VSS through NMOS; rising: to VDD through PMOS)."""
    polarity, rail = (NMOS, "VSS") if out_edge == "fall" else (PMOS, "VDD")
    levels = {**side, pin: final_level}
    network = [t for t in sub.transistors if t.model == polarity]
    paths = _paths(network, output, rail, levels)
    mine = [p for p in paths if any(t.gate == pin for t in p)]
    if len(mine) != 1:
        raise ModelError(f"{sub.name}: {len(mine)} conducting {polarity} paths from {output} to {rail} "
                         f"through pin {pin}; the model needs exactly one")
    path = mine[0]
    if len(path) > 2:
        raise ModelError(f"{sub.name}: a stack of {len(path)} devices; the model covers one or two")
    switching = next(t for t in path if t.gate == pin)
    ends = {switching.drain, switching.source}
    parallel = any({t.drain, t.source} == ends for t in network if t is not switching)
    return DrivePath(ArcClass(polarity, len(path), parallel), tuple(path))


def _paths(network: list[Transistor], start: str, rail: str, levels: dict[str, bool]) -> list[list[Transistor]]:
    """Every simple path of conducting devices from start to the rail."""
    found = []

    def walk(node: str, used: list[Transistor]):
        if node == rail:
            found.append(list(used))
            return
        for t in network:
            if t in used or not _on(t, levels) or node not in (t.drain, t.source):
                continue
            walk(t.source if t.drain == node else t.drain, used + [t])

    walk(start, [])
    return found


@dataclass(frozen=True)
class DeviceSets:
    """The parameter sets of one parameter file, by device key."""
    params: dict[str, Params]
    corner: str
    _keys: dict = field(default_factory=dict, compare=False, repr=False)

    def of(self, t: Transistor) -> Params:
        size = (t.model, t.params.get("w"), t.params.get("l"), t.params.get("ng"))
        if size not in self._keys:
            self._keys[size] = device_of(t).key
        key = self._keys[size]
        if key not in self.params:
            raise ModelError(f"transistor {t.name} ({device_of(t).label}) has no parameter set at "
                             f"{self.corner} (left out of the parameter file or never extracted)")
        return self.params[key]


def drive_current(path: DrivePath, sets: DeviceSets, vdd: float) -> float:
    """The worst-case current of the path's class at the supply (Eqs. (2), (12) and (16))."""
    cls = path.arc_class
    if cls.depth == 1:
        return float(sets.of(path.devices[0]).current(vdd, vdd, 0.0))
    if cls.polarity == NMOS:
        lower = sets.of(path.devices[-1])
        return float(lower.current(vdd, nmos_stack_node(lower, vdd), 0.0))
    upper = sets.of(path.devices[-1])
    return float(upper.current(vdd, vdd - pmos_stack_node(upper, vdd), 0.0))


def tau(path: DrivePath, sets: DeviceSets, vdd: float, load: float = 1.0) -> float:
    """Eq. (5): C VDD / I, with C = load (1 F by default: only ratios are used)."""
    return load * vdd / drive_current(path, sets, vdd)


def device_current(p: Params, vgs: float, vds: float, vsb: float) -> float:
    """Params.current (Eqs. (2) and (7)) for one bias, in scalar arithmetic (the DC solves call it
    many thousand times)."""
    return (p.i0 * math.exp((vgs - p.vth0 - p.gamma * vsb + p.eta * vds) / (p.m * p.vt))
            * -math.expm1(-vds / p.vt))


def channel_current(t: Transistor, p: Params, v: dict[str, float], vdd: float) -> float:
    """Current from drain to source (A, signed; it flows from the higher terminal to the lower)."""
    vd, vg, vs, vb = v[t.drain], v[t.gate], v[t.source], v[t.bulk]
    hi, lo, sign = (vd, vs, 1.0) if vd >= vs else (vs, vd, -1.0)
    if hi == lo:
        return 0.0
    if t.model == NMOS:       # the lower terminal is the source
        return sign * device_current(p, vg - lo, hi - lo, lo - vb)
    return sign * device_current(p, hi - vg, hi - lo, vb - hi)     # PMOS: the upper one


def _current_into(node: str, sub: Subckt, sets: DeviceSets, v: dict[str, float], vdd: float) -> float:
    into = 0.0
    for t in sub.transistors:
        if t.drain == t.source or node not in (t.drain, t.source):
            continue
        i = channel_current(t, sets.of(t), v, vdd)
        into += i if t.source == node else -i
    return into


# Gauss-Seidel sweeps over the internal nodes, each node solved by brentq in turn: a fixed count.
NODE_SWEEPS = 60
NODE_TOLERANCE = 1e-12           # V, between two sweeps


def solve_nodes(sub: Subckt, sets: DeviceSets, fixed: dict[str, float], vdd: float) -> dict[str, float]:
    """Every internal node's voltage such that no net current flows into it (Kirchhoff's current
    law); the current into a node falls as its voltage rises, so each has one root in [0, VDD]."""
    v = dict(fixed)
    nodes = sorted({n for t in sub.transistors for n in (t.drain, t.source)} - set(fixed))
    v.update({n: vdd / 2 for n in nodes})
    for _ in range(NODE_SWEEPS if nodes else 0):
        moved = 0.0
        for n in nodes:
            def f(x, n=n):
                return _current_into(n, sub, sets, {**v, n: x}, vdd)
            new = float(brentq(f, 0.0, vdd, xtol=1e-14, maxiter=400))
            moved, v[n] = max(moved, abs(new - v[n])), new
        if moved < NODE_TOLERANCE:
            return v
    if nodes:
        raise ModelError(f"{sub.name}: internal nodes {nodes} not settled after {NODE_SWEEPS} sweeps")
    return v


def output_current(sub: Subckt, output: str, sets: DeviceSets, inputs: dict[str, float],
                   vout: float, vdd: float) -> float:
    """Net current into the output node from the cell's transistors with the inputs and the output
    held, the internal nodes at the solution of Kirchhoff's current law."""
    v = solve_nodes(sub, sets, {"VDD": vdd, "VSS": 0.0, output: vout, **inputs}, vdd)
    return _current_into(output, sub, sets, v, vdd)


def dc_input(sub: Subckt, output: str, pin: str, side: dict[str, bool], sets: DeviceSets, vdd: float,
             vout: float) -> float:
    """Input voltage at which the DC output is vout, side inputs at their levels."""
    levels = {name: (vdd if high else 0.0) for name, high in side.items()}

    def net(vin: float) -> float:
        return output_current(sub, output, sets, {**levels, pin: vin}, vout, vdd)

    lo, hi = 1e-6 * vdd, vdd * (1 - 1e-6)
    if net(lo) * net(hi) >= 0:
        raise ModelError(f"{sub.name}/{pin}: the output does not reach {vout:.4g} V as the input sweeps 0..VDD")
    return float(brentq(net, lo, hi, xtol=1e-9 * vdd, maxiter=200))


def switching_point(sub: Subckt, output: str, pin: str, side: dict[str, bool], sets: DeviceSets,
                    vdd: float) -> float:
    """Input voltage at which the DC output is VDD / 2."""
    return dc_input(sub, output, pin, side, sets, vdd, vdd / 2)
