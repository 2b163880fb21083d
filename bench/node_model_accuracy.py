"""The node model against directly characterised libraries at supplies its fit never saw.

Fits the capacitances on one library (or reads a fit record), predicts every table of the other
libraries' timing groups (the groups the fit uses: a pin's `when` groups where it has them, else
its unconditioned group) and prints, per cell, pin and table: the median and worst relative error
and how many points are within the specification's bound (5 % or 2 ps, whichever is larger).
Also times the tables of every cell at each checked supply on its own grid.

    PYTHONPATH=src python bench/node_model_accuracy.py --fit LIB_0p30 --check LIB_0p20 [...]
        [--record FILE] [--write-record FILE] [--cells a,b] [--out FILE.json]
        [--direct 0.25:3.4 0.20:11.6 --work DIR]

--direct SUPPLY:FACTOR runs ngspice (characterize.sweep.sweep_arc) at a few points of the first
state of sg13g2_inv_1 A, nand2_1 A, nor2_1 A, buf_8 A and mux2_1 S, both input edges, the input
transitions of DIRECT_POINTS times FACTOR, and prints the model's error at each.
"""
from __future__ import annotations

import argparse
import json
import time
from pathlib import Path

import numpy as np

from pisublib.kit import header, paths
from pisublib.liberty.reader import read_library
from pisublib.models import node_fit as nf
from pisublib.models.node_model import NodeModel
from pisublib.models.scale import load_model

NETLIST = paths.stdcell_spice()          # the kit's netlist, under $PDK_ROOT
PARAMS = Path("build/extract/subthreshold_mos_tt_25C.json")      # the job's parameter file (--params)
RELATIVE, ABSOLUTE = 0.05, 2e-12
DIRECT_PINS = (("sg13g2_inv_1", "A"), ("sg13g2_nand2_1", "A"), ("sg13g2_nor2_1", "A"), ("sg13g2_buf_8", "A"),
               ("sg13g2_mux2_1", "S"))
DIRECT_POINTS = ((0.12e-6, 3e-15), (0.5e-6, 20e-15), (2e-6, 120e-15), (0.2e-6, 250e-15), (6e-6, 60e-15),
                 (1.2e-6, 8e-15))
DIRECT_BUF_POINTS = ((0.12e-6, 30e-15), (0.5e-6, 400e-15), (2e-6, 1.9e-12), (6e-6, 150e-15))


def compare(nodes: NodeModel, lib, cells: list[str], th) -> list[dict]:
    rows = []
    for cell in cells:
        for pin in [p.name for p in lib.cells[cell].pins.values() if p.direction == "input"]:
            tables = nf.pin_tables(lib, cell, pin)
            coeff = nodes.capacitances[(cell, pin)].values()
            for td, pred in zip(tables, nf.predict(nodes, tables, coeff, lib.nom_voltage, th)):
                meas = np.asarray(td.table.values, dtype=float)
                err = np.abs(pred - meas)
                rel = err / np.abs(meas)
                ok = err <= np.maximum(RELATIVE * np.abs(meas), ABSOLUTE)
                worst = np.unravel_index(np.argmax(rel), rel.shape)
                rows.append(dict(cell=cell, pin=td.group, table=td.kind, median=float(np.median(rel)),
                                 worst=float(rel.max()), within=int(ok.sum()), points=int(ok.size),
                                 worst_at=[float(td.table.index_1[worst[0]]), float(td.table.index_2[worst[1]])],
                                 misses=[[float(td.table.index_1[i]), float(td.table.index_2[j]), float(rel[i, j])]
                                         for i, j in np.argwhere(~ok)]))
    return rows


def timed_library(nodes: NodeModel, lib, cells: list[str], th) -> tuple[float, int]:
    """CPU seconds and points of every cell's every arc state and edge on the library's grid."""
    from pisublib.characterize.arcs import arc_states
    started, points = time.process_time(), 0
    for cell in cells:
        out = [p for p in lib.cells[cell].pins.values() if p.direction == "output"][0]
        inputs = [p.name for p in lib.cells[cell].pins.values() if p.direction == "input"]
        grid = out.timings[0].tables["cell_rise"]
        requests = [(a, e) for a in arc_states(cell, out.function, inputs, out.name) for e in ("rise", "fall")]
        nodes.tables_many(requests, lib.nom_voltage, grid.index_1, grid.index_2, th)
        points += len(requests) * grid.values.size
    return time.process_time() - started, points


def direct(nodes: NodeModel, lib, vdd: float, factor: float, th, work: Path) -> list[dict]:
    """The model against direct ngspice runs at DIRECT_POINTS (input transitions times factor)."""
    from pisublib.characterize.arcs import pin_states
    from pisublib.characterize.corner import Corner
    from pisublib.characterize.sweep import Cost, Point, sweep_arc
    from pisublib.kit.netlist import read_subckt
    rows, cost = [], Cost()
    for cell, pin in DIRECT_PINS:
        out = [p for p in lib.cells[cell].pins.values() if p.direction == "output"][0]
        inputs = [p.name for p in lib.cells[cell].pins.values() if p.direction == "input"]
        arc = pin_states(cell, out.function, inputs, out.name, pin)[0]
        grid = [(s * factor, c) for s, c in (DIRECT_BUF_POINTS if cell == "sg13g2_buf_8" else DIRECT_POINTS)]
        for edge in ("rise", "fall"):
            pred = [nodes.tables(arc, edge, vdd, [s], [c], th) for s, c in grid]
            runs = [Point(s, c, 3.0 * (abs(p["delay"][0, 0]) + 3.0 * p["transition"][0, 0]))
                    for (s, c), p in zip(grid, pred)]
            meas = sweep_arc(read_subckt(NETLIST, cell), arc, edge, runs, Corner(vdd), NETLIST, th,
                             work / f"{vdd:g}" / f"{arc.tag}_{edge}", cost)
            for (s, c), p, m in zip(grid, pred, meas):
                row = dict(arc=arc.label, in_edge=edge, slew=s, load=c, delay=m.delay, transition=m.transition,
                           model_delay=float(p["delay"][0, 0]), model_transition=float(p["transition"][0, 0]))
                rows.append(row)
                print(f"  {arc.label:32s} in {edge:4s} ({s * 1e9:8.0f} ns, {c * 1e15:6.0f} fF) delay "
                      f"{m.delay * 1e9:9.1f} ns {row['model_delay'] / m.delay - 1:+7.2%}  transition "
                      f"{m.transition * 1e9:9.1f} ns {row['model_transition'] / m.transition - 1:+7.2%}", flush=True)
    print(f"  ngspice: {cost.transients} transients, {cost.cpu_seconds:.1f} CPU s")
    return rows


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--params", type=Path, default=PARAMS, help="the parameter file of pisublib extract")
    ap.add_argument("--fit", type=Path, required=True)
    ap.add_argument("--check", type=Path, nargs="+", required=True)
    ap.add_argument("--record", type=Path)
    ap.add_argument("--write-record", type=Path)
    ap.add_argument("--cells")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--direct", nargs="*", default=[])
    ap.add_argument("--work", type=Path, default=Path("build/node_model_direct"))
    args = ap.parse_args()
    model, _ = load_model(Path(args.params), NETLIST)
    fit_lib = read_library(args.fit)
    th = header.thresholds(fit_lib)
    cells = args.cells.split(",") if args.cells else list(fit_lib.cells)
    if args.record:
        record = json.loads(args.record.read_text())
    else:
        started = time.process_time()
        record = nf.fit_capacitances(model, NETLIST, fit_lib, th, cells).record()
        print(f"fit: {time.process_time() - started:.1f} CPU s")
        if args.write_record:
            args.write_record.write_text(json.dumps(record, indent=1) + "\n")
    for cell, pins in record["cells"].items():
        for pin, e in pins.items():
            print(f"fit {cell} {pin}: worst {e['worst']:.2%} median {e['median']:.2%} over {e['points']} points "
                  f"{e['coefficients']}")
    nodes = NodeModel.from_record(model, NETLIST, record)
    out = {}
    for path in args.check:
        lib = read_library(path)
        seconds, points = timed_library(nodes, lib, cells, th)
        rows = compare(nodes, lib, cells, th)
        out[str(path)] = dict(cpu_seconds=seconds, points=points, rows=rows)
        print(f"\n{lib.name} ({lib.nom_voltage:g} V): {points} points in {seconds:.2f} CPU s")
        for r in rows:
            print(f"  {r['cell']:16s} {r['pin']:22s} {r['table']:16s} median {r['median']:6.2%} worst "
                  f"{r['worst']:8.2%} within {r['within']:3d}/{r['points']}")
    runs = {}
    for item in args.direct:
        vdd, factor = (float(x) for x in item.split(":"))
        print(f"\ndirect ngspice runs at {vdd:g} V (input transitions x {factor:g})")
        runs[item] = direct(nodes, fit_lib, vdd, factor, th, args.work)
    if args.out:
        args.out.write_text(json.dumps(dict(record=record, checks=out, direct=runs), indent=1) + "\n")


if __name__ == "__main__":
    main()
