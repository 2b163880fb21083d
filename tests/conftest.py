"""Shared fixtures: the libraries the main job writes (made by `make libs` when missing)."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

import pytest

try:
    from _pytest.approx import ApproxScalar          # pytest 9
except ImportError:
    from _pytest.python_api import ApproxScalar      # earlier pytest

# pytest.approx also accepts any value within an absolute 1e-12 of the expected one unless a test
# gives abs=: more than a femtofarad and about a picosecond, so approx(9e-14) would equal 4e-14 and
# a comparison of capacitances or short times could not fail. Here every approx is relative (1e-6
# unless a test gives rel=); a test that means an absolute tolerance says abs=. Held by
# tests/test_approx_is_relative.py.
ApproxScalar.DEFAULT_ABSOLUTE_TOLERANCE = 0.0

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("PISUBLIB_BUILD", ROOT / "build"))
from pisublib.libraries import LIBRARIES  # noqa: E402  label -> name of every library the main job writes


@pytest.fixture(scope="session")
def build_dir() -> Path:
    return BUILD


@pytest.fixture(scope="session")
def written_libraries() -> dict[str, Path]:
    """library label -> merged Liberty written by the main job (plain and extracted, every point of
    pisublib.libraries.WRITTEN); a missing file is made, never skipped."""
    paths = {label: BUILD / "lib" / f"{name}.lib" for label, name in LIBRARIES.items()}
    if not all(p.is_file() for p in paths.values()):
        subprocess.run(["make", "libs", f"BUILD={BUILD}"], cwd=ROOT, check=True)
    for label, p in paths.items():
        if not p.is_file() or p.stat().st_size == 0:
            raise FileNotFoundError(f"the main job wrote no library for {label}: {p}")
    return paths


@pytest.fixture(scope="session")
def scaled_libraries(written_libraries) -> dict[float, Path]:
    """gate supply -> the library scale wrote (made by `make scaled` when missing), never skipped."""
    from pisublib import scale_job
    from pisublib.characterize.corner import Corner

    paths = {v: scale_job.scale_dir(BUILD) / "lib" / f"{Corner(v).liberty_name}.lib" for v in scale_job.GATE_SUPPLIES}
    if not all(p.is_file() for p in paths.values()):
        subprocess.run(["make", "scaled", f"BUILD={BUILD}"], cwd=ROOT, check=True)
    for v, p in paths.items():
        if not p.is_file() or p.stat().st_size == 0:
            raise FileNotFoundError(f"scale wrote no library at {v:g} V: {p}")
    return paths


@pytest.fixture(scope="session")
def variability_study(scaled_libraries) -> Path:
    """The main job's variability study folder (made by `make variability` when missing), never skipped."""
    from pisublib import variability_job

    out = variability_job.study_dir(BUILD)
    if not (out / "rows.json").is_file():
        subprocess.run(["make", "variability", f"BUILD={BUILD}"], cwd=ROOT, check=True)
    for name in ("draws.csv", "results.csv", "nominal.csv", "model.csv", "study.json", "runs.json", "rows.json"):
        if not (out / name).is_file():
            raise FileNotFoundError(f"the variability study wrote no {name}: {out}")
    return out
