"""The main job: characterise the cell set at each supply and write split Liberty.

kit views -> DC truth check -> arcs (one a sensitising state) and timing groups
-> load floor (domain probe) -> index-grid refinement -> final tables (the
refinement's runs at the final grid's nodes, any node it did not run swept)
-> candidate Liberty -> leave-out check
(direct runs at the leave-out list's positions; arcs that miss are left out)
-> Liberty split by cell (make merges) and a JSON record of the run under
build/results/. The unseen-points gate runs later (pisublib check), at other
positions, on the written library.
"""
from __future__ import annotations

import json
import os
from dataclasses import dataclass
from pathlib import Path

from pisublib.characterize.corner import Corner
from pisublib.characterize.domain import measure_domain, with_floors
from pisublib.characterize.families import base_grid, families_for
from pisublib.characterize.grid import SlewFactor, derive_slew_factor
from pisublib.characterize.library import CellPlan, characterise, plan_cell
from pisublib.characterize.record import CornerRun, corner_record
from pisublib.characterize.refine import refine_grids
from pisublib.kit import header, paths
from pisublib.kit.lef import cell_area
from pisublib.liberty.build import build_library
from pisublib.liberty.data import LibraryData, without_arcs
from pisublib.liberty.reader import read_library
from pisublib.liberty.write import write_file, write_split
from pisublib.progress import step
from pisublib.verify import positions, unseen

DEFAULT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1",
                 "sg13g2_xor2_1", "sg13g2_buf_8")
NOMINAL_VDD = 1.20
DEFAULT_SUPPLIES = (1.20, 0.30)


@dataclass(frozen=True)
class JobConfig:
    cells: tuple[str, ...] = DEFAULT_CELLS
    supplies: tuple[float, ...] = DEFAULT_SUPPLIES
    mos: str = "mos_tt"
    temperature: float = 25.0
    build: Path = Path("build")
    jobs: int = max(1, os.cpu_count() or 1)
    netlist: Path | None = None        # the netlist to characterise; default the kit's


def slew_factor_for(corner: Corner, cfg: JobConfig, netlist: Path) -> SlewFactor | None:
    if abs(corner.vdd - NOMINAL_VDD) < 1e-9:
        return None
    lib = header.shipped_library()
    inv = header.cell_view(lib, "sg13g2_inv_1")
    nominal = Corner(NOMINAL_VDD, cfg.mos, cfg.temperature)
    return derive_slew_factor(corner, nominal, netlist, inv.function, base_grid(), header.thresholds(lib),
                              cfg.build / "runs" / "slew_factor")


def library_comment(corner: Corner, factor: SlewFactor | None) -> str:
    text = (f"pisublib: characterised with ngspice, cornerMOSlv {corner.mos}, {corner.vdd:g} V, "
            f"{corner.temperature:g} C, plain (not extracted) kit netlists; each index grid holds every "
            f"value of the shipped grid of its cells (the {header.DELAY_TEMPLATE} template's input transitions"
            f"{' scaled' if factor else ''}, each cell's shipped load index) "
            "and values inserted where a measured interpolation error needed them; a timing group without "
            "when stands for every sensitising state of its pin, at each point the greatest value of its "
            "states; min_capacitance on an output is the load below which its delays change sign (measured)")
    if factor is not None:
        text += "; " + factor.describe()
    return text


def run_corner(cfg: JobConfig, vdd: float) -> CornerRun:
    netlist = cfg.netlist or paths.stdcell_spice()
    corner = Corner(vdd, cfg.mos, cfg.temperature)
    lib = header.shipped_library()
    th = header.thresholds(lib)
    factor = slew_factor_for(corner, cfg, netlist)
    families = families_for(corner, cfg.cells, factor)
    run_dir = cfg.build / "runs" / corner.label
    plans: list[CellPlan] = [plan_cell(header.cell_view(lib, c), cell_area(paths.stdcell_lef(), c),
                                       corner, netlist, run_dir) for c in cfg.cells]
    arcs = [a for p in plans for a in p.arcs]
    base_of = {c: f.base for f in families for c in f.cells}
    step(f"{corner.label}: {len(cfg.cells)} cells, {len(arcs)} states; domain probe")
    domain = measure_domain(arcs, corner, base_of, netlist, th, run_dir / "domain", cfg.jobs)
    floored = {f.name: (with_floors(f.base, {c: v for c, v in domain.floors.items() if c in f.cells}),
                        [a for a in arcs if a.cell in f.cells]) for f in families}
    step(f"{corner.label}: index-grid refinement")
    refined = refine_grids(floored, corner, netlist, th, run_dir / "refine", cfg.jobs, domain.floors)
    for f in families:
        f.refinement = refined[f.name]
    grids = {c: f.refinement.grid for f in families for c in f.cells}
    known = {k: v for f in families for k, v in f.refinement.runs.items()}
    step(f"{corner.label}: final tables")
    data, results = characterise(plans, corner, grids, netlist, th, run_dir / "final", cfg.jobs,
                                 library_comment(corner, factor), domain.floors, known)
    reused = sum(1 for r in results for p in r.task.points if p in known.get((r.task.arc, r.task.in_edge), {}))
    return CornerRun(corner, netlist, data, results, families, domain, factor, reused,
                     [g for p in plans for g in p.groups])


def write_library(data: LibraryData, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_file(build_library(data, header.shipped_library()), path)


def check_candidate(cfg: JobConfig, data: LibraryData, netlist: Path) -> tuple[LibraryData, list[dict]]:
    """Direct runs of netlist (the one the library was characterised from: CornerRun.netlist) at
    the leave-out list's positions on the candidate library; each arc (cell, pin, when, output
    edge) with a miss is left out. Returns the kept data and the misses."""
    step(f"{data.name}: leave-out check")
    candidate = write_library(data, cfg.build / "candidates" / f"{data.name}.lib")
    lib = read_library(candidate)
    batch = unseen.Batch(lib, positions.LEAVE_OUT, False, cfg.build / "runs" / "leave_out_check", expected=True)
    (measured,) = unseen.measure_batches([batch], cfg.mos, netlist,
                                         header.thresholds(header.shipped_library()), cfg.jobs)
    rows = unseen.compare_library(lib, measured, positions.LEAVE_OUT, extras=False)
    missed = unseen.missing_arcs(rows)
    return without_arcs(data, set(missed)), [miss_record(r) for r in missed.values()]


def miss_record(r: unseen.Comparison) -> dict:
    return dict(library=r.library, cell=r.cell, pin=r.pin, when=r.when, state=r.state, in_edge=r.in_edge,
                out_edge=r.predicted_edge, quantity=r.quantity, slew=r.slew, load=r.load, predicted=r.predicted,
                measured=r.measured, relative_error=r.relative_error, allowed=r.allowed)


def write_outputs(cfg: JobConfig, data: LibraryData, record: dict) -> Path:
    group = build_library(data, header.shipped_library())
    split_dir = cfg.build / "lib" / data.name
    write_split(group, split_dir)
    results_dir = cfg.build / "results"
    results_dir.mkdir(parents=True, exist_ok=True)
    (results_dir / f"{data.name}.json").write_text(json.dumps(record, indent=1))
    return split_dir


def run_job(cfg: JobConfig) -> list[Path]:
    written = []
    for vdd in cfg.supplies:
        run = run_corner(cfg, vdd)
        kept, left_out = check_candidate(cfg, run.data, run.netlist)
        written.append(write_outputs(cfg, kept, corner_record(run, left_out, run.netlist)))
    return written

