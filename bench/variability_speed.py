"""Benchmark of the variability study's model against ngspice on the same samples (issue 17).

  model    variability.model_runs.model_rows on the main job's study (build/variability: its draws,
           points and nominal runs): every sample of every input arc at both supplies and both
           points, REPEATS times; this process's CPU seconds (time.process_time), median. Run it with
           OMP_NUM_THREADS=1 and OPENBLAS_NUM_THREADS=1 for one core (make bench does).
  ngspice  the CPU seconds of the study's ngspice sample runs, as the study recorded them
           (runs.json: the ngspice processes' CPU seconds of the samples, the nominal runs apart).
The goal is a figure, not an exit status: ngspice's CPU seconds over the model's at least SPEED_GOAL
(the reference paper on sub-threshold delay variability reports 70 to 500 times). Exit 1 when a step
could not run. The table goes to stdout; --out gets the figures and bench_variability.md beside it.
"""
from __future__ import annotations

import argparse
import json
import statistics
import sys
import time
from pathlib import Path

from pisublib import scale_job, variability_job
from pisublib.kit import header
from pisublib.variability import draws as dr
from pisublib.variability import model_runs, runs

REPEATS = 3
SPEED_GOAL = 1000.0


def time_model(build: Path) -> tuple[list[float], int, int]:
    out = variability_job.study_dir(build)
    study = json.loads((out / "study.json").read_text())
    samples = int(study["samples"])
    model, params, _, _, _ = scale_job.load_inputs(build, "mos_tt", 25.0)
    nodes = scale_job.read_nodes(model, scale_job.fit_path(build))
    th = header.thresholds(header.shipped_library())
    pts = variability_job.study_points(build, model, tuple(study["supplies"]))
    draws = dr.read_draws(out / "draws.csv", samples)
    nominal = runs.read_results(out / "nominal.csv")
    seconds = []
    for _ in range(REPEATS):
        t0 = time.process_time()
        model_runs.model_rows(model, nodes, params, pts, draws, samples, nominal, th)
        seconds.append(time.process_time() - t0)
    return seconds, samples, len(pts)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--out", type=Path)
    args = ap.parse_args(argv)
    try:
        record = json.loads((variability_job.study_dir(args.build) / "runs.json").read_text())
        ngspice = float(record["samples"]["ngspice_cpu_seconds"])
        seconds, samples, points = time_model(args.build)
    except (OSError, KeyError, ValueError, runs.VariabilityError, dr.DrawsError) as exc:
        print(f"variability speed: could not run: {exc}", file=sys.stderr)
        return 1
    model = statistics.median(seconds)
    ratio = ngspice / model
    figures = dict(samples=samples, points=points, model_cpu_seconds=seconds, model_median=model,
                   ngspice_cpu_seconds=ngspice, ratio=ratio, goal=SPEED_GOAL, repeats=REPEATS)
    text = (f"# bench/variability_speed.py on {args.build}\n"
            f"{samples} samples at {points} points (every input arc at 0.30 and 0.25 V, two points each): "
            f"ngspice {ngspice:.0f} CPU s (the study's sample runs), the model {model:.2f} CPU s (median of "
            f"{REPEATS}), {ratio:.0f} times; goal {SPEED_GOAL:.0f} times "
            f"({'met' if ratio >= SPEED_GOAL else 'not met'}).\n")
    print(text.split("\n", 1)[1], end="")
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(json.dumps(figures, indent=1) + "\n")
        (args.out.parent / "bench_variability.md").write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
