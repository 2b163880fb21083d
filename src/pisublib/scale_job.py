"""The scale part of the main job: the capacitance fit, the leave-out check, the written libraries.

reference   the library the main job characterised at REFERENCE_SUPPLY (below threshold): the one
            library scale reads besides the nominal one; the node model's capacitances are fitted on
            its tables (models.node_fit), written to build/scale/node_fit.json.
leave-out   scale at CHECK_SUPPLIES, direct runs at the leave-out lists' positions
            (verify.positions.LEAVE_OUT and LEAVE_OUT_SECOND, and at EVERY_CELL_SUPPLIES one point
            in every cell of the grid, LEAVE_OUT_EVERY_CELL); every arc (cell, pin, when, output edge)
            with a miss is left out at every supply; build/scale/left_out.json, and every row of the
            check (the specification's form is measured on them) in build/scale/leave_out_rows.json.
            At each gate supply the direct load floor is probed (characterize.domain, ngspice) to
            stand beside the floor scale decides from the model.
written     scale at GATE_SUPPLIES with those arcs left out, split by cell under
            build/scale/lib/<library>/ (make joins them), a record beside each.
The unseen-points gate (pisublib check) judges the written libraries at the gate's positions,
which neither leave-out list holds. No gate or check supply is the reference's or the fit's.
"""
from __future__ import annotations

import json
from pathlib import Path

from pisublib.characterize.arcs import arc_states
from pisublib.characterize.corner import Corner
from pisublib.characterize.domain import DomainError, SignProbe, cell_floor, probe_signs
from pisublib.characterize.grid import Grid
from pisublib.characterize.sweep import CharacterisationError
from pisublib.flow import miss_record
from pisublib.kit import header, paths
from pisublib.liberty.build import build_library
from pisublib.liberty.reader import read_library
from pisublib.liberty.write import replace_split, write_file
from pisublib.models import node_fit, node_model, scale, scaled_library
from pisublib.progress import step
from pisublib.verify import positions, unseen

REFERENCE_SUPPLY = 0.30            # the main job's library below threshold: the reference and the fit's
# the leave-out check's supplies: the gate's among them (at other positions) and some between
CHECK_SUPPLIES = (0.20, 0.22, 0.23, 0.245, 0.25, 0.255, 0.27, 0.28)
EVERY_CELL_SUPPLIES = (0.20, 0.23, 0.25, 0.27)   # where the check also runs every cell of the grid
GATE_SUPPLIES = (0.20, 0.22, 0.25, 0.28)          # written and gated; the committed sample is SAMPLE_SUPPLY
SAMPLE_SUPPLY = 0.25
# The direct floor probe's loads: from the grid's first load to FLOOR_PROBE_SPAN times it or twice
# scale's floor, the greater, in 2**FLOOR_PROBE_DEPTH geometric steps.
FLOOR_PROBE_SPAN = 64.0
FLOOR_PROBE_DEPTH = 4


def scale_dir(build: Path) -> Path:
    return Path(build) / "scale"


def params_file(build: Path, mos: str, temperature: float) -> Path:
    from pisublib.extract.params_file import file_name
    return Path(build) / "extract" / file_name(mos, temperature)


def reference_paths(build: Path, mos: str = "mos_tt", temperature: float = 25.0) -> list[Path]:
    """The one reference: the library the main job wrote at REFERENCE_SUPPLY."""
    path = Path(build) / "lib" / f"{Corner(REFERENCE_SUPPLY, mos, temperature).liberty_name}.lib"
    if not path.is_file():
        raise scale.ScaleError(f"{path}: the reference library is missing (run `make libs`)")
    return [path]


def fit_path(build: Path) -> Path:
    return scale_dir(build) / "node_fit.json"


def load_inputs(build: Path, mos: str, temperature: float, netlist: Path | None = None):
    """The model, its parameter file's content and path, the nominal library and the references."""
    netlist = netlist or paths.stdcell_spice()
    params_path = params_file(build, mos, temperature)
    model, params = scale.load_model(params_path, netlist)
    nominal = read_library(Path(build) / "lib" / f"{Corner(1.20, mos, temperature).liberty_name}.lib")
    refs = scale.read_references(reference_paths(build, mos, temperature), params["corner"])
    return model, params, params_path, nominal, refs


def check_plans(vdd: float) -> list[positions.PositionList]:
    plans = [positions.LEAVE_OUT, positions.LEAVE_OUT_SECOND]
    return plans + ([positions.LEAVE_OUT_EVERY_CELL] if vdd in EVERY_CELL_SUPPLIES else [])


def fit_nodes(model: scale.Model, refs: list[scale.Reference], th, out: Path, jobs: int = 1) -> node_model.NodeModel:
    """The node capacitances fitted on the reference (the one nearest REFERENCE_SUPPLY), the record
    written to out; the node model they make."""
    ref = scaled_library.fitted_reference(refs, REFERENCE_SUPPLY)
    fit = node_fit.fit_capacitances(model, model.netlist, ref.lib, th, jobs=jobs)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(fit.record(), indent=1))
    return node_model.NodeModel.from_record(model, model.netlist, fit.record())


def read_nodes(model: scale.Model, path: Path) -> node_model.NodeModel:
    """The node model of a fit record scale or scale-check wrote; a missing or garbled one is refused."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise scale.ScaleError(f"{path}: cannot read the node capacitances' fit record ({exc})") from None
    return node_model.NodeModel.from_record(model, model.netlist, record, str(path))


def cell_states(model: scale.Model, lib, cell: str) -> list:
    """Every arc state of the cell's timing groups (each once)."""
    states = {}
    for gs in scaled_library.cell_groups(model, lib.cells[cell]):
        for am in gs.models:
            states.setdefault(am.arc, None)
    return list(states)


def direct_floors(model: scale.Model, ref: scale.Reference, results: dict[float, scaled_library.ScaleResult],
                  mos: str, temperature: float, th, work: Path, jobs: int) -> list[dict]:
    """At each supply, every cell's load floor from ngspice (characterize.domain's probe at the grid's
    largest input transition over the loads of probe_span), beside the floor scale decided from the
    model; None where the probe's span holds no floor, or where a probe run could not be measured
    (its error recorded: the row is then over the goal and listed, never a pass)."""
    rows = []
    for vdd, result in results.items():
        step(f"scale's leave-out check: direct load floors at {vdd:g} V")
        for c in (c for c in result.cells if c.floor is not None):
            span = probe_span(c.grid.loads[0], c.floor, c.grid.loads[-1])
            grid = Grid(c.grid.template, c.grid.slews, span)
            row = dict(vdd=vdd, cell=c.cell, scaled_floor=c.floor, direct_floor=None, probe_loads=list(span))
            try:
                probes, _ = probe_signs(cell_states(model, ref.lib, c.cell), Corner(vdd, mos, temperature), grid,
                                        paths.stdcell_spice(), th, work / "runs" / "floor_probe" / Corner(vdd).label,
                                        jobs, depth=FLOOR_PROBE_DEPTH)
                row["direct_floor"] = _probe_floor(probes)
            except CharacterisationError as exc:
                row["probe_error"] = str(exc)
            rows.append(row)
    return rows


def probe_span(first: float, scaled_floor: float, last: float) -> tuple[float, float]:
    """The direct probe's first and last load: the grid's first load, and FLOOR_PROBE_SPAN times it
    or twice scale's floor, the greater, at most the grid's last load."""
    return first, min(last, max(first * FLOOR_PROBE_SPAN, 2 * scaled_floor))


def _probe_floor(probes: list[SignProbe]) -> float | None:
    try:
        return cell_floor(probes)
    except DomainError:
        return None


def leave_out_check(build: Path, mos: str, temperature: float, jobs: int) -> Path:
    """The capacitance fit; direct runs of scale's candidates at CHECK_SUPPLIES (every supply's runs in
    one pool); the arcs that miss, with their worst; the direct load floors at GATE_SUPPLIES."""
    model, params, params_path, nominal, refs = load_inputs(build, mos, temperature)
    th = header.thresholds(header.shipped_library())
    step("scale: node capacitances fitted on the reference")
    nodes = fit_nodes(model, refs, th, fit_path(build), jobs)
    cells, candidates, results = [], {}, {}
    step(f"scale's leave-out check: candidates at {', '.join(f'{v:g}' for v in CHECK_SUPPLIES)} V")
    for vdd in CHECK_SUPPLIES:
        result = scaled_library.scale_library(model, nodes, params, params_path, nominal, refs, vdd, th)
        results[vdd] = result
        cells += [dict(cell=c.cell, reason=c.reason, vdd=vdd) for c in result.cells if c.floor is None]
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
    floors = direct_floors(model, scaled_library.fitted_reference(refs, REFERENCE_SUPPLY),
                           {v: results[v] for v in GATE_SUPPLIES}, mos, temperature, th, scale_dir(build), jobs)
    (scale_dir(build) / "leave_out_rows.json").write_text(json.dumps(checked))
    out = scale_dir(build) / "left_out.json"
    out.write_text(json.dumps(dict(check_supplies=list(CHECK_SUPPLIES), misses=misses, cells_left_out=cells,
                                   floors=floors), indent=1))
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
    whole = {c.cell for c in result.cells if c.floor is None}
    left_out = set(left_out) | {k for k in scaled_library.expected_keys(refs) if k[0] in whole}
    record = dict(result.record(), left_out=[list(k) for k in sorted(left_out)],
                  references=[str(r.lib.source) for r in refs], params=str(params_path))
    out_dir.with_suffix(".json").write_text(json.dumps(record, indent=1))
    return out_dir
