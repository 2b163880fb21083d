"""The study's ngspice runs: one task a (sample, cell, supply), its points in one ngspice process, in
a process pool of at most `jobs` workers; one run folder a task.

First the nominal runs: each (cell, supply) with every device at its nominal (delta-Vth 0, the
netlist's W and L, through the same deck), in two passes as the characterisation runs a point
(characterize.window): a first pass with the window window.first_tail_guess gives for the supply,
stretched by the retries until the output settles, then the kept pass with each point's window
and step from the first (window.refined). Then the samples, one pass each: a point's window is the
nominal kept pass's tail times SAMPLE_TAIL_FACTOR and its step the nominal's (the nominal output
transition over window.STEPS_PER_EDGE); a sample whose output has not settled in that window is
run again with the window WINDOW_GROWTH times longer, at most RETRIES times.

How close one pass with the nominal's step comes: on 5 samples (seed 1812) at all 168 points of
the study, against a run of each sample with its own kept window (window.refined from its own
result, tail doubled) and half that step, delays differed by at most 0.82 % (sg13g2_inv_1 A fall, the
fast-input heavy-load node at 0.30 V; 0.49 % at 0.25 V), transitions by at most 0.08 %; over the
samples of one point the difference spread by at most 0.21 % (standard deviation), against a delay
sigma/mu of 0.12 to 0.59 over the points. No sample point needed a retry in those runs.

A point not measured after its retries, a deck ngspice fails on, or an output edge other than the
arc's is an error naming the sample, cell, arc and point (VariabilityError); no value stands in
for it. Each worker's ngspice CPU seconds are counted (characterize.sweep.Cost); a task's waveform
files are removed once its points are measured (keep_waveforms keeps them), its deck and ngspice
log stay in its run folder.

Results (write_results): one CSV row a (sample, arc, supply, node) with its delay and output
transition (RESULT_COLUMNS); the nominal runs' rows carry sample -1.
"""
from __future__ import annotations

import csv
import json
import math
import resource
import time
from concurrent.futures import FIRST_COMPLETED, Future, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from pisublib.characterize import measure, window
from pisublib.characterize.corner import Corner
from pisublib.characterize.sweep import CharacterisationError, Cost, Point, PointResult, measure_point
from pisublib.kit.netlist import read_subckt
from pisublib.progress import bar, step
from pisublib.sim.ngspice import SimError, run_deck

from .deck import deck_name, render_deck, run_folder
from .draws import DeviceDraw, DrawsError, NominalDevice, check_devices, nominal_draws
from .points import StudyPoint

RETRIES = 3
WINDOW_GROWTH = 4.0
SAMPLE_TAIL_FACTOR = 2.0
NOMINAL = -1                    # the sample number of the nominal runs
RESULT_COLUMNS = ("sample", "cell", "pin", "when", "input_edge", "output_edge", "supply_v", "node",
                  "slew_s", "load_f", "delay_s", "transition_s")


class VariabilityError(RuntimeError):
    """A run of the study that failed; the message names sample, cell, arc and point."""


@dataclass(frozen=True)
class RunTask:
    """One deck's worth: a sample's draws of one cell, at one supply, over some points."""
    sample: int
    corner: Corner
    points: tuple[StudyPoint, ...]
    windows: tuple[Point, ...]
    draws: tuple[DeviceDraw, ...]
    netlist: Path
    thresholds: measure.Thresholds
    run_dir: Path
    keep_waveforms: bool = False

    @property
    def cell(self) -> str:
        return self.points[0].cell

    def where(self, index: int) -> str:
        tag = "the nominal run" if self.sample == NOMINAL else f"sample {self.sample}"
        return f"{tag}, {self.points[index].label}"


@dataclass
class TaskResult:
    task: RunTask
    results: tuple[PointResult, ...]
    cost: Cost = field(default_factory=Cost)
    retries: int = 0              # transients run again with a longer window


def _child_cpu_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _measure(task: RunTask, index: int, path: Path, win: Point) -> PointResult:
    p = task.points[index]
    try:
        return measure_point(path, win, p.arc.arc, p.arc.in_edge, task.corner.vdd, task.thresholds)
    except CharacterisationError as exc:
        raise VariabilityError(f"{task.where(index)}: {exc}; deck kept in {task.run_dir}") from None


def run_task(task: RunTask) -> TaskResult:
    """Every point of the task in one ngspice process; points whose output has not settled are run
    again with a longer window (RETRIES times at most)."""
    sub = read_subckt(task.netlist, task.cell)
    draws = {d.transistor: d for d in task.draws}
    done: dict[int, PointResult] = {}
    pending, errors, out = dict(enumerate(task.windows)), {}, TaskResult(task, ())
    for attempt in range(RETRIES + 1):
        order = sorted(pending)
        deck = render_deck(task.sample, sub, draws, task.corner, [task.points[i] for i in order],
                           [pending[i] for i in order], task.thresholds)
        started = _child_cpu_seconds()
        try:
            run_deck(deck, task.run_dir, name=f"try{attempt}_{deck_name(task.sample, task.cell, task.corner)}")
        except SimError as exc:
            raise VariabilityError(f"{task.where(order[0])} and the deck's other {len(order) - 1} points: "
                                   f"{exc}") from None
        out.cost.add(Cost(len(order), _child_cpu_seconds() - started))
        out.retries += len(order) if attempt else 0
        for k, i in enumerate(order):
            try:
                done[i] = _measure(task, i, task.run_dir / f"point_{k:03d}.dat", pending[i])
                del pending[i]
            except measure.MeasureError as exc:
                errors[i] = str(exc)
                w = pending[i]
                pending[i] = Point(w.slew, w.load, w.tail * WINDOW_GROWTH, w.max_step)
        if not pending:
            break
    if pending:
        first = min(pending)
        raise VariabilityError(f"{task.where(first)}: not measured after {RETRIES} retries with a longer "
                               f"window: {errors[first]}; deck kept in {task.run_dir}")
    if not task.keep_waveforms:
        for f in task.run_dir.glob("point_*.dat"):
            f.unlink()
    out.results = tuple(done[i] for i in range(len(task.points)))
    return out


def first_pass_windows(points: tuple[StudyPoint, ...]) -> tuple[Point, ...]:
    return tuple(Point(p.slew, p.load, window.first_tail_guess(p.vdd)) for p in points)


def run_nominal(task: RunTask) -> TaskResult:
    """The nominal run of a (cell, supply): a first pass (task.windows), then the kept pass with each
    point's window and step from it (window.refined), in the task's run folder's 'kept' folder."""
    first = run_task(task)
    kept_windows = tuple(window.refined(w, r, p.arc.in_edge, task.thresholds)
                         for p, w, r in zip(task.points, task.windows, first.results))
    kept = run_task(RunTask(task.sample, task.corner, task.points, kept_windows, task.draws, task.netlist,
                            task.thresholds, task.run_dir / "kept", task.keep_waveforms))
    kept.cost.add(first.cost)
    kept.retries += first.retries
    return kept


def sample_window(point: StudyPoint, nominal: PointResult, th: measure.Thresholds) -> Point:
    """A sample's window at a point: the nominal kept pass's tail times SAMPLE_TAIL_FACTOR, its step."""
    kept = window.refined(Point(point.slew, point.load, 0.0), nominal, point.arc.in_edge, th)
    return Point(point.slew, point.load, kept.tail * SAMPLE_TAIL_FACTOR, kept.max_step)


Runner = Callable[[RunTask], TaskResult]


def run_pool(tasks: list[RunTask], jobs: int, what: str, runner: Runner = run_task) -> list[TaskResult]:
    """Every task, at most jobs at once (jobs 1: in this process); results in task order. The first
    failure cancels what has not started, waits for what runs and is raised."""
    results: dict[int, TaskResult] = {}
    with bar(sum(len(t.points) for t in tasks), what, "point") as meter:
        if jobs <= 1:
            for i, t in enumerate(tasks):
                results[i] = runner(t)
                meter.update(len(t.points))
        else:
            with ProcessPoolExecutor(max_workers=jobs) as pool:
                pending: dict[Future, int] = {pool.submit(runner, t): i for i, t in enumerate(tasks)}
                while pending:
                    done, _ = wait(pending, return_when=FIRST_COMPLETED)
                    for fut in sorted(done, key=lambda f: pending[f]):
                        i = pending.pop(fut)
                        if fut.exception() is not None:
                            pool.shutdown(wait=True, cancel_futures=True)
                            raise fut.exception()
                        results[i] = fut.result()
                        meter.update(len(tasks[i].points))
    return [results[i] for i in range(len(tasks))]


def groups(points: list[StudyPoint]) -> dict[tuple[str, float], tuple[StudyPoint, ...]]:
    """(cell, supply) -> its points, in the order given."""
    out: dict[tuple[str, float], list[StudyPoint]] = {}
    for p in points:
        out.setdefault((p.cell, p.vdd), []).append(p)
    return {k: tuple(v) for k, v in out.items()}


@dataclass
class StudyRuns:
    """What the study's runs made: the nominal and the samples' results, and what they took."""
    nominal: list[TaskResult]
    samples: list[TaskResult]
    wall_seconds: float
    cpu_seconds: float            # every child process of this one (the workers and their ngspice)
    jobs: int

    def cost(self, part: list[TaskResult]) -> Cost:
        total = Cost()
        for r in part:
            total.add(r.cost)
        return total

    def record(self) -> dict:
        def part(rs: list[TaskResult]) -> dict:
            c = self.cost(rs)
            return dict(tasks=len(rs), points=sum(len(r.results) for r in rs), transients=c.transients,
                        retried_transients=sum(r.retries for r in rs), ngspice_cpu_seconds=c.cpu_seconds)
        return dict(jobs=self.jobs, wall_seconds=self.wall_seconds, cpu_seconds=self.cpu_seconds,
                    nominal=part(self.nominal), samples=part(self.samples))


def _draws_of(draws: dict[int, dict[str, tuple[DeviceDraw, ...]]], sample: int, cell: str) -> tuple[DeviceDraw, ...]:
    try:
        return draws[sample][cell]
    except KeyError:
        raise VariabilityError(f"sample {sample}: no draws of {cell}") from None


def run_study(points: list[StudyPoint], draws: list[DeviceDraw], nominal: list[NominalDevice], netlist: Path,
              th: measure.Thresholds, work: Path, jobs: int, mos: str = "mos_tt", temperature: float = 25.0,
              keep_waveforms: bool = False) -> StudyRuns:
    """The nominal runs, then every sample of draws at every point. nominal: the cells' devices at
    nominal; the draws must be of exactly those devices (draws.check_devices). Run folders under
    work/<sample>/<cell>_<supply>. A sample is run again by itself from the draws file's rows of
    that sample (the nominal runs, which set its windows, are run again with it)."""
    try:
        check_devices(draws, nominal, "the study's draws")
    except DrawsError as exc:
        raise VariabilityError(str(exc)) from None
    started_wall, started_cpu = time.monotonic(), _child_cpu_seconds()
    by_group = groups(points)
    nominal_rows = nominal_draws(nominal, NOMINAL)
    per_cell: dict[int, dict[str, tuple[DeviceDraw, ...]]] = {}
    for d in list(draws) + nominal_rows:
        per_cell.setdefault(d.sample, {}).setdefault(d.cell, ())
        per_cell[d.sample][d.cell] += (d,)
    nominal_tasks = [RunTask(NOMINAL, Corner(vdd, mos, temperature), pts, first_pass_windows(pts),
                             _draws_of(per_cell, NOMINAL, cell), netlist, th,
                             run_folder(work, NOMINAL, cell, Corner(vdd, mos, temperature)), keep_waveforms)
                     for (cell, vdd), pts in by_group.items()]
    step(f"variability: nominal runs of {len(nominal_tasks)} cells and supplies")
    nominal_results = run_pool(nominal_tasks, jobs, "variability nominal", run_nominal)
    windows = {k: tuple(sample_window(p, r, th) for p, r in zip(pts, res.results))
               for (k, pts), res in zip(by_group.items(), nominal_results)}
    samples = sorted(s for s in per_cell if s != NOMINAL)
    sample_tasks = [RunTask(s, Corner(vdd, mos, temperature), pts, windows[(cell, vdd)], _draws_of(per_cell, s, cell),
                            netlist, th, run_folder(work, s, cell, Corner(vdd, mos, temperature)), keep_waveforms)
                    for s in samples for (cell, vdd), pts in by_group.items()]
    step(f"variability: {len(samples)} samples, {len(sample_tasks)} decks, {len(samples) * len(points)} points")
    sample_results = run_pool(sample_tasks, jobs, "variability samples")
    return StudyRuns(nominal_results, sample_results, time.monotonic() - started_wall,
                     _child_cpu_seconds() - started_cpu, jobs)


def result_rows(results: list[TaskResult]) -> list[dict]:
    rows = []
    for r in results:
        for p, m in zip(r.task.points, r.results):
            rows.append(dict(sample=r.task.sample, cell=p.cell, pin=p.arc.arc.pin, when=p.arc.when,
                             input_edge=p.arc.in_edge, output_edge=m.out_edge, supply_v=p.vdd, node=p.node,
                             slew_s=p.slew, load_f=p.load, delay_s=m.delay, transition_s=m.transition))
    return rows


def write_results(path: Path, rows: list[dict]) -> Path:
    """The rows as CSV (RESULT_COLUMNS), numbers in full precision."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        out = csv.writer(f, lineterminator="\n")
        out.writerow(RESULT_COLUMNS)
        for row in rows:
            out.writerow([repr(row[c]) if isinstance(row[c], float) else row[c] for c in RESULT_COLUMNS])
    return path


def read_results(path: Path) -> list[dict]:
    """The rows of a results file; a missing or garbled file, a value that does not read or is not
    finite, or a row twice raises VariabilityError naming the file and line."""
    path = Path(path)
    try:
        text = path.read_text()
    except (FileNotFoundError, OSError, UnicodeDecodeError) as exc:
        raise VariabilityError(f"results file cannot be read: {path}: {exc}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or tuple(lines[0]) != RESULT_COLUMNS:
        raise VariabilityError(f"{path} line 1: the header must be {','.join(RESULT_COLUMNS)}")
    rows, seen = [], {}
    for n, words in enumerate(lines[1:], start=2):
        if len(words) != len(RESULT_COLUMNS):
            raise VariabilityError(f"{path} line {n}: {len(words)} fields, not {len(RESULT_COLUMNS)}")
        row = dict(zip(RESULT_COLUMNS, words))
        try:
            row["sample"] = int(row["sample"])
            for c in ("supply_v", "slew_s", "load_f", "delay_s", "transition_s"):
                row[c] = float(row[c])
        except ValueError as exc:
            raise VariabilityError(f"{path} line {n}: {exc}") from None
        if not all(math.isfinite(row[c]) for c in ("supply_v", "slew_s", "load_f", "delay_s", "transition_s")):
            raise VariabilityError(f"{path} line {n}: a value is not finite")
        key = tuple(row[c] for c in ("sample", "cell", "pin", "when", "input_edge", "supply_v", "node"))
        if key in seen:
            raise VariabilityError(f"{path} line {n}: the same sample, arc, supply and node as line {seen[key]}")
        seen[key] = n
        rows.append(row)
    if not rows:
        raise VariabilityError(f"{path} line 2: no results after the header")
    return rows


def write_study(out: Path, runs: StudyRuns) -> dict[str, Path]:
    """results.csv (the samples), nominal.csv (the nominal runs) and runs.json (what they took)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = dict(results=write_results(out / "results.csv", result_rows(runs.samples)),
                 nominal=write_results(out / "nominal.csv", result_rows(runs.nominal)))
    (out / "runs.json").write_text(json.dumps(runs.record(), indent=1) + "\n")
    paths["runs"] = out / "runs.json"
    return paths
