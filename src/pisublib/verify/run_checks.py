"""Runs every check on the libraries the main job wrote; each returns a GateResult.

A check that raises (a missing tool or file, an unparsed line, a crash) is a
failing result naming the error, never a pass.
"""
from __future__ import annotations

import json
import traceback
from dataclasses import asdict, dataclass, field
from functools import partial
from pathlib import Path
from typing import Callable

from pisublib.libraries import LIBRARIES, by_label
from pisublib.liberty.lint import lint
from pisublib.liberty.reader import read_library
from pisublib.progress import bar, step
from pisublib.verify.gates import worst
from pisublib.verify import entry_types, kit_median, layout, sta, timed_paths, unseen, yosys


@dataclass
class GateResult:
    gate: str
    subject: str
    passed: bool
    summary: str
    figures: dict = field(default_factory=dict)


def library_paths(build: Path) -> dict[str, Path]:
    found = {label: build / "lib" / f"{name}.lib" for label, name in LIBRARIES.items()}
    missing = [str(p) for p in found.values() if not p.is_file()]
    if missing:
        raise FileNotFoundError(f"written libraries missing (run `make libs`): {', '.join(missing)}")
    return found


def guarded(gate: str, subject: str, body: Callable[[], GateResult]) -> GateResult:
    try:
        return body()
    except Exception as exc:  # a check that cannot run fails, naming why
        return GateResult(gate, subject, False, f"could not run: {type(exc).__name__}: {exc}",
                          dict(traceback=traceback.format_exc(limit=4)))


def guarded_pair(gates: tuple[str, str], subject: str, body) -> list[GateResult]:
    """Two results made by one run; if the run cannot be made both fail, naming why."""
    try:
        return list(body())
    except Exception as exc:  # a check that cannot run fails, naming why
        return [GateResult(g, subject, False, f"could not run: {type(exc).__name__}: {exc}",
                           dict(traceback=traceback.format_exc(limit=4))) for g in gates]


def lint_check(label: str, lib: Path) -> GateResult:
    problems = lint(lib)
    return GateResult("lint", label, not problems, "; ".join(problems) or "no problems", {})


def greatest_error(rows: list[unseen.Comparison], relative: bool = True) -> float:
    """The greatest relative (or absolute) error of the rows; NaN if any is NaN; no rows is an error."""
    if not rows:
        raise ValueError("greatest error of no rows")
    _, value = worst(rows, (lambda r: r.relative_error) if relative else (lambda r: r.error))
    return value


def miss_key(m: dict) -> tuple[str, str, str, str]:
    """The arc (cell, pin, when, output edge) of a left-out record."""
    return (m["cell"], m["pin"], m["when"] or "", m["out_edge"])


def record_netlist(build: Path, lib: Path) -> Path:
    """The netlist the main job characterised lib from (its record's "netlist")."""
    return Path(job_record(build, lib)["netlist"])


def job_record(build: Path, lib: Path) -> dict:
    """The main job's record of the library (build/results/<library>.json)."""
    path = build / "results" / f"{lib.stem}.json"
    if not path.is_file():
        raise FileNotFoundError(f"the main job's record of {lib.name} is missing: {path}")
    record = json.loads(path.read_text())
    for key in ("arcs", "left_out"):
        if key not in record:
            raise KeyError(f"{path}: no {key!r}")
    return record


def shipped_first_interval(cell: str) -> tuple[float, float]:
    """The first interval of the cell's shipped load index (header.cell_loads)."""
    from pisublib.kit.header import cell_loads, shipped_library

    loads = cell_loads(shipped_library(), cell)
    return float(loads[0]), float(loads[1])


def per_cell_worst(rows: list[unseen.Comparison]) -> dict[str, dict]:
    """Each cell's worst gated row: its relative error, its share of the bound and where it lies."""
    out = {}
    for cell in dict.fromkeys(r.cell for r in rows):
        item, share = worst([r for r in rows if r.cell == cell], lambda r: r.error / r.allowed)
        out[cell] = dict(relative=item.relative_error, of_bound=share, at=item.label)
    return out


def per_table(rows: list[unseen.Comparison]) -> dict[str, int]:
    """Comparisons a table (cell, pin, when, output edge, quantity)."""
    counts: dict[str, int] = {}
    for r in rows:
        key = f"{r.cell} {r.pin}{' when ' + r.when if r.when else ''} output {r.predicted_edge} {r.quantity}"
        counts[key] = counts.get(key, 0) + 1
    return counts


def count_range(counts: dict[str, int]) -> tuple[int, int]:
    """(least, greatest) comparisons a table; no table is an error."""
    if not counts:
        raise ValueError("no table to count comparisons of")
    values = list(counts.values())
    return min(values), max(values)


def unseen_check(label: str, lib: Path, build: Path, work: Path, jobs: int) -> GateResult:
    """The gate at the gate's positions on the written library; every arc the job characterised
    is in it and passes, or is on the record's left-out list."""
    record = job_record(build, lib)
    expected = {tuple(a) for a in record["arcs"]}
    left_out = {miss_key(m) for m in record["left_out"]}
    verdict, rows = unseen.check_library(lib, work / "unseen" / label, jobs, netlist=Path(record["netlist"]),
                                         expected=expected, left_out=left_out)
    gated = [r for r in rows if r.gated]
    nodes = unseen.on_grid_rows(rows)
    outside = unseen.outside_rows(rows)
    intervals = {cell: shipped_first_interval(cell) for cell in {r.cell for r in gated}}
    first = [r for r in gated if intervals[r.cell][0] <= r.load <= intervals[r.cell][1]]
    counts = per_table(gated)
    least, greatest = count_range(counts)
    figures = dict(points=len(gated), tables=len(counts), per_table_min=least, per_table_max=greatest,
                   per_table=counts, per_cell=per_cell_worst(gated),
                   worst_relative=greatest_error(gated), worst_of_allowed=verdict.worst_value,
                   worst_at=getattr(verdict.worst, "label", None),
                   first_interval_points=len(first),
                   first_interval_worst_relative=greatest_error(first) if first else None,
                   on_grid_nodes=len(unseen.ON_GRID_NODES), on_grid_rows=len(nodes),
                   on_grid_worst_relative=greatest_error(nodes), on_grid_worst_abs=greatest_error(nodes, relative=False),
                   outside_rows=len(outside), outside_misses=len(unseen.outside_misses(rows)),
                   outside_worst_relative=greatest_error(outside) if outside else None,
                   listed_misses=[f"{r.label}: error {r.relative_error * 100:.1f} % (bound {r.allowed / abs(r.measured) * 100:.1f} %), "
                                  "below the declared min_capacitance (outside the declared domain)"
                                  for r in unseen.outside_misses(rows)])
    return GateResult("unseen points", label, verdict.passed, verdict.summary(), figures)


def kit_median_check(label: str, lib: Path, build: Path) -> GateResult:
    """The written library against the kit's shipped file of its own point, at its netlist kind's
    limit (10 % extracted, 25 % plain): kit_median.judge_at_point."""
    judged = kit_median.judge_at_point(lib, left_out={miss_key(m) for m in job_record(build, lib)["left_out"]})
    medians = {k.kind: k.median for k in kit_median.kind_medians(judged.rows)}
    tables = {r.label: r.median for r in judged.rows if not r.problem}
    return GateResult("kit median", label, judged.passed, judged.verdict.summary(),
                      dict(medians=medians, table_medians=tables, tables_judged=len(tables), limit=judged.limit,
                           kind=judged.kind, shipped=judged.shipped))


def entry_types_check(label: str, lib: Path, build: Path, work: Path) -> GateResult:
    verdict = entry_types.check_entry_types(lib, work / "entry_types" / label, record_netlist(build, lib))
    return GateResult("entry types", label, verdict.passed, verdict.summary(), {})


def sta_reads_check(label: str, lib: Path, work: Path, design: str = "chain") -> GateResult:
    result = sta.check_sta_reads(lib, work / "sta_reads" / label, sta.design_path(f"{design}.v"), top=design)
    return GateResult("OpenSTA reads Liberty and SDF", label, result.passed, result.summary(),
                      dict(items=[dict(name=i.name, passed=i.passed, detail=i.detail) for i in result.items],
                           failures=result.failures))


def yosys_check(label: str, lib: Path, work: Path) -> GateResult:
    mapping = yosys.map_adder(lib, work / "yosys" / label)
    cells = ", ".join(f"{n} {c}" for c, n in sorted(mapping.cells.items()))
    return GateResult("Yosys maps the adder, proved equal to the RTL", label, mapping.equivalence.passed,
                      f"{cells}; {mapping.equivalence.summary()}", dict(cells=mapping.cells))


def timed_paths_check(libs: dict[str, Path], build: Path, work: Path, jobs: int) -> GateResult:
    """Every timed path through every written library (each in the netlist that made it), the
    libraries run side by side on up to jobs workers."""
    rows, expected, skipped = timed_paths.run_libraries(
        {label: (lib, record_netlist(build, lib)) for label, lib in libs.items()}, work / "timed_paths", jobs)
    unrun = {label for label in libs} - {k[1] for k in expected}
    verdict = timed_paths.judge_timed_paths(rows, expected=expected)
    table = "\n".join(f"| {r.path} | {r.supply} | {r.input_edge} | {r.sta_output_edge} | {r.sta_arrival:.5g} | "
                      f"{r.spice_arrival:.5g} | {(r.sta_arrival - r.spice_arrival) / r.spice_arrival * 100:+.2f} % |"
                      for r in rows if r.sta_arrival is not None and r.spice_arrival is not None)
    text = ("Arrival at the output, OpenSTA against ngspice on the same netlist, stimulus and load; "
            f"limit {verdict.limit * 100:g} %; error = (OpenSTA - ngspice) / ngspice.\n\n| path | library | input edge | output edge | OpenSTA (s) | ngspice (s) | error |\n"
            "|---|---|---|---|---|---|---|\n" + table)
    summary = (f"worst {verdict.worst_error * 100:.2f} % at {verdict.worst_key}"
               if verdict.worst_error is not None else "no error computed")
    if verdict.failures:
        summary += "; failing: " + "; ".join(verdict.failures)
    if unrun:
        summary += "; no path can be timed on " + ", ".join(sorted(unrun))
    if skipped:
        summary += f"; {len(skipped)} paths not run (listed)"
        text += "\n\nNot run (their library lacks arcs the path needs; each on the unmet list):\n" + \
            "\n".join(f"- {line}" for line in skipped)
    return GateResult("timed paths", "every library", verdict.passed and not unrun, summary,
                      dict(section_title="Timed paths", section_text=text, listed_misses=skipped))


def layout_check(libs: dict[str, Path], build: Path, work: Path) -> GateResult:
    """The kit's GDS of every cell each written library holds, against the netlist the main job
    characterised (its build/results record's "netlist")."""
    verdicts = layout.check_written_libraries(libs, build, work / "layout")
    bad = [f"{label} {v.cell}: {v.reason}" for label, found in verdicts.items() for v in found if not v.ok]
    cells = {label: [v.cell for v in found] for label, found in verdicts.items()}
    count = sum(len(found) for found in verdicts.values())
    return GateResult("layout vs netlist", "kit GDS", not bad, "; ".join(bad) or
                      f"{count} cells of {len(verdicts)} written libraries match the netlist characterised",
                      dict(cells=cells))


def device_playback_check(build: Path) -> GateResult:
    from pisublib.verify import device_playback

    verdict, items, listed = device_playback.playback_gate(build / "extract")
    title, text = device_playback.report_section(build / "extract", items, listed)
    return GateResult("device playback", "five corners", verdict.passed, verdict.summary(),
                      dict(device_playback.figures(items, listed), section_title=title, section_text=text))


STACK_DEVICES = {"sg13_lv_nmos": "sg13_lv_nmos W0.74u L0.13u ng1",    # sg13g2_nand2_1's stack
                 "sg13_lv_pmos": "sg13_lv_pmos W1.12u L0.13u ng1"}    # sg13g2_nor2_1's stack


def written_params(build: Path, mos: str, label: str):
    """The written parameters of one device set from the corner's parameter file."""
    from pisublib.extract.params_file import file_name, params_of, read_params

    path = build / "extract" / file_name(mos, 25.0)
    data = read_params(path)
    found = [e for e in data["devices"] if e["label"] == label]
    if len(found) != 1:
        raise LookupError(f"{path}: {len(found)} written parameter sets for {label}")
    return params_of(found[0], data["vt"], str(path))


def model_stack_node(cond, sets, vdd: float) -> float:
    """The node model's stack node in a condition: the cell's transistors with their extracted sets,
    the condition's pins held, Kirchhoff's current law solved (models.stack.solve_nodes)."""
    from pisublib.extract.stack_nodes import stack_node
    from pisublib.kit.netlist import read_subckt
    from pisublib.kit.paths import stdcell_spice
    from pisublib.models.stack import solve_nodes

    sub = read_subckt(stdcell_spice(), cond.cell)
    fixed = {"VDD": vdd, "VSS": 0.0, **{p: vdd if level == "vdd" else 0.0 for p, level in cond.levels}}
    return solve_nodes(sub, sets, fixed, vdd)[stack_node(sub, cond.stack_model)]


def with_model_nodes(rows: list, build: Path) -> list:
    """Each row with the node model's stack node beside the simulated one."""
    from dataclasses import replace

    from pisublib import scale_job
    from pisublib.extract.stack_nodes import CONDITIONS
    from pisublib.kit.paths import stdcell_spice
    from pisublib.models import scale

    model, _ = scale.load_model(scale_job.params_file(build, "mos_tt", 25.0), stdcell_spice())
    conds = {c.key: c for c in CONDITIONS}
    return [replace(r, model=model_stack_node(conds[r.condition], model.sets, r.supply)) for r in rows]


def stack_nodes_check(build: Path, work: Path) -> GateResult:
    """Reported, not gated: it fails only when it cannot run."""
    from pisublib.extract import stack_nodes

    nmos = written_params(build, "mos_tt", STACK_DEVICES["sg13_lv_nmos"])
    pmos = written_params(build, "mos_tt", STACK_DEVICES["sg13_lv_pmos"])
    rows = stack_nodes.stack_node_rows(nmos, pmos, work / "stack_nodes", "mos_tt", 25.0)
    rows = with_model_nodes(rows, build)
    table = stack_nodes.stack_node_table(rows, "mos_tt", 25.0)
    title, _, body = table.partition("\n")
    return GateResult("stack nodes (reported, not gated)", "mos_tt", True,
                      f"{len(rows)} rows: simulated stack nodes and the closed forms of Eqs. (11) and (16)",
                      dict(section_title=title.lstrip("# ").strip(), section_text=body.strip(),
                           rows=[r.__dict__ for r in rows],
                           parameters={k: written_params(build, "mos_tt", v).as_dict()
                                       for k, v in STACK_DEVICES.items()}))


def parameter_checks(build: Path, work: Path) -> tuple[GateResult, GateResult]:
    """Each written parameter against the check's own deck, at every corner; and the corners'
    order of the main sizes' currents at one bias in those decks. Both fail when a parameter file
    neither writes nor leaves out, by name, a device set the extractor characterises."""
    from pisublib.extract import param_checks as pc
    from pisublib.extract.devices import extraction_devices
    from pisublib.kit.paths import stdcell_spice

    expected = extraction_devices(stdcell_spice())
    main = [d for d in expected if d.label in STACK_DEVICES.values()]
    rows, values, coverage = pc.run_parameter_checks(build / "extract", work / "param_checks", expected, main)
    verdict = pc.judge_param_checks(rows, coverage)
    params = GateResult("parameter checks", "five corners", verdict.passed, verdict.summary(),
                        dict(rows=[r.__dict__ for r in rows],
                             worst_share_of_tolerance=pc.worst_share_of_tolerance(rows),
                             tolerances={r.parameter: (r.tolerance, r.measure) for r in rows}))
    nmos, pmos = sorted(main, key=lambda d: d.polarity, reverse=True)
    currents = pc.corner_currents(values, nmos, pmos)
    problems = pc.corner_order_problems(currents) + coverage
    order = GateResult("corner order", "five corners", not problems,
                       "; ".join(problems) or "ff above tt above ss for both devices; sf and fs slow and "
                       "fast on the right device", dict(currents=currents, bias=pc.I0_BIAS,
                                                        devices=[nmos.label, pmos.label]))
    return params, order


def scale_gate_check(build: Path, work: Path, jobs: int) -> GateResult:
    from pisublib.verify import scale_checks

    passed, summary, figures = scale_checks.scale_gate(build, work, jobs)
    return GateResult("scale: unseen supplies", gate_supplies(), passed, summary, figures)


def variability_check(build: Path) -> GateResult:
    from pisublib.verify import variability_checks

    passed, summary, figures = variability_checks.study_gate(build)
    return GateResult(variability_checks.GATE_NAME, "0.3 and 0.25 V", passed, summary, figures)


def series_source_check(work: Path) -> GateResult:
    from pisublib.kit import paths
    from pisublib.variability import series_check

    rows = series_check.run_series_check(paths.stdcell_spice(), work / "variability_series")
    verdict = series_check.judge(rows)
    worst = "; ".join(f"{m} worst {r.error:+.2e} at delta-Vth {r.dvth * 1e3:+.0f} mV, |Vgs| {r.vgs:.3f} V"
                      for m, r in verdict.worst.items())
    summary = f"{len(rows)} points, Id-Vg with the series source against the shifted Id-Vg (1 %): {worst}"
    if verdict.problems:
        summary += "; failing: " + "; ".join(verdict.problems[:10])
    return GateResult("variability: series source", "sg13g2_inv_1 devices", verdict.passed, summary,
                      dict(rows=len(rows)))


def scaled_timed_path_check(lib: Path, label: str, work: Path) -> GateResult:
    """The timed-path gate at one of scale's supplies, over every path whose cells the library holds
    whole; each other path is listed with the arcs it lacks (left out by scale); none run fails."""
    library = read_library(lib)
    run, skipped = timed_paths.timeable_paths(library, timed_paths.SCALED_PATHS)
    if not run:
        return GateResult("timed paths (scaled)", label, False, "no path can be timed: " + "; ".join(skipped),
                          dict(listed_misses=skipped))
    rows = timed_paths.run_timed_paths(lib, label, work / "timed_paths" / f"scaled_{label}", tuple(run))
    verdict = timed_paths.judge_timed_paths(rows, expected={(p.name, label, e) for p in run
                                                            for e in timed_paths.EDGES})
    summary = (f"worst {verdict.worst_error * 100:.2f} % at {verdict.worst_key} over "
               f"{', '.join(p.name for p in run)}" if verdict.worst_error is not None else "no error computed")
    if verdict.failures:
        summary += "; failing: " + "; ".join(verdict.failures)
    return GateResult("timed paths (scaled)", label, verdict.passed, summary,
                      dict(rows=[[r.path, r.supply, r.input_edge, r.sta_arrival, r.spice_arrival] for r in rows],
                           listed_misses=skipped))


def scaled_sta_design(lib: Path) -> str:
    """The chain OpenSTA reads with a scaled library: the full chain when its cells are whole, else
    the chain of sg13g2_inv_1 and sg13g2_nand2_1."""
    library = read_library(lib)
    run, _ = timed_paths.timeable_paths(library, (timed_paths.CHAIN, timed_paths.CHAIN_INV_NAND2))
    return run[0].top if run else timed_paths.CHAIN.top


def gate_supplies() -> str:
    from pisublib import scale_job
    return ", ".join(f"{v:g}" for v in scale_job.GATE_SUPPLIES) + " V"


def scale_results(build: Path, work: Path, jobs: int) -> list[GateResult]:
    from pisublib import scale_job
    from pisublib.verify import scale_checks

    results = [guarded("scale: unseen supplies", gate_supplies(), lambda: scale_gate_check(build, work, jobs))]
    label = f"{scale_job.SAMPLE_SUPPLY:.2f}".replace(".", "p") + "V scaled"
    try:
        lib = scale_checks.scaled_paths(build)[scale_job.SAMPLE_SUPPLY]
    except Exception as exc:  # a check that cannot run fails, naming why
        return results + [GateResult(g, label, False, f"could not run: {exc}") for g in
                          ("lint", "OpenSTA reads Liberty and SDF", "Yosys maps the adder, proved equal to the RTL",
                           "timed paths (scaled)")]
    results.append(guarded("lint", label, lambda: lint_check(label, lib)))
    results.append(guarded("OpenSTA reads Liberty and SDF", label,
                           lambda: sta_reads_check(label.replace(" ", "_"), lib, work, scaled_sta_design(lib))))
    results.append(guarded("Yosys maps the adder, proved equal to the RTL", label,
                           lambda: yosys_check(label.replace(" ", "_"), lib, work)))
    results.append(guarded("timed paths (scaled)", label,
                           lambda: scaled_timed_path_check(lib, label.split()[0], work)))
    results.append(guarded("OpenSTA reads Liberty", "every scaled library",
                           lambda: other_reads_check(build, work)))
    return results


def other_libraries(build: Path) -> list[Path]:
    """The libraries the job writes besides the two characterised ones: every scaled library (each must
    exist; scale's one reference is the characterised 0.30 V library, read by its own check)."""
    from pisublib.verify import scale_checks

    return list(scale_checks.scaled_paths(build).values())


def other_reads_check(build: Path, work: Path) -> GateResult:
    """OpenSTA reads each of other_libraries with no error or warning (sta.check_liberty_reads)."""
    libs = other_libraries(build)
    for lib in libs:
        sta.check_liberty_reads([lib], work / "sta_read_liberty" / lib.stem)
    return GateResult("OpenSTA reads Liberty", "every scaled library", True,
                      f"{len(libs)} libraries read with no warning or error: {', '.join(p.name for p in libs)}",
                      dict(libraries=[str(p) for p in libs]))


Planned = tuple[str, Callable[[], list[GateResult]]]


def _one(gate: str, subject: str, body: Callable[[], GateResult]) -> Planned:
    return f"{gate} [{subject}]", lambda: [guarded(gate, subject, body)]


def planned_checks(build: Path, jobs: int) -> list[Planned]:
    """Every check in the order it runs: its name and a call that gives its results."""
    work = build / "runs" / "checks"
    libs = library_paths(build)
    plan: list[Planned] = []
    for label, lib in libs.items():
        plan += [_one("lint", label, partial(lint_check, label, lib)),
                 _one("unseen points", label, partial(unseen_check, label, lib, build, work, jobs)),
                 _one("entry types", label, partial(entry_types_check, label, lib, build, work)),
                 _one("OpenSTA reads Liberty and SDF", label, partial(sta_reads_check, label, lib, work)),
                 _one("Yosys maps the adder, proved equal to the RTL", label, partial(yosys_check, label, lib, work))]
        if by_label(label).at_shipped_point:
            plan.append(_one("kit median", label, partial(kit_median_check, label, lib, build)))
    plan += [_one("timed paths", "every library", partial(timed_paths_check, libs, build, work, jobs)),
             _one("layout vs netlist", "kit GDS", partial(layout_check, libs, build, work)),
             _one("device playback", "five corners", partial(device_playback_check, build)),
             _one("stack nodes (reported, not gated)", "mos_tt", partial(stack_nodes_check, build, work)),
             ("parameter checks and corner order [five corners]",
              partial(guarded_pair, ("parameter checks", "corner order"), "five corners",
                      partial(parameter_checks, build, work))),
             (f"scale's checks [{gate_supplies()}]", partial(scale_results, build, work, jobs)),
             _one("variability: series source", "sg13g2_inv_1 devices", partial(series_source_check, work)),
             _one("variability: model sigma", "0.3 and 0.25 V", partial(variability_check, build))]
    return plan


def run_checks(build: Path, jobs: int) -> list[GateResult]:
    """Every check, in turn, with a progress bar over them (each check's own runs have theirs)."""
    plan = planned_checks(build, jobs)
    results: list[GateResult] = []
    with bar(len(plan), "checks", "check") as meter:
        for name, call in plan:
            step(f"check: {name}")
            results += call()
            meter.update(1)
    return results


def write_results(results: list[GateResult], out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps([asdict(r) for r in results], indent=1, default=str))
    return out
