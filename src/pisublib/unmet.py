"""The list of unmet figures: UNMET.md's rows plus the misses this build measured.

UNMET.md holds what the specification asks for and is not built yet; the
measured misses come from the run's own records (build/results: the arcs the
leave-out check left out; build/scale/left_out.json: the arcs scale's leave-out check left out)
and its checks (build/reports/checks.json: every
failed check and every miss a check lists, such as points below a declared
min_capacitance), by library, cell, arc and supply, with their errors.
A missing or garbled input is an error (UnmetError), never an empty list.
"""
from __future__ import annotations

import json
from pathlib import Path

from pisublib.verify.run_checks import LIBRARIES


class UnmetError(RuntimeError):
    """An input of the unmet list that is missing or cannot be read."""


def _read_json(path: Path):
    if not path.is_file():
        raise UnmetError(f"{path} is missing: run `make` (or `make checks`) first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise UnmetError(f"{path}: not JSON ({exc})") from exc


def left_out_rows(build: Path) -> list[str]:
    rows = []
    for name in LIBRARIES.values():
        path = build / "results" / f"{name}.json"
        record = _read_json(path)
        if "left_out" not in record:
            raise UnmetError(f"{path}: no left_out list (the leave-out check did not run)")
        rows += [_row(m, "left out of the written library") for m in record["left_out"]]
    return rows


def check_rows(build: Path) -> list[str]:
    results = _read_json(build / "reports" / "checks.json")
    if not isinstance(results, list) or not results:
        raise UnmetError(f"{build / 'reports' / 'checks.json'}: no check results")
    rows = []
    for r in results:
        if not r["passed"]:
            rows.append(f"- check {r['gate']} ({r['subject']}) failed: {r['summary']}")
        rows += [f"- {r['gate']} ({r['subject']}): {extra}" for extra in r.get("figures", {}).get("listed_misses", [])]
    return rows


def scale_left_out_rows(build: Path) -> list[str]:
    """The arcs and cells scale's leave-out check left out of every scaled library."""
    path = build / "scale" / "left_out.json"
    record = _read_json(path)
    if "misses" not in record or "cells_left_out" not in record:
        raise UnmetError(f"{path}: no misses or cells_left_out list (scale's leave-out check did not run)")
    rows = [_row(m, f"scale: left out of every scaled library (leave-out check at {m['vdd']:g} V)")
            for m in record["misses"]]
    rows += [f"- scale: cell {c['cell']} left out at {c['vdd']:g} V: {c['reason']}" for c in record["cells_left_out"]]
    return rows + floor_goal_rows(record, path)


def floor_goal_rows(record: dict, path: Path) -> list[str]:
    """Each scaled floor above the goal's multiple of the direct floor (or with no direct floor found)."""
    from pisublib.verify.scale_checks import FLOOR_GOAL, floor_rows

    if "floors" not in record:
        raise UnmetError(f"{path}: no floors list (scale's leave-out check did not probe the direct floors)")
    rows = []
    for f in floor_rows(record):
        if not f["over_goal"]:
            continue
        direct = (f"{f['direct_floor'] * 1e15:.3g} fF" if f.get("direct_floor") else
                  f"(the direct probe could not be measured: {f['probe_error']})" if f.get("probe_error") else
                  f"above the direct probe's span (to {f['probe_loads'][1] * 1e15:.3g} fF)")
        ratio = f", {f['ratio']:.2f} times" if f["ratio"] is not None else ""
        rows.append(f"- scale: {f['cell']} at {f['vdd']:g} V: scaled load floor {f['scaled_floor'] * 1e15:.3g} fF "
                    f"against the direct {direct}{ratio} (goal: at most {FLOOR_GOAL:g} times)")
    return rows


def measured_misses(build: Path) -> list[str]:
    return left_out_rows(build) + scale_left_out_rows(build) + check_rows(build)


ROW_KEYS = ("library", "cell", "pin", "when", "state", "in_edge", "out_edge", "quantity", "slew", "load",
            "relative_error", "allowed", "measured")


def _row(m: dict, why: str) -> str:
    missing = [k for k in ROW_KEYS if k not in m]
    if missing:
        raise UnmetError(f"a miss record without {', '.join(missing)}: {m}")
    when = f" when {m['when']}" if m["when"] else ""
    state = f", state {m['state']}" if m["state"] else ""
    if m.get("check") == "kit median":
        return (f"- {m['library']} {m['cell']} pin {m['pin']}{when} output {m['out_edge']}: {m['quantity']} "
                f"{m['relative_error'] * 100:.1f} % against the kit's shipped table of the library's point "
                f"(limit {m['allowed'] * 100:g} %), {why}")
    return (f"- {m['library']} {m['cell']} pin {m['pin']}{when} output {m['out_edge']} (input {m['in_edge']}{state}) "
            f"{m['quantity']} at ({m['slew'] * 1e9:.4g} ns, {m['load'] * 1e15:.4g} fF): "
            f"error {m['relative_error'] * 100:.1f} % (bound {m['allowed'] / abs(m['measured']) * 100:.1f} %), {why}")


def render(unmet_md: Path, build: Path) -> str:
    if not unmet_md.is_file():
        raise UnmetError(f"{unmet_md} is missing")
    rows = measured_misses(build)
    text = unmet_md.read_text() + "\n## Measured misses of this build\n\n"
    text += "\n".join(rows) + "\n" if rows else "(none recorded by this build)\n"
    return text
