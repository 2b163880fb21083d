"""netgen's comparison of an extracted layout netlist with a schematic netlist, and its report.

compare_netlists runs netgen's `lvs` on one cell under the kit's netgen set-up,
which matches the devices and compares w and l within the set-up's tolerance.
judge_netgen_report passes a cell only when netgen's report for it says the
netlists match uniquely with no property errors, the final result is "Circuits
match uniquely." with nothing after it, and every pin name of the layout equals
the schematic's; a missing report section or a report line the parser does not
recognise fails, saying what.
"""
from __future__ import annotations

import re
from pathlib import Path

from pisublib.kit import paths
from pisublib.layout.tools import NETGEN_DONE, NETGEN_ERROR, LayoutError, render, run_tool, tool_binary

_DASHES = re.compile(r"^-{20,}(\|-+)?$")
_MATCH_LINE = "Netlists match uniquely."
_FINAL_MATCH = "Circuits match uniquely."


def compare_netlists(cell: str, layout_netlist: Path, schematic: Path, run_dir: Path) -> Path:
    """Run netgen LVS of cell under the kit's set-up; return its report."""
    netgen = tool_binary("netgen")
    report = run_dir / "lvs.report"
    script = run_dir / "lvs.tcl"
    script.write_text(render("layout_lvs.tcl.j2", cell=cell,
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
