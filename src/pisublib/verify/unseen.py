"""Unseen points: direct ngspice runs at off-grid points against a written library.

Every timing group of every cell is read by Liberty's meaning
(characterize.arcs.states_of_group): a `when` group stands for the sensitising
states of its pin that its condition admits, an unconditioned group for all of
them. Each output edge the group holds is driven, in each of its states, by
the input edge its written timing_sense gives (a non_unate group: the edge
each state's own sense gives). A deck of its own per state and input edge
(check_point.sp.j2, side inputs at the state's levels, measured by ngspice's
.meas, not by the characterisation's Python measurement) runs the transistor
netlist at points between the grid lines, in the last interval of both axes
among them; each state and edge runs once however many groups need it. The
group's prediction (cell_rise or cell_fall, rise_ or fall_transition,
interpolated at the point) is held against the greatest measured value of its
states there, and every state must give the predicted output edge. The
specification's bound: worst error at most 5 % or 2 ps, whichever is larger.

The gate's runs take nothing from the library under test: a first pass, its tail guessed from the
supply, sets each point's window and step for the kept second. A leave-out check's runs (on a
candidate the job itself wrote, to decide what it writes) run once, each point's window and step set
from the candidate's own tables: a window too short for the run fails it and retries longer.

The positions come from a fixed list (verify.positions): the gate's list on
a written library, the leave-out check's list on a candidate. They cover the
declared domain of each output: loads from its min_capacitance (when the
library declares one; it is then an index value) to the last index value.
Points below a declared floor are run too, with the grid nodes, and reported:
they are not unseen points of the declared domain, and each miss among them
stands on the unmet list.
"""
from __future__ import annotations

import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pisublib.characterize.arcs import EDGES, Arc, ArcError, TimingArc, arc_states, states_of_group, timing_arcs
from pisublib.characterize.library import state_network
from pisublib.characterize.corner import Corner
from pisublib.characterize.measure import Thresholds, ramp_full_time
from pisublib.characterize.sweep import connections
from pisublib.characterize.window import first_tail_guess
from pisublib.decks.render import render, spice_number
from pisublib.kit import header, paths
from pisublib.kit.functions import FunctionError
from pisublib.kit.netlist import read_subckt
from pisublib.liberty.library import Library, Timing
from pisublib.liberty.reader import read_library
from pisublib.progress import bar
from pisublib.sim.ngspice import SimError, run_deck
from pisublib.verify import library_point
from pisublib.verify import positions as pos
from pisublib.verify.gates import Verdict, judge, worst

RELATIVE_LIMIT = 0.05      # the specification: 5 %
ABSOLUTE_LIMIT = 2e-12     # or 2 ps, whichever is larger
# Grid nodes (slew index, load index), run in the same decks: the table's own points, so not
# unseen points and not judged by the gate; they show how closely the direct runs repeat the
# characterisation at its own points.
ON_GRID_NODES = ((0, 0), (3, 3), (-1, 0), (-1, -1))
GATE_NAME = "unseen points (5 % or 2 ps)"
ArcKey = tuple[str, str, str, str]     # (cell, related pin, when or '', output edge)
RETRIES = 3
WINDOW_GROWTH = 4.0
TAIL_SCALE = 8.0
MAX_STEPS = 400
STEPS_PER_EDGE = 40


class CheckError(RuntimeError):
    """A direct run that could not be made or read."""


@dataclass(frozen=True)
class CheckPoint:
    slew: float
    load: float
    gated: bool = True
    on_grid: bool = False


@dataclass(frozen=True)
class Measured:
    delay: float
    transition: float
    out_edge: str


@dataclass(frozen=True)
class Comparison:
    library: str
    cell: str
    pin: str
    in_edge: str
    quantity: str            # delay | transition
    slew: float
    load: float
    predicted: float
    measured: float
    predicted_edge: str
    measured_edge: str
    gated: bool = True
    on_grid: bool = False
    when: str = ""           # the timing group's when ('' unconditioned)
    state: str = ""          # the side-input state whose run gave the measured value ('' none)

    @property
    def key(self) -> ArcKey:
        return (self.cell, self.pin, self.when, self.predicted_edge)

    @property
    def error(self) -> float:
        return abs(self.predicted - self.measured)

    @property
    def allowed(self) -> float:
        return max(RELATIVE_LIMIT * abs(self.measured), ABSOLUTE_LIMIT)

    @property
    def relative_error(self) -> float:
        return self.error / abs(self.measured) if self.measured else math.inf

    @property
    def passed(self) -> bool:
        return self.predicted_edge == self.measured_edge and self.error <= self.allowed

    @property
    def label(self) -> str:
        when = f" when {self.when}" if self.when else ""
        state = f" (state {self.state})" if self.state else ""
        return (f"{self.library} {self.cell} {self.pin}{when} output {self.predicted_edge}, input "
                f"{self.in_edge}{state}, {self.quantity} at ({self.slew:.4g} s, {self.load:.4g} F)")


def floor_index(index_2: list[float], floor: float | None, where: str) -> int:
    """Position of the declared load floor in the load index (0 when none is declared)."""
    if floor is None:
        return 0
    found = [k for k, c in enumerate(index_2) if math.isclose(c, floor, rel_tol=1e-9)]
    if not found:
        raise CheckError(f"{where}: min_capacitance {floor:.6g} F is not a value of the load index "
                         f"{[f'{c:.6g}' for c in index_2]}")
    return found[0]


def check_points(index_1: list[float], index_2: list[float], floor: float | None = None,
                 plan: pos.PositionList = pos.GATE, extras: bool = True, where: str = "table") -> list[CheckPoint]:
    """The list's positions over the declared domain; with extras, the points below the floor and
    the grid nodes (neither gated)."""
    k = floor_index(index_2, floor, where)
    try:
        domain = [CheckPoint(s, c) for s, c in pos.points(plan, index_1, index_2[k:])]
        if not extras:
            return domain
        below = [CheckPoint(s, c, gated=False) for s, c in pos.points(pos.OUTSIDE, index_1, index_2[:k + 1])] if k else []
    except pos.PositionError as exc:
        raise CheckError(f"{where}: {exc}") from exc
    nodes = [CheckPoint(index_1[i], index_2[j], gated=False, on_grid=True) for i, j in ON_GRID_NODES]
    return domain + below + nodes


def _out_levels(vdd: float, th: Thresholds) -> list[tuple[str, str]]:
    levels = dict(t_mid_rise=th.output_rise, t_mid_fall=th.output_fall,
                  t_lo_rise=th.slew_lower_rise, t_hi_rise=th.slew_upper_rise,
                  t_lo_fall=th.slew_lower_fall, t_hi_fall=th.slew_upper_fall)
    return [(name, spice_number(frac * vdd)) for name, frac in levels.items()]


@dataclass(frozen=True)
class Window:
    """A direct run's tail after the input ramp ends, and its largest step (None: tail-based)."""
    tail: float
    max_step: float | None = None


def first_windows(points: list[CheckPoint], tail: float) -> list[Window]:
    """First pass: one tail for the supply, scaled by each point's load."""
    cmax = max(p.load for p in points)
    return [Window(tail * (p.load + 0.1 * cmax) / (1.1 * cmax)) for p in points]


def second_window(p: CheckPoint, m: Measured, in_edge: str, th: Thresholds) -> Window:
    """Second pass: the point's own output edge, measured in the first, covered twice over."""
    tfull = ramp_full_time(p.slew, in_edge, th)
    out_full = ramp_full_time(m.transition, m.out_edge, th)
    tail = max(0.5 * tfull + m.delay + out_full - tfull, 0.0) + 2.0 * out_full
    return Window(tail, m.transition / STEPS_PER_EDGE)


def render_check(arc: Arc, in_edge: str, points: list[CheckPoint], windows: list[Window], corner: Corner,
                 netlist: Path, th: Thresholds) -> str:
    sub = read_subckt(netlist, arc.cell)
    rows = []
    for p, w in zip(points, windows):
        tfull = ramp_full_time(p.slew, in_edge, th)
        td = 0.05 * tfull + 1e-12
        tstop = td + tfull + w.tail
        tmax = tstop / MAX_STEPS if w.max_step is None else min(w.max_step, tstop / MAX_STEPS)
        rows.append(dict(td=spice_number(td), tfull=spice_number(tfull), load=spice_number(p.load),
                         tstop=spice_number(tstop), tstep=spice_number(tstop / 1000), tmax=spice_number(tmax)))
    in_frac = th.input_rise if in_edge == "rise" else th.input_fall
    side = [(name, spice_number(corner.vdd if level else 0.0)) for name, level in arc.side]
    return render("check_point.sp.j2", cell=arc.cell, pin=arc.pin, in_edge=in_edge,
                  vdd=spice_number(corner.vdd), corner=corner.mos, temperature=corner.temperature,
                  corner_lib=corner.corner_lib(), netlist=str(Path(netlist).resolve()), side=side,
                  connections=connections(sub, arc), points=rows,
                  in_level=spice_number(in_frac * corner.vdd), out_levels=_out_levels(corner.vdd, th))


_CHECK = re.compile(r"^CHECK (\d+) (.+)$", re.M)


def parse_check(stdout: str, count: int, vdd: float, th: Thresholds) -> list[Measured]:
    rows: dict[int, list[str]] = {}
    for k, rest in _CHECK.findall(stdout):
        if int(k) in rows:
            raise CheckError(f"direct run printed point {k} twice")
        rows[int(k)] = rest.split()
    if sorted(rows) != list(range(count)):
        raise CheckError(f"direct run printed points {sorted(rows)}, expected 0..{count - 1}")
    out = []
    for k in range(count):
        try:
            tin, mid_r, mid_f, lo_r, hi_r, lo_f, hi_f, v0, v1 = (float(x) for x in rows[k])
        except ValueError as exc:
            raise CheckError(f"direct run point {k}: unparsed line {' '.join(rows[k])!r}") from exc
        if v0 < 0.1 * vdd and v1 > 0.9 * vdd:
            out.append(Measured(mid_r - tin, (hi_r - lo_r) * th.slew_derate, "rise"))
        elif v0 > 0.9 * vdd and v1 < 0.1 * vdd:
            out.append(Measured(mid_f - tin, (lo_f - hi_f) * th.slew_derate, "fall"))
        else:
            raise CheckError(f"direct run point {k}: output went {v0:.4g} V -> {v1:.4g} V, not rail to rail")
    return out


def _run_pass(arc: Arc, in_edge: str, points: list[CheckPoint], windows: list[Window], corner: Corner,
              netlist: Path, th: Thresholds, run_dir: Path, name: str) -> list[Measured]:
    """One ngspice process for all points; every tail grows fourfold, a fixed number of times."""
    last = ""
    for attempt in range(RETRIES + 1):
        deck = render_check(arc, in_edge, points, windows, corner, netlist, th)
        try:
            result = run_deck(deck, run_dir, name=f"{name}_try{attempt}.sp")
            return parse_check(result.stdout, len(points), corner.vdd, th)
        except (SimError, CheckError) as exc:
            last = str(exc)
            windows = [Window(w.tail * WINDOW_GROWTH, w.max_step) for w in windows]
    raise CheckError(f"{arc.label} input {in_edge} at {corner.label}: direct run ({name}) failed after "
                     f"{RETRIES} retries: {last}")


def measure_points(arc: Arc, in_edge: str, points: list[CheckPoint], corner: Corner, netlist: Path,
                   th: Thresholds, run_dir: Path, expected: list[Measured] | None = None) -> list[Measured]:
    """Two passes, neither taking anything from the library under test: the first, with a tail
    guessed from the supply, sets each point's window and step for the second, which is kept. With
    expected (a leave-out check's runs: the candidate's own tables), one pass whose window and step
    each point's expected value sets; a value far off makes the run fail and retry longer."""
    if expected is not None:
        windows = [second_window(p, m, in_edge, th) for p, m in zip(points, expected)]
        return _run_pass(arc, in_edge, points, windows, corner, netlist, th, run_dir, "check_expected")
    first = _run_pass(arc, in_edge, points, first_windows(points, TAIL_SCALE * first_tail_guess(corner.vdd)),
                      corner, netlist, th, run_dir, "check")
    second = [second_window(p, m, in_edge, th) for p, m in zip(points, first)]
    return _run_pass(arc, in_edge, points, second, corner, netlist, th, run_dir, "check_refine")


@dataclass(frozen=True)
class GroupCheck:
    """One timing group of a written library, read by Liberty's meaning (arcs.states_of_group: an
    unconditioned group stands for every sensitising state of its pin), with its tables."""
    library: str
    group: TimingArc
    timing: Timing
    floor: float | None = None         # the output's min_capacitance, when declared

    def key(self, out_edge: str) -> ArcKey:
        return (self.group.cell, self.group.pin, self.group.when or "", out_edge)

    def out_edges(self) -> list[str]:
        """The output edges whose delay or transition table the group holds (an edge with neither
        was left out; the gate's expected arcs decide whether that is allowed)."""
        return [e for e in EDGES if {f"cell_{e}", f"{e}_transition"} & set(self.timing.tables)]


@dataclass(frozen=True)
class StateRun:
    """One state and input edge of a cell, run at a list of points."""
    arc: Arc
    in_edge: str
    points: tuple[CheckPoint, ...]


def _outputs(cell) -> list:
    return [p for p in cell.pins.values() if p.direction == "output"]


def _inputs(cell) -> list[str]:
    return [p.name for p in cell.pins.values() if p.direction == "input"]


def group_checks(lib: Library) -> list[GroupCheck]:
    """Every timing group of the library with the states it stands for."""
    checks = []
    for cell in lib.cells.values():
        for out in _outputs(cell):
            if not out.function:
                raise CheckError(f"{lib.name} {cell.name}/{out.name}: no function to set side inputs")
            for timing in out.timings:
                if timing.related_pin not in _inputs(cell):
                    raise CheckError(f"{lib.name} {cell.name}: related_pin {timing.related_pin!r} is not an input")
                try:
                    group = states_of_group(cell.name, out.function, _inputs(cell), out.name, timing.related_pin,
                                            timing.timing_sense or "", timing.when)
                except (ArcError, FunctionError) as exc:
                    raise CheckError(f"{lib.name} {cell.name} {timing.related_pin}: {exc}") from exc
                checks.append(GroupCheck(lib.name, group, timing, out.min_capacitance))
    return checks


def library_arcs(lib: Library, netlist: Path | None = None) -> set[ArcKey]:
    """(cell, pin, when, output edge) of every timing group that the cells' functions and the
    transistor netlist give (characterize.arcs grouping, the drive networks read from the netlist)."""
    netlist = netlist or paths.stdcell_spice()
    found = set()
    for cell in lib.cells.values():
        for out in _outputs(cell):
            sub = read_subckt(netlist, cell.name)
            states = arc_states(cell.name, out.function or "", _inputs(cell), out.name)
            for g in timing_arcs(states, lambda a: state_network(sub, a)):
                found |= {(cell.name, g.pin, g.when or "", e) for e in EDGES}
    return found


def _check_points(check: GroupCheck, plan: pos.PositionList, extras: bool) -> tuple[CheckPoint, ...]:
    where = f"{check.library} {check.group.label}"
    tables = [t for kind, t in check.timing.tables.items() if kind.startswith("cell_")]
    if not tables:
        raise CheckError(f"{where}: no cell_rise or cell_fall table")
    table = tables[0]
    return tuple(check_points([float(x) for x in table.index_1], [float(x) for x in table.index_2], check.floor,
                              plan, extras, where))


def state_runs(checks: list[GroupCheck], plan: pos.PositionList, extras: bool) -> dict[tuple, StateRun]:
    """Every (state, input edge, points) that the groups need, each once."""
    runs: dict[tuple, StateRun] = {}
    for check in checks:
        points = _check_points(check, plan, extras)
        for out_edge in check.out_edges():
            for arc, in_edge in check.group.drivers(out_edge):
                runs.setdefault((arc, in_edge, points), StateRun(arc, in_edge, points))
    return runs


def compare_group(check: GroupCheck, measured: dict[tuple, list[Measured]], plan: pos.PositionList,
                  extras: bool) -> list[Comparison]:
    """The group's tables against the greatest measured value of its states at each point."""
    points = _check_points(check, plan, extras)
    rows = []
    for out_edge in check.out_edges():
        drivers = check.group.drivers(out_edge)
        runs = [(arc, in_edge, measured[(arc, in_edge, points)]) for arc, in_edge in drivers]
        for quantity, kind in (("delay", f"cell_{out_edge}"), ("transition", f"{out_edge}_transition")):
            table = check.timing.tables.get(kind)
            if table is None:
                raise CheckError(f"{check.library} {check.group.label}: no {kind} table")
            for k, p in enumerate(points):
                (arc, in_edge, m), _ = worst([(a, e, ms[k]) for a, e, ms in runs],
                                             lambda item: getattr(item[2], quantity))
                edges = {ms[k].out_edge for _, _, ms in runs}
                seen = m.out_edge if edges == {m.out_edge} else "/".join(sorted(edges))
                rows.append(Comparison(check.library, check.group.cell, check.group.pin, in_edge, quantity,
                                       p.slew, p.load, table.interpolate(p.slew, p.load), getattr(m, quantity),
                                       out_edge, seen, p.gated, p.on_grid, check.group.when or "",
                                       arc.condition if arc.side else ""))
    return rows


def run_state(args: tuple[StateRun, Corner, Path, Thresholds, Path, list[Measured] | None]) -> list[Measured]:
    run, corner, netlist, th, run_dir, expected = args
    return measure_points(run.arc, run.in_edge, list(run.points), corner, netlist, th, run_dir, expected)


def expected_values(checks: list[GroupCheck], key: tuple) -> list[Measured]:
    """A run's expected values: the tables of the first group it drives, at its points (windows only)."""
    arc, in_edge, points = key
    for check in checks:
        for out_edge in check.out_edges():
            if (arc, in_edge) in check.group.drivers(out_edge):
                d, t = check.timing.tables.get(f"cell_{out_edge}"), check.timing.tables.get(f"{out_edge}_transition")
                if d is not None and t is not None:
                    return [Measured(d.interpolate(p.slew, p.load), t.interpolate(p.slew, p.load), out_edge)
                            for p in points]
    raise CheckError(f"{arc.label} input {in_edge}: no group with both tables to set its windows from")


def library_corner(lib: Library, mos: str) -> Corner:
    if lib.nom_voltage is None or lib.nom_temperature is None:
        raise CheckError(f"{lib.source}: nom_voltage and nom_temperature are needed for the direct runs")
    return Corner(lib.nom_voltage, mos, lib.nom_temperature)


Measurements = dict[tuple, list[Measured]]     # (state, input edge, points) -> one Measured a point


@dataclass(frozen=True)
class Batch:
    """One library's direct runs at one position list, in a work folder of its own; expected: each run
    takes its window from the library's own tables, in one pass (a leave-out check's candidate only)."""
    lib: Library
    plan: pos.PositionList
    extras: bool
    work_dir: Path
    expected: bool = False


def _counted(measured, meter):
    meter.update(1)
    return measured


def measure_batches(batches: list[Batch], mos: str, netlist: Path, th: Thresholds, jobs: int) -> list[Measurements]:
    """The direct runs of every batch in one process pool (the runs of more points first), each
    state and input edge run once a batch; one Measurements a batch, in order."""
    args, owner = [], []
    for b, batch in enumerate(batches):
        corner = library_corner(batch.lib, mos)
        checks = group_checks(batch.lib)
        runs = state_runs(checks, batch.plan, batch.extras)
        for k, (key, r) in enumerate(runs.items()):
            where = batch.work_dir / batch.lib.name / f"{r.arc.cell}_{r.arc.tag}_{r.in_edge}_{k}"
            args.append((r, corner, netlist, th, where, expected_values(checks, key) if batch.expected else None))
            owner.append((b, key))
    order = sorted(range(len(args)), key=lambda i: -len(args[i][0].points))
    names = list(dict.fromkeys(b.lib.name for b in batches))
    more = f" and {len(names) - 1} more" if len(names) > 1 else ""
    with bar(len(order), f"direct runs of {names[0] if names else 'no library'}{more}", "run") as meter:
        if jobs <= 1:
            done = [_counted(run_state(args[i]), meter) for i in order]
        else:
            with ProcessPoolExecutor(max_workers=jobs) as pool:
                done = [_counted(m, meter) for m in pool.map(run_state, [args[i] for i in order])]
    out: list[Measurements] = [{} for _ in batches]
    for i, measured in zip(order, done):
        b, key = owner[i]
        out[b][key] = measured
    return out


def measure_library(lib: Library, mos: str, netlist: Path, th: Thresholds, work_dir: Path, jobs: int,
                    plan: pos.PositionList = pos.GATE, extras: bool = True) -> Measurements:
    """Direct runs at the list's positions of every state and input edge the library's timing groups
    need (with extras: also below a declared floor and at grid nodes), each run once."""
    return measure_batches([Batch(lib, plan, extras, work_dir)], mos, netlist, th, jobs)[0]


def compare_library(lib: Library, measured: Measurements, plan: pos.PositionList = pos.GATE,
                    extras: bool = True) -> list[Comparison]:
    """Every timing group of the library against the direct runs; a run it needs that is missing is
    an error."""
    checks = group_checks(lib)
    missing = [f"{r.arc.label} input {r.in_edge}" for key, r in state_runs(checks, plan, extras).items()
               if key not in measured]
    if missing:
        raise CheckError(f"{lib.name}: no direct run of {', '.join(missing[:5])}"
                         f"{f' and {len(missing) - 5} more' if len(missing) > 5 else ''}")
    return [row for c in checks for row in compare_group(c, measured, plan, extras)]


def unseen_comparisons(lib: Library, mos: str, netlist: Path, th: Thresholds, work_dir: Path, jobs: int,
                       plan: pos.PositionList = pos.GATE, extras: bool = True) -> list[Comparison]:
    """Direct runs at the list's positions for every timing group of the library (with extras: also
    below a declared floor and at grid nodes), each state and input edge run once."""
    measured = measure_library(lib, mos, netlist, th, work_dir, jobs, plan, extras)
    save_measured(measured, Path(work_dir) / MEASURED_FILE)
    return compare_library(lib, measured, plan, extras)


MEASURED_FILE = "measured.pickle"   # the gate's direct runs, kept beside its run folders


def save_measured(measured: Measurements, path: Path) -> Path:
    """The direct runs of a gate, kept so that the planted faults of the test suite judge faulted
    copies of the same library against them (tests/test_planted_faults.py)."""
    import pickle

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(pickle.dumps(measured))
    return path


def load_measured(path: Path) -> Measurements:
    import pickle

    if not Path(path).is_file():
        raise CheckError(f"{path} is missing: the unseen-points gate's runs are kept there by `pisublib check`")
    return pickle.loads(Path(path).read_bytes())


def arc_label(arc: ArcKey) -> str:
    when = f" when {arc[2]}" if arc[2] else ""
    return f"{arc[0]} {arc[1]}{when} output {arc[3]}"


def arc_problems(present: set[ArcKey], expected: set[ArcKey], left_out: set[ArcKey]) -> list[str]:
    """Every expected arc is in the library or on the left-out list, never both nor neither."""
    problems = []
    for arc in sorted(expected | present | left_out):
        where = arc_label(arc)
        if arc not in expected:
            problems.append(f"{where}: {'in the library' if arc in present else 'left out'}, "
                            "but not an arc the job characterised")
        elif arc in present and arc in left_out:
            problems.append(f"{where}: on the left-out list, yet the library holds it")
        elif arc not in present and arc not in left_out:
            problems.append(f"{where}: neither in the library nor on the left-out list")
    return problems


def judge_unseen(rows: list[Comparison], expected: set[ArcKey], left_out: set[ArcKey] = frozenset()) -> Verdict:
    """The gate over the gated positions (a row with a wrong output edge fails too), and over the
    arcs: expected holds every arc the job characterised, left_out those it left out."""
    gated = [r for r in rows if r.gated]
    verdict = judge(GATE_NAME, gated, lambda r: r.passed, lambda r: r.error / r.allowed, lambda r: r.label)
    problems = arc_problems({r.key for r in gated}, set(expected), set(left_out))
    verdict.failures.extend(problems)
    verdict.passed = verdict.passed and not problems
    return verdict


def outside_misses(rows: list[Comparison]) -> list[Comparison]:
    """Rows below a declared load floor that miss the bound: outside the domain, listed."""
    return [r for r in rows if not r.gated and not r.on_grid and not r.passed]


def outside_rows(rows: list[Comparison]) -> list[Comparison]:
    return [r for r in rows if not r.gated and not r.on_grid]


def on_grid_rows(rows: list[Comparison]) -> list[Comparison]:
    """Direct runs at grid nodes: the characterisation's own points, measured again by .meas."""
    return [r for r in rows if r.on_grid]


def missing_arcs(rows: list[Comparison]) -> dict[ArcKey, Comparison]:
    """(cell, pin, when, output edge) -> worst gated row, for each arc with a gated row that misses."""
    worst: dict[ArcKey, Comparison] = {}
    for r in rows:
        if r.gated and not r.passed:
            key = r.key
            if key not in worst or _worse(r.error / r.allowed, worst[key].error / worst[key].allowed):
                worst[key] = r
    return worst


def _worse(new: float, old: float) -> bool:
    """NaN counts as the worst score, as in gates.worst."""
    if math.isnan(old):
        return False
    return math.isnan(new) or new > old


def check_library(lib_path: Path, work_dir: Path, jobs: int, mos: str | None = None, netlist: Path | None = None,
                  expected: set[ArcKey] | None = None,
                  left_out: set[ArcKey] = frozenset()) -> tuple[Verdict, list[Comparison]]:
    """The gate on one written library file: direct runs of the kit netlist (or the one given: the
    netlist that made the library), at the cornerMOSlv section its comment names (or mos, which must
    agree with it), its nom_voltage and nom_temperature. expected: the arcs the job characterised
    (default: every timing group and output edge that the cells' functions and the netlist give,
    library_arcs)."""
    lib = read_library(lib_path)
    section = library_point.library_corner(lib).mos
    if mos is not None and mos != section:
        raise CheckError(f"{lib.source}: asked to run {mos}, but the library stands for {section}")
    net = netlist or paths.stdcell_spice()
    rows = unseen_comparisons(lib, section, net, header.thresholds(lib), work_dir, jobs)
    return judge_unseen(rows, library_arcs(lib, net) if expected is None else expected, left_out), rows
