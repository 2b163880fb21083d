"""CPU seconds of the variability study's model side (models.variation, NodeModel.sample_tables).

For every input arc (cell, related pin, side-input state, input edge) of the 0.30 V library's
cells that scale models, at the supplies given (default 0.30 and 0.25 V), SAMPLES samples of
Gaussian draws (fixed SEED; sigma = 10 % / 3 of nominal: Vth the device set's Vth0, W and L the
kit netlist's) at two points: the grid's middle node and its fastest input with its largest load
(at 0.25 V the input transitions times scale's input-transition factor). Timed with
time.process_time in this process (numpy's threads: set OMP_NUM_THREADS=1 and
OPENBLAS_NUM_THREADS=1 for one core), two ways: one call an arc and edge, and one call a cell
(all its arcs and edges in one batch). The draws and the sets are made outside the timed part and
timed apart. No ngspice; a figure, not a gate.

    PYTHONPATH=src python bench/variation_speed.py --build build
"""
from __future__ import annotations

import argparse
import json
import time
from pathlib import Path

import numpy as np

from pisublib import scale_job
from pisublib.kit import header
from pisublib.liberty.reader import read_library
from pisublib.models import scale, variation

SEED = 1812
SAMPLES = 100
SIGMA = 0.1 / 3


def draws_of(sub, sets, samples: int, rng) -> dict[str, np.ndarray]:
    out = {}
    for t in sub.transistors:
        w, l, _ = variation.netlist_size(t)
        out[t.name] = np.column_stack([rng.normal(0.0, SIGMA * sets.of(t).vth0, samples),
                                       w * (1 + rng.normal(0.0, SIGMA, samples)),
                                       l * (1 + rng.normal(0.0, SIGMA, samples))])
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--supplies", type=float, nargs="+", default=[0.30, 0.25])
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--out", type=Path)
    args = ap.parse_args(argv)
    model, params, _, _, refs = scale_job.load_inputs(args.build, "mos_tt", 25.0)
    nodes = scale_job.read_nodes(model, scale_job.fit_path(args.build))
    th = header.thresholds(header.shipped_library())
    scaling = variation.size_scaling(params)
    lib = read_library(scale_job.reference_paths(args.build)[0])
    rng = np.random.default_rng(SEED)
    rows, per_cell = [], []
    for cell in lib.cells:
        try:
            arcs = scale_job.cell_states(model, lib, cell)
        except scale.ScaleError:
            continue
        sub, _ = nodes.cell(cell, arcs[0].output)
        t0 = time.process_time()
        draws = draws_of(sub, nodes.sets, args.samples, rng)
        sets_array = variation.sample_sets(sub, nodes.sets, draws, scaling)
        set_seconds = time.process_time() - t0
        table = next(iter(next(p for p in scale.output_pins(lib.cells[cell])).timings)).tables["cell_rise"]
        requests = [(arc, edge) for arc in arcs for edge in ("rise", "fall")]
        for vdd in args.supplies:
            factor = scale.slew_factor(model, vdd, 0.30)
            slews, loads = table.index_1 * factor, table.index_2
            points = [(slews[len(slews) // 2], loads[len(loads) // 2]), (slews[0], loads[-1])]
            t0 = time.process_time()
            for req in requests:
                out = nodes.sample_tables([req], vdd, points, sets_array, th)[0]
                rows.append(dict(cell=cell, pin=req[0].pin, side=str(req[0].side), in_edge=req[1], vdd=vdd,
                                 sigma_over_mu=list(np.std(out["delay"], axis=0) / np.mean(out["delay"], axis=0))))
            one_each = time.process_time() - t0
            t0 = time.process_time()
            nodes.sample_tables(requests, vdd, points, sets_array, th)
            per_cell.append(dict(cell=cell, vdd=vdd, arcs=len(requests), seconds_one_call_an_arc=one_each,
                                 seconds_one_call_a_cell=time.process_time() - t0, set_seconds=set_seconds))
    total_arc = sum(r["seconds_one_call_an_arc"] for r in per_cell)
    total_cell = sum(r["seconds_one_call_a_cell"] for r in per_cell)
    sets_total = sum(r["set_seconds"] for r in per_cell) / len(args.supplies)
    arcs = sum(r["arcs"] for r in per_cell) // len(args.supplies)
    print(f"{arcs} input arcs x {len(args.supplies)} supplies x 2 points x {args.samples} samples:")
    print(f"  one call an arc and edge: {total_arc:.2f} CPU s; one call a cell: {total_cell:.2f} CPU s; "
          f"the samples' parameter sets: {sets_total:.2f} CPU s")
    for r in per_cell:
        print(f"  {r['cell']:<16} {r['vdd']:.2f} V {r['arcs']:>2} arcs  {r['seconds_one_call_an_arc']:.2f} s "
              f"({r['seconds_one_call_an_arc'] / r['arcs']:.3f} s an arc)  {r['seconds_one_call_a_cell']:.2f} s a cell")
    if args.out:
        args.out.write_text(json.dumps(dict(per_cell=per_cell, rows=rows, seed=SEED, samples=args.samples), indent=1))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
