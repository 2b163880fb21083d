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

Magic and netgen run through pisublib.layout (tools, magic, netgen): the
same runner, templates and report reader serve the extracted-netlists step.
Each run has only the outer time limit pisublib.layout.tools.TOOL_TIMEOUT_S,
a guard against a hung tool (its docstring says why there is no count limit):
a run that reaches it is a failing verdict naming the tool and the run
folder, never a pass.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from pisublib.kit import paths
from pisublib.layout.extracted import devices_only_netlist
from pisublib.layout.magic import extract_layout, schematic_subckt
from pisublib.layout.netgen import compare_netlists, judge_netgen_report
from pisublib.layout.tools import LayoutError, check_cell_name, prepare_run_dir, tool_binary
from pisublib.liberty.model import LibertyError
from pisublib.liberty.reader import read_library

__all__ = ["LayoutError", "LayoutVerdict", "characterised_netlist", "check_cell_layout", "check_layouts",
           "check_written_libraries", "judge_netgen_report", "written_cells"]

_RUN_OUTPUTS = ("layout.spice", "extract.tcl", "magic.log", "lvs.tcl", "netgen.log", "lvs.report")


@dataclass(frozen=True)
class LayoutVerdict:
    cell: str
    ok: bool
    reason: str
    report_path: Path | None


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
        run_dir = prepare_run_dir(Path(work_dir) / cell, _RUN_OUTPUTS)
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
        # an extracted netlist's parasitic capacitors are left out of netgen's schematic (devices_only_netlist)
        schematic = devices_only_netlist(netlist, Path(work_dir) / label / "schematic_devices.spice")
        verdicts[label] = check_layouts(cells, Path(work_dir) / label, schematic)
    return verdicts
