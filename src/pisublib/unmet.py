"""The list of unmet figures: UNMET.md's rows plus the misses this build measured.

UNMET.md holds what the specification asks for and is not built yet; the
measured misses come from the run's own results (build/results, and
build/reports/checks.json), by library, cell, arc and supply, with their errors.
"""
from __future__ import annotations

import json
from pathlib import Path


def measured_misses(build: Path) -> list[str]:
    rows = []
    for path in sorted((build / "results").glob("*.json")):
        misses = json.loads(path.read_text()).get("misses")
        if misses is None:
            rows.append(f"- {path.name}: no direct-run check recorded (the candidate check did not run)")
            continue
        for m in misses["left_out"]:
            rows.append(_row(m, "left out of the written library"))
        for m in misses["first_interval"]:
            rows.append(_row(m, "first load interval, listed and not gated"))
    checks = build / "reports" / "checks.json"
    if checks.is_file():
        for r in json.loads(checks.read_text()):
            if not r["passed"]:
                rows.append(f"- check {r['gate']} ({r['subject']}) failed: {r['summary']}")
            for extra in r.get("figures", {}).get("listed_misses", []):
                rows.append(f"- {r['gate']} ({r['subject']}): {extra}")
    return rows


def _row(m: dict, why: str) -> str:
    return (f"- {m['library']} {m['cell']} pin {m['pin']} input {m['in_edge']} (output {m['out_edge']}) "
            f"{m['quantity']} at ({m['slew'] * 1e9:.4g} ns, {m['load'] * 1e15:.4g} fF): "
            f"error {m['relative_error'] * 100:.1f} % (bound {m['allowed'] / abs(m['measured']) * 100:.1f} %), {why}")


def render(unmet_md: Path, build: Path) -> str:
    text = unmet_md.read_text() if unmet_md.is_file() else "UNMET.md is missing\n"
    rows = measured_misses(build)
    text += "\n## Measured misses of this build\n\n"
    text += "\n".join(rows) + "\n" if rows else "(none recorded by this build)\n"
    return text
