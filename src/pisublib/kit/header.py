"""What pisublib reads from the kit's shipped Liberty: its header and its function strings.

Thresholds, slew derate, units and the delay template's index grids are read
here and matched in the written libraries; no table values are taken.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from pisublib.kit import paths
from pisublib.liberty.library import Library, TableTemplate, select_cell
from pisublib.liberty.reader import read_library

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"

THRESHOLD_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
)


@dataclass(frozen=True)
class Thresholds:
    """Fractions of the supply (Liberty's *_pct_* / 100)."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float


class HeaderError(RuntimeError):
    """The shipped header lacks a value pisublib must match."""


@lru_cache(maxsize=4)
def shipped_library(path: Path | None = None) -> Library:
    return read_library(path or paths.shipped_liberty("typ_1p20V_25C"))


def thresholds(lib: Library) -> Thresholds:
    missing = [k for k in THRESHOLD_KEYS if k not in lib.thresholds]
    if missing or lib.slew_derate_from_library is None:
        raise HeaderError(f"{lib.source}: header lacks {missing or ['slew_derate_from_library']}")
    t = {k: lib.thresholds[k] / 100.0 for k in THRESHOLD_KEYS}
    return Thresholds(t["input_threshold_pct_rise"], t["input_threshold_pct_fall"],
                      t["output_threshold_pct_rise"], t["output_threshold_pct_fall"],
                      t["slew_lower_threshold_pct_rise"], t["slew_upper_threshold_pct_rise"],
                      t["slew_lower_threshold_pct_fall"], t["slew_upper_threshold_pct_fall"],
                      lib.slew_derate_from_library)


def delay_template(lib: Library, name: str = DELAY_TEMPLATE) -> TableTemplate:
    if name not in lib.templates:
        raise HeaderError(f"{lib.source}: no lu_table_template {name}; valid: {', '.join(lib.templates)}")
    return lib.templates[name]


@dataclass(frozen=True)
class CellView:
    """A cell as the kit's views give it: ports from the netlist, function from the Liberty."""
    name: str
    output: str
    inputs: tuple[str, ...]
    function: str


def cell_view(lib: Library, name: str) -> CellView:
    cell = select_cell(lib, name)
    outputs = [p for p in cell.pins.values() if p.direction == "output"]
    if len(outputs) != 1 or not outputs[0].function:
        raise HeaderError(f"{lib.source}: cell {name} has no single output with a function")
    inputs = tuple(p.name for p in cell.pins.values() if p.direction == "input")
    return CellView(name, outputs[0].name, inputs, outputs[0].function)


DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def cell_loads(lib: Library, name: str) -> tuple[float, ...]:
    """The load index (index_2, F) that a cell's shipped delay and transition tables give: the
    template's for most cells, their own for a cell such as sg13g2_buf_8 (up to 2.4 pF). Tables
    of one cell that disagree, or a cell with none, raise."""
    cell = select_cell(lib, name)
    found = {tuple(float(x) for x in table.index_2)
             for pin in cell.pins.values() for t in pin.timings
             for kind, table in t.tables.items() if kind in DELAY_KINDS}
    if len(found) != 1:
        raise HeaderError(f"{lib.source}: cell {name} has {len(found)} different load indices in its delay "
                          "and transition tables; pisublib takes one")
    return found.pop()
