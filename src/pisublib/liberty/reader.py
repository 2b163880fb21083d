"""Neutral Group tree -> Library (meaning, in SI), as OpenSTA's reader does after its parser.

Units are converted once, here, on input. Every error names the source file
and the line of the attribute or group that failed.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import units as u
from .library import (Cell, Library, OperatingConditions, Pin, Table, TableTemplate,
                      Timing, Units)
from .model import Attribute, ComplexAttribute, Group, LibertyError
from .parse import parse_file

THRESHOLD_NAMES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
TIME_VARIABLES = ("input_net_transition", "constrained_pin_transition",
                  "related_pin_transition", "input_transition_time")
CAPACITANCE_VARIABLES = ("total_output_net_capacitance",
                         "related_out_total_output_net_capacitance")
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")
UNIT_ATTRIBUTES = (("time", "time_unit"), ("voltage", "voltage_unit"),
                   ("current", "current_unit"), ("power", "leakage_power_unit"),
                   ("resistance", "pulling_resistance_unit"))


@dataclass
class _Context:
    source: str
    units: Units | None = None
    templates: dict | None = None

    def error(self, line: int, text: str) -> LibertyError:
        return LibertyError(f"{self.source}:{line}: {text}")


def _number(ctx: _Context, text: str, what: str, line: int) -> float:
    try:
        return float(text)
    except ValueError:
        raise ctx.error(line, f"{what} value {text!r} is not a number") from None


def _attr_number(ctx: _Context, group: Group, name: str, scale: float = 1.0) -> float | None:
    attr = group.attribute(name)
    if attr is None:
        return None
    return _number(ctx, attr.value, name, attr.line) * scale


def _attr_text(group: Group, name: str) -> str | None:
    attr = group.attribute(name)
    return None if attr is None else attr.value


def _numbers(ctx: _Context, attr: ComplexAttribute) -> list[float]:
    words = [w for v in attr.values for w in re.split(r"[\s,\\]+", v) if w]
    return [_number(ctx, w, attr.name, attr.line) for w in words]


def read_units(ctx: _Context, lib: Group) -> Units:
    factors = {}
    for quantity, name in UNIT_ATTRIBUTES:
        attr = lib.attribute(name)
        if attr is None:
            raise ctx.error(lib.line, f"library {lib.name} has no {name}")
        try:
            factors[quantity] = u.parse_unit(attr.value, quantity)
        except u.UnitError as err:
            raise ctx.error(attr.line, f"{name}: {err}") from None
    cap = lib.complex("capacitive_load_unit")
    if cap is None or len(cap.values) != 2:
        raise ctx.error(lib.line, f"library {lib.name} has no capacitive_load_unit (scale, unit)")
    try:
        factors["capacitance"] = u.parse_capacitive_load_unit(*cap.values)
    except u.UnitError as err:
        raise ctx.error(cap.line, str(err)) from None
    return Units(time=factors["time"], capacitance=factors["capacitance"],
                 voltage=factors["voltage"], current=factors["current"],
                 leakage_power=factors["power"], resistance=factors["resistance"])


def variable_scale(ctx: _Context, variable: str | None, line: int) -> float:
    """SI factor of a table variable's library unit."""
    if variable is None:
        return 1.0
    if variable in TIME_VARIABLES:
        return ctx.units.time
    if variable in CAPACITANCE_VARIABLES:
        return ctx.units.capacitance
    raise ctx.error(line, f"table variable {variable!r} is not one pisublib reads; valid: "
                          f"{', '.join(TIME_VARIABLES + CAPACITANCE_VARIABLES)}")


def read_template(ctx: _Context, group: Group) -> TableTemplate:
    var1, var2 = _attr_text(group, "variable_1"), _attr_text(group, "variable_2")
    if var1 is None:
        raise ctx.error(group.line, f"lu_table_template {group.name} has no variable_1")
    index = []
    for name, var in (("index_1", var1), ("index_2", var2)):
        attr = group.complex(name)
        scale = variable_scale(ctx, var, group.line)
        index.append(np.array(_numbers(ctx, attr)) * scale if attr else np.array([]))
    return TableTemplate(group.name, var1, var2, index[0], index[1], group.line)


def _table_values(ctx: _Context, group: Group, n1: int, n2: int) -> np.ndarray:
    attr = group.complex("values")
    if attr is None:
        raise ctx.error(group.line, f"{group.label()} has no values")
    rows = [_numbers(ctx, ComplexAttribute("values", [v], [True], attr.line)) for v in attr.values]
    flat = [x for row in rows for x in row]
    want = (n1, max(n2, 1))
    shape_ok = (len(rows) == n1 and all(len(r) == want[1] for r in rows)) or \
               (n2 == 0 and len(rows) == 1 and len(flat) == n1)
    if not shape_ok:
        raise ctx.error(attr.line, f"{group.label()} values are {len(rows)} rows of "
                                   f"{[len(r) for r in rows]}, index sizes want {n1} x {n2}")
    return np.array(flat, dtype=float).reshape(want)


def read_table(ctx: _Context, group: Group) -> Table:
    template = ctx.templates.get(group.name)
    if template is None:
        raise ctx.error(group.line, f"{group.label()} names an unknown lu_table_template; "
                                    f"valid: {', '.join(ctx.templates) or '(none)'}")
    index = []
    for name, var, fallback in (("index_1", template.variable_1, template.index_1),
                                ("index_2", template.variable_2, template.index_2)):
        attr = group.complex(name)
        scale = variable_scale(ctx, var, group.line)
        index.append(np.array(_numbers(ctx, attr)) * scale if attr else fallback.copy())
    values = _table_values(ctx, group, len(index[0]), len(index[1])) * ctx.units.time
    return Table(group.kind, group.name, template.variable_1, template.variable_2,
                 index[0], index[1], values, group.line)


def read_timing(ctx: _Context, group: Group) -> Timing:
    timing = Timing(related_pin=_attr_text(group, "related_pin") or "",
                    timing_sense=_attr_text(group, "timing_sense"),
                    timing_type=_attr_text(group, "timing_type") or "combinational",
                    when=_attr_text(group, "when"), line=group.line)
    for table in group.groups():
        if table.kind in TIME_TABLES:
            if table.kind in timing.tables:
                raise ctx.error(table.line, f"second {table.kind} in timing group at line {group.line}")
            timing.tables[table.kind] = read_table(ctx, table)
    return timing


def read_pin(ctx: _Context, group: Group, name: str) -> Pin:
    cap, time = ctx.units.capacitance, ctx.units.time
    return Pin(name=name, direction=_attr_text(group, "direction"),
               function=_attr_text(group, "function"),
               capacitance=_attr_number(ctx, group, "capacitance", cap),
               rise_capacitance=_attr_number(ctx, group, "rise_capacitance", cap),
               fall_capacitance=_attr_number(ctx, group, "fall_capacitance", cap),
               max_transition=_attr_number(ctx, group, "max_transition", time),
               max_capacitance=_attr_number(ctx, group, "max_capacitance", cap),
               min_capacitance=_attr_number(ctx, group, "min_capacitance", cap),
               timings=[read_timing(ctx, t) for t in group.groups("timing")], line=group.line)


def read_cell(ctx: _Context, group: Group) -> Cell:
    cell = Cell(group.name, _attr_number(ctx, group, "area"), line=group.line)
    for pin_group in group.groups("pin"):
        for name in pin_group.args:
            if name in cell.pins:
                raise ctx.error(pin_group.line, f"cell {cell.name} has pin {name} twice")
            cell.pins[name] = read_pin(ctx, pin_group, name)
    return cell


def read_operating_conditions(ctx: _Context, group: Group) -> OperatingConditions:
    return OperatingConditions(group.name, _attr_number(ctx, group, "process"),
                               _attr_number(ctx, group, "temperature"),
                               _attr_number(ctx, group, "voltage", ctx.units.voltage), group.line)


def _named(ctx: _Context, groups, reader) -> dict:
    out = {}
    for group in groups:
        if group.name in out:
            raise ctx.error(group.line, f"{group.label()} appears twice")
        out[group.name] = reader(ctx, group)
    return out


def read_library(group_or_path: Group | str | Path, source: str | None = None) -> Library:
    """Read a Group tree, or parse then read a Liberty file, into a Library in SI.

    source names the tree's file in errors (a path names itself).
    """
    if isinstance(group_or_path, Group):
        lib, source = group_or_path, source or "<tree>"
    else:
        lib, source = parse_file(group_or_path), str(group_or_path)
    ctx = _Context(source)
    if lib.kind != "library":
        raise ctx.error(lib.line, f"top group is {lib.kind}, not library")
    ctx.units = read_units(ctx, lib)
    ctx.templates = _named(ctx, lib.groups("lu_table_template"), read_template)
    return Library(
        name=lib.name, source=source, units=ctx.units,
        thresholds={n: _attr_number(ctx, lib, n) for n in THRESHOLD_NAMES if lib.attribute(n)},
        slew_derate_from_library=_attr_number(ctx, lib, "slew_derate_from_library"),
        nom_process=_attr_number(ctx, lib, "nom_process"),
        nom_temperature=_attr_number(ctx, lib, "nom_temperature"),
        nom_voltage=_attr_number(ctx, lib, "nom_voltage", ctx.units.voltage),
        operating_conditions=_named(ctx, lib.groups("operating_conditions"), read_operating_conditions),
        default_operating_conditions=_attr_text(lib, "default_operating_conditions"),
        templates=ctx.templates,
        cells=_named(ctx, lib.groups("cell"), read_cell),
        group=lib)
