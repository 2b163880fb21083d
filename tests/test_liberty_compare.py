"""diff_groups reports every difference with its path, and nothing on equal trees."""
import pytest

from pisublib.kit.paths import shipped_liberty
from pisublib.liberty.compare import diff_groups
from pisublib.liberty.model import Attribute
from pisublib.liberty.parse import parse_file, parse_text

SMALL = """library (lib) {
  time_unit : "1ns";
  nom_voltage : 1.2;
  cell (a) {
    area : 1;
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (t) {
          values ("1, 2", "3, 4");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (t) {
          values ("1, 2", "3, 4");
        }
      }
    }
  }
  cell (b) {
    area : 2;
  }
}
"""


def test_equal_trees_give_no_difference():
    assert diff_groups(parse_text(SMALL), parse_text(SMALL)) == []


def test_line_numbers_are_ignored():
    assert diff_groups(parse_text(SMALL), parse_text("\n\n" + SMALL)) == []


def test_changed_table_value_is_reported_with_path():
    changed = SMALL.replace('related_pin : "B";\n        cell_rise (t) {\n          values ("1, 2", "3, 4");',
                            'related_pin : "B";\n        cell_rise (t) {\n          values ("1, 2", "3, 5");')
    diffs = diff_groups(parse_text(SMALL), parse_text(changed))
    assert diffs == ['library(lib)/cell(a)/pin(Y)/timing()#2/cell_rise(t)/values[1]: "3, 4" != "3, 5"']


def test_number_text_is_compared_exactly():
    diffs = diff_groups(parse_text(SMALL), parse_text(SMALL.replace("area : 2;", "area : 2.0;")))
    assert diffs == ["library(lib)/cell(b)/area: value 2 != 2.0"]


def test_dropped_attribute_is_reported():
    diffs = diff_groups(parse_text(SMALL), parse_text(SMALL.replace("  nom_voltage : 1.2;\n", "")))
    assert len(diffs) == 1
    assert diffs[0].startswith("library(lib): only in first: attribute nom_voltage")


def test_added_group_is_reported():
    diffs = diff_groups(parse_text(SMALL), parse_text(SMALL.replace("  cell (b) {", "  cell (c) {\n  }\n  cell (b) {")))
    assert len(diffs) == 1 and "only in second: group cell(c)" in diffs[0]


def test_reordered_groups_are_reported():
    a = parse_text(SMALL)
    b = parse_text(SMALL)
    cells = [i for i in b.items if getattr(i, "kind", "") == "cell"]
    first, second = b.items.index(cells[0]), b.items.index(cells[1])
    b.items[first], b.items[second] = b.items[second], b.items[first]
    diffs = diff_groups(a, b)
    assert diffs and all("order differs" in d for d in diffs)
    assert any("cell(a)" in d or "cell(b)" in d for d in diffs)


def test_quoting_change_is_reported():
    diffs = diff_groups(parse_text(SMALL), parse_text(SMALL.replace('time_unit : "1ns"', "time_unit : 1ns")))
    assert diffs == ['library(lib)/time_unit: value "1ns" != 1ns']


def test_group_argument_change_is_reported():
    diffs = diff_groups(parse_text(SMALL), parse_text(SMALL.replace("cell_rise (t)", "cell_rise (u)", 1)))
    assert any("cell_rise(t)" in d and "only in first" in d for d in diffs)
    assert any("cell_rise(u)" in d and "only in second" in d for d in diffs)


def test_changed_value_deep_in_shipped_file_is_found():
    path = shipped_liberty("typ_1p20V_25C")
    a = parse_file(path)
    b = parse_file(path)
    last_cell = list(b.groups("cell"))[-1]
    pin = list(last_cell.groups("pin"))[-1]
    pin.items.append(Attribute("max_transition", "1"))
    leaf = None
    for cell in b.groups("cell"):
        for p in cell.groups("pin"):
            for t in p.groups("timing"):
                for table in t.groups("cell_fall"):
                    leaf = (cell, table)
    cell, table = leaf
    values = table.complex("values")
    values.values[-1] = values.values[-1].replace(",", ", 9e9,", 1)
    diffs = diff_groups(a, b)
    assert len(diffs) == 2, diffs
    assert any(f"cell({cell.name})" in d and "cell_fall" in d and "values[" in d for d in diffs)
    assert any(f"cell({last_cell.name})/pin({pin.name})" in d and "max_transition" in d for d in diffs)


# ---------------------------------------------------------------- each check of the compare on its own
# Each case below differs from its source in one thing only, which one check of the compare sees:
# a compare that ignored that check would return [] and fail the test.

def test_a_semicolon_against_an_attribute_ended_by_the_line_is_reported():
    diffs = diff_groups(parse_text(SMALL), parse_text(SMALL.replace("area : 2;", "area : 2")))
    assert diffs == ["library(lib)/cell(b)/area: ends with ';' != at the line"]
    diffs = diff_groups(parse_text(SMALL.replace("area : 2;", "area : 2")), parse_text(SMALL))
    assert diffs == ["library(lib)/cell(b)/area: ends at the line != with ';'"]


def test_a_dropped_last_table_row_is_reported():
    dropped = SMALL.replace('related_pin : "B";\n        cell_rise (t) {\n          values ("1, 2", "3, 4");',
                            'related_pin : "B";\n        cell_rise (t) {\n          values ("1, 2");')
    assert dropped != SMALL
    path = "library(lib)/cell(a)/pin(Y)/timing()#2/cell_rise(t)/values"
    assert diff_groups(parse_text(SMALL), parse_text(dropped)) == [f"{path}: 2 values != 1 values"]
    assert diff_groups(parse_text(dropped), parse_text(SMALL)) == [f"{path}: 1 values != 2 values"]


UNITS = """library (lib) {
  capacitive_load_unit (1, pf);
  wire_load ("Zero") {
    area : 0.01;
  }
}
"""


def test_the_quoting_of_a_complex_attributes_value_is_reported():
    quoted = UNITS.replace("(1, pf)", '(1, "pf")')
    assert diff_groups(parse_text(UNITS), parse_text(quoted)) == ['library(lib)/capacitive_load_unit[1]: pf != "pf"']
    assert diff_groups(parse_text(quoted), parse_text(UNITS)) == ['library(lib)/capacitive_load_unit[1]: "pf" != pf']


def test_the_quoting_of_a_groups_argument_is_reported():
    bare = UNITS.replace('wire_load ("Zero")', "wire_load (Zero)")
    assert diff_groups(parse_text(UNITS), parse_text(bare)) == [
        "library(lib)/wire_load(Zero): argument quoting [True] != [False]"]
    assert diff_groups(parse_text(bare), parse_text(UNITS)) == [
        "library(lib)/wire_load(Zero): argument quoting [False] != [True]"]
