"""Layout check: Magic extraction of the kit's GDS and netgen LVS against a netlist.

The slow tests run Magic and netgen on sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1. Faulted
netlists are copies of the kit's netlist written in each test's tmp_path; every
file a test writes as a fault (netlist, GDS, Liberty) says in its first lines
that it is a deliberate test bug. The gate on the written libraries
(run_checks.layout_check) runs on a build folder made in tmp_path: copies of
the written libraries and results records naming the netlist characterised.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

from pisublib.kit import paths
from pisublib.layout import magic, tools
from pisublib.liberty.reader import read_library
from pisublib.verify import layout, run_checks
from pisublib.verify.layout import (LayoutError, check_cell_layout, check_layouts,
                                    characterised_netlist, judge_netgen_report)
from pisublib.verify.tool_scripts import WordError, tcl_word

CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"]
CASES = Path(__file__).parent / "cases"
LIBRARIES = {"1p20V": "sg13g2_pisublib_tt_1p20V_25C", "0p30V": "sg13g2_pisublib_tt_0p30V_25C"}


def bug_note(what: str) -> list[str]:
    """The first lines of every faulted file a test here writes (without comment markers)."""
    return ["DELIBERATE TEST BUG: written by pisublib tests/test_layout.py as a faulted input;",
            f"it is not a file of the kit or of the main job. Fault: {what}."]


def spice_bug_header(what: str) -> str:
    return "".join(f"* {line}\n" for line in bug_note(what))
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_value(text: str) -> float:
    found = re.fullmatch(r"([0-9.eE+-]+?)([fpnum]?)", text)
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * _SI[found.group(2)]


def scale_device_param(netlist: str, cell: str, device: str, param: str, factor: float) -> str:
    """The netlist with `param` of instance `device` inside .subckt `cell` multiplied by factor."""
    out, inside, changed = [], False, 0
    for line in netlist.splitlines(keepends=True):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words[:1] == [device]:
            pattern = re.compile(rf"(?<=\s){param}=(\S+)")
            value = spice_value(pattern.search(line).group(1))
            line = pattern.sub(f"{param}={value * factor:.6e}", line, count=1)
            changed += 1
        out.append(line)
    if changed != 1:
        raise ValueError(f"{device} found {changed} times in .subckt {cell}")
    return "".join(out)


def faulted_netlist(tmp_path: Path, cell: str, device: str, param: str, factor: float) -> Path:
    kit_text = paths.stdcell_spice().read_text()
    text = scale_device_param(kit_text, cell, device, param, factor)
    if text == kit_text:
        raise ValueError("the faulted netlist equals the kit's")
    target = tmp_path / "faulted.spice"
    target.write_text(spice_bug_header(f"{param} of {device} in {cell} multiplied by {factor}") + text)
    return target


def by_cell(verdicts):
    return {verdict.cell: verdict for verdict in verdicts}


# ---------------------------------------------------------------- helper self-checks

def test_scale_device_param_changes_one_instance_only():
    text = ".subckt c Y A\nXN0 Y A VSS VSS n w=740.00n l=130.00n\nXN1 Y A VSS VSS n w=1u l=130.00n\n.ends\n"
    scaled = scale_device_param(text, "c", "XN0", "l", 2.0)
    assert "XN0 Y A VSS VSS n w=740.00n l=2.600000e-07" in scaled
    assert "XN1 Y A VSS VSS n w=1u l=130.00n" in scaled
    with pytest.raises(ValueError):
        scale_device_param(text, "c", "XN9", "l", 2.0)


def test_tcl_word_refuses_braces_and_backslashes():
    assert tcl_word("/a b/c.gds") == "{/a b/c.gds}"
    for bad in ("a{b", "a}b", "a\\b", "a\nb", "a\rb", ""):
        with pytest.raises(WordError):
            tcl_word(bad)


def test_faulted_netlist_says_so_in_its_first_lines(tmp_path):
    target = faulted_netlist(tmp_path, "sg13g2_inv_1", "XN0", "l", 2.0)
    first = target.read_text().splitlines()[:2]
    assert first[0].startswith("* DELIBERATE TEST BUG: written by pisublib tests/test_layout.py")
    assert "l of XN0 in sg13g2_inv_1 multiplied by 2.0" in first[1]


def test_a_gds_path_tcl_cannot_carry_fails_the_cell(tmp_path):
    gds = tmp_path / "a{b.gds"
    gds.write_bytes("\n".join(bug_note("a GDS path with a brace, and no GDS stream")).encode() + b"\n")
    verdict = check_cell_layout("sg13g2_inv_1", tmp_path / "work", gds=gds)
    assert not verdict.ok
    assert "layout_extract.tcl.j2" in verdict.reason and "a{b.gds" in verdict.reason


# ---------------------------------------------------------------- real runs

@pytest.mark.slow
def test_kit_cells_match_their_layout(tmp_path):
    verdicts = check_layouts(CELLS, tmp_path)
    assert [v.cell for v in verdicts] == CELLS
    for verdict in verdicts:
        assert verdict.ok, verdict.reason
        assert "match uniquely with no property errors" in verdict.reason
        assert verdict.report_path == tmp_path / verdict.cell / "lvs.report"
        assert verdict.report_path.is_file()
        assert (tmp_path / verdict.cell / "layout.spice").is_file()


@pytest.mark.slow
@pytest.mark.parametrize("faulty, device", [("sg13g2_inv_1", "XN0"), ("sg13g2_nand2_1", "XN1"),
                                            ("sg13g2_nor2_1", "XP1")])
def test_doubled_length_fails_that_cell_only(tmp_path, faulty, device):
    schematic = faulted_netlist(tmp_path, faulty, device, "l", 2.0)
    verdicts = by_cell(check_layouts(CELLS, tmp_path / "runs", schematic))
    bad = verdicts.pop(faulty)
    assert not bad.ok
    assert "property mismatch" in bad.reason
    assert re.search(r"\bl circuit1: 1\.3e-07 circuit2: 2\.6e-07", bad.reason), bad.reason
    for other in verdicts.values():
        assert other.ok, other.reason


@pytest.mark.slow
@pytest.mark.parametrize("factor, ok", [(1.011, False), (1.009, True), (0.989, False), (0.991, True)])
@pytest.mark.parametrize("cell, device", [("sg13g2_inv_1", "XN0"), ("sg13g2_nand2_1", "XP1"),
                                          ("sg13g2_nor2_1", "XN1")])
def test_width_either_side_of_the_kit_tolerance(tmp_path, cell, device, factor, ok):
    """The kit's netgen set-up allows 1% on w: 1.1% off fails, 0.9% off passes, both ways."""
    schematic = faulted_netlist(tmp_path, cell, device, "w", factor)
    verdict = check_cell_layout(cell, tmp_path / "runs", schematic)
    assert verdict.ok is ok, verdict.reason
    if not ok:
        assert "property mismatch" in verdict.reason and "cutoff=1%" in verdict.reason
        assert re.search(r"\bw circuit1: ", verdict.reason), verdict.reason


@pytest.mark.slow
@pytest.mark.parametrize("faulty, device", [("sg13g2_inv_1", "XP0"), ("sg13g2_nand2_1", "XN0"),
                                            ("sg13g2_nor2_1", "XP0")])
def test_width_just_past_the_tolerance_fails_that_cell_only(tmp_path, faulty, device):
    schematic = faulted_netlist(tmp_path, faulty, device, "w", 1.011)
    verdicts = by_cell(check_layouts(CELLS, tmp_path / "runs", schematic))
    bad = verdicts.pop(faulty)
    assert not bad.ok
    assert re.search(r"\bw circuit1: ", bad.reason), bad.reason
    for other in verdicts.values():
        assert other.ok, other.reason


@pytest.mark.slow
@pytest.mark.parametrize("cell, device, widths", [("sg13g2_nand2_1", "XP0", r"1\.12e-06 circuit2: 2\.24e-06"),
                                                  ("sg13g2_nor2_1", "XN0", r"7\.4e-07 circuit2: 1\.48e-06")])
def test_doubled_width_fails(tmp_path, cell, device, widths):
    schematic = faulted_netlist(tmp_path, cell, device, "w", 2.0)
    verdict = check_cell_layout(cell, tmp_path / "runs", schematic)
    assert not verdict.ok
    assert re.search(rf"\bw circuit1: {widths}", verdict.reason), verdict.reason


@pytest.mark.slow
@pytest.mark.parametrize("factor, ok", [(1.015, False), (1.005, True), (0.985, False), (0.995, True)])
def test_length_either_side_of_the_kit_tolerance(tmp_path, factor, ok):
    """The kit's netgen set-up allows 1% on l: 1.5% off fails, 0.5% off passes, both ways."""
    schematic = faulted_netlist(tmp_path, "sg13g2_inv_1", "XP0", "l", factor)
    verdict = check_cell_layout("sg13g2_inv_1", tmp_path / "runs", schematic)
    assert verdict.ok is ok, verdict.reason
    if not ok:
        assert "cutoff=1%" in verdict.reason


@pytest.mark.slow
def test_renamed_supply_pin_fails_naming_the_pins(tmp_path):
    text = paths.stdcell_spice().read_text()
    start = text.index(".subckt sg13g2_inv_1 ")
    end = text.index(".ends", start)
    target = tmp_path / "renamed.spice"
    target.write_text(spice_bug_header("supply pin VDD of sg13g2_inv_1 renamed VPWR")
                      + text[:start] + text[start:end].replace("VDD", "VPWR") + text[end:])
    verdicts = by_cell(check_layouts(CELLS, tmp_path / "runs", target))
    assert not verdicts["sg13g2_inv_1"].ok
    assert "pin names differ" in verdicts["sg13g2_inv_1"].reason
    assert "VDD/VPWR" in verdicts.pop("sg13g2_inv_1").reason
    assert list(verdicts) == CELLS[1:]
    for other in verdicts.values():
        assert other.ok, other.reason


@pytest.mark.slow
def test_missing_gds_fails_and_leaves_no_stale_report(tmp_path):
    first = check_cell_layout("sg13g2_inv_1", tmp_path)
    assert first.ok, first.reason
    verdict = check_cell_layout("sg13g2_inv_1", tmp_path, gds=tmp_path / "absent.gds")
    assert not verdict.ok
    assert "GDS missing" in verdict.reason and "absent.gds" in verdict.reason
    assert verdict.report_path is None
    assert not (tmp_path / "sg13g2_inv_1" / "lvs.report").exists()
    assert not (tmp_path / "sg13g2_inv_1" / "layout.spice").exists()


@pytest.mark.slow
def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes("\n".join(bug_note("garbled GDS")).encode() + b"\n"
                        + b"this is not a GDS stream\n" * 20)
    verdict = check_cell_layout("sg13g2_inv_1", tmp_path / "runs", gds=garbled)
    assert not verdict.ok
    assert "sg13g2_inv_1" in verdict.reason and "magic" in verdict.reason


def test_wrong_cell_name_fails_naming_the_cell(tmp_path):
    verdicts = check_layouts(["sg13g2_nocell_1", "sg13g2_inv_{1}"], tmp_path)
    assert [v.ok for v in verdicts] == [False, False]
    assert "sg13g2_nocell_1" in verdicts[0].reason
    assert "sg13g2_inv_{1}" in verdicts[1].reason


@pytest.mark.slow
def test_cell_absent_from_gds_fails_naming_the_cell(tmp_path):
    text = paths.stdcell_spice().read_text()
    start = text.index(".subckt sg13g2_inv_1 ")
    end = text.index(".ends", start) + len(".ends")
    extra = text[start:end].replace("sg13g2_inv_1", "pisublib_absent_1")
    target = tmp_path / "extra.spice"
    target.write_text(spice_bug_header("a copy of sg13g2_inv_1 named pisublib_absent_1, a cell the GDS"
                                       " does not hold") + text + "\n" + extra + "\n")
    verdict = check_cell_layout("pisublib_absent_1", tmp_path / "runs", target)
    assert not verdict.ok
    assert "cell pisublib_absent_1 is not in GDS" in verdict.reason


def test_missing_schematic_fails(tmp_path):
    verdict = check_cell_layout("sg13g2_inv_1", tmp_path, tmp_path / "absent.spice")
    assert not verdict.ok and "absent.spice" in verdict.reason


def test_empty_cell_list_is_refused(tmp_path):
    with pytest.raises(LayoutError):
        check_layouts([], tmp_path)


@pytest.mark.slow
@pytest.mark.parametrize("missing", ["magic", "netgen"])
def test_missing_tool_fails(tmp_path, monkeypatch, missing):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in {"magic", "netgen"} - {missing}:
        os.symlink(shutil.which(tool), bin_dir / tool)
    monkeypatch.setenv("PATH", str(bin_dir))
    verdict = check_cell_layout("sg13g2_inv_1", tmp_path / "runs")
    assert not verdict.ok
    assert f"{missing} is not on PATH" in verdict.reason


# ---------------------------------------------------------------- netgen's report

@pytest.fixture(scope="module")
def inv_report(tmp_path_factory) -> str:
    verdict = check_cell_layout("sg13g2_inv_1", tmp_path_factory.mktemp("layout"))
    if not verdict.ok:
        raise RuntimeError(f"the kit's sg13g2_inv_1 did not pass: {verdict.reason}")
    return verdict.report_path.read_text()


@pytest.mark.slow
def test_report_parser_passes_the_real_report(inv_report):
    ok, reason = judge_netgen_report(inv_report, "sg13g2_inv_1")
    assert ok, reason
    assert reason.endswith("pins Y A VSS VDD")


@pytest.mark.parametrize("text", ["", "   \n\n"])
def test_report_parser_fails_on_empty_text(text):
    ok, reason = judge_netgen_report(text, "sg13g2_inv_1")
    assert not ok and "empty" in reason


def test_report_parser_fails_on_garbled_text():
    ok, reason = judge_netgen_report("Circuits match uniquely.\n\x00\x13garbage | | |\n",
                                     "sg13g2_inv_1")
    assert not ok and "no 'Subcircuit summary:' section" in reason


def _garble(text: str, old: str, new: str) -> str:
    if old not in text:
        raise ValueError(f"{old!r} not in the report")
    return text.replace(old, new)


@pytest.mark.slow
@pytest.mark.parametrize("old, new, expected", [
    ("Netlists match uniquely.", "Netlists match uniquely with property errors.", "property mismatch"),
    ("Netlists match uniquely.", "Netlists do not match.", "mismatch"),
    ("Final result: Circuits match uniquely.",
     "Final result: Circuits match uniquely.\nProperty errors were found.", "property errors"),
    ("Final result: Circuits match uniquely.", "Final result: Top level cell failed pin matching.",
     "failed pin matching"),
    ("Final result: Circuits match uniquely.", "", "no final result"),
    ("Subcircuit pins:", "Subcircuit pin list:", "no 'Subcircuit pins:' section"),
    ("Subcircuit summary:", "Summary:", "no 'Subcircuit summary:' section"),
    ("Number of devices: 2", "Number of things: 2", "no device counts"),
    ("VDD                                        |VDD", "VDD  |VPWR", "VDD/VPWR"),
    ("VDD                                        |VDD", "VDD  VDD", "unparsed line"),
    ("Cell pin lists are equivalent.", "Cell pin lists for sg13g2_inv_1 altered to match.",
     "pin lists"),
])
def test_report_parser_fails_on_each_garbled_part(inv_report, old, new, expected):
    ok, reason = judge_netgen_report(_garble(inv_report, old, new), "sg13g2_inv_1")
    assert not ok
    assert expected in reason


@pytest.mark.slow
def test_report_parser_fails_on_truncated_report(inv_report):
    lines = inv_report.splitlines()
    for keep in (len(lines) // 4, len(lines) // 2, len(lines) - 3):
        ok, _ = judge_netgen_report("\n".join(lines[:keep]), "sg13g2_inv_1")
        assert not ok, f"a report cut to {keep} lines passed"


@pytest.mark.slow
@pytest.mark.parametrize("other", CELLS[1:])
def test_report_parser_fails_for_another_cell(inv_report, other):
    ok, reason = judge_netgen_report(inv_report, other)
    assert not ok and other in reason


def test_layout_netlist_without_lengths_fails(tmp_path):
    netlist = tmp_path / "layout.spice"
    netlist.write_text(spice_bug_header("a layout netlist device without l")
                       + ".subckt c Y A VSS VDD\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u\n.ends\n")
    with pytest.raises(LayoutError, match="without w and l"):
        magic.check_layout_netlist(netlist, "c")
    netlist.write_text(spice_bug_header("a layout netlist with no device") + ".subckt c Y A VSS VDD\n.ends\n")
    with pytest.raises(LayoutError, match="holds no transistor"):
        magic.check_layout_netlist(netlist, "c")


# ---------------------------------------------------------------- the outer time guard

def test_a_run_that_reaches_the_time_guard_fails_naming_the_tool(tmp_path, monkeypatch):
    """The guard against a hung tool: reaching it raises, naming the tool and the run folder."""
    monkeypatch.setattr(tools, "TOOL_TIMEOUT_S", 0.5)
    argv = [sys.executable, "-c", "import time; time.sleep(60)"]
    with pytest.raises(LayoutError, match=rf"{re.escape(Path(sys.executable).name)} did not finish within"
                                          rf" 0.5 s in {re.escape(str(tmp_path))}"):
        tools.run_tool(argv, tmp_path, "hung.log", "DONE", "ERROR:")


# ---------------------------------------------------------------- the gate on the written libraries

def write_record(build: Path, library: str, **fields) -> Path:
    """A results record of the kind the main job writes, holding only what the layout gate reads."""
    record = build / "results" / f"{library}.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps({"library": library, **fields}))
    return record


@pytest.mark.parametrize("fields, expected", [
    ({}, 'has no "netlist"'),
    ({"netlist": ""}, 'has no "netlist"'),
    ({"netlist": 3}, 'has no "netlist"'),
    ({"netlist": "spice/sg13g2_stdcell.spice"}, "is not an absolute path"),
])
def test_record_without_a_usable_netlist_fails_naming_it(tmp_path, fields, expected):
    record = write_record(tmp_path, "case_lint", **fields)
    with pytest.raises(LayoutError, match=re.escape(str(record))) as caught:
        characterised_netlist(record, "case_lint")
    assert expected in str(caught.value)


def test_missing_garbled_or_foreign_record_fails_naming_it(tmp_path):
    record = tmp_path / "results" / "case_lint.json"
    with pytest.raises(LayoutError, match=f"results record of case_lint missing: {re.escape(str(record))}"):
        characterised_netlist(record, "case_lint")
    record.parent.mkdir(parents=True)
    record.write_text('{"library": "case_lint", "netlist": ')
    with pytest.raises(LayoutError, match=f"{re.escape(str(record))} is not JSON"):
        characterised_netlist(record, "case_lint")
    write_record(tmp_path, "case_lint", netlist=str(paths.stdcell_spice()))
    with pytest.raises(LayoutError, match=f"{re.escape(str(record))} is not that of nokit_lib"):
        characterised_netlist(record, "nokit_lib")
    assert characterised_netlist(record, "case_lint") == paths.stdcell_spice()


def test_layout_gate_without_a_netlist_in_the_record_fails_naming_the_record(tmp_path):
    lib = CASES / "liberty_lint_clean.lib"
    record = write_record(tmp_path / "build", "case_lint", vdd=1.2)
    result = run_checks.guarded("layout vs netlist", "kit GDS",
                                lambda: run_checks.layout_check({"x": lib}, tmp_path / "build", tmp_path / "work"))
    assert not result.passed
    assert str(record) in result.summary and 'has no "netlist"' in result.summary
    record.unlink()
    result = run_checks.guarded("layout vs netlist", "kit GDS",
                                lambda: run_checks.layout_check({"x": lib}, tmp_path / "build", tmp_path / "work"))
    assert not result.passed and f"missing: {record}" in result.summary


def test_layout_gate_on_an_unreadable_library_fails_naming_it(tmp_path):
    lib = tmp_path / "garbled.lib"
    lib.write_text("/* " + " ".join(bug_note("garbled Liberty")) + " */\nlibrary (x) {\n  cell (c\n")
    with pytest.raises(LayoutError, match=f"written library {re.escape(str(lib))} cannot be read"):
        layout.check_written_libraries({"x": lib}, tmp_path, tmp_path / "work")
    with pytest.raises(LayoutError, match="no written library"):
        layout.check_written_libraries({}, tmp_path, tmp_path / "work")


@pytest.fixture
def layout_build(tmp_path, written_libraries) -> tuple[dict[str, Path], Path]:
    """A build folder: copies of the two plain written libraries and records naming the kit's netlist
    (`pisublib check` runs the gate on every written library, each against the netlist that made it)."""
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    libs = {}
    for label, lib in ((k, written_libraries[k]) for k in LIBRARIES):
        libs[label] = Path(shutil.copy(lib, build / "lib" / lib.name))
        write_record(build, read_library(lib).name, netlist=str(paths.stdcell_spice()))
    return libs, build


def _cells(lib: Path) -> list[str]:
    return list(read_library(lib).cells)


@pytest.mark.slow
def test_layout_gate_checks_the_cells_each_written_library_holds(layout_build, tmp_path):
    libs, build = layout_build
    result = run_checks.layout_check(libs, build, tmp_path / "work")
    assert result.passed, result.summary
    assert result.figures["cells"] == {label: _cells(lib) for label, lib in libs.items()}
    for label, lib in libs.items():
        for cell in _cells(lib):
            assert (tmp_path / "work" / "layout" / label / cell / "lvs.report").is_file()


@pytest.mark.slow
def test_layout_gate_takes_its_cells_from_the_library(layout_build, tmp_path):
    libs, build = layout_build
    text = libs["1p20V"].read_text()
    assert text.count("cell (sg13g2_nand2_1)") == 1 and "cell (sg13g2_and2_1)" not in text
    before = _cells(libs["1p20V"])
    libs["1p20V"].write_text("/* " + " ".join(bug_note("cell sg13g2_nand2_1 renamed sg13g2_and2_1")) + " */\n"
                             + text.replace("cell (sg13g2_nand2_1)", "cell (sg13g2_and2_1)"))
    verdicts = layout.check_written_libraries(libs, build, tmp_path / "work")
    assert [v.cell for v in verdicts["1p20V"]] == [c if c != "sg13g2_nand2_1" else "sg13g2_and2_1" for c in before]
    assert [v.cell for v in verdicts["0p30V"]] == _cells(libs["0p30V"])
    assert all(v.ok for found in verdicts.values() for v in found)


@pytest.mark.slow
@pytest.mark.parametrize("faulty_label", ["1p20V", "0p30V"])
def test_layout_gate_uses_the_netlist_characterised_single_failure(layout_build, tmp_path, faulty_label):
    """The record of one library names a netlist whose sg13g2_inv_1 has a doubled length: that
    library's sg13g2_inv_1 fails, every other cell of both libraries passes."""
    libs, build = layout_build
    faulted = faulted_netlist(tmp_path, "sg13g2_inv_1", "XN0", "l", 2.0)
    write_record(build, read_library(libs[faulty_label]).name, netlist=str(faulted))
    result = run_checks.layout_check(libs, build, tmp_path / "work")
    assert not result.passed
    failing = [part.split(":", 1)[0] for part in result.summary.split("; ")]
    assert failing == [f"{faulty_label} sg13g2_inv_1"], result.summary
    assert "property mismatch" in result.summary
