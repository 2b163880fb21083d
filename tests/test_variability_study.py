"""The main job's variability study judged as `pisublib check` judges it, its inputs removed or
garbled, the report's section required, and the planted fault that doubles the model's delta-Vth.

The fault is tests/patches/variability_doubles_delta_vth.patch (its first lines say it is a
deliberate test bug), applied with `patch -p1` to a copy of the package in a temporary folder; the
copy's `pisublib variability --model-only` runs in a subprocess on a copy of the study's draws and
ngspice runs, and the gate judges its model against the same ngspice results.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pisublib import scale_job, variability_job
from pisublib.report import REQUIRED_SECTIONS, ReportError, check_sections
from pisublib.variability import model_runs, runs
from pisublib.verify import run_checks
from pisublib.verify import variability_checks as vc

from planted import patched_copy

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "patches" / "variability_doubles_delta_vth.patch"
STUDY_FILES = ("draws.csv", "results.csv", "nominal.csv", "study.json", "runs.json", "model.csv", "model.json")


def test_the_study_passes_the_gate_over_every_arc_supply_and_point(variability_study, build_dir):
    passed, summary, figures = vc.study_gate(build_dir)
    assert passed, summary
    rows = vc.rows_of_record(figures["rows"], "figures")
    model = scale_job.load_inputs(build_dir, "mos_tt", 25.0)[0]
    assert len(rows) == len(vc.expected_keys(build_dir, model)) > 0
    assert all(r.samples == variability_job.SAMPLES for r in rows)
    assert {r.supply_v for r in rows} == {0.3, 0.25} and {r.point for r in rows} == {"middle", "fast_heavy"}


def _copy_build(build_dir: Path, study: Path, tmp: Path) -> Path:
    """A build folder whose inputs are the job's (linked) and whose study is a copy to garble."""
    for name in ("lib", "results", "extract", "scale"):
        (tmp / name).symlink_to(build_dir / name)
    out = variability_job.study_dir(tmp)
    out.mkdir()
    for name in STUDY_FILES:
        shutil.copy(study / name, out / name)
    return tmp


@pytest.mark.parametrize("garble", ["draws cut", "draws removed", "results removed", "a result removed",
                                    "model removed", "model garbled"])
def test_a_removed_or_garbled_study_file_fails_the_check(variability_study, build_dir, tmp_path, garble):
    build = _copy_build(build_dir, variability_study, tmp_path)
    out = variability_job.study_dir(build)
    if garble == "draws cut":
        text = (out / "draws.csv").read_text().splitlines()
        (out / "draws.csv").write_text("\n".join(text[:-50]) + "\n")
    elif garble == "draws removed":
        (out / "draws.csv").unlink()
    elif garble == "results removed":
        (out / "results.csv").unlink()
    elif garble == "a result removed":
        lines = (out / "results.csv").read_text().splitlines()
        (out / "results.csv").write_text("\n".join(lines[:7] + lines[8:]) + "\n")
    elif garble == "model removed":
        (out / "model.csv").unlink()
    else:
        lines = (out / "model.csv").read_text().splitlines()
        (out / "model.csv").write_text("\n".join(lines[:5] + ["garbled"] + lines[6:]) + "\n")
    result = run_checks.guarded(vc.GATE_NAME, "0.3 and 0.25 V", lambda: run_checks.variability_check(build))
    assert not result.passed and "could not run" in result.summary, result.summary


def test_the_unchanged_copy_passes(variability_study, build_dir, tmp_path):
    build = _copy_build(build_dir, variability_study, tmp_path)
    assert vc.study_gate(build)[0]


def test_the_report_needs_the_variability_section():
    sections = [dict(figures=dict(section_title=t, section_text="text")) for t in REQUIRED_SECTIONS]
    assert len(check_sections(sections)) == len(REQUIRED_SECTIONS)
    for drop in range(len(sections)):
        with pytest.raises(ReportError, match="not one"):
            check_sections(sections[:drop] + sections[drop + 1:])
    with pytest.raises(ReportError, match="2 sections"):
        check_sections(sections + sections[-1:])


@pytest.fixture(scope="module")
def patched_src(tmp_path_factory) -> Path:
    return patched_copy(PATCH, ROOT / "src" / "pisublib", tmp_path_factory.mktemp("patched_variability"))


def test_the_patch_says_it_is_a_deliberate_test_bug_and_changes_one_file(patched_src):
    assert PATCH.read_text().splitlines()[0].startswith("DELIBERATE TEST BUG")
    changed = [p.relative_to(patched_src) for p in (patched_src / "pisublib").rglob("*.py")
               if p.read_bytes() != (ROOT / "src" / p.relative_to(patched_src)).read_bytes()]
    assert changed == [Path("pisublib/models/variation.py")], changed


@pytest.mark.slow
def test_a_doubled_delta_vth_fails_the_gate_on_value_where_the_model_passes(patched_src, variability_study,
                                                                           build_dir, tmp_path):
    out = tmp_path / "study"
    out.mkdir()
    for name in ("draws.csv", "results.csv", "nominal.csv", "study.json"):
        shutil.copy(variability_study / name, out / name)
    done = subprocess.run([sys.executable, "-m", "pisublib.cli", "variability", "--build", str(build_dir),
                           "--out", str(out), "--model-only", "--quiet"],
                          env={**os.environ, "PYTHONPATH": str(patched_src)}, cwd=patched_src.parent,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    samples = variability_job.SAMPLES
    ngspice = runs.read_results(out / "results.csv")
    patched = vc.sigma_rows(ngspice, model_runs.read_model_rows(out / "model.csv"), samples)
    unpatched = vc.sigma_rows(ngspice, model_runs.read_model_rows(variability_study / "model.csv"), samples)
    keys = {r.key for r in unpatched}
    assert vc.judge_sigma(unpatched, keys, samples).passed
    verdict = vc.judge_sigma(patched, keys, samples)
    assert not verdict.passed
    assert not any("missing" in f or "samples of" in f for f in verdict.failures)     # failed on value
    assert max(r.sigma_ratio for r in patched) > 1 + vc.SIGMA_LIMIT
    assert json.loads((out / "model.json").read_text())["samples"] == samples
