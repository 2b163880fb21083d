"""Magic's two extractions of one cell from a GDS, each in the cell's run folder.

extract_layout: LVS style (ext2spice lvs), the devices only, for netgen's
comparison. extract_parasitics: the kit's extraction style with the parasitic
capacitances to substrate and between nets (MAGIC_SETTINGS), for the
extracted netlists. Both read the GDS where it lies under the kit's magicrc and
write their script (a jinja2 template), Magic's log and the netlist into the
run folder.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from pisublib.kit import paths
from pisublib.layout.tools import MAGIC_DONE, MAGIC_ERROR, LayoutError, render, run_tool, tool_binary, tool_env

# What extract_parasitics sets before `extract all` and `ext2spice`, in this order (the template
# writes one command a pair). The style is the first of the kit's tech file (ngspice(), the
# nominal capacitances); resistance is not extracted: Magic 8.3's extresist runs on these cells,
# but ext2spice's `extresist on` output keeps each net's lumped capacitance and adds the
# resistor nodes' capacitances on top (README, "Extracted netlists").
MAGIC_SETTINGS = (
    ("extract style", "ngspice()"),
    ("extract do", "capacitance"),
    ("extract do", "coupling"),
    ("extract no", "resistance"),
    ("ext2spice format", "ngspice"),
    ("ext2spice hierarchy", "off"),
    ("ext2spice subcircuit top", "on"),
    ("ext2spice cthresh", "0"),
    ("ext2spice merge", "none"),
    ("ext2spice extresist", "off"),
    ("ext2spice scale", "off"),
)
EXPECTED_STYLE = "ngspice()"
_VERSION = re.compile(r"\b(\d+\.\d+\.\d+)\b")


def magic_args(script: str) -> list[str]:
    return [tool_binary("magic"), "-dnull", "-noconsole", "-rcfile", str(paths.magicrc()), script]


def magic_version() -> str:
    """Magic's version as `magic --version` prints it (such as 8.3.629)."""
    proc = subprocess.run([tool_binary("magic"), "--version"], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=tool_env(), timeout=60)
    found = _VERSION.search(proc.stdout)
    if proc.returncode != 0 or found is None:
        raise LayoutError(f"magic --version exited {proc.returncode} and printed {proc.stdout.strip()!r}")
    return found.group(1)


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


def _check_gds(gds: Path) -> None:
    if not gds.is_file():
        raise LayoutError(f"GDS missing: {gds}")


def extract_layout(cell: str, gds: Path, run_dir: Path) -> Path:
    """Extract cell from gds with Magic in run_dir (LVS style); return the layout netlist."""
    _check_gds(gds)
    argv = magic_args("extract.tcl")
    netlist = run_dir / "layout.spice"
    (run_dir / "extract.tcl").write_text(render(
        "layout_extract.tcl.j2", cell=cell, gds=gds.resolve(), run_dir=run_dir.resolve(),
        netlist=netlist.resolve(), done_marker=MAGIC_DONE, error_marker=MAGIC_ERROR))
    run_tool(argv, run_dir, "magic.log", MAGIC_DONE, MAGIC_ERROR)
    check_layout_netlist(netlist, cell)
    return netlist


def extract_parasitics(cell: str, gds: Path, run_dir: Path) -> Path:
    """Extract cell from gds with Magic in run_dir under MAGIC_SETTINGS (devices and parasitic
    capacitances); return Magic's netlist. The style the .ext file names must be EXPECTED_STYLE."""
    _check_gds(gds)
    argv = magic_args("extract_parasitics.tcl")
    netlist = run_dir / "magic_parasitics.spice"
    (run_dir / "extract_parasitics.tcl").write_text(render(
        "parasitic_extract.tcl.j2", cell=cell, gds=gds.resolve(), run_dir=run_dir.resolve(),
        netlist=netlist.resolve(), settings=MAGIC_SETTINGS,
        done_marker=MAGIC_DONE, error_marker=MAGIC_ERROR))
    run_tool(argv, run_dir, "magic_parasitics.log", MAGIC_DONE, MAGIC_ERROR)
    ext_style(run_dir / f"{cell}.ext")
    if not netlist.is_file():
        raise LayoutError(f"Magic wrote no netlist for {cell}: {netlist} missing")
    return netlist


def ext_style(ext: Path) -> str:
    """The extraction style Magic's .ext file names; anything but EXPECTED_STYLE raises."""
    if not ext.is_file():
        raise LayoutError(f"Magic wrote no extraction file: {ext} missing")
    for line in ext.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:1] == ["style"]:
            if words[1:] != [EXPECTED_STYLE]:
                raise LayoutError(f"{ext}: extraction style {' '.join(words[1:])!r}, not {EXPECTED_STYLE!r}")
            return EXPECTED_STYLE
    raise LayoutError(f"{ext} names no extraction style")
