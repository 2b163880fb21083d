"""The device lists of two netlists of one cell compared: the extracted layout's against the kit's.

Parallel devices of one netlist (the fingers of a multi-finger device: same
model, gate, bulk, the same two source/drain nets and the same l) are merged
first, their widths added (w times m; w is a device's total width over its ng
fingers, as the kit's models take it). The merged devices of both netlists are
then compared with every net that is not a port of the cell written as
"(internal)": port connections are compared by name, internal nets only as
being internal (netgen's comparison, run beside this one, matches them). Two
merged devices agree when model, gate, bulk, source/drain pair and l are the
same and w and l agree within REL_TOL. Each difference is one message naming
the cell: a device the layout lacks, a device the kit lacks, a w or an l that
differs. A device without a readable w or l, or a line of either subcircuit
that is not a transistor, capacitor or resistor, is a failure too.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from pisublib.kit.netlist import Subckt, Transistor, spice_value

# Relative bound on w and l: the values Magic and the kit write agree to the last digit they print
# (both lie on the layout's 5 nm grid), so a bound of one part in a million catches any change.
REL_TOL = 1e-6
INTERNAL = "(internal)"


class DeviceListError(ValueError):
    """A device whose size cannot be read."""


@dataclass(frozen=True)
class MergedDevice:
    """Parallel devices of one netlist as one: its connections, l, total w and member names."""
    model: str
    gate: str
    bulk: str
    ends: tuple[str, str]
    l: float
    w: float
    names: tuple[str, ...]

    def signature(self, ports: frozenset[str]) -> tuple[str, str, str, tuple[str, str]]:
        def net(name: str) -> str:
            return name if name in ports else INTERNAL
        return self.model, net(self.gate), net(self.bulk), tuple(sorted(net(n) for n in self.ends))

    def label(self, ports: frozenset[str]) -> str:
        model, gate, bulk, ends = self.signature(ports)
        return (f"{model} gate {gate} between {ends[0]} and {ends[1]} (bulk {bulk}),"
                f" w={self.w * 1e6:.6g} um l={self.l * 1e6:.6g} um ({'+'.join(self.names)})")


def _size(t: Transistor, cell: str, key: str) -> float:
    if key not in t.params:
        raise DeviceListError(f"{cell}: device {t.name} has no {key}")
    try:
        value = spice_value(t.params[key])
    except ValueError as exc:
        raise DeviceListError(f"{cell}: device {t.name}: {key}={t.params[key]!r} is not a number") from exc
    if not value > 0:
        raise DeviceListError(f"{cell}: device {t.name}: {key}={t.params[key]!r} is not positive")
    return value


def merged_devices(sub: Subckt) -> list[MergedDevice]:
    """The subcircuit's transistors with parallel ones merged, in the order first met."""
    groups: dict[tuple, MergedDevice] = {}
    for t in sub.transistors:
        l = _size(t, sub.name, "l")
        w = _size(t, sub.name, "w") * (_size(t, sub.name, "m") if "m" in t.params else 1.0)
        key = (t.model, t.gate, t.bulk, tuple(sorted((t.drain, t.source))), l)
        old = groups.get(key)
        groups[key] = MergedDevice(t.model, t.gate, t.bulk, key[3], l, w + (old.w if old else 0.0),
                                   (old.names if old else ()) + (t.name,))
    return list(groups.values())


def _close(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=REL_TOL, abs_tol=0.0)


def _by_signature(devices: list[MergedDevice], ports: frozenset[str]) -> dict[tuple, list[MergedDevice]]:
    found: dict[tuple, list[MergedDevice]] = {}
    for device in devices:
        found.setdefault(device.signature(ports), []).append(device)
    return {key: sorted(group, key=lambda d: (d.l, d.w)) for key, group in found.items()}


def _compare_group(cell: str, ours: list[MergedDevice], kits: list[MergedDevice],
                   ports: frozenset[str]) -> list[str]:
    problems = []
    for layout, kit in zip(ours, kits):
        if not _close(layout.l, kit.l):
            problems.append(f"{cell}: l differs: layout {layout.label(ports)}; kit {kit.label(ports)}")
        elif not _close(layout.w, kit.w):
            problems.append(f"{cell}: w differs: layout {layout.label(ports)}; kit {kit.label(ports)}")
    problems += [f"{cell}: extra layout device: {d.label(ports)}" for d in ours[len(kits):]]
    problems += [f"{cell}: kit device missing from the layout: {d.label(ports)}" for d in kits[len(ours):]]
    return problems


def unread_lines(sub: Subckt, what: str) -> list[str]:
    return [f"{sub.name}: unparsed line in the {what} subcircuit: {line!r}" for line in sub.other_lines]


def compare_devices(layout: Subckt, kit: Subckt) -> list[str]:
    """Every difference of the layout's devices from the kit's, one message each (empty: they
    agree). Ports are compared as sets here; their order is the kit's in what is written."""
    cell = kit.name
    problems = unread_lines(layout, "layout") + unread_lines(kit, "kit")
    if set(layout.ports) != set(kit.ports):
        problems.append(f"{cell}: ports differ: layout {' '.join(sorted(layout.ports))},"
                        f" kit {' '.join(sorted(kit.ports))}")
    if not layout.transistors:
        problems.append(f"{cell}: the layout subcircuit holds no transistor")
    ports = frozenset(kit.ports)
    try:
        ours = _by_signature(merged_devices(layout), ports)
        kits = _by_signature(merged_devices(kit), ports)
    except DeviceListError as exc:
        return problems + [str(exc)]
    for key in sorted(set(ours) | set(kits)):
        problems += _compare_group(cell, ours.get(key, []), kits.get(key, []), ports)
    return problems
