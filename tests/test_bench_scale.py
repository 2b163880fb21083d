"""bench/scale_speed.py's rendering and its refusal to report a step that could not run (no timing
is run here: the figures are made up)."""
from __future__ import annotations

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("scale_speed", ROOT / "bench" / "scale_speed.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


FIG = dict(date="2026-12-18 10:00 UTC", vdd=0.25, jobs=8, scale_cpu_median=2.0, scale_wall_median=2.1,
           characterise=dict(cells=["a", "b"], points=8620, cpu_seconds=937.0, wall_seconds=120.0),
           fit=dict(cpu_seconds=104.0, reference="build/lib/x_0p30V.lib"), ratio=468.5)


def test_the_rendering_names_the_run_both_times_the_ratio_against_the_goal_and_the_fit():
    text = bench().render(FIG)
    assert text.startswith("# run of 2026-12-18 10:00 UTC, supply 0.25 V, 2 cells")
    assert "scale: 2 CPU s" in text and "937 ngspice CPU s (8620 points" in text
    assert "characterise over scale: 468.5 (goal at least 1000)" in text
    assert "fit on build/lib/x_0p30V.lib, once: 104 CPU s" in text


def test_a_step_that_cannot_run_exits_1_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "bench_scale.json"
    assert bench().main(["--build", str(tmp_path / "none"), "--out", str(out), "--work", str(tmp_path / "w")]) == 1
    assert "scale speed could not run" in capsys.readouterr().err and not out.exists()
