"""Progress of the long steps on stderr, with tqdm: what is done of its total (ngspice runs,
swept points, checks), the time elapsed and tqdm's estimate of the time left.

On a terminal a bar redraws in place once a second. In a log (stderr not a terminal, as in CI) a
bar writes one line every LOG_INTERVAL seconds and a last one when it ends, and a bar that ends
within LOG_INTERVAL writes nothing, so that logs stay short. Each step also says what it starts
(`step`). The environment variable PISUBLIB_QUIET=1, which the commands' --quiet sets, turns bars
and step lines off; it is inherited by the pool's workers.
"""
from __future__ import annotations

import os
import re
import sys
from typing import TextIO

from tqdm import tqdm

QUIET_VARIABLE = "PISUBLIB_QUIET"
TERMINAL_INTERVAL = 1.0        # s between redraws on a terminal
LOG_INTERVAL = 30.0            # s between lines in a log
CURSOR_MOVES = re.compile(r"\x1b\[[0-9;]*[A-Za-z]")


def quiet() -> bool:
    return os.environ.get(QUIET_VARIABLE, "") not in ("", "0")


def set_quiet(on: bool) -> None:
    """--quiet: no bars and no step lines in this process and the workers it starts."""
    if on:
        os.environ[QUIET_VARIABLE] = "1"


class LogLines:
    """A log's stream for tqdm: each redraw (tqdm writes '\\r' and the bar, and for a bar drawn
    below another one the cursor moves of a terminal) becomes one line, the cursor moves dropped."""

    def __init__(self, stream: TextIO):
        self.stream = stream

    def write(self, text: str) -> None:
        for line in CURSOR_MOVES.sub("", text).replace("\r", "\n").split("\n"):
            if line.strip():
                self.stream.write(line.rstrip() + "\n")

    def flush(self) -> None:
        self.stream.flush()


def _is_terminal(stream: TextIO) -> bool:
    try:
        return stream.isatty()
    except (AttributeError, ValueError):
        return False


def bar(total: int, what: str, unit: str, stream: TextIO | None = None) -> tqdm:
    """A progress bar of `total` units named `what`; close it (or use it in a with block)."""
    stream = sys.stderr if stream is None else stream
    if _is_terminal(stream):
        return tqdm(total=total, desc=what, unit=unit, file=stream, mininterval=TERMINAL_INTERVAL,
                    delay=TERMINAL_INTERVAL, disable=quiet(), dynamic_ncols=True)
    return tqdm(total=total, desc=what, unit=unit, file=LogLines(stream), mininterval=LOG_INTERVAL,
                maxinterval=LOG_INTERVAL, delay=LOG_INTERVAL, disable=quiet(), ascii=True)


def step(text: str, stream: TextIO | None = None) -> None:
    """One line saying what a long step starts."""
    if not quiet():
        print(text, file=sys.stderr if stream is None else stream, flush=True)
