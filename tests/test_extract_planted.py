"""A planted fault in the extractor: its threshold criterion (model.vth_max_gm) 0.1 V low.

The fault is tests/patches/extract_vth_offset.patch (its first lines say it is a deliberate test
bug), applied with `patch -p1` to a copy of the package made in a temporary folder; nothing in src/
knows of it. The copy fits every device set at the five corners on the build's own sweeps (the
extract step's run folders; the fit and what it writes are the copy's), writes its parameter files,
and runs the parameter checks, the corner order and the device playback on them in a subprocess
whose PYTHONPATH is the copy. The fault leaves every modelled current as it was (Vth0 and I0 move
together), so the playback passes; the parameter checks must fail on Vth0 and I0, on every
written set, and on nothing else.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from pisublib.characterize.corner import MOS_CORNERS
from pisublib.extract.params_file import file_name, read_params

from planted import patched_copy

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "patches" / "extract_vth_offset.patch"
SCRIPT = """
import json, sys
from pathlib import Path
from pisublib.characterize.corner import MOS_CORNERS, Corner
from pisublib.extract.devices import extraction_devices
from pisublib.extract.extraction import fit_corner
from pisublib.extract.params_file import write_params
from pisublib.extract.sweeps import read_sweeps
from pisublib.kit.paths import stdcell_spice
from pisublib.verify.device_playback import playback_gate
from pisublib.verify.run_checks import parameter_checks
runs, out = Path(sys.argv[1]), Path(sys.argv[2])
devices = extraction_devices(stdcell_spice())
for mos in MOS_CORNERS:
    sweeps = read_sweeps(runs / mos, devices, mos)
    write_params(fit_corner(Corner(1.2, mos, 25.0), devices, sweeps, runs / mos), out / "extract")
params, order = parameter_checks(out, out / "work")
verdict, _, _ = playback_gate(out / "extract")
print(json.dumps(dict(params=params.passed, summary=params.summary, rows=params.figures["rows"],
                      order=order.passed, playback=verdict.passed, playback_summary=verdict.summary())))
"""


@pytest.fixture(scope="module")
def patched_src(tmp_path_factory) -> Path:
    return patched_copy(PATCH, ROOT / "src" / "pisublib", tmp_path_factory.mktemp("patched_extract"))


def test_the_patch_says_it_is_a_deliberate_test_bug_and_changes_one_file(patched_src):
    assert PATCH.read_text().splitlines()[0].startswith("DELIBERATE TEST BUG")
    changed = [p.relative_to(patched_src) for p in (patched_src / "pisublib").rglob("*.py")
               if p.read_bytes() != (ROOT / "src" / p.relative_to(patched_src)).read_bytes()]
    assert changed == [Path("pisublib/extract/model.py")], changed


@pytest.mark.slow
def test_a_threshold_criterion_0p1_v_low_fails_the_parameter_checks_on_vth0_and_i0(patched_src, build_dir,
                                                                                   tmp_path):
    done = subprocess.run([sys.executable, "-c", SCRIPT, str(build_dir / "extract" / "runs"), str(tmp_path)],
                          env={**os.environ, "PYTHONPATH": str(patched_src)}, cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, f"the patched copy failed (exit {done.returncode}):\n{done.stderr[-3000:]}"
    got = json.loads(done.stdout.splitlines()[-1])
    # the fault took effect: Vth0 0.1 V below the build's, I0 over 10 times lower, same sets written
    for mos in MOS_CORNERS:
        build = {e["label"]: e for e in read_params(build_dir / "extract" / file_name(mos, 25.0))["devices"]}
        planted = {e["label"]: e for e in read_params(tmp_path / "extract" / file_name(mos, 25.0))["devices"]}
        assert set(planted) == set(build)
        for label, e in planted.items():
            assert e["vth0"] == pytest.approx(build[label]["vth0"] - 0.1, abs=1e-9)
            assert 10 < build[label]["i0"] / e["i0"] < 30
    assert got["playback"], got["playback_summary"]
    assert not got["params"]
    failing = {(r["device"], r["corner"], r["parameter"]) for r in got["rows"] if not r["passed"]}
    written = {(r["device"], r["corner"]) for r in got["rows"]}
    assert {p for _, _, p in failing} == {"vth0", "i0"}
    assert failing == {(d, c, p) for d, c in written for p in ("vth0", "i0")}
    assert "mos_tt vth0: fitted" in got["summary"]
