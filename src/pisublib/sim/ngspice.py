"""Runs ngspice in batch mode in a run folder of its own.

Each run: the deck and the kit's .spiceinit side by side, PDK=ihp-sg13g2 in the
environment (the .spiceinit builds its OSDI paths from it), one thread.
A non-zero exit, a missing ngspice or an error line in its output raises SimError;
nothing is read from a run that failed.

Every transient analysis is bounded by a count of time points, STEP_LIMIT, and
every dc sweep of the extractor's decks by the same count of sweep points.
ngspice's iteration options bound the Newton iterations at one point (itl4),
not the number of points; its control language's breakpoint `stop after N`
halts an analysis after N time points. Tried on ngspice 45: the analysis
keeps exactly N points and ngspice prints "condition met: stop after N"; a
`stop` given before a `reset` did not halt the analysis after it, so the deck
templates put it after each `reset`, right before each `tran`, and in the
`.control` block of a deck whose `.tran` card runs in batch mode. The
templates read N from the environment variable STEP_LIMIT_VARIABLE, which
run_deck sets from STEP_LIMIT, so the count is written in one place; ngspice
takes a `$name` it holds no variable for from the environment. A run that
reaches the limit raises SimError naming the deck: the truncated waveform it
leaves is never read. run_deck refuses, before running, a deck with a transient
analysis that the limit does not bound.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from pisublib.kit import paths

# Time points of one transient analysis at most. The greatest counts the runs of the baseline build
# took (ngspice's "No. of Data Rows" in every run log of that build, retries included): 942 in a
# sweep or direct-check point, 2023 in an entry-types RC run, 3865 in a timed path. The limit is
# over 25 times the greatest, so only a run gone wrong (a step collapsed, a window run away) reaches it.
STEP_LIMIT = 100_000
# ngspice lower-cases the deck, so the name it looks up in the environment is lower case.
STEP_LIMIT_VARIABLE = "pisublib_step_limit"
STEP_LIMIT_LINE = f"stop after ${STEP_LIMIT_VARIABLE}"
_STEP_LIMIT_HIT = re.compile(r"condition met: stop\s+after", re.I)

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
    env[STEP_LIMIT_VARIABLE] = str(STEP_LIMIT)
    return env


def unbounded_analyses(deck_text: str) -> list[str]:
    """The transient analyses of a deck that the step limit does not bound, as 'line N: text'.

    In a .control block each `tran` needs STEP_LIMIT_LINE after the last `reset` and the last
    `tran` before it; a `.tran` card needs STEP_LIMIT_LINE in the .control block with no `reset`
    after it."""
    found, armed, in_control, control_armed, cards = [], False, False, False, []
    for number, raw in enumerate(deck_text.splitlines(), start=1):
        line = " ".join(raw.lower().split())
        if line == ".control":
            in_control = True
        elif line == ".endc":
            in_control = False
        elif in_control and line == STEP_LIMIT_LINE:
            armed = control_armed = True
        elif in_control and line == "reset":
            armed = control_armed = False
        elif in_control and line.startswith("tran "):
            if not armed:
                found.append(f"line {number}: {raw.strip()}")
            armed = False
        elif not in_control and line.startswith(".tran "):
            cards.append(f"line {number}: {raw.strip()}")
    return found + ([] if control_armed else cards)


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
    unbounded = unbounded_analyses(deck_text)
    if unbounded:
        raise SimError(f"{deck} has a transient analysis without the step limit"
                       f" ({STEP_LIMIT_LINE!r} after each reset): {'; '.join(unbounded)}")
    proc = subprocess.run([ngspice_binary(), "-b", name], cwd=run_dir, env=ngspice_env(),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run_dir / (name + ".out")).write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if _STEP_LIMIT_HIT.search(proc.stdout + "\n" + proc.stderr):
        raise SimError(f"ngspice stopped {deck} at the step limit: an analysis reached"
                       f" {STEP_LIMIT} points (time points of a transient, sweep points of a dc analysis)"
                       f" (log {run_dir / (name + '.out')})")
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
