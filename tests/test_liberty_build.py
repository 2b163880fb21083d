"""build_library: made-up LibraryData (tests/cases) -> Group -> text -> re-read, equal to 1e-9."""
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from pisublib.kit.paths import shipped_liberty
from pisublib.liberty.build import NUMBER_FORMAT, build_library
from pisublib.liberty.compare import diff_groups
from pisublib.liberty.data import (ArcData, CellData, LibraryData, OperatingPoint, PinData,
                                   TableData)
from pisublib.liberty.lint import lint
from pisublib.liberty.model import Group, LibertyError
from pisublib.liberty.parse import parse_text
from pisublib.liberty.reader import THRESHOLD_NAMES, read_library
from pisublib.liberty.write import merge_split, write_split, write_text

CASES = Path(__file__).parent / "cases"
REL = 1e-9


def load_case(name: str = "liberty_small_library.json") -> LibraryData:
    raw = json.loads((CASES / name).read_text())
    cells = []
    for c in raw["cells"]:
        pins = []
        for p in c["pins"]:
            arcs = [ArcData(a["related_pin"], a["timing_sense"], a["timing_type"],
                            {k: TableData(**t) for k, t in a["tables"].items()})
                    for a in p.get("arcs", [])]
            pins.append(PinData(**{k: v for k, v in p.items() if k != "arcs"}, arcs=arcs))
        cells.append(CellData(c["name"], c["area"], pins))
    return LibraryData(raw["name"], OperatingPoint(**raw["corner"]), cells, raw["comment"])


@pytest.fixture(scope="module")
def shipped_header():
    return read_library(shipped_liberty("typ_1p20V_25C"))


@pytest.fixture(scope="module")
def ps_header():
    return read_library(CASES / "liberty_header_ps_ff.lib")


def _kinds(group: Group, out: set) -> set:
    for g in group.groups():
        out.add(g.kind)
        _kinds(g, out)
    return out


@pytest.mark.parametrize("header_name", ["shipped_header", "ps_header"])
def test_built_library_round_trip(header_name, request):
    header = request.getfixturevalue(header_name)
    data = load_case()
    built = build_library(data, header)
    text = write_text(built)
    reparsed = parse_text(text, "built.lib")
    assert diff_groups(built, reparsed) == []
    assert write_text(reparsed) == text
    assert lint(reparsed) == []
    lib = read_library(reparsed, source="built.lib")
    _assert_same_as_data(lib, data)


def _close(a, b):
    return a == pytest.approx(b, rel=REL, abs=0)


def _assert_same_as_data(lib, data):
    assert lib.name == data.name and list(lib.cells) == [c.name for c in data.cells]
    assert _close(lib.nom_voltage, data.corner.voltage)
    assert (lib.nom_process, lib.nom_temperature) == (data.corner.process, data.corner.temperature)
    oc = lib.operating_conditions[lib.default_operating_conditions]
    assert oc.name == data.corner.name and _close(oc.voltage, data.corner.voltage)
    for cell in data.cells:
        read_cell = lib.cells[cell.name]
        assert _close(read_cell.area, cell.area)
        assert list(read_cell.pins) == [p.name for p in cell.pins]
        for pin in cell.pins:
            got = read_cell.pins[pin.name]
            assert (got.direction, got.function) == (pin.direction, pin.function)
            for name in ("capacitance", "rise_capacitance", "fall_capacitance",
                         "max_transition", "max_capacitance"):
                want = getattr(pin, name)
                assert (getattr(got, name) is None) if want is None else _close(getattr(got, name), want), name
            assert len(got.timings) == len(pin.arcs)
            for arc, timing in zip(pin.arcs, got.timings):
                assert (timing.related_pin, timing.timing_sense, timing.timing_type) == \
                    (arc.related_pin, arc.timing_sense, arc.timing_type)
                assert list(timing.tables) == [k for k in ("cell_rise", "rise_transition", "cell_fall",
                                                           "fall_transition") if k in arc.tables]
                for kind, table in arc.tables.items():
                    t = timing.tables[kind]
                    assert t.template == table.template
                    assert _close(list(t.index_1), table.index_1)
                    assert _close(list(t.index_2), table.index_2)
                    assert _close(t.values.ravel().tolist(), np.array(table.values).ravel().tolist())


def test_header_values_come_from_the_header(ps_header, shipped_header):
    for header in (ps_header, shipped_header):
        lib = read_library(parse_text(write_text(build_library(load_case(), header))))
        assert lib.units == header.units
        assert lib.thresholds == header.thresholds and len(lib.thresholds) == len(THRESHOLD_NAMES)
        assert lib.slew_derate_from_library == header.slew_derate_from_library
    assert ps_header.thresholds["input_threshold_pct_rise"] == 45      # differs from the shipped 50
    assert ps_header.slew_derate_from_library == 0.5


def test_numbers_are_written_in_header_units(ps_header, shipped_header):
    ns_text = write_text(build_library(load_case(), shipped_header))
    ps_text = write_text(build_library(load_case(), ps_header))
    assert 'time_unit : "1ns";' in ns_text and "capacitive_load_unit (1, pf);" in ns_text
    assert 'time_unit : "1ps";' in ps_text and "capacitive_load_unit (1, ff);" in ps_text
    assert 'voltage_unit : "1mV";' in ps_text and 'leakage_power_unit : "1nW";' in ps_text
    assert 'index_1 ("0.0186, 0.3294, 2.5074");' in ns_text
    assert 'index_1 ("18.6, 329.4, 2507.4");' in ps_text
    assert 'index_2 ("0.001, 0.0234, 0.108, 0.3");' in ns_text
    assert 'index_2 ("1, 23.4, 108, 300");' in ps_text
    assert "nom_voltage : 0.4;" in ns_text and "nom_voltage : 400;" in ps_text
    assert '"0.022718, 0.0868603, 0.320847123, 0.85146"' in ns_text


def test_ten_digits_kept():
    assert NUMBER_FORMAT == "%.10g"
    header = read_library(CASES / "liberty_header_ps_ff.lib")
    text = write_text(build_library(load_case(), header))
    assert "capacitance : 3.333333333;" in text          # 3.3333333333e-15 F in fF, ten digits


def test_templates_from_first_table_and_only_built_groups(shipped_header):
    built = build_library(load_case(), shipped_header)
    templates = list(built.groups("lu_table_template"))
    assert [t.name for t in templates] == ["case_delay_3x4", "case_delay_2x3_scaled"]
    assert templates[1].complex("index_1").values == ["0.1, 12.3456789"]
    assert templates[0].attribute("variable_1").value == "input_net_transition"
    assert _kinds(built, set()) == {"operating_conditions", "lu_table_template", "cell", "pin",
                                    "timing", "cell_rise", "rise_transition", "cell_fall",
                                    "fall_transition"}
    assert built.attribute("comment").value == "pisublib test case: made-up tables"
    assert built.attribute("delay_model").value == "table_lookup"
    assert built.attribute("default_operating_conditions").value == "case_typ_0p40V_25C"


def test_split_write_of_built_library(tmp_path, shipped_header):
    built = build_library(load_case(), shipped_header)
    names = [p.name for p in write_split(built, tmp_path)]
    assert names == ["00_header.lib", "10_cell_000_case_nand2.lib", "10_cell_001_case_inv.lib",
                     "99_footer.lib"]
    assert merge_split(tmp_path) == write_text(built)


def _first_table(data: LibraryData) -> TableData:
    return data.cells[0].pins[2].arcs[0].tables["cell_rise"]


@pytest.mark.parametrize("garble, message", [
    (lambda d: _first_table(d).values[1].__setitem__(2, float("nan")), "not finite"),
    (lambda d: _first_table(d).values[2].pop(), "index sizes want 3 x 4"),
    (lambda d: _first_table(d).values.pop(), "index sizes want 3 x 4"),
    (lambda d: d.cells[1].pins[1].arcs[0].tables["cell_rise"].__setattr__("template", "case_delay_3x4"),
     "template case_delay_3x4 is 3x4 elsewhere, 2x3 here"),
    (lambda d: d.cells[0].pins[2].arcs[0].tables.__setitem__("rise_power", _first_table(d)),
     "not written"),
])
def test_bad_data_is_refused(garble, message, shipped_header):
    data = load_case()
    garble(data)
    with pytest.raises(LibertyError, match=message):
        build_library(data, shipped_header)


def test_header_without_threshold_is_refused(shipped_header):
    header = copy.copy(shipped_header)
    header.thresholds = {k: v for k, v in shipped_header.thresholds.items()
                         if k != "slew_upper_threshold_pct_fall"}
    with pytest.raises(LibertyError, match="no slew_upper_threshold_pct_fall"):
        build_library(load_case(), header)
