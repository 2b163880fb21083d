"""Plain data that characterisation hands to the Liberty builder.

Every number is SI (seconds, farads, volts, square micrometres for area);
the builder converts to the library's units once, on output.
"""
from __future__ import annotations

import copy
from dataclasses import dataclass, field


@dataclass
class TableData:
    """One NLDM table: values[i][j] at index_1[i] (input transition) and index_2[j] (load)."""
    template: str
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


@dataclass
class ArcData:
    """One Liberty timing() group."""
    related_pin: str
    timing_sense: str            # positive_unate | negative_unate | non_unate
    timing_type: str = "combinational"
    tables: dict[str, TableData] = field(default_factory=dict)  # cell_rise, rise_transition, cell_fall, fall_transition
    when: str | None = None      # the side-input state the group stands for; None: every state of its pin


@dataclass
class PinData:
    name: str
    direction: str               # input | output
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    function: str | None = None
    max_capacitance: float | None = None
    min_capacitance: float | None = None   # an output's declared load floor (characterize.domain)
    arcs: list[ArcData] = field(default_factory=list)


@dataclass
class CellData:
    name: str
    area: float | None
    pins: list[PinData]
    comment: str | None = None


@dataclass
class OperatingPoint:
    """The corner a library describes: its operating_conditions group, named by default_operating_conditions
    unless write_default is False."""
    name: str
    process: float
    temperature: float
    voltage: float
    write_default: bool = True


@dataclass
class LibraryData:
    name: str
    corner: OperatingPoint
    cells: list[CellData]
    comment: str | None = None


# Leaving arcs out of a library (the leave-out checks of characterise and scale): an arc here is one
# timing group's output edge, named (cell, related pin, when, output edge) with '' for an
# unconditioned group; its delay and transition tables go, a timing group left with no table goes, a
# cell keeps its pins and function.
OUTPUT_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def without_arcs(data: LibraryData, misses: set[tuple[str, str, str, str]]) -> LibraryData:
    """misses: (cell, related pin, when or '', output edge). Returns a copy; data is not changed."""
    kept = copy.deepcopy(data)
    for cell in kept.cells:
        for pin in cell.pins:
            for arc in pin.arcs:
                for edge, kinds in OUTPUT_TABLES.items():
                    if (cell.name, arc.related_pin, arc.when or "", edge) in misses:
                        for kind in kinds:
                            arc.tables.pop(kind, None)
            pin.arcs = [a for a in pin.arcs if a.tables]
    return kept
