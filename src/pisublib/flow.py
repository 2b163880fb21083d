"""The main job: characterise the cell set at each supply and write split Liberty.

kit views -> DC truth check -> arcs -> load floor (domain probe) -> index-grid
refinement -> final sweep -> tables -> candidate Liberty -> leave-out check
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
from pisublib.characterize.domain import Domain, measure_domain, with_floors
from pisublib.characterize.grid import Grid, SlewFactor, derive_slew_factor, scaled_grid
from pisublib.characterize.library import CellPlan, characterise, plan_cell
from pisublib.characterize.record import corner_record
from pisublib.characterize.refine import Refinement, refine_grid
from pisublib.characterize.tasks import SweepResult
from pisublib.kit import header, paths
from pisublib.kit.lef import cell_area
from pisublib.liberty.build import build_library
from pisublib.liberty.data import LibraryData
from pisublib.liberty.reader import read_library
from pisublib.liberty.write import write_file, write_split
from pisublib.verify import positions, unseen
from pisublib.liberty.data import without_arcs

DEFAULT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1")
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


@dataclass
class CornerRun:
    """Everything one supply's characterisation made, before the leave-out check."""
    corner: Corner
    netlist: Path
    data: LibraryData
    results: list[SweepResult]
    base: Grid
    domain: Domain
    refinement: Refinement
    factor: SlewFactor | None


def base_grid() -> Grid:
    tpl = header.delay_template(header.shipped_library())
    return Grid(tpl.name, tuple(float(x) for x in tpl.index_1), tuple(float(x) for x in tpl.index_2))


def grid_for(corner: Corner, cfg: JobConfig, netlist: Path) -> tuple[Grid, SlewFactor | None]:
    base = base_grid()
    if abs(corner.vdd - NOMINAL_VDD) < 1e-9:
        return base, None
    lib = header.shipped_library()
    inv = header.cell_view(lib, "sg13g2_inv_1")
    nominal = Corner(NOMINAL_VDD, cfg.mos, cfg.temperature)
    factor = derive_slew_factor(corner, nominal, netlist, inv.function, base, header.thresholds(lib),
                                cfg.build / "runs" / "slew_factor")
    return scaled_grid(base, factor, f"TIMING_DELAY_7x7_{corner.label}"), factor


def library_comment(corner: Corner, factor: SlewFactor | None, base: Grid) -> str:
    text = (f"pisublib: characterised with ngspice, cornerMOSlv {corner.mos}, {corner.vdd:g} V, "
            f"{corner.temperature:g} C, plain (not extracted) kit netlists; the index grid holds every "
            f"value of the shipped {header.DELAY_TEMPLATE} grid{' (its input transitions scaled)' if factor else ''} "
            "and values inserted where a measured interpolation error needed them; "
            "min_capacitance on an output is the load below which its delays change sign (measured)")
    if factor is not None:
        text += "; " + factor.describe()
    return text


def run_corner(cfg: JobConfig, vdd: float) -> CornerRun:
    netlist = cfg.netlist or paths.stdcell_spice()
    corner = Corner(vdd, cfg.mos, cfg.temperature)
    lib = header.shipped_library()
    th = header.thresholds(lib)
    base, factor = grid_for(corner, cfg, netlist)
    run_dir = cfg.build / "runs" / corner.label
    plans: list[CellPlan] = [plan_cell(header.cell_view(lib, c), cell_area(paths.stdcell_lef(), c),
                                       corner, netlist, run_dir) for c in cfg.cells]
    arcs = [a for p in plans for a in p.arcs]
    domain = measure_domain(arcs, corner, base, netlist, th, run_dir / "domain", cfg.jobs)
    refinement = refine_grid(arcs, corner, with_floors(base, domain.floors), netlist, th, run_dir / "refine",
                             cfg.jobs, domain.floors)
    data, results = characterise(plans, corner, refinement.grid, netlist, th, run_dir / "final", cfg.jobs,
                                 library_comment(corner, factor, base), domain.floors)
    return CornerRun(corner, netlist, data, results, base, domain, refinement, factor)


def write_library(data: LibraryData, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_file(build_library(data, header.shipped_library()), path)


def check_candidate(cfg: JobConfig, data: LibraryData) -> tuple[LibraryData, list[dict]]:
    """Direct runs of the kit netlist at the leave-out list's positions on the candidate library;
    each arc (cell, pin, input edge) with a miss is left out. Returns the kept data and the misses."""
    candidate = write_library(data, cfg.build / "candidates" / f"{data.name}.lib")
    lib = read_library(candidate)
    rows = unseen.unseen_comparisons(lib, cfg.mos, paths.stdcell_spice(),
                                     header.thresholds(header.shipped_library()),
                                     cfg.build / "runs" / "leave_out_check", cfg.jobs,
                                     plan=positions.LEAVE_OUT, extras=False)
    missed = unseen.missing_arcs(rows)
    left_out = {(cell, pin, r.predicted_edge) for (cell, pin, _), r in missed.items()}
    return without_arcs(data, left_out), [miss_record(r) for r in missed.values()]


def miss_record(r: unseen.Comparison) -> dict:
    return dict(library=r.library, cell=r.cell, pin=r.pin, in_edge=r.in_edge, out_edge=r.predicted_edge,
                quantity=r.quantity, slew=r.slew, load=r.load, predicted=r.predicted,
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
        kept, left_out = check_candidate(cfg, run.data)
        written.append(write_outputs(cfg, kept, corner_record(run, left_out, paths.stdcell_spice())))
    return written

