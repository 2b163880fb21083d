"""The main job: characterise the cell set at each supply and write split Liberty.

kit views (the header of the shipped file of the library's point, or the
typical 1.20 V file's off the shipped points: kit.header.header_key) -> DC
truth check -> arcs (one a sensitising state) and timing groups
-> load floor (domain probe) -> index-grid refinement -> final tables (the
refinement's runs at the final grid's nodes, any node it did not run swept)
-> candidate Liberty -> leave-out check
(direct runs at the leave-out list's positions; arcs that miss are left out)
-> Liberty split by cell (make merges) and a JSON record of the run under
build/results/. The unseen-points gate runs later (pisublib check), at other
positions, on the written library.

Which netlist made a library is told (JobConfig.netlist_kind, `--netlist-kind`),
never guessed from its path: "plain" for the kit's netlist (or a copy of it),
"extracted" for the netlist Magic extracted from the kit's layout with its
parasitics. An extracted library's name and file name carry "extracted"; each
library's comment names its netlist and, when extracted, the RC set it pairs with.
"""
from __future__ import annotations

import json
import os
from dataclasses import dataclass
from pathlib import Path

from pisublib.characterize.corner import NETLIST_KINDS, Corner
from pisublib.characterize.domain import measure_domain, with_floors
from pisublib.characterize.families import base_grid, families_for
from pisublib.characterize.grid import SlewFactor, derive_slew_factor
from pisublib.characterize.library import CellPlan, characterise, plan_cell
from pisublib.characterize.record import CornerRun, corner_record
from pisublib.characterize.refine import refine_grids
from pisublib.kit import header, paths
from pisublib.kit.lef import cell_area
from pisublib.liberty.build import build_library
from pisublib.liberty.data import LibraryData, OperatingPoint, without_arcs
from pisublib.liberty.library import Library
from pisublib.liberty.reader import read_library
from pisublib.liberty.write import write_file, write_split
from pisublib.progress import step
from pisublib.verify import kit_median, positions, unseen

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
    netlist_kind: str = "plain"        # plain: the kit's netlist (or a copy); extracted: Magic's, with parasitics
    grids_from: Path | None = None     # a job record whose refined grids this job takes (no refinement of its own)

    def __post_init__(self):
        if self.netlist_kind not in NETLIST_KINDS:
            raise ValueError(f"unknown netlist kind {self.netlist_kind!r}; valid: {', '.join(NETLIST_KINDS)}")
        if self.netlist_kind != "plain" and self.netlist is None:
            raise ValueError(f"a {self.netlist_kind} library needs its netlist (--netlist): the kit's own "
                             "netlist is the plain one")


def header_for(corner: Corner) -> Library:
    """The shipped file whose header a library at corner takes: its own point's, else the typical
    1.20 V file's (header.header_key)."""
    return header.point_library(corner.header_key)


def slew_factor_for(corner: Corner, cfg: JobConfig, netlist: Path) -> SlewFactor | None:
    """None at a shipped point (its own file's grid) and at the nominal supply; elsewhere the
    measured factor against the nominal supply at the same section and temperature."""
    if corner.shipped_point is not None or abs(corner.vdd - NOMINAL_VDD) < 1e-9:
        return None
    if cfg.grids_from is not None:
        return shared_slew_factor(cfg.grids_from, corner)
    lib = header_for(corner)
    inv = header.cell_view(lib, "sg13g2_inv_1")
    nominal = Corner(NOMINAL_VDD, cfg.mos, cfg.temperature)
    return derive_slew_factor(corner, nominal, netlist, inv.function, base_grid(lib), header.thresholds(lib),
                              cfg.build / "runs" / corner.library_name(cfg.netlist_kind) / "slew_factor")


def shown_path(path: Path) -> str:
    """A path as a comment gives it: the kit's files from the kit folder on, others relative to the
    working folder when under it, else absolute."""
    full = Path(path).resolve()
    for base in (paths.pdk_root().resolve(), Path.cwd().resolve()):
        if full.is_relative_to(base):
            return str(full.relative_to(base))
    return str(full)


def netlist_text(kind: str, netlist: Path, corner: Corner) -> str:
    """Which netlist made the library, as its comment says it."""
    if kind == "extracted":
        return (f"the netlist Magic extracted from the kit's layout with its parasitics ({shown_path(netlist)}; "
                f"RC set {corner.rc_set.name}, the kit's only one, paired with every corner)")
    if Path(netlist).resolve() == Path(paths.stdcell_spice()).resolve():
        return f"the kit's plain netlist, no parasitics ({shown_path(netlist)})"
    return f"a plain netlist, no parasitics ({shown_path(netlist)})"


def header_text(corner: Corner) -> str:
    """Where the library's header came from, as its comment says it."""
    source = f"the kit's sg13g2_stdcell_{corner.header_key}.lib"
    if corner.shipped_point is not None:
        return f"header (thresholds, slew derate, units, operating conditions) from {source}, the file of this point"
    return f"header (thresholds, slew derate, units) from {source}, operating conditions its own"


def library_comment(corner: Corner, factor: SlewFactor | None, netlist: str) -> str:
    """netlist: netlist_text's account of the netlist that made the library."""
    text = (f"pisublib: characterised with ngspice, cornerMOSlv {corner.mos}, {corner.vdd:g} V, "
            f"{corner.temperature:g} C, {netlist}; {header_text(corner)}; each index grid holds every "
            f"value of the shipped grid of its cells (the {header.DELAY_TEMPLATE} template's input transitions"
            f"{' scaled' if factor else ''}, each cell's shipped load index) "
            "and values inserted where a measured interpolation error needed them; a timing group without "
            "when stands for every sensitising state of its pin, at each point the greatest value of its "
            "states; min_capacitance on an output is the load below which its delays change sign (measured)")
    if factor is not None:
        text += "; " + factor.describe()
    return text


def operating_point(corner: Corner, name: str, lib: Library) -> OperatingPoint:
    """At a shipped point, the shipped file's operating_conditions (its name and values) and its
    default_operating_conditions when it has one; elsewhere one named by the library, at the header's
    nom_process and the corner's temperature and supply."""
    if corner.shipped_point is not None:
        return header.shipped_operating_point(lib)
    if lib.nom_process is None:
        raise header.HeaderError(f"{lib.source}: no nom_process")
    return OperatingPoint(name, lib.nom_process, corner.temperature, corner.vdd)


def run_corner(cfg: JobConfig, vdd: float) -> CornerRun:
    netlist = cfg.netlist or paths.stdcell_spice()
    corner = Corner(vdd, cfg.mos, cfg.temperature)
    lib = header_for(corner)
    th = header.thresholds(lib)
    factor = slew_factor_for(corner, cfg, netlist)
    families = families_for(corner, cfg.cells, factor, lib)
    run_dir = cfg.build / "runs" / corner.library_name(cfg.netlist_kind)
    plans: list[CellPlan] = [plan_cell(header.cell_view(lib, c), cell_area(paths.stdcell_lef(), c),
                                       corner, netlist, run_dir) for c in cfg.cells]
    arcs = [a for p in plans for a in p.arcs]
    base_of = {c: f.base for f in families for c in f.cells}
    name = corner.library_name(cfg.netlist_kind)
    step(f"{name}: {len(cfg.cells)} cells, {len(arcs)} states; domain probe")
    domain = measure_domain(arcs, corner, base_of, netlist, th, run_dir / "domain", cfg.jobs)
    floored = {f.name: (with_floors(f.base, {c: v for c, v in domain.floors.items() if c in f.cells}),
                        [a for a in arcs if a.cell in f.cells]) for f in families}
    if cfg.grids_from is None:
        step(f"{name}: index-grid refinement")
        refined = refine_grids(floored, corner, netlist, th, run_dir / "refine", cfg.jobs, domain.floors)
    else:
        step(f"{name}: the refined grids of {cfg.grids_from.name} (no refinement of its own)")
        refined = shared_grids(cfg.grids_from, families, corner, domain.floors)
    for f in families:
        f.refinement = refined[f.name]
    grids = {c: f.refinement.grid for f in families for c in f.cells}
    known = {k: v for f in families for k, v in f.refinement.runs.items()}
    step(f"{name}: final tables")
    comment = library_comment(corner, factor, netlist_text(cfg.netlist_kind, netlist, corner))
    if cfg.grids_from is not None:
        comment += (f"; its index grids{' and input-transition factor' if factor else ''} are those of "
                    f"{Path(cfg.grids_from).stem} (refined there, not here)")
    data, results = characterise(plans, corner, grids, netlist, th, run_dir / "final", cfg.jobs, comment,
                                 domain.floors, known, name, operating_point(corner, name, lib))
    reused = sum(1 for r in results for p in r.task.points if p in known.get((r.task.arc, r.task.in_edge), {}))
    return CornerRun(corner, netlist, data, results, families, domain, factor, reused,
                     [g for p in plans for g in p.groups])


class SharedGridError(ValueError):
    """A job record whose grids cannot serve this job."""


def shared_slew_factor(record_path: Path, corner: Corner) -> SlewFactor:
    """The input-transition factor of the job record whose grids this job takes (its index_1 is that
    job's scaled shipped index): the record must be at this job's supply and state its factor."""
    if not Path(record_path).is_file():
        raise SharedGridError(f"{record_path}: no such job record (the grids to share)")
    record = json.loads(Path(record_path).read_text())
    slew = record.get("slew_factor")
    keys = ("factor", "vdd", "nominal_vdd", "load", "input_transition", "transitions")
    if abs(record.get("vdd", float("nan")) - corner.vdd) > 1e-9 or not isinstance(slew, dict) or \
            any(k not in slew for k in keys):
        raise SharedGridError(f"{record_path}: not a record at {corner.vdd:g} V with its input-transition factor "
                              f"({', '.join(keys)})")
    transitions = {(float(k.split("V ")[0]), k.split("V ")[1]): t for k, t in slew["transitions"].items()}
    return SlewFactor(slew["factor"], slew["vdd"], slew["nominal_vdd"], slew["load"], slew["input_transition"],
                      transitions)


def shared_grids(record_path: Path, families: list, corner: Corner, floors: dict[str, float]) -> dict:
    """family name -> a Refinement without rounds whose grid is the record's refined grid of that
    family, named for this corner, with this job's own load floors inserted. Every shipped index value
    of this job's point (the family's base grid) must be in it, and the slew factor must agree, or
    the record is refused; a record without a family of this job is refused."""
    from pisublib.characterize.grid import Grid
    from pisublib.characterize.refine import Refinement, template_name

    if not Path(record_path).is_file():
        raise SharedGridError(f"{record_path}: no such job record (the grids to share)")
    record = json.loads(Path(record_path).read_text())
    by_name = {f["name"]: f for f in record.get("families", [])}
    out = {}
    for f in families:
        if f.name not in by_name:
            raise SharedGridError(f"{record_path}: no family {f.name!r} (cells {', '.join(f.cells)})")
        g = by_name[f.name]["grid"]
        grid = Grid(g["template"], tuple(g["slews"]), tuple(g["loads"]), g["slew_factor"])
        lacking = [v for v in f.base.slews if v not in grid.slews] + [v for v in f.base.loads if v not in grid.loads]
        if lacking or abs(grid.slew_factor - f.base.slew_factor) > 1e-12:
            raise SharedGridError(f"{record_path}: family {f.name!r}'s grid lacks the shipped index values "
                                  f"{lacking} of this point or has another slew factor ({grid.slew_factor} "
                                  f"against {f.base.slew_factor})")
        floored = with_floors(grid, {c: v for c, v in floors.items() if c in f.cells})
        out[f.name] = Refinement(Grid(template_name(floored, corner, f.name), floored.slews, floored.loads,
                                      floored.slew_factor), f.base)
    return out


def write_library(data: LibraryData, path: Path, head: Library) -> Path:
    """head: the shipped file whose header the library takes (header_for)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_file(build_library(data, head), path)


def check_candidate(cfg: JobConfig, data: LibraryData, netlist: Path, head: Library, corner: Corner
                    ) -> tuple[LibraryData, list[dict]]:
    """Direct runs of netlist (the one the library was characterised from: CornerRun.netlist) at
    the leave-out list's positions on the candidate library, with the thresholds of its header
    (head); each arc (cell, pin, when, output edge) with a miss is left out. Returns the kept data
    and the misses."""
    step(f"{data.name}: leave-out check")
    candidate = write_library(data, cfg.build / "candidates" / f"{data.name}.lib", head)
    lib = read_library(candidate)
    batch = unseen.Batch(lib, positions.LEAVE_OUT, False, cfg.build / "runs" / "leave_out_check", expected=True)
    (measured,) = unseen.measure_batches([batch], cfg.mos, netlist, header.thresholds(head), cfg.jobs)
    rows = unseen.compare_library(lib, measured, positions.LEAVE_OUT, extras=False)
    missed = unseen.missing_arcs(rows)
    records = [miss_record(r) for r in missed.values()]
    kit_missed = kit_median_misses(cfg, lib, head, corner)
    records += [kit_miss_record(data.name, key, row, kit_median.LIMITS[cfg.netlist_kind])
                for key, row in kit_missed.items()]
    return without_arcs(data, set(missed) | set(kit_missed)), records


def kit_median_misses(cfg: JobConfig, lib: Library, head: Library, corner: Corner) -> dict:
    """At one of the kit's shipped points (the corner's; head is then that point's shipped file): each
    arc with a table whose median error against the shipped table exceeds the specification's limit
    for the job's netlist (10 % extracted, 25 % plain) is left out. Elsewhere nothing (no shipped table)."""
    if corner.shipped_point is None:
        return {}
    step(f"{lib.name}: leave-out by kit median")
    rows = kit_median.kit_median_rows(lib, head)
    return kit_median.arcs_past_limit(rows, kit_median.LIMITS[cfg.netlist_kind])


def kit_miss_record(library: str, key: tuple[str, str, str, str], row, limit: float) -> dict:
    cell, pin, when, out_edge = key
    return dict(library=library, cell=cell, pin=pin, when=when, state=None, in_edge=None, out_edge=out_edge,
                quantity=f"kit median of {row.kind}", slew=None, load=None, predicted=None, measured=None,
                relative_error=row.median, allowed=limit, check="kit median", table=row.label)


def miss_record(r: unseen.Comparison) -> dict:
    return dict(library=r.library, cell=r.cell, pin=r.pin, when=r.when, state=r.state, in_edge=r.in_edge,
                out_edge=r.predicted_edge, quantity=r.quantity, slew=r.slew, load=r.load, predicted=r.predicted,
                measured=r.measured, relative_error=r.relative_error, allowed=r.allowed)


def job_record(cfg: JobConfig, run: CornerRun, left_out: list[dict]) -> dict:
    """The record of corner_record with the point and the netlist's kind: mos, temperature,
    netlist_kind and header (the shipped file the header came from)."""
    record = corner_record(run, left_out, run.netlist)
    record.update(mos=run.corner.mos, temperature=run.corner.temperature, netlist_kind=cfg.netlist_kind,
                  header=f"sg13g2_stdcell_{run.corner.header_key}.lib",
                  grids_from=None if cfg.grids_from is None else Path(cfg.grids_from).stem)
    return record


def write_outputs(cfg: JobConfig, data: LibraryData, record: dict, head: Library) -> Path:
    group = build_library(data, head)
    split_dir = cfg.build / "lib" / data.name
    write_split(group, split_dir)
    results_dir = cfg.build / "results"
    results_dir.mkdir(parents=True, exist_ok=True)
    (results_dir / f"{data.name}.json").write_text(json.dumps(record, indent=1))
    return split_dir


def run_job(cfg: JobConfig) -> list[Path]:
    written = []
    for vdd in cfg.supplies:
        head = header_for(Corner(vdd, cfg.mos, cfg.temperature))
        run = run_corner(cfg, vdd)
        kept, left_out = check_candidate(cfg, run.data, run.netlist, head, run.corner)
        written.append(write_outputs(cfg, kept, job_record(cfg, run, left_out), head))
    return written
