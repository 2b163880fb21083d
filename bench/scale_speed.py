"""Benchmark of scale (issue 11): the whole library at one supply, against `characterise` there.

In one run, side by side:
  scale         models.scaled_library.scale_library on the job's inputs (nominal library, parameter file,
                the reference, the node capacitances' fit record of the main job), REPEATS times with a
                fresh model each time (no cached tau or solve); this process's CPU seconds
                (time.process_time) and wall seconds, median.
  characterise  characterize.library.characterise of the same cells at the same supply on the
                scaled library's own grid (the final sweep alone: no refinement, no probe), one
                ngspice thread a run on --jobs workers; the CPU seconds of the ngspice processes.
  fit           the one-off fit of the node capacitances on the reference (models.node_fit), timed once
                here: this process's CPU seconds.
The goal is a figure, not an exit status: characterise's CPU seconds over scale's at least
SPEED_GOAL. Exit 1 when a step could not run. The table goes to stdout; --out gets the figures
and bench_scale.md beside it a short rendering.
"""
from __future__ import annotations

import argparse
import json
import statistics
import sys
import time
from pathlib import Path

from pisublib import scale_job
from pisublib.characterize.corner import Corner
from pisublib.characterize.library import characterise, plan_cell
from pisublib.kit import header, paths
from pisublib.kit.lef import cell_area

REPEATS = 5
SPEED_GOAL = 1000.0


def time_scale(build: Path, vdd: float) -> tuple[list[float], list[float], object]:
    cpu, wall, result = [], [], None
    for _ in range(REPEATS):
        c0, w0 = time.process_time(), time.perf_counter()
        model, params, params_path, nominal, refs = scale_job.load_inputs(build, "mos_tt", 25.0)
        th = header.thresholds(header.shipped_library())
        nodes = scale_job.read_nodes(model, scale_job.fit_path(build))
        result = scale_job.scaled_library.scale_library(model, nodes, params, params_path, nominal, refs, vdd, th)
        cpu.append(time.process_time() - c0)
        wall.append(time.perf_counter() - w0)
    return cpu, wall, result


def time_fit(build: Path) -> dict:
    """The capacitance fit on the reference, once (written to a scratch record, not the job's)."""
    model, _, _, _, refs = scale_job.load_inputs(build, "mos_tt", 25.0)
    th = header.thresholds(header.shipped_library())
    c0 = time.process_time()
    scale_job.node_fit.fit_capacitances(model, model.netlist, refs[0].lib, th)
    return dict(cpu_seconds=time.process_time() - c0, reference=str(refs[0].lib.source))


def time_characterise(result, vdd: float, work: Path, jobs: int) -> dict:
    lib = header.shipped_library()
    corner = Corner(vdd)
    cells = [c.name for c in result.data.cells]
    plans = [plan_cell(header.cell_view(lib, c), cell_area(paths.stdcell_lef(), c), corner,
                       paths.stdcell_spice(), work) for c in cells]
    w0 = time.perf_counter()
    grids = {c.cell: c.grid for c in result.cells if c.cell in cells}
    _, results = characterise(plans, corner, grids, paths.stdcell_spice(), header.thresholds(lib),
                              work / "final", jobs)
    return dict(cells=cells, points=sum(len(r.points) for r in results),
                cpu_seconds=sum(r.cost.cpu_seconds for r in results), wall_seconds=time.perf_counter() - w0)


def render(fig: dict) -> str:
    return "\n".join([
        f"# run of {fig['date']}, supply {fig['vdd']:g} V, {len(fig['characterise']['cells'])} cells",
        f"- scale: {fig['scale_cpu_median']:.3g} CPU s (median of {REPEATS}; wall {fig['scale_wall_median']:.3g} s), "
        "reading its inputs included",
        f"- characterise at the same supply on the same grid: {fig['characterise']['cpu_seconds']:.4g} ngspice CPU s "
        f"({fig['characterise']['points']} points; wall {fig['characterise']['wall_seconds']:.4g} s on {fig['jobs']} workers)",
        f"- characterise over scale: {fig['ratio']:.4g} (goal at least {SPEED_GOAL:g})",
        f"- the node capacitances' fit on {fig['fit']['reference']}, once: {fig['fit']['cpu_seconds']:.4g} CPU s",
    ]) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", default="build")
    ap.add_argument("--supply", type=float, default=scale_job.SAMPLE_SUPPLY)
    ap.add_argument("--work", default="build/bench/scale")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out", default="build/reports/bench_scale.json")
    args = ap.parse_args(argv)
    build = Path(args.build)
    try:
        cpu, wall, result = time_scale(build, args.supply)
        char = time_characterise(result, args.supply, Path(args.work), args.jobs)
        fit = time_fit(build)
    except Exception as exc:  # a step that cannot run is a failure, printed
        print(f"bench: scale speed could not run: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    fig = dict(date=time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), vdd=args.supply, jobs=args.jobs,
               scale_cpu=cpu, scale_wall=wall, scale_cpu_median=statistics.median(cpu),
               scale_wall_median=statistics.median(wall), characterise=char, fit=fit,
               ratio=char["cpu_seconds"] / statistics.median(cpu))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(fig, indent=1))
    out.with_suffix(".md").write_text(render(fig))
    print(render(fig))
    return 0


if __name__ == "__main__":
    sys.exit(main())
