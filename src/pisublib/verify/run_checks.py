"""Runs every check on the libraries the main job wrote; each returns a GateResult.

A check that raises (a missing tool or file, an unparsed line, a crash) is a
failing result naming the error, never a pass.
"""
from __future__ import annotations

import json
import math
import traceback
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Callable

from pisublib.flow import DEFAULT_CELLS
from pisublib.kit import paths
from pisublib.liberty.lint import lint
from pisublib.liberty.reader import read_library
from pisublib.verify.gates import worst
from pisublib.verify import entry_types, kit_median, layout, sta, timed_paths, unseen, yosys

LIBRARIES = {"1p20V": "sg13g2_pisublib_tt_1p20V_25C", "0p30V": "sg13g2_pisublib_tt_0p30V_25C"}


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


def lint_check(label: str, lib: Path) -> GateResult:
    problems = lint(lib)
    return GateResult("lint", label, not problems, "; ".join(problems) or "no problems", {})


def greatest_error(rows: list[unseen.Comparison], relative: bool = True) -> float:
    """The greatest relative (or absolute) error of the rows; 0 for no rows, NaN if any is NaN."""
    _, value = worst(rows, (lambda r: r.relative_error) if relative else (lambda r: r.error))
    return max(value, 0.0) if not math.isnan(value) else value


def unseen_check(label: str, lib: Path, work: Path, jobs: int) -> GateResult:
    verdict, rows = unseen.check_library(lib, work / "unseen" / label, jobs)
    gated = [r for r in rows if r.gated]
    listed = unseen.first_interval_misses(rows)
    nodes = unseen.on_grid_rows(rows)
    figures = dict(points=len(gated), worst_relative=greatest_error(gated),
                   worst_of_allowed=verdict.worst_value, worst_at=getattr(verdict.worst, "label", None),
                   on_grid_rows=len(nodes), on_grid_worst_relative=greatest_error(nodes),
                   on_grid_worst_abs=greatest_error(nodes, relative=False),
                   first_interval_rows=len(rows) - len(gated) - len(nodes), first_interval_misses=len(listed),
                   first_interval_worst_relative=greatest_error(listed),
                   misses=[dict(label=r.label, relative_error=r.relative_error) for r in listed])
    return GateResult("unseen points", label, verdict.passed, verdict.summary(), figures)


def kit_median_check(lib: Path) -> GateResult:
    from pisublib.kit.header import shipped_library

    rows = kit_median.kit_median_rows(read_library(lib), shipped_library())
    verdict = kit_median.judge_kit_median(rows)
    medians = {k.kind: k.median for k in kit_median.kind_medians(rows)}
    return GateResult("kit median", "1p20V", verdict.passed, verdict.summary(), dict(medians=medians))


def entry_types_check(label: str, lib: Path, work: Path) -> GateResult:
    verdict = entry_types.check_entry_types(lib, work / "entry_types" / label)
    return GateResult("entry types", label, verdict.passed, verdict.summary(), {})


def sta_reads_check(label: str, lib: Path, work: Path) -> GateResult:
    result = sta.check_sta_reads(lib, work / "sta_reads" / label)
    return GateResult("OpenSTA reads Liberty and SDF", label, True,
                      f"read, linked, reported {len(result.before_sdf)} paths, wrote and read back {result.sdf.name} "
                      "with no warning or error", {})


def yosys_check(label: str, lib: Path, work: Path) -> GateResult:
    mapping = yosys.map_adder(lib, work / "yosys" / label)
    cells = ", ".join(f"{n} {c}" for c, n in sorted(mapping.cells.items()))
    return GateResult("Yosys maps the adder, proved equal to the RTL", label, mapping.equivalence.passed,
                      f"{cells}; {mapping.equivalence.summary()}", dict(cells=mapping.cells))


def timed_paths_check(libs: dict[str, Path], work: Path) -> GateResult:
    rows = [row for label, lib in libs.items()
            for row in timed_paths.run_timed_paths(lib, label, work / "timed_paths" / label)]
    verdict = timed_paths.judge_timed_paths(rows)
    table = "\n".join(f"| {r.path} | {r.supply} | {r.input_edge} | {r.sta_output_edge} | {r.sta_arrival:.5g} | "
                      f"{r.spice_arrival:.5g} | {(r.sta_arrival - r.spice_arrival) / r.spice_arrival * 100:+.2f} % |"
                      for r in rows if r.sta_arrival is not None and r.spice_arrival is not None)
    text = ("Arrival at the output, OpenSTA against ngspice on the same netlist, stimulus and load; "
            "limit 10 %; error = (OpenSTA - ngspice) / ngspice.\n\n| path | supply | input edge | output edge | OpenSTA (s) | ngspice (s) | error |\n"
            "|---|---|---|---|---|---|---|\n" + table)
    summary = (f"worst {verdict.worst_error * 100:.2f} % at {verdict.worst_key}"
               if verdict.worst_error is not None else "no error computed")
    if verdict.failures:
        summary += "; failing: " + "; ".join(verdict.failures)
    return GateResult("timed paths", "both supplies", verdict.passed, summary,
                      dict(section_title="Timed paths", section_text=text))


def layout_check(work: Path) -> GateResult:
    verdicts = layout.check_layouts(list(DEFAULT_CELLS), work / "layout", paths.stdcell_spice())
    bad = [f"{v.cell}: {v.reason}" for v in verdicts if not v.ok]
    return GateResult("layout vs netlist", "kit GDS", not bad, "; ".join(bad) or
                      f"{len(verdicts)} cells match", dict(cells=[v.cell for v in verdicts]))


def run_checks(build: Path, jobs: int) -> list[GateResult]:
    work = build / "runs" / "checks"
    libs = library_paths(build)
    results = []
    for label, lib in libs.items():
        results.append(guarded("lint", label, lambda: lint_check(label, lib)))
        results.append(guarded("unseen points", label, lambda: unseen_check(label, lib, work, jobs)))
        results.append(guarded("entry types", label, lambda: entry_types_check(label, lib, work)))
        results.append(guarded("OpenSTA reads Liberty and SDF", label, lambda: sta_reads_check(label, lib, work)))
        results.append(guarded("Yosys maps the adder, proved equal to the RTL", label,
                               lambda: yosys_check(label, lib, work)))
    results.append(guarded("timed paths", "both supplies", lambda: timed_paths_check(libs, work)))
    results.append(guarded("kit median", "1p20V", lambda: kit_median_check(libs["1p20V"])))
    results.append(guarded("layout vs netlist", "kit GDS", lambda: layout_check(work)))
    return results


def write_results(results: list[GateResult], out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps([asdict(r) for r in results], indent=1, default=str))
    return out
