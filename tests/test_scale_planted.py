"""A planted fault in `pisublib scale`: the NMOS and PMOS parameter sets change places.

The fault is tests/patches/scale_swaps_nmos_pmos.patch (its first lines say it is a deliberate test
bug), applied with `patch -p1` to a copy of the package made in a temporary folder; nothing in src/
knows of it. The copy's scale command runs in a subprocess whose PYTHONPATH is the copy, on the
job's own inputs (nominal library, parameter file, the reference, the node capacitances' fit
record, leave-out list), at the sample supply. Direct ngspice runs (the unseen-points gate's positions on the library the unpatched scale
wrote, through the unpatched package) then judge both libraries at the same points, each row read
from the same timing group (related pin and when) of both: the patched one must miss the bound on
value at points where the unpatched one meets it; a simulator error raises and fails the test.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

from pisublib import scale_job
from pisublib.characterize.corner import Corner
from pisublib.liberty.reader import read_library
from pisublib.liberty.write import merge_split
from pisublib.verify import unseen

from planted import patched_copy

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "patches" / "scale_swaps_nmos_pmos.patch"
JOBS = max(1, min(6, os.cpu_count() or 1))
SUPPLY = scale_job.SAMPLE_SUPPLY


@pytest.fixture(scope="module")
def patched_src(tmp_path_factory) -> Path:
    """A copy of src/pisublib with the planted patch applied; the folder to put on PYTHONPATH."""
    return patched_copy(PATCH, ROOT / "src" / "pisublib", tmp_path_factory.mktemp("patched_scale"))


def test_the_patch_says_it_is_a_deliberate_test_bug_and_changes_one_file(patched_src):
    assert PATCH.read_text().splitlines()[0].startswith("DELIBERATE TEST BUG")
    changed = [p.relative_to(patched_src) for p in (patched_src / "pisublib").rglob("*.py")
               if p.read_bytes() != (ROOT / "src" / p.relative_to(patched_src)).read_bytes()]
    assert changed == [Path("pisublib/models/scale.py")], changed


@pytest.fixture(scope="module")
def scaled_pair(patched_src, scaled_libraries, build_dir, tmp_path_factory) -> tuple[Path, Path]:
    """(the library the job's unpatched scale wrote, the patched copy's library) at SUPPLY."""
    out = tmp_path_factory.mktemp("patched_scaled")
    refs = [str(p) for p in scale_job.reference_paths(build_dir)]
    done = subprocess.run([sys.executable, "-m", "pisublib.cli", "scale",
                           str(build_dir / "lib" / f"{Corner(1.20).liberty_name}.lib"),
                           "--params", str(scale_job.params_file(build_dir, "mos_tt", 25.0)),
                           "--references", *refs, "--fit", str(scale_job.fit_path(build_dir)),
                           "--supply", str(SUPPLY),
                           "--left-out", str(scale_job.scale_dir(build_dir) / "left_out.json"), "--out", str(out)],
                          env={**os.environ, "PYTHONPATH": str(patched_src)}, cwd=patched_src.parent,
                          capture_output=True, text=True)
    assert done.returncode == 0, f"the patched scale failed (exit {done.returncode}):\n{done.stderr}"
    name = Corner(SUPPLY).liberty_name
    patched = out / f"{name}.lib"
    patched.write_text(merge_split(out / name))
    return scaled_libraries[SUPPLY], patched


def _as_patched(row: unseen.Comparison, patched_lib) -> float:
    """The patched library's value at the row's point, from the same timing group (related pin and
    when)."""
    out = next(p for p in patched_lib.cells[row.cell].pins.values() if p.direction == "output")
    (timing,) = [t for t in out.timings if t.related_pin == row.pin and (t.when or "") == row.when]
    kind = f"cell_{row.predicted_edge}" if row.quantity == "delay" else f"{row.predicted_edge}_transition"
    return timing.tables[kind].interpolate(row.slew, row.load)


@pytest.mark.slow
def test_swapped_parameter_sets_fail_on_value_where_the_unpatched_scale_passes(scaled_pair, tmp_path):
    unpatched, patched = scaled_pair
    verdict, rows = unseen.check_library(unpatched, tmp_path / "runs", JOBS)
    patched_lib = read_library(patched)
    caught = []
    for r in rows:
        if not r.gated or not r.passed:
            continue
        predicted = _as_patched(r, patched_lib)
        if abs(predicted - r.measured) > r.allowed:
            caught.append((abs(predicted - r.measured) / abs(r.measured), r))
    caught.sort(key=lambda c: -c[0])
    shown = "; ".join(f"{r.label}: unpatched error {r.relative_error:.2%}, patched error {err:.2%}"
                      for err, r in caught[:5])
    assert caught, f"no gated point where the swapped parameter sets miss the bound and the unpatched pass " \
                   f"({sum(r.gated for r in rows)} gated points)"
    print(f"{len(caught)} points caught; worst: {shown}")
