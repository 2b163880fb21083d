"""The variability study's rows and its gate "variability: model sigma".

The specification, paragraph 'The same release carries the variability study': "Model sigma lands
within 30% of ngspice sigma per arc, so a factor-2 error fails." One row per input arc (cell,
related pin, when state, input edge), supply and point: the delays of every sample from ngspice
(one deck a sample) and from the model (models.variation on the node model), their means, sigma/mu
and correlation, and the specification's pure form (delay proportional to 1/I, I0 proportional to
W/L) on the same draws beside them. sigma is the samples' standard deviation (ddof 1).

The gate passes when every expected row is present, every sample has a finite positive delay from
both, and |sigma_model / sigma_ngspice - 1| <= SIGMA_LIMIT on every row; the report also counts the
rows within SIGMA_GOAL.
"""
from __future__ import annotations

import csv
import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from pisublib.verify.gates import Verdict, judge

GATE_NAME = "variability: model sigma"
SIGMA_LIMIT = 0.30      # the specification's: model sigma within 30 % of ngspice sigma per arc
SIGMA_GOAL = 0.10       # the goal, reported, not gated
CSV_COLUMNS = ("cell", "pin", "when", "input_edge", "supply_v", "slew_s", "load_f", "ngspice_mean_s",
               "ngspice_sigma_over_mu", "model_mean_s", "model_sigma_over_mu")


class SigmaCheckError(ValueError):
    """Results of the study that are missing, garbled or short of a sample."""


@dataclass(frozen=True)
class SigmaRow:
    """One input arc at one supply and point, over every sample."""
    cell: str
    pin: str
    when: str                 # the side inputs' state ('' for a one-input cell)
    input_edge: str
    supply_v: float
    slew_s: float
    load_f: float
    point: str                # middle | fast_heavy
    samples: int
    ngspice_mean_s: float
    ngspice_sigma_over_mu: float
    model_mean_s: float
    model_sigma_over_mu: float
    pure_mean_s: float
    pure_sigma_over_mu: float
    correlation: float

    @property
    def key(self) -> tuple:
        return (self.cell, self.pin, self.when, self.input_edge, round(self.supply_v, 6), self.point)

    @property
    def label(self) -> str:
        when = f" when {self.when}" if self.when else ""
        return (f"{self.cell} {self.pin}{when} input {self.input_edge} at {self.supply_v:g} V, {self.point} "
                f"({self.slew_s:.4g} s, {self.load_f:.4g} F)")

    @property
    def ngspice_sigma_s(self) -> float:
        return self.ngspice_sigma_over_mu * self.ngspice_mean_s

    @property
    def model_sigma_s(self) -> float:
        return self.model_sigma_over_mu * self.model_mean_s

    @property
    def sigma_ratio(self) -> float:
        """sigma_model / sigma_ngspice (NaN when ngspice's sigma is not positive)."""
        return self.model_sigma_s / self.ngspice_sigma_s if self.ngspice_sigma_s > 0 else math.nan

    @property
    def sigma_error(self) -> float:
        """|sigma_model / sigma_ngspice - 1|: the gate's score."""
        return abs(self.sigma_ratio - 1.0)

    @property
    def pure_sigma_error(self) -> float:
        ngspice = self.ngspice_sigma_s
        return abs(self.pure_sigma_over_mu * self.pure_mean_s / ngspice - 1.0) if ngspice > 0 else math.nan


def spread(delays) -> tuple[float, float]:
    """(mean, sigma/mu) of a sample of delays; sigma with ddof 1. Fewer than two values, a value
    that is not finite or not positive is an error, never a zero."""
    d = np.asarray(delays, dtype=float)
    if d.ndim != 1 or d.size < 2:
        raise SigmaCheckError(f"a spread needs two delays or more, not {d.size}")
    if not np.all(np.isfinite(d)) or np.any(d <= 0):
        raise SigmaCheckError("a delay that is not a finite positive number")
    mean = float(d.mean())
    return mean, float(d.std(ddof=1)) / mean


def sigma_row(where: dict, ngspice, model, pure) -> SigmaRow:
    """A row from the samples' delays (equal counts, in sample order)."""
    ngspice, model, pure = (np.asarray(x, dtype=float) for x in (ngspice, model, pure))
    if not (ngspice.shape == model.shape == pure.shape):
        raise SigmaCheckError(f"{where}: {ngspice.size} ngspice, {model.size} model and {pure.size} pure-form "
                               "delays; every sample needs all three")
    n_mean, n_spread = spread(ngspice)
    m_mean, m_spread = spread(model)
    p_mean, p_spread = spread(pure)
    corr = float(np.corrcoef(ngspice, model)[0, 1])
    return SigmaRow(**where, samples=int(ngspice.size), ngspice_mean_s=n_mean, ngspice_sigma_over_mu=n_spread,
                    model_mean_s=m_mean, model_sigma_over_mu=m_spread, pure_mean_s=p_mean,
                    pure_sigma_over_mu=p_spread, correlation=corr)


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


def write_csv(rows: list[SigmaRow], path: Path) -> Path:
    """The committed table: one line a row, the issue's columns (units in the names)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        w = csv.writer(f)
        w.writerow(CSV_COLUMNS)
        for r in rows:
            d = asdict(r)
            w.writerow([d[c] if isinstance(d[c], str) else f"{d[c]:.6g}" for c in CSV_COLUMNS])
    return path


def rows_record(rows: list[SigmaRow]) -> list[dict]:
    return [asdict(r) for r in rows]


def rows_of_record(records: list[dict], where: str) -> list[SigmaRow]:
    names = {f.name for f in fields(SigmaRow)}
    try:
        rows = [SigmaRow(**{k: r[k] for k in names}) for r in records]
    except (KeyError, TypeError) as exc:
        raise SigmaCheckError(f"{where}: a row that cannot be read ({exc})") from None
    if not rows:
        raise SigmaCheckError(f"{where}: no row")
    return rows


KEY = ("cell", "pin", "when", "input_edge", "supply_v", "node")


def _by_key(rows: list[dict], value: str, samples: int, where: str) -> dict[tuple, tuple[dict, np.ndarray]]:
    """key -> (first row, values of samples 0 to samples - 1 in order); a sample missing, repeated or
    outside the range is an error naming the point."""
    grouped: dict[tuple, dict[int, dict]] = {}
    for r in rows:
        per = grouped.setdefault(tuple(r[k] for k in KEY), {})
        if r["sample"] in per:
            raise SigmaCheckError(f"{where}: sample {r['sample']} twice at {r['cell']} {r['pin']} {r['input_edge']} "
                                  f"{r['supply_v']:g} V {r['node']}")
        per[r["sample"]] = r
    out = {}
    for key, per in grouped.items():
        if sorted(per) != list(range(samples)):
            lacking = sorted(set(range(samples)) - set(per))
            raise SigmaCheckError(f"{where}: {' '.join(map(str, key))}: {len(per)} samples, lacking {lacking[:8]} "
                                  f"of 0 to {samples - 1}")
        out[key] = (per[0], np.array([per[s][value] for s in range(samples)], dtype=float))
    return out


def sigma_rows(ngspice_rows: list[dict], model_rows: list[dict], samples: int) -> list[SigmaRow]:
    """One SigmaRow a point from ngspice's results (variability.runs) and the model's
    (variability.model_runs); every point of either must be in both, over every sample."""
    ngspice = _by_key(ngspice_rows, "delay_s", samples, "ngspice results")
    model = _by_key(model_rows, "model_delay_s", samples, "model results")
    pure = _by_key(model_rows, "pure_delay_s", samples, "model results")
    if set(ngspice) != set(model):
        odd = sorted(set(ngspice) ^ set(model))
        raise SigmaCheckError(f"ngspice and the model hold different points: {odd[:4]}")
    out = []
    for key, (first, delays) in ngspice.items():
        where = dict(cell=first["cell"], pin=first["pin"], when=first["when"], input_edge=first["input_edge"],
                     supply_v=first["supply_v"], slew_s=first["slew_s"], load_f=first["load_f"], point=first["node"])
        out.append(sigma_row(where, delays, model[key][1], pure[key][1]))
    return out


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
