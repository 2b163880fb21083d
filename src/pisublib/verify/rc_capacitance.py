"""The RC deck of the entry-types check: each input pin's charge-to-threshold capacitance and the
output edge each input edge gives, for every sensitising state of every input pin, driven from an
ideal step through a series resistor (pin_cap_rc.sp.j2, measured by ngspice's .meas); one deck a
middle condition (each cell at the geometric middle of its own tables' indices), a plain capacitor
in each checking the method. verify.entry_types judges what it measures.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from pisublib.characterize import measure
from pisublib.characterize.arcs import Arc, ArcError, arc_states
from pisublib.characterize.corner import Corner
from pisublib.decks.render import render, spice_number
from pisublib.kit import header, paths
from pisublib.kit.functions import FunctionError
from pisublib.kit.netlist import read_subckt
from pisublib.liberty.library import Cell, Library
from pisublib.sim.ngspice import SimError, run_deck

CAP_FLOOR = 1e-15           # F: R x CAP_FLOOR sets the step's delay and edge
REFERENCE_CAP = 4e-15       # F: a plain capacitor in the same deck checks the RC method; R gives it the
                            # middle written input transition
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
