"""Planted faults for the tests, each made in a copy: never a switch in the product.

Every copy written here starts with lines that say it is a deliberate test
bug and what was changed; nothing in src/ knows of these helpers.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

LIBERTY_BANNER = "/* DELIBERATE TEST BUG (a copy made by the tests): {what} */\n"
SPICE_BANNER = "* DELIBERATE TEST BUG (a copy made by the tests): {what}\n"


def liberty_copy(text: str, what: str, out: Path) -> Path:
    """A Liberty copy whose first line names the planted fault."""
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(LIBERTY_BANNER.format(what=what) + text)
    return out


def netlist_with_length_scaled(netlist: Path, cell: str, device: str, factor: float, out: Path) -> Path:
    """A copy of the SPICE netlist in which one transistor's l= is multiplied by factor."""
    text = Path(netlist).read_text()
    block = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", text, re.M | re.S | re.I)
    if block is None:
        raise LookupError(f"cell {cell!r} not in {netlist}")
    dev = re.search(rf"^{re.escape(device)} .*?\bl=([0-9.eE+-]+)(n|u)?", block.group(0), re.M)
    if dev is None:
        raise LookupError(f"device {device!r} with an l= parameter not in {cell}")
    scale = {"n": 1e-9, "u": 1e-6, None: 1.0}[dev.group(2)]
    new_l = float(dev.group(1)) * scale * factor
    start, end = block.start() + dev.start(1), block.start() + dev.end(0)
    banner = SPICE_BANNER.format(what=f"{cell} {device} l multiplied by {factor:g} (now {new_l:.6e} m)")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(banner + text[:start] + f"{new_l:.6e}" + text[end:])
    return out


def patched_copy(patch: Path, src_pisublib: Path, root: Path) -> Path:
    """A copy of the package src_pisublib under root/src with a deliberate-test-bug patch applied
    (`patch -p1` from root); the folder to put on PYTHONPATH. A patch that does not apply cleanly
    raises."""
    shutil.copytree(src_pisublib, root / "src" / "pisublib", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-i", str(patch)],
                          cwd=root, capture_output=True, text=True)
    rejects = sorted(str(p) for p in root.rglob("*.rej"))
    if done.returncode != 0 or rejects:
        raise RuntimeError(f"{patch.name} does not apply to a copy of src/ (exit {done.returncode}, rejects "
                           f"{rejects}):\n{done.stdout}{done.stderr}")
    return root / "src"
