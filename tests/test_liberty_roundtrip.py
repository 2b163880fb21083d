"""Round trip on the six shipped corners: parse, write, re-parse, compare every item exactly;
and the split-by-cell write, whose `cat out_dir/*.lib` is exactly write_text."""
import re
import subprocess

import pytest

from pisublib.kit.paths import SHIPPED_CORNERS, shipped_liberty
from pisublib.liberty.compare import diff_groups
from pisublib.liberty.model import Group, LibertyError
from pisublib.liberty.parse import parse_file, parse_text
from pisublib.liberty.write import merge_split, write_split, write_text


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
    for name in ("values", "index_1", "cell", "pin", "timing", "cell_rise", "wire_load_from_area"):
        in_file = len(re.findall(rf"^\s*{name} \(", raw, re.M))
        assert counts.get(name, 0) == in_file, name
    assert counts.get("values", 0) > 2000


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


def _independent_counts(raw: str) -> tuple[int, int]:
    """Groups ('{' outside comments and strings) and simple attributes ('name :' at a line's
    start), counted on the raw text without the parser."""
    stripped = re.sub(r'/\*[\s\S]*?\*/|//[^\n]*|"[^"\\]*(?:\\[\s\S][^"\\]*)*"', '""', raw)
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
