"""Runs ngspice in batch mode in a run folder of its own.

Each run: the deck and the kit's .spiceinit side by side, PDK=ihp-sg13g2 in the
environment (the .spiceinit builds its OSDI paths from it), one thread.
A non-zero exit, a missing ngspice or an error line in its output raises SimError;
nothing is read from a run that failed.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from pisublib.kit import paths

# ngspice prints these when a deck, a model or an analysis went wrong.
_ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|fatal)\b|doAnalyses: |simulation\(s\) aborted|"
                         r"Could not find|could not be found|no such vector|not found", re.M)


class SimError(RuntimeError):
    """An ngspice run failed; the message names the run folder and the first error line."""


@dataclass
class RunResult:
    run_dir: Path
    deck: Path
    stdout: str
    stderr: str


def ngspice_binary() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimError("ngspice is not on PATH")
    return exe


def ngspice_env() -> dict[str, str]:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(paths.pdk_root())
    env["PDK"] = paths.KIT_NAME
    env["OMP_NUM_THREADS"] = "1"
    return env


def prepare_run_dir(run_dir: Path) -> Path:
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(paths.spiceinit(), run_dir / ".spiceinit")
    return run_dir


def run_deck(deck_text: str, run_dir: Path, name: str = "deck.sp",
             error_pattern: re.Pattern[str] = _ERROR_LINE) -> RunResult:
    """Write deck_text into run_dir beside the kit's .spiceinit and run it to its end."""
    prepare_run_dir(run_dir)
    deck = run_dir / name
    deck.write_text(deck_text)
    proc = subprocess.run([ngspice_binary(), "-b", name], cwd=run_dir, env=ngspice_env(),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run_dir / (name + ".out")).write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if proc.returncode != 0:
        raise SimError(f"ngspice exited {proc.returncode} on {deck}: {first_error(proc.stdout + proc.stderr)}")
    found = error_pattern.search(proc.stdout + "\n" + proc.stderr)
    if found:
        raise SimError(f"ngspice reported an error on {deck}: {first_error(proc.stdout + proc.stderr)}")
    return RunResult(run_dir=run_dir, deck=deck, stdout=proc.stdout, stderr=proc.stderr)


def first_error(text: str) -> str:
    for line in text.splitlines():
        if _ERROR_LINE.search(line):
            return line.strip()
    lines = [ln for ln in text.splitlines() if ln.strip()]
    return lines[-1].strip() if lines else "(no output)"
