"""The short report of a build: each figure with the run that made it.

Every figure is read from the build's own records (build/results/*.json, the
main job's) and checks (build/reports/checks.json). A figure the report needs
and cannot find is an error naming it (ReportError), never a blank or a
stand-in.
"""
from __future__ import annotations

import datetime
import json
import subprocess
from pathlib import Path

import jinja2

from pisublib.flow import NOMINAL_VDD
from pisublib.kit import header
from pisublib.libraries import WRITTEN
from pisublib.liberty.reader import read_library
from pisublib.unmet import measured_misses
from pisublib.verify.run_checks import LIBRARIES

UNSEEN_FIGURES = ("points", "tables", "per_table_min", "per_table_max", "worst_relative", "worst_of_allowed",
                  "worst_at", "first_interval_points", "first_interval_worst_relative", "on_grid_nodes",
                  "on_grid_rows", "on_grid_worst_relative", "on_grid_worst_abs", "outside_rows", "outside_misses",
                  "outside_worst_relative")
RECORD_KEYS = ("vdd", "families", "slew_factor", "domain", "costs", "left_out", "groups", "state_spread")
FAMILY_KEYS = ("name", "cells", "base_grid", "grid", "refinement", "costs")


class ReportError(RuntimeError):
    """A figure the report needs is missing from the build's records."""


def _template() -> jinja2.Template:
    env = jinja2.Environment(loader=jinja2.PackageLoader("pisublib", "templates"),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    return env.get_template("report.md.j2")


def commit() -> str:
    out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if out.returncode != 0:
        raise ReportError(f"git rev-parse failed: {out.stderr.strip()}: the report names the commit it was made at")
    return out.stdout.strip()


def _json(path: Path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return json.loads(path.read_text())


def _require(mapping: dict, keys, where: str) -> None:
    missing = [k for k in keys if k not in mapping]
    if missing:
        raise ReportError(f"{where}: no {', '.join(missing)}")


def library_facts(build: Path) -> list[dict]:
    shipped = header.shipped_library()
    shipped_loads = [float(c) for c in header.delay_template(shipped).index_2]
    facts = []
    for name in LIBRARIES.values():
        record = _json(build / "results" / f"{name}.json")
        _require(record, RECORD_KEYS, f"record of {name}")
        for f in record["families"]:
            _require(f, FAMILY_KEYS, f"record of {name}, family {f.get('name')!r}")
        written = next(w for w in WRITTEN if w.name == name)
        if record["slew_factor"] is None and abs(record["vdd"] - NOMINAL_VDD) > 1e-9 and not written.at_shipped_point:
            raise ReportError(f"record of {name}: no slew factor at {record['vdd']} V")
        lib = read_library(build / "lib" / f"{name}.lib")
        pins = [dict(cell=c.name, pin=p.name, rise=p.rise_capacitance, fall=p.fall_capacitance)
                for c in lib.cells.values() for p in c.pins.values() if p.direction == "input"]
        floors = [dict(cell=c.name, pin=p.name, value=p.min_capacitance)
                  for c in lib.cells.values() for p in c.pins.values() if p.direction == "output"]
        facts.append(dict(library=name, label=written.label, kind=written.kind, mos=written.mos,
                          temperature=written.temperature, record=record, pins=pins, floors=floors, cells=list(lib.cells),
                          probes=_floor_reasons(record), shipped_loads=shipped_loads))
    return facts


def cells_in_words(libraries: list[dict]) -> str:
    """The cells the written libraries hold, in library order, as words: 'a', 'a and b', 'a, b and c'."""
    cells = list(dict.fromkeys(cell for lib in libraries for cell in lib["cells"]))
    if not cells:
        raise ReportError("the written libraries hold no cell")
    return cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + " and " + cells[-1]


def _floor_reasons(record: dict) -> list[dict]:
    """For each declared floor: the probe delays just below and at it, per arc of the cell."""
    reasons = []
    for cell, floor in record["domain"]["floors"].items():
        for p in record["domain"]["probes"]:
            if p["cell"] != cell:
                continue
            k = p["loads"].index(floor)
            reasons.append(dict(cell=cell, pin=p["pin"], state=p["state"], in_edge=p["in_edge"], slew=p["slew"],
                                below=(p["loads"][k - 1], p["delays"][k - 1]) if k else None,
                                at=(floor, p["delays"][k])))
    return reasons


def unseen_results(results: list[dict]) -> list[dict]:
    found = [r for r in results if r["gate"] == "unseen points"]
    if sorted(r["subject"] for r in found) != sorted(LIBRARIES):
        raise ReportError(f"unseen-points results for {[r['subject'] for r in found]}, expected {list(LIBRARIES)}")
    for r in found:
        _require(r["figures"], UNSEEN_FIGURES, f"unseen points ({r['subject']}): {r['summary']}")
    return found


def kit_median_figures(results: list[dict]) -> list[dict]:
    """One kit-median result for every written library at one of the kit's shipped points."""
    found = {r["subject"]: r for r in results if r["gate"] == "kit median"}
    expected = [w.label for w in WRITTEN if w.at_shipped_point]
    if sorted(found) != sorted(expected):
        raise ReportError(f"kit-median results for {sorted(found)}, expected {expected}")
    out = []
    for label in expected:
        r = found[label]
        _require(r["figures"], ("medians", "limit", "kind", "shipped"), f"kit median ({label}): {r['summary']}")
        figures = dict(r["figures"], shipped=Path(r["figures"]["shipped"]).name)   # the file, not this machine's path
        out.append(dict(label=label, passed=r["passed"], summary=r["summary"], **figures))
    return out


def kit_comparison_section(build: Path, command: str) -> dict:
    """Plain and extracted netlists at the typical 1.20 V point, table by table against the shipped
    typical file, and what the parasitics add to the delays (kit_median_compare)."""
    from pisublib.kit import paths
    from pisublib.verify import kit_median_compare

    plain, extracted = (build / "lib" / f"{w.name}.lib" for w in WRITTEN
                        if w.mos == "mos_tt" and abs(w.vdd - NOMINAL_VDD) < 1e-9)
    return kit_median_compare.comparison_section(plain, extracted, paths.shipped_liberty(header.TYPICAL),
                                                 run=f"`{command}` of this report")


def extracted_netlist_section(build: Path) -> dict:
    """Each extracted cell's total capacitance on its output net and on each input net (Magic's
    extraction, build/extracted/extracted.json), with the layout check's verdict."""
    record = _json(build / "extracted" / "extracted.json")
    _require(record, ("cells", "resistance", "netlist"), "extracted.json")
    rows = ["| cell | layout check | output net (fF) | input nets (fF) | C elements |", "|---|---|---|---|---|"]
    for cell, c in record["cells"].items():
        _require(c, ("verdict", "written", "capacitance", "elements"), f"extracted.json, {cell}")
        caps = c["capacitance"]
        out = [f"{n} {v['total_F'] * 1e15:.3f}" for n, v in caps.items() if v["role"] == "output"]
        ins = [f"{n} {v['total_F'] * 1e15:.3f}" for n, v in caps.items() if v["role"] == "input"]
        rows.append(f"| {cell} | {'match' if c['verdict']['ok'] else 'FAIL: ' + c['verdict']['reason']} | "
                    f"{', '.join(out)} | {', '.join(ins)} | {c['elements']['C']} |")
    resistance = record["resistance"]
    text = ("Magic extracted each characterised cell from the kit's GDS with its parasitic capacitances "
            "(to substrate and between nets; the total on a net sums every capacitor that touches it); "
            f"resistance: {resistance if isinstance(resistance, str) else ('extracted' if resistance else 'not extracted')}. "
            f"Netlist extracted/{Path(record['netlist']).name} of the build; each cell passed the layout check (devices, w and l, connections, "
            "netgen) against the kit netlist before it was characterised.\n\n" + "\n".join(rows))
    return dict(title="Extracted netlists (Magic, parasitic capacitances)", text=text)


def _bench_file_section(build: Path, name: str, title: str, what: str) -> dict:
    """A benchmark's short rendering (its first line names the run), or a plain line saying it was
    not run for this build."""
    path = build / "reports" / name
    if not path.is_file():
        return dict(title=title, text=f"`make bench` was not run for this build: no {what} in this report.")
    body = path.read_text().split("\n", 1)
    return dict(title=f"{title} (" + body[0].lstrip("# ").strip() + ")", text=body[1].strip() if len(body) > 1 else "")


def bench_section(build: Path) -> dict:
    """The Liberty reading benchmark of `make bench` (bench.md)."""
    return _bench_file_section(build, "bench.md", "Liberty reading speed", "reading-speed figure")


def scale_bench_section(build: Path) -> dict:
    """scale's speed against characterise (bench/scale_speed.py, bench_scale.md)."""
    return _bench_file_section(build, "bench_scale.md", "scale's speed", "figure of scale's speed")


def variability_bench_section(build: Path) -> dict:
    """The variability model's speed against ngspice (bench/variability_speed.py, bench_variability.md)."""
    return _bench_file_section(build, "bench_variability.md", "The variability model's speed",
                               "figure of the variability model's speed")


def usage_section(build: Path) -> dict:
    """The characterise step's CPU share (characterize.usage), per supply and in total."""
    record = _json(build / "results" / "characterise_usage.json")
    _require(record, ("supplies", "total", "cells", "jobs"), "characterise_usage.json")
    rows = ["| supply | wall (s) | CPU (s) | share of the cores | the machine busy (every process) |",
            "|---|---|---|---|---|"]
    for u in record["supplies"] + [record["total"]]:
        busy = "not read" if u["machine_busy_share"] is None else f"{u['machine_busy_share'] * 100:.0f} %"
        rows.append(f"| {u['label']} | {u['wall_seconds']:.0f} | {u['cpu_seconds']:.0f} | "
                    f"{u['share'] * 100:.0f} % of {u['cores']} | {busy} |")
    text = (f"`pisublib characterise` on {len(record['cells'])} cells with {record['jobs']} jobs, "
            f"{record['date']}: CPU seconds (the process, its pool workers and every ngspice run) over wall "
            "seconds times cores (the issue's goal: at least 85 %).\n\n" + "\n".join(rows))
    return dict(title="CPU share of the characterise step", text=text)


# the sections the checks must give (a check without its section fails the report, never a gap)
REQUIRED_SECTIONS = ("scale: the written form and the specification's form at unseen supplies",
                     "Variability: the model's sigma against ngspice Monte Carlo")


def check_sections(results: list[dict]) -> list[dict]:
    """Every check's report section; one of REQUIRED_SECTIONS missing (or twice) is an error."""
    extra = [dict(title=r["figures"]["section_title"], text=r["figures"]["section_text"])
             for r in results if "section_text" in r.get("figures", {})]
    titles = [e["title"] for e in extra]
    for title in REQUIRED_SECTIONS:
        if titles.count(title) != 1:
            raise ReportError(f"checks.json holds {titles.count(title)} sections titled {title!r}, not one "
                              "(the check that writes it did not run or could not)")
    return extra


def render_report(build: Path, command: str) -> str:
    results = _json(build / "reports" / "checks.json")
    extra = check_sections(results)
    extra = [extracted_netlist_section(build), kit_comparison_section(build, command)] + extra
    extra += [usage_section(build), bench_section(build), scale_bench_section(build),
              variability_bench_section(build)]
    libraries = library_facts(build)
    return _template().render(command=command, date=datetime.date.today().isoformat(), commit=commit(),
                              results=results, libraries=libraries, cells=cells_in_words(libraries),
                              kit_median=kit_median_figures(results), unseen=unseen_results(results),
                              extra_sections=extra, misses=measured_misses(build))
