"""OpenSTA reads every other library the job writes (run_checks.other_reads_check): every scaled
library, each read alone; a missing or garbled one fails the check."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from pisublib import scale_job
from pisublib.characterize.corner import Corner
from pisublib.verify import run_checks

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "samples" / "sg13g2_pisublib_tt_0p25V_25C.lib"


def _fake_build(tmp_path: Path) -> Path:
    """A build whose scaled libraries are copies of the committed 0.25 V sample."""
    build = tmp_path / "build"
    lib = scale_job.scale_dir(build) / "lib"
    lib.mkdir(parents=True)
    for v in scale_job.GATE_SUPPLIES:
        shutil.copy(SAMPLE, lib / f"{Corner(v).liberty_name}.lib")
    return build


def _run(build: Path, tmp_path: Path) -> run_checks.GateResult:
    return run_checks.guarded("OpenSTA reads Liberty", "x", lambda: run_checks.other_reads_check(build, tmp_path / "w"))


@pytest.mark.slow
def test_every_scaled_library_is_read(tmp_path):
    build = _fake_build(tmp_path)
    result = _run(build, tmp_path)
    assert result.passed, result.summary
    assert len(result.figures["libraries"]) == len(scale_job.GATE_SUPPLIES)


def test_a_missing_scaled_library_fails(tmp_path):
    build = _fake_build(tmp_path)
    (scale_job.scale_dir(build) / "lib" / f"{Corner(0.28).liberty_name}.lib").unlink()
    result = _run(build, tmp_path)
    assert not result.passed and "could not run" in result.summary


@pytest.mark.slow
def test_one_garbled_library_among_the_four_fails(tmp_path):
    build = _fake_build(tmp_path)
    path = scale_job.scale_dir(build) / "lib" / f"{Corner(0.22).liberty_name}.lib"
    path.write_text(path.read_text().replace("cell_rise", "cell_rize", 1))
    result = _run(build, tmp_path)
    assert not result.passed and "could not run" in result.summary
