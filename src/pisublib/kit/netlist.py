"""The kit's standard-cell SPICE netlist: subcircuit ports, transistors and parasitics.

Every function takes the netlist path: a netlist that the user names (the
characterise command's --netlist), such as the extracted netlists of
`pisublib extract-netlists`, is read by the same code as the kit's.

Inside a .subckt: an X or M line with four nets before its model is a
transistor (drain gate source bulk model params); a C or R line of two nets
and a value is a parasitic capacitor (F) or resistor (ohm); any other line
(a subcircuit call with another count of nets, such as the kit's antenna
diodes, or a line that cannot be read) is kept, as written, in other_lines, so
that a reader that must know every element can refuse it. A trailing comment
($ or ; as a word of its own, as Magic writes " $ **FLOATING") is dropped.
"""
from __future__ import annotations

import re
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
class Passive:
    """A capacitor (kind "C", value in F) or resistor (kind "R", value in ohm) between two nets."""
    name: str
    kind: str
    a: str
    b: str
    value: float


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    transistors: tuple[Transistor, ...]
    passives: tuple[Passive, ...] = ()
    other_lines: tuple[str, ...] = ()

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


_SPICE_NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?",
                           re.IGNORECASE)
_SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(text: str) -> float:
    """A SPICE number with its scale suffix: '0.11028f' -> 1.1028e-16, '1.2meg' -> 1.2e6 (the
    suffix in any case; m is milli). Anything else, a unit after the suffix included, raises
    ValueError."""
    found = _SPICE_NUMBER.fullmatch(text.strip())
    if found is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    suffix = (found.group(2) or "").lower()
    return float(found.group(1)) * _SPICE_SCALE.get(suffix, 1.0)


def _without_comment(words: list[str]) -> list[str]:
    for index, word in enumerate(words):
        if word.startswith(("$", ";")):
            return words[:index]
    return words


def _transistor(words: list[str]) -> Transistor | None:
    """An X or M line with four nets before its model; None for any other."""
    positional = [w for w in words if "=" not in w]
    if len(positional) != 6 or words[:6] != positional:
        return None
    params = dict(w.split("=", 1) for w in words[6:])
    return Transistor(words[0], *words[1:6], params)


def _passive(words: list[str]) -> Passive | None:
    """A C or R line of two nets and a value; None for any other."""
    if len(words) != 4:
        return None
    try:
        value = spice_value(words[3])
    except ValueError:
        return None
    return Passive(words[0], words[0][0].upper(), words[1], words[2], value)


def _element(line: str, words: list[str]) -> Transistor | Passive | str:
    head = words[0][0].lower()
    found = (_transistor(words) if head in "xm" else _passive(words) if head in "cr" else None)
    return line.strip() if found is None else found


def read_subckts(netlist: Path) -> dict[str, Subckt]:
    if not Path(netlist).is_file():
        raise KitError(f"SPICE netlist missing: {netlist}")
    found: dict[str, Subckt] = {}
    current: tuple[str, tuple[str, ...]] | None = None
    elements: list[Transistor | Passive | str] = []
    for line in _logical_lines(Path(netlist).read_text()):
        words = _without_comment(line.split())
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current, elements = (words[1], tuple(words[2:])), []
        elif head == ".ends" and current:
            found[current[0]] = Subckt(current[0], current[1],
                                       tuple(e for e in elements if isinstance(e, Transistor)),
                                       tuple(e for e in elements if isinstance(e, Passive)),
                                       tuple(e for e in elements if isinstance(e, str)))
            current = None
        elif current:
            elements.append(_element(line, words))
    return found


def read_subckt(netlist: Path, cell: str) -> Subckt:
    cells = read_subckts(netlist)
    if cell not in cells:
        raise KitError(f"cell {cell!r} not in {netlist}")
    return cells[cell]

