"""OpenSTA runs: the read check of a written Liberty and the timed-path arrivals.

Each run renders a Tcl script from templates/sta_*.tcl.j2 into a run folder of
its own and runs `sta -no_init -no_splash -exit script.tcl` there.

The timed-path run (sta_path_arrivals) raises StaError on a non-zero exit
(OpenSTA can exit 139 right after a warning), on any output line that says
Warning or Error, on a missing report section or end marker, and on a report
line the parser does not recognise.

The read check (check_sta_reads) judges the same things as items of a verdict:
the exit code, the Warning/Error lines, the end marker, each expected section,
the time unit, the SDF file written, and for each input edge the path read
back from that SDF against the path before it.  The verdict passes only when
every item is present and passes; a check that cannot start (no `sta`, no
Liberty file, a path Tcl cannot carry) raises StaError.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from pisublib.verify.tool_scripts import render

DONE_MARKER = "PISUBLIB-STA-DONE"
SECTION = "PISUBLIB-SECTION"
EDGES = ("rise", "fall")
REPORT_DIGITS = 6
# The SDF read-back tolerance, in units of the report's last printed digit: the read script
# (templates/sta_reads.tcl.j2) passes -digits REPORT_DIGITS to report_checks.
READBACK_LAST_DIGITS = 2
# write_sdf carries three digits more than the report, so that the rounding of each IOPATH
# value (half a unit of its last digit) summed over a path of up to 2000 instances stays
# within one unit of the report's last digit.  With the report's digits the eleven-cell
# chain's rounding alone reached the tolerance: the 1.20 V rise path read back 2e-15 s early.
SDF_DIGITS = REPORT_DIGITS + 3
READ_SECTIONS = ("units",) + tuple(f"{w}_sdf_{e}" for w in ("before", "after") for e in EDGES)
READ_ITEMS = (("exit code", "warning/error lines", "end marker")
              + tuple(f"section {name}" for name in READ_SECTIONS)
              + ("time unit", "SDF written") + tuple(f"SDF read-back {e}" for e in EDGES))
_DESIGNS = Path(__file__).parent / "designs"
_ALERT = re.compile(r"warning|error", re.I)
_TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
# report_units prints "time 1ns", or "time 1.0e-10s" for a scale it has no prefix for.
_UNIT_LINE = re.compile(r"^\s*time\s+(\S*?)\s*(fs|ps|ns|us|ms|s)\s*$")
_UNIT_SCALE = re.compile(r"\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")
# A row of the full path report with default fields: Delay, Time, edge, pin (kind).
_PIN_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$")
_POINT_LINE = re.compile(r"^(Start|End)point: (\S+)(?: \([^)]*\))?\s*$")
_ARRIVAL_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
_EXTERNAL_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+input external delay\s*$")
_KNOWN_LINE = re.compile(
    r"^\s*$|^Path Group: |^Path Type: |^\s*Delay\s+Time\s+Description\s*$"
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
class StaOutput:
    """What one OpenSTA process printed, and its exit code."""
    script: Path
    returncode: int
    stdout: str
    stderr: str

    @property
    def text(self) -> str:
        return self.stdout + "\n" + self.stderr


@dataclass(frozen=True)
class PathReport:
    """One reported path: arrival in seconds at the endpoint, with both edges, and its cell instances."""
    startpoint: str
    endpoint: str
    start_edge: str
    end_edge: str
    arrival: float
    instances: tuple[str, ...] = ()


@dataclass(frozen=True)
class ReadItem:
    """One thing the read check judged: its name, its verdict and what was read."""
    name: str
    passed: bool
    detail: str

    @property
    def label(self) -> str:
        return f"{self.name} ({self.detail})"


@dataclass(frozen=True)
class StaReadResult:
    """The read check's verdict: it passes when every expected item is judged once and passes."""
    run_dir: Path
    sdf: Path
    items: tuple[ReadItem, ...]
    before_sdf: dict[str, PathReport] = field(default_factory=dict)
    after_sdf: dict[str, PathReport] = field(default_factory=dict)

    @property
    def failures(self) -> list[str]:
        names = [i.name for i in self.items]
        wrong = [f"{n}: not judged" for n in READ_ITEMS if n not in names]
        wrong += [f"{n}: judged {names.count(n)} times" for n in READ_ITEMS if names.count(n) > 1]
        wrong += [f"{n}: not an item of the read check" for n in names if n not in READ_ITEMS]
        return wrong + [i.label for i in self.items if not i.passed]

    @property
    def passed(self) -> bool:
        return bool(self.items) and not self.failures

    def summary(self) -> str:
        if self.passed:
            return (f"PASS: all {len(self.items)} items (exit code, warning/error lines, end marker, "
                    f"{len(READ_SECTIONS)} sections, time unit, {self.sdf.name} written and annotating the "
                    f"path, read back on {len(EDGES)} edges)")
        failures = self.failures
        return f"FAIL: {len(failures)} failing: " + "; ".join(failures)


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
    out = execute_sta(script_text, run_dir, name)
    check_output(out.text, out.returncode, out.script)
    sections = split_sections(out.stdout)
    missing = [s for s in expected_sections if s not in sections]
    if missing:
        raise StaError(f"OpenSTA output of {out.script} lacks section(s) {', '.join(missing)}")
    return StaRun(run_dir=run_dir, script=out.script, stdout=out.stdout, sections=sections)


def execute_sta(script_text: str, run_dir: Path, name: str) -> StaOutput:
    """Writes the script to run_dir/name, runs OpenSTA on it there and keeps its output beside it."""
    exe = sta_binary()
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / name
    script.write_text(script_text)
    proc = subprocess.run([exe, "-no_init", "-no_splash", "-exit", name], cwd=run_dir,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run_dir / (name + ".out")).write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    return StaOutput(script=script, returncode=proc.returncode, stdout=proc.stdout, stderr=proc.stderr)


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
    """Seconds per report time unit, from report_units; a time line without its number fails."""
    lines = [found for line in units_text.splitlines() if (found := _UNIT_LINE.match(line))]
    if len(lines) != 1:
        raise StaError(f"report_units gave {len(lines)} time unit lines, not one: {units_text.strip()[:200]!r}")
    found = lines[0]
    if not _UNIT_SCALE.fullmatch(found.group(1)):
        raise StaError(f"report_units time line has no number before its unit: {found.group(0).strip()!r}")
    scale = float(found.group(1)) * _TIME_UNITS[found.group(2)]
    if not (math.isfinite(scale) and scale > 0):
        raise StaError(f"report_units time line gives no positive scale: {found.group(0).strip()!r}")
    return scale


def parse_path_report(text: str, time_unit: float) -> PathReport:
    """Reads one full-format report_checks path; any line it does not know fails."""
    start = end = None
    pins: list[tuple[str, str, str]] = []   # (edge, pin, kind)
    arrival = None
    for line in text.splitlines():
        if (point := _POINT_LINE.match(line)):
            if (start if point.group(1) == "Start" else end) is not None:
                raise StaError(f"OpenSTA path report holds more than one path: second {line!r}")
            if point.group(1) == "Start":
                start = point.group(2)
            else:
                end = point.group(2)
        elif (row := _PIN_ROW.match(line)):
            pins.append((row.group(3), row.group(4), row.group(5)))
        elif (row := _ARRIVAL_ROW.match(line)):
            if arrival is not None:
                raise StaError(f"OpenSTA path report repeats its data arrival time: {line!r}")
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
    instances = tuple(pin.rsplit("/", 1)[0] for _, pin, _ in pins if "/" in pin)
    return PathReport(startpoint=start, endpoint=end, start_edge=_edge(first[0]),
                      end_edge=_edge(last[0]), arrival=value, instances=instances)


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

    Returns the verdict over READ_ITEMS (judge_reads); a check that cannot start
    (no Liberty file, no `sta`, a path Tcl cannot carry) raises StaError.
    """
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise StaError(f"Liberty file missing: {lib_path}")
    run_dir = Path(work_dir)
    sdf = run_dir / f"{top}.sdf"
    script = render(
        "sta_reads.tcl.j2", StaError, libraries=[lib_path.resolve()],
        netlist=(netlist or design_path("chain.v")).resolve(), top=top, input_port=input_port,
        output_port=output_port, edges=EDGES, digits=REPORT_DIGITS, sdf_digits=SDF_DIGITS, sdf=sdf.resolve(),
        done_marker=DONE_MARKER)
    return judge_reads(execute_sta(script, run_dir, "reads.tcl"), sdf)


def check_liberty_reads(lib_paths: list[Path], work_dir: Path) -> StaOutput:
    """OpenSTA reads each Liberty file; a non-zero exit, a Warning/Error line or a missing end
    marker raises StaError naming the script (see check_output)."""
    missing = [str(p) for p in lib_paths if not Path(p).is_file()]
    if missing or not lib_paths:
        raise StaError(f"Liberty file(s) missing: {', '.join(missing) or 'none given'}")
    script = render("sta_read_liberty.tcl.j2", StaError, libraries=[Path(p).resolve() for p in lib_paths],
                    done_marker=DONE_MARKER)
    out = execute_sta(script, Path(work_dir), "read_liberty.tcl")
    check_output(out.text, out.returncode, out.script)
    return out


def judge_reads(out: StaOutput, sdf: Path) -> StaReadResult:
    """Every item of READ_ITEMS judged on one run's output and the SDF it wrote."""
    items = tool_items(out)
    found, sections = section_items(out.stdout)
    items += found
    unit_verdict, unit = unit_item(sections)
    items.append(unit_verdict)
    reports = {"before": {}, "after": {}}
    failed: dict[str, str] = {}
    for edge in EDGES:
        for when, into in reports.items():
            section = f"{when}_sdf_{edge}"
            try:
                if section not in sections:
                    raise StaError(f"section {section} not printed")
                if unit is None:
                    raise StaError("no time unit to read it in")
                into[edge] = parse_path_report(sections[section], unit)
            except StaError as exc:
                failed.setdefault(edge, f"{when} SDF: {exc}")
    before, after = reports["before"], reports["after"]
    items.append(sdf_item(sdf, {i for r in before.values() for i in r.instances}))
    for edge in EDGES:
        if edge in failed:
            items.append(ReadItem(f"SDF read-back {edge}", False, failed[edge]))
        else:
            items.append(readback_item(edge, before[edge], after[edge], readback_tolerance(unit)))
    return StaReadResult(run_dir=out.script.parent, sdf=sdf, items=tuple(items), before_sdf=before,
                         after_sdf=after)


def tool_items(out: StaOutput) -> list[ReadItem]:
    """The exit code (OpenSTA can exit 139 right after a mild warning), Warning/Error lines, end marker."""
    lines = out.text.splitlines()
    alerts = [ln.strip() for ln in lines if _ALERT.search(ln)]
    crash = " (segmentation fault)" if out.returncode in (139, -11) else ""
    return [ReadItem("exit code", out.returncode == 0, f"exit {out.returncode}{crash} on {out.script}"),
            ReadItem("warning/error lines", not alerts,
                     f"{len(alerts)}: " + " | ".join(alerts) if alerts else "none"),
            ReadItem("end marker", DONE_MARKER in lines,
                     "printed" if DONE_MARKER in lines else f"{out.script} did not reach its end")]


def section_items(stdout: str) -> tuple[list[ReadItem], dict[str, str]]:
    """One item per section of READ_SECTIONS; a repeated section fails them all."""
    try:
        sections = split_sections(stdout)
    except StaError as exc:
        return [ReadItem(f"section {name}", False, str(exc)) for name in READ_SECTIONS], {}
    return [ReadItem(f"section {name}", name in sections, "printed" if name in sections else "not printed")
            for name in READ_SECTIONS], sections


def unit_item(sections: dict[str, str]) -> tuple[ReadItem, float | None]:
    """The report time unit in seconds, read from the units section, or None with a failing item."""
    if "units" not in sections:
        return ReadItem("time unit", False, "section units not printed"), None
    try:
        unit = parse_time_unit(sections["units"])
    except StaError as exc:
        return ReadItem("time unit", False, str(exc)), None
    return ReadItem("time unit", True, f"{unit:g} s"), unit


_SDF_CELL = re.compile(r"\(CELL\s*\(CELLTYPE\s+\"([^\"]+)\"\)\s*\(INSTANCE\s*([^)\s]*)\s*\)(.*?)(?=\(CELL\b|\Z)",
                       re.S)
_SDF_IOPATH = re.compile(r"\(IOPATH\s+\S+\s+\S+\s+\(-?\d")


def sdf_item(sdf: Path, instances: set[str]) -> ReadItem:
    """The SDF exists and holds an IOPATH delay for every cell instance on the reported paths."""
    if not sdf.is_file() or sdf.stat().st_size == 0:
        return ReadItem("SDF written", False, f"no SDF at {sdf}")
    text = sdf.read_text(errors="replace")
    if not text.lstrip().startswith("(DELAYFILE"):
        return ReadItem("SDF written", False, f"{sdf} does not start with (DELAYFILE")
    if not instances:
        return ReadItem("SDF written", False, f"no path instance to look up in {sdf}")
    annotated = {m.group(2) for m in _SDF_CELL.finditer(text) if _SDF_IOPATH.search(m.group(3))}
    missing = sorted(instances - annotated)
    if missing:
        return ReadItem("SDF written", False, f"{sdf} has no IOPATH delay for {', '.join(missing)}")
    return ReadItem("SDF written", True, f"{sdf.name} gives IOPATH delays for all {len(instances)} path instances")


def readback_tolerance(time_unit: float) -> float:
    """READBACK_LAST_DIGITS units of the report's last printed digit, in seconds."""
    return READBACK_LAST_DIGITS * 10.0 ** -REPORT_DIGITS * time_unit


def readback_item(edge: str, before: PathReport, after: PathReport, tolerance: float) -> ReadItem:
    """The path of one input edge after read_sdf against the path before it: same points, edges, arrival."""
    name = f"SDF read-back {edge}"
    wrong = [f"{when} SDF starts {r.start_edge}" for when, r in (("before", before), ("after", after))
             if r.start_edge != edge]
    if (before.startpoint, before.endpoint) != (after.startpoint, after.endpoint):
        wrong.append(f"path {before.startpoint} -> {before.endpoint} became {after.startpoint} -> {after.endpoint}")
    if before.end_edge != after.end_edge:
        wrong.append(f"output edge {before.end_edge} became {after.end_edge}")
    change = after.arrival - before.arrival
    if not abs(change) <= tolerance:
        wrong.append(f"arrival {before.arrival:.9g} s became {after.arrival:.9g} s "
                     f"({change:+.3g} s, tolerance {tolerance:.3g} s)")
    kept = f"arrival {before.arrival:.9g} s, changed {change:+.3g} s (tolerance {tolerance:.3g} s)"
    return ReadItem(name, not wrong, "; ".join(wrong) or kept)


def sta_path_arrivals(lib_path: Path, netlist: Path, top: str, sdc: Path, input_port: str,
                      output_port: str, run_dir: Path) -> dict[str, PathReport]:
    """Arrival at output_port for a rising and a falling input_port under the SDC."""
    script = render(
        "sta_paths.tcl.j2", StaError, library=Path(lib_path).resolve(), netlist=Path(netlist).resolve(), top=top,
        sdc=Path(sdc).resolve(), input_port=input_port, output_port=output_port, edges=EDGES,
        digits=REPORT_DIGITS, done_marker=DONE_MARKER)
    run = run_sta(script, Path(run_dir), ["units"] + [f"path_{e}" for e in EDGES], name="paths.tcl")
    return path_reports(run, "path_")
