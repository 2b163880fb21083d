"""Leave out of a library the arcs whose direct-run check missed the bound.

An arc here is one timing group's input edge: its output-edge delay and
transition tables go; a timing group left with no table goes; a cell keeps
its pins and function.
"""
from __future__ import annotations

import copy

from pisublib.liberty.data import LibraryData

OUTPUT_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def without_arcs(data: LibraryData, misses: set[tuple[str, str, str]]) -> LibraryData:
    """misses: (cell, related pin, output edge). Returns a copy; data is not changed."""
    kept = copy.deepcopy(data)
    for cell in kept.cells:
        for pin in cell.pins:
            for arc in pin.arcs:
                for edge, kinds in OUTPUT_TABLES.items():
                    if (cell.name, arc.related_pin, edge) in misses:
                        for kind in kinds:
                            arc.tables.pop(kind, None)
            pin.arcs = [a for a in pin.arcs if a.tables]
    return kept
