"""What pisublib reads from the kit's shipped Liberty: its header and its function strings.

Thresholds, slew derate, units and the delay template's index grids are read
here and matched in the written libraries; no table values are taken.

The kit ships its standard-cell Liberty at six points (SHIPPED_POINTS). A
library at one of them takes its header from that point's file (header_key);
any other point (a supply below threshold at mos_tt and 25 C, say) takes the
typical 1.20 V file's, as every library did before the points were told apart.
Which cornerMOSlv section a shipped file stands for is the kit's file name read
as typ = mos_tt, slow = mos_ss, fast = mos_ff; its supply and temperature are
checked against the file's own nom_voltage and nom_temperature when it is read
(point_library).
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from pisublib.kit import paths
from pisublib.liberty.data import OperatingPoint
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


TYPICAL = "typ_1p20V_25C"


@dataclass(frozen=True)
class ShippedPoint:
    """One point at which the kit ships its standard-cell Liberty."""
    key: str              # the file's corner, e.g. slow_1p08V_125C (paths.SHIPPED_CORNERS)
    mos: str              # the cornerMOSlv section it stands for
    vdd: float            # V
    temperature: float    # C


SHIPPED_POINTS = (
    ShippedPoint("typ_1p20V_25C", "mos_tt", 1.20, 25.0),
    ShippedPoint("typ_1p50V_25C", "mos_tt", 1.50, 25.0),
    ShippedPoint("slow_1p08V_125C", "mos_ss", 1.08, 125.0),
    ShippedPoint("slow_1p35V_125C", "mos_ss", 1.35, 125.0),
    ShippedPoint("fast_1p32V_m40C", "mos_ff", 1.32, -40.0),
    ShippedPoint("fast_1p65V_m40C", "mos_ff", 1.65, -40.0),
)


def shipped_point(mos: str, vdd: float, temperature: float) -> ShippedPoint | None:
    """The shipped point at (mos, vdd, temperature), or None (supply to 1e-9 V, temperature to 1e-9 C)."""
    for p in SHIPPED_POINTS:
        if p.mos == mos and abs(p.vdd - vdd) < 1e-9 and abs(p.temperature - temperature) < 1e-9:
            return p
    return None


def header_key(mos: str, vdd: float, temperature: float) -> str:
    """The shipped file whose header a library at (mos, vdd, temperature) takes: its own point's,
    else the typical 1.20 V file's."""
    point = shipped_point(mos, vdd, temperature)
    return point.key if point is not None else TYPICAL


@lru_cache(maxsize=8)
def shipped_library(path: Path | None = None) -> Library:
    return read_library(path or paths.shipped_liberty(TYPICAL))


def point_library(key: str = TYPICAL) -> Library:
    """The shipped file of one point (paths.SHIPPED_CORNERS), its nom_voltage and nom_temperature
    checked against the point's; a file that disagrees raises."""
    lib = shipped_library(paths.shipped_liberty(key))
    found = [p for p in SHIPPED_POINTS if p.key == key]
    if not found:
        raise HeaderError(f"no shipped point {key!r}; valid: {', '.join(p.key for p in SHIPPED_POINTS)}")
    point = found[0]
    if lib.nom_voltage is None or lib.nom_temperature is None or \
            abs(lib.nom_voltage - point.vdd) > 1e-9 or abs(lib.nom_temperature - point.temperature) > 1e-9:
        raise HeaderError(f"{lib.source}: nom_voltage {lib.nom_voltage} and nom_temperature {lib.nom_temperature} "
                          f"are not the point {key}'s {point.vdd:g} V and {point.temperature:g} C")
    return lib


def header_library(mos: str, vdd: float, temperature: float) -> Library:
    """The shipped file whose header a library at (mos, vdd, temperature) takes (header_key)."""
    return point_library(header_key(mos, vdd, temperature))


def shipped_operating_point(lib: Library) -> OperatingPoint:
    """The shipped file's one operating_conditions group (its name and values) and whether the file
    names it in default_operating_conditions; nom_process, nom_voltage and nom_temperature must
    agree with it."""
    if len(lib.operating_conditions) != 1:
        raise HeaderError(f"{lib.source}: {len(lib.operating_conditions)} operating_conditions groups; "
                          "pisublib takes one")
    (oc,) = lib.operating_conditions.values()
    nominal = (lib.nom_process, lib.nom_temperature, lib.nom_voltage)
    group = (oc.process, oc.temperature, oc.voltage)
    if None in nominal or None in group or any(abs(a - b) > 1e-9 for a, b in zip(nominal, group)):
        raise HeaderError(f"{lib.source}: nom_process/nom_temperature/nom_voltage {nominal} differ from "
                          f"operating_conditions {oc.name} {group}")
    if lib.default_operating_conditions not in (None, oc.name):
        raise HeaderError(f"{lib.source}: default_operating_conditions {lib.default_operating_conditions} names "
                          f"no operating_conditions group (valid: {oc.name})")
    return OperatingPoint(oc.name, oc.process, oc.temperature, oc.voltage,
                          write_default=lib.default_operating_conditions is not None)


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
