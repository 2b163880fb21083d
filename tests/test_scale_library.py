"""The libraries scale wrote, against the shipped typical header and their own record.

Thresholds, slew derate and units equal the shipped typical corner's; nom_voltage and the one
operating_conditions group give the supply scale wrote, at the nominal library's process and
temperature; the one delay template holds every index value of the shipped TIMING_DELAY_7x7ds1
(input transitions times the product of the 0.30 V library's stated factor and the factor scale
recorded), loads float for float; every table uses it; every output carries min_capacitance, a
value of its load index, and every cell its function, related_pin, timing_sense and timing_type;
lint finds nothing.
"""
from __future__ import annotations

import json
import re

import numpy as np
import pytest

from pisublib.kit import header
from pisublib.liberty.lint import lint
from pisublib.liberty.reader import read_library
from test_header_limits import SHIPPED_LOADS_PF, SHIPPED_SLEWS_NS, shipped  # noqa: F401 (a fixture)


@pytest.fixture(scope="module")
def scaled(scaled_libraries):
    return {v: read_library(p) for v, p in scaled_libraries.items()}


def test_header_values_are_the_shipped_ones(scaled, shipped):
    for vdd, lib in scaled.items():
        assert lib.thresholds == shipped.thresholds, vdd
        assert lib.slew_derate_from_library == shipped.slew_derate_from_library
        assert lib.units == shipped.units


def test_operating_point_is_the_supply_written(scaled):
    for vdd, lib in scaled.items():
        assert lib.nom_voltage == pytest.approx(vdd, abs=1e-12)
        assert lib.nom_temperature == 25.0 and lib.nom_process == 1.0
        assert len(lib.operating_conditions) == 1
        oc = next(iter(lib.operating_conditions.values()))
        assert (oc.voltage, oc.temperature, oc.process) == (pytest.approx(vdd), 25.0, 1.0)
        assert lib.default_operating_conditions == oc.name


def _factor_of_0p30(written_libraries) -> float:
    comment = read_library(written_libraries["0p30V"]).group.attribute("comment").value
    return float(re.search(r"shipped index x ([0-9.]+)", comment).group(1))


def test_the_template_holds_every_shipped_index_value(scaled, scaled_libraries, written_libraries):
    base = _factor_of_0p30(written_libraries)
    for vdd, lib in scaled.items():
        record = json.loads(scaled_libraries[vdd].with_suffix(".json").read_text())
        factor = base * record["slew_factor"]
        (tpl,) = [t for t in lib.templates.values() if t.variable_1 == "input_net_transition"]
        slews, loads = np.asarray(tpl.index_1), np.asarray(tpl.index_2)
        for s in SHIPPED_SLEWS_NS:
            assert np.min(np.abs(slews / (s * 1e-9 * factor) - 1)) < 1e-6, (vdd, s)
        for c in SHIPPED_LOADS_PF:
            assert np.min(np.abs(loads / (c * 1e-12) - 1)) < 1e-9, (vdd, c)
        for cell in lib.cells.values():
            for pin in cell.pins.values():
                for t in pin.timings:
                    for table in t.tables.values():
                        assert table.template == tpl.name
                        assert np.array_equal(table.index_1, slews) and np.array_equal(table.index_2, loads)


def test_every_output_declares_its_floor_and_every_arc_its_meaning(scaled):
    for vdd, lib in scaled.items():
        for cell in lib.cells.values():
            outs = [p for p in cell.pins.values() if p.direction == "output"]
            assert len(outs) == 1 and outs[0].function, cell.name
            out = outs[0]
            loads = next(iter(lib.templates.values())).index_2
            assert out.min_capacitance is not None
            assert np.min(np.abs(np.asarray(loads) - out.min_capacitance)) < 1e-21, (vdd, cell.name)
            assert out.max_capacitance == pytest.approx(float(loads[-1]))
            for t in out.timings:
                assert t.related_pin in cell.pins and t.timing_type == "combinational"
                assert t.timing_sense in ("positive_unate", "negative_unate"), (cell.name, t.timing_sense)


def test_lint_finds_nothing(scaled_libraries):
    for vdd, path in scaled_libraries.items():
        assert lint(path) == [], vdd


def test_the_shipped_thresholds_are_50_percent_and_20_80(shipped):
    th = header.thresholds(shipped)
    assert (th.input_rise, th.output_fall, th.slew_lower_rise, th.slew_upper_fall) == (0.5, 0.5, 0.2, 0.8)
