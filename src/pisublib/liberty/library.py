"""What a Liberty library means, in SI: the reader's output.

Times in s, capacitances in F, voltages in V, currents in A, powers in W,
resistances in ohm; temperatures stay in degrees Celsius as Liberty gives
them; threshold percentages stay percentages.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .model import Group, LibertyError


@dataclass
class Units:
    """SI factor of one library unit of each quantity (time_unit "1ns" -> time=1e-9)."""
    time: float
    capacitance: float
    voltage: float
    current: float
    leakage_power: float
    resistance: float


@dataclass
class OperatingConditions:
    name: str
    process: float | None
    temperature: float | None
    voltage: float | None
    line: int = 0


@dataclass
class TableTemplate:
    name: str
    variable_1: str
    variable_2: str | None
    index_1: np.ndarray          # SI, by variable_1's quantity
    index_2: np.ndarray          # SI, by variable_2's quantity; empty for a 1-D template
    line: int = 0


def _bracket(axis: np.ndarray, x: float) -> tuple[int, int, float]:
    """Lower and upper grid index and fraction; the end intervals extend outside the grid."""
    if len(axis) < 2:
        return 0, 0, 0.0
    i = int(np.searchsorted(axis, x, side="right")) - 1
    i = min(max(i, 0), len(axis) - 2)
    return i, i + 1, float((x - axis[i]) / (axis[i + 1] - axis[i]))


@dataclass
class Table:
    """One NLDM table; values[i, j] at index_1[i], index_2[j] (a 1-D table has one column)."""
    kind: str
    template: str
    variable_1: str
    variable_2: str | None
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray
    line: int = 0

    def interpolate(self, x1: float, x2: float = 0.0) -> float:
        """Bilinear inside the grid, linear extrapolation from the end intervals outside (as OpenSTA)."""
        i0, i1, f1 = _bracket(self.index_1, x1)
        j0, j1, f2 = _bracket(self.index_2, x2)
        v = self.values
        return float((1 - f1) * (1 - f2) * v[i0, j0] + f1 * (1 - f2) * v[i1, j0]
                     + (1 - f1) * f2 * v[i0, j1] + f1 * f2 * v[i1, j1])


@dataclass
class Timing:
    related_pin: str
    timing_sense: str | None
    timing_type: str             # Liberty's default, combinational, when the group names none
    when: str | None = None
    tables: dict[str, Table] = field(default_factory=dict)
    line: int = 0


@dataclass
class Pin:
    name: str
    direction: str | None
    function: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    min_capacitance: float | None = None
    timings: list[Timing] = field(default_factory=list)
    line: int = 0


@dataclass
class Cell:
    name: str
    area: float | None
    pins: dict[str, Pin] = field(default_factory=dict)
    line: int = 0


@dataclass
class Library:
    name: str
    source: str
    units: Units
    thresholds: dict[str, float]                 # input_threshold_pct_rise, ... (percent)
    slew_derate_from_library: float | None
    nom_process: float | None
    nom_temperature: float | None
    nom_voltage: float | None
    operating_conditions: dict[str, OperatingConditions]
    default_operating_conditions: str | None
    templates: dict[str, TableTemplate]
    cells: dict[str, Cell]
    group: Group | None = None


def select_cell(lib: Library, name: str) -> Cell:
    """The named cell; the error lists the cells the library has."""
    if name not in lib.cells:
        raise LibertyError(f"{lib.source}: no cell {name!r} in library {lib.name}; "
                           f"valid: {', '.join(lib.cells) or '(none)'}")
    return lib.cells[name]


def select_pin(cell: Cell, name: str) -> Pin:
    """The named pin; the error lists the cell's pins."""
    if name not in cell.pins:
        raise LibertyError(f"no pin {name!r} in cell {cell.name} (line {cell.line}); "
                           f"valid: {', '.join(cell.pins) or '(none)'}")
    return cell.pins[name]
