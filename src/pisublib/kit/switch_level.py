"""A switch-level reading of a cell's transistor netlist.

With every input held at a logic level, a transistor is on when its gate is at
its conducting level (an NMOS at 1, a PMOS at 0). A node is at 1 when on
devices connect it to VDD and not to VSS, at 0 for the reverse; both is a
contention (an error), neither leaves the node floating. Stage nodes (the
output and every internal node that drives a gate) are resolved in turn, so a
multi-stage cell's internal levels follow from its inputs.

The drive network of an input vector is the set of on devices that lie on a
simple path of on devices from a rail to a stage node: the devices that carry
the current that sets a stage node. A device that only links a stage node to
a floating branch (sg13g2_mux2_1's XN3 with A1 at 1 while S holds XN4 off) is
not in it.
"""
from __future__ import annotations

from pisublib.kit.netlist import SUPPLY_PORTS, Subckt, Transistor

RAIL_LEVELS = {"VDD": True, "VSS": False}


class SwitchLevelError(ValueError):
    """A cell whose levels contend, or whose stage node stays floating, for an input vector."""


def polarity(t: Transistor) -> str:
    model = t.model.lower()
    if "nmos" in model:
        return "nmos"
    if "pmos" in model:
        return "pmos"
    raise SwitchLevelError(f"transistor {t.name}: model {t.model} is neither an NMOS nor a PMOS")


def is_on(t: Transistor, levels: dict[str, bool]) -> bool | None:
    """On, off, or None while its gate's level is not known."""
    gate = levels.get(t.gate)
    if gate is None:
        return None
    return gate if polarity(t) == "nmos" else not gate


def _reachable(start: str, devices: list[Transistor]) -> set[str]:
    seen, todo = {start}, [start]
    while todo:
        node = todo.pop()
        for t in devices:
            for a, b in ((t.drain, t.source), (t.source, t.drain)):
                if a == node and b not in seen:
                    seen.add(b)
                    todo.append(b)
    return seen


def stage_nodes(sub: Subckt, output: str | None) -> set[str]:
    """The output (when given) and every internal node that drives a gate."""
    outputs = {output} if output else set()
    inputs = set(sub.signal_ports) - outputs
    return (outputs | {t.gate for t in sub.transistors}) - inputs - set(SUPPLY_PORTS)


def node_levels(sub: Subckt, output: str | None, inputs: dict[str, bool]) -> dict[str, bool]:
    """The level of every node the rails reach through on devices, for the input vector; a stage
    node (output None: a gate node) left floating, as in a loop of stages, raises."""
    levels = {**RAIL_LEVELS, **inputs}
    for _ in range(len(sub.transistors) + 1):
        on = [t for t in sub.transistors if is_on(t, levels)]
        high, low = _reachable("VDD", on), _reachable("VSS", on)
        contended = sorted((high & low) - set(inputs))
        if contended:
            raise SwitchLevelError(f"{sub.name}: nodes {contended} reach both rails at inputs {inputs}")
        new = {**levels, **{n: True for n in high}, **{n: False for n in low}}
        if new == levels:
            break
        levels = new
    floating = sorted(n for n in stage_nodes(sub, output) if n not in levels)
    if floating:
        raise SwitchLevelError(f"{sub.name}: stage nodes {floating} float at inputs {inputs} (no rail reaches "
                               "them: a loop of stages, or a gate no stage drives)")
    return levels


def _paths_to_rail(node: str, on: list[Transistor], used: tuple[Transistor, ...], seen: set[str],
                   found: set[str]) -> None:
    if node in RAIL_LEVELS:
        found.update(t.name for t in used)
        return
    for t in on:
        if t in used or node not in (t.drain, t.source):
            continue
        nxt = t.source if t.drain == node else t.drain
        if nxt not in seen:
            _paths_to_rail(nxt, on, used + (t,), seen | {nxt}, found)


def drive_network(sub: Subckt, output: str, inputs: dict[str, bool]) -> frozenset[str]:
    """Names of the on devices on a simple path of on devices from a rail to a stage node."""
    levels = node_levels(sub, output, inputs)
    on = [t for t in sub.transistors if is_on(t, levels)]
    found: set[str] = set()
    for node in sorted(stage_nodes(sub, output)):
        _paths_to_rail(node, on, (), {node}, found)
    return frozenset(found)
