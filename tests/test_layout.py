"""Layout check: Magic extraction of the kit's GDS and netgen LVS against a netlist.

The slow tests run Magic and netgen on sg13g2_inv_1 and sg13g2_nand2_1. Faulted
netlists are copies of the kit's netlist written in each test's tmp_path.
"""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

from pisublib.kit import paths
from pisublib.verify import layout
from pisublib.verify.layout import (LayoutError, check_cell_layout, check_layouts,
                                    judge_netgen_report)
from pisublib.verify.tool_scripts import WordError, tcl_word

CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1"]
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
    target.write_text(text)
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


def test_a_gds_path_tcl_cannot_carry_fails_the_cell(tmp_path):
    gds = tmp_path / "a{b.gds"
    gds.write_bytes(b"")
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
@pytest.mark.parametrize("faulty, device", [("sg13g2_inv_1", "XN0"), ("sg13g2_nand2_1", "XN1")])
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
def test_doubled_width_fails(tmp_path):
    schematic = faulted_netlist(tmp_path, "sg13g2_nand2_1", "XP0", "w", 2.0)
    verdict = check_cell_layout("sg13g2_nand2_1", tmp_path / "runs", schematic)
    assert not verdict.ok
    assert re.search(r"\bw circuit1: 1\.12e-06 circuit2: 2\.24e-06", verdict.reason), verdict.reason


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
    target.write_text(text[:start] + text[start:end].replace("VDD", "VPWR") + text[end:])
    verdicts = by_cell(check_layouts(CELLS, tmp_path / "runs", target))
    assert not verdicts["sg13g2_inv_1"].ok
    assert "pin names differ" in verdicts["sg13g2_inv_1"].reason
    assert "VDD/VPWR" in verdicts["sg13g2_inv_1"].reason
    assert verdicts["sg13g2_nand2_1"].ok, verdicts["sg13g2_nand2_1"].reason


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
    garbled.write_bytes(b"this is not a GDS stream\n" * 20)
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
    target.write_text(text + "\n" + extra + "\n")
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
def test_report_parser_fails_for_another_cell(inv_report):
    ok, reason = judge_netgen_report(inv_report, "sg13g2_nand2_1")
    assert not ok and "sg13g2_nand2_1" in reason


def test_layout_netlist_without_lengths_fails(tmp_path):
    netlist = tmp_path / "layout.spice"
    netlist.write_text(".subckt c Y A VSS VDD\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u\n.ends\n")
    with pytest.raises(LayoutError, match="without w and l"):
        layout.check_layout_netlist(netlist, "c")
    netlist.write_text(".subckt c Y A VSS VDD\n.ends\n")
    with pytest.raises(LayoutError, match="holds no transistor"):
        layout.check_layout_netlist(netlist, "c")
