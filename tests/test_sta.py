"""OpenSTA reads every written Liberty, links the chain, reports paths and round-trips SDF; failures are failures."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from pisublib.verify import sta

FULL_REPORT = """Startpoint: a (input port)
Endpoint: y (output port)
Path Group: unconstrained
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000 ^ input external delay
   0.000000    0.000000 ^ a (in)
   0.048347    0.048347 v u1/Y (sg13g2_inv_1)
   0.033254    0.081601 ^ u2/Y (sg13g2_nand2_1)
   0.000000    0.081601 ^ y (out)
               0.081601   data arrival time
-----------------------------------------------------------------
(Path is unconstrained)
"""


@pytest.mark.slow
@pytest.mark.parametrize("supply", ["1p20V", "0p30V"])
def test_opensta_reads_each_written_library(supply, written_libraries, tmp_path):
    result = sta.check_sta_reads(written_libraries[supply], tmp_path)
    assert result.sdf.is_file()
    for edge in sta.EDGES:
        before, after = result.before_sdf[edge], result.after_sdf[edge]
        # seven inverting stages: the output edge is the opposite of the input edge
        assert before.start_edge == edge and before.end_edge != edge
        assert math.isfinite(before.arrival) and before.arrival > 0
        assert after.arrival == pytest.approx(before.arrival, rel=1e-4)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(sta.StaError, match="missing"):
        sta.check_sta_reads(tmp_path / "absent.lib", tmp_path)


@pytest.mark.slow
def test_a_truncated_library_fails(written_libraries, tmp_path):
    text = written_libraries["1p20V"].read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(sta.StaError):
        sta.check_sta_reads(cut, tmp_path / "run")


@pytest.mark.slow
def test_a_library_without_the_nand_fails_to_link(written_libraries, tmp_path):
    text = written_libraries["1p20V"].read_text()
    start = text.index("cell (sg13g2_nand2_1)")
    depth, end = 0, None
    for i in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            end = i + 1
            break
    no_nand = tmp_path / "no_nand.lib"
    no_nand.write_text(text[:start] + text[end:])
    with pytest.raises(sta.StaError):
        sta.check_sta_reads(no_nand, tmp_path / "run")


def test_a_warning_with_exit_zero_fails(tmp_path):
    with pytest.raises(sta.StaError, match="warning"):
        sta.check_output(f"Warning 345: x.lib line 3, something mild.\n{sta.DONE_MARKER}\n", 0, tmp_path / "s.tcl")


def test_a_segfault_after_clean_output_fails(tmp_path):
    with pytest.raises(sta.StaError, match="139"):
        sta.check_output(f"{sta.DONE_MARKER}\n", 139, tmp_path / "s.tcl")


def test_a_run_that_stops_early_fails(tmp_path):
    with pytest.raises(sta.StaError, match="end"):
        sta.check_output("some output\n", 0, tmp_path / "s.tcl")


def test_a_missing_section_fails(tmp_path, monkeypatch):
    script = f'puts "{sta.SECTION} units"\nreport_units\nputs "{sta.DONE_MARKER}"\n'
    with pytest.raises(sta.StaError, match="path_rise"):
        sta.run_sta(script, tmp_path, ["units", "path_rise"])


def test_sta_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.run_sta("exit\n", tmp_path, [])


def test_the_full_report_is_read():
    report = sta.parse_path_report(FULL_REPORT, 1e-9)
    assert (report.startpoint, report.endpoint) == ("a", "y")
    assert (report.start_edge, report.end_edge) == ("rise", "rise")
    assert report.arrival == pytest.approx(0.081601e-9, rel=1e-12)


def test_an_unparsed_report_line_fails():
    garbled = FULL_REPORT.replace("   0.033254    0.081601 ^ u2/Y (sg13g2_nand2_1)", "   0.033254 ?? u2/Y")
    with pytest.raises(sta.StaError, match="unparsed"):
        sta.parse_path_report(garbled, 1e-9)


def test_no_path_found_fails():
    with pytest.raises(sta.StaError):
        sta.parse_path_report("No paths found.\n", 1e-9)


@pytest.mark.parametrize("text,scale", [(" time 1ns\n capacitance 1pF\n", 1e-9), (" time 1ps\n", 1e-12)])
def test_report_units_are_read(text, scale):
    assert sta.parse_time_unit(text) == pytest.approx(scale)


def test_missing_report_units_fail():
    with pytest.raises(sta.StaError, match="time unit"):
        sta.parse_time_unit(" capacitance 1pF\n")
