"""Entry types: each Liberty entry type of a written library against an independent ngspice run.

- rise_capacitance, fall_capacitance: the library writes each as the greatest over the
  pin's sensitising states of a charge-to-threshold
  capacitance (the charge into the pin until the input crosses input_threshold_pct_rise or
  _fall, over the voltage it covered from the rail: threshold x VDD rising, (1 - threshold) x
  VDD falling), the mean over its ramp-driven sweep grid, integrated in Python. A deck of its
  own (pin_cap_rc.sp.j2) measures the same quantity another way: it drives each input pin
  from an ideal step through a series resistor R, side inputs at the levels of one of its
  sensitising states, and ngspice's .meas gives the time the pin node crosses the written library's
  input threshold and the charge through R ((v(step) - v(pin)) / R, integrated from 0 s) up
  to it; C = that charge over the voltage covered. That charge depends on how far the
  output has switched when the input crosses its threshold, so on the input's rate and the
  output's load (sg13g2_nand2_1 pin A, falling input, 0.30 V: 1.99 fF to 3.24 fF over the
  sweep grid; 3.99 fF from an RC step a hundred times slower than the library's slowest
  first-point output transition, into 1 fF). The run is therefore made at the grid's middle:
  R gives the plain capacitor below an edge of the geometric middle of the written
  input-transition index (by the written slew thresholds and derate), and each output
  carries the geometric middle of the written load index, each cell the middle of its own
  tables' indices (one RC run for each distinct middle). Every sensitising state of a pin
  runs, and the written value is held against the greatest of them. The plain capacitor,
  driven the same way in each run, checks the method itself (a linear capacitor gives its C
  on both edges).
- capacitance: written as the greater of rise_capacitance and fall_capacitance; checked
  against the written pair (its two terms are each checked against the run above).
- timing_sense: each timing group stands for the sensitising states of its pin that its
  `when` admits (all of them without one; characterize.arcs.states_of_group). Each state
  has a probe of its own in the RC run (side inputs at the state's levels), and the output
  edge each input edge gave there is its sense; and the DC truth-table run below gives each
  state's sense again (the output with the pin at 0 and at 1, side inputs at the state's
  levels). A unate group passes when every state shows the written sense, a non_unate
  group when its states show both. Each input pin needs a timing group.
- function: each output pin's function against a DC truth-table run of the transistor
  netlist (pisublib.characterize.truth.simulated_truth) at the library's supply.

One item per (cell, pin, entry type, edge). A missing entry, an unparsed ngspice line or a
run that could not be made fails its items.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from pisublib.characterize import measure
from pisublib.characterize.arcs import Arc, ArcError, TimingArc, arc_states, states_of_group
from pisublib.characterize.corner import Corner
from pisublib.characterize.truth import TruthError, simulated_truth
from pisublib.decks.render import render, spice_number
from pisublib.kit import header, paths
from pisublib.kit.functions import FunctionError, truth_table
from pisublib.kit.netlist import read_subckt
from pisublib.liberty.library import Cell, Library
from pisublib.liberty.reader import read_library
from pisublib.sim.ngspice import SimError, run_deck
from pisublib.verify.gates import Verdict, judge

GATE = "entry types"
TOLERANCE = 0.30            # relative to the measured value: catches a factor of 2 both ways (+100 %, -50 %)
CONSISTENCY = 1e-6          # capacitance against max(rise, fall) as written (the text carries 10 digits)
MOS_CORNER = "mos_tt"
CAP_FLOOR = 1e-15           # F: R x CAP_FLOOR sets the step's delay and edge
REFERENCE_CAP = 4e-15       # F: a plain capacitor in the same deck checks the RC method; R gives it the
                            # middle written input transition
REFERENCE_LIMIT = 0.01      # the plain capacitor must measure within 1 %
WINDOW_TAUS = 10.0          # transient window in time constants of the largest written capacitance
EDGE_FRACTION = 1e-4        # the step's own edge, as a fraction of R x CAP_FLOOR
RETRIES = 3
WINDOW_GROWTH = 4.0
MAX_STEPS = 2000
EDGES = ("rise", "fall")
LOGIC_MARGIN = 0.1          # an output level counts as 0 below 10 % and as 1 above 90 % of the supply


class EntryError(RuntimeError):
    """An entry-type run that could not be made or read; the message names what and where."""


@dataclass(frozen=True)
class Probe:
    """One input pin of one cell in the RC deck."""
    index: int
    arc: Arc
    connections: tuple[str, ...]

    @property
    def node(self) -> str:
        return f"in{self.index}"


@dataclass(frozen=True)
class RcMeasure:
    """One pin node on one edge of the RC run, as ngspice's .meas printed it."""
    t_threshold: float      # s: the node's first crossing of the input threshold on this edge
    charge: float           # C: into the node through its resistor from 0 s until t_threshold
    vin_end: float
    vout_start: float
    vout_end: float


@dataclass(frozen=True)
class EntryItem:
    library: str
    cell: str
    pin: str
    entry: str               # rise_capacitance | fall_capacitance | capacitance | timing_sense | function
    edge: str                # rise | fall | max | -
    passed: bool
    score: float             # relative error / tolerance for values; 0 or inf for names; NaN: no run
    written: str = ""
    measured: str = ""
    against: str = "measured"    # what the written value is held against


    @property
    def key(self) -> str:
        return f"{self.library} {self.cell}/{self.pin} {self.entry} {self.edge}"

    @property
    def label(self) -> str:
        return f"{self.key} (written {self.written or 'none'}, {self.against} {self.measured or 'none'})"


# ---------------------------------------------------------------- comparisons

def relative_error(measured: float, written: float) -> float:
    if not (math.isfinite(measured) and measured > 0 and math.isfinite(written)):
        return math.nan
    return abs(written - measured) / measured


def within_tolerance(measured: float, written: float, tolerance: float = TOLERANCE) -> bool:
    """The written value lies within tolerance of the measured one (relative to the measured)."""
    err = relative_error(measured, written)
    return not math.isnan(err) and err <= tolerance


def capacitance_item(lib: str, cell: str, pin: str, entry: str, edge: str, written: float | None,
                     measured: float | None, note: str = "") -> EntryItem:
    if written is None:
        return EntryItem(lib, cell, pin, entry, edge, False, math.nan, "", note or _fmt(measured))
    if measured is None:
        return EntryItem(lib, cell, pin, entry, edge, False, math.nan, _fmt(written), note or "no run")
    err = relative_error(measured, written)
    return EntryItem(lib, cell, pin, entry, edge, within_tolerance(measured, written),
                     err / TOLERANCE, _fmt(written), f"{_fmt(measured)}, error {err:.1%}")


def greatest_item(lib: str, cell: str, pin: str, capacitance: float | None, rise: float | None,
                  fall: float | None) -> EntryItem:
    """capacitance must be written as the greater of the written rise and fall capacitances."""
    if capacitance is None or rise is None or fall is None:
        return EntryItem(lib, cell, pin, "capacitance", "max", False, math.nan, _fmt(capacitance),
                         f"rise {_fmt(rise)}, fall {_fmt(fall)}", "written pair")
    greater = max(rise, fall)
    err = abs(capacitance - greater) / greater if greater > 0 else math.nan
    passed = not math.isnan(err) and err <= CONSISTENCY
    return EntryItem(lib, cell, pin, "capacitance", "max", passed, err / CONSISTENCY,
                     _fmt(capacitance), f"max(rise {_fmt(rise)}, fall {_fmt(fall)}) = {_fmt(greater)}",
                     "written pair")


def sense_from_edges(in_edge: str, out_edge: str) -> str:
    return "positive_unate" if in_edge == out_edge else "negative_unate"


def _fmt(value: float | None) -> str:
    return "none" if value is None else f"{value:.5g}"


# ---------------------------------------------------------------- the RC deck

def probes_for(lib: Library, netlist: Path, cells: list[str] | None = None) -> tuple[list[Probe], dict[tuple[str, str], str]]:
    """Every sensitising state of every input pin of the cells (all when None) that can run, and
    (cell, pin) -> reason for those that cannot."""
    probes, failed = [], {}
    for cell in lib.cells.values():
        if cells is not None and cell.name not in cells:
            continue
        try:
            states = cell_states(cell)
            sub = read_subckt(netlist, cell.name)
        except (EntryError, ArcError, FunctionError, paths.KitError) as exc:
            for pin in input_pins(cell):
                failed[(cell.name, pin)] = str(exc)
            continue
        for arc in states:
            k = len(probes)
            try:
                probes.append(Probe(k, arc, probe_connections(sub.ports, arc, k)))
            except EntryError as exc:
                failed[(cell.name, arc.pin)] = str(exc)
    return probes, failed


def probe_connections(ports: tuple[str, ...], arc: Arc, k: int) -> tuple[str, ...]:
    """The pin on in<k>, the output on out<k>, side inputs tied to their non-controlling rail."""
    side = dict(arc.side)
    conn = []
    for port in ports:
        if port == arc.pin:
            conn.append(f"in{k}")
        elif port == arc.output:
            conn.append(f"out{k}")
        elif port in ("VDD", "VSS"):
            conn.append(port.lower())
        elif port in side:
            conn.append("vdd" if side[port] else "vss")
        else:
            raise EntryError(f"port {port} of {arc.cell} has no connection for pin {arc.pin}")
    return tuple(conn)


def input_pins(cell: Cell) -> list[str]:
    return [p.name for p in cell.pins.values() if p.direction == "input"]


def output_pin(cell: Cell):
    outputs = [p for p in cell.pins.values() if p.direction == "output"]
    if len(outputs) != 1:
        raise EntryError(f"cell {cell.name} has {len(outputs)} output pins; the RC run takes one")
    if not outputs[0].function:
        raise EntryError(f"cell {cell.name} pin {outputs[0].name} has no function to set side inputs")
    return outputs[0]


def cell_states(cell: Cell) -> list[Arc]:
    """Every sensitising state of every input pin, from the written function."""
    out = output_pin(cell)
    return arc_states(cell.name, out.function, input_pins(cell), out.name)


INDEX_QUANTITIES = {"input_net_transition": "transition", "total_output_net_capacitance": "load"}


def middle_condition(lib: Library, cells: list[str] | None = None) -> dict[str, float]:
    """transition and load -> the geometric middle of the least and greatest value of that index
    over every written timing table of the cells (all cells when None) (input_net_transition,
    total_output_net_capacitance).

    A value that is not a finite positive number raises, naming its cell, pin and table.
    """
    found: dict[str, list[float]] = {q: [] for q in INDEX_QUANTITIES.values()}
    for cell in lib.cells.values():
        if cells is not None and cell.name not in cells:
            continue
        for pin in cell.pins.values():
            for timing in pin.timings:
                for kind, table in timing.tables.items():
                    for variable, index in ((table.variable_1, table.index_1), (table.variable_2, table.index_2)):
                        if variable not in INDEX_QUANTITIES:
                            continue
                        bad = [float(x) for x in index if not (math.isfinite(x) and x > 0)]
                        if bad:
                            raise EntryError(f"{lib.source}: {cell.name}/{pin.name} ({timing.related_pin}) "
                                             f"{kind} {variable} holds {bad[0]}, not a positive value")
                        found[INDEX_QUANTITIES[variable]].extend(float(x) for x in index)
    missing = [q for q, values in found.items() if not values]
    if missing:
        raise EntryError(f"{lib.source}: no timing table indexed by {' or '.join(missing)} to set the RC run from")
    return {q: math.sqrt(min(values) * max(values)) for q, values in found.items()}


def middle_groups(lib: Library) -> list[tuple[dict[str, float], list[str]]]:
    """The cells by their own middle condition (a cell's own tables' indices): one RC run each."""
    groups: dict[tuple[float, float], tuple[dict[str, float], list[str]]] = {}
    for name, cell in lib.cells.items():
        has_tables = any(t.tables for p in cell.pins.values() for t in p.timings)
        # a cell whose every table was left out runs at the middle of the whole library's grids
        middle = middle_condition(lib, [name] if has_tables else None)
        key = (round(math.log(middle["transition"]), 9), round(math.log(middle["load"]), 9))
        groups.setdefault(key, (middle, []))[1].append(name)
    if not groups:
        raise EntryError(f"{lib.source}: no cell to run")
    return list(groups.values())


def rc_resistance(transition: float, th: measure.Thresholds) -> float:
    """R such that REFERENCE_CAP driven through R from a step has the Liberty transition given:
    a rising RC edge goes from the lower to the upper slew threshold in R C ln((1 - lower) / (1 - upper)),
    times slew_derate_from_library."""
    lower, upper = th.slew_lower_rise, th.slew_upper_rise
    if not (0.0 <= lower < upper < 1.0 and th.slew_derate > 0):
        raise EntryError(f"slew thresholds {lower:g}-{upper:g} and derate {th.slew_derate:g} give no RC edge")
    return transition / (th.slew_derate * math.log((1.0 - lower) / (1.0 - upper)) * REFERENCE_CAP)


def largest_written_cap(lib: Library) -> float:
    caps = [c for cell in lib.cells.values() for p in cell.pins.values()
            for c in (p.capacitance, p.rise_capacitance, p.fall_capacitance)
            if c is not None and math.isfinite(c) and c > 0]
    return max(caps + [REFERENCE_CAP, CAP_FLOOR])


def input_thresholds(lib: Library) -> dict[str, float]:
    """edge -> the written input_threshold_pct_rise / _fall as a fraction of the supply.

    A missing value, or one not strictly between 0 and 100 %, raises naming it.
    """
    found = {}
    for edge in EDGES:
        name = f"input_threshold_pct_{edge}"
        pct = lib.thresholds.get(name)
        if pct is None or not (math.isfinite(pct) and 0.0 < pct < 100.0):
            raise EntryError(f"{lib.source}: {name} is {pct!r}, not a percentage between 0 and 100")
        found[edge] = pct / 100.0
    return found


def render_rc(probes: list[Probe], corner: Corner, netlist: Path, resistance: float,
              tstop: float, thresholds: dict[str, float], load: float) -> str:
    tau_floor = resistance * CAP_FLOOR
    vdd = corner.vdd
    edges = [dict(name=name, v0=spice_number(a), v1=spice_number(b),
                  level=spice_number(thresholds[name] * vdd))
             for name, a, b in (("rise", 0.0, vdd), ("fall", vdd, 0.0))]
    nodes = [dict(node="ref", out="ref")] + [dict(node=p.node, out=f"out{p.index}") for p in probes]
    rows = [dict(index=p.index, cell=p.arc.cell, connections=p.connections) for p in probes]
    return render("pin_cap_rc.sp.j2", vdd=spice_number(vdd), corner=corner.mos,
                  temperature=corner.temperature, corner_lib=corner.corner_lib(), netlist=str(netlist),
                  td=spice_number(step_time(tau_floor)), edge_time=spice_number(EDGE_FRACTION * tau_floor),
                  resistance=spice_number(resistance), reference_cap=spice_number(REFERENCE_CAP),
                  load=spice_number(load), probes=rows, nodes=nodes, edges=edges,
                  tstep=spice_number(tstop / MAX_STEPS), tstop=spice_number(tstop),
                  tmax=spice_number(tstop / MAX_STEPS))


def step_time(tau_floor: float) -> float:
    """When the step starts: after a short quiet time."""
    return 0.01 * tau_floor


_LINE = re.compile(r"^PINCAP (rise|fall) (\S+) (.*)$", re.M)


def parse_rc(stdout: str, nodes: list[str]) -> dict[tuple[str, str], RcMeasure]:
    """(edge, node) -> what .meas gave; every edge and node must print one line of five numbers."""
    found: dict[tuple[str, str], RcMeasure] = {}
    for edge, node, rest in _LINE.findall(stdout):
        words = rest.split()
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise EntryError(f"RC run {edge} {node}: unparsed line {rest!r}") from None
        if len(values) != 5 or not all(math.isfinite(v) for v in values):
            raise EntryError(f"RC run {edge} {node}: unparsed line {rest!r}")
        if (edge, node) in found:
            raise EntryError(f"RC run printed {edge} {node} twice")
        found[(edge, node)] = RcMeasure(*values)
    missing = [f"{e} {n}" for e in EDGES for n in nodes if (e, n) not in found]
    if missing:
        raise EntryError(f"RC run printed no line for {', '.join(missing)}")
    return found


def threshold_capacitance(m: RcMeasure, vdd: float, edge: str, fraction: float, td: float) -> float:
    """C = the charge into the node until it crossed the threshold, over the voltage it covered
    from the rail (measure.threshold_swing: fraction x vdd rising, (fraction - 1) x vdd falling).

    A crossing before the step, or a C that is not a finite positive value (charge of the
    wrong sign), raises.
    """
    if not m.t_threshold > td:
        raise EntryError(f"threshold crossed at {m.t_threshold:.4g} s, not after the step at {td:.4g} s")
    try:
        c = m.charge / measure.threshold_swing(vdd, edge, fraction)
    except measure.MeasureError as exc:
        raise EntryError(str(exc)) from None
    if not (math.isfinite(c) and c > 0):
        raise EntryError(f"{edge}: charge {m.charge:.4g} C to the threshold gives C = {c:.4g} F, not positive")
    return c


def run_rc(probes: list[Probe], corner: Corner, netlist: Path, resistance: float, window: float,
           run_dir: Path, thresholds: dict[str, float], load: float) -> dict[tuple[str, str], RcMeasure]:
    """One ngspice process for every pin and both edges; the window grows a fixed number of times."""
    nodes = ["ref"] + [p.node for p in probes]
    last = ""
    for attempt in range(RETRIES + 1):
        deck = render_rc(probes, corner, netlist, resistance, window, thresholds, load)
        try:
            result = run_deck(deck, run_dir, name=f"pin_cap_try{attempt}.sp")
            found = parse_rc(result.stdout, nodes)
            if all(_settled(m, corner.vdd, e) for (e, _), m in found.items()):
                return found
            last = "an input node had not settled by the window's end"
        except (SimError, EntryError) as exc:
            last = str(exc)
        window *= WINDOW_GROWTH
    raise EntryError(f"RC run in {run_dir} failed after {RETRIES} retries: {last}")


def _settled(m: RcMeasure, vdd: float, edge: str) -> bool:
    target = vdd if edge == "rise" else 0.0
    return abs(m.vin_end - target) <= 0.01 * vdd


def output_edge(m: RcMeasure, vdd: float) -> str:
    lo, hi = LOGIC_MARGIN * vdd, (1 - LOGIC_MARGIN) * vdd
    if m.vout_start <= lo and m.vout_end >= hi:
        return "rise"
    if m.vout_start >= hi and m.vout_end <= lo:
        return "fall"
    raise EntryError(f"output went {m.vout_start:.4g} V -> {m.vout_end:.4g} V, not rail to rail")


# ---------------------------------------------------------------- items

@dataclass(frozen=True)
class RcRun:
    """One RC deck: the cells that share a middle condition, its resistor and load, and what the
    plain capacitor measured."""
    cells: tuple[str, ...]
    resistance: float
    load: float
    reference: dict[str, float]


@dataclass(frozen=True)
class RcResult:
    """What the RC runs gave: (cell, pin, state) -> edge -> (capacitance, output edge), or why not
    ((cell, pin) -> reason)."""
    runs: list[RcRun]
    values: dict[tuple[str, str, str], dict[str, tuple[float, str]]]
    failed: dict[tuple[str, str], str]

    def states_of(self, cell: str, pin: str) -> dict[str, dict[str, tuple[float, str]]]:
        return {state: v for (c, p, state), v in self.values.items() if (c, p) == (cell, pin)}


def state_key(arc: Arc) -> tuple[str, str, str]:
    return (arc.cell, arc.pin, arc.condition)


def measure_group(lib: Library, cells: list[str], middle: dict[str, float], corner: Corner, netlist: Path,
                  run_dir: Path, result: RcResult) -> None:
    """One RC run of every state of the cells' input pins, at their middle condition; adds to result."""
    thresholds = input_thresholds(lib)
    try:
        resistance = rc_resistance(middle["transition"], header.thresholds(lib))
    except header.HeaderError as exc:
        raise EntryError(str(exc)) from None
    probes, failed = probes_for(lib, netlist, cells=cells)
    result.failed.update(failed)
    window = WINDOW_TAUS * resistance * largest_written_cap(lib)
    td = step_time(resistance * CAP_FLOOR)
    found = run_rc(probes, corner, netlist, resistance, window, run_dir, thresholds, middle["load"])

    def capacitance(e: str, node: str) -> float:
        return threshold_capacitance(found[(e, node)], corner.vdd, e, thresholds[e], td)

    result.runs.append(RcRun(tuple(cells), resistance, middle["load"], {e: capacitance(e, "ref") for e in EDGES}))
    for p in probes:
        try:
            result.values[state_key(p.arc)] = {e: (capacitance(e, p.node), output_edge(found[(e, p.node)], corner.vdd))
                                               for e in EDGES}
        except EntryError as exc:
            result.failed[(p.arc.cell, p.arc.pin)] = f"pin {p.arc.pin} ({p.arc.condition}): {exc}"


def measure_pins(lib: Library, corner: Corner, netlist: Path, run_dir: Path) -> RcResult:
    """One RC run a middle condition (middle_groups): each cell at the middle of its own grid."""
    result = RcResult([], {}, {})
    for k, (middle, cells) in enumerate(middle_groups(lib)):
        measure_group(lib, cells, middle, corner, netlist, run_dir / f"run{k}", result)
    return result


def reference_items(lib: str, rc: RcResult) -> list[EntryItem]:
    items = []
    for k, run in enumerate(rc.runs):
        for e in EDGES:
            err = relative_error(REFERENCE_CAP, run.reference[e])
            items.append(EntryItem(lib, "reference", f"C_run{k}", "rc_method", e,
                                   not math.isnan(err) and err <= REFERENCE_LIMIT, err / REFERENCE_LIMIT,
                                   _fmt(REFERENCE_CAP), f"{_fmt(run.reference[e])}, error {err:.2%}",
                                   "RC run"))
    return items


def greatest_state(states: dict[str, dict[str, tuple[float, str]]], edge: str) -> float | None:
    """The greatest capacitance of a pin's states on one edge (None: no state ran)."""
    best = None
    for by_edge in states.values():
        c = by_edge[edge][0]
        best = c if best is None or c > best else best
    return best


def pin_items(lib: Library, rc: RcResult | None, why: str) -> list[EntryItem]:
    """rise_capacitance, fall_capacitance and capacitance of every input pin: each written edge value
    against the greatest of its states' RC runs (the characterisation writes the greatest of its
    states' sweep means), and capacitance against the written pair."""
    items = []
    for cell in lib.cells.values():
        for name in input_pins(cell):
            pin = cell.pins[name]
            states = rc.states_of(cell.name, name) if rc else {}
            note = why if rc is None else rc.failed.get((cell.name, name), "" if states else "no RC run of this pin")
            for entry, edge, written in (("rise_capacitance", "rise", pin.rise_capacitance),
                                         ("fall_capacitance", "fall", pin.fall_capacitance)):
                measured = greatest_state(states, edge) if states and (cell.name, name) not in rc.failed else None
                items.append(capacitance_item(lib.name, cell.name, name, entry, edge, written, measured, note))
            items.append(greatest_item(lib.name, cell.name, name, pin.capacitance,
                                       pin.rise_capacitance, pin.fall_capacitance))
    return items


def written_group(cell: Cell, out, timing) -> TimingArc:
    """A written timing group with the states it stands for (characterize.arcs.states_of_group)."""
    return states_of_group(cell.name, out.function or "", input_pins(cell), out.name, timing.related_pin,
                           timing.timing_sense or "", timing.when)


def sense_verdict(written: str, measured: list[str]) -> bool:
    """A unate group: every state shows its sense; a non_unate group: its states show both senses."""
    if not measured:
        return False
    if written == "non_unate":
        return set(measured) == {"positive_unate", "negative_unate"}
    return all(m == written for m in measured)


def _group_items(lib: str, cell: Cell, out, timing, measure, kind: str, edges: tuple[str, ...],
                 note: str) -> list[EntryItem]:
    """One item a group and edge: measure(state, edge) -> the state's sense or None (no run)."""
    where = f"{timing.related_pin}->{out.name}" + (f"[when:{timing.when.replace(' ', '')}]" if timing.when else "")
    try:
        group = written_group(cell, out, timing)
    except (ArcError, FunctionError) as exc:
        return [EntryItem(lib, cell.name, where, kind, e, False, math.inf, timing.timing_sense or "", str(exc))
                for e in edges]
    items = []
    for e in edges:
        found = [measure(a, e) for a in group.states]
        measured = [m for m in found if m is not None]
        passed = len(measured) == len(found) and sense_verdict(timing.timing_sense or "", measured)
        shown = ", ".join(f"{a.condition}: {m or note}" for a, m in zip(group.states, found))
        items.append(EntryItem(lib, cell.name, where, kind, e, passed, 0.0 if passed else math.inf,
                               timing.timing_sense or "no timing_sense", shown))
    return items


def _pins_without_group(lib: str, cell: Cell, out, kind: str) -> list[EntryItem]:
    covered = {t.related_pin for t in out.timings}
    return [EntryItem(lib, cell.name, f"{pin}->{out.name}", kind, "-", False, math.inf, "",
                      "no timing group for this input") for pin in input_pins(cell) if pin not in covered]


def sense_items(lib: Library, rc: RcResult | None, why: str) -> list[EntryItem]:
    """Each timing group's sense against the RC run of each of its states (the output edge each
    input edge gave), and each input pin has a timing group."""
    items = []
    for cell in lib.cells.values():
        for out in (p for p in cell.pins.values() if p.direction == "output"):
            note = why if rc is None else "no RC run of this state"

            def measure(arc: Arc, e: str) -> str | None:
                got = rc.values.get(state_key(arc)) if rc else None
                return sense_from_edges(e, got[e][1]) if got else None

            for timing in out.timings:
                items += _group_items(lib.name, cell, out, timing, measure, "timing_sense", EDGES, note)
            items += _pins_without_group(lib.name, cell, out, "timing_sense")
    return items


def dc_sense(truth: dict[tuple[bool, ...], bool], inputs: list[str], arc: Arc) -> str:
    """The sense of a state from the DC truth table: the output with the pin at 1 and at 0, side
    inputs at the state's levels."""
    side = dict(arc.side)

    def out(level: bool) -> bool:
        return truth[tuple(level if p == arc.pin else side[p] for p in inputs)]

    low, high = out(False), out(True)
    if low == high:
        raise EntryError(f"{arc.label}: the DC run gives the output {int(low)} with the pin at 0 and at 1")
    return "positive_unate" if high else "negative_unate"


def dc_sense_items(lib: Library, truths: dict[str, tuple[list[str], dict] | str]) -> list[EntryItem]:
    """Each timing group's sense against the DC truth-table run of each of its states (truths: cell ->
    (inputs in the run's order, truth table) or the reason there is none)."""
    items = []
    for cell in lib.cells.values():
        found = truths.get(cell.name, "no DC run of this cell")
        for out in (p for p in cell.pins.values() if p.direction == "output"):
            def measure(arc: Arc, e: str) -> str | None:
                if isinstance(found, str):
                    return None
                try:
                    return dc_sense(found[1], found[0], arc)
                except EntryError:
                    return None

            for timing in out.timings:
                items += _group_items(lib.name, cell, out, timing, measure, "timing_sense (DC)", ("-",),
                                      found if isinstance(found, str) else "")
    return items


def function_items(lib: Library, corner: Corner, netlist: Path, run_dir: Path
                   ) -> tuple[list[EntryItem], dict[str, tuple[list[str], dict] | str]]:
    """Each output's function against a DC truth-table run; and each cell's run (or why none)."""
    items, truths = [], {}
    for cell in lib.cells.values():
        outputs = [p for p in cell.pins.values() if p.direction == "output"]
        if not outputs:
            items.append(EntryItem(lib.name, cell.name, "-", "function", "-", False, math.nan, "",
                                   "no output pin written"))
        for out in outputs:
            item, truths[cell.name] = function_item(lib.name, cell, out.name, out.function, corner, netlist,
                                                    run_dir / f"truth_{cell.name}_{out.name}")
            items.append(item)
    return items, truths


def function_item(lib: str, cell: Cell, output: str, function: str | None, corner: Corner,
                  netlist: Path, run_dir: Path) -> tuple[EntryItem, tuple[list[str], dict] | str]:
    if not function:
        why = "no function written"
        return EntryItem(lib, cell.name, output, "function", "-", False, math.nan, "", why), why
    try:
        sub = read_subckt(netlist, cell.name)
        inputs = [p for p in sub.signal_ports if p != output]
        expected = truth_table(function, inputs)
        simulated = simulated_truth(sub, output, corner, netlist, run_dir)
    except (paths.KitError, FunctionError, TruthError, SimError) as exc:
        return EntryItem(lib, cell.name, output, "function", "-", False, math.nan, function, str(exc)), str(exc)
    if set(simulated) != set(expected):
        why = f"DC run gave {len(simulated)} vectors, the function {len(expected)}"
        return EntryItem(lib, cell.name, output, "function", "-", False, math.nan, function, why), why
    wrong = [vec for vec in simulated if expected[vec] != simulated[vec]]
    shown = ", ".join("".join("1" if b else "0" for b in vec) for vec in wrong)
    measured = f"DC run agrees on all {len(simulated)} vectors of {inputs}" if not wrong else \
        f"DC run differs at {inputs} = {shown}"
    return EntryItem(lib, cell.name, output, "function", "-", not wrong, 0.0 if not wrong else math.inf,
                     function, measured), (inputs, simulated)


# ---------------------------------------------------------------- the gate

def entry_items(lib: Library, work_dir: Path, netlist: Path) -> list[EntryItem]:
    if lib.nom_voltage is None or lib.nom_temperature is None:
        raise EntryError(f"{lib.source}: nom_voltage and nom_temperature are needed for the runs")
    corner = Corner(lib.nom_voltage, MOS_CORNER, lib.nom_temperature)
    run_dir = Path(work_dir) / lib.name
    rc, why = None, ""
    try:
        rc = measure_pins(lib, corner, netlist, run_dir / "pin_cap")
    except (EntryError, SimError, paths.KitError) as exc:
        why = f"RC run failed: {exc}"
    items = reference_items(lib.name, rc) if rc else \
        [EntryItem(lib.name, "reference", "C", "rc_method", e, False, math.nan, "", why) for e in EDGES]
    items += pin_items(lib, rc, why) + sense_items(lib, rc, why)
    functions, truths = function_items(lib, corner, netlist, run_dir)
    return items + functions + dc_sense_items(lib, truths)


def judge_items(items: list[EntryItem]) -> Verdict:
    return judge(f"{GATE} ({TOLERANCE:.0%} on capacitances)", items, lambda i: i.passed,
                 lambda i: i.score, lambda i: i.label)


def check_entry_types(lib_path: Path, work_dir: Path, netlist: Path | None = None) -> Verdict:
    """Every entry type of the written library at lib_path against independent ngspice runs."""
    try:
        lib = read_library(Path(lib_path))
        net = (Path(netlist) if netlist is not None else paths.stdcell_spice()).resolve()
        if not net.is_file():
            raise EntryError(f"SPICE netlist missing: {net}")
        items = entry_items(lib, Path(work_dir), net)
    except (OSError, ValueError, EntryError, paths.KitError) as exc:   # LibertyError and ArcError are ValueErrors
        return Verdict(GATE, False, [f"{lib_path}: {exc}"])
    return judge_items(items)
