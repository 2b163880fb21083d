"""subset, merge and edit, each proved by round trip: the command's split output is joined,
parsed again and compared with its source exactly (every group, attribute and table value).
Each of the three runs on each of the six shipped corners (subset to the specification's six
cells, merge of two subsets, an edit and the edit followed by its inverse); subset and merge also
run on two of the kit's SRAM libraries of one corner, subset on its IO dummy library, and all
three on the project's own two libraries (slow tests). Each library that the command a test is
about gives back without a refusal (not the inputs a test cuts with subset or edit, nor the
libraries of the replace_split tests) is written and read by OpenSTA, alone in its own run, its
exit code and output checked (verify.sta.check_liberty_reads); the project's lint runs on each of
those cut from the standard-cell corners or the project's libraries and must find nothing. A
refused command writes nothing."""
from __future__ import annotations

import copy
import subprocess
from pathlib import Path

import pytest

from pisublib import cli
from pisublib.kit.paths import SHIPPED_CORNERS, kit_dir, shipped_liberty
from pisublib.liberty import commands
from pisublib.liberty.commands import Edit, Source
from pisublib.liberty.compare import diff_groups
from pisublib.liberty.lint import lint
from pisublib.liberty.model import Attribute, ComplexAttribute, Group, LibertyError
from pisublib.liberty.parse import parse_file, parse_text
from pisublib.liberty.write import merge_split, replace_split, write_text
from pisublib.verify.sta import check_liberty_reads

ROOT = Path(__file__).resolve().parent.parent
SPEC_CELLS = ["sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1",
              "sg13g2_xor2_1", "sg13g2_buf_8"]


def _header(tree: Group) -> Group:
    return Group(tree.kind, list(tree.args), commands.header_items(tree), tree.line, list(tree.args_quoted))


def _written(result: commands.Result, out: Path) -> Group:
    """The command's output as a user gets it: split files, joined, parsed again."""
    replace_split(result.tree, out)
    text = merge_split(out)
    assert text == write_text(result.tree)
    return parse_text(text, f"{out}/*.lib")


def _read_by_sta_and_lint(tree: Group, work: Path, lint_clean: bool = True) -> None:
    work.mkdir(parents=True, exist_ok=True)
    path = work / "joined.lib"
    path.write_text(write_text(tree))
    check_liberty_reads([path], work / "sta")
    if lint_clean:
        assert lint(tree, str(path)) == []


def _read_each(trees: list[Group], work: Path, lint_clean: bool = True) -> None:
    """Each tree read by OpenSTA in a run of its own (and linted), under work/0, work/1, ..."""
    for n, tree in enumerate(trees):
        _read_by_sta_and_lint(tree, work / str(n), lint_clean)


def _cells(tree: Group) -> list[str]:
    return [c.name for c in tree.groups("cell")]


def _assert_cells_equal_source(out: Group, source: Group) -> None:
    for cell in out.groups("cell"):
        assert diff_groups(cell, source.group("cell", cell.name)) == [], cell.name


# ---------------------------------------------------------------- subset

@pytest.mark.parametrize("corner", SHIPPED_CORNERS)
def test_subset_of_each_shipped_corner_to_the_specifications_cells(corner, tmp_path):
    path = shipped_liberty(corner)
    source = parse_file(path)
    out = _written(commands.subset(Source(str(path), source), list(reversed(SPEC_CELLS))), tmp_path / "six")
    assert _cells(out) == [c for c in _cells(source) if c in SPEC_CELLS] and len(_cells(out)) == 6
    _assert_cells_equal_source(out, source)
    assert diff_groups(_header(out), _header(source)) == []
    _read_by_sta_and_lint(out, tmp_path)


def test_subset_unknown_cell_names_it_and_the_nearest_names(tmp_path):
    src = commands.read_source(shipped_liberty())
    with pytest.raises(LibertyError, match=r"no cell sg13g2_nand2_9; nearest: .*sg13g2_nand2_1"):
        commands.subset(src, ["sg13g2_inv_1", "sg13g2_nand2_9"])
    with pytest.raises(LibertyError, match="no cell selected"):
        commands.subset(src, [])


# ---------------------------------------------------------------- merge

def _halves(src: Source) -> tuple[commands.Result, commands.Result, list[str]]:
    cells = _cells(src.tree)
    picked = cells[: len(cells) // 3]
    first, second = picked[: len(picked) // 2], picked[len(picked) // 2:]
    return commands.subset(src, first), commands.subset(src, second), picked


@pytest.mark.parametrize("corner", SHIPPED_CORNERS)
def test_merge_of_two_halves_is_the_subset_of_their_union(corner, tmp_path):
    src = commands.read_source(shipped_liberty(corner))
    a, b, union = _halves(src)
    merged = commands.merge([Source("a", a.tree), Source("b", b.tree)])
    assert merged.notices == []
    out = _written(merged, tmp_path / "ab")
    assert diff_groups(out, commands.subset(src, union).tree) == []
    _read_by_sta_and_lint(out, tmp_path)


def test_merge_of_a_file_with_itself_is_the_file_with_a_notice(tmp_path, capsys):
    path = shipped_liberty("fast_1p32V_m40C")
    out_dir = tmp_path / "self"
    assert cli.main(["merge", str(path), str(path), "--out", str(out_dir)]) == 0
    out = parse_text(merge_split(out_dir))
    assert diff_groups(out, parse_file(path)) == []
    err = capsys.readouterr().err
    assert f"merge: cell sg13g2_inv_1 is in {path} and {path}; taken from {path}" in err
    assert err.count("merge: cell ") == len(_cells(out))
    _read_by_sta_and_lint(out, tmp_path / "read")


def test_merge_takes_a_repeated_cell_from_the_later_file_in_the_first_files_place(tmp_path):
    src = commands.read_source(shipped_liberty())
    a = commands.subset(src, ["sg13g2_and2_1", "sg13g2_inv_1"]).tree
    b = commands.subset(src, ["sg13g2_inv_1"]).tree
    b.group("cell", "sg13g2_inv_1").attribute("area").value = "9.99"
    for order, area in (((a, b), "9.99"), ((b, a), "5.4432")):
        merged = commands.merge([Source("first", order[0]), Source("second", order[1])])
        assert merged.tree.group("cell", "sg13g2_inv_1").attribute("area").value == area
        assert merged.notices == ["merge: cell sg13g2_inv_1 is in first and second; taken from second"]
        _read_by_sta_and_lint(merged.tree, tmp_path / area)
    ab = commands.merge([Source("a", a), Source("b", b)]).tree
    ba = commands.merge([Source("b", b), Source("a", a)]).tree
    assert _cells(ab) == ["sg13g2_and2_1", "sg13g2_inv_1"] and _cells(ba) == ["sg13g2_inv_1", "sg13g2_and2_1"]
    _read_each([ab, ba], tmp_path / "named")


# header families whose differing value refuses a merge, each changed in a copy of a small subset
def _family_cases() -> list[tuple[str, str, str]]:
    """(family, path of the item in the typical corner's header, a changed value)."""
    head = parse_file(shipped_liberty()).items
    units = [(f"unit {i.name}", i.name, "1ps" if i.name == "time_unit" else None)
             for i in head if getattr(i, "name", "").endswith("_unit") and i.node == "attribute"]
    units = [(f, p, v or "1000" + "x") for f, p, v in units]
    thresholds = [(f"threshold {i.name}", i.name, "40") for i in head
                  if i.node == "attribute" and "threshold_pct" in i.name]
    return ([("operating voltage", "operating_conditions/voltage", "1.25"),
             ("operating process", "operating_conditions/process", "1.1"),
             ("operating temperature", "operating_conditions/temperature", "30"),
             ("nom_voltage", "nom_voltage", "1.25"), ("nom_process", "nom_process", "1.1"),
             ("nom_temperature", "nom_temperature", "30"),
             ("slew derate", "slew_derate_from_library", "0.5"),
             ("capacitive_load_unit", "capacitive_load_unit", "1, ff"),
             ("template indices", "lu_table_template(TIMING_DELAY_7x7ds1)/index_1",
              '"0.02, 0.04, 0.06, 0.1, 0.2, 0.3, 2.6"')]
            + units + thresholds)


FAMILY_CASES = _family_cases()


def _changed(tree: Group, path: str, value: str) -> Group:
    return commands.edit(Source("x", tree), [Edit("set", f"{path}={value}")]).tree


@pytest.mark.parametrize("family, path, value", FAMILY_CASES, ids=[c[0] for c in FAMILY_CASES])
@pytest.mark.parametrize("changed_first", [False, True])
def test_merge_refuses_each_header_family_in_each_order(family, path, value, changed_first, tmp_path):
    src = commands.read_source(shipped_liberty())
    tree = commands.subset(src, ["sg13g2_inv_1"]).tree
    other = _changed(tree, path, value)
    pair = [Source("B.lib", other), Source("A.lib", tree)] if changed_first else [Source("A.lib", tree), Source("B.lib", other)]
    with pytest.raises(LibertyError) as err:
        commands.merge(pair)
    message = str(err.value)
    leaf = path.split("/")[-1]
    assert leaf in message and "A.lib has" in message and "B.lib has" in message, message
    first_has = message.split(f"{pair[0].name} has ")[1].split(",")[0]
    assert first_has != message.split(f"{pair[1].name} has ")[1].split(";")[0]


def test_a_template_or_bus_type_only_one_file_defines_is_added_after_the_header(tmp_path):
    src = commands.read_source(shipped_liberty())
    a = commands.subset(src, ["sg13g2_inv_1"]).tree
    b = commands.edit(Source("b", a), [Edit("rename-cell", "sg13g2_inv_1=sg13g2_inv_x")]).tree
    extra = copy.deepcopy(next(b.groups("lu_table_template")))
    extra.args[0] = "TIMING_EXTRA"
    b.items.insert(5, extra)
    merged = commands.merge([Source("a", a), Source("b", b)]).tree
    names = [g.name for g in merged.groups("lu_table_template")]
    assert names[-1] == "TIMING_EXTRA" and names.count("TIMING_EXTRA") == 1
    assert _cells(merged) == ["sg13g2_inv_1", "sg13g2_inv_x"]
    _read_by_sta_and_lint(merged, tmp_path)


def _inv(name: str = "sg13g2_inv_1") -> Group:
    """A one-cell subset of the typical corner, its cell renamed so that merges hold no repeat."""
    tree = commands.subset(commands.read_source(shipped_liberty()), ["sg13g2_inv_1"]).tree
    if name != "sg13g2_inv_1":
        tree = commands.edit(Source("x", tree), [Edit("rename-cell", f"sg13g2_inv_1={name}")]).tree
    return tree


def _with_template(tree: Group, name: str, index_1: str) -> Group:
    """A copy holding one more lu_table_template, a copy of the first one renamed, with its index_1."""
    out = copy.deepcopy(tree)
    extra = copy.deepcopy(next(out.groups("lu_table_template")))
    extra.args[0] = name
    extra.complex("index_1").values = [index_1]
    out.items.insert(out.items.index(next(out.groups("lu_table_template"))) + 1, extra)
    return out


def test_merge_of_three_files_compares_the_second_with_the_third(tmp_path):
    """B and C define TIMING_EXTRA with different index_1, A none: every order of the three that
    holds both B and C is refused, naming the template's index_1, both files and both values."""
    a = _inv()
    b = _with_template(_inv("sg13g2_inv_b"), "TIMING_EXTRA", "0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07")
    c = _with_template(_inv("sg13g2_inv_c"), "TIMING_EXTRA", "0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08")
    src = {"A.lib": a, "B.lib": b, "C.lib": c}
    for order in (("A.lib", "B.lib", "C.lib"), ("A.lib", "C.lib", "B.lib"), ("B.lib", "A.lib", "C.lib")):
        with pytest.raises(LibertyError) as err:
            commands.merge([Source(n, src[n]) for n in order])
        one, other = [n for n in order if n != "A.lib"]
        values = {"B.lib": '"0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07"',
                  "C.lib": '"0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08"'}
        assert str(err.value).endswith(f"lu_table_template(TIMING_EXTRA)/index_1 differs: {one} has ({values[one]}), "
                                       f"{other} has ({values[other]})"), str(err.value)
    merges = [commands.merge([Source(n, src[n]) for n in pair]).tree
              for pair in (("A.lib", "B.lib"), ("A.lib", "C.lib"), ("B.lib", "A.lib"))]
    for merged in merges:
        assert [g.name for g in merged.groups("lu_table_template")].count("TIMING_EXTRA") == 1
    _read_each(merges, tmp_path)


def _refusal(pair: list[Source]) -> str:
    with pytest.raises(LibertyError) as err:
        commands.merge(pair)
    return str(err.value)


def _voltage_map(tree: Group, vdd: str | None) -> Group:
    """A copy with voltage_map (VDD, vdd) and voltage_map (VSS, 0) after nom_voltage (no VDD one for None)."""
    out = copy.deepcopy(tree)
    at = out.items.index(out.attribute("nom_voltage")) + 1
    maps = [("VDD", vdd)] if vdd is not None else []
    out.items[at:at] = [ComplexAttribute("voltage_map", [n, v], [False, False]) for n, v in maps + [("VSS", "0")]]
    return out


@pytest.mark.parametrize("changed_first", [False, True])
def test_merge_refuses_another_voltage_map(changed_first, tmp_path):
    a, b = _voltage_map(_inv(), "1.2"), _voltage_map(_inv("sg13g2_inv_b"), "1.08")
    pair = [Source("B.lib", b), Source("A.lib", a)] if changed_first else [Source("A.lib", a), Source("B.lib", b)]
    has = {"A.lib": "(VDD, 1.2)", "B.lib": "(VDD, 1.08)"}
    message = _refusal(pair)
    assert message.endswith(f"voltage_map(VDD) differs: {pair[0].name} has {has[pair[0].name]}, "
                            f"{pair[1].name} has {has[pair[1].name]}"), message
    same = commands.merge([Source("A.lib", a), Source("C.lib", _voltage_map(_inv("sg13g2_inv_c"), "1.2"))])
    maps = [i.values for i in same.tree.items if getattr(i, "name", "") == "voltage_map"]
    assert maps == [["VDD", "1.2"], ["VSS", "0"]]
    _read_by_sta_and_lint(same.tree, tmp_path)


@pytest.mark.parametrize("missing_first", [False, True])
def test_merge_refuses_a_voltage_map_one_file_lacks(missing_first):
    """The later file's only key (missing_first) is compared as the first file's is."""
    a, b = _voltage_map(_inv(), "1.2"), _voltage_map(_inv("sg13g2_inv_b"), None)
    pair = [Source("B.lib", b), Source("A.lib", a)] if missing_first else [Source("A.lib", a), Source("B.lib", b)]
    has = {"A.lib": "(VDD, 1.2)", "B.lib": "nothing"}
    message = _refusal(pair)
    assert message.endswith(f"voltage_map(VDD) differs: {pair[0].name} has {has[pair[0].name]}, "
                            f"{pair[1].name} has {has[pair[1].name]}"), message


@pytest.mark.parametrize("missing_first", [False, True])
def test_merge_refuses_operating_conditions_one_file_lacks(missing_first):
    a = _inv()
    b = commands.edit(Source("b", _inv("sg13g2_inv_b")), [Edit("delete", "operating_conditions")]).tree
    assert next(b.groups("operating_conditions"), None) is None
    pair = [Source("B.lib", b), Source("A.lib", a)] if missing_first else [Source("A.lib", a), Source("B.lib", b)]
    message = _refusal(pair)
    op = next(a.groups("operating_conditions")).label()
    for name in ("process", "temperature", "voltage"):
        value = next(a.groups("operating_conditions")).attribute(name).value
        has = {"A.lib": value, "B.lib": "nothing"}
        assert (f"{op}/{name} differs: {pair[0].name} has {has[pair[0].name]}, "
                f"{pair[1].name} has {has[pair[1].name]}") in message, message


@pytest.mark.parametrize("missing_first", [False, True])
def test_merge_refuses_a_unit_only_the_later_file_holds(missing_first):
    """A key present only in the later file (or only in the first) refuses as a differing value."""
    a = _inv()
    b = commands.edit(Source("b", _inv("sg13g2_inv_b")), [Edit("delete", "pulling_resistance_unit")]).tree
    pair = [Source("B.lib", b), Source("A.lib", a)] if missing_first else [Source("A.lib", a), Source("B.lib", b)]
    has = {"A.lib": '"1kohm"', "B.lib": "nothing"}
    assert a.attribute("pulling_resistance_unit").value == "1kohm"
    message = _refusal(pair)
    assert message.endswith(f"pulling_resistance_unit differs: {pair[0].name} has {has[pair[0].name]}, "
                            f"{pair[1].name} has {has[pair[1].name]}"), message


def _default_conditions(tree: Group, name: str | None) -> Group:
    """A copy whose default_operating_conditions (the shipped header holds one) is name, or gone for None."""
    path = "default_operating_conditions"
    change = Edit("set", f"{path}={name}") if name else Edit("delete", path)
    return commands.edit(Source("x", tree), [change]).tree


@pytest.mark.parametrize("b_name", ["other_corner", None], ids=["another", "dropped"])
@pytest.mark.parametrize("changed_first", [False, True])
def test_merge_refuses_another_or_a_dropped_default_operating_conditions(b_name, changed_first, tmp_path):
    a = _inv()
    op = a.attribute("default_operating_conditions").value
    assert op == next(a.groups("operating_conditions")).name
    b = _default_conditions(_inv("sg13g2_inv_b"), b_name)
    pair = [Source("B.lib", b), Source("A.lib", a)] if changed_first else [Source("A.lib", a), Source("B.lib", b)]
    has = {"A.lib": op, "B.lib": b_name or "nothing"}
    message = _refusal(pair)
    assert message.endswith(f"default_operating_conditions differs: {pair[0].name} has {has[pair[0].name]}, "
                            f"{pair[1].name} has {has[pair[1].name]}"), message
    same = commands.merge([Source("A.lib", a), Source("C.lib", _inv("sg13g2_inv_c"))])
    assert same.tree.attribute("default_operating_conditions").value == op
    _read_by_sta_and_lint(same.tree, tmp_path)


# ---------------------------------------------------------------- edit

TABLE = "cell(sg13g2_inv_1)/pin(Y)/timing()#1/cell_rise/values"


def _table_rows() -> list[str]:
    return [", ".join(f"{0.01 * (i + 1) + 0.001 * j:.4f}" for j in range(7)) for i in range(7)]


@pytest.mark.parametrize("corner", SHIPPED_CORNERS)
def test_edit_changes_exactly_the_edited_paths(corner, tmp_path):
    src = commands.read_source(shipped_liberty(corner))
    small = Source("small", commands.subset(src, ["sg13g2_inv_1", "sg13g2_nand2_1"]).tree)
    inv = small.tree.group("cell", "sg13g2_inv_1")
    pin_a = inv.group("pin", "A")
    gone = pin_a.attribute("max_transition")
    table = next(g for g in next(inv.group("pin", "Y").groups("timing")).groups("cell_rise"))
    rows = _table_rows()
    edits = [Edit("set", "cell(sg13g2_inv_1)/area=6.0"),
             Edit("delete", "cell(sg13g2_inv_1)/pin(A)/max_transition"),
             Edit("set", f"{TABLE}=" + ", ".join(f'"{r}"' for r in rows))]
    out = _written(commands.edit(small, edits), tmp_path / "ed")
    lib = small.tree.label()
    values = table.complex("values").values
    expected = {f"{lib}/cell(sg13g2_inv_1)/area: value {inv.attribute('area').value} != 6.0",
                f"{lib}/cell(sg13g2_inv_1)/pin(A): only in first: attribute max_transition "
                f"(line {gone.line}) at item {pin_a.items.index(gone)}"}
    expected |= {f'{lib}/cell(sg13g2_inv_1)/pin(Y)/timing()/{table.label()}/values[{n}]: "{values[n]}" != "{rows[n]}"'
                 for n in range(7)}
    diffs = diff_groups(small.tree, out)
    assert set(diffs) == expected and len(diffs) == len(expected) == 9
    _read_by_sta_and_lint(out, tmp_path)


@pytest.mark.parametrize("corner", SHIPPED_CORNERS)
def test_edit_followed_by_its_inverse_gives_back_the_input_exactly(corner, tmp_path):
    src = commands.read_source(shipped_liberty(corner))
    small = Source("small", commands.subset(src, ["sg13g2_inv_1", "sg13g2_nand2_1"]).tree)
    old_values = small.tree.group("cell", "sg13g2_inv_1")
    forward = [Edit("set", "cell(sg13g2_inv_1)/area=6.0"), Edit("rename-library", "renamed"),
               Edit("rename-cell", "sg13g2_nand2_1=sg13g2_nand2_x"),
               Edit("set", 'library(renamed)/cell(sg13g2_nand2_x)/pin(Y)/function="!(B&A)"')]
    edited = commands.edit(small, forward).tree
    assert len(diff_groups(small.tree, edited)) == 4     # top, area, cell only in first, only in second
    function = small.tree.group("cell", "sg13g2_nand2_1").group("pin", "Y").attribute("function").value
    assert function != "!(B&A)"
    inverse = [Edit("set", f"cell(sg13g2_nand2_x)/pin(Y)/function={function}"),
               Edit("rename-cell", "sg13g2_nand2_x=sg13g2_nand2_1"),
               Edit("rename-library", small.tree.name),
               Edit("set", f"cell(sg13g2_inv_1)/area={old_values.attribute('area').value}")]
    back = _written(commands.edit(Source("edited", edited), inverse), tmp_path / "back")
    assert old_values is small.tree.group("cell", "sg13g2_inv_1")
    assert diff_groups(small.tree, back) == [] and write_text(back) == write_text(small.tree)
    _read_each([edited, back], tmp_path / "read")


@pytest.mark.parametrize("edit, words", [
    (Edit("set", "cell(sg13g2_inv_1)/area=six"), ["area holds the number 5.4432", "'six'"]),
    (Edit("set", f'{TABLE}="0.1, 0.2", "0.3, 0.4"'), ["no longer fits its index", "index sizes want 7 x 7"]),
    (Edit("set", 'lu_table_template(TIMING_DELAY_7x7ds1)/index_1="0.1, 0.2, 0.3"'), ["no longer fits its index", "(and "]),
    (Edit("set", f'{TABLE}="0.1, x, 0.2"'), ["'x' is not a number"]),
    (Edit("set", "capacitive_load_unit=1, pf, 3"), ["holds 2 value(s)"]),
    (Edit("set", "cell(sg13g2_nokit_1)/area=6.0"), ["matches nothing"]),
    (Edit("set", "cell(sg13g2_nand2_1)/pin(Y)/timing()/cell_rise/values=1"), ["matches 2 items"]),
    (Edit("delete", "cell(sg13g2_nand2_1)/pin(Y)/timing()#3"), ["matches nothing (2 item(s)"]),
    (Edit("rename-cell", "sg13g2_inv_1=sg13g2_nand2_1"), ["already in the library"]),
    (Edit("rename-cell", "sg13g2_nokit=sg13g2_x"), ["0 cells named sg13g2_nokit"]),
])
def test_edit_refuses_a_path_or_value_of_the_wrong_shape(edit, words, tmp_path, capsys):
    path = tmp_path / "small.lib"
    path.write_text(write_text(commands.subset(commands.read_source(shipped_liberty()),
                                               ["sg13g2_inv_1", "sg13g2_nand2_1"]).tree))
    option = {"set": "--set", "delete": "--delete", "rename-cell": "--rename-cell"}[edit.op]
    out = tmp_path / "out"
    assert cli.main(["edit", str(path), option, edit.text, "--out", str(out)]) == 1
    err = capsys.readouterr().err
    for word in words:
        assert word in err, err
    assert not out.exists() and sorted(p.name for p in tmp_path.iterdir()) == ["small.lib"]


# ---------------------------------------------------------------- the project's own libraries

@pytest.mark.slow
@pytest.mark.parametrize("label", ["1p20V", "0p30V"])
def test_the_three_proofs_on_the_projects_own_libraries(label, written_libraries, tmp_path):
    src = commands.read_source(written_libraries[label])
    cells = _cells(src.tree)
    assert len(cells) >= 2
    one = _written(commands.subset(src, cells[1:2]), tmp_path / "one")
    _assert_cells_equal_source(one, src.tree)
    assert _cells(one) == cells[1:2] and diff_groups(_header(one), _header(src.tree)) == []
    _read_by_sta_and_lint(one, tmp_path / "subset")
    a, b = commands.subset(src, cells[:1]), commands.subset(src, cells[1:])
    both = _written(commands.merge([Source("a", a.tree), Source("b", b.tree)]), tmp_path / "both")
    assert diff_groups(both, src.tree) == []
    _read_by_sta_and_lint(both, tmp_path / "merged")
    pin = next(p for p in src.tree.group("cell", cells[0]).groups("pin")
               if p.attribute("direction").value == "input")
    edited = _written(commands.edit(src, [
        Edit("set", f"cell({cells[0]})/area=7.5"),
        Edit("delete", f"cell({cells[0]})/pin({pin.name})/max_transition")]), tmp_path / "ed")
    lib = src.tree.label()
    old_area = src.tree.group("cell", cells[0]).attribute("area").value
    assert diff_groups(src.tree, edited) == [
        f"{lib}/cell({cells[0]})/area: value {old_area} != 7.5",
        f"{lib}/cell({cells[0]})/pin({pin.name}): only in first: attribute max_transition "
        f"(line {pin.attribute('max_transition').line}) at item "
        f"{pin.items.index(pin.attribute('max_transition'))}"]
    _read_by_sta_and_lint(edited, tmp_path / "edited")
    back = commands.edit(Source("e", edited), [Edit("set", f"cell({cells[0]})/area={old_area}")]).tree
    _read_by_sta_and_lint(back, tmp_path / "back")
    assert diff_groups(src.tree, back) == [f"{lib}/cell({cells[0]})/pin({pin.name}): only in first: attribute "
                                           f"max_transition (line {pin.attribute('max_transition').line}) at item "
                                           f"{pin.items.index(pin.attribute('max_transition'))}"]


@pytest.mark.slow
def test_merge_of_the_projects_two_supplies_is_refused_naming_the_voltage(written_libraries, tmp_path, capsys):
    for first, second in (("1p20V", "0p30V"), ("0p30V", "1p20V")):
        out = tmp_path / f"{first}_{second}"
        assert cli.main(["merge", str(written_libraries[first]), str(written_libraries[second]),
                         "--out", str(out)]) == 1
        err = capsys.readouterr().err
        v = {"1p20V": "1.2", "0p30V": "0.3"}
        assert (f"nom_voltage differs: {written_libraries[first]} has {v[first]}, "
                f"{written_libraries[second]} has {v[second]}") in err, err
        assert not out.exists()
    assert list(tmp_path.iterdir()) == []


# ---------------------------------------------------------------- SRAM and IO libraries

def _kit_lib(folder: str, name: str) -> Path:
    return kit_dir() / "libs.ref" / folder / "lib" / name


def test_subset_and_merge_on_sram_macros_of_one_corner(tmp_path):
    a = commands.read_source(_kit_lib("sg13g2_sram", "RM_IHPSG13_1P_1024x16_c2_bm_bist_typ_1p20V_25C.lib"))
    b = commands.read_source(_kit_lib("sg13g2_sram", "RM_IHPSG13_1P_2048x64_c2_bm_bist_typ_1p20V_25C.lib"))
    one = _written(commands.subset(a, _cells(a.tree)), tmp_path / "one")
    assert diff_groups(one, a.tree) == []
    _read_by_sta_and_lint(one, tmp_path / "subset", lint_clean=False)
    merged = _written(commands.merge([a, b]), tmp_path / "ab")
    assert _cells(merged) == _cells(a.tree) + _cells(b.tree)
    _assert_cells_equal_source(commands.subset(Source("m", merged), _cells(a.tree)).tree, a.tree)
    _assert_cells_equal_source(commands.subset(Source("m", merged), _cells(b.tree)).tree, b.tree)
    bus = [p for p in merged.group("cell", _cells(a.tree)[0]).groups("bus")]
    assert bus and any(p.name.endswith("]") for g in bus for p in g.groups("pin"))
    _read_by_sta_and_lint(merged, tmp_path, lint_clean=False)


def test_subset_of_the_io_library_keeps_the_area_without_semicolon(tmp_path):
    src = commands.read_source(_kit_lib("sg13g2_io", "sg13g2_io_dummy.lib"))
    cells = _cells(src.tree)
    out = _written(commands.subset(src, cells[:2]), tmp_path / "io")
    _assert_cells_equal_source(out, src.tree)
    assert "area : 32400.0\n" in write_text(out)
    _read_by_sta_and_lint(out, tmp_path, lint_clean=False)


# ---------------------------------------------------------------- bad input writes nothing

def _garbled_inputs(tmp_path: Path) -> dict[str, tuple[Path, str]]:
    text = write_text(commands.subset(commands.read_source(shipped_liberty()),
                                      ["sg13g2_inv_1", "sg13g2_nand2_1"]).tree)
    lines = text.splitlines(keepends=True)
    cases = {
        "truncated": ("".join(lines[: len(lines) // 2]), "unexpected end of file"),
        "unbalanced": (text.replace("  cell (sg13g2_nand2_1) {\n", "  cell (sg13g2_nand2_1) {\n  {\n", 1),
                       "unexpected token '{'"),
        "non-numeric": (text.replace('"0.0186, ', '"0.0186x, ', 1), "'0.0186x' is not a number"),
        "duplicated cell": (_duplicated(lines), "cell sg13g2_inv_1 is defined twice"),
    }
    out = {}
    for name, (body, words) in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.lib"
        path.write_text(body)
        out[name] = (path, words)
    return out


def _close(lines: list[str], opening: str) -> int:
    start = lines.index(opening)
    return lines.index("  }\n", start) + 1


def _duplicated(lines: list[str]) -> str:
    start = lines.index("  cell (sg13g2_inv_1) {\n")
    end = _close(lines, "  cell (sg13g2_inv_1) {\n")
    return "".join(lines[:end] + lines[start:end] + lines[end:])


@pytest.mark.parametrize("case", ["truncated", "unbalanced", "non-numeric", "duplicated cell"])
@pytest.mark.parametrize("command", ["subset", "merge", "edit"])
def test_bad_input_is_an_error_with_file_and_line_and_nothing_is_written(case, command, tmp_path, capsys):
    path, words = _garbled_inputs(tmp_path)[case]
    before = sorted(p.name for p in tmp_path.iterdir())
    out = tmp_path / "out"
    argv = {"subset": ["subset", str(path), "--cells", "sg13g2_inv_1"],
            "merge": ["merge", str(shipped_liberty()), str(path)],
            "edit": ["edit", str(path), "--set", "cell(sg13g2_nand2_1)/area=6.0"]}[command]
    assert cli.main(argv + ["--out", str(out)]) == 1
    err = capsys.readouterr().err
    assert words in err and f"{path}:" in err, err
    assert sorted(p.name for p in tmp_path.iterdir()) == before


def test_replace_split_leaves_nothing_when_the_write_fails(tmp_path):
    tree = parse_text('library (x) {\n  cell (c) {\n    a : "q";\n  }\n}\n')
    tree.group("cell", "c").attribute("a").value = 'has " quote'
    with pytest.raises(LibertyError, match="double quote"):
        replace_split(tree, tmp_path / "out")
    assert list(tmp_path.iterdir()) == []


def test_replace_split_replaces_an_earlier_split_and_refuses_other_folders(tmp_path):
    big = commands.subset(commands.read_source(shipped_liberty()), ["sg13g2_inv_1", "sg13g2_nand2_1"]).tree
    small = commands.subset(commands.read_source(shipped_liberty()), ["sg13g2_inv_1"]).tree
    replace_split(big, tmp_path / "out")
    replace_split(small, tmp_path / "out")
    assert merge_split(tmp_path / "out") == write_text(small)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["out"]
    (tmp_path / "mine").mkdir()
    (tmp_path / "mine" / "notes.txt").write_text("keep")
    with pytest.raises(LibertyError, match="holds files other than split Liberty files"):
        replace_split(small, tmp_path / "mine")
    assert [p.name for p in (tmp_path / "mine").iterdir()] == ["notes.txt"]


# ---------------------------------------------------------------- make DIR.lib and --help

def test_make_merges_any_split_folder(tmp_path):
    out = tmp_path / "pair"
    assert cli.main(["subset", str(shipped_liberty()), "--cells", "sg13g2_nand2_1", "sg13g2_inv_1",
                     "--out", str(out)]) == 0
    done = subprocess.run(["make", "--no-print-directory", f"{out}.lib"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert Path(f"{out}.lib").read_text() == merge_split(out)
    check_liberty_reads([Path(f"{out}.lib")], tmp_path / "sta")
    assert lint(parse_file(Path(f"{out}.lib")), f"{out}.lib") == []
    (out / "99_footer.lib").unlink()
    failed = subprocess.run(["make", "--no-print-directory", f"{tmp_path}/pair2.lib"], cwd=ROOT,
                            capture_output=True, text=True)
    assert failed.returncode != 0 and "No rule to make target" in failed.stderr


@pytest.mark.parametrize("command", ["subset", "merge", "edit"])
def test_each_command_says_what_it_does_with_an_example(command, capsys):
    with pytest.raises(SystemExit) as done:
        cli.main([command, "--help"])
    assert done.value.code == 0
    text = capsys.readouterr().out
    assert "example:" in text and f"pisublib {command} " in text and "Nothing is written" in text


def test_the_paths_the_compare_module_prints_name_the_items_that_differ():
    src = commands.read_source(shipped_liberty())
    a = commands.subset(src, ["sg13g2_nand2_1"]).tree
    b = copy.deepcopy(a)
    timing = list(b.group("cell", "sg13g2_nand2_1").group("pin", "Y").groups("timing"))[1]
    table = next(timing.groups("rise_transition"))
    table.complex("values").values[2] = "1, 2, 3, 4, 5, 6, 7"
    b.group("cell", "sg13g2_nand2_1").attribute("area").value = "8.0"
    diffs = diff_groups(a, b)
    assert len(diffs) == 2
    from pisublib.liberty.tree_path import resolve
    for line in diffs:
        path = line.split(":")[0].split("[")[0]
        for tree in (a, b):
            parent, index = resolve(tree, path)
            item = parent.items[index]
            assert item is table.complex("values") or item.name in ("values", "area")
    parent, index = resolve(b, "cell(sg13g2_nand2_1)/pin(Y)/timing()#2/rise_transition/values")
    assert parent is table and parent.items[index] is table.complex("values")
