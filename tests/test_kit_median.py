"""Kit-median gate: the written 1.20 V library against the shipped typical corner, and its verdict.

The real gate runs on the library the main job wrote; the synthetic cases are
small Library objects built here: the median just past the specification's
25 % limit on each side (ours above and below the kit), for every table at
once and for a single table while the rest pass (its type's pooled median then
passes), a single table type failing while the rest pass, written tables that
hold more index values than the shipped ones (compared at the shipped nodes
only) or miss a shipped value, removed, garbled and mis-gridded input, an
unreadable `when`, and the median on unequal inputs in both orders.
"""
from __future__ import annotations

import copy
import math
import re

import numpy as np
import pytest

from pisublib import flow
from pisublib.kit.paths import shipped_liberty
from pisublib.liberty.library import Cell, Library, Pin, Table, Timing, Units
from pisublib.liberty.reader import read_library
from pisublib.verify import gates
from pisublib.verify.kit_median import (KIT_MEDIAN_LIMIT, TABLE_KINDS, describe, judge_kit_median,
                                        kind_medians, kit_median_rows)

SLEWS = np.array([18.6, 96.6, 174, 329.4, 640.8, 1263, 2507.4]) * 1e-12
LOADS = np.array([1, 23.4, 39, 64.8, 108, 180, 300]) * 1e-15
UNITS = Units(1e-9, 1e-12, 1.0, 1e-6, 1e-12, 1e3)
# (cell, inputs, function); five timing groups in all, so each type pools 5 x 49 points
CELLS = (("c_inv", ("A",), "!A"), ("c_nand", ("A", "B"), "!(A*B)"), ("c_nor", ("A", "B"), "!(A+B)"))
ARCS = ("c_inv A->Y", "c_nand A->Y", "c_nand B->Y", "c_nor A->Y", "c_nor B->Y")     # in CELLS order


# ---------------------------------------------------------------- synthetic libraries

def kit_values(kind: str, arc: int) -> np.ndarray:
    """A table whose corners all differ, distinct per type and arc (seconds)."""
    i, j = np.meshgrid(np.arange(7), np.arange(7), indexing="ij")
    return (10 + 3 * TABLE_KINDS.index(kind) + arc + 7 * i + 2.3 * j + 0.4 * i * j) * 1e-12


def make_table(kind: str, values: np.ndarray, slews=SLEWS, loads=LOADS) -> Table:
    return Table(kind, "T7x7", "input_net_transition", "total_output_net_capacitance",
                 np.array(slews, dtype=float), np.array(loads, dtype=float), np.array(values, dtype=float))


def make_library(name: str, tables) -> Library:
    """tables(cell, pin, kind, arc_number) -> Table or None (None leaves the table out)."""
    cells, arc = {}, 0
    for cell_name, inputs, function in CELLS:
        cell = Cell(cell_name, 1.0)
        for pin in inputs:
            cell.pins[pin] = Pin(pin, "input")
        out = Pin("Y", "output", function=function)
        for pin in inputs:
            t = Timing(pin, "negative_unate", "combinational")
            for kind in TABLE_KINDS:
                table = tables(cell_name, pin, kind, arc)
                if table is not None:
                    t.tables[kind] = table
            out.timings.append(t)
            arc += 1
        cell.pins["Y"] = out
        cells[cell_name] = cell
    return Library(name, f"{name}.lib", UNITS, {}, 1.0, 1.0, 25.0, 1.2, {}, None, {}, cells)


def kit_library() -> Library:
    return make_library("kit", lambda c, p, kind, arc: make_table(kind, kit_values(kind, arc)))


def error_pattern(target: float) -> np.ndarray:
    """49 relative errors: 24 at 0, 24 at 0.9 and one (mid-table) at target; the median is target.

    A gate that took the greatest error would fail at 24.9 %; one that took the least would pass
    at 25.1 %.
    """
    e = np.array([0.0] * 24 + [target] + [0.9] * 24)
    return np.roll(e, 17).reshape(7, 7)


def ours_library(errors: dict[str, float], sign: float = 1.0) -> Library:
    """Written-library stand-in: kit x (1 + sign x error pattern), with each type's target."""
    def tables(cell, pin, kind, arc):
        return make_table(kind, kit_values(kind, arc) * (1 + sign * error_pattern(errors[kind])))
    return make_library("ours", tables)


def verdict_for(ours: Library, kit: Library | None = None) -> gates.Verdict:
    return judge_kit_median(kit_median_rows(ours, kit or kit_library()))


def every(target: float) -> dict[str, float]:
    return {kind: target for kind in TABLE_KINDS}


# ---------------------------------------------------------------- the real gate

@pytest.fixture(scope="module")
def real_rows(written_libraries):
    ours = read_library(written_libraries["1p20V"])
    kit = read_library(shipped_liberty("typ_1p20V_25C"))
    return ours, kit, kit_median_rows(ours, kit)


def test_written_library_meets_kit_median(real_rows):
    ours, _, rows = real_rows
    verdict = judge_kit_median(rows)
    print("\n" + describe(rows, verdict))
    assert {r.cell for r in rows} == set(ours.cells) == set(flow.DEFAULT_CELLS)
    assert {r.kind for r in rows} == set(TABLE_KINDS)
    assert all(r.problem is None and len(r.errors) == 49 for r in rows), \
        [f"{r.label}: {r.problem}" for r in rows if r.problem]
    assert [k.kind for k in kind_medians(rows)] == list(TABLE_KINDS)
    assert verdict.passed, verdict.summary()


def test_limit_is_the_specifications():
    assert KIT_MEDIAN_LIMIT == 0.25


def _text_garbled(path, tmp_path, old_pattern, new, name):
    text = path.read_text()
    garbled, count = re.subn(old_pattern, new, text, count=1, flags=re.S)
    assert count == 1, old_pattern
    out = tmp_path / name
    out.write_text(garbled)
    return read_library(out)


def test_written_library_with_a_table_removed_fails(real_rows, written_libraries, tmp_path):
    _, kit, _ = real_rows
    ours = _text_garbled(written_libraries["1p20V"], tmp_path,
                         r"\n( *)rise_transition \(.*?\n\1\}", "", "removed.lib")
    verdict = judge_kit_median(kit_median_rows(ours, kit))
    assert not verdict.passed
    assert any("no rise_transition table in the written library" in f for f in verdict.failures)


def test_written_library_with_a_nan_value_fails(real_rows, written_libraries, tmp_path):
    _, kit, _ = real_rows
    ours = _text_garbled(written_libraries["1p20V"], tmp_path,
                         r'(cell_fall \(.*?values \( \\\n\s*")[0-9.eE+-]+', r"\1nan", "nan.lib")
    verdict = judge_kit_median(kit_median_rows(ours, kit))
    assert not verdict.passed
    assert any("a value is not finite" in f for f in verdict.failures)
    assert any(f.startswith("cell_fall: nan") for f in verdict.failures)


def test_written_library_with_a_shifted_grid_fails(real_rows):
    """A shipped index value moved by 1 % in one written table: that table lacks a shipped node."""
    ours, kit, _ = real_rows
    ours = copy.deepcopy(ours)
    cell = next(iter(ours.cells.values()))
    timing = next(t for p in cell.pins.values() for t in p.timings)
    table = timing.tables["cell_rise"]
    shipped_value = float(kit.templates["TIMING_DELAY_7x7ds1"].index_2[3])
    (k,) = [k for k, v in enumerate(table.index_2) if v == shipped_value]
    table.index_2[k] *= 1.01
    verdict = judge_kit_median(kit_median_rows(ours, kit))
    assert not verdict.passed
    assert any("index_2" in f and "cell_rise" in f for f in verdict.failures), verdict.failures


TWO_INPUT = ("sg13g2_nand2_1", "sg13g2_nor2_1")


@pytest.mark.parametrize("cell", TWO_INPUT)
def test_written_library_with_a_swapped_sense_fails(real_rows, cell):
    ours, kit, _ = real_rows
    ours = copy.deepcopy(ours)
    timing = next(t for p in ours.cells[cell].pins.values() for t in p.timings)
    timing.timing_sense = "positive_unate"
    verdict = judge_kit_median(kit_median_rows(ours, kit))
    assert not verdict.passed
    assert any("timing_sense positive_unate differs" in f for f in verdict.failures)
    assert all(f.startswith(cell) for f in verdict.failures if "differs" in f)


@pytest.mark.parametrize("cell", TWO_INPUT)
def test_written_library_with_an_arc_removed_fails(real_rows, cell):
    ours, kit, _ = real_rows
    ours = copy.deepcopy(ours)
    out = ours.cells[cell].pins["Y"]
    out.timings = [t for t in out.timings if t.related_pin != "B"]
    verdict = judge_kit_median(kit_median_rows(ours, kit))
    assert not verdict.passed
    named = [f for f in verdict.failures if "->" in f]
    assert named and all(f.startswith(f"{cell} B->Y") and "arc in the kit, not in the written library" in f
                         for f in named)


# ---------------------------------------------------------------- just past the limit, each side

@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["ours_above_kit", "ours_below_kit"])
@pytest.mark.parametrize("target, passes", [(0.251, False), (0.249, True)])
def test_median_just_past_the_limit(sign, target, passes):
    rows = kit_median_rows(ours_library(every(target), sign), kit_library())
    medians = kind_medians(rows)
    assert [k.kind for k in medians] == list(TABLE_KINDS)
    for k in medians:
        assert k.tables == 5 and k.points == 245
        assert k.median == pytest.approx(target, rel=1e-9)
    verdict = judge_kit_median(rows)
    assert verdict.passed is passes, verdict.summary()


@pytest.mark.parametrize("failing", TABLE_KINDS)
def test_single_table_type_fails_while_the_rest_pass(failing):
    errors = every(0.10) | {failing: 0.251}
    verdict = verdict_for(ours_library(errors))
    assert not verdict.passed
    # the type's pooled median, then each of its five tables' own medians; nothing of another type
    assert len(verdict.failures) == 6 and verdict.failures[0].startswith(f"{failing}: 0.251")
    assert sorted(verdict.failures[1:]) == sorted(f"{arc} {failing}: 0.251" for arc in ARCS)
    assert verdict.worst.kind == failing
    assert verdict_for(ours_library(every(0.10) | {failing: 0.249})).passed


def single_table_library(target: float, sign: float, where=("c_nand", "B", "cell_fall")) -> Library:
    """Every table at the 10 % pattern except the one at `where`, at `target`."""
    def tables(cell, pin, kind, arc):
        error = target if (cell, pin, kind) == where else 0.10
        return make_table(kind, kit_values(kind, arc) * (1 + sign * error_pattern(error)))
    return make_library("ours", tables)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["ours_above_kit", "ours_below_kit"])
@pytest.mark.parametrize("where", [("c_inv", "A", "rise_transition"), ("c_nand", "B", "cell_fall"),
                                   ("c_nor", "A", "cell_rise")])
def test_single_table_just_past_the_limit_fails_while_its_type_passes(sign, where):
    rows = kit_median_rows(single_table_library(0.251, sign, where), kit_library())
    # pooled over the type, the one table hides: 120 nodes at 0, 120 at 0.9, four at 0.10 and one at 0.251
    pooled = {k.kind: k.median for k in kind_medians(rows)}
    assert pooled[where[2]] == pytest.approx(0.10, rel=1e-9)
    verdict = judge_kit_median(rows)
    assert not verdict.passed
    assert verdict.failures == [f"{where[0]} {where[1]}->Y {where[2]}: 0.251"]
    assert verdict.worst.label == f"{where[0]} {where[1]}->Y {where[2]}"
    assert verdict.worst_value == pytest.approx(0.251, rel=1e-9)
    assert judge_kit_median(kit_median_rows(single_table_library(0.249, sign, where), kit_library())).passed


def test_one_table_off_by_a_factor_of_two_fails():
    def tables(cell, pin, kind, arc):
        factor = 2.0 if (cell, pin, kind) == ("c_inv", "A", "cell_rise") else 1.0
        return make_table(kind, kit_values(kind, arc) * factor)
    verdict = verdict_for(make_library("ours", tables))
    assert not verdict.passed
    assert verdict.failures == ["c_inv A->Y cell_rise: 1"]


# ---------------------------------------------------------------- written tables with more index values

# inserted values lie strictly between shipped ones: one before the second shipped slew, two in the
# first load interval, one in the last
EXTRA_SLEWS = np.array([50.0]) * 1e-12
EXTRA_LOADS = np.array([2.8, 8.2, 200.0]) * 1e-15


def refined(values: np.ndarray, slews=SLEWS, loads=LOADS, inserted: float = 1e3):
    """A written table on the shipped index values plus EXTRA_*: the shipped values at the shipped
    nodes, `inserted` x the mean value at every inserted node (so an inserted node that entered the
    comparison would fail it)."""
    all_slews = np.sort(np.concatenate([slews, EXTRA_SLEWS]))
    all_loads = np.sort(np.concatenate([loads, EXTRA_LOADS]))
    out = np.full((len(all_slews), len(all_loads)), inserted * float(np.mean(values)))
    rows = [int(np.flatnonzero(all_slews == v)[0]) for v in slews]
    cols = [int(np.flatnonzero(all_loads == v)[0]) for v in loads]
    out[np.ix_(rows, cols)] = values
    return all_slews, all_loads, out


@pytest.mark.parametrize("target, passes", [(0.251, False), (0.249, True)])
def test_written_table_with_extra_rows_and_columns_is_compared_at_the_shipped_nodes(target, passes):
    def tables(cell, pin, kind, arc):
        slews, loads, values = refined(kit_values(kind, arc) * (1 + error_pattern(target)))
        return make_table(kind, values, slews, loads)
    ours = make_library("ours", tables)
    table = ours.cells["c_inv"].pins["Y"].timings[0].tables["cell_rise"]
    assert table.values.shape == (8, 10)
    rows = kit_median_rows(ours, kit_library())
    assert all(r.problem is None and len(r.errors) == 49 for r in rows)
    for r in rows:
        assert r.median == pytest.approx(target, rel=1e-9)
        assert sorted(r.errors) == pytest.approx(sorted(error_pattern(target).ravel()), abs=1e-12)
    assert judge_kit_median(rows).passed is passes


def test_written_index_within_1e9_of_the_shipped_values_is_matched():
    def tables(cell, pin, kind, arc):
        slews, loads, values = refined(kit_values(kind, arc))
        return make_table(kind, values, slews * (1 + 1e-12), loads * (1 - 1e-12))
    verdict = verdict_for(make_library("ours", tables))
    assert verdict.passed and verdict.worst_value == 0.0


@pytest.mark.parametrize("axis, dropped", [("index_1", 0), ("index_1", 6), ("index_2", 3)])
def test_written_table_missing_a_shipped_value_fails_naming_it(axis, dropped):
    def tables(cell, pin, kind, arc):
        slews, loads, values = refined(kit_values(kind, arc))
        if (cell, pin, kind) == ("c_nand", "A", "fall_transition"):
            if axis == "index_1":
                position = int(np.flatnonzero(slews == SLEWS[dropped])[0])
                slews = slews.copy()
                slews[position] *= 1.001
            else:
                keep = loads != LOADS[dropped]
                loads, values = loads[keep], values[:, keep]
        return make_table(kind, values, slews, loads)
    verdict = verdict_for(make_library("ours", tables))
    assert not verdict.passed
    shipped = (SLEWS if axis == "index_1" else LOADS)[dropped]
    expected = f"c_nand A->Y fall_transition: {axis} differs: the shipped value {shipped:.9g} is not in"
    assert [f for f in verdict.failures if "differs" in f] == [
        f for f in verdict.failures if f.startswith(expected)]
    assert len([f for f in verdict.failures if f.startswith(expected)]) == 1


def test_exact_copy_passes_with_zero_median():
    verdict = verdict_for(kit_library())
    assert verdict.passed and verdict.worst_value == 0.0


# ---------------------------------------------------------------- removed, garbled, mis-gridded

def test_removed_table_fails():
    def tables(cell, pin, kind, arc):
        if (cell, pin, kind) == ("c_nand", "B", "fall_transition"):
            return None
        return make_table(kind, kit_values(kind, arc))
    verdict = verdict_for(make_library("ours", tables))
    assert not verdict.passed
    assert "c_nand B->Y fall_transition: no fall_transition table in the written library" in verdict.failures


def test_table_missing_from_the_kit_fails():
    def tables(cell, pin, kind, arc):
        if (cell, pin, kind) == ("c_inv", "A", "cell_rise"):
            return None
        return make_table(kind, kit_values(kind, arc))
    verdict = verdict_for(kit_library(), make_library("kit", tables))
    assert not verdict.passed
    assert any("no cell_rise table in the kit" in f for f in verdict.failures)


def test_garbled_nan_value_fails():
    ours = kit_library()
    ours.cells["c_nand"].pins["Y"].timings[0].tables["cell_rise"].values[6, 6] = math.nan
    verdict = verdict_for(ours)
    assert not verdict.passed
    assert "c_nand A->Y cell_rise: a value is not finite" in verdict.failures


def test_nan_in_the_kit_fails():
    kit = kit_library()
    kit.cells["c_inv"].pins["Y"].timings[0].tables["rise_transition"].values[0, 0] = math.nan
    verdict = verdict_for(kit_library(), kit)
    assert not verdict.passed


@pytest.mark.parametrize("axis", ["slews", "loads"])
def test_grid_mismatch_fails(axis):
    def tables(cell, pin, kind, arc):
        slews, loads = SLEWS.copy(), LOADS.copy()
        if (cell, kind) == ("c_inv", "cell_fall"):
            (slews if axis == "slews" else loads)[6] *= 1.001
        return make_table(kind, kit_values(kind, arc), slews, loads)
    verdict = verdict_for(make_library("ours", tables))
    assert not verdict.passed
    name = "index_1" if axis == "slews" else "index_2"
    assert any(f.startswith(f"c_inv A->Y cell_fall: {name} differs") for f in verdict.failures)


def test_grid_equal_within_1e9_passes():
    def tables(cell, pin, kind, arc):
        return make_table(kind, kit_values(kind, arc), SLEWS * (1 + 1e-12), LOADS)
    assert verdict_for(make_library("ours", tables)).passed


def test_missing_cell_on_either_side_fails():
    ours = kit_library()
    ours.cells["nokit_cell"] = copy.deepcopy(ours.cells["c_inv"])
    ours.cells["nokit_cell"].name = "nokit_cell"
    verdict = verdict_for(ours)
    assert not verdict.passed and any("cell not in kit.lib" in f for f in verdict.failures)
    kit = kit_library()
    del kit.cells["c_nand"]
    assert not verdict_for(kit_library(), kit).passed


def test_empty_written_library_fails():
    ours = kit_library()
    ours.cells.clear()
    verdict = verdict_for(ours)
    assert not verdict.passed and "no items to judge" in verdict.failures


@pytest.mark.parametrize("side", ["ours", "kit"])
@pytest.mark.parametrize("when", ["A + (B", "A &&& B", "nokit_pin"])
def test_unreadable_when_fails_naming_it(side, when):
    ours, kit = kit_library(), kit_library()
    target = ours if side == "ours" else kit
    target.cells["c_nand"].pins["Y"].timings[1].when = when
    verdict = verdict_for(ours, kit)
    assert not verdict.passed
    named = [f for f in verdict.failures if f"when condition {when!r} cannot be read" in f]
    assert named and all("c_nand B->Y" in f for f in named)
    if side == "kit":
        assert all(": kit: c_nand B->Y: when condition" in f for f in named)


def test_when_conditions_match_by_truth_table_and_duplicates_fail():
    ours, kit = kit_library(), kit_library()
    ours.cells["c_nand"].pins["Y"].timings[1].when = "A"
    kit.cells["c_nand"].pins["Y"].timings[1].when = "(A & 1)"
    assert verdict_for(ours, kit).passed
    kit.cells["c_nand"].pins["Y"].timings[1].when = "!A"
    assert not verdict_for(ours, kit).passed
    dup = kit_library()
    dup.cells["c_inv"].pins["Y"].timings.append(copy.deepcopy(dup.cells["c_inv"].pins["Y"].timings[0]))
    verdict = verdict_for(dup)
    assert not verdict.passed and any("appears twice" in f for f in verdict.failures)


# ---------------------------------------------------------------- the median itself

@pytest.mark.parametrize("values, expected", [
    ([1, 5, 3], 3), ([3, 5, 1], 3), ([5, 1, 3], 3),
    ([1, 10, 2, 4], 3.0), ([10, 4, 2, 1], 3.0),
])
def test_median_on_unequal_inputs_in_both_orders(values, expected):
    assert gates.median(values) == expected


def test_median_of_nothing_raises_and_nan_is_nan():
    with pytest.raises(ValueError):
        gates.median([])
    assert math.isnan(gates.median([1.0, math.nan, 2.0]))


@pytest.mark.parametrize("order", [(0.10, 0.50, 0.30, 0.20, 0.40), (0.40, 0.20, 0.30, 0.50, 0.10)])
def test_pooled_median_over_tables_in_both_orders(order):
    """Five timing groups whose tables hold uniform errors in the given order: median is 0.30."""
    def tables(cell, pin, kind, arc):
        return make_table(kind, kit_values(kind, arc) * (1 + order[arc]))
    rows = kit_median_rows(make_library("ours", tables), kit_library())
    for k in kind_medians(rows):
        assert k.median == pytest.approx(0.30, rel=1e-9)
    verdict = judge_kit_median(rows)
    assert not verdict.passed            # 30 % > 25 %, though one table is at 10 %
    assert sorted(round(r.median, 9) for r in rows if r.kind == "cell_rise") == [0.1, 0.2, 0.3, 0.4, 0.5]
    # the worst is the 50 % table whichever order the tables come in
    assert verdict.worst_value == pytest.approx(0.5, rel=1e-9)
    assert verdict.worst.label.startswith(ARCS[order.index(0.50)])
    failing_tables = sorted(f.rsplit(":", 1)[0] for f in verdict.failures if "->" in f)
    assert failing_tables == sorted(f"{arc} {kind}" for kind in TABLE_KINDS for arc, error in
                                    zip(ARCS, order) if error > 0.25)
