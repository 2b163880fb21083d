"""The main job: characterise the cell set at each supply and write split Liberty.

kit views -> DC truth check -> arcs -> sweep decks -> ngspice -> measurements
-> tables -> Liberty (split by cell; make merges) and a JSON record of every
measured point under build/results/.
"""
from __future__ import annotations

import json
import os
from dataclasses import asdict, dataclass
from pathlib import Path

from pisublib.characterize.corner import Corner
from pisublib.characterize.grid import Grid, SlewFactor, derive_slew_factor, scaled_grid
from pisublib.characterize.library import CellPlan, characterise, plan_cell
from pisublib.characterize.tasks import SweepResult
from pisublib.kit import header, paths
from pisublib.kit.lef import cell_area
from pisublib.liberty.build import build_library
from pisublib.liberty.data import LibraryData
from pisublib.liberty.reader import read_library
from pisublib.liberty.write import write_file, write_split
from pisublib.verify import unseen
from pisublib.verify.leave_out import without_arcs

DEFAULT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1")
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
    netlist: Path | None = None        # a copy of the kit netlist (planted faults); default the kit's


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


def library_comment(corner: Corner, factor: SlewFactor | None) -> str:
    text = (f"pisublib: characterised with ngspice, cornerMOSlv {corner.mos}, {corner.vdd:g} V, "
            f"{corner.temperature:g} C, plain (not extracted) kit netlists")
    if factor is not None:
        text += "; " + factor.describe()
    return text


def run_corner(cfg: JobConfig, vdd: float) -> tuple[LibraryData, list[SweepResult], Grid, SlewFactor | None]:
    netlist = cfg.netlist or paths.stdcell_spice()
    corner = Corner(vdd, cfg.mos, cfg.temperature)
    lib = header.shipped_library()
    grid, factor = grid_for(corner, cfg, netlist)
    run_dir = cfg.build / "runs" / corner.label
    plans: list[CellPlan] = [plan_cell(header.cell_view(lib, c), cell_area(paths.stdcell_lef(), c),
                                       corner, netlist, run_dir) for c in cfg.cells]
    data, results = characterise(plans, corner, grid, netlist, header.thresholds(lib), run_dir,
                                 cfg.jobs, library_comment(corner, factor))
    return data, results, grid, factor


def results_record(data: LibraryData, results: list[SweepResult], grid: Grid,
                   factor: SlewFactor | None) -> dict:
    sweeps = [dict(cell=r.task.arc.cell, pin=r.task.arc.pin, output=r.task.arc.output,
                   sense=r.task.arc.sense, side=dict(r.task.arc.side), in_edge=r.task.in_edge,
                   points=[asdict(p) for p in r.points]) for r in results]
    slew = None if factor is None else dict(factor=factor.factor, text=factor.describe(),
                                            transitions={f"{v:g}V {e}": t for (v, e), t in factor.transitions.items()})
    return dict(library=data.name, vdd=data.corner.voltage, grid=asdict(grid), slew_factor=slew,
                sweeps=sweeps)


def write_library(data: LibraryData, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_file(build_library(data, header.shipped_library()), path)


def check_candidate(cfg: JobConfig, data: LibraryData) -> tuple[LibraryData, dict]:
    """Direct runs at off-grid points of the candidate; arcs that miss the gated points are left out."""
    candidate = write_library(data, cfg.build / "candidates" / f"{data.name}.lib")
    lib = read_library(candidate)
    rows = unseen.unseen_comparisons(lib, cfg.mos, paths.stdcell_spice(),
                                     header.thresholds(header.shipped_library()),
                                     cfg.build / "runs" / "candidate_check", cfg.jobs)
    missed = unseen.missing_arcs(rows)
    left_out = {(cell, pin, r.predicted_edge) for (cell, pin, _), r in missed.items()}
    record = dict(left_out=[miss_record(r) for r in missed.values()],
                  first_interval=[miss_record(r) for r in unseen.first_interval_misses(rows)])
    return without_arcs(data, left_out), record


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
        data, results, grid, factor = run_corner(cfg, vdd)
        record = results_record(data, results, grid, factor)
        data, record["misses"] = check_candidate(cfg, data)
        written.append(write_outputs(cfg, data, record))
    return written
