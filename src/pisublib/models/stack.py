"""The CV/I model of a cell's driving network, from the kit netlist and the extracted parameters.

The reference paper on sub-threshold delay variability of NMOS and PMOS stacks:
- section 2.1, Eq. (11): the node of a two-high NMOS stack, Vx = Vt ln(exp(eta VDD / (m Vt)) + 1);
  Eq. (12): the worst-case stack current, the lower device at Vgs = VDD and Vds = Vx;
- section 2.2, Eq. (16): the node of a two-high PMOS stack, Vx1 = (1 + eta + gamma) VDD /
  (1 + gamma + 2 eta) from ground; its counterpart of Eq. (12) is the upper device (source at
  VDD) at |Vgs| = VDD and |Vds| = VDD - Vx1;
- Eq. (10): the two series positions carry one current, Eqs. (8) and (9) (Eqs. (6) and (7) at the
  stack's biases) equated; Eq. (5): tau = C VDD / I.

An arc state is a pin with the full state of the side inputs (the cell's other inputs). Its
class, for each output edge, is the network that drives that edge (NMOS for a falling output,
PMOS for a rising one) in the output's own stage: the conducting paths from the output to the
rail, in the edge's final state, through a device whose gate changes on the edge (the pin or, in
a two-stage cell, an internal node that the pin moves). The internal nodes' logic levels come from
the netlist at switch level (logic_levels). Each place on the path is a position: every device of
the path's type between the same two nodes, on or off in the final state. A class is its depth
(one position or two in series), whether the switching device has a parallel partner (off, or the
output would not move), at depth two whether the other position holds a parallel partner and
whether that partner conducts, and how many stages of the cell the edge passes before the output
stage (none for a single-stage cell; the name then says "after one stage", "after two stages").
Each device's current uses the parameter set of its own size; the closed forms (11) and (16)
hold for one conducting device a position (the paper's assumption 1), and a position of two
conducting devices takes the node from Eq. (10) as it stands (drive_current).

The DC transfer of an arc state (dc_input: the input voltage at which the output is a given
voltage, the side inputs at their levels; the switching point Vm at VDD / 2) evaluates every
transistor of the cell with the extracted current model, the internal nodes solved by Kirchhoff's
current law stage by stage: a stage's nodes (channel-connected, the held nodes removed) are solved
after the stages that drive its gates (a two-stage cell's inner output is a node of its own stage
and a held gate of the next), by sweeps of Gauss-Seidel and a Newton step, a fixed count at most.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

from pisublib.extract.devices import Device, spice_length
from pisublib.extract.model import Params
from pisublib.kit import switch_level
from pisublib.kit.netlist import Subckt, Transistor

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
RAILS = ("VDD", "VSS")
RAIL_LEVELS = {"VDD": True, "VSS": False}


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


# --- switch-level logic -----------------------------------------------------------------------------

def _on(t: Transistor, levels: dict[str, bool]) -> bool:
    if t.gate not in levels:
        raise ModelError(f"transistor {t.name}: gate {t.gate} has no logic level (neither an input of the "
                         "cell nor a node that a stage of the cell drives)")
    return levels[t.gate] if t.model == NMOS else not levels[t.gate]


def _paths(network: list[Transistor], start: str, rail: str, levels: dict[str, bool]) -> list[list[Transistor]]:
    """Every simple path of conducting devices from start to the rail (never through a rail)."""
    found = []

    def walk(node: str, used: list[Transistor]):
        if node == rail:
            found.append(list(used))
            return
        if node in RAILS and used:
            return
        for t in network:
            if t in used or node not in (t.drain, t.source) or not _on(t, levels):
                continue
            walk(t.source if t.drain == node else t.drain, used + [t])

    walk(start, [])
    return found


def _stage_of(sub: Subckt, node: str) -> list[Transistor]:
    """The devices channel-connected to node (across every node but the rails)."""
    seen, todo, devices = {node}, [node], []
    while todo:
        n = todo.pop()
        for t in sub.transistors:
            if n in (t.drain, t.source) and t not in devices:
                devices.append(t)
                for m in (t.drain, t.source):
                    if m not in seen and m not in RAILS:
                        seen.add(m)
                        todo.append(m)
    return devices


def driven_level(sub: Subckt, node: str, levels: dict[str, bool]) -> bool:
    """The level a stage drives on node: high through conducting PMOS to VDD, low through
    conducting NMOS to VSS; a node driven both ways or neither is refused."""
    up = bool(_paths([t for t in sub.transistors if t.model == PMOS], node, "VDD", levels))
    down = bool(_paths([t for t in sub.transistors if t.model == NMOS], node, "VSS", levels))
    if up == down:
        state = ", ".join(f"{k}={int(v)}" for k, v in sorted(levels.items()) if k not in RAILS)
        raise ModelError(f"{sub.name}: node {node} is {'driven both high and low' if up else 'driven by neither rail'} "
                         f"at {state}")
    return up


def logic_levels(sub: Subckt, inputs: dict[str, bool]) -> dict[str, bool]:
    """The inputs' levels and those of every internal node that is a gate (kit.switch_level); a
    gate no stage drives, or a loop of stages, is refused."""
    try:
        levels = switch_level.node_levels(sub, None, inputs)
    except switch_level.SwitchLevelError as exc:
        raise ModelError(str(exc)) from None
    gates = {t.gate for t in sub.transistors}
    return {n: v for n, v in levels.items() if n in gates or n in inputs or n in RAIL_LEVELS}


# --- the driving network of an output edge ----------------------------------------------------------

@dataclass(frozen=True)
class ArcClass:
    """The network that drives one output edge of an arc state."""
    polarity: str            # NMOS | PMOS
    depth: int               # positions in series on the path
    parallel: bool           # the switching device has a parallel partner (off in the final state)
    other_partner: str = ""  # depth 2: "" no parallel partner at the other position, else "on" or "off"
    after: int = 0           # stages of the cell the edge passes before the output stage

    @property
    def name(self) -> str:
        kind = "NMOS" if self.polarity == NMOS else "PMOS"
        if self.depth == 1:
            text = f"one of two parallel {kind}" if self.parallel else f"single {kind}"
        else:
            text = f"two series {kind}"
            if self.parallel:
                text += ", the switching one with a parallel partner"
            if self.other_partner:
                text += f", the other with a parallel partner {self.other_partner}"
        if self.after:
            text += f" after {STAGE_WORDS.get(self.after, self.after)} stage{'s' if self.after > 1 else ''}"
        return text


STAGE_WORDS = {1: "one", 2: "two", 3: "three"}


@dataclass(frozen=True)
class Position:
    """Every device of the path's type between two nodes: ends (output side, rail side), those
    conducting in the edge's final state and those not; switching: one that conducts has a gate
    that changes on the edge."""
    ends: tuple[str, str]
    on: tuple[Transistor, ...]
    off: tuple[Transistor, ...]
    switching: bool


@dataclass(frozen=True)
class DrivePath:
    """The class of an arc state's output edge, one device a position (output side first: the
    switching device at its position, a conducting one at the other) and the positions."""
    arc_class: ArcClass
    devices: tuple[Transistor, ...]
    positions: tuple[Position, ...]


def _chain(paths: list[list[Transistor]], start: str, where: str) -> tuple[str, ...]:
    """The node sequence that every path follows from start; paths along different node
    sequences are refused."""
    chains = set()
    for p in paths:
        nodes, node = [start], start
        for t in p:
            node = t.source if t.drain == node else t.drain
            nodes.append(node)
        chains.add(tuple(nodes))
    if len(chains) != 1:
        raise ModelError(f"{where}: the conducting paths run along {len(chains)} node sequences "
                         f"{sorted(chains)}; the model needs one chain of positions")
    return chains.pop()


def _positions(network: list[Transistor], chain: tuple[str, ...], final: dict[str, bool],
               changed: set[str]) -> tuple[Position, ...]:
    out = []
    for a, b in zip(chain, chain[1:]):
        here = [t for t in network if {t.drain, t.source} == {a, b}]
        on = tuple(t for t in here if _on(t, final))
        off = tuple(t for t in here if not _on(t, final))
        out.append(Position((a, b), on, off, any(t.gate in changed for t in on)))
    return tuple(out)


def stages_before(sub: Subckt, gate: str, changed: set[str], inputs: set[str]) -> int:
    """How many stages an edge passes to reach gate: 0 at an input; else one more than the
    greatest count over the changed gates of the stage that drives gate."""
    if gate in inputs:
        return 0
    if gate not in changed:
        raise ModelError(f"{sub.name}: gate {gate} does not change on the edge")
    moved = {t.gate for t in _stage_of(sub, gate)} & changed
    if not moved or gate in moved:
        raise ModelError(f"{sub.name}: the stage driving {gate} has no changed gate of its own")
    return 1 + max(stages_before(sub, g, changed, inputs) for g in sorted(moved))


def _arc_class(polarity: str, positions: tuple[Position, ...], where: str) -> ArcClass:
    if len(positions) > 2:
        raise ModelError(f"{where}: a stack of {len(positions)} positions; the model covers one or two")
    wide = [p.ends for p in positions if len(p.on) + len(p.off) > 2]
    if wide:
        raise ModelError(f"{where}: more than two parallel devices between {wide}; the model covers two")
    switching = [p for p in positions if p.switching]
    if len(switching) != 1:
        raise ModelError(f"{where}: {len(switching)} positions hold a switching device; the model needs one")
    own = switching[0]
    if len(own.on) != 1:
        raise ModelError(f"{where}: the switching device between {own.ends} has a parallel partner that "
                         "conducts in the final state")
    other = [p for p in positions if p is not own]
    partner = ""
    if other and len(other[0].on) + len(other[0].off) == 2:
        partner = "on" if len(other[0].on) == 2 else "off"
    return ArcClass(polarity, len(positions), bool(own.off), partner)


def drive_path(sub: Subckt, output: str, pin: str, final_level: bool, side: dict[str, bool],
               out_edge: str) -> DrivePath:
    """The conducting network from the output to the rail through a switching device, in the
    final state of an output edge (falling: to VSS through NMOS; rising: to VDD through PMOS),
    the side inputs at their levels and the pin ending at final_level."""
    polarity, rail = (NMOS, "VSS") if out_edge == "fall" else (PMOS, "VDD")
    where = f"{sub.name}/{pin} ({', '.join(f'{k}={int(v)}' for k, v in sorted(side.items()))}) {out_edge}"
    start = logic_levels(sub, {**side, pin: not final_level})
    final = logic_levels(sub, {**side, pin: final_level})
    if driven_level(sub, output, final) != (out_edge == "rise") or driven_level(sub, output, start) == (out_edge == "rise"):
        raise ModelError(f"{where}: the output does not make a {out_edge} edge in this state")
    changed = {n for n in final if final[n] != start[n]}
    network = [t for t in sub.transistors if t.model == polarity]
    mine = [p for p in _paths(network, output, rail, final) if any(t.gate in changed for t in p)]
    if not mine:
        raise ModelError(f"{where}: no conducting {polarity} path from {output} to {rail} through a switching device")
    positions = _positions(network, _chain(mine, output, where), final, changed)
    cls = _arc_class(polarity, positions, where)
    devices = tuple(next((t for t in p.on if t.gate in changed), p.on[0]) for p in positions)
    switching = next(t for t, p in zip(devices, positions) if p.switching)
    after = stages_before(sub, switching.gate, changed, {*side, pin})
    return DrivePath(replace(cls, after=after), devices, positions)


# --- the parameter sets and the drive current -------------------------------------------------------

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


@dataclass(frozen=True)
class TransistorSets:
    """One parameter set a transistor, by its name in the cell's subcircuit: a sample of the
    variability study, each device with its own drawn set (models.variation)."""
    params: dict[str, Params]
    corner: str

    def of(self, t: Transistor) -> Params:
        if t.name not in self.params:
            raise ModelError(f"transistor {t.name} has no parameter set in this sample (it holds "
                             f"{', '.join(sorted(self.params))})")
        return self.params[t.name]


def _series_drop(rail: list[Params], outer: list[Params], vdd: float) -> float:
    """Eq. (10) solved as it stands: the rail-side position's |Vds| d at which it carries the
    output-side position's current, each position's conducting devices summed, Eqs. (6) and (7)
    with the output at its starting rail (rail side: |Vgs| = VDD, |Vds| = d; output side:
    |Vgs| = |Vds| = VDD - d, |Vsb| = d). Magnitudes, so NMOS and PMOS read alike."""
    def excess(d: float) -> float:
        return (sum(device_current(p, vdd - d, vdd - d, d) for p in outer)
                - sum(device_current(p, vdd, d, 0.0) for p in rail))

    return float(brentq(excess, 1e-9 * vdd, vdd * (1 - 1e-9), xtol=1e-15, maxiter=200))


def drive_current(path: DrivePath, sets: DeviceSets, vdd: float) -> float:
    """The worst-case current of the path's class at the supply: one position, Eq. (2) at
    |Vgs| = |Vds| = VDD; two positions of one conducting device each, Eq. (12) (NMOS) and its
    counterpart with Eq. (16) (PMOS); two positions of which one holds two conducting devices,
    Eq. (10) as it stands (the closed forms assume one device a position, the paper's
    assumption 1), the rail-side position's current."""
    positions = path.positions
    if len(positions) == 1:
        return float(sum(device_current(sets.of(t), vdd, vdd, 0.0) for t in positions[0].on))
    outer, rail = positions
    if len(outer.on) == 1 and len(rail.on) == 1:
        p = sets.of(rail.on[0])
        drop = nmos_stack_node(p, vdd) if path.arc_class.polarity == NMOS else vdd - pmos_stack_node(p, vdd)
        return float(device_current(p, vdd, drop, 0.0))
    rail_sets = [sets.of(t) for t in rail.on]
    drop = _series_drop(rail_sets, [sets.of(t) for t in outer.on], vdd)
    return float(sum(device_current(p, vdd, drop, 0.0) for p in rail_sets))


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


# --- the DC transfer: Kirchhoff's current law, stage by stage ---------------------------------------

# Gauss-Seidel sweeps over a stage's nodes (each node solved by brentq in turn): a fixed count.
NODE_SWEEPS = 60
NODE_TOLERANCE = 1e-12           # V, between two sweeps
NEWTON_DV = 1e-7                 # V, the difference step of the Newton Jacobian
NEWTON_LIMIT = 0.1               # of VDD, the largest move of a node in one Newton step


@dataclass(frozen=True)
class _Touch:
    """The devices whose channel ends at each node, with their parameter sets."""
    by_node: dict

    @classmethod
    def of(cls, sub: Subckt, sets: DeviceSets) -> "_Touch":
        by_node: dict[str, list] = {}
        for t in sub.transistors:
            if t.drain == t.source:
                continue
            for n in (t.drain, t.source):
                by_node.setdefault(n, []).append((t, sets.of(t)))
        return cls(by_node)

    def into(self, node: str, v: dict[str, float], vdd: float) -> float:
        into = 0.0
        for t, p in self.by_node.get(node, ()):
            i = channel_current(t, p, v, vdd)
            into += i if t.source == node else -i
        return into


def stages(sub: Subckt, held: set[str]) -> list[list[str]]:
    """The free nodes in groups joined by channels (the held nodes cut them), each group after
    the groups that hold its gates; a group whose gates loop back to it is refused."""
    free = sorted({n for t in sub.transistors for n in (t.drain, t.source)} - held)
    group = {n: n for n in free}

    def root(n: str) -> str:
        while group[n] != n:
            n = group[n]
        return n

    for t in sub.transistors:
        if t.drain in group and t.source in group:
            group[root(t.drain)] = root(t.source)
    members: dict[str, list[str]] = {}
    for n in free:
        members.setdefault(root(n), []).append(n)
    loose = sorted({t.gate for t in sub.transistors} - held - set(free))
    if loose:
        raise ModelError(f"{sub.name}: gates {loose} are neither held nor driven by a stage")
    return _ordered(sub, list(members.values()), held)


def _ordered(sub: Subckt, groups: list[list[str]], held: set[str]) -> list[list[str]]:
    needs = []
    for g in groups:
        gates = {t.gate for t in sub.transistors if t.drain in g or t.source in g}
        needs.append(gates - held - set(g))
    done: list[list[str]] = []
    known = set()
    for _ in range(len(groups)):
        for g, need in zip(groups, needs):
            if g not in done and need <= known:
                done.append(g)
                known |= set(g)
    if len(done) != len(groups):
        left = [g for g in groups if g not in done]
        raise ModelError(f"{sub.name}: stages {left} drive each other's gates (a loop); the model solves "
                         "loop-free cells")
    return done


def _newton(touch: _Touch, v: dict[str, float], nodes: list[str], vdd: float) -> None:
    """One Newton step on the stage's currents (Jacobian by differences of NEWTON_DV), each node's
    move held to NEWTON_LIMIT of VDD and the node kept in [0, VDD]; a singular Jacobian leaves v."""
    base = np.array([touch.into(n, v, vdd) for n in nodes])
    jac = np.empty((len(nodes), len(nodes)))
    for j, m in enumerate(nodes):
        shifted = {**v, m: v[m] + NEWTON_DV}
        jac[:, j] = [(touch.into(n, shifted, vdd) - base[i]) / NEWTON_DV for i, n in enumerate(nodes)]
    try:
        step = np.linalg.solve(jac, -base)
    except np.linalg.LinAlgError:
        return
    limit = NEWTON_LIMIT * vdd
    for n, dv in zip(nodes, step):
        if math.isfinite(dv):
            v[n] = min(max(v[n] + max(-limit, min(limit, dv)), 0.0), vdd)


def _settle(touch: _Touch, v: dict[str, float], nodes: list[str], vdd: float, sweeps: int, where: str) -> None:
    """One stage's nodes: a single node by one brentq; several by sweeps, each a Gauss-Seidel
    pass (every node solved by brentq in turn, the others held) and then one Newton step over
    them all (the pass alone creeps where a node hangs between off devices); settled when a pass
    moves no node by NODE_TOLERANCE."""
    for sweep in range(sweeps if len(nodes) > 1 else 1):
        moved = 0.0
        for n in nodes:
            def f(x, n=n):
                return touch.into(n, {**v, n: x}, vdd)
            new = float(brentq(f, 0.0, vdd, xtol=1e-14, maxiter=400))
            moved, v[n] = max(moved, abs(new - v[n])), new
        if len(nodes) == 1 or moved < NODE_TOLERANCE:
            return
        _newton(touch, v, nodes, vdd)
    raise ModelError(f"{where}: internal nodes {nodes} not settled after {sweeps} sweeps")


def solve_nodes(sub: Subckt, sets: DeviceSets, fixed: dict[str, float], vdd: float,
                sweeps: int = NODE_SWEEPS, start: dict[str, float] | None = None) -> dict[str, float]:
    """Every internal node's voltage such that no net current flows into it (Kirchhoff's current
    law), stage by stage (stages); the current into a node falls as its voltage rises, so each
    has one root in [0, VDD]. start: first guesses (VDD / 2 where not given)."""
    v = dict(fixed)
    touch = _Touch.of(sub, sets)
    for nodes in stages(sub, set(fixed)):
        v.update({n: (start or {}).get(n, vdd / 2) for n in nodes})
        _settle(touch, v, nodes, vdd, sweeps, sub.name)
    return v


def output_current(sub: Subckt, output: str, sets: DeviceSets, inputs: dict[str, float],
                   vout: float, vdd: float, start: dict[str, float] | None = None) -> float:
    """Net current into the output node from the cell's transistors with the inputs and the output
    held, the internal nodes at the solution of Kirchhoff's current law."""
    v = solve_nodes(sub, sets, {"VDD": vdd, "VSS": 0.0, output: vout, **inputs}, vdd, start=start)
    if start is not None:
        start.update(v)
    return _Touch.of(sub, sets).into(output, v, vdd)


def dc_input(sub: Subckt, output: str, pin: str, side: dict[str, bool], sets: DeviceSets, vdd: float,
             vout: float) -> float:
    """Input voltage at which the DC output is vout, side inputs at their levels."""
    levels = {name: (vdd if high else 0.0) for name, high in side.items()}
    guesses: dict[str, float] = {}

    def net(vin: float) -> float:
        return output_current(sub, output, sets, {**levels, pin: vin}, vout, vdd, start=guesses)

    lo, hi = 1e-6 * vdd, vdd * (1 - 1e-6)
    if net(lo) * net(hi) >= 0:
        raise ModelError(f"{sub.name}/{pin}: the output does not reach {vout:.4g} V as the input sweeps 0..VDD")
    return float(brentq(net, lo, hi, xtol=1e-9 * vdd, maxiter=200))


def switching_point(sub: Subckt, output: str, pin: str, side: dict[str, bool], sets: DeviceSets,
                    vdd: float) -> float:
    """Input voltage at which the DC output is VDD / 2."""
    return dc_input(sub, output, pin, side, sets, vdd, vdd / 2)
