"""Entry types: each Liberty entry type of a written library against an independent ngspice run.

- rise_capacitance, fall_capacitance: the library writes each as a charge-to-threshold
  capacitance (the charge into the pin until the input crosses input_threshold_pct_rise or
  _fall, over the voltage it covered from the rail: threshold x VDD rising, (1 - threshold) x
  VDD falling), the mean over its ramp-driven sweep grid, integrated in Python. A deck of its
  own (pin_cap_rc.sp.j2) measures the same quantity another way: it drives each input pin
  from an ideal step through a series resistor R, side inputs at their non-controlling
  values, and ngspice's .meas gives the time the pin node crosses the written library's
  input threshold and the charge through R ((v(step) - v(pin)) / R, integrated from 0 s) up
  to it; C = that charge over the voltage covered. That charge depends on how far the
  output has switched when the input crosses its threshold, so on the input's rate and the
  output's load (sg13g2_nand2_1 pin A, falling input, 0.30 V: 1.99 fF to 3.24 fF over the
  sweep grid; 3.99 fF from an RC step a hundred times slower than the library's slowest
  first-point output transition, into 1 fF). The run is therefore made at the grid's middle:
  R gives the plain capacitor below an edge of the geometric middle of the written
  input-transition index (by the written slew thresholds and derate), and each output
  carries the geometric middle of the written load index. The plain capacitor, driven the
  same way, checks the method itself (a linear capacitor gives its C on both edges).
- capacitance: written as the greater of rise_capacitance and fall_capacitance; checked
  against the written pair (its two terms are each checked against the run above).
- timing_sense: for each timing group and each input edge, the output edge seen in the
  same RC run (side inputs from arcs_from_function on the written function) must be the
  one the written timing_sense gives.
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
from pisublib.characterize.arcs import Arc, ArcError, arcs_from_function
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

def probes_for(lib: Library, netlist: Path) -> tuple[list[Probe], dict[tuple[str, str], str]]:
    """Input pins that can run, and (cell, pin) -> reason for those that cannot."""
    probes, failed = [], {}
    for cell in lib.cells.values():
        try:
            arcs = cell_arcs(cell)
            sub = read_subckt(netlist, cell.name)
        except (EntryError, ArcError, FunctionError, paths.KitError) as exc:
            for pin in input_pins(cell):
                failed[(cell.name, pin)] = str(exc)
            continue
        for arc in arcs:
            try:
                probes.append(Probe(len(probes), arc, probe_connections(sub.ports, arc, len(probes))))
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


def cell_arcs(cell: Cell) -> list[Arc]:
    outputs = [p for p in cell.pins.values() if p.direction == "output"]
    if len(outputs) != 1:
        raise EntryError(f"cell {cell.name} has {len(outputs)} output pins; the RC run takes one")
    out = outputs[0]
    if not out.function:
        raise EntryError(f"cell {cell.name} pin {out.name} has no function to set side inputs")
    return arcs_from_function(cell.name, out.function, input_pins(cell), out.name)


INDEX_QUANTITIES = {"input_net_transition": "transition", "total_output_net_capacitance": "load"}


def middle_condition(lib: Library) -> dict[str, float]:
    """transition and load -> the geometric middle of the least and greatest value of that index
    over every written timing table (input_net_transition, total_output_net_capacitance).

    A value that is not a finite positive number raises, naming its cell, pin and table.
    """
    found: dict[str, list[float]] = {q: [] for q in INDEX_QUANTITIES.values()}
    for cell in lib.cells.values():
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
class RcResult:
    """What the RC run gave: (cell, pin) -> edge -> (capacitance, output edge), or why not."""
    resistance: float
    values: dict[tuple[str, str], dict[str, tuple[float, str]]]
    reference: dict[str, float]
    failed: dict[tuple[str, str], str]


def measure_pins(lib: Library, corner: Corner, netlist: Path, run_dir: Path) -> RcResult:
    thresholds = input_thresholds(lib)
    middle = middle_condition(lib)
    try:
        resistance = rc_resistance(middle["transition"], header.thresholds(lib))
    except header.HeaderError as exc:
        raise EntryError(str(exc)) from None
    probes, failed = probes_for(lib, netlist)
    window = WINDOW_TAUS * resistance * largest_written_cap(lib)
    td = step_time(resistance * CAP_FLOOR)
    found = run_rc(probes, corner, netlist, resistance, window, run_dir, thresholds, middle["load"])

    def capacitance(e: str, node: str) -> float:
        return threshold_capacitance(found[(e, node)], corner.vdd, e, thresholds[e], td)

    reference = {e: capacitance(e, "ref") for e in EDGES}
    values: dict[tuple[str, str], dict[str, tuple[float, str]]] = {}
    for p in probes:
        key = (p.arc.cell, p.arc.pin)
        try:
            values[key] = {e: (capacitance(e, p.node), output_edge(found[(e, p.node)], corner.vdd))
                           for e in EDGES}
        except EntryError as exc:
            failed[key] = f"pin {p.arc.pin}: {exc}"
    return RcResult(resistance, values, reference, failed)


def reference_items(lib: str, rc: RcResult) -> list[EntryItem]:
    items = []
    for e in EDGES:
        err = relative_error(REFERENCE_CAP, rc.reference[e])
        items.append(EntryItem(lib, "reference", "C", "rc_method", e,
                               not math.isnan(err) and err <= REFERENCE_LIMIT, err / REFERENCE_LIMIT,
                               _fmt(REFERENCE_CAP), f"{_fmt(rc.reference[e])}, error {err:.2%}",
                               "RC run"))
    return items


def pin_items(lib: Library, rc: RcResult | None, why: str) -> list[EntryItem]:
    """rise_capacitance, fall_capacitance and capacitance of every input pin."""
    items = []
    for cell in lib.cells.values():
        for name in input_pins(cell):
            pin = cell.pins[name]
            got = rc.values.get((cell.name, name)) if rc else None
            note = why if rc is None else rc.failed.get((cell.name, name), "")
            for entry, edge, written in (("rise_capacitance", "rise", pin.rise_capacitance),
                                         ("fall_capacitance", "fall", pin.fall_capacitance)):
                measured = got[edge][0] if got else None
                items.append(capacitance_item(lib.name, cell.name, name, entry, edge, written, measured, note))
            items.append(greatest_item(lib.name, cell.name, name, pin.capacitance,
                                       pin.rise_capacitance, pin.fall_capacitance))
    return items


def sense_items(lib: Library, rc: RcResult | None, why: str) -> list[EntryItem]:
    """Each input pin of each output's function needs a timing group whose sense the run shows."""
    items = []
    for cell in lib.cells.values():
        inputs = input_pins(cell)
        for out in (p for p in cell.pins.values() if p.direction == "output"):
            groups: dict[str, list[str | None]] = {}
            for t in out.timings:
                groups.setdefault(t.related_pin, []).append(t.timing_sense)
            for related in sorted(set(inputs) | set(groups)):
                senses = groups.get(related, [])
                written = " and ".join(x or "no timing_sense" for x in senses) if senses else None
                got = rc.values.get((cell.name, related)) if rc else None
                note = why if rc is None else rc.failed.get((cell.name, related), "no RC run of this pin")
                for e in EDGES:
                    measured = sense_from_edges(e, got[e][1]) if got else None
                    # every timing group of this pin (one per `when`, if several) must give the run's sense
                    passed = bool(senses) and measured is not None and all(x == measured for x in senses)
                    items.append(EntryItem(lib.name, cell.name, f"{related}->{out.name}", "timing_sense", e,
                                           passed, 0.0 if passed else math.inf, written or "",
                                           measured or note))
    return items


def function_items(lib: Library, corner: Corner, netlist: Path, run_dir: Path) -> list[EntryItem]:
    items = []
    for cell in lib.cells.values():
        outputs = [p for p in cell.pins.values() if p.direction == "output"]
        if not outputs:
            items.append(EntryItem(lib.name, cell.name, "-", "function", "-", False, math.nan, "",
                                   "no output pin written"))
        for out in outputs:
            items.append(function_item(lib.name, cell, out.name, out.function, corner, netlist,
                                       run_dir / f"truth_{cell.name}_{out.name}"))
    return items


def function_item(lib: str, cell: Cell, output: str, function: str | None, corner: Corner,
                  netlist: Path, run_dir: Path) -> EntryItem:
    if not function:
        return EntryItem(lib, cell.name, output, "function", "-", False, math.nan, "", "no function written")
    try:
        sub = read_subckt(netlist, cell.name)
        inputs = [p for p in sub.signal_ports if p != output]
        expected = truth_table(function, inputs)
        simulated = simulated_truth(sub, output, corner, netlist, run_dir)
    except (paths.KitError, FunctionError, TruthError, SimError) as exc:
        return EntryItem(lib, cell.name, output, "function", "-", False, math.nan, function, str(exc))
    if set(simulated) != set(expected):
        return EntryItem(lib, cell.name, output, "function", "-", False, math.nan, function,
                         f"DC run gave {len(simulated)} vectors, the function {len(expected)}")
    wrong = [vec for vec in simulated if expected[vec] != simulated[vec]]
    shown = ", ".join("".join("1" if b else "0" for b in vec) for vec in wrong)
    measured = f"DC run agrees on all {len(simulated)} vectors of {inputs}" if not wrong else \
        f"DC run differs at {inputs} = {shown}"
    return EntryItem(lib, cell.name, output, "function", "-", not wrong, 0.0 if not wrong else math.inf,
                     function, measured)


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
    return items + function_items(lib, corner, netlist, run_dir)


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
