"""The short report of a build: each figure with the run that made it."""
from __future__ import annotations

import datetime
import json
import subprocess
from pathlib import Path

import jinja2

from pisublib.liberty.reader import read_library
from pisublib.unmet import measured_misses
from pisublib.verify.run_checks import LIBRARIES


def _template() -> jinja2.Template:
    env = jinja2.Environment(loader=jinja2.PackageLoader("pisublib", "templates"),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    return env.get_template("report.md.j2")


def commit() -> str:
    out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return out.stdout.strip() if out.returncode == 0 else "(not a git checkout)"


def library_facts(build: Path) -> list[dict]:
    facts = []
    for name in LIBRARIES.values():
        record = json.loads((build / "results" / f"{name}.json").read_text())
        lib = read_library(build / "lib" / f"{name}.lib")
        pins = [dict(cell=c.name, pin=p.name, rise=p.rise_capacitance, fall=p.fall_capacitance)
                for c in lib.cells.values() for p in c.pins.values() if p.direction == "input"]
        facts.append(dict(library=name, slew_factor=record.get("slew_factor"), pins=pins))
    return facts


def render_report(build: Path, command: str) -> str:
    results = json.loads((build / "reports" / "checks.json").read_text())
    medians = next((r["figures"].get("medians", {}) for r in results if r["gate"] == "kit median"), {})
    unseen = [r for r in results if r["gate"] == "unseen points" and "points" in r["figures"]]
    extra = [dict(title=r["figures"]["section_title"], text=r["figures"]["section_text"])
             for r in results if "section_text" in r.get("figures", {})]
    return _template().render(command=command, date=datetime.date.today().isoformat(), commit=commit(),
                              results=results, libraries=library_facts(build), medians=medians,
                              unseen=unseen, extra_sections=extra, misses=measured_misses(build))
