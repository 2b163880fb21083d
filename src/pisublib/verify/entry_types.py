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
from dataclasses import dataclass
from pathlib import Path

from pisublib.characterize.arcs import Arc, ArcError, TimingArc, states_of_group
from pisublib.characterize.corner import Corner
from pisublib.characterize.truth import TruthError, simulated_truth
from pisublib.kit import paths
from pisublib.kit.functions import FunctionError, truth_table
from pisublib.kit.netlist import read_subckt
from pisublib.liberty.library import Cell, Library
from pisublib.liberty.reader import read_library
from pisublib.sim.ngspice import SimError
from pisublib.verify import library_point
from pisublib.verify.gates import Verdict, judge
from pisublib.verify.rc_capacitance import (EDGES, REFERENCE_CAP, EntryError, RcResult, input_pins, measure_pins,
                                            state_key)

GATE = "entry types"
TOLERANCE = 0.30            # relative to the measured value: catches a factor of 2 both ways (+100 %, -50 %)
CONSISTENCY = 1e-6          # capacitance against max(rise, fall) as written (the text carries 10 digits)
REFERENCE_LIMIT = 0.01      # the plain capacitor must measure within 1 %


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
    try:
        corner = library_point.library_corner(lib)     # its comment's cornerMOSlv section, nom_voltage, nom_temperature
    except library_point.PointError as exc:
        raise EntryError(str(exc)) from exc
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
