"""OpenSTA runs: the read check of a written Liberty and the timed-path arrivals.

Each run renders a Tcl script from templates/sta_*.tcl.j2 into a run folder of
its own and runs `sta -no_init -no_splash -exit script.tcl` there.  A run fails
(StaError) on a non-zero exit (OpenSTA can exit 139 right after a warning), on
any output line that says Warning or Error, on a missing report section or end
marker, and on a report line the parser does not recognise.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from pisublib.verify.tool_scripts import render

DONE_MARKER = "PISUBLIB-STA-DONE"
SECTION = "PISUBLIB-SECTION"
EDGES = ("rise", "fall")
REPORT_DIGITS = 6
_DESIGNS = Path(__file__).parent / "designs"
_ALERT = re.compile(r"warning|error", re.I)
_TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
_UNIT_LINE = re.compile(r"^\s*time\s+([0-9.]*)\s*(fs|ps|ns|us|ms|s)\s*$")
# A row of the full path report with default fields: Delay, Time, edge, pin (kind).
_PIN_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$")
_ARRIVAL_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
_EXTERNAL_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+input external delay\s*$")
_KNOWN_LINE = re.compile(
    r"^\s*$|^Startpoint: |^Endpoint: |^Path Group: |^Path Type: |^\s*Delay\s+Time\s+Description\s*$"
    r"|^-+$|^\(Path is unconstrained\)$")


class StaError(RuntimeError):
    """An OpenSTA run failed or its output could not be read; the message names the run folder."""


@dataclass(frozen=True)
class StaRun:
    run_dir: Path
    script: Path
    stdout: str
    sections: dict[str, str]


@dataclass(frozen=True)
class PathReport:
    """One reported path: arrival in seconds at the endpoint, with both edges."""
    startpoint: str
    endpoint: str
    start_edge: str
    end_edge: str
    arrival: float


@dataclass(frozen=True)
class StaReadResult:
    run_dir: Path
    sdf: Path
    before_sdf: dict[str, PathReport]
    after_sdf: dict[str, PathReport]


# ---------------------------------------------------------------- designs

def design_path(name: str) -> Path:
    path = _DESIGNS / name
    if not path.is_file():
        raise StaError(f"design missing: {path}")
    return path


# ---------------------------------------------------------------- running

def sta_binary() -> str:
    exe = shutil.which("sta")
    if exe is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    return exe


def run_sta(script_text: str, run_dir: Path, expected_sections: list[str],
            name: str = "run.tcl") -> StaRun:
    """Runs one Tcl script in run_dir; every expected section and the end marker must appear."""
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / name
    script.write_text(script_text)
    proc = subprocess.run([sta_binary(), "-no_init", "-no_splash", "-exit", name], cwd=run_dir,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = proc.stdout + proc.stderr
    (run_dir / (name + ".out")).write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    check_output(output, proc.returncode, script)
    sections = split_sections(proc.stdout)
    missing = [s for s in expected_sections if s not in sections]
    if missing:
        raise StaError(f"OpenSTA output of {script} lacks section(s) {', '.join(missing)}")
    return StaRun(run_dir=run_dir, script=script, stdout=proc.stdout, sections=sections)


def check_output(output: str, returncode: int, script: Path) -> None:
    """Fails on a non-zero exit, a Warning/Error line or a missing end marker."""
    alerts = [ln.strip() for ln in output.splitlines() if _ALERT.search(ln)]
    if returncode != 0:
        crash = " (segmentation fault)" if returncode in (139, -11) else ""
        first = alerts[0] if alerts else "(no warning or error line)"
        raise StaError(f"OpenSTA exited {returncode}{crash} on {script}: {first}")
    if alerts:
        raise StaError(f"OpenSTA reported {len(alerts)} warning/error line(s) on {script}: {alerts[0]}")
    if DONE_MARKER not in output.splitlines():
        raise StaError(f"OpenSTA did not reach the end of {script}")


def split_sections(stdout: str) -> dict[str, str]:
    sections: dict[str, list[str]] = {}
    current: list[str] | None = None
    for line in stdout.splitlines():
        if line.startswith(SECTION + " "):
            name = line[len(SECTION) + 1:].strip()
            if name in sections:
                raise StaError(f"OpenSTA output repeats section {name}")
            current = sections[name] = []
        elif current is not None:
            current.append(line)
    return {name: "\n".join(lines) for name, lines in sections.items()}


# ---------------------------------------------------------------- parsing

def parse_time_unit(units_text: str) -> float:
    """Seconds per report time unit, from report_units."""
    for line in units_text.splitlines():
        found = _UNIT_LINE.match(line)
        if found:
            return float(found.group(1) or 1.0) * _TIME_UNITS[found.group(2)]
    raise StaError(f"report_units gave no time unit: {units_text.strip()[:200]!r}")


def parse_path_report(text: str, time_unit: float) -> PathReport:
    """Reads one full-format report_checks path; any line it does not know fails."""
    start = end = None
    pins: list[tuple[str, str, str]] = []   # (edge, pin, kind)
    arrival = None
    for line in text.splitlines():
        if line.startswith("Startpoint: "):
            start = line.split()[1]
        elif line.startswith("Endpoint: "):
            end = line.split()[1]
        elif (row := _PIN_ROW.match(line)):
            pins.append((row.group(3), row.group(4), row.group(5)))
        elif (row := _ARRIVAL_ROW.match(line)):
            arrival = float(row.group(1))
        elif _EXTERNAL_ROW.match(line) or _KNOWN_LINE.match(line):
            continue
        else:
            raise StaError(f"unparsed OpenSTA report line: {line!r}")
    if start is None or end is None or arrival is None or not pins:
        raise StaError(f"OpenSTA path report incomplete (no path found?): {text.strip()[:300]!r}")
    first, last = pins[0], pins[-1]
    if first[1] != start or last[1] != end:
        raise StaError(f"path report rows {first[1]}..{last[1]} do not match {start} -> {end}")
    value = arrival * time_unit
    if not math.isfinite(value):
        raise StaError(f"OpenSTA arrival {arrival} is not finite")
    return PathReport(startpoint=start, endpoint=end, start_edge=_edge(first[0]),
                      end_edge=_edge(last[0]), arrival=value)


def _edge(symbol: str) -> str:
    return "rise" if symbol == "^" else "fall"


def path_reports(run: StaRun, prefix: str) -> dict[str, PathReport]:
    """The reports of sections <prefix><edge>, keyed by input edge; the start edge must match."""
    unit = parse_time_unit(run.sections["units"])
    reports = {}
    for edge in EDGES:
        report = parse_path_report(run.sections[prefix + edge], unit)
        if report.start_edge != edge:
            raise StaError(f"section {prefix}{edge} of {run.script} reports a {report.start_edge} start")
        reports[edge] = report
    return reports


# ---------------------------------------------------------------- checks

def check_sta_reads(lib_path: Path, work_dir: Path, netlist: Path | None = None,
                    top: str = "chain", input_port: str = "a", output_port: str = "y") -> StaReadResult:
    """OpenSTA reads lib_path, links the chain, reports a -> y, writes SDF and reads it back.

    The arrivals after reading the SDF back must equal those before it, to the
    report's digits; anything else raises StaError.
    """
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise StaError(f"Liberty file missing: {lib_path}")
    run_dir = Path(work_dir)
    sdf = run_dir / f"{top}.sdf"
    script = render(
        "sta_reads.tcl.j2", StaError, libraries=[lib_path.resolve()],
        netlist=(netlist or design_path("chain.v")).resolve(), top=top, input_port=input_port,
        output_port=output_port, edges=EDGES, digits=REPORT_DIGITS, sdf=sdf.resolve(), done_marker=DONE_MARKER)
    sections = ["units"] + [f"{w}_sdf_{e}" for w in ("before", "after") for e in EDGES]
    run = run_sta(script, run_dir, sections, name="reads.tcl")
    if not sdf.is_file() or sdf.stat().st_size == 0:
        raise StaError(f"OpenSTA wrote no SDF at {sdf}")
    before, after = path_reports(run, "before_sdf_"), path_reports(run, "after_sdf_")
    tolerance = 2 * 10.0 ** -REPORT_DIGITS * parse_time_unit(run.sections["units"])
    for edge in EDGES:
        if before[edge].end_edge != after[edge].end_edge or \
                abs(before[edge].arrival - after[edge].arrival) > tolerance:
            raise StaError(f"SDF read back changes the {edge} path of {run.script}: "
                           f"{before[edge]} then {after[edge]}")
    return StaReadResult(run_dir=run_dir, sdf=sdf, before_sdf=before, after_sdf=after)


def sta_path_arrivals(lib_path: Path, netlist: Path, top: str, sdc: Path, input_port: str,
                      output_port: str, run_dir: Path) -> dict[str, PathReport]:
    """Arrival at output_port for a rising and a falling input_port under the SDC."""
    script = render(
        "sta_paths.tcl.j2", StaError, library=Path(lib_path).resolve(), netlist=Path(netlist).resolve(), top=top,
        sdc=Path(sdc).resolve(), input_port=input_port, output_port=output_port, edges=EDGES,
        digits=REPORT_DIGITS, done_marker=DONE_MARKER)
    run = run_sta(script, Path(run_dir), ["units"] + [f"path_{e}" for e in EDGES], name="paths.tcl")
    return path_reports(run, "path_")
