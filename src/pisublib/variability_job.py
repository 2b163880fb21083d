"""The variability study of the main job (`pisublib variability`, run by make).

The specification, paragraph 'The same release carries the variability study': Vth, L and W of
every device drawn Gaussian, 3 sigma = 10 % of nominal, a fixed seed, SAMPLES samples, one deck
per sample; for each input arc the model's mean and sigma/mu against ngspice's.

draws     every transistor of the 0.30 V library's cells (variability.draws), written to
          build/variability/draws.csv (one row a sample and device: any sample can be run again
          by itself)
ngspice   the nominal runs, then every sample at every study point (variability.points: each
          input arc at 0.30 V on the directly characterised library's grid and at 0.25 V on the
          scaled library's, at the grid's middle node and its fast-input heavy-load node), one
          deck a sample, cell and supply (variability.runs): results.csv, nominal.csv, runs.json
model     the node model on each sample's parameter sets and the specification's pure form on the
          same draws (variability.model_runs): model.csv, and model.json with its CPU seconds
rows      per arc, supply and point, ngspice's and the model's mean and sigma/mu
          (variability.sigma): rows.json and variability.csv; a histogram an input arc
          under plots/, and the contact sheet of every arc at 0.30 V
`pisublib check` judges rows made again from results.csv and model.csv (the gate "variability:
model sigma").
"""
from __future__ import annotations

import json
from pathlib import Path

from pisublib import scale_job
from pisublib.characterize.corner import Corner
from pisublib.kit import header, paths
from pisublib.liberty.reader import read_library
from pisublib.progress import step
from pisublib.variability import draws as dr
from pisublib.variability import model_runs, points, runs
from pisublib.variability import sigma

SEED = 1812
SAMPLES = 100          # the specification's
SUPPLIES = (points.DIRECT_SUPPLY, points.SCALED_SUPPLY)


def study_dir(build: Path) -> Path:
    return Path(build) / "variability"


def record_path(build: Path) -> Path:
    return Path(build) / "results" / f"{Corner(points.DIRECT_SUPPLY).liberty_name}.json"


def scaled_path(build: Path) -> Path:
    name = Corner(points.SCALED_SUPPLY).liberty_name
    return scale_job.scale_dir(build) / "lib" / f"{name}.lib"


def study_points(build: Path, model, supplies=SUPPLIES) -> list[points.StudyPoint]:
    """The study's points at the supplies asked (each one of SUPPLIES)."""
    unknown = [v for v in supplies if not any(abs(v - s) < 1e-9 for s in SUPPLIES)]
    if unknown:
        raise points.PointsError(f"the study runs at {', '.join(f'{v:g}' for v in SUPPLIES)} V, not {unknown}")
    arcs = points.input_arcs(points.read_record(record_path(build)), str(record_path(build)))
    direct = read_library(scale_job.reference_paths(build)[0])
    scaled_lib = scaled_path(build)
    if not scaled_lib.is_file():
        raise points.PointsError(f"scaled library missing: {scaled_lib} (run `make scaled`)")
    grids = points.default_supplies(direct, read_library(scaled_lib), model)
    chosen = [g for g in grids if any(abs(g.vdd - v) < 1e-9 for v in supplies)]
    return points.study_points(arcs, chosen)


def run(build: Path, out: Path, seed: int = SEED, samples: int = SAMPLES, supplies=SUPPLIES, jobs: int = 1) -> Path:
    """The whole study; writes under out and returns the rows file."""
    model, _, _, _, _ = scale_job.load_inputs(build, "mos_tt", 25.0)
    nodes = scale_job.read_nodes(model, scale_job.fit_path(build))
    th = header.thresholds(header.shipped_library())
    netlist = paths.stdcell_spice()
    pts = study_points(build, model, supplies)
    devices = dr.nominal_devices(dr.cells_of_record(record_path(build)), netlist, nodes.sets)
    draws = dr.draw(devices, samples, seed)
    out = Path(out)
    dr.write_draws(out / "draws.csv", draws)
    step(f"variability: {samples} samples (seed {seed}) of {len(devices)} devices, {len(pts)} points")
    study = runs.run_study(pts, draws, devices, netlist, th, out / "runs", jobs)
    runs.write_study(out, study)
    (out / "study.json").write_text(json.dumps(dict(samples=samples, seed=seed,
                                                    supplies=[float(v) for v in supplies]), indent=1) + "\n")
    return model_side(build, out)


def model_side(build: Path, out: Path) -> Path:
    """The model on a study's draws and nominal runs (out/draws.csv, nominal.csv, study.json), then the
    rows, the CSV and the plots: run by `run`, and alone by `pisublib variability --model-only`."""
    out = Path(out)
    try:
        study = json.loads((out / "study.json").read_text())
        samples, seed, supplies = int(study["samples"]), int(study["seed"]), tuple(study["supplies"])
    except (OSError, KeyError, TypeError, ValueError) as exc:
        raise runs.VariabilityError(f"{out / 'study.json'}: no study to model ({exc})") from None
    model, params, params_path, _, _ = scale_job.load_inputs(build, "mos_tt", 25.0)
    nodes = scale_job.read_nodes(model, scale_job.fit_path(build))
    th = header.thresholds(header.shipped_library())
    pts = study_points(build, model, supplies)
    draws = dr.read_draws(out / "draws.csv", samples)
    nominal = runs.read_results(out / "nominal.csv")
    rows, cpu = model_runs.model_rows(model, nodes, params, pts, draws, samples, nominal, th)
    model_runs.write_model_rows(out / "model.csv", rows)
    (out / "model.json").write_text(json.dumps(dict(cpu_seconds=cpu, samples=samples, seed=seed,
                                                    points=len(pts), params=str(params_path)), indent=1) + "\n")
    ngspice = runs.read_results(out / "results.csv")
    modelled = model_runs.read_model_rows(out / "model.csv")
    by_point = sigma.sigma_rows(ngspice, modelled, samples)
    (out / "rows.json").write_text(json.dumps(sigma.rows_record(by_point), indent=1) + "\n")
    sigma.write_csv(by_point, out / "variability.csv")
    from pisublib.variability import plots
    plots.arc_histograms(ngspice, modelled, out / "plots")
    plots.contact_sheet(ngspice, modelled, points.DIRECT_SUPPLY, out / "contact_sheet_0p30V.png")
    return out / "rows.json"
