"""The scale part of the main job: references, the leave-out check, the written libraries.

references  ngspice runs of the cell set at REFERENCE_SUPPLIES on one normalised grid: the
            REFERENCE_TOP library's refined grid (build/results) with one margin input transition
            at each end (models.scaled_library.MARGIN), its input transitions times the model's tau factor
            of each supply (models.scale.slew_factor); written as whole
            Liberty files under build/scale/references/.
leave-out   scale at CHECK_SUPPLIES, direct runs at the leave-out lists' positions
            (verify.positions.LEAVE_OUT and LEAVE_OUT_SECOND, and at EVERY_CELL_SUPPLIES one point
            in every cell of the grid, LEAVE_OUT_EVERY_CELL); every arc (cell, pin, output edge) with a miss is left
            out at every supply; build/scale/left_out.json, and every row of the check (the
            specification's form is measured on them) in build/scale/leave_out_rows.json.
written     scale at GATE_SUPPLIES with those arcs left out, split by cell under
            build/scale/lib/<library>/ (make joins them), a record beside each.
The unseen-points gate (pisublib check) judges the written libraries at the gate's positions,
which neither leave-out list holds. No gate or check supply is a reference.
"""
from __future__ import annotations

import json
from pathlib import Path

from pisublib.characterize.arcs import Arc
from pisublib.characterize.corner import Corner
from pisublib.characterize.sweep import PointResult
from pisublib.characterize.grid import Grid
from pisublib.characterize.library import characterise, plan_cell
from pisublib.flow import miss_record
from pisublib.kit import header, paths
from pisublib.kit.lef import cell_area
from pisublib.liberty.build import build_library
from pisublib.liberty.reader import read_library
from pisublib.liberty.write import replace_split, write_file
from pisublib.models import scale, scaled_library
from pisublib.progress import step
from pisublib.verify import positions, unseen

REFERENCE_SUPPLIES = (0.20, 0.30)
REFERENCE_TOP = 0.30               # whose refined grid the references share
# the leave-out check's supplies: the gate's among them (at other positions) and some between
CHECK_SUPPLIES = (0.22, 0.23, 0.245, 0.25, 0.255, 0.27, 0.28)
EVERY_CELL_SUPPLIES = (0.23, 0.25, 0.27)      # where the check also runs every cell of the grid
GATE_SUPPLIES = (0.22, 0.25, 0.28) # written and gated; the committed sample is SAMPLE_SUPPLY
SAMPLE_SUPPLY = 0.25


def scale_dir(build: Path) -> Path:
    return Path(build) / "scale"


def params_file(build: Path, mos: str, temperature: float) -> Path:
    from pisublib.extract.params_file import file_name
    return Path(build) / "extract" / file_name(mos, temperature)


def reference_paths(build: Path) -> list[Path]:
    found = sorted((scale_dir(build) / "references").glob("*.lib"))
    if len(found) != len(REFERENCE_SUPPLIES):
        raise scale.ScaleError(f"{scale_dir(build) / 'references'}: {len(found)} reference libraries, "
                               f"expected {len(REFERENCE_SUPPLIES)} (run `pisublib references`)")
    return found


def top_grids(build: Path, mos: str, temperature: float) -> dict[str, Grid]:
    """cell -> the refined grid of its family in the REFERENCE_TOP library's record."""
    name = Corner(REFERENCE_TOP, mos, temperature).liberty_name
    path = Path(build) / "results" / f"{name}.json"
    try:
        families = json.loads(path.read_text())["families"]
        return {cell: Grid(f["grid"]["template"], tuple(f["grid"]["slews"]), tuple(f["grid"]["loads"]))
                for f in families for cell in f["cells"]}
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as exc:
        raise scale.ScaleError(f"{path}: no refined grids of the {REFERENCE_TOP:g} V library ({exc})") from None


def reference_comment(corner: Corner, factor: float) -> str:
    return (f"pisublib: scale reference, characterised with ngspice, cornerMOSlv {corner.mos}, {corner.vdd:g} V, "
            f"{corner.temperature:g} C, plain (not extracted) kit netlists; the {REFERENCE_TOP:g} V library's "
            f"refined grids with one margin input transition {scaled_library.MARGIN:g} times beyond each end, its input "
            f"transitions times {factor:.6g} (the model's tau ratio of sg13g2_inv_1)")


def reference_grid(base: Grid, corner: Corner, factor: float) -> Grid:
    """A reference's grid: the base's loads, its input transitions with one margin value at each end,
    times the factor; the template named by size, supply and the base template's family suffix."""
    slews = (base.slews[0] / scaled_library.MARGIN,) + tuple(base.slews) + (base.slews[-1] * scaled_library.MARGIN,)
    label = f"_{REFERENCE_TOP:.2f}".replace(".", "p") + "V"
    family = base.template.split(label, 1)[1] if label in base.template else ""
    return Grid(f"TIMING_DELAY_{len(slews)}x{len(base.loads)}_{corner.label}{family}",
                tuple(s * factor for s in slews), base.loads, factor)


def recorded_points(build: Path, corner: Corner) -> dict:
    """(state, input edge) -> {(input transition, load): PointResult} of the library of this corner
    that the main job characterised (its record's sweeps: every point of its final tables)."""
    path = Path(build) / "results" / f"{corner.liberty_name}.json"
    try:
        sweeps = json.loads(path.read_text())["sweeps"]
        known: dict = {}
        for sw in sweeps:
            arc = Arc(sw["cell"], sw["pin"], sw["output"], tuple(sw["side"].items()), sw["sense"])
            known[(arc, sw["in_edge"])] = {(p["slew"], p["load"]): PointResult(**p) for p in sw["points"]}
        return known
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as exc:
        raise scale.ScaleError(f"{path}: no sweeps of the {corner.vdd:g} V library ({exc})") from None


def run_references(build: Path, cells: tuple[str, ...], mos: str, temperature: float, jobs: int,
                   netlist: Path | None = None) -> list[Path]:
    """The reference libraries. The REFERENCE_TOP one shares its grid with the library the main job
    characterised at that supply (the model's factor there is 1): its points are taken from that
    library's recorded runs, and only the margin input transitions run."""
    netlist = netlist or paths.stdcell_spice()
    model, _ = scale.load_model(params_file(build, mos, temperature), netlist)
    bases = top_grids(build, mos, temperature)
    lib = header.shipped_library()
    th = header.thresholds(lib)
    written, costs = [], {}
    for vdd in REFERENCE_SUPPLIES:
        corner = Corner(vdd, mos, temperature)
        factor = scale.slew_factor(model, vdd, REFERENCE_TOP)
        grids = {c: reference_grid(bases[c], corner, factor) for c in cells}
        run_dir = scale_dir(build) / "runs" / "references" / corner.label
        step(f"references: {corner.label}, {len(cells)} cells")
        plans = [plan_cell(header.cell_view(lib, c), cell_area(paths.stdcell_lef(), c), corner, netlist, run_dir)
                 for c in cells]
        known = recorded_points(build, corner) if vdd == REFERENCE_TOP and factor == 1.0 else {}
        data, results = characterise(plans, corner, grids, netlist, th, run_dir / "final", jobs,
                                     reference_comment(corner, factor), known=known)
        reused = sum(1 for r in results for p in r.task.points if p in known.get((r.task.arc, r.task.in_edge), {}))
        costs[f"{vdd:g}"] = dict(points=sum(len(r.points) for r in results), taken_from_the_library=reused,
                                 transients=sum(r.cost.transients for r in results),
                                 cpu_seconds=sum(r.cost.cpu_seconds for r in results))
        out = scale_dir(build) / "references" / f"{data.name}.lib"
        out.parent.mkdir(parents=True, exist_ok=True)
        written.append(write_file(build_library(data, lib), out))
    (scale_dir(build) / "references" / "cost.json").write_text(json.dumps(costs, indent=1))
    return written


def load_inputs(build: Path, mos: str, temperature: float, netlist: Path | None = None):
    """The model, its parameter file's content and path, the nominal library and the references."""
    netlist = netlist or paths.stdcell_spice()
    params_path = params_file(build, mos, temperature)
    model, params = scale.load_model(params_path, netlist)
    nominal = read_library(Path(build) / "lib" / f"{Corner(1.20, mos, temperature).liberty_name}.lib")
    refs = scale.read_references(reference_paths(build), params["corner"])
    return model, params, params_path, nominal, refs


def check_plans(vdd: float) -> list[positions.PositionList]:
    plans = [positions.LEAVE_OUT, positions.LEAVE_OUT_SECOND]
    return plans + ([positions.LEAVE_OUT_EVERY_CELL] if vdd in EVERY_CELL_SUPPLIES else [])


def leave_out_check(build: Path, mos: str, temperature: float, jobs: int) -> Path:
    """Direct runs of scale's candidates at CHECK_SUPPLIES (every supply's runs in one pool); the arcs
    that miss, with their worst."""
    model, params, params_path, nominal, refs = load_inputs(build, mos, temperature)
    th = header.thresholds(header.shipped_library())
    cells, candidates = [], {}
    step(f"scale's leave-out check: candidates at {', '.join(f'{v:g}' for v in CHECK_SUPPLIES)} V")
    for vdd in CHECK_SUPPLIES:
        result = scaled_library.scale_library(model, params, params_path, nominal, refs, vdd, th)
        cells += [dict(cell=c.cell, reason=c.reason, vdd=vdd) for c in result.cells if c.floor_index is None]
        cand = write_file(build_library(result.data, header.shipped_library()),
                          scale_dir(build) / "candidates" / f"{result.data.name}.lib")
        candidates[vdd] = read_library(cand)
    runs_dir = scale_dir(build) / "runs" / "leave_out_check"
    step("scale's leave-out check: direct runs")
    batches = [unseen.Batch(candidates[vdd], plan, False, runs_dir / plan.name.replace(" ", "_").replace(",", ""),
                            expected=True)
               for vdd in CHECK_SUPPLIES for plan in check_plans(vdd)]
    measured = iter(unseen.measure_batches(batches, mos, paths.stdcell_spice(), th, jobs))
    misses, checked = [], []
    for vdd in CHECK_SUPPLIES:
        rows = [r for plan in check_plans(vdd)
                for r in unseen.compare_library(candidates[vdd], next(measured), plan, extras=False)]
        misses += [dict(miss_record(r), vdd=vdd) for r in unseen.missing_arcs(rows).values()]
        checked += [dict(miss_record(r), vdd=vdd) for r in rows]
    (scale_dir(build) / "leave_out_rows.json").write_text(json.dumps(checked))
    out = scale_dir(build) / "left_out.json"
    out.write_text(json.dumps(dict(check_supplies=list(CHECK_SUPPLIES), misses=misses, cells_left_out=cells),
                              indent=1))
    return out


def read_left_out(path: Path) -> set[tuple[str, str, str, str]]:
    """(cell, related pin, when or '', output edge) of every arc the leave-out check left out."""
    try:
        data = json.loads(Path(path).read_text())
        return {(m["cell"], m["pin"], m["when"], m["out_edge"]) for m in data["misses"]}
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as exc:
        raise scale.ScaleError(f"{path}: cannot read the leave-out list ({exc})") from None


def write_scaled(result: scaled_library.ScaleResult, out_dir: Path, left_out: set, refs, params_path: Path) -> Path:
    """Split Liberty under out_dir (through a staging folder) and the record beside it. The record's
    left_out holds the leave-out check's arcs and every arc of a cell scale left out whole."""
    group = build_library(result.data, header.shipped_library())
    replace_split(group, out_dir)
    whole = {c.cell for c in result.cells if c.floor_index is None}
    left_out = set(left_out) | {k for k in scaled_library.expected_keys(refs) if k[0] in whole}
    record = dict(result.record(), left_out=[list(k) for k in sorted(left_out)],
                  references=[str(r.lib.source) for r in refs], params=str(params_path))
    out_dir.with_suffix(".json").write_text(json.dumps(record, indent=1))
    return out_dir
