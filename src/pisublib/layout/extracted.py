"""`pisublib extract-netlists`: one netlist of the characterised cells extracted from their layout.

For each cell, in a run folder of its own (<work>/<cell>/): Magic extracts the
cell from the kit's standard-cell GDS with its parasitic capacitances
(layout.magic.extract_parasitics); the extracted subcircuit is read by
kit.netlist (every line must be a transistor, capacitor or resistor); the
layout check compares it with the kit netlist's subcircuit of the same name:
the ports as a set, the device lists (layout.devices: model, connections, w
and l), and netgen on its devices (layout.netgen, the kit's set-up). A cell
passes only when all of them agree; a missing tool or file, a tool's non-zero
exit and an unread line fail it, with a message naming the cell.

Written into the output folder: NETLIST_NAME, the cells that passed, each as a
.subckt of the kit's name and port order (so that a deck that includes the
kit's netlist can include it instead: the characterise command's --netlist),
and RECORD_NAME: per cell the verdict, the extracted capacitance on each port
net (the sum of every capacitor on it: to substrate, to the supplies and to
the other nets, F), the element counts, whether resistance was extracted, and
Magic's version and settings. A cell that fails is left out of the netlist and
named in the record; extract_netlists reports it to the caller.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from pisublib.kit import header, paths
from pisublib.kit.netlist import SUPPLY_PORTS, Subckt, read_subckt, read_subckts
from pisublib.layout.devices import compare_devices
from pisublib.layout.magic import MAGIC_SETTINGS, EXPECTED_STYLE, extract_parasitics, magic_version
from pisublib.layout.netgen import compare_netlists, judge_netgen_report
from pisublib.layout.tools import LayoutError, check_cell_name, prepare_run_dir, render, tool_binary
from pisublib.liberty.model import LibertyError
from pisublib.progress import bar, step

NETLIST_NAME = "sg13g2_stdcell_extracted.spice"
RECORD_NAME = "extracted.json"
RESISTANCE = {
    "extracted": False,
    "why": ("Magic 8.3's extresist runs on these cells, but ext2spice with `extresist on` keeps each "
            "net's lumped capacitance and adds the resistor nodes' capacitances on top of it, so the "
            "capacitances would be counted twice; the netlist holds the capacitances of the lumped "
            "extraction and no resistor"),
}
_RUN_OUTPUTS = ("extract_parasitics.tcl", "magic_parasitics.log", "magic_parasitics.spice",
                "layout_devices.spice", "lvs.tcl", "netgen.log", "lvs.report")


@dataclass(frozen=True)
class CellResult:
    cell: str
    ok: bool
    reason: str
    subckt: Subckt | None = None
    record: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Outcome:
    netlist: Path
    record: Path
    results: tuple[CellResult, ...]
    wall_seconds: float

    @property
    def failed(self) -> list[CellResult]:
        return [r for r in self.results if not r.ok]


# ---------------------------------------------------------------- one cell

def read_extracted(magic_netlist: Path, kit: Subckt) -> Subckt:
    """Magic's subcircuit of kit's cell, its ports put in the kit's order; the ports must be the
    kit's (as a set)."""
    found = read_subckts(magic_netlist)
    if kit.name not in found:
        raise LayoutError(f"{kit.name}: Magic's netlist {magic_netlist} holds no complete .subckt {kit.name}")
    sub = found[kit.name]
    if sorted(sub.ports) != sorted(kit.ports):
        raise LayoutError(f"{kit.name}: the layout's ports {' '.join(sub.ports)} are not the kit's"
                          f" {' '.join(kit.ports)}")
    return replace(sub, ports=kit.ports)


def port_roles(cell: str, ports: tuple[str, ...]) -> dict[str, str]:
    """port -> output, input or supply, from the kit's Liberty (the cell's function pins)."""
    view = header.cell_view(header.shipped_library(), cell)
    roles = {view.output: "output", **{p: "input" for p in view.inputs},
             **{p: "supply" for p in SUPPLY_PORTS}}
    unknown = [p for p in ports if p not in roles]
    if unknown or set(roles) != set(ports):
        raise LayoutError(f"{cell}: the kit's Liberty gives pins {' '.join(sorted(roles))}, the netlist"
                          f" ports {' '.join(ports)}")
    return roles


def capacitance_record(sub: Subckt, roles: dict[str, str]) -> dict[str, dict]:
    """Per port net: its role, the total capacitance on it (every capacitor with one end on it,
    F) and that total split by the net at the other end."""
    record = {port: {"role": roles[port], "total_F": 0.0, "to_F": {}} for port in sub.ports}
    for cap in (p for p in sub.passives if p.kind == "C"):
        for net, other in ((cap.a, cap.b), (cap.b, cap.a)):
            if net in record and net != other:
                record[net]["total_F"] += cap.value
                record[net]["to_F"][other] = record[net]["to_F"].get(other, 0.0) + cap.value
    return record


def devices_only(sub: Subckt, path: Path) -> Path:
    """The subcircuit's transistors alone, for netgen (the kit's netgen set-up has no C or R class)."""
    path.write_text(render("extracted_netlist.spice.j2", **netlist_values(
        [replace(sub, passives=())], "devices of one extracted cell, for netgen (capacitors left out)")))
    return path


def devices_only_netlist(netlist: Path, out: Path) -> Path:
    """A copy of a netlist (every subcircuit) with its capacitors and resistors left out, for netgen as
    the schematic (the kit's netgen set-up has no C or R class); a netlist without any is returned as it is."""
    subs = list(read_subckts(netlist).values())
    if not any(s.passives for s in subs):
        return Path(netlist)
    return _write(out, render("extracted_netlist.spice.j2", **netlist_values(
        [replace(s, passives=()) for s in subs], f"devices of {netlist}, for netgen (capacitors left out)")))


def check_against_kit(layout: Subckt, kit: Subckt, kit_netlist: Path, run_dir: Path) -> tuple[bool, str]:
    """The layout check: device lists (layout.devices) and netgen; (ok, reason)."""
    problems = compare_devices(layout, kit)
    report = compare_netlists(kit.name, devices_only(layout, run_dir / "layout_devices.spice"),
                              kit_netlist, run_dir)
    netgen_ok, netgen_reason = judge_netgen_report(report.read_text(errors="replace"), kit.name)
    if not netgen_ok:
        problems.append(netgen_reason)
    if problems:
        return False, "; ".join(problems)
    return True, (f"{kit.name}: {len(layout.transistors)} layout transistors agree with the kit's"
                  f" {len(kit.transistors)} in model, connections, w and l; {netgen_reason}")


def cell_record(sub: Subckt, roles: dict[str, str], run_dir: Path) -> dict:
    kinds = [p.kind for p in sub.passives]
    return {"ports": list(sub.ports), "capacitance": capacitance_record(sub, roles),
            "elements": {"transistors": len(sub.transistors), "C": kinds.count("C"), "R": kinds.count("R")},
            "resistance_extracted": kinds.count("R") > 0, "style": EXPECTED_STYLE,
            "settings": [list(s) for s in MAGIC_SETTINGS], "run_dir": str(run_dir)}


def extract_cell(cell: str, kit_netlist: Path, gds: Path, work_dir: Path) -> CellResult:
    """Extract one cell and check it against the kit's; never raises for a failing cell."""
    sub, record = None, {}
    try:
        check_cell_name(cell)
        tool_binary("magic")
        tool_binary("netgen")
        kit = read_subckt(kit_netlist, cell)
        run_dir = prepare_run_dir(work_dir / cell, _RUN_OUTPUTS)
        sub = read_extracted(extract_parasitics(cell, gds, run_dir), kit)
        record = cell_record(sub, port_roles(cell, kit.ports), run_dir)
        ok, reason = check_against_kit(sub, kit, kit_netlist, run_dir)
    except (LayoutError, paths.KitError, header.HeaderError, LibertyError) as exc:
        reason = str(exc) if str(exc).startswith(f"{cell}:") else f"{cell}: {exc}"
        return CellResult(cell, False, reason, sub, record)
    return CellResult(cell, ok, reason, sub, record)


def _extract_one(args: tuple[str, Path, Path, Path]) -> CellResult:
    return extract_cell(*args)


# ---------------------------------------------------------------- the step

def netlist_values(subs: list[Subckt], purpose: str, kit_netlist: Path | None = None,
                   gds: Path | None = None, version: str = "") -> dict:
    settings = "; ".join(f"{command} {value}" for command, value in MAGIC_SETTINGS)
    cells = [{"name": s.name, "ports": s.ports, "transistors": s.transistors,
              "capacitors": [p for p in s.passives if p.kind == "C"],
              "resistors": [p for p in s.passives if p.kind == "R"]} for s in subs]
    return {"kit": paths.KIT_NAME, "magic_version": version or "(version not read)", "style": EXPECTED_STYLE,
            "resistance": "not extracted" if not RESISTANCE["extracted"] else "extracted",
            "settings": settings, "gds": gds or "(see the record)", "kit_netlist": kit_netlist or "(see the record)",
            "cells": cells, "purpose": purpose}


def _write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)
    return path


def run_cells(cells: list[str], kit_netlist: Path, gds: Path, work_dir: Path, jobs: int) -> list[CellResult]:
    args = [(cell, kit_netlist, gds, work_dir) for cell in cells]
    workers = max(1, min(jobs, len(args)))
    step(f"extract-netlists: {len(args)} cells, Magic and netgen in {workers} worker(s)")
    with bar(len(args), "extract-netlists: cells extracted and checked", "cell") as meter:
        if workers == 1:
            return [_counted(_extract_one(a), meter) for a in args]
        with ProcessPoolExecutor(workers) as pool:
            return [_counted(r, meter) for r in pool.map(_extract_one, args)]


def _counted(result: CellResult, meter) -> CellResult:
    meter.update(1)
    return result


def extract_netlists(cells: list[str], out_dir: Path, work_dir: Path, jobs: int,
                     kit_netlist: Path | None = None, gds: Path | None = None) -> Outcome:
    """Extract and check every cell; write the netlist of those that pass and the record of all."""
    if not cells:
        raise LayoutError("no cells given to extract-netlists")
    started = time.monotonic()
    kit_netlist = Path(kit_netlist or paths.stdcell_spice()).resolve()
    gds = Path(gds or paths.stdcell_gds()).resolve()
    version = magic_version()
    results = run_cells(list(dict.fromkeys(cells)), kit_netlist, gds, Path(work_dir).resolve(), jobs)
    passed = [r.subckt for r in results if r.ok]
    netlist = _write(Path(out_dir) / NETLIST_NAME, render("extracted_netlist.spice.j2", **netlist_values(
        passed, "the cells that passed the layout check", kit_netlist, gds, version)))
    wall = time.monotonic() - started
    record = {"netlist": str(netlist.resolve()), "kit_netlist": str(kit_netlist), "gds": str(gds),
              "magic": {"version": version, "magicrc": str(paths.magicrc()), "style": EXPECTED_STYLE,
                        "settings": [list(s) for s in MAGIC_SETTINGS]},
              "resistance": RESISTANCE, "wall_seconds": round(wall, 3), "jobs": jobs,
              "cells": {r.cell: {"verdict": {"ok": r.ok, "reason": r.reason}, "written": r.ok, **r.record}
                        for r in results}}
    record_path = _write(Path(out_dir) / RECORD_NAME, json.dumps(record, indent=1) + "\n")
    return Outcome(netlist, record_path, tuple(results), wall)
