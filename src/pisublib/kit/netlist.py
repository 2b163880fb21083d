"""The kit's standard-cell SPICE netlist: subcircuit ports and transistors.

Every function takes the netlist path: a netlist that the user names (the
characterise command's --netlist) is read by the same code as the kit's.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from pisublib.kit.paths import KitError

SUPPLY_PORTS = ("VDD", "VSS")


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict[str, str]


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    transistors: tuple[Transistor, ...]

    @property
    def signal_ports(self) -> tuple[str, ...]:
        return tuple(p for p in self.ports if p not in SUPPLY_PORTS)


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_subckts(netlist: Path) -> dict[str, Subckt]:
    if not Path(netlist).is_file():
        raise KitError(f"SPICE netlist missing: {netlist}")
    found: dict[str, Subckt] = {}
    current: tuple[str, tuple[str, ...]] | None = None
    devices: list[Transistor] = []
    for line in _logical_lines(Path(netlist).read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current, devices = (words[1], tuple(words[2:])), []
        elif head == ".ends" and current:
            found[current[0]] = Subckt(current[0], current[1], tuple(devices))
            current = None
        elif current and head.startswith("x") and len(words) >= 6:
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            devices.append(Transistor(words[0], *words[1:6], params))
    return found


def read_subckt(netlist: Path, cell: str) -> Subckt:
    cells = read_subckts(netlist)
    if cell not in cells:
        raise KitError(f"cell {cell!r} not in {netlist}")
    return cells[cell]

