"""The libraries scale wrote, against the shipped typical header, their reference and their record.

Thresholds, slew derate and units equal the shipped typical corner's; nom_voltage and the one
operating_conditions group give the supply scale wrote, at the nominal library's process and
temperature. Each family of cells (the cells that share a load index in the shipped file:
sg13g2_buf_8 has its own, up to 2.4 pF) has one delay template, named with the family's suffix, that
holds every value of the shipped delay template's input-transition index (times the product of the
0.30 V library's stated factor and the factor scale recorded) and every value of the family's
shipped load index, float for float; every table of a cell uses its family's template, the one its
record names. Every output carries min_capacitance, a value of its own load index, and its
function; every timing group is the reference's group of the same related pin and when, with its
timing_sense and timing_type, holding the output edges the leave-out list does not name; a group's
timing_sense is its states' common sense, non_unate where they differ. Lint finds nothing.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np
import pytest

from pisublib.characterize import families
from pisublib.characterize.arcs import states_of_group
from pisublib.characterize.corner import Corner
from pisublib.kit import header
from pisublib.liberty.lint import lint
from pisublib.liberty.reader import read_library
from test_header_limits import SHIPPED_LOADS_PF, SHIPPED_SLEWS_NS, shipped  # noqa: F401 (a fixture)

EDGES = ("rise", "fall")
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def scaled(scaled_libraries):
    return {v: read_library(p) for v, p in scaled_libraries.items()}


@pytest.fixture(scope="module")
def records(scaled_libraries):
    return {v: json.loads(p.with_suffix(".json").read_text()) for v, p in scaled_libraries.items()}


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


def _cell_templates(cell) -> set[str]:
    return {table.template for pin in cell.pins.values() for t in pin.timings for table in t.tables.values()}


def _output(cell):
    outs = [p for p in cell.pins.values() if p.direction == "output"]
    assert len(outs) == 1 and outs[0].function, cell.name
    return outs[0]


def test_the_cells_written_are_the_records_cells_not_left_out(scaled, records):
    for vdd, lib in scaled.items():
        kept = [c["cell"] for c in records[vdd]["cells"] if not c["left_out"]]
        assert sorted(lib.cells) == sorted(kept), vdd
        assert all(c["reason"] for c in records[vdd]["cells"] if c["left_out"]), vdd


def test_each_familys_template_holds_every_shipped_index_value(scaled, records, written_libraries, shipped):
    base = _factor_of_0p30(written_libraries)
    shipped_loads = tuple(float(x) for x in header.delay_template(shipped).index_2)
    for vdd, lib in scaled.items():
        record = records[vdd]
        factor = base * record["slew_factor"]
        grids = {g["template"]: g for g in record["grids"]}
        assert set(grids) == {t.name for t in lib.templates.values() if t.variable_1 == "input_net_transition"}, vdd
        named = {c["cell"]: c["template"] for c in record["cells"]}
        for cell in lib.cells.values():
            used = _cell_templates(cell)
            assert used == {named[cell.name]} or (not used and not _groups(cell)), (vdd, cell.name, used)
            if not used:
                continue                     # every edge of every group left out: no table to read
            tpl = lib.templates[named[cell.name]]
            slews, loads = np.asarray(tpl.index_1), np.asarray(tpl.index_2)
            assert np.allclose(slews, grids[tpl.name]["slews"], rtol=1e-6, atol=0)
            assert np.allclose(loads, grids[tpl.name]["loads"], rtol=1e-6, atol=0)
            for s in SHIPPED_SLEWS_NS:
                assert np.min(np.abs(slews / (s * 1e-9 * factor) - 1)) < 1e-6, (vdd, cell.name, s)
            own_loads = header.cell_loads(shipped, cell.name)
            for c in own_loads:
                assert np.min(np.abs(loads / c - 1)) < 1e-9, (vdd, cell.name, c)
            family = families.family_name(own_loads, shipped_loads)
            assert tpl.name.endswith(f"_{Corner(vdd).label}" + (f"_{family}" if family else "")), (tpl.name, family)
            for pin in cell.pins.values():
                for t in pin.timings:
                    for table in t.tables.values():
                        assert np.array_equal(table.index_1, slews) and np.array_equal(table.index_2, loads)


def test_the_small_cells_family_holds_the_shipped_delay_templates_loads(scaled, records):
    for vdd, lib in scaled.items():
        small = [lib.templates[c["template"]] for c in records[vdd]["cells"]
                 if not c["left_out"] and c["cell"] != "sg13g2_buf_8"]
        assert small, vdd
        for tpl in small:
            for c in SHIPPED_LOADS_PF:
                assert np.min(np.abs(np.asarray(tpl.index_2) / (c * 1e-12) - 1)) < 1e-9, (vdd, tpl.name, c)


def test_every_output_declares_its_floor_on_its_own_load_index(scaled, records):
    for vdd, lib in scaled.items():
        named = {c["cell"]: c for c in records[vdd]["cells"]}
        grids = {g["template"]: g for g in records[vdd]["grids"]}
        for cell in lib.cells.values():
            out = _output(cell)
            loads = np.asarray(grids[named[cell.name]["template"]]["loads"])
            assert out.min_capacitance is not None
            assert np.min(np.abs(loads / out.min_capacitance - 1)) < 1e-6, (vdd, cell.name)
            assert out.min_capacitance == pytest.approx(named[cell.name]["floor"], rel=1e-6)
            assert out.max_capacitance == pytest.approx(float(loads[-1]), rel=1e-6)


def test_every_group_reads_as_its_states_and_carries_their_sense(scaled):
    for vdd, lib in scaled.items():
        for cell in lib.cells.values():
            out = _output(cell)
            inputs = [p.name for p in cell.pins.values() if p.direction == "input"]
            for t in out.timings:
                assert t.related_pin in inputs and t.timing_type == "combinational", (cell.name, t.related_pin)
                group = states_of_group(cell.name, out.function, inputs, out.name, t.related_pin,
                                        t.timing_sense, t.when)
                senses = {s.sense for s in group.states}
                assert t.timing_sense == (senses.pop() if len(senses) == 1 else "non_unate"), \
                    (vdd, cell.name, t.related_pin, t.when, t.timing_sense)


def _groups(cell) -> dict[tuple[str, str], tuple]:
    """(related pin, when or '') -> (timing_sense, timing_type, output edges with both tables)."""
    out = {}
    for t in _output(cell).timings:
        key = (t.related_pin, t.when or "")
        assert key not in out, (cell.name, key)
        edges = tuple(e for e in EDGES if {f"cell_{e}", f"{e}_transition"} <= set(t.tables))
        out[key] = (t.timing_sense, t.timing_type, edges)
    return out


def test_every_group_is_the_top_references_less_the_left_out_edges(scaled, records, build_dir):
    for vdd, lib in scaled.items():
        record = records[vdd]
        # the record names each reference as make passed it (relative to the project: build/lib/...);
        # read the one of this build's lib folder of that name
        refs = [read_library(build_dir / "lib" / Path(p).name) for p in record["references"]]
        top = max(refs, key=lambda r: r.nom_voltage)
        left_out = {tuple(k) for k in record["left_out"]}
        assert all(len(k) == 4 for k in left_out), vdd
        for cell in lib.cells.values():
            expected = {}
            for key, (sense, kind, edges) in _groups(top.cells[cell.name]).items():
                kept = tuple(e for e in edges if (cell.name, *key, e) not in left_out)
                if kept:
                    expected[key] = (sense, kind, kept)
            assert _groups(cell) == expected, (vdd, cell.name)


def test_lint_finds_nothing(scaled_libraries):
    for vdd, path in scaled_libraries.items():
        assert lint(path) == [], vdd


def test_the_shipped_thresholds_are_50_percent_and_20_80(shipped):
    th = header.thresholds(shipped)
    assert (th.input_rise, th.output_fall, th.slew_lower_rise, th.slew_upper_fall) == (0.5, 0.5, 0.2, 0.8)
