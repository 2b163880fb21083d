"""Layout check: each characterised cell's layout against the netlist being characterised.

For one cell: Magic reads the kit's standard-cell GDS, extracts the cell and
writes its netlist with ext2spice in LVS style (devices as sg13_lv_nmos /
sg13_lv_pmos instances with w and l); netgen then compares that netlist with
the cell's subcircuit in the schematic netlist (the kit's standard-cell SPICE
netlist unless another is given) under the kit's netgen set-up, which matches
the devices and compares w and l within the set-up's tolerance.

A cell passes only when netgen's report for it says the netlists match
uniquely with no property errors, the final result is "Circuits match
uniquely." with nothing after it, and every pin name of the layout equals the
schematic's. A missing tool, file, report or report section, a tool's non-zero
exit, a run that did not reach its end, or a report line the parser does not
recognise is a failing verdict that says what failed and where.

Each cell runs in a run folder of its own, <work_dir>/<cell>/; nothing from the
kit is copied: the tools read the kit's files where they lie.

The gate (check_written_libraries) takes its cells from each written library
(the cells that library holds) and its schematic from the main job's record of
that library, build/results/<library>.json, key "netlist": the SPICE netlist
that was characterised. A missing or garbled record, or one without that key,
fails naming the file.

Bounds: neither tool offers a count limit on these runs. Read for it: Magic
8.3's `extract help` and `ext2spice help` (their options set styles,
thresholds and output forms; `extract stepsize` is a tile size, not a count)
and netgen 1.5's `help` and its Tcl procedure `lvs` (options -list, -json,
-blackbox and -noflatten=; it calls `run converge`, which runs the comparison
to convergence, where `iterate` would run one step). Each run therefore has
only the outer time limit TOOL_TIMEOUT_S, a guard against a hung tool: a run
that reaches it is a failing verdict naming the tool and the run folder,
never a pass.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from pisublib.kit import paths
from pisublib.liberty.model import LibertyError
from pisublib.liberty.reader import read_library
from pisublib.verify.tool_scripts import render

MAGIC_DONE = "PISUBLIB-MAGIC-DONE"
MAGIC_ERROR = "PISUBLIB-MAGIC-ERROR:"
NETGEN_DONE = "PISUBLIB-NETGEN-DONE"
NETGEN_ERROR = "PISUBLIB-NETGEN-ERROR:"
# A guard against a hung tool only (Magic and netgen take no count limit on these runs):
# a run that reaches it is a failure naming the tool, never a pass.
TOOL_TIMEOUT_S = 600
_CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_DASHES = re.compile(r"^-{20,}(\|-+)?$")
_MATCH_LINE = "Netlists match uniquely."
_FINAL_MATCH = "Circuits match uniquely."


class LayoutError(RuntimeError):
    """A layout-check step could not run or did not finish; the message names the step and file."""


@dataclass(frozen=True)
class LayoutVerdict:
    cell: str
    ok: bool
    reason: str
    report_path: Path | None


# ---------------------------------------------------------------- tools

def tool_binary(name: str) -> str:
    exe = shutil.which(name)
    if exe is None:
        raise LayoutError(f"{name} is not on PATH: the layout check cannot run")
    return exe


def tool_env() -> dict[str, str]:
    """The environment for Magic and netgen: the kit's root and name set explicitly."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(paths.pdk_root())
    env["PDK"] = paths.KIT_NAME
    return env


def run_tool(argv: list[str], run_dir: Path, log_name: str, done_marker: str,
             error_marker: str) -> str:
    """Run one tool to its end in run_dir; return its output, or raise naming what failed."""
    tool = Path(argv[0]).name
    try:
        proc = subprocess.run(argv, cwd=run_dir, env=tool_env(), capture_output=True,
                              text=True, stdin=subprocess.DEVNULL, timeout=TOOL_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise LayoutError(f"{tool} did not finish within {TOOL_TIMEOUT_S} s in {run_dir}") from exc
    output = proc.stdout + "\n--- stderr ---\n" + proc.stderr
    (run_dir / log_name).write_text(output)
    for line in output.splitlines():
        if line.startswith(error_marker):
            raise LayoutError(f"{tool} failed in {run_dir}: {line[len(error_marker):].strip()}"
                              f" (log {run_dir / log_name})")
    if proc.returncode != 0:
        raise LayoutError(f"{tool} exited {proc.returncode} in {run_dir} (log {run_dir / log_name})")
    if done_marker not in proc.stdout.splitlines():
        raise LayoutError(f"{tool} stopped before the end of its script in {run_dir}"
                          f" (log {run_dir / log_name})")
    return output


# ---------------------------------------------------------------- inputs

def check_cell_name(cell: str) -> None:
    if not _CELL_NAME.match(cell):
        raise LayoutError(f"cell name {cell!r} is not a plain cell name")


def schematic_subckt(schematic: Path, cell: str) -> list[str]:
    """The lines of cell's .subckt in a SPICE netlist (continuation lines joined)."""
    if not schematic.is_file():
        raise LayoutError(f"netlist missing: {schematic}")
    lines: list[str] = []
    inside = False
    for raw in schematic.read_text().splitlines():
        words = raw.split()
        if not inside:
            inside = len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell
            if inside:
                lines.append(raw)
            continue
        if words and words[0].lower() == ".ends":
            return lines
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif words and not raw.startswith("*"):
            lines.append(raw)
    raise LayoutError(f"cell {cell} has no complete .subckt in {schematic}")


def check_layout_netlist(netlist: Path, cell: str) -> None:
    """The extracted netlist holds cell with devices that carry w and l (so netgen can compare them)."""
    if not netlist.is_file():
        raise LayoutError(f"Magic wrote no layout netlist for {cell}: {netlist} missing")
    body = schematic_subckt(netlist, cell)[1:]
    devices = [line for line in body if line.split()[0][0] in "XxMm"]
    if not devices:
        raise LayoutError(f"layout netlist {netlist} of {cell} holds no transistor")
    for line in devices:
        names = {word.split("=", 1)[0].lower() for word in line.split() if "=" in word}
        if not {"w", "l"} <= names:
            raise LayoutError(f"layout device without w and l in {netlist}: {line.strip()}")


# ---------------------------------------------------------------- runs

_RUN_OUTPUTS = ("layout.spice", "extract.tcl", "magic.log", "lvs.tcl", "netgen.log", "lvs.report")


def prepare_run_dir(run_dir: Path) -> Path:
    """Create the cell's run folder and remove what an earlier run there wrote."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for name in _RUN_OUTPUTS:
        (run_dir / name).unlink(missing_ok=True)
    for stale in run_dir.glob("*.ext"):
        stale.unlink()
    return run_dir


def extract_layout(cell: str, gds: Path, run_dir: Path) -> Path:
    """Extract cell from gds with Magic in run_dir; return the layout netlist."""
    if not gds.is_file():
        raise LayoutError(f"GDS missing: {gds}")
    magic = tool_binary("magic")
    netlist = run_dir / "layout.spice"
    script = run_dir / "extract.tcl"
    script.write_text(render("layout_extract.tcl.j2", LayoutError, cell=cell, gds=gds.resolve(),
                             run_dir=run_dir.resolve(), netlist=netlist.resolve(),
                             done_marker=MAGIC_DONE, error_marker=MAGIC_ERROR))
    run_tool([magic, "-dnull", "-noconsole", "-rcfile", str(paths.magicrc()), script.name],
             run_dir, "magic.log", MAGIC_DONE, MAGIC_ERROR)
    check_layout_netlist(netlist, cell)
    return netlist


def compare_netlists(cell: str, layout_netlist: Path, schematic: Path, run_dir: Path) -> Path:
    """Run netgen LVS of cell under the kit's set-up; return its report."""
    netgen = tool_binary("netgen")
    report = run_dir / "lvs.report"
    script = run_dir / "lvs.tcl"
    script.write_text(render("layout_lvs.tcl.j2", LayoutError, cell=cell,
                             layout_netlist=layout_netlist.resolve(),
                             schematic=schematic.resolve(), setup=paths.netgen_setup(),
                             report=report.resolve(),
                             done_marker=NETGEN_DONE, error_marker=NETGEN_ERROR))
    run_tool([netgen, "-batch", "source", script.name], run_dir, "netgen.log",
             NETGEN_DONE, NETGEN_ERROR)
    if not report.is_file():
        raise LayoutError(f"netgen wrote no report for {cell}: {report} missing")
    return report


# ---------------------------------------------------------------- netgen's report

_HEADER = re.compile(r"^Circuit 1:\s*(\S+)\s*\|\s*Circuit 2:\s*(\S+)\s*$")
_DEVICE_COUNT = re.compile(r"^Number of devices:\s*(\d+)$")


def _two_columns(line: str) -> tuple[str, str]:
    if line.count("|") != 1:
        raise LayoutError(f"unparsed line in netgen's report: {line.strip()!r}")
    left, right = line.split("|")
    return left.strip(), right.strip()


def read_table(lines: list[str], header: int) -> tuple[list[tuple[str, str]], int]:
    """Rows of the two-column table headed at lines[header]; the index after its closing rule."""
    if header + 1 >= len(lines) or not _DASHES.match(lines[header + 1].strip()):
        raise LayoutError(f"netgen's report: no rule under table header {lines[header].strip()!r}")
    rows = []
    for index in range(header + 2, len(lines)):
        if _DASHES.match(lines[index].strip()):
            return rows, index + 1
        rows.append(_two_columns(lines[index]))
    raise LayoutError(f"netgen's report ends inside table {lines[header].strip()!r}")


def find_section(lines: list[str], title: str, cell: str) -> int:
    """Index of the table header of the last section `title` whose two circuits are cell."""
    found = None
    for index, line in enumerate(lines[:-1]):
        header = _HEADER.match(lines[index + 1].strip())
        if line.strip() == title and header and header.groups() == (cell, cell):
            found = index + 1
    if found is None:
        raise LayoutError(f"netgen's report has no '{title}' section for {cell}")
    return found


def _lines_until_blank(lines: list[str], start: int, limit: int = 12) -> list[str]:
    block = []
    for line in lines[start:]:
        if not line.strip() or len(block) == limit:
            break
        if line.strip() != ".":
            block.append(" ".join(line.split()))
    return block


def judge_summary(lines: list[str], cell: str) -> str | None:
    """None when the cell's subcircuit summary says a unique match; else the reason."""
    header = find_section(lines, "Subcircuit summary:", cell)
    rows, after = read_table(lines, header)
    counts = [_DEVICE_COUNT.match(side) for row in rows for side in row]
    counts = [int(found.group(1)) for found in counts if found]
    if len(counts) != 2:
        raise LayoutError(f"netgen's report: no device counts in the summary of {cell}")
    verdict = _lines_until_blank(lines, after)
    if not verdict or verdict[0] != _MATCH_LINE:
        kind = "property mismatch" if verdict and "property" in verdict[0] else "mismatch"
        return f"netgen: {kind} in {cell}: " + (" ".join(verdict) or "no verdict under the summary")
    if counts[0] != counts[1] or counts[0] == 0:
        return f"netgen: {cell} has {counts[0]} layout and {counts[1]} schematic devices"
    return None


def judge_final(lines: list[str]) -> str | None:
    """None when the last final result is a unique match and nothing else."""
    finals = [index for index, line in enumerate(lines) if line.startswith("Final result:")]
    if not finals:
        raise LayoutError("netgen's report has no final result")
    first = lines[finals[-1]][len("Final result:"):].strip()
    block = ([first] if first else []) + _lines_until_blank(lines, finals[-1] + 1)
    if block != [_FINAL_MATCH]:
        return "netgen final result: " + (" ".join(block) or "empty")
    return None


def judge_pins(lines: list[str], cell: str) -> tuple[str | None, list[str]]:
    """(None, pins) when every layout pin name equals the schematic's; else (reason, pins)."""
    rows, after = read_table(lines, find_section(lines, "Subcircuit pins:", cell))
    if not rows:
        raise LayoutError(f"netgen's report lists no pins of {cell}")
    pins = [left for left, _ in rows]
    unequal = [f"{left or '(none)'}/{right or '(none)'}" for left, right in rows
               if left != right or not left]
    if unequal:
        return f"pin names differ in {cell} (layout/schematic): {', '.join(unequal)}", pins
    if after >= len(lines) or lines[after].strip() != "Cell pin lists are equivalent.":
        return f"netgen did not find the pin lists of {cell} equivalent", pins
    if f"Device classes {cell} and {cell} are equivalent." not in (ln.strip() for ln in lines):
        return f"netgen did not find the device classes of {cell} equivalent", pins
    return None, pins


def judge_netgen_report(text: str, cell: str) -> tuple[bool, str]:
    """(ok, reason) from netgen's LVS report for cell; any gap or unparsed part fails."""
    if not text.strip():
        return False, f"netgen's report for {cell} is empty"
    lines = text.splitlines()
    try:
        reason = judge_summary(lines, cell)
        if reason is None and re.search(r"property error", text, re.IGNORECASE):
            reason = f"netgen reports property errors for {cell}"
        if reason is None:
            reason, pins = judge_pins(lines, cell)
        reason = reason or judge_final(lines)
    except LayoutError as exc:
        return False, str(exc)
    if reason:
        return False, reason
    return True, (f"netgen: {cell} layout and schematic match uniquely with no property errors;"
                  f" pins {' '.join(pins)}")


# ---------------------------------------------------------------- public API

def check_cell_layout(cell: str, work_dir: Path | str, schematic: Path | str | None = None,
                      *, gds: Path | str | None = None) -> LayoutVerdict:
    """Extract cell from the kit's GDS (or gds) and compare it with schematic (default: the kit's)."""
    report = None
    try:
        check_cell_name(cell)
        tool_binary("magic")
        tool_binary("netgen")
        schematic_path = Path(schematic) if schematic is not None else paths.stdcell_spice()
        gds_path = Path(gds) if gds is not None else paths.stdcell_gds()
        schematic_subckt(schematic_path, cell)
        run_dir = prepare_run_dir(Path(work_dir) / cell)
        layout_netlist = extract_layout(cell, gds_path, run_dir)
        report = compare_netlists(cell, layout_netlist, schematic_path, run_dir)
        ok, reason = judge_netgen_report(report.read_text(errors="replace"), cell)
    except (LayoutError, paths.KitError) as exc:
        return LayoutVerdict(cell=cell, ok=False, reason=str(exc), report_path=report)
    return LayoutVerdict(cell=cell, ok=ok, reason=reason, report_path=report)


def check_layouts(cells: list[str], work_dir: Path | str, schematic: Path | str | None = None,
                  *, gds: Path | str | None = None) -> list[LayoutVerdict]:
    """One verdict per cell, in the order given; a failing cell does not stop the others."""
    if not cells:
        raise LayoutError("no cells given to the layout check")
    return [check_cell_layout(cell, work_dir, schematic, gds=gds) for cell in cells]


# ---------------------------------------------------------------- the gate on the written libraries

def characterised_netlist(record: Path, library: str) -> Path:
    """The SPICE netlist the main job characterised `library` with, from its results record."""
    if not record.is_file():
        raise LayoutError(f"results record of {library} missing: {record}")
    try:
        data = json.loads(record.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise LayoutError(f"results record {record} is not JSON: {exc}") from None
    if not isinstance(data, dict) or data.get("library") != library:
        found = data.get("library") if isinstance(data, dict) else type(data).__name__
        raise LayoutError(f"results record {record} is not that of {library} (library: {found!r})")
    netlist = data.get("netlist")
    if not isinstance(netlist, str) or not netlist.strip():
        raise LayoutError(f"results record {record} has no \"netlist\" (the SPICE netlist that was"
                          f" characterised)")
    if not Path(netlist).is_absolute():
        raise LayoutError(f"results record {record}: netlist {netlist!r} is not an absolute path")
    return Path(netlist)


def written_cells(lib: Path) -> tuple[str, list[str]]:
    """(library name, cell names in the order written) of a written Liberty file."""
    try:
        library = read_library(lib)
    except (LibertyError, OSError) as exc:
        raise LayoutError(f"written library {lib} cannot be read: {exc}") from None
    if not library.cells:
        raise LayoutError(f"written library {lib} holds no cell")
    return library.name, list(library.cells)


def check_written_libraries(libs: dict[str, Path], build: Path | str,
                            work_dir: Path | str) -> dict[str, list[LayoutVerdict]]:
    """Per library label: one verdict per cell the written library holds, its layout against the
    netlist the main job characterised (run folders under <work_dir>/<label>/)."""
    if not libs:
        raise LayoutError("no written library given to the layout check")
    verdicts = {}
    for label, lib in libs.items():
        library, cells = written_cells(Path(lib))
        netlist = characterised_netlist(Path(build) / "results" / f"{library}.json", library)
        verdicts[label] = check_layouts(cells, Path(work_dir) / label, netlist)
    return verdicts
