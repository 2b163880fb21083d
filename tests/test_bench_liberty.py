"""The Liberty reading benchmark (bench/liberty_readers.py): the parts that could fail silently.

The reading of OpenSTA's output is fed small made-up outputs (no sta run), the arithmetic
unequal inputs in both orders; two slow tests run sta on a shipped corner and on a garbled copy.
No test here times anything against a limit: speed belongs to the benchmark's own run.
"""
from __future__ import annotations

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pisublib.kit.paths import shipped_liberty
from pisublib.verify.sta import StaOutput

ROOT = Path(__file__).resolve().parent.parent
_SPEC = importlib.util.spec_from_file_location("liberty_readers", ROOT / "bench" / "liberty_readers.py")
bench = importlib.util.module_from_spec(_SPEC)
sys.modules["liberty_readers"] = bench
_SPEC.loader.exec_module(bench)

LIB = Path("/kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
SCRIPT = Path("/runs/typ/read1/read_liberty.tcl")
TIMING = f"{bench.TIMING_LABEL} 95339"
ONE_LIBRARY = f"{bench.LIBRARIES_LABEL} 1"
DONE = bench.DONE_MARKER
CLEAN = "\n".join([TIMING, ONE_LIBRARY, DONE]) + "\n"
WARNING = ("Warning 1140: /kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib line 19, library "
           "sg13g2_stdcell_typ_1p20V_25C already exists.")


def output(stdout: str, returncode: int = 0, stderr: str = "") -> StaOutput:
    return StaOutput(script=SCRIPT, returncode=returncode, stdout=stdout, stderr=stderr)


def row(key: str, raw: dict[str, list[float]], failure: str | None = None) -> "bench.ReaderRow":
    return bench.ReaderRow(key, f"made-up {key}", None, raw_seconds=raw, failure=failure)


# ---------------------------------------------------------------- OpenSTA's output

def test_clean_output_gives_the_printed_microseconds():
    assert bench.sta_read_seconds(output(CLEAN), LIB) == pytest.approx(0.095339, abs=1e-12)


def test_blank_lines_are_allowed():
    assert bench.sta_read_seconds(output("\n" + CLEAN.replace("\n", "\n\n")), LIB) == pytest.approx(0.095339)


@pytest.mark.parametrize("stdout, returncode, stderr, expected", [
    (f"{ONE_LIBRARY}\n{DONE}\n", 0, "", "0 timing lines printed"),
    ("", 0, "", "0 timing lines printed"),
    (f"{TIMING}\n{TIMING}\n{ONE_LIBRARY}\n{DONE}\n", 0, "", "2 timing lines printed"),
    (f"{TIMING}\n{DONE}\n", 0, "", "0 library-count lines printed"),
    (f"{TIMING}\n{ONE_LIBRARY}\n", 0, "", "0 end lines printed"),
    (f"{TIMING}\n{bench.LIBRARIES_LABEL} 2\n{DONE}\n", 0, "", "2 libraries loaded"),
    (f"{bench.TIMING_LABEL} 0\n{ONE_LIBRARY}\n{DONE}\n", 0, "", "read time 0 us is not positive"),
    (f"{bench.TIMING_LABEL} 95.3\n{ONE_LIBRARY}\n{DONE}\n", 0, "", "not a whole number at stdout line 1"),
    (f"{bench.TIMING_LABEL}\n{ONE_LIBRARY}\n{DONE}\n", 0, "", "unparsed output at stdout line 1"),
    (f"{bench.TIMING_LABEL} 95339 us\n{ONE_LIBRARY}\n{DONE}\n", 0, "", "not a whole number at stdout line 1"),
    (f"{TIMING}\n{ONE_LIBRARY}\n{DONE} extra\n", 0, "", "unparsed output at stdout line 3"),
    (f"{TIMING}\nlibrary read\n{ONE_LIBRARY}\n{DONE}\n", 0, "", "unparsed output at stdout line 2: 'library read'"),
    (f"{WARNING}\n{CLEAN}", 0, "", "1 warning/error line(s), first at stdout line 1: 'Warning 1140"),
    (f"{TIMING}\n{ONE_LIBRARY}\n{WARNING}\n{DONE}\n", 0, "", "first at stdout line 3: 'Warning 1140"),
    (CLEAN, 0, "Error: cannot read file /kit/lib/x.lib.\n", "first at stderr line 1: 'Error: cannot read"),
    (CLEAN, 0, "warning: lower case\n", "first at stderr line 1: 'warning: lower case'"),
    (CLEAN, 139, "", "exited 139 (segmentation fault); no warning or error line"),
    (f"{WARNING}\n{CLEAN}", 139, "", "exited 139 (segmentation fault); stdout line 1: 'Warning 1140"),
    (CLEAN, -11, "", "exited -11 (segmentation fault)"),
    ("", 1, "Error: cannot read file /kit/lib/x.lib.\n", "exited 1; stderr line 1: 'Error: cannot read"),
])
def test_unclean_output_is_refused_naming_file_and_line(stdout, returncode, stderr, expected):
    with pytest.raises(bench.BenchError) as caught:
        bench.sta_read_seconds(output(stdout, returncode, stderr), LIB)
    message = str(caught.value)
    assert expected in message
    assert str(LIB) in message and str(SCRIPT) in message


def test_rendered_script_times_read_liberty_alone():
    lines = [ln for ln in bench.render_sta_read(LIB).splitlines() if ln and not ln.startswith("#")]
    assert lines[0] == "set pisublib_read_start [clock microseconds]"
    assert lines[1] == f"read_liberty {{{LIB}}}"
    assert lines[2] == "set pisublib_read_stop [clock microseconds]"
    assert lines[3] == f'puts "{bench.TIMING_LABEL} [expr {{$pisublib_read_stop - $pisublib_read_start}}]"'
    assert lines[4:] == [f'puts "{bench.LIBRARIES_LABEL} [llength [get_libs *]]"', f'puts "{DONE}"']


def test_a_path_tcl_cannot_carry_is_refused():
    with pytest.raises(bench.BenchError, match=r"template sta_read_liberty.tcl.j2: cannot pass"):
        bench.render_sta_read(Path("/kit/lib/odd}name.lib"))


# ---------------------------------------------------------------- arithmetic

@pytest.mark.parametrize("times", [[0.9, 0.5, 0.6], [0.5, 0.6, 0.9], [0.6, 0.9, 0.5], [0.9, 0.6, 0.5]])
def test_median_of_three_is_the_middle_time_in_any_order(times):
    assert bench.median_seconds(times) == 0.6


def test_median_of_nothing_raises():
    with pytest.raises(bench.BenchError, match="no time"):
        bench.median_seconds([])


@pytest.mark.parametrize("raw", [
    {"a": [1.0, 5.0, 2.0], "b": [10.0, 3.0, 4.0]},
    {"b": [4.0, 3.0, 10.0], "a": [2.0, 5.0, 1.0]},
])
def test_total_is_the_sum_of_per_corner_medians(raw):
    # medians 2 and 4; per-repeat sums are 11, 8, 6 (median 8), mean of all 25/3 / min sum 6
    assert bench.total_of_medians(raw) == 6.0


def test_total_of_no_corner_raises():
    with pytest.raises(bench.BenchError, match="no corner"):
        bench.total_of_medians({})


def test_ratio_keeps_numerator_and_denominator_in_both_orders():
    assert bench.time_ratio(4.0, 1.6) == pytest.approx(2.5)
    assert bench.time_ratio(1.6, 4.0) == pytest.approx(0.4)


@pytest.mark.parametrize("numerator, denominator", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, float("nan"))])
def test_ratio_of_a_non_positive_time_raises(numerator, denominator):
    with pytest.raises(bench.BenchError, match="both must be > 0"):
        bench.time_ratio(numerator, denominator)


def test_speed_goal_on_each_side_of_one_and_a_half():
    assert bench.SPEED_GOAL == 1.5
    assert bench.speed_goal_met(1.5)
    assert bench.speed_goal_met(1.501)
    assert not bench.speed_goal_met(1.499)


def _rows(lark: list[float], liberty_parser: list[float]) -> dict:
    """Two corners; read_library and OpenSTA fixed, so only the two varied readers move the goal ratio."""
    return {bench.LARK: row(bench.LARK, {"c1": lark, "c2": [0.5, 0.5, 0.5]}),
            bench.READ_LIBRARY: row(bench.READ_LIBRARY, {"c1": [0.8] * 3, "c2": [0.8] * 3}),
            bench.LIBERTY_PARSER: row(bench.LIBERTY_PARSER, {"c1": liberty_parser, "c2": [1.5, 1.5, 1.5]}),
            bench.OPENSTA: row(bench.OPENSTA, {"c1": [0.1, 0.2, 0.1], "c2": [0.1, 0.1, 0.1]})}


def test_ratios_on_totals_in_both_orders():
    # lark medians 0.5 + 0.5 = 1.0; liberty-parser 2.5 + 1.5 = 4.0; OpenSTA 0.1 + 0.1; read_library 1.6
    slow_lp = bench.ratios(_rows([0.4, 0.5, 0.9], [2.5, 3.0, 1.0]))
    assert slow_lp["liberty-parser/lark"] == pytest.approx(4.0)
    assert slow_lp["lark/OpenSTA"] == pytest.approx(5.0)
    assert slow_lp["liberty-parser/read_library"] == pytest.approx(2.5)
    assert slow_lp["read_library/OpenSTA"] == pytest.approx(8.0)
    # the two readers' c1 times swapped: lark 2.5 + 0.5 = 3.0, liberty-parser 0.5 + 1.5 = 2.0
    fast_lp = bench.ratios(_rows([2.5, 3.0, 1.0], [0.4, 0.5, 0.9]))
    assert fast_lp["liberty-parser/lark"] == pytest.approx(2.0 / 3.0)
    assert fast_lp["lark/OpenSTA"] == pytest.approx(15.0)


def test_a_failed_reader_gives_no_ratio_and_no_verdict():
    rows = _rows([0.4, 0.5, 0.9], [2.5, 3.0, 1.0])
    rows[bench.LIBERTY_PARSER] = row(bench.LIBERTY_PARSER, {}, failure="liberty-parser is not installed")
    found = bench.ratios(rows)
    assert found["liberty-parser/lark"] is None and found["liberty-parser/read_library"] is None
    assert found["lark/OpenSTA"] == pytest.approx(5.0)
    assert bench.goal(found, {"c1": {"kept": True}})["met"] is None


@pytest.mark.parametrize("ratio, kept, met", [
    (1.5, [True, True], True), (1.499, [True, True], False), (2.5, [True, False], False),
    (2.5, [False, True], False), (1.5, [False, False], False), (2.5, [], False),
])
def test_goal_needs_the_ratio_and_every_round_trip(ratio, kept, met):
    round_trips = {f"c{i}": {"kept": k, "detail": ""} for i, k in enumerate(kept)}
    verdict = bench.goal({bench.GOAL_RATIO: ratio}, round_trips)
    assert verdict["met"] is met
    assert verdict["speed_met"] is (ratio >= 1.5)
    assert verdict["round_trip_kept"] is (bool(kept) and all(kept))


# ---------------------------------------------------------------- running and reporting

def test_a_raising_reader_fails_its_row_naming_corner_file_and_read():
    calls = []

    def flaky(corner, path, repeat):
        calls.append((corner, repeat))
        if repeat == 1:
            raise ValueError("line 7: unexpected '}'")
        return 0.25

    failing, steady = bench.ReaderRow("flaky", "made-up", flaky), bench.ReaderRow("steady", "made-up", lambda *a: 0.5)
    bench.run_readers([failing, steady], {"c1": LIB, "c2": LIB}, 3)
    assert calls == [("c1", 0), ("c1", 1)]
    assert failing.failure == f"flaky failed on c1 ({LIB}), read 2: ValueError: line 7: unexpected '}}'"
    assert steady.ran and steady.raw_seconds == {"c1": [0.5] * 3, "c2": [0.5] * 3}


def test_missing_liberty_parser_fails_its_row_by_name(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "liberty.parser", None)   # import of liberty.parser now raises
    with pytest.raises(bench.BenchError, match=r"liberty-parser is not installed .*pip install -e '\.\[bench\]'"):
        bench.liberty_parser_read()
    rows = {r.key: r for r in bench.reader_rows(tmp_path)}
    assert rows[bench.LIBERTY_PARSER].timed_read is None
    assert rows[bench.LIBERTY_PARSER].failure.startswith("liberty-parser is not installed")
    assert all(rows[key].ran for key in (bench.LARK, bench.READ_LIBRARY, bench.OPENSTA))


def _report(tmp_path: Path, failed: bool) -> dict:
    lib = tmp_path / "c1.lib"
    lib.write_text("library (x) {\n}\n")
    rows = list(_rows([0.4, 0.5, 0.9], [2.5, 3.0, 1.0]).values())
    for r in rows:
        r.raw_seconds = {"c1": r.raw_seconds["c1"]}
    if failed:
        rows[1] = row(bench.READ_LIBRARY, {}, failure="read_library failed on c1: LibertyError: bad unit")
    facts = {"date_utc": "2025-01-01T00:00:00Z", "commit": "abc1234+dirty", "command_line": "python bench",
             "machine": {"cpu_count": 8, "cpu": "made-up", "python": "3.11", "platform": "linux",
                         "load_average_at_start": [1.0, 1.0, 1.0], "load_average_at_end": [2.0, 2.0, 2.0]}}
    return bench.bench_report(facts, {"c1": lib}, rows, {"c1": {"kept": True, "detail": "no difference"}})


def test_report_of_a_complete_run(tmp_path):
    report = _report(tmp_path, failed=False)
    assert report["complete"] and report["failures"] == []
    assert report["readers"][bench.LARK]["median_seconds"] == {"c1": 0.5}
    assert report["readers"][bench.LARK]["raw_seconds"] == {"c1": [0.4, 0.5, 0.9]}
    assert report["ratios"][bench.GOAL_RATIO] == pytest.approx(5.0) and report["goal_met"] is True
    text = bench.text_report(report)
    assert "goal (liberty-parser/lark >= 1.5 with the round trip kept): MET" in text
    assert "commit abc1234+dirty" in bench.markdown_report(report)


def test_both_renderings_name_lark_as_the_reader_and_hold_the_three_readers_and_the_ratio(tmp_path):
    report = _report(tmp_path, failed=False)
    heading = ("Liberty reading benchmark: lark, the project's reader, against liberty-parser and OpenSTA; "
               "2025-01-01T00:00:00Z, commit abc1234+dirty")
    text, markdown = bench.text_report(report), bench.markdown_report(report)
    assert text.splitlines()[0] == heading and markdown.splitlines()[0] == "# " + heading
    for rendering in (text, markdown):
        head = next(line for line in rendering.splitlines() if line.lstrip("| ").startswith("corner"))
        assert [w for w in re.split(r"[\s|]+", head) if w] == ["corner", "MB", "lark", "read_library",
                                                                 "liberty-parser", "OpenSTA"]
        assert "ratio liberty-parser/lark (totals): 5.00" in rendering
        assert "ratio lark/OpenSTA (totals): 5.00" in rendering
    what = {r.key: r.what for r in bench.reader_rows(tmp_path)}[bench.LARK]
    assert re.fullmatch(r"the project's reader, pisublib\.liberty\.parse\.parse_file\(path\): lark \d+\.\d+\S* "
                        r"LALR, custom lexer, inline transformer; syntax tree", what), what


def test_report_of_a_failed_reader_says_so(tmp_path):
    report = _report(tmp_path, failed=True)
    assert not report["complete"]
    assert report["failures"] == ["read_library failed on c1: LibertyError: bad unit"]
    assert "median_seconds" not in report["readers"][bench.READ_LIBRARY]
    text = bench.text_report(report)
    assert "FAILED: read_library failed on c1: LibertyError: bad unit" in text
    assert [cells[3] for cells in bench.table_cells(report)[1:]] == ["FAILED", "FAILED"]


def _git(cwd: Path, *args: str) -> None:
    subprocess.run(["git", "-c", "user.name=bench", "-c", "user.email=bench@example.invalid", *args],
                   cwd=cwd, check=True, capture_output=True)


def test_commit_is_marked_dirty_only_when_the_tree_has_changes(tmp_path, monkeypatch):
    _git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("one\n")
    _git(tmp_path, "add", "a.txt")
    _git(tmp_path, "commit", "-q", "-m", "one")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    clean = bench.git_commit()
    assert clean and "+dirty" not in clean and "unknown" not in clean
    (tmp_path / "a.txt").write_text("two\n")
    assert bench.git_commit() == clean + "+dirty"


# ---------------------------------------------------------------- OpenSTA itself

@pytest.mark.slow
def test_sta_reads_a_shipped_corner(tmp_path):
    seconds = bench.timed_sta_read(tmp_path)("typ_1p20V_25C", shipped_liberty("typ_1p20V_25C"), 0)
    assert seconds > 0
    assert (tmp_path / "typ_1p20V_25C" / "read1" / "read_liberty.tcl.out").is_file()


@pytest.mark.slow
def test_sta_on_a_garbled_copy_fails(tmp_path):
    text = shipped_liberty("typ_1p20V_25C").read_text()
    garbled = tmp_path / "garbled.lib"
    cut = text.index("cell (")
    garbled.write_text("/* Deliberate test bug: a copy of a shipped corner cut inside its first cell. */\n"
                       + text[:cut + 40])
    with pytest.raises(bench.BenchError, match=r"OpenSTA reading .*garbled\.lib"):
        bench.timed_sta_read(tmp_path / "runs")("garbled", garbled, 0)
