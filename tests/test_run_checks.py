"""The check runner: a check that cannot run fails; the unmet list holds the measured misses."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from pisublib import unmet
from pisublib.verify import run_checks


def test_missing_libraries_fail_naming_them(tmp_path):
    with pytest.raises(FileNotFoundError, match="make libs"):
        run_checks.library_paths(tmp_path)


def test_a_check_that_raises_is_a_failing_result_never_a_pass():
    def boom():
        raise RuntimeError("tool crashed")
    result = run_checks.guarded("some gate", "1p20V", boom)
    assert not result.passed and "tool crashed" in result.summary


@pytest.mark.slow
def test_garbled_and_removed_library_fail_lint_and_unseen(written_libraries, tmp_path):
    text = written_libraries["1p20V"].read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[: len(text) // 2])
    for gate, body in (("lint", lambda p: run_checks.lint_check("x", p)),
                       ("unseen", lambda p: run_checks.unseen_check("x", p, tmp_path / "w", 1)),
                       ("entry", lambda p: run_checks.entry_types_check("x", p, tmp_path / "e"))):
        for path in (garbled, tmp_path / "removed.lib"):
            result = run_checks.guarded(gate, "x", lambda: body(path))
            assert not result.passed, f"{gate} passed on {path.name}"


def test_unmet_list_prints_each_measured_miss_and_each_failed_check(tmp_path):
    (tmp_path / "results").mkdir()
    miss = dict(library="L", cell="sg13g2_inv_1", pin="A", in_edge="rise", out_edge="fall", quantity="delay",
                slew=1e-9, load=1.2e-14, predicted=1.0, measured=1.2, relative_error=1 / 6, allowed=0.06)
    (tmp_path / "results" / "L.json").write_text(json.dumps({"misses": {"left_out": [miss], "first_interval": []}}))
    (tmp_path / "results" / "M.json").write_text(json.dumps({}))
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "checks.json").write_text(json.dumps(
        [dict(gate="kit median", subject="1p20V", passed=False, summary="median 26 %", figures={})]))
    md = tmp_path / "UNMET.md"
    md.write_text("# Unmet\n- a row\n")
    text = unmet.render(md, tmp_path)
    assert "- a row" in text
    assert "sg13g2_inv_1 pin A input rise (output fall) delay" in text and "16.7 %" in text
    assert "left out of the written library" in text
    assert "M.json: no direct-run check recorded" in text
    assert "check kit median (1p20V) failed: median 26 %" in text


def test_unmet_list_without_its_file_says_so(tmp_path):
    assert "UNMET.md is missing" in unmet.render(tmp_path / "UNMET.md", tmp_path)


def _row(rel: float, measured: float = 1e-9):
    from pisublib.verify.unseen import Comparison
    return Comparison("L", "c", "A", "rise", "delay", 1e-10, 1e-15, measured * (1 + rel), measured, "fall", "fall")


def test_reported_greatest_error_in_both_orders():
    small, large = _row(0.01), _row(0.03, measured=1e-12)
    for rows in ([small, large], [large, small]):
        assert run_checks.greatest_error(rows) == pytest.approx(0.03)
        assert run_checks.greatest_error(rows, relative=False) == pytest.approx(0.01e-9)
    assert run_checks.greatest_error([]) == 0.0
