"""Benchmark of Liberty reading (issues 6 and 13): the project's reader, lark, against liberty-parser
and OpenSTA on the six shipped corners, read side by side in one run.

Readers, each timed on every shipped corner REPEATS times (a fixed count):
  lark            the project's reader, pisublib.liberty.parse.parse_file(path): a lark LALR parser
                  (grammar liberty.lark, custom lexer, inline transformer): file -> syntax tree
  read_library    pisublib.liberty.reader.read_library(path): the lark reader plus meaning (units, tables)
  liberty-parser  liberty.parser.parse_liberty(path.read_text()), the optional benchmark dependency
  OpenSTA         read_liberty in `sta`, one process per read; Tcl `clock microseconds` around
                  read_liberty alone (bench/sta_read_liberty.tcl.j2), so start-up is not timed

The Python readers are timed with time.perf_counter in this process, from the path to the tree
(the file read included), after an untimed gc.collect().  Reads are interleaved: for each
corner, for each repeat, every reader.
Per reader: the median of its REPEATS reads of each corner and the total, the sum of those medians.
The goal (issue 13) is a figure, not an exit status: liberty-parser/lark at least SPEED_GOAL
with the lark reader's exact round trip kept (parse_file -> write_text -> parse_text gives no tree
difference and the second write equals the first) on every corner.

Exit 0 when every reader read every corner; 1, with the failure printed, when one could not run
(not installed, raised, or OpenSTA exited non-zero, printed a warning/error line, an unknown
line or no timing line).  The table goes to stdout; --out (default build/reports/bench.json)
gets the figures and all raw times, and bench.md beside it a short rendering of them.
"""
from __future__ import annotations

import argparse
import gc
import json
import os
import platform
import re
import shlex
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass, field
from datetime import datetime, timezone
from importlib import metadata
from pathlib import Path
from typing import Callable

import jinja2

from pisublib.kit.paths import SHIPPED_CORNERS, shipped_liberty
from pisublib.liberty.compare import diff_groups
from pisublib.liberty.parse import parse_file, parse_text
from pisublib.liberty.reader import read_library
from pisublib.liberty.write import write_text
from pisublib.verify.sta import StaOutput, execute_sta
from pisublib.verify.tool_scripts import WordError, tcl_word

REPEATS = 3
SPEED_GOAL = 1.5
BENCH_DIR = Path(__file__).resolve().parent
ROOT = BENCH_DIR.parent
STA_TEMPLATE = "sta_read_liberty.tcl.j2"
TIMING_LABEL = "PISUBLIB-BENCH-READ-US"
LIBRARIES_LABEL = "PISUBLIB-BENCH-LIBRARIES"
DONE_MARKER = "PISUBLIB-BENCH-DONE"
LARK, READ_LIBRARY, LIBERTY_PARSER, OPENSTA = "lark", "read_library", "liberty-parser", "OpenSTA"
GOAL_RATIO = f"{LIBERTY_PARSER}/{LARK}"
RATIO_PAIRS = ((LIBERTY_PARSER, LARK), (LARK, OPENSTA),
               (LIBERTY_PARSER, READ_LIBRARY), (READ_LIBRARY, OPENSTA))
_ALERT = re.compile(r"warning|error", re.I)
TimedRead = Callable[[str, Path, int], float]


class BenchError(RuntimeError):
    """A reader could not be timed, or its output could not be read; the message names the file."""


@dataclass
class ReaderRow:
    """One reader: what it is, how one read is timed, its raw times per corner, or why it failed."""
    key: str
    what: str
    timed_read: TimedRead | None
    raw_seconds: dict[str, list[float]] = field(default_factory=dict)
    failure: str | None = None

    @property
    def ran(self) -> bool:
        return self.failure is None

    def medians(self) -> dict[str, float]:
        return {corner: median_seconds(times) for corner, times in self.raw_seconds.items()}

    def total(self) -> float:
        return total_of_medians(self.raw_seconds)


# ---------------------------------------------------------------- arithmetic

def median_seconds(times: list[float]) -> float:
    if not times:
        raise BenchError("no time to take the median of")
    return statistics.median(times)


def total_of_medians(raw_seconds: dict[str, list[float]]) -> float:
    """The sum over corners of each corner's median (not the median of per-repeat sums)."""
    if not raw_seconds:
        raise BenchError("no corner to total")
    return sum(median_seconds(times) for times in raw_seconds.values())


def time_ratio(numerator: float, denominator: float) -> float:
    """numerator / denominator, both positive times in seconds."""
    if not (numerator > 0 and denominator > 0):
        raise BenchError(f"cannot take the ratio of times {numerator!r} / {denominator!r}: both must be > 0")
    return numerator / denominator


def speed_goal_met(ratio: float) -> bool:
    return ratio >= SPEED_GOAL


# ---------------------------------------------------------------- Python readers

def timed_python_read(read: Callable[[Path], object]) -> TimedRead:
    """One read of a path by `read`, in seconds; garbage of earlier reads is collected before the
    clock starts (so no reader pays for another's trees) and the tree is released after it stops."""
    def timed(corner: str, path: Path, repeat: int) -> float:
        gc.collect()
        start = time.perf_counter()
        tree = read(path)
        seconds = time.perf_counter() - start
        if tree is None:
            raise BenchError(f"{path}: the reader returned nothing")
        return seconds
    return timed


def liberty_parser_read() -> Callable[[Path], object]:
    try:
        from liberty.parser import parse_liberty
    except ImportError as exc:
        raise BenchError(f"liberty-parser is not installed in {sys.executable} ({exc}); "
                         "install the optional dependency: pip install -e '.[bench]'") from exc
    return lambda path: parse_liberty(path.read_text())


# ---------------------------------------------------------------- OpenSTA

def sta_template() -> jinja2.Template:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCH_DIR), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    env.filters["tcl"] = tcl_word
    return env.get_template(STA_TEMPLATE)


def render_sta_read(liberty: Path) -> str:
    try:
        return sta_template().render(liberty=liberty.resolve(), timing_label=TIMING_LABEL,
                                     libraries_label=LIBRARIES_LABEL, done_marker=DONE_MARKER)
    except WordError as exc:
        raise BenchError(f"template {STA_TEMPLATE}: {exc}") from exc


def timed_sta_read(work_dir: Path) -> TimedRead:
    """One OpenSTA process per read, in its own folder under work_dir; the time Tcl measured."""
    def timed(corner: str, path: Path, repeat: int) -> float:
        run_dir = work_dir / corner / f"read{repeat + 1}"
        output = execute_sta(render_sta_read(path), run_dir, "read_liberty.tcl")
        return sta_read_seconds(output, path)
    return timed


def _output_lines(output: StaOutput) -> list[tuple[str, int, str]]:
    """(stream, line number, text) of every line OpenSTA printed."""
    return [(stream, number, line) for stream, text in (("stdout", output.stdout), ("stderr", output.stderr))
            for number, line in enumerate(text.splitlines(), 1)]


def _where(line: tuple[str, int, str]) -> str:
    stream, number, text = line
    return f"{stream} line {number}: {text.strip()!r}"


def sta_read_seconds(output: StaOutput, liberty: Path) -> float:
    """The read time OpenSTA printed, in seconds; anything else than a clean read raises BenchError.

    Refused: a non-zero exit (139 after a mild warning too), any warning/error line, a line the
    template does not print, a missing or repeated timing, library-count or end line, a timing
    that is not a positive whole number of microseconds, and a library count other than one.
    """
    run = f"OpenSTA reading {liberty} (script {output.script})"
    lines = _output_lines(output)
    alerts = [line for line in lines if _ALERT.search(line[2])]
    if output.returncode != 0:
        crash = " (segmentation fault)" if output.returncode in (139, -11) else ""
        first = _where(alerts[0]) if alerts else "no warning or error line"
        raise BenchError(f"{run}: exited {output.returncode}{crash}; {first}")
    if alerts:
        raise BenchError(f"{run}: {len(alerts)} warning/error line(s), first at {_where(alerts[0])}")
    labelled = _labelled_lines(lines, run)
    microseconds = _whole_number(_only(labelled[TIMING_LABEL], "timing", run), run)
    libraries = _whole_number(_only(labelled[LIBRARIES_LABEL], "library-count", run), run)
    _only(labelled[DONE_MARKER], "end", run)
    if libraries != 1:
        raise BenchError(f"{run}: {libraries} libraries loaded after one read_liberty, not 1")
    if microseconds <= 0:
        raise BenchError(f"{run}: read time {microseconds} us is not positive")
    return microseconds / 1e6


def _labelled_lines(lines: list[tuple[str, int, str]], run: str) -> dict[str, list[tuple[str, int, str]]]:
    """The printed lines by label (timing, library count, end marker); an unknown line raises."""
    labelled: dict[str, list[tuple[str, int, str]]] = {TIMING_LABEL: [], LIBRARIES_LABEL: [], DONE_MARKER: []}
    for stream, number, text in lines:
        words = text.split()
        if not words:
            continue
        if words[0] not in labelled or (words[0] == DONE_MARKER) != (len(words) == 1):
            raise BenchError(f"{run}: unparsed output at {_where((stream, number, text))}")
        labelled[words[0]].append((stream, number, " ".join(words[1:])))
    return labelled


def _only(found: list[tuple[str, int, str]], what: str, run: str) -> tuple[str, int, str]:
    if len(found) != 1:
        where = "; ".join(_where(line) for line in found)
        raise BenchError(f"{run}: {len(found)} {what} lines printed, not 1" + (f" ({where})" if where else ""))
    return found[0]


def _whole_number(line: tuple[str, int, str], run: str) -> int:
    if not re.fullmatch(r"-?\d+", line[2]):
        raise BenchError(f"{run}: not a whole number at {_where(line)}")
    return int(line[2])


# ---------------------------------------------------------------- running

def reader_rows(work_dir: Path) -> list[ReaderRow]:
    """The four readers; one that cannot be set up carries its failure and is not timed."""
    rows = [ReaderRow(LARK, f"the project's reader, pisublib.liberty.parse.parse_file(path): lark "
                      f"{package_version('lark')} LALR, custom lexer, inline transformer; syntax tree",
                      timed_python_read(parse_file)),
            ReaderRow(READ_LIBRARY, "pisublib.liberty.reader.read_library(path): the lark reader + meaning",
                      timed_python_read(read_library))]
    lp = ReaderRow(LIBERTY_PARSER, f"liberty.parser.parse_liberty(text), liberty-parser "
                   f"{package_version('liberty-parser')}", None)
    try:
        lp.timed_read = timed_python_read(liberty_parser_read())
    except BenchError as exc:
        lp.failure = str(exc)
    sta = ReaderRow(OPENSTA, f"OpenSTA {sta_version()} read_liberty, one sta process per read, "
                    "Tcl clock around read_liberty", timed_sta_read(work_dir))
    return rows + [lp, sta]


def measure_once(row: ReaderRow, corner: str, path: Path, repeat: int) -> None:
    """Times one read; an exception fails the row, naming the corner, the file and the read."""
    try:
        seconds = row.timed_read(corner, path, repeat)
    except Exception as exc:  # any failure of a reader is that row's failure, reported in full
        row.failure = f"{row.key} failed on {corner} ({path}), read {repeat + 1}: {type(exc).__name__}: {exc}"
        return
    row.raw_seconds.setdefault(corner, []).append(seconds)


def run_readers(rows: list[ReaderRow], files: dict[str, Path], repeats: int) -> None:
    """For each corner, for each repeat, every reader that has not failed, in turn."""
    for corner, path in files.items():
        for repeat in range(repeats):
            for row in rows:
                if row.ran:
                    measure_once(row, corner, path, repeat)
                    print(f"  {corner} read {repeat + 1}/{repeats} {row.key}: "
                          + (f"{row.raw_seconds[corner][-1]:.3f} s" if row.ran else "FAILED"),
                          file=sys.stderr, flush=True)


def round_trip(path: Path) -> dict:
    """parse_file -> write_text -> parse_text: no tree difference, and the second write equals the first."""
    try:
        first = parse_file(path)
        text = write_text(first)
        second = parse_text(text, f"written {path.name}")
        differences = diff_groups(first, second)
        rewritten_equal = write_text(second) == text
    except Exception as exc:  # a round trip that cannot be made is a round trip not kept
        return {"kept": False, "detail": f"{type(exc).__name__}: {exc}"}
    if differences:
        return {"kept": False, "detail": f"{len(differences)} tree difference(s), first: {differences[0]}"}
    if not rewritten_equal:
        return {"kept": False, "detail": "the second write_text differs from the first"}
    return {"kept": True, "detail": "no tree difference; second write identical"}


# ---------------------------------------------------------------- run facts

def package_version(name: str) -> str:
    try:
        return metadata.version(name)
    except metadata.PackageNotFoundError:
        return "not installed"


def sta_version() -> str:
    try:
        proc = subprocess.run(["sta", "-version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as exc:
        return f"unavailable ({exc})"
    return proc.stdout.strip() if proc.returncode == 0 else f"unavailable (exit {proc.returncode})"


def git_commit() -> str:
    """`git rev-parse --short HEAD`, plus +dirty when `git status --porcelain` lists a change."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as exc:
        return f"unknown ({exc})"
    return head + ("+dirty" if status.strip() else "")


def cpu_model() -> str:
    try:
        lines = Path("/proc/cpuinfo").read_text().splitlines()
    except OSError:
        return platform.processor() or "unknown"
    names = [ln.split(":", 1)[1].strip() for ln in lines if ln.startswith("model name")]
    return names[0] if names else platform.processor() or "unknown"


def run_facts() -> dict:
    return {"date_utc": datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
            "commit": git_commit(), "command_line": shlex.join(sys.orig_argv),
            "machine": {"cpu_count": os.cpu_count(), "cpu": cpu_model(), "python": platform.python_version(),
                        "platform": platform.platform(), "load_average_at_start": list(os.getloadavg())},
            "versions": {"liberty-parser": package_version("liberty-parser"), "lark": package_version("lark"),
                         "sta": sta_version()}}


# ---------------------------------------------------------------- figures

def ratios(rows: dict[str, ReaderRow]) -> dict[str, float | None]:
    """Each ratio of RATIO_PAIRS on the totals; None when either reader failed."""
    found = {}
    for slow, fast in RATIO_PAIRS:
        both_ran = rows[slow].ran and rows[fast].ran
        found[f"{slow}/{fast}"] = time_ratio(rows[slow].total(), rows[fast].total()) if both_ran else None
    return found


def goal(ratio_values: dict[str, float | None], round_trips: dict[str, dict]) -> dict:
    """Issue 13's goal: liberty-parser/lark >= SPEED_GOAL, with the round trip kept on every corner."""
    ratio = ratio_values[GOAL_RATIO]
    kept = bool(round_trips) and all(r["kept"] for r in round_trips.values())
    speed = None if ratio is None else speed_goal_met(ratio)
    return {"ratio_name": GOAL_RATIO, "ratio": ratio, "target": SPEED_GOAL, "speed_met": speed,
            "round_trip_kept": kept, "met": None if speed is None else (speed and kept)}


def row_figures(row: ReaderRow) -> dict:
    figures = {"what": row.what, "ran": row.ran, "failure": row.failure, "raw_seconds": row.raw_seconds}
    if row.ran:
        figures.update(median_seconds=row.medians(), total_seconds=row.total())
    return figures


def bench_report(facts: dict, files: dict[str, Path], rows: list[ReaderRow], round_trips: dict) -> dict:
    by_key = {row.key: row for row in rows}
    ratio_values = ratios(by_key)
    verdict = goal(ratio_values, round_trips)
    return {"run": facts, "repeats": REPEATS,
            "files": {c: {"path": str(p), "bytes": p.stat().st_size} for c, p in files.items()},
            "readers": {row.key: row_figures(row) for row in rows}, "ratios": ratio_values,
            "round_trip": round_trips, "goal": verdict, "goal_met": verdict["met"],
            "complete": all(row.ran for row in rows),
            "failures": [row.failure for row in rows if not row.ran]}


# ---------------------------------------------------------------- rendering

def _cell(figures: dict, corner: str | None) -> str:
    if not figures["ran"]:
        return "FAILED"
    return f"{figures['median_seconds'][corner] if corner else figures['total_seconds']:.3f}"


def _figure(value: float | None) -> str:
    return "n/a (a reader failed)" if value is None else f"{value:.2f}"


def table_cells(report: dict) -> list[list[str]]:
    """The header, then per corner its size and every reader's median, then the totals (seconds)."""
    readers = report["readers"]
    head = ["corner", "MB"] + list(readers)
    body = [[c, f"{f['bytes'] / 1e6:.2f}"] + [_cell(r, c) for r in readers.values()]
            for c, f in report["files"].items()]
    return [head] + body + [[f"total ({len(report['files'])})", ""] + [_cell(r, None) for r in readers.values()]]


def table_lines(report: dict) -> list[str]:
    rows = table_cells(report)
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return ["  ".join(text.rjust(w) if i else text.ljust(w) for i, (text, w) in enumerate(zip(row, widths)))
            for row in rows]


def summary_lines(report: dict) -> list[str]:
    verdict = report["goal"]
    kept = sum(r["kept"] for r in report["round_trip"].values())
    met = {None: "not judged (a reader failed)", True: "MET", False: "NOT MET"}[verdict["met"]]
    lines = [f"ratio {name} (totals): {_figure(value)}" for name, value in report["ratios"].items()]
    lines.append(f"round trip of the lark reader (parse_file, write_text, parse_text, compare): kept on "
                 f"{kept}/{len(report['round_trip'])} corners")
    lines.append(f"goal ({verdict['ratio_name']} >= {verdict['target']:g} with the round trip kept): {met} "
                 f"in this run ({verdict['ratio_name']} = {_figure(verdict['ratio'])})")
    return lines + [f"FAILED: {failure}" for failure in report["failures"]]


def heading(report: dict) -> str:
    """What was timed and the run that timed it: the first line of both renderings."""
    run = report["run"]
    return (f"Liberty reading benchmark: {LARK}, the project's reader, against {LIBERTY_PARSER} and "
            f"{OPENSTA}; {run['date_utc']}, commit {run['commit']}")


def text_report(report: dict) -> str:
    title = (f"{heading(report)}\n{len(report['files'])} shipped corners, median of {report['repeats']} "
             "reads a file, seconds")
    return "\n".join([title, ""] + table_lines(report) + [""] + summary_lines(report)) + "\n"


def _loads(values: list[float]) -> str:
    return " ".join(f"{value:.2f}" for value in values)


def markdown_report(report: dict) -> str:
    run, machine = report["run"], report["run"]["machine"]
    head, *body = table_cells(report)
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    rows += ["| " + " | ".join(row) + " |" for row in body]
    readers = [f"- `{key}`: {figures['what']}" for key, figures in report["readers"].items()]
    return "\n".join(
        [f"# {heading(report)}", "",
         f"Command: `{run['command_line']}`", "",
         f"Machine: {machine['cpu_count']} CPUs ({machine['cpu']}), Python {machine['python']}, load average "
         f"at start {_loads(machine['load_average_at_start'])}, at end {_loads(machine['load_average_at_end'])}.",
         "",
         f"Each reader read each of the {len(report['files'])} shipped corners {report['repeats']} times, "
         "interleaved; a cell is the median of a corner's reads in seconds, the total the sum of those "
         "medians. OpenSTA's time is read_liberty alone, measured in Tcl; the Python readers' time runs "
         "from the path to the tree, the file read included, each read after an untimed gc.collect().", ""]
        + readers + [""] + rows + [""] + [f"- {line}" for line in summary_lines(report)]) + "\n"


def write_reports(report: dict, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=2) + "\n")
    markdown = out.with_name("bench.md")
    markdown.write_text(markdown_report(report))
    return markdown


# ---------------------------------------------------------------- entry

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path("build/reports/bench.json"),
                        help="the JSON figures; bench.md is written beside it")
    parser.add_argument("--work", type=Path, default=Path("build/bench/sta"),
                        help="folder of the OpenSTA run folders (script and output of each read)")
    args = parser.parse_args(argv)
    facts = run_facts()
    files = {corner: shipped_liberty(corner) for corner in SHIPPED_CORNERS}
    rows = reader_rows(args.work.resolve())
    run_readers(rows, files, REPEATS)
    round_trips = {corner: round_trip(path) for corner, path in files.items()}
    facts["machine"]["load_average_at_end"] = list(os.getloadavg())
    report = bench_report(facts, files, rows, round_trips)
    markdown = write_reports(report, args.out)
    print(text_report(report), end="")
    print(f"wrote {args.out} and {markdown}")
    for failure in report["failures"]:
        print(f"BENCHMARK FAILED: {failure}", file=sys.stderr)
    return 0 if report["complete"] else 1


if __name__ == "__main__":
    sys.exit(main())
