"""OpenSTA reads every written Liberty, links the chain, reports paths and round-trips SDF; failures are failures."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from pisublib.verify import run_checks, sta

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


PLANTED_HEADER = ("/* Deliberate test bug: a copy of a written library that a test of tests/test_sta.py "
                  "changed: {what}. */\n")


def planted_copy(out: Path, text: str, what: str) -> Path:
    """Writes text to out, its first line a comment saying it is a deliberate test bug and what was changed."""
    out.write_text(PLANTED_HEADER.format(what=what) + text)
    return out


def cell_span(text: str, cell: str) -> tuple[int, int]:
    """Start and end of cell (cell) { ... } in the Liberty text."""
    start = text.index(f"cell ({cell})")
    depth = 0
    for i in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return start, i + 1
    raise ValueError(f"cell {cell} is not closed")


def failing_names(result: sta.StaReadResult) -> set[str]:
    return {i.name for i in result.items if not i.passed}


@pytest.mark.slow
@pytest.mark.parametrize("supply", ["1p20V", "0p30V"])
def test_opensta_reads_each_written_library(supply, written_libraries, tmp_path):
    result = sta.check_sta_reads(written_libraries[supply], tmp_path)
    assert result.passed, result.summary()
    assert [i.name for i in result.items] == list(sta.READ_ITEMS)
    assert result.sdf.is_file()
    for edge in sta.EDGES:
        before, after = result.before_sdf[edge], result.after_sdf[edge]
        # eleven inverting stages: the output edge is the opposite of the input edge
        assert before.start_edge == edge and before.end_edge != edge
        assert before.instances == tuple(f"u{k}" for k in range(1, 12))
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
    result = sta.check_sta_reads(cut, tmp_path / "run")
    assert not result.passed
    assert {"exit code", "warning/error lines", "end marker", "SDF written"} <= failing_names(result)
    assert "cut.lib" in next(i.detail for i in result.items if i.name == "warning/error lines")


@pytest.mark.slow
@pytest.mark.parametrize("cell", ["sg13g2_nand2_1", "sg13g2_nor2_1"])
def test_a_library_without_a_cell_of_the_chain_fails_to_link(written_libraries, tmp_path, cell):
    text = written_libraries["1p20V"].read_text()
    start, end = cell_span(text, cell)
    short = planted_copy(tmp_path / "short.lib", text[:start] + text[end:], f"cell {cell} removed")
    result = sta.check_sta_reads(short, tmp_path / "run")
    assert not result.passed
    assert "warning/error lines" in failing_names(result)
    assert cell in next(i.detail for i in result.items if i.name == "warning/error lines")


@pytest.mark.slow
def test_one_cell_raising_a_warning_fails_that_item_alone(written_libraries, tmp_path):
    """An extra cell (a copy of sg13g2_inv_1, renamed) whose timing group names pin Q, which it lacks:
    OpenSTA warns on it and exits 0; the chain does not use it, so every other item passes."""
    text = written_libraries["1p20V"].read_text()
    start, end = cell_span(text, "sg13g2_inv_1")
    extra = text[start:end].replace("cell (sg13g2_inv_1)", "cell (planted_inv)", 1)
    assert extra.count('related_pin : "A";') == 1
    extra = extra.replace('related_pin : "A";', 'related_pin : "Q";')
    lib = planted_copy(tmp_path / "warns.lib", text[:end] + "\n" + extra + text[end:],
                       "an extra cell planted_inv whose timing group names an absent pin Q")
    result = sta.check_sta_reads(lib, tmp_path / "run")
    assert not result.passed
    assert failing_names(result) == {"warning/error lines"}, result.summary()
    assert "port Q not found" in result.summary() and "warns.lib" in result.summary()
    gate = run_checks.sta_reads_check("1p20V", lib, tmp_path / "checks")
    assert not gate.passed and "port Q not found" in gate.summary
    assert [f for f in gate.figures["failures"] if f.startswith("warning/error lines")] == gate.figures["failures"]


@pytest.mark.slow
def test_the_check_runner_passes_the_written_library_on_its_items(written_libraries, tmp_path):
    gate = run_checks.sta_reads_check("1p20V", written_libraries["1p20V"], tmp_path)
    assert gate.passed, gate.summary
    assert [i["name"] for i in gate.figures["items"]] == list(sta.READ_ITEMS)
    assert all(i["passed"] for i in gate.figures["items"]) and gate.figures["failures"] == []


def test_the_check_runner_fails_a_check_that_cannot_start(tmp_path):
    gate = run_checks.guarded("OpenSTA reads Liberty and SDF", "1p20V",
                              lambda: run_checks.sta_reads_check("1p20V", tmp_path / "absent.lib", tmp_path))
    assert not gate.passed and "Liberty file missing" in gate.summary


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


def test_report_units_in_seconds_are_read():
    assert sta.parse_time_unit(" time 1.0e-10s\n capacitance 1pF\n") == pytest.approx(1e-10)


@pytest.mark.parametrize("text", [" time ns\n", " time s\n", " time 1x0ns\n", " time 0ns\n",
                                  " time 1ns\n time 1ps\n"])
def test_a_time_unit_without_one_number_fails(text):
    with pytest.raises(sta.StaError, match="time"):
        sta.parse_time_unit(text)


def test_the_path_instances_are_read():
    assert sta.parse_path_report(FULL_REPORT, 1e-9).instances == ("u1", "u2")


def test_a_section_with_two_paths_fails():
    with pytest.raises(sta.StaError, match="more than one path"):
        sta.parse_path_report(FULL_REPORT + FULL_REPORT, 1e-9)


def test_a_repeated_arrival_line_fails():
    arrival = "               0.081601   data arrival time\n"
    with pytest.raises(sta.StaError, match="repeats"):
        sta.parse_path_report(FULL_REPORT.replace(arrival, arrival + arrival), 1e-9)


# ---------------------------------------------------------------- the read verdict on parsed output

ARRIVAL = {"rise": 0.081601, "fall": 0.093214}      # ns, unequal on the two edges
SDF_TEXT = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "chain")
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "chain")
  (INSTANCE)
  (DELAY (ABSOLUTE (INTERCONNECT a u1/A (0.000000::0.000000))))
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE u1)
  (DELAY (ABSOLUTE (IOPATH A Y (0.048347::0.048347) (0.040000::0.040000))))
 )
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE u2)
  (DELAY (ABSOLUTE (IOPATH A Y (0.033254::0.033254) (0.030000::0.030000))))
 )
)
"""


def report_text(edge: str, arrival: float) -> str:
    """FULL_REPORT for one input edge (a rising input gives a rising y, as in FULL_REPORT) at arrival ns."""
    text = FULL_REPORT.replace("0.081601", f"{arrival:.6f}")
    return text if edge == "rise" else text.replace(" ^ ", " v ")


def read_output(tmp_path: Path, after: dict[str, float] | None = None, drop: str = "", extra: str = "",
                returncode: int = 0, marker: bool = True, sdf_text: str | None = SDF_TEXT) -> sta.StaOutput:
    """The stdout of a reads run, built from the report texts; the SDF written beside it."""
    after = {**ARRIVAL, **(after or {})}
    parts = {"units": " time 1ns\n capacitance 1pF\n"}
    parts.update({f"before_sdf_{e}": report_text(e, ARRIVAL[e]) for e in sta.EDGES})
    parts.update({f"after_sdf_{e}": report_text(e, after[e]) for e in sta.EDGES})
    stdout = "".join(f"{sta.SECTION} {name}\n{body}" for name, body in parts.items() if name != drop)
    stdout += f"{sta.SECTION} end\n" + extra + (sta.DONE_MARKER + "\n" if marker else "")
    (tmp_path / "chain.sdf").unlink(missing_ok=True)
    if sdf_text is not None:
        (tmp_path / "chain.sdf").write_text(sdf_text)
    return sta.StaOutput(script=tmp_path / "reads.tcl", returncode=returncode, stdout=stdout, stderr="")


def judged(out: sta.StaOutput) -> sta.StaReadResult:
    return sta.judge_reads(out, out.script.parent / "chain.sdf")


def test_parsed_output_of_a_clean_run_passes_every_item(tmp_path):
    result = judged(read_output(tmp_path))
    assert result.passed, result.summary()
    assert [i.name for i in result.items] == list(sta.READ_ITEMS)
    assert {e: r.arrival for e, r in result.before_sdf.items()} == pytest.approx(
        {e: a * 1e-9 for e, a in ARRIVAL.items()}, rel=1e-12)


@pytest.mark.parametrize("edge", sta.EDGES)
@pytest.mark.parametrize("digits", [+3, -3])
def test_one_edge_read_back_differing_fails_that_item_alone(tmp_path, edge, digits):
    """Three units of the last printed digit on one edge (the tolerance is two); the other edge is equal."""
    result = judged(read_output(tmp_path, after={edge: ARRIVAL[edge] + digits * 1e-6}))
    assert not result.passed
    assert failing_names(result) == {f"SDF read-back {edge}"}
    assert len(result.failures) == 1 and result.failures[0].startswith(f"SDF read-back {edge} (arrival")


@pytest.mark.parametrize("edge", sta.EDGES)
def test_one_edge_read_back_within_one_digit_passes(tmp_path, edge):
    result = judged(read_output(tmp_path, after={edge: ARRIVAL[edge] + 1e-6}))
    assert result.passed, result.summary()


def test_one_warning_line_fails_that_item_alone(tmp_path):
    line = "Warning 1294: /x/second.lib line 47, port Q not found."
    result = judged(read_output(tmp_path, extra=line + "\n"))
    assert not result.passed
    assert failing_names(result) == {"warning/error lines"}
    assert result.failures == [f"warning/error lines (1: {line})"]


def test_one_error_line_on_stderr_fails(tmp_path):
    out = read_output(tmp_path)
    out = sta.StaOutput(out.script, 0, out.stdout, "Error: reads.tcl, 3 cannot open x.v.\n")
    assert failing_names(judged(out)) == {"warning/error lines"}


@pytest.mark.parametrize("code", [139, -11, 1])
def test_a_non_zero_exit_after_clean_output_fails_that_item_alone(tmp_path, code):
    result = judged(read_output(tmp_path, returncode=code))
    assert failing_names(result) == {"exit code"}
    assert f"exit {code}" in result.summary()
    assert ("segmentation fault" in result.summary()) is (code != 1)


def test_output_without_the_end_marker_fails_that_item(tmp_path):
    assert failing_names(judged(read_output(tmp_path, marker=False))) == {"end marker"}


@pytest.mark.parametrize("section", sta.READ_SECTIONS)
def test_each_missing_section_fails_naming_it(tmp_path, section):
    result = judged(read_output(tmp_path, drop=section))
    assert not result.passed
    assert f"section {section}" in failing_names(result)
    if section == "units":
        # no path is read without its time unit, so the SDF has no path instance to be looked up for
        assert failing_names(result) == {"section units", "time unit", "SDF written"} | \
            {f"SDF read-back {e}" for e in sta.EDGES}
    else:
        edge = section.rsplit("_", 1)[1]
        expected = {f"section {section}", f"SDF read-back {edge}"}
        assert failing_names(result) == expected
        assert section in next(i.detail for i in result.items if i.name == f"SDF read-back {edge}")


def test_a_repeated_section_fails_every_section(tmp_path):
    out = read_output(tmp_path, extra=f"{sta.SECTION} units\n time 1ns\n")
    result = judged(out)
    assert not result.passed
    assert {f"section {s}" for s in sta.READ_SECTIONS} <= failing_names(result)


def test_a_garbled_report_line_fails_that_edge(tmp_path):
    out = read_output(tmp_path)
    garbled = out.stdout.replace("   0.033254    0.093214 v u2/Y", "   0.033254 ?? u2/Y", 1)
    assert garbled != out.stdout
    result = judged(sta.StaOutput(out.script, 0, garbled, ""))
    assert failing_names(result) == {"SDF read-back fall"}
    assert "unparsed" in result.summary()


def test_a_units_section_without_a_time_line_fails(tmp_path):
    out = read_output(tmp_path)
    garbled = out.stdout.replace(" time 1ns\n", " time ns\n", 1)
    result = judged(sta.StaOutput(out.script, 0, garbled, ""))
    assert failing_names(result) == {"time unit", "SDF written"} | {f"SDF read-back {e}" for e in sta.EDGES}
    assert "no number" in result.summary() and "no path instance" in result.summary()


@pytest.mark.parametrize("sdf_text,reason", [
    (None, "no SDF"), ("", "no SDF"), ("garbled\n", "DELAYFILE"),
    (SDF_TEXT.replace("(INSTANCE u2)", "(INSTANCE u9)"), "no IOPATH delay for u2"),
    (SDF_TEXT.replace("(IOPATH A Y (0.048347::0.048347) (0.040000::0.040000))", ""), "no IOPATH delay for u1")])
def test_a_missing_or_garbled_sdf_fails_that_item_alone(tmp_path, sdf_text, reason):
    result = judged(read_output(tmp_path, sdf_text=sdf_text))
    assert failing_names(result) == {"SDF written"}
    assert reason in result.summary()


def test_a_verdict_without_one_of_its_items_fails(tmp_path):
    result = judged(read_output(tmp_path))
    for k in range(len(result.items)):
        short = sta.StaReadResult(result.run_dir, result.sdf, result.items[:k] + result.items[k + 1:])
        assert not short.passed
        assert short.failures == [f"{result.items[k].name}: not judged"]
    assert not sta.StaReadResult(result.run_dir, result.sdf, ()).passed
    doubled = sta.StaReadResult(result.run_dir, result.sdf, result.items + result.items[:1])
    assert not doubled.passed


# ---------------------------------------------------------------- the SDF read-back tolerance

BEFORE = {e: sta.PathReport("a", "y", e, "fall" if e == "rise" else "rise", ARRIVAL[e] * 1e-9) for e in sta.EDGES}
TOLERANCE = sta.readback_tolerance(1e-9)
NUDGE = 1e-3


def test_the_sdf_carries_more_digits_than_the_report(tmp_path, monkeypatch):
    """The read script writes the SDF with SDF_DIGITS and reports with REPORT_DIGITS; the rounding of
    the chain's eleven IOPATH values, half a unit of the SDF's last digit each, stays well inside
    one unit of the report's last digit."""
    scripts = []
    monkeypatch.setattr(sta, "execute_sta", lambda text, run_dir, name: scripts.append(text))
    monkeypatch.setattr(sta, "judge_reads", lambda out, sdf: None)
    lib = tmp_path / "any.lib"
    lib.write_text("library (any) { }\n")
    sta.check_sta_reads(lib, tmp_path)
    (script,) = scripts
    assert f"write_sdf -digits {sta.SDF_DIGITS} " in script
    assert script.count(f"-digits {sta.REPORT_DIGITS}") == 2 * len(sta.EDGES)
    assert 11 * 0.5 * 10.0 ** -sta.SDF_DIGITS < 0.01 * 10.0 ** -sta.REPORT_DIGITS


def test_the_tolerance_is_two_units_of_the_last_printed_digit():
    assert sta.REPORT_DIGITS == 6 and TOLERANCE == pytest.approx(2e-6 * 1e-9, rel=1e-12)
    assert sta.readback_tolerance(1e-12) == pytest.approx(2e-6 * 1e-12, rel=1e-12)


def _after(edge: str, change: float, **kw) -> sta.PathReport:
    b = BEFORE[edge]
    values = dict(startpoint=b.startpoint, endpoint=b.endpoint, start_edge=b.start_edge, end_edge=b.end_edge,
                  arrival=b.arrival + change)
    values.update(kw)
    return sta.PathReport(**values)


@pytest.mark.parametrize("edge", sta.EDGES)
@pytest.mark.parametrize("side", [+1, -1], ids=["after_later", "after_earlier"])
def test_read_back_just_past_the_tolerance_fails(edge, side):
    item = sta.readback_item(edge, BEFORE[edge], _after(edge, side * TOLERANCE * (1 + NUDGE)), TOLERANCE)
    assert not item.passed and item.name == f"SDF read-back {edge}" and "tolerance" in item.detail


@pytest.mark.parametrize("edge", sta.EDGES)
@pytest.mark.parametrize("side", [+1, -1], ids=["after_later", "after_earlier"])
def test_read_back_just_inside_the_tolerance_passes(edge, side):
    item = sta.readback_item(edge, BEFORE[edge], _after(edge, side * TOLERANCE * (1 - NUDGE)), TOLERANCE)
    assert item.passed, item.detail


@pytest.mark.parametrize("edge", sta.EDGES)
@pytest.mark.parametrize("change", [{"end_edge": "swap"}, {"start_edge": "swap"}, {"endpoint": "z"},
                                    {"startpoint": "b"}, {"arrival": math.nan}], ids=str)
def test_read_back_with_another_path_or_edge_fails(edge, change):
    other = {"rise": "fall", "fall": "rise"}
    name, value = next(iter(change.items()))
    if value == "swap":
        value = other[getattr(BEFORE[edge], name)]
    item = sta.readback_item(edge, BEFORE[edge], _after(edge, 0.0, **{name: value}), TOLERANCE)
    assert not item.passed


@pytest.mark.parametrize("edge", sta.EDGES)
def test_read_back_of_the_other_edge_fails(edge):
    other = "fall" if edge == "rise" else "rise"
    assert not sta.readback_item(edge, BEFORE[other], BEFORE[other], TOLERANCE).passed
