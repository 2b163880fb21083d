"""The variability study's gate "variability: model sigma".

The specification, paragraph 'The same release carries the variability study': "Model sigma lands
within 30% of ngspice sigma per arc, so a factor-2 error fails." It judges the rows of
variability.sigma (one per input arc, supply and point, over every sample), made again here from
the study's files (ngspice's results and the model's).

The gate passes when every expected row is present, every sample has a finite positive delay from
both, and |sigma_model / sigma_ngspice - 1| <= SIGMA_LIMIT on every row; the report also counts the
rows within SIGMA_GOAL.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from pisublib.variability.sigma import (CSV_COLUMNS, SigmaCheckError, SigmaRow, rows_of_record,  # noqa: F401
                                       rows_record, sigma_row, sigma_rows, spread, write_csv)
from pisublib.verify.gates import Verdict, judge

GATE_NAME = "variability: model sigma"
SIGMA_LIMIT = 0.30      # the specification's: model sigma within 30 % of ngspice sigma per arc
SIGMA_GOAL = 0.10       # the goal, reported, not gated


def judge_sigma(rows: list[SigmaRow], expected: set[tuple], samples: int) -> Verdict:
    """The gate: every expected row present once, each over every sample, each within SIGMA_LIMIT."""
    verdict = judge(GATE_NAME, rows, lambda r: r.sigma_error <= SIGMA_LIMIT, lambda r: r.sigma_error,
                    lambda r: r.label)
    keys = [r.key for r in rows]
    problems = [f"missing {k}" for k in sorted(expected - set(keys))]
    problems += [f"not expected {k}" for k in sorted(set(keys) - expected)]
    problems += [f"repeated {k}" for k in sorted({k for k in keys if keys.count(k) > 1})]
    problems += [f"{r.label}: {r.samples} samples of {samples}" for r in rows if r.samples != samples]
    verdict.failures.extend(problems)
    verdict.passed = verdict.passed and not problems
    return verdict


def within_goal(rows: list[SigmaRow]) -> int:
    return sum(1 for r in rows if r.sigma_error <= SIGMA_GOAL)


def greatest_error(rows: list[SigmaRow]) -> SigmaRow:
    """The row whose sigma error is the greatest (NaN the greatest); no rows is an error."""
    if not rows:
        raise SigmaCheckError("no row to report")
    return max(rows, key=lambda r: (math.isnan(r.sigma_error), r.sigma_error))


# --- the gate on the main job's study ---------------------------------------------------------------

SECTION_TITLE = "Variability: the model's sigma against ngspice Monte Carlo"


def expected_keys(build: Path, model) -> set[tuple]:
    """Every study point the main job's inputs give (variability_job.study_points)."""
    from pisublib import variability_job

    return {(p.cell, p.arc.arc.pin, p.arc.when, p.arc.in_edge, round(p.vdd, 6), p.node)
            for p in variability_job.study_points(build, model)}


def check_draws(build: Path, samples: int) -> int:
    """The draws file holds every device of the study's cells for samples 0 to samples - 1; its row count."""
    from pisublib import variability_job
    from pisublib.kit import paths
    from pisublib.variability import draws as dr

    out = variability_job.study_dir(build)
    found = dr.read_draws(out / "draws.csv", samples)
    sets = dr.device_sets(variability_job.scale_job.params_file(build, "mos_tt", 25.0))
    devices = dr.nominal_devices(dr.cells_of_record(variability_job.record_path(build)), paths.stdcell_spice(), sets)
    dr.check_devices(found, devices, str(out / "draws.csv"))
    return len(found)


def study_rows(build: Path, samples: int) -> list[SigmaRow]:
    from pisublib import variability_job
    from pisublib.variability import model_runs, runs

    out = variability_job.study_dir(build)
    return sigma_rows(runs.read_results(out / "results.csv"), model_runs.read_model_rows(out / "model.csv"), samples)


def section_text(rows: list[SigmaRow], verdict: Verdict, build: Path) -> str:
    from pisublib import variability_job

    record = json.loads((variability_job.study_dir(build) / "runs.json").read_text())
    model = json.loads((variability_job.study_dir(build) / "model.json").read_text())
    top = greatest_error(rows)
    lines = [f"`pisublib variability`: {model['samples']} samples (seed {model['seed']}), Vth, L and W of every "
             "transistor Gaussian with sigma = 10 % / 3 of nominal, one ngspice deck a sample, cell and supply; "
             "the node model on each sample's parameter sets (Vth0 moved by the draw, W and L carried by the "
             "extractor's width and length sets) and the specification's pure form (delay x I_nominal / "
             "I_sample, I0 proportional to W/L) on the same draws. sigma: standard deviation of the samples' "
             "delays (n - 1). Gate: |sigma_model / sigma_ngspice - 1| at most "
             f"{SIGMA_LIMIT:.0%} on every row; goal {SIGMA_GOAL:.0%}.", "",
             f"Rows within {SIGMA_LIMIT:.0%}: {sum(1 for r in rows if r.sigma_error <= SIGMA_LIMIT)} of "
             f"{len(rows)}; within {SIGMA_GOAL:.0%}: {within_goal(rows)} of {len(rows)}; greatest sigma error "
             f"{top.sigma_error * 100:.1f} % ({top.label}); the pure form's greatest "
             f"{max(r.pure_sigma_error for r in rows) * 100:.0f} %, least "
             f"{min(r.pure_sigma_error for r in rows) * 100:.0f} %. The samples took ngspice "
             f"{record['samples']['ngspice_cpu_seconds']:.0f} CPU s and the model {model['cpu_seconds']:.1f} CPU s "
             f"({record['samples']['ngspice_cpu_seconds'] / model['cpu_seconds']:.0f} times; goal 1,000).", "",
             "| cell | pin | when | input edge | supply (V) | point | ngspice mean (ns) | ngspice sigma/mu | "
             "model mean (ns) | model sigma/mu | sigma error | pure form's sigma error | correlation |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r.cell} | {r.pin} | {r.when or '-'} | {r.input_edge} | {r.supply_v:g} | {r.point} | "
                     f"{r.ngspice_mean_s * 1e9:.4g} | {r.ngspice_sigma_over_mu:.3f} | {r.model_mean_s * 1e9:.4g} | "
                     f"{r.model_sigma_over_mu:.3f} | {(r.sigma_ratio - 1) * 100:+.1f} % | "
                     f"{r.pure_sigma_error * 100:.0f} % | {r.correlation:.3f} |")
    return "\n".join(lines)


def study_gate(build: Path) -> tuple[bool, str, dict]:
    """The gate on the main job's study: draws complete, every point over every sample, every sigma
    within SIGMA_LIMIT; the report's section and the misses to list."""
    from pisublib import scale_job, variability_job

    model = scale_job.load_inputs(build, "mos_tt", 25.0)[0]
    samples = variability_job.SAMPLES
    check_draws(build, samples)
    rows = study_rows(build, samples)
    verdict = judge_sigma(rows, expected_keys(build, model), samples)
    misses = [f"{r.label}: model sigma {r.sigma_ratio:.3f} of ngspice's ({(r.sigma_ratio - 1) * 100:+.1f} %, limit "
              f"{SIGMA_LIMIT:.0%})" for r in rows if not r.sigma_error <= SIGMA_LIMIT]
    summary = (f"{len(rows)} rows, {samples} samples; worst sigma error {verdict.worst_value * 100:.1f} % at "
               f"{getattr(verdict.worst, 'label', '-')}; {within_goal(rows)} within {SIGMA_GOAL:.0%}")
    if not verdict.passed:
        summary += "; failing: " + "; ".join(verdict.failures[:10])
    figures = dict(rows=rows_record(rows), within_goal=within_goal(rows), listed_misses=misses,
                   section_title=SECTION_TITLE, section_text=section_text(rows, verdict, build))
    return verdict.passed, summary, figures
