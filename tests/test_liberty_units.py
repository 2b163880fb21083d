"""Liberty unit strings <-> SI factors; an unknown unit, or one without its number, is an error,
never a default."""
from pathlib import Path

import pytest

from pisublib.kit.paths import SHIPPED_CORNERS, shipped_liberty, stdcell_dir
from pisublib.liberty.model import LibertyError
from pisublib.liberty.parse import parse_text
from pisublib.liberty.reader import read_library
from pisublib.units import (UnitError, format_capacitive_load_unit, format_unit,
                            parse_capacitive_load_unit, parse_unit)

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("text, quantity, factor", [
    ("1ns", "time", 1e-9), ("1ps", "time", 1e-12), ("10ps", "time", 1e-11), ("100ps", "time", 1e-10),
    ("1us", "time", 1e-6), ("1s", "time", 1.0),
    ("1V", "voltage", 1.0), ("1mV", "voltage", 1e-3),
    ("1uA", "current", 1e-6), ("1mA", "current", 1e-3), ("1nA", "current", 1e-9),
    ("1pW", "power", 1e-12), ("1nW", "power", 1e-9), ("1mW", "power", 1e-3),
    ("1kohm", "resistance", 1e3), ("1ohm", "resistance", 1.0), ("1Mohm", "resistance", 1e6),
    ("1mohm", "resistance", 1e-3),
])
def test_parse_and_format_unit(text, quantity, factor):
    assert parse_unit(text, quantity) == pytest.approx(factor, rel=1e-12)
    assert format_unit(factor, quantity) == text


@pytest.mark.parametrize("scale, unit, factor", [("1", "pf", 1e-12), ("1", "ff", 1e-15),
                                                 ("10", "ff", 1e-14), ("1", "pF", 1e-12)])
def test_capacitive_load_unit(scale, unit, factor):
    assert parse_capacitive_load_unit(scale, unit) == pytest.approx(factor, rel=1e-12)
    assert format_capacitive_load_unit(factor) == (scale, unit.lower())


@pytest.mark.parametrize("text, quantity", [
    ("1parsec", "time"), ("1ns", "voltage"), ("1xs", "time"), ("ns", "voltage"), ("", "time"),
    ("1 n s", "time"), ("-1ns", "time"), ("0ns", "time"), ("1nV", "nokit_quantity"),
])
def test_unknown_unit_fails(text, quantity):
    with pytest.raises(UnitError):
        parse_unit(text, quantity)


@pytest.mark.parametrize("text, quantity", [
    ("ns", "time"), ("s", "time"), ("V", "voltage"), ("mV", "voltage"), ("uA", "current"),
    ("pW", "power"), ("kohm", "resistance"), (" ns ", "time"),
])
def test_unit_without_a_number_fails(text, quantity):
    with pytest.raises(UnitError, match="has no number"):
        parse_unit(text, quantity)


def test_reader_fails_on_a_unit_without_a_number_naming_line():
    with pytest.raises(LibertyError, match=r"case.lib:6: time_unit: unit 'ns' has no number"):
        read_library_text(_header_with('  time_unit : "ns";\n'))


def test_every_shipped_liberty_file_reads_with_numbered_units():
    """Every Liberty file the kit ships under sg13g2_stdcell/lib reads; each writes its units with
    a number (the values below are the ones those files carry)."""
    shipped = sorted((stdcell_dir() / "lib").glob("*.lib"))
    assert [p.name for p in shipped] == sorted(shipped_liberty(c).name for c in SHIPPED_CORNERS)
    for path in shipped:
        units = read_library(path).units
        assert (units.time, units.capacitance, units.voltage) == (1e-9, 1e-12, 1.0), path
        assert (units.current, units.leakage_power, units.resistance) == (1e-6, 1e-12, 1e3), path


def test_unknown_capacitive_unit_fails():
    with pytest.raises(UnitError):
        parse_capacitive_load_unit("1", "pH")
    with pytest.raises(UnitError):
        parse_capacitive_load_unit("one", "pf")


def test_format_rejects_factor_without_prefix():
    with pytest.raises(UnitError):
        format_unit(3e-9, "time")
    with pytest.raises(UnitError):
        format_unit(0.0, "time")


def test_reader_converts_header_units_to_si():
    lib = read_library(CASES / "liberty_header_ps_ff.lib")
    units = lib.units
    assert (units.time, units.capacitance, units.voltage) == pytest.approx((1e-12, 1e-15, 1e-3))
    assert (units.current, units.leakage_power, units.resistance) == pytest.approx((1e-3, 1e-9, 1.0))
    assert lib.nom_voltage == pytest.approx(1.2)
    assert lib.operating_conditions["case_header_op"].voltage == pytest.approx(1.2)
    pin = lib.cells["case_buf"].pins["A"]
    assert pin.capacitance == pytest.approx(2.5e-15)
    assert pin.max_transition == pytest.approx(2.5074e-9)
    assert lib.cells["case_buf"].pins["X"].max_capacitance == pytest.approx(3e-13)
    table = lib.cells["case_buf"].pins["X"].timings[0].tables["cell_rise"]
    assert table.index_1 == pytest.approx([18.6e-12, 2507.4e-12])   # taken from the template
    assert table.index_2 == pytest.approx([1e-15, 300e-15])
    assert table.values[1, 0] == pytest.approx(60e-12)


def _header_with(unit_line: str) -> str:
    text = (CASES / "liberty_header_ps_ff.lib").read_text()
    return text.replace('  time_unit : "1ps";\n', unit_line)


def test_reader_fails_on_unknown_time_unit_naming_line():
    with pytest.raises(LibertyError, match=r"case.lib:6: time_unit: unknown unit '1fortnight'"):
        read_library_text(_header_with('  time_unit : "1fortnight";\n'))


def test_reader_fails_on_missing_time_unit():
    with pytest.raises(LibertyError, match="has no time_unit"):
        read_library_text(_header_with(""))


def read_library_text(text):
    return read_library(parse_text(text, "case.lib"), source="case.lib")
