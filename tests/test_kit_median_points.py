"""The kit median at every shipped point, with the limit of the library's netlist kind.

judge_at_point judges a written library against the shipped file of its own point (its comment's
cornerMOSlv section, its nom_voltage and nom_temperature) at the specification's limit for the
netlist that made it: 10 % extracted, 25 % plain. The libraries here are small ones written to
tests' tmp folders by the project's own Liberty builder, their tables the shipped file's tables of
the cell times a known error pattern (test inputs only; no shipped table goes into an output), so
that each verdict's figure is known: just past each limit on each side, for both limits; one table
failing while the rest pass; a library judged against another point's file; a missing or garbled
library or shipped file. The side-by-side comparison of the report is tested on small hand-built
libraries whose values all differ.
"""
from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from pisublib.characterize.corner import Corner
from pisublib.kit import header
from pisublib.kit.paths import shipped_liberty
from pisublib.liberty.build import build_library
from pisublib.liberty.data import ArcData, CellData, LibraryData, PinData, TableData
from pisublib.liberty.library import Library
from pisublib.liberty.write import write_file
from pisublib.verify import kit_median as km
from pisublib.verify import kit_median_compare as kc
from test_kit_median import TABLE_KINDS, error_pattern, kit_library, kit_values, make_library, make_table

CELL = "sg13g2_nand2_1"
POINTS = {p.key: Corner(p.vdd, p.mos, p.temperature) for p in header.SHIPPED_POINTS}


def test_the_limits_are_the_specifications():
    """The specification's CI paragraph: 'median error at most 10% (extracted netlists) or 25% (plain)'."""
    assert km.LIMITS == {"plain": 0.25, "extracted": 0.10}
    assert km.gate_name("extracted") == "kit median (extracted netlists, 10 %)"
    assert km.gate_name("plain") == "kit median (plain netlists, 25 %)"
    with pytest.raises(ValueError, match="nokit"):
        km.gate_name("nokit")


# ---------------------------------------------------------------- written libraries at a point

def _table(t, factor: np.ndarray) -> TableData:
    return TableData("T", [float(x) for x in t.index_1], [float(x) for x in t.index_2],
                     (np.asarray(t.values) * factor).tolist())


def library_at(key: str, kind: str, error: float, sign: float = 1.0, only: tuple[str, str] | None = None,
               rest: float = 0.05) -> LibraryData:
    """CELL at the point of the shipped file `key`: every table the shipped one times
    (1 + sign x error_pattern(e)), e = error for the table `only` (related pin, type) or for every
    table when only is None, `rest` for the others. Written with the point's header and name."""
    shipped = header.point_library(key)
    cell = shipped.cells[CELL]
    corner = POINTS[key]
    out = next(p for p in cell.pins.values() if p.direction == "output")
    arcs = []
    for t in out.timings:
        tables = {}
        for table_kind in TABLE_KINDS:
            e = error if only is None or only == (t.related_pin, table_kind) else rest
            tables[table_kind] = _table(t.tables[table_kind], 1 + sign * error_pattern(e))
        arcs.append(ArcData(t.related_pin, t.timing_sense, t.timing_type, tables, t.when))
    pins = [PinData(p.name, "input", capacitance=2e-15) for p in cell.pins.values() if p.direction == "input"]
    pins.append(PinData(out.name, "output", function=out.function, arcs=arcs))
    name = corner.library_name(kind)
    comment = f"pisublib: test library, cornerMOSlv {corner.mos}, {corner.vdd:g} V, {corner.temperature:g} C, {kind}"
    return LibraryData(name, header.shipped_operating_point(shipped), [CellData(CELL, 1.0, pins)], comment)


def write(data: LibraryData, key: str, folder: Path) -> Path:
    return write_file(build_library(data, header.point_library(key)), folder / f"{data.name}.lib")


@pytest.mark.parametrize("key", ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C", "typ_1p50V_25C"])
@pytest.mark.parametrize("kind", ["plain", "extracted"])
@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["above_kit", "below_kit"])
@pytest.mark.parametrize("side", [0.001, -0.001], ids=["past", "within"])
def test_just_past_and_within_each_limit_at_each_point(key, kind, sign, side, tmp_path):
    limit = km.LIMITS[kind]
    lib = write(library_at(key, kind, limit + side, sign), key, tmp_path)
    result = km.judge_at_point(lib)
    assert (result.kind, result.limit) == (kind, limit)
    assert result.shipped == str(shipped_liberty(key))
    assert result.verdict.gate == km.gate_name(kind)
    assert all(r.problem is None and len(r.errors) == 49 for r in result.rows)
    assert result.verdict.worst_value == pytest.approx(limit + side, rel=1e-6)
    assert result.passed is (side < 0), result.verdict.summary()


@pytest.mark.parametrize("kind", ["plain", "extracted"])
@pytest.mark.parametrize("only", [("A", "cell_fall"), ("B", "rise_transition")])
def test_one_table_past_the_limit_fails_while_the_rest_pass(kind, only, tmp_path):
    limit = km.LIMITS[kind]
    key = "slow_1p08V_125C"
    lib = write(library_at(key, kind, limit + 0.001, only=only, rest=0.05), key, tmp_path)
    result = km.judge_at_point(lib)
    assert not result.passed
    assert result.verdict.failures == [f"{CELL} {only[0]}->Y {only[1]}: {limit + 0.001:.4g}"]
    within = write(library_at(key, kind, limit - 0.001, only=only, rest=0.05), key, tmp_path / "w")
    assert km.judge_at_point(within).passed


def test_an_extracted_library_at_12_percent_fails_where_a_plain_one_passes(tmp_path):
    """The limit follows the kind: the same tables pass as plain and fail as extracted."""
    key = "fast_1p32V_m40C"
    plain = km.judge_at_point(write(library_at(key, "plain", 0.12), key, tmp_path))
    extracted = km.judge_at_point(write(library_at(key, "extracted", 0.12), key, tmp_path))
    assert plain.passed and not extracted.passed


def test_each_library_is_judged_against_its_own_point(tmp_path):
    """A slow 1.08 V library made of the slow file's tables passes there; judged against the typical
    1.20 V file, whose tables are faster, it fails; and a shipped file of another point is refused."""
    key = "slow_1p08V_125C"
    lib = write(library_at(key, "plain", 0.0), key, tmp_path)
    assert km.judge_at_point(lib).passed
    typical = km.kit_median_rows(km.read_library(lib), header.point_library("typ_1p20V_25C"))
    assert not km.judge_kit_median(typical).passed
    refused = km.judge_at_point(lib, shipped=shipped_liberty("typ_1p20V_25C"))
    assert not refused.passed and "not the point slow_1p08V_125C" in refused.verdict.failures[0]


def test_a_kind_that_disagrees_with_the_name_fails(tmp_path):
    key = "typ_1p20V_25C"
    lib = write(library_at(key, "plain", 0.0), key, tmp_path)
    assert km.judge_at_point(lib, kind="plain").passed
    result = km.judge_at_point(lib, kind="extracted")
    assert not result.passed and "its name says plain" in result.verdict.failures[0]


def test_a_library_at_no_shipped_point_fails(tmp_path):
    key = "typ_1p20V_25C"
    data = library_at(key, "plain", 0.0)
    data.name = Corner(0.30).liberty_name
    data.corner.voltage = 0.30
    lib = write_file(build_library(data, header.point_library(key)), tmp_path / "x.lib")
    assert "nom_voltage : 0.3;" in lib.read_text()
    result = km.judge_at_point(lib)
    assert not result.passed and "none of the kit's shipped points" in result.verdict.failures[0]


def test_a_missing_library_fails(tmp_path):
    result = km.judge_at_point(tmp_path / "no_such.lib")
    assert not result.passed and "no_such.lib" in result.verdict.failures[0]


def test_a_garbled_library_fails(tmp_path):
    key = "typ_1p50V_25C"
    lib = write(library_at(key, "plain", 0.0), key, tmp_path)
    lib.write_text(lib.read_text().replace("cell_rise (T) {", "cell_rise (T) {{", 1))
    result = km.judge_at_point(lib)
    assert not result.passed and result.verdict.failures


def test_a_library_without_its_section_fails(tmp_path):
    key = "typ_1p50V_25C"
    lib = write(library_at(key, "plain", 0.0), key, tmp_path)
    lib.write_text(lib.read_text().replace("cornerMOSlv mos_tt", "corner unknown"))
    result = km.judge_at_point(lib)
    assert not result.passed and "cornerMOSlv" in result.verdict.failures[0]


@pytest.mark.parametrize("how", ["missing", "garbled", "emptied"])
def test_a_missing_or_garbled_shipped_file_fails(how, tmp_path):
    key = "slow_1p08V_125C"
    lib = write(library_at(key, "extracted", 0.0), key, tmp_path)
    shipped = tmp_path / "shipped.lib"
    text = shipped_liberty(key).read_text()
    if how == "garbled":
        shipped.write_text(text.replace("library (", "library ((", 1))
    elif how == "emptied":
        shipped.write_text(re.sub(r"\n  cell \(.*", "\n}\n", text, count=1, flags=re.S))
    result = km.judge_at_point(lib, shipped=shipped)
    assert not result.passed
    if how == "emptied":
        assert any("cell not in" in f for f in result.verdict.failures)


# ---------------------------------------------------------------- plain and extracted side by side

SLEWS = np.array([18.6, 96.6, 174, 329.4, 640.8, 1263, 2507.4]) * 1e-12
LOADS = np.array([1, 23.4, 39, 64.8, 108, 180, 300]) * 1e-15


def _ratio(kind: str, arc: int) -> np.ndarray:
    """Extracted over plain: every node different, 1.01 to about 1.30 (greatest at the last node)."""
    i, j = np.meshgrid(np.arange(7), np.arange(7), indexing="ij")
    return 1.01 + 0.004 * (7 * i + j) + 0.001 * arc + 0.0003 * TABLE_KINDS.index(kind)


def pair(extra_plain_load: bool = False):
    """(plain, extracted, kit): plain = kit x 1.10 everywhere (median error 10 %), extracted = plain x
    _ratio; the plain tables may hold an inserted load (2.8 fF) the extracted ones lack."""
    def plain_tables(cell, pin, kind, arc):
        values = kit_values(kind, arc) * 1.10
        if not extra_plain_load:
            return make_table(kind, values)
        loads = np.sort(np.append(LOADS, 2.8e-15))
        out = np.insert(values, 1, 1e3 * values[:, 0], axis=1)      # far off: must not enter a ratio
        return make_table(kind, out, SLEWS, loads)

    def extracted_tables(cell, pin, kind, arc):
        return make_table(kind, kit_values(kind, arc) * 1.10 * _ratio(kind, arc))
    return make_library("plain", plain_tables), make_library("extracted", extracted_tables), kit_library()


def test_side_by_side_figures():
    plain, extracted, kit = pair()
    rows = kc.side_by_side(plain, extracted, kit)
    assert len(rows) == 5 * 4 and all(r.problem is None for r in rows)
    for r in rows:
        arc = ["c_inv A", "c_nand A", "c_nand B", "c_nor A", "c_nor B"].index(f"{r.cell} {r.related_pin}")
        expected = _ratio(r.kind, arc)
        assert r.plain == pytest.approx(0.10, rel=1e-9)
        errors = np.abs(1.10 * expected - 1)
        assert r.extracted == pytest.approx(float(np.median(errors)), rel=1e-9)
        assert r.shared_nodes == 49
        assert r.ratio_median == pytest.approx(float(np.median(expected)), rel=1e-12)
        assert r.ratio_least == pytest.approx(float(expected.min()), rel=1e-12)
        assert r.ratio_greatest == pytest.approx(float(expected.max()), rel=1e-12)
        assert r.ratio_least < r.ratio_median < r.ratio_greatest


def test_side_by_side_least_and_greatest_in_both_orders():
    """With the libraries swapped every ratio inverts: the least becomes 1 / the greatest; a
    comparison that swapped min and max would fail one of the two orders."""
    plain, extracted, kit = pair()
    forward = kc.side_by_side(plain, extracted, kit)
    backward = kc.side_by_side(extracted, plain, kit)
    for f, b in zip(forward, backward):
        assert f.label == b.label
        assert b.ratio_least == pytest.approx(1 / f.ratio_greatest, rel=1e-12)
        assert b.ratio_greatest == pytest.approx(1 / f.ratio_least, rel=1e-12)
        assert b.ratio_least < 1 < f.ratio_least
        assert (b.plain, b.extracted) == (f.extracted, f.plain)


def test_side_by_side_ratio_only_at_shared_nodes():
    plain, extracted, kit = pair(extra_plain_load=True)
    rows = kc.side_by_side(plain, extracted, kit)
    assert all(r.problem is None and r.shared_nodes == 49 for r in rows)
    assert max(r.ratio_greatest for r in rows) < 1.4


def test_side_by_side_a_table_on_one_side_only_is_a_problem():
    plain, extracted, kit = pair()
    del extracted.cells["c_nor"].pins["Y"].timings[1].tables["fall_transition"]
    rows = kc.side_by_side(plain, extracted, kit)
    bad = [r for r in rows if r.problem]
    assert [r.label for r in bad] == ["c_nor B->Y fall_transition"]
    assert math.isnan(bad[0].ratio_median) and math.isnan(bad[0].extracted)


def test_comparison_section_names_the_run_and_both_libraries(tmp_path):
    key = "typ_1p20V_25C"
    plain = write(library_at(key, "plain", 0.05), key, tmp_path)
    extracted = write(library_at(key, "extracted", 0.08), key, tmp_path)
    section = kc.comparison_section(plain, extracted, shipped_liberty(key), "the run of this test")
    assert section["title"].endswith("sg13g2_stdcell_typ_1p20V_25C")
    text = section["text"]
    assert "the run of this test" in text and "sg13g2_pisublib_extracted_tt_1p20V_25C" in text
    rows = [line for line in text.splitlines() if line.startswith(f"| {CELL}")]
    assert len(rows) == 2 * 4
    assert all("| 5.0 % | 8.0 % |" in line for line in rows), rows


# ---------------------------------------------------------------- the leave-out by kit median

@pytest.mark.parametrize("kind", ["plain", "extracted"])
@pytest.mark.parametrize("side", [0.001, -0.001], ids=["past", "within"])
def test_the_leave_out_takes_the_arc_of_a_table_just_past_the_limit(kind, side, tmp_path):
    """flow.check_candidate's decision (km.arcs_past_limit): the arc (cell, pin, when, output edge)
    of a table just past its kind's limit is left out, one just within is kept; the others stay."""
    limit = km.LIMITS[kind]
    key = "slow_1p08V_125C"
    lib = km.read_library(write(library_at(key, kind, limit + side, only=("A", "cell_fall"), rest=0.05), key,
                                tmp_path))
    past = km.arcs_past_limit(km.kit_median_rows(lib, header.point_library(key)), limit)
    if side > 0:
        assert list(past) == [(CELL, "A", "", "fall")]
        assert past[(CELL, "A", "", "fall")].median == pytest.approx(limit + side, rel=1e-6)
    else:
        assert past == {}


@pytest.mark.parametrize("order", [("cell_fall", "fall_transition"), ("fall_transition", "cell_fall")])
def test_the_leave_out_names_the_greatest_table_of_an_arc_in_either_order(order, tmp_path):
    """Two tables of one arc past the limit, by 0.2 and 0.3: the record names the greater, whichever
    comes first."""
    key = "typ_1p20V_25C"
    lib = km.read_library(write(library_at(key, "extracted", 0.0), key, tmp_path))
    rows = km.kit_median_rows(lib, header.point_library(key))
    picked = [r for r in rows if r.related_pin == "A" and r.kind in order]
    rest = [r for r in rows if r not in picked]
    first, second = sorted(picked, key=lambda r: order.index(r.kind))
    faked = [dataclasses.replace(first, errors=(0.2,)), dataclasses.replace(second, errors=(0.3,))]
    past = km.arcs_past_limit(rest + faked, 0.10)
    assert past[(CELL, "A", "", "fall")].kind == second.kind
    assert past[(CELL, "A", "", "fall")].median == 0.3


def test_a_left_out_arc_is_not_judged_and_one_written_although_left_out_fails(tmp_path):
    """The gate on the written library takes the record's left-out arcs: with the failing arc's
    tables removed (liberty.data.without_arcs, as the job writes it) and the arc on the list, it
    passes; with the list empty it fails on the absent tables; with the arc on the list but its
    tables written, it fails naming it."""
    from pisublib.liberty.data import without_arcs

    key = "typ_1p20V_25C"
    data = library_at(key, "extracted", 0.101, only=("B", "cell_rise"), rest=0.05)
    arc = (CELL, "B", "", "rise")
    written = write(without_arcs(data, {arc}), key, tmp_path)
    assert km.judge_at_point(written, left_out={arc}).passed
    missing = km.judge_at_point(written)
    assert not missing.passed and any("no cell_rise table in the written library" in f or "B->Y" in f
                                      for f in missing.verdict.failures), missing.verdict.failures
    kept = write(data, key, tmp_path / "kept")
    both = km.judge_at_point(kept, left_out={arc})
    assert not both.passed
    assert any("left out by the job's record, yet written" in f for f in both.verdict.failures), both.verdict.failures


@pytest.mark.parametrize("kind", ["plain", "extracted"])
def test_the_main_job_leaves_out_by_its_netlist_kinds_limit_and_records_it(kind, tmp_path):
    """flow.kit_median_misses at a shipped point, 12 % on one table: extracted (10 %) leaves that arc
    out, plain (25 %) keeps it; the record names the table, its median and the limit; off the points
    (0.30 V) nothing is decided."""
    from pisublib import flow

    key = "fast_1p32V_m40C"
    point = POINTS[key]
    cfg = flow.JobConfig(mos=point.mos, temperature=point.temperature, build=tmp_path,
                         netlist=tmp_path / "x.spice", netlist_kind=kind)
    lib = km.read_library(write(library_at(key, kind, 0.12, only=("A", "rise_transition"), rest=0.05), key, tmp_path))
    missed = flow.kit_median_misses(cfg, lib, header.point_library(key), point)
    if kind == "extracted":
        assert list(missed) == [(CELL, "A", "", "rise")]
        record = flow.kit_miss_record(lib.name, (CELL, "A", "", "rise"), missed[(CELL, "A", "", "rise")], 0.10)
        assert (record["relative_error"], record["allowed"], record["check"]) == (pytest.approx(0.12, rel=1e-6), 0.10,
                                                                                 "kit median")
        assert record["table"] == f"{CELL} A->Y rise_transition"
    else:
        assert missed == {}
    assert flow.kit_median_misses(cfg, lib, header.point_library("typ_1p20V_25C"), Corner(0.30)) == {}
