"""Runs Magic and netgen, each in a cell's run folder, and renders their scripts.

A missing tool, a tool's non-zero exit, an error line of the script's own, a
script that did not reach its done marker, or a run past TOOL_TIMEOUT_S raises
LayoutError naming the tool, the run folder and its log.

Bounds: neither tool offers a count limit on these runs. Read for it: Magic
8.3's `extract help` and `ext2spice help` (their options set styles,
thresholds and output forms; `extract stepsize` is a tile size, not a count)
and netgen 1.5's `help` and its Tcl procedure `lvs` (options -list, -json,
-blackbox and -noflatten=; it calls `run converge`, which runs the comparison
to convergence, where `iterate` would run one step). Each run therefore has
only the outer time limit TOOL_TIMEOUT_S, a guard against a hung tool: a run
that reaches it is a failure naming the tool and the run folder, never a pass.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from pisublib.kit import paths
from pisublib.script_templates import render_template

MAGIC_DONE = "PISUBLIB-MAGIC-DONE"
MAGIC_ERROR = "PISUBLIB-MAGIC-ERROR:"
NETGEN_DONE = "PISUBLIB-NETGEN-DONE"
NETGEN_ERROR = "PISUBLIB-NETGEN-ERROR:"
# A guard against a hung tool only (Magic and netgen take no count limit on these runs):
# a run that reaches it is a failure naming the tool, never a pass.
TOOL_TIMEOUT_S = 600
_CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class LayoutError(RuntimeError):
    """A layout step could not run or did not finish; the message names the step and file."""


def render(name: str, /, **values) -> str:
    """Renders template `name` of layout/templates; a value Tcl cannot carry raises LayoutError."""
    return render_template("pisublib.layout", name, LayoutError, **values)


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


def check_cell_name(cell: str) -> None:
    if not _CELL_NAME.match(cell):
        raise LayoutError(f"cell name {cell!r} is not a plain cell name")


def prepare_run_dir(run_dir: Path, outputs: tuple[str, ...]) -> Path:
    """Create a cell's run folder and remove the named files and the .ext files an earlier run
    there wrote."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (run_dir / name).unlink(missing_ok=True)
    for stale in run_dir.glob("*.ext"):
        stale.unlink()
    return run_dir
