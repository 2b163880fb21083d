"""Round trip on the six shipped corners and every kit Liberty file: parse, write, re-parse,
compare every item exactly; and the tree against the raw text, read by this file's own regular
expressions (groups, simple attributes, complex attributes by name, every table number and every
quoted string), so a reader that loses what the file holds fails even where parser and writer
agree (two deliberate-test-bug patches show it); and the split-by-cell write, whose
`cat out_dir/*.lib` is exactly write_text."""
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from pisublib.kit.paths import SHIPPED_CORNERS, shipped_liberty
from pisublib.liberty.compare import diff_groups
from pisublib.liberty.model import Group, LibertyError
from pisublib.liberty.parse import parse_file, parse_text
from pisublib.liberty.write import merge_split, write_split, write_text

from planted import patched_copy


def _count(group: Group, counts: dict) -> dict:
    for item in group.items:
        key = item.kind if isinstance(item, Group) else item.name
        counts[key] = counts.get(key, 0) + 1
        if isinstance(item, Group):
            _count(item, counts)
    return counts


@pytest.mark.parametrize("corner", SHIPPED_CORNERS)
def test_shipped_corner_round_trip(corner):
    path = shipped_liberty(corner)
    raw = path.read_text()
    first = parse_file(path)
    text = write_text(first)
    second = parse_text(text, f"written {corner}")
    assert diff_groups(first, second) == []
    assert write_text(second) == text
    # the tree holds what the file holds, counted on the raw text independently of the parser
    counts = _count(first, {})
    for name in ("values", "index_1", "cell", "pin", "timing", "cell_rise", "wire_load_from_area",
                 "fanout_length"):
        in_file = len(re.findall(rf"^\s*{name} \(", raw, re.M))
        assert counts.get(name, 0) == in_file, name
    assert counts.get("values", 0) > 2000 and counts.get("fanout_length") == 36
    assert_tree_holds_the_raw_complex_attributes(first, raw)


def test_round_trip_keeps_0_1k():
    text = write_text(parse_file(shipped_liberty("typ_1p20V_25C")))
    assert "    wire_load_from_area (0, 635, 0_1k);\n" in text
    assert 'wire_load ("0_1k") {' in text
    assert "1.0k" not in text


def test_written_table_form():
    text = write_text(parse_text('library (x) {\n  cell_rise (t) {\n    values ("1, 2", "3, 4");\n  }\n}\n'))
    assert text == ('library (x) {\n  cell_rise (t) {\n    values ( \\\n      "1, 2", \\\n'
                    '      "3, 4" \\\n    );\n  }\n}\n')


def _cat(out_dir) -> str:
    result = subprocess.run(["sh", "-c", 'cat "$0"/*.lib', str(out_dir)], capture_output=True,
                            text=True, check=True)
    return result.stdout


def test_split_write_of_shipped_corner(tmp_path):
    lib = parse_file(shipped_liberty("typ_1p20V_25C"))
    paths = write_split(lib, tmp_path)
    cells = [c.name for c in lib.groups("cell")]
    assert [p.name for p in paths] == sorted(p.name for p in tmp_path.glob("*.lib"))
    assert paths[0].name == "00_header.lib" and paths[-1].name == "99_footer.lib"
    assert [re.sub(r"^10_cell_\d{3}_|\.lib$", "", p.name) for p in paths[1:-1]] == cells
    text = write_text(lib)
    assert _cat(tmp_path) == text
    assert merge_split(tmp_path) == text
    header = (tmp_path / "00_header.lib").read_text()
    assert header.startswith("library (sg13g2_stdcell_typ_1p20V_25C) {\n")
    assert "cell (" not in header and "lu_table_template (TIMING_DELAY_7x7ds1)" in header
    assert (tmp_path / "99_footer.lib").read_text() == "}\n"


def test_split_rewrite_removes_stale_cells(tmp_path):
    lib = parse_file(shipped_liberty("typ_1p20V_25C"))
    write_split(lib, tmp_path)             # 84 cell files
    small = parse_text("library (x) {\n  a : 1;\n  cell (c1) {\n  }\n  cell (c2) {\n    b : 2;\n  }\n}\n")
    write_split(small, tmp_path)
    assert sorted(p.name for p in tmp_path.glob("*.lib")) == [
        "00_header.lib", "10_cell_000_c1.lib", "10_cell_001_c2.lib", "99_footer.lib"]
    assert _cat(tmp_path) == write_text(small)


def test_split_refuses_item_after_cells(tmp_path):
    late = parse_text("library (x) {\n  cell (c1) {\n  }\n  a : 1;\n}\n")
    with pytest.raises(LibertyError, match="a at line 4 follows a cell"):
        write_split(late, tmp_path)


def test_merge_of_empty_folder_fails(tmp_path):
    with pytest.raises(LibertyError, match="no split Liberty files"):
        merge_split(tmp_path)


def _kit_files():
    from pisublib.kit.paths import kit_liberty_files
    return kit_liberty_files()


_STRING = r'"(?:[^"\\]|\\[\s\S])*"'
_COMMENT = r"/\*[\s\S]*?\*/|//[^\n]*"
_COMPLEX = re.compile(rf"""(?P<string>{_STRING})
    | (?<![\w.\[\]-])(?P<name>[A-Za-z_]\w*)\s*\((?P<args>(?:{_STRING}|[^"(){{}};:])*)\)\s*;""", re.X)
_TABLE = re.compile(r"values|index_\d+")


def _raw_without_comments(raw: str) -> str:
    """The raw text with its comments and backslash-newline continuations (outside strings) blanked."""
    return re.sub(rf"({_STRING})|{_COMMENT}|\\[ \t]*\r?\n",
                  lambda m: m.group(1) if m.group(1) is not None else " ", raw)


def _independent_counts(raw: str) -> tuple[int, int]:
    """Groups ('{' outside comments and strings) and simple attributes ('name :' at a line's
    start), counted on the raw text without the parser."""
    stripped = re.sub(rf"{_COMMENT}|{_STRING}", '""', raw)
    return stripped.count("{"), len(re.findall(r"^\s*[A-Za-z_]\w*\s*:", stripped, re.M))


def _tree_counts(group: Group) -> tuple[int, int]:
    groups, simple = 1, 0
    for item in group.items:
        if isinstance(item, Group):
            g, s = _tree_counts(item)
            groups, simple = groups + g, simple + s
        elif item.node == "attribute":
            simple += 1
    return groups, simple


def _table_numbers(text: str) -> list[str]:
    """The numbers of one values/index_N argument, as written (split at commas and white space)."""
    return [word for word in re.split(r"[\s,\\]+", text) if word]


def _raw_complex(raw: str) -> tuple[Counter, list[str]]:
    """Every complex attribute ('name (args) ;' outside strings and comments) by name, and every
    number of the values/index_N ones in file order, read from the raw text with regular
    expressions of this test, not with the parser."""
    names, numbers = Counter(), []
    for m in _COMPLEX.finditer(_raw_without_comments(raw)):
        if m.group("name") is None:
            continue
        names[m.group("name")] += 1
        if _TABLE.fullmatch(m.group("name")):
            for arg in re.findall(rf'{_STRING}|[^",\s]+', m.group("args")):
                numbers += _table_numbers(arg.strip('"'))
    return names, numbers


def _tree_complex(group: Group, names: Counter, numbers: list[str]) -> tuple[Counter, list[str]]:
    """The same figures read from the parsed tree, in file order."""
    for item in group.items:
        if isinstance(item, Group):
            _tree_complex(item, names, numbers)
        elif item.node in ("complex", "define"):
            names[item.name] += 1
            if _TABLE.fullmatch(item.name):
                for value in item.values:
                    numbers += _table_numbers(value)
    return names, numbers


def _raw_strings(raw: str) -> list[str]:
    """Every quoted string outside comments, its text as written, in file order."""
    return [s[1:-1] for s in re.findall(_STRING, re.sub(rf"({_STRING})|{_COMMENT}",
                                                         lambda m: m.group(1) or " ", raw))]


def _tree_strings(group: Group, out: list[str]) -> list[str]:
    """Every quoted text of the tree (group arguments, simple and complex values), in file order."""
    out += [a for a, q in zip(group.args, group.args_quoted) if q]
    for item in group.items:
        if isinstance(item, Group):
            _tree_strings(item, out)
        elif item.node == "attribute":
            out += [item.value] if item.quoted else []
        else:
            out += [v for v, q in zip(item.values, item.quoted) if q]
    return out


def _first_difference(tree: list[str], raw: list[str], what: str) -> str:
    at = next((i for i, (a, b) in enumerate(zip(tree, raw)) if a != b), min(len(tree), len(raw)))
    return (f"{len(tree)} {what} in the tree, {len(raw)} in the file; first difference at "
            f"number {at}: tree {tree[at:at + 1]}, file {raw[at:at + 1]}")


def assert_tree_holds_the_raw_complex_attributes(tree: Group, raw: str) -> None:
    """Complex attributes by name, table numbers and quoted strings, tree against raw text."""
    raw_names, raw_numbers = _raw_complex(raw)
    tree_names, tree_numbers = _tree_complex(tree, Counter(), [])
    differ = {n: (tree_names[n], raw_names[n]) for n in raw_names | tree_names if tree_names[n] != raw_names[n]}
    assert not differ, f"complex attributes (tree, file) that differ: {differ}"
    # raised rather than `assert a == b, msg`: on a failure pytest would also diff the two
    # lists (tens of thousands of items), which took minutes; the message names the first difference
    if tree_numbers != raw_numbers:
        raise AssertionError(_first_difference(tree_numbers, raw_numbers, "table numbers"))
    tree_strings, raw_strings = _tree_strings(tree, []), _raw_strings(raw)
    if tree_strings != raw_strings:
        raise AssertionError(_first_difference(tree_strings, raw_strings, "quoted strings"))


RAW = """/* a comment with values ("9, 9"); */
library (x) {
  capacitive_load_unit (1, pf);
  name : "0.5 * VDD";
  lu_table_template (t) {
    index_1 ("0.1, 0.2");
  }
  cell (c) {
    cell_rise (t) {
      values ( \\
        "0.25, 0.5", \\
        "1.0e-3, 2" \\
      );
    }
  }
}
"""


@pytest.mark.parametrize("change, words", [
    (lambda t: t.group("cell", "c").items[0].items[0].values.__setitem__(1, "1.0e-3, 2.0"),
     "first difference at number 5: tree ['2.0'], file ['2']"),
    (lambda t: t.group("lu_table_template", "t").items.clear(), "{'index_1': (0, 1)}"),
    (lambda t: t.items.pop(0), "{'capacitive_load_unit': (0, 1)}"),
    (lambda t: setattr(t.attribute("name"), "value", ".5 * VDD"), "tree ['.5 * VDD'], file ['0.5 * VDD']"),
    (lambda t: setattr(t.attribute("name"), "quoted", False), "3 quoted strings in the tree, 4 in the file"),
])
def test_the_raw_text_checks_catch_a_tree_that_lost_or_changed_an_item(change, words):
    tree = parse_text(RAW)
    assert_tree_holds_the_raw_complex_attributes(tree, RAW)
    assert _raw_complex(RAW)[1] == ["0.1", "0.2", "0.25", "0.5", "1.0e-3", "2"]
    change(tree)
    with pytest.raises(AssertionError) as caught:
        assert_tree_holds_the_raw_complex_attributes(tree, RAW)
    assert words in str(caught.value)


def test_kit_liberty_files_are_listed_now():
    files = _kit_files()
    folders = {p.parent.parent.name for p in files}
    assert {"sg13g2_stdcell", "sg13g2_io", "sg13g2_sram"} <= folders
    assert len(files) >= 97


@pytest.mark.parametrize("path", _kit_files(), ids=lambda p: p.name)
def test_every_kit_liberty_file_round_trips(path):
    """Parse, write, re-parse, compare every group, attribute and table value exactly."""
    raw = path.read_text()
    first = parse_file(path)
    text = write_text(first)
    second = parse_text(text, f"written {path.name}")
    assert diff_groups(first, second) == []
    assert write_text(second) == text
    assert _tree_counts(first) == _independent_counts(raw)
    assert_tree_holds_the_raw_complex_attributes(first, raw)


def test_bus_pin_name_and_attribute_ended_by_the_line_are_given_back_as_read():
    text = ("library (x) {\n  cell (m) {\n    area : 32400.0\n    is_macro_cell : true;\n"
            "    bus (A_ADDR) {\n      pin (A_ADDR[9:0]) {\n        direction : input;\n      }\n"
            "    }\n  }\n}\n")
    lib = parse_text(text)
    cell = lib.group("cell", "m")
    assert [(a.name, a.value, a.semicolon) for a in cell.attributes("area")] == [("area", "32400.0", False)]
    assert cell.attribute("is_macro_cell").semicolon
    assert next(cell.group("bus", "A_ADDR").groups("pin")).args == ["A_ADDR[9:0]"]
    assert write_text(lib) == text


def test_kit_io_dummy_keeps_its_area_without_semicolon():
    from pisublib.kit.paths import kit_dir
    path = kit_dir() / "libs.ref" / "sg13g2_io" / "lib" / "sg13g2_io_dummy.lib"
    text = write_text(parse_file(path))
    assert "    area : 32400.0\n    is_decap_cell : false;\n" in text


# ---------------------------------------------------------------- planted faults in the reader

ROOT = Path(__file__).resolve().parent.parent
PLANTED = {
    # patch: (the failure the raw-text checks must report, the words of it)
    "parse_drops_fanout_length.patch": "complex attributes (tree, file) that differ: {'fanout_length': (0, 36)}",
    "parse_rewrites_quoted_0x.patch": "first difference at number 0: tree ['.",
}
CAUGHT_BY = ["test_shipped_corner_round_trip[typ_1p20V_25C]",
             "test_every_kit_liberty_file_round_trips[sg13g2_stdcell_typ_1p20V_25C.lib]"]


def _package_files(tree: Path) -> dict[Path, bytes]:
    return {p.relative_to(tree): p.read_bytes() for p in sorted(tree.rglob("*"))
            if p.is_file() and "__pycache__" not in p.parts}


@pytest.mark.parametrize("patch", PLANTED)
def test_a_reader_that_loses_what_the_file_holds_fails_the_round_trip(patch, tmp_path):
    """Each deliberate-test-bug patch (tests/patches/, first lines say so) is applied to a copy of
    src/; the copy's reader keeps parser and writer in agreement, and the round-trip tests of this
    file, run with the copy on PYTHONPATH, must fail on the typical corner with the words above."""
    src = patched_copy(ROOT / "tests" / "patches" / patch, ROOT / "src" / "pisublib", tmp_path)
    ours, theirs = _package_files(ROOT / "src" / "pisublib"), _package_files(src / "pisublib")
    assert [p for p in ours if ours[p] != theirs.get(p)] == [Path("liberty/parse.py")]
    env = {**os.environ, "PYTHONPATH": str(src)}
    where = subprocess.run([sys.executable, "-c", "import pisublib.liberty.parse as m; print(m.__file__)"],
                           env=env, capture_output=True, text=True, check=True).stdout.strip()
    assert Path(where) == src / "pisublib" / "liberty" / "parse.py"
    tests = [f"{Path(__file__).name}::{name}" for name in CAUGHT_BY]
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *tests],
                         cwd=ROOT / "tests", env=env, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"{len(CAUGHT_BY)} failed" in run.stdout, run.stdout
    assert PLANTED[patch] in run.stdout, run.stdout
