"""LibraryData (SI) -> Group tree in the units of a shipped header.

Unit attributes, thresholds and slew_derate_from_library come from the
header Library that reader.read_library returned, never retyped; nothing else
is taken from the shipped file (no wire_load, no tables).

Numbers are written with NUMBER_FORMAT ("%.10g"): ten significant digits, so
a value written and read back equals the SI value to a relative 5e-11 (the
round-trip tests hold it to 1e-9).
"""
from __future__ import annotations

import math
import re

from .. import units as u
from .data import ArcData, CellData, LibraryData, PinData, TableData
from .library import Library
from .model import Attribute, ComplexAttribute, Group, LibertyError
from .reader import THRESHOLD_NAMES

NUMBER_FORMAT = "%.10g"
TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TEMPLATE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
_BARE = re.compile(r"[A-Za-z0-9_.+\-\[\]]+")


def fmt(value: float, what: str) -> str:
    """One number in library units; a NaN or infinity is an error, never written."""
    if not math.isfinite(value):
        raise LibertyError(f"{what}: value {value!r} is not finite")
    return NUMBER_FORMAT % value


def _name_arg(text: str) -> tuple[list[str], list[bool]]:
    return [text], [not _BARE.fullmatch(text)]


def _attr(name: str, value: str, quoted: bool = False) -> Attribute:
    return Attribute(name, value, quoted)


def _num(name: str, value: float, scale: float = 1.0) -> Attribute:
    return Attribute(name, fmt(value / scale, name), False)


def _row(values: list[float], scale: float, what: str) -> str:
    return ", ".join(fmt(v / scale, what) for v in values)


def _header_items(data: LibraryData, header: Library) -> list:
    units = header.units
    cap_scale, cap_unit = u.format_capacitive_load_unit(units.capacitance)
    items = [_attr("comment", data.comment, True)] if data.comment is not None else []
    items += [_attr("delay_model", "table_lookup"),
              _attr("time_unit", u.format_unit(units.time, "time"), True),
              _attr("voltage_unit", u.format_unit(units.voltage, "voltage"), True),
              _attr("current_unit", u.format_unit(units.current, "current"), True),
              _attr("pulling_resistance_unit", u.format_unit(units.resistance, "resistance"), True),
              _attr("leakage_power_unit", u.format_unit(units.leakage_power, "power"), True),
              ComplexAttribute("capacitive_load_unit", [cap_scale, cap_unit], [False, False])]
    for name in THRESHOLD_NAMES:
        if name not in header.thresholds:
            raise LibertyError(f"{header.source}: header has no {name}")
        items.append(_num(name, header.thresholds[name]))
    if header.slew_derate_from_library is None:
        raise LibertyError(f"{header.source}: header has no slew_derate_from_library")
    items.append(_num("slew_derate_from_library", header.slew_derate_from_library))
    corner = data.corner
    items += [_num("nom_process", corner.process), _num("nom_temperature", corner.temperature),
              _num("nom_voltage", corner.voltage, units.voltage)]
    args, quoted = _name_arg(corner.name)
    items.append(Group("operating_conditions", args, [
        _num("process", corner.process), _num("temperature", corner.temperature),
        _num("voltage", corner.voltage, units.voltage)], args_quoted=quoted))
    if corner.write_default:
        items.append(_attr("default_operating_conditions", corner.name, quoted[0]))
    return items


def _tables_in_order(arc: ArcData, where: str) -> list[tuple[str, TableData]]:
    unknown = set(arc.tables) - set(TABLE_ORDER)
    if unknown:
        raise LibertyError(f"{where}: table kinds {sorted(unknown)} are not written; "
                           f"valid: {', '.join(TABLE_ORDER)}")
    return [(kind, arc.tables[kind]) for kind in TABLE_ORDER if kind in arc.tables]


def _check_table(table: TableData, where: str) -> None:
    rows, cols = len(table.index_1), len(table.index_2)
    if len(table.values) != rows or any(len(r) != cols for r in table.values):
        raise LibertyError(f"{where}: values are {len(table.values)} rows of "
                           f"{[len(r) for r in table.values]}, index sizes want {rows} x {cols}")


def _templates(data: LibraryData) -> dict[str, TableData]:
    """Template name -> first table using it, in order of first use; sizes must agree."""
    first: dict[str, TableData] = {}
    for cell in data.cells:
        for pin in cell.pins:
            for arc in pin.arcs:
                where = f"cell {cell.name} pin {pin.name} arc from {arc.related_pin}"
                for kind, table in _tables_in_order(arc, where):
                    _check_table(table, f"{where} {kind}")
                    seen = first.setdefault(table.template, table)
                    if (len(seen.index_1), len(seen.index_2)) != (len(table.index_1), len(table.index_2)):
                        raise LibertyError(f"{where} {kind}: template {table.template} is "
                                           f"{len(seen.index_1)}x{len(seen.index_2)} elsewhere, "
                                           f"{len(table.index_1)}x{len(table.index_2)} here")
    return first


def _index_items(table: TableData, header: Library, what: str) -> list:
    time, cap = header.units.time, header.units.capacitance
    return [ComplexAttribute("index_1", [_row(table.index_1, time, what)], [True]),
            ComplexAttribute("index_2", [_row(table.index_2, cap, what)], [True])]


def _template_group(name: str, table: TableData, header: Library) -> Group:
    args, quoted = _name_arg(name)
    items = [_attr("variable_1", TEMPLATE_VARIABLES[0]), _attr("variable_2", TEMPLATE_VARIABLES[1])]
    return Group("lu_table_template", args, items + _index_items(table, header, f"template {name}"),
                 args_quoted=quoted)


def _table_group(kind: str, table: TableData, header: Library, where: str) -> Group:
    args, quoted = _name_arg(table.template)
    what = f"{where} {kind}"
    values = [_row(r, header.units.time, what) for r in table.values]
    items = _index_items(table, header, what)
    items.append(ComplexAttribute("values", values, [True] * len(values)))
    return Group(kind, args, items, args_quoted=quoted)


def _timing_group(arc: ArcData, header: Library, where: str) -> Group:
    items = [_attr("related_pin", arc.related_pin, True), _attr("timing_sense", arc.timing_sense),
             _attr("timing_type", arc.timing_type)]
    if arc.when is not None:
        items.append(_attr("when", arc.when, True))
    items += [_table_group(k, t, header, where) for k, t in _tables_in_order(arc, where)]
    return Group("timing", [], items)


def _pin_group(pin: PinData, header: Library, cell: str) -> Group:
    cap, time = header.units.capacitance, header.units.time
    items = [_attr("direction", pin.direction, True)]
    for name, value, scale in (("capacitance", pin.capacitance, cap),
                               ("rise_capacitance", pin.rise_capacitance, cap),
                               ("fall_capacitance", pin.fall_capacitance, cap),
                               ("max_transition", pin.max_transition, time)):
        if value is not None:
            items.append(_num(name, value, scale))
    if pin.function is not None:
        items.append(_attr("function", pin.function, True))
    for name, value in (("max_capacitance", pin.max_capacitance), ("min_capacitance", pin.min_capacitance)):
        if value is not None:
            items.append(_num(name, value, cap))
    where = f"cell {cell} pin {pin.name}"
    items += [_timing_group(a, header, f"{where} arc from {a.related_pin}") for a in pin.arcs]
    args, quoted = _name_arg(pin.name)
    return Group("pin", args, items, args_quoted=quoted)


def _cell_group(cell: CellData, header: Library) -> Group:
    items = [] if cell.area is None else [_num("area", cell.area)]
    items += [_pin_group(p, header, cell.name) for p in cell.pins]
    args, quoted = _name_arg(cell.name)
    return Group("cell", args, items, args_quoted=quoted)


def build_library(data: LibraryData, header: Library) -> Group:
    """The Group tree of a library holding data's cells, in header's units."""
    items = _header_items(data, header)
    items += [_template_group(name, table, header) for name, table in _templates(data).items()]
    items += [_cell_group(cell, header) for cell in data.cells]
    args, quoted = _name_arg(data.name)
    return Group("library", args, items, args_quoted=quoted)
