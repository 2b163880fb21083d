"""Progress on long runs (issue 13, part 3): tqdm bars on stderr, one line a LOG_INTERVAL in a log,
nothing under --quiet (PISUBLIB_QUIET=1)."""
from __future__ import annotations

import io
import os
import re

import pytest

from pisublib import cli, progress
from pisublib.characterize import tasks as T
from tests.test_tasks import _task, fake_probe, fake_unit


class Terminal(io.StringIO):
    def isatty(self) -> bool:
        return True


@pytest.fixture
def loud(monkeypatch):
    monkeypatch.delenv(progress.QUIET_VARIABLE, raising=False)


def test_a_log_gets_a_line_with_done_total_elapsed_and_left(loud, monkeypatch):
    monkeypatch.setattr(progress, "LOG_INTERVAL", 0.0)
    log = io.StringIO()
    with progress.bar(40, "sweeps at 1p20V", "point", stream=log) as meter:
        for _ in range(4):
            meter.update(10)
    lines = log.getvalue().splitlines()
    assert lines and all("\r" not in line for line in lines)
    assert re.search(r"sweeps at 1p20V: 100%.*40/40 \[\d\d:\d\d<\d\d:\d\d", lines[-1]), lines[-1]


def test_a_bar_shorter_than_the_log_interval_writes_nothing_to_a_log(loud):
    log = io.StringIO()
    with progress.bar(3, "short", "run", stream=log) as meter:
        meter.update(3)
    assert progress.LOG_INTERVAL >= 10 and log.getvalue() == ""


def test_a_terminal_gets_a_bar_redrawn_in_place(loud, monkeypatch):
    monkeypatch.setattr(progress, "TERMINAL_INTERVAL", 0.0)
    term = Terminal()
    with progress.bar(5, "direct runs", "run", stream=term) as meter:
        meter.update(2)
        meter.update(3)
    assert "\r" in term.getvalue() and "5/5" in term.getvalue()


@pytest.mark.parametrize("value", ["1", "yes"])
def test_quiet_turns_bars_and_step_lines_off(monkeypatch, value):
    monkeypatch.setenv(progress.QUIET_VARIABLE, value)
    monkeypatch.setattr(progress, "LOG_INTERVAL", 0.0)
    log = io.StringIO()
    with progress.bar(4, "checks", "check", stream=log) as meter:
        meter.update(4)
    progress.step("check: lint [1p20V]", stream=log)
    assert log.getvalue() == ""


def test_without_quiet_a_step_says_what_it_starts(loud):
    log = io.StringIO()
    progress.step("1p20V: final tables", stream=log)
    assert log.getvalue() == "1p20V: final tables\n"


def test_the_pool_reports_points_swept_of_the_total(loud, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(progress, "LOG_INTERVAL", 0.0)
    tasks = [_task(tmp_path, "a"), _task(tmp_path, "b", edge="fall")]
    total = sum(len(t.points) for t in tasks)
    T.run_split(tasks, 1, least=2, probe=fake_probe, sweep=fake_unit)
    last = capsys.readouterr().err.strip().splitlines()[-1]
    assert f"{total}/{total}" in last and "probes 2/2" in last, last


@pytest.mark.parametrize("command", [["characterise"], ["check"], ["extract"], ["extract-netlists"], ["scale-check"],
                                     ["scale", "n.lib", "--params", "p", "--references", "r", "--supply", "0.2",
                                      "--out", "o"]])
def test_every_long_step_takes_quiet(command):
    args = cli.parser().parse_args(command + ["--quiet"])
    assert args.quiet is True
    assert cli.parser().parse_args(command).quiet is False


def test_quiet_on_the_command_line_reaches_the_workers_environment(monkeypatch):
    monkeypatch.setenv(progress.QUIET_VARIABLE, "0")        # restored after the test
    called = {}
    monkeypatch.setattr(cli, "_extract", lambda args: called.setdefault("quiet", progress.quiet()) and 0)
    cli.main(["extract", "--quiet", "--corner", "mos_tt"])
    assert called["quiet"] is True and os.environ[progress.QUIET_VARIABLE] == "1"


def test_a_bar_drawn_below_another_writes_plain_lines_to_a_log(loud, monkeypatch):
    monkeypatch.setattr(progress, "LOG_INTERVAL", 0.0)
    log = io.StringIO()
    with progress.bar(2, "checks", "check", stream=log) as outer:
        with progress.bar(3, "direct runs", "run", stream=log) as inner:
            inner.update(3)
        outer.update(2)
    text = log.getvalue()
    assert "\x1b" not in text and "\r" not in text
    assert any(line.startswith("direct runs: 100%") for line in text.splitlines())
    assert any(line.startswith("checks: 100%") for line in text.splitlines())


def test_log_lines_drop_cursor_moves_and_split_redraws():
    log = io.StringIO()
    progress.LogLines(log).write("\n\x1b[Adirect runs:  50%|#####     | 1/2\r\x1b[A")
    assert log.getvalue() == "direct runs:  50%|#####     | 1/2\n"
