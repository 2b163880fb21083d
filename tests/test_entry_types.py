"""Entry-types gate: each Liberty entry type of the written libraries against independent ngspice runs.

Planted faults are deliberate test bugs: text edits that a test makes to a copy of a written
library (or of the kit netlist) in tmp_path, never to the product. Each copy's first line is a
comment saying it is a deliberate test bug and what was changed. Each fault must fail on its
own item(s) while every other item passes. The ngspice tests run the gate (one RC deck and one
DC truth deck a cell) on both written libraries.
"""
from __future__ import annotations

import itertools
import math
import re
from pathlib import Path

import numpy as np
import pytest

from pisublib.kit import paths
from pisublib.liberty.library import Cell, Library, Pin, Table, Timing, Units
from pisublib.verify import entry_types as et
from pisublib.verify import rc_capacitance as rc
from pisublib.verify.entry_types import (CONSISTENCY, REFERENCE_LIMIT, TOLERANCE, capacitance_item,
                                         check_entry_types, greatest_item, reference_items, within_tolerance)
from pisublib.verify.rc_capacitance import REFERENCE_CAP, EntryError, RcResult, RcRun, parse_rc

SUPPLIES = ["1p20V", "0p30V"]
NAND2 = "sg13g2_nand2_1"
NOR2 = "sg13g2_nor2_1"
# each two-input cell with its written function and that function's output inversion left out
TWO_INPUT = {NAND2: ("!(A*B)", "(A*B)"), NOR2: ("!(A+B)", "(A+B)")}
NUMBER = r"[-+0-9.eE]+"


# ---------------------------------------------------------------- helpers

def failing_keys(verdict) -> set[str]:
    return {text.split(" (written")[0] for text in verdict.failures}


def key(lib: Path, cell: str, pin: str, entry: str, edge: str) -> str:
    return f"{lib.stem} {cell}/{pin} {entry} {edge}"


def pin_span(text: str, cell: str, pin: str) -> tuple[int, int]:
    """Start and end of pin (pin) { ... } inside cell (cell) in the Liberty text."""
    start = text.index(f"cell ({cell})")
    begin = text.index(f"pin ({pin})", start)
    depth, k = 0, text.index("{", begin)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return begin, k + 1
        k += 1


def pin_attr(text: str, cell: str, pin: str, name: str) -> float:
    a, b = pin_span(text, cell, pin)
    found = re.search(rf"\b{name} : ({NUMBER});", text[a:b])
    if not found:
        raise ValueError(f"{cell}/{pin} has no {name}")
    return float(found.group(1))


def set_pin_attr(text: str, cell: str, pin: str, name: str, value: float | None) -> str:
    """The text with one attribute of one pin set to value (None: the line removed)."""
    a, b = pin_span(text, cell, pin)
    block, n = re.subn(rf"\n\s*{name} : {NUMBER};" if value is None else rf"\b{name} : {NUMBER};",
                       "" if value is None else f"{name} : {value:.10g};", text[a:b])
    if n != 1:
        raise ValueError(f"{cell}/{pin} has {n} {name} attributes")
    return text[:a] + block + text[b:]


def planted(src: Path, tmp_path: Path, text: str, what: str) -> Path:
    """Writes a copy of src holding text, a deliberate test bug; its first line is a Liberty comment saying so."""
    out = tmp_path / src.name
    out.write_text(f"/* Deliberate test bug: a copy of {src.name} that tests/test_entry_types.py changed: "
                   f"{what}. */\n" + text)
    return out


def planted_netlist(out: Path, text: str, what: str) -> Path:
    """Writes a copy of the kit netlist holding text, a deliberate test bug; its first line is a SPICE comment
    saying so."""
    out.write_text(f"* Deliberate test bug: a copy of the kit netlist that tests/test_entry_types.py changed: "
                   f"{what}.\n" + text)
    return out


def with_rise_scaled(text: str, cell: str, pin: str, factor: float) -> str:
    """rise_capacitance times factor, and capacitance rewritten as the greater, as the writer would."""
    rise = pin_attr(text, cell, pin, "rise_capacitance") * factor
    fall = pin_attr(text, cell, pin, "fall_capacitance")
    text = set_pin_attr(text, cell, pin, "rise_capacitance", rise)
    return set_pin_attr(text, cell, pin, "capacitance", max(rise, fall))


# ---------------------------------------------------------------- comparisons (no ngspice)

def test_tolerance_catches_a_factor_of_two_both_ways():
    assert TOLERANCE < 0.5
    assert not within_tolerance(1.0, 2.0)
    assert not within_tolerance(1.0, 0.5)


@pytest.mark.parametrize("written, inside", [
    (1.0 * (1 + TOLERANCE + 0.001), False), (1.0 * (1 - TOLERANCE - 0.001), False),
    (1.0 * (1 + TOLERANCE - 0.001), True), (1.0 * (1 - TOLERANCE + 0.001), True), (1.0, True)])
def test_capacitance_just_past_tolerance(written, inside):
    assert within_tolerance(1.0, written) is inside
    item = capacitance_item("lib", "c", "A", "rise_capacitance", "rise", written * 1e-15, 1e-15)
    assert item.passed is inside


def test_capacitance_missing_or_unmeasured_fails():
    assert not capacitance_item("lib", "c", "A", "rise_capacitance", "rise", None, 1e-15).passed
    assert not capacitance_item("lib", "c", "A", "rise_capacitance", "rise", 1e-15, None).passed
    assert not capacitance_item("lib", "c", "A", "rise_capacitance", "rise", 1e-15, math.nan).passed


def test_swapped_rise_and_fall_fail_where_they_differ():
    """Measured rise 1 fF, fall 2 fF: written in place passes, written swapped fails both."""
    rise, fall = 1e-15, 2e-15
    for w_rise, w_fall, ok in ((rise, fall, True), (fall, rise, False)):
        assert capacitance_item("l", "c", "A", "rise_capacitance", "rise", w_rise, rise).passed is ok
        assert capacitance_item("l", "c", "A", "fall_capacitance", "fall", w_fall, fall).passed is ok


@pytest.mark.parametrize("rise, fall", [(1e-15, 2e-15), (2e-15, 1e-15)])
def test_capacitance_is_the_greater_in_both_orders(rise, fall):
    assert greatest_item("l", "c", "A", max(rise, fall), rise, fall).passed
    assert not greatest_item("l", "c", "A", min(rise, fall), rise, fall).passed


@pytest.mark.parametrize("factor, inside", [(1 + CONSISTENCY * 1.5, False), (1 - CONSISTENCY * 1.5, False),
                                            (1 + CONSISTENCY * 0.5, True), (1 - CONSISTENCY * 0.5, True)])
def test_capacitance_consistency_just_past_its_limit(factor, inside):
    assert greatest_item("l", "c", "A", 2e-15 * factor, 1e-15, 2e-15).passed is inside


def test_greatest_item_missing_term_fails():
    assert not greatest_item("l", "c", "A", None, 1e-15, 2e-15).passed
    assert not greatest_item("l", "c", "A", 2e-15, None, 2e-15).passed


@pytest.mark.parametrize("factor, inside", [(1 + REFERENCE_LIMIT + 0.001, False),
                                            (1 - REFERENCE_LIMIT - 0.001, False),
                                            (1 + REFERENCE_LIMIT - 0.001, True),
                                            (1 - REFERENCE_LIMIT + 0.001, True)])
def test_reference_capacitor_just_past_its_limit(factor, inside):
    good = REFERENCE_CAP
    for edge in et.EDGES:
        fits = {e: (REFERENCE_CAP * factor if e == edge else good) for e in et.EDGES}
        items = reference_items("l", RcResult([RcRun(("c",), 1.0, 1e-15, fits)], {}, {}))
        assert [i.passed for i in items] == [inside if i.edge == edge else True for i in items]


@pytest.mark.parametrize("bad_run", [0, 1, 2])
def test_one_rc_run_whose_reference_capacitor_misses_fails_alone(bad_run):
    """Three RC runs (one a middle condition); one of them measures its plain capacitor 1.1 % off:
    that run's item fails, the other runs' pass."""
    runs = [RcRun((f"c{k}",), 1.0, 1e-15, {e: REFERENCE_CAP * (1.011 if k == bad_run and e == "fall" else 1.0)
                                           for e in et.EDGES}) for k in range(3)]
    items = reference_items("l", RcResult(runs, {}, {}))
    assert len(items) == 6
    assert [(i.cell, i.pin, i.edge) for i in items if not i.passed] == [("reference", f"C_run{bad_run}", "fall")]


def test_sense_from_edges():
    assert et.sense_from_edges("rise", "fall") == "negative_unate"
    assert et.sense_from_edges("fall", "rise") == "negative_unate"
    assert et.sense_from_edges("rise", "rise") == "positive_unate"
    assert et.sense_from_edges("fall", "fall") == "positive_unate"


def _line(edge, node, *values):
    return f"PINCAP {edge} {node} " + " ".join(str(v) for v in values)


def test_parse_rc_reads_every_line():
    text = "\n".join(_line(e, n, 3e-9, 1.2e-15, 1.2, 0, 1.2) for e in et.EDGES for n in ("ref", "in0"))
    found = parse_rc(text, ["ref", "in0"])
    assert found[("fall", "in0")] == rc.RcMeasure(3e-9, 1.2e-15, 1.2, 0.0, 1.2)


@pytest.mark.parametrize("text", [
    _line("rise", "ref", 3e-9, 1.2e-15, 1.2, 0, 1.2),                             # lines missing
    "\n".join(_line(e, n, "3e-9", "failed", 1.2, 0, 1.2) for e in et.EDGES for n in ("ref", "in0")),
    "\n".join(_line(e, n, 3e-9, 1.2e-15, 1.2, 0) for e in et.EDGES for n in ("ref", "in0")),
    "\n".join(_line(e, n, 3e-9, 1.2e-15, 1.2, 0, 1.2, 1.2) for e in et.EDGES for n in ("ref", "in0")),
    "\n".join(_line(e, n, 3e-9, "nan", 1.2, 0, 1.2) for e in et.EDGES for n in ("ref", "in0")),
    "",
])
def test_parse_rc_unparsed_output_fails(text):
    with pytest.raises(EntryError):
        parse_rc(text, ["ref", "in0"])


@pytest.mark.parametrize("edge, charge", [("rise", 0.3 * 1.2 * 2e-15), ("fall", -0.4 * 1.2 * 2e-15)])
def test_the_charge_to_the_threshold_over_the_voltage_covered(edge, charge):
    """A 2 fF node, thresholds 30 % rising and 60 % falling: the charge C x (0.3 VDD) rising and
    C x (-0.4 VDD) falling gives 2 fF on each edge."""
    fraction = {"rise": 0.3, "fall": 0.6}[edge]
    m = rc.RcMeasure(3e-9, charge, 1.2, 0.0, 1.2)
    assert rc.threshold_capacitance(m, 1.2, edge, fraction, 1e-9) == pytest.approx(2e-15, rel=1e-12)


@pytest.mark.parametrize("edge", et.EDGES)
def test_charge_of_the_wrong_sign_fails(edge):
    charge = -1e-15 if edge == "rise" else 1e-15
    with pytest.raises(EntryError, match="not positive"):
        rc.threshold_capacitance(rc.RcMeasure(3e-9, charge, 1.2, 0.0, 1.2), 1.2, edge, 0.5, 1e-9)


def test_a_crossing_before_the_step_fails():
    with pytest.raises(EntryError, match="not after the step"):
        rc.threshold_capacitance(rc.RcMeasure(0.5e-9, 1e-15, 1.2, 0.0, 1.2), 1.2, "rise", 0.5, 1e-9)


def test_output_not_rail_to_rail_fails():
    with pytest.raises(EntryError):
        rc.output_edge(rc.RcMeasure(3e-9, 1e-15, 1.2, 0.6, 0.6), 1.2)


def _with_thresholds(**pct) -> Library:
    lib = _library([_inverter("a", 1e-11, 1e-11)])
    lib.thresholds = dict(pct)
    return lib


def test_each_edge_of_the_rc_run_takes_the_written_input_threshold():
    """Written 30 % rising and 60 % falling: the deck measures at 0.36 V and 0.72 V of 1.2 V."""
    lib = _with_thresholds(input_threshold_pct_rise=30.0, input_threshold_pct_fall=60.0)
    assert rc.input_thresholds(lib) == {"rise": 0.3, "fall": 0.6}
    deck = rc.render_rc([], rc.Corner(1.2), paths.stdcell_spice(), 1e6, 1e-8, rc.input_thresholds(lib), 1e-15)
    assert "when v(ref)=3.600000000e-01 rise=1" in deck and "when v(ref)=7.200000000e-01 fall=1" in deck


@pytest.mark.parametrize("pct", [{"input_threshold_pct_rise": 50.0},
                                 {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 0.0},
                                 {"input_threshold_pct_rise": 100.0, "input_threshold_pct_fall": 50.0},
                                 {"input_threshold_pct_rise": math.nan, "input_threshold_pct_fall": 50.0}])
def test_a_missing_or_garbled_input_threshold_fails(pct):
    with pytest.raises(EntryError, match="input_threshold_pct"):
        rc.input_thresholds(_with_thresholds(**pct))


# ---------------------------------------------------------------- items built from a library in memory

def _table(kind: str, first: float) -> Table:
    """A 2 x 2 table whose corners all differ, its first value `first`."""
    values = np.array([[first, first * 3.0], [first * 2.0, first * 5.0]])
    return Table(kind, "t", "input_net_transition", "total_output_net_capacitance",
                 np.array([1e-11, 1e-9]), np.array([1e-15, 1e-13]), values)


def _library(cells: list[Cell]) -> Library:
    units = Units(time=1e-9, capacitance=1e-12, voltage=1.0, current=1e-6, leakage_power=1e-12, resistance=1e3)
    return Library("mem", "mem.lib", units, {}, 1.0, 1.0, 25.0, 1.2, {}, None, {}, {c.name: c for c in cells})


def _inverter(name: str, rise_first: float, fall_first: float, senses=("negative_unate",)) -> Cell:
    timings = [Timing("A", sense, "combinational",
                      tables={"rise_transition": _table("rise_transition", rise_first),
                              "fall_transition": _table("fall_transition", fall_first)}) for sense in senses]
    return Cell(name, 1.0, {"A": Pin("A", "input", capacitance=1e-15, rise_capacitance=1e-15, fall_capacitance=1e-15),
                            "Y": Pin("Y", "output", function="!A", timings=timings)})


def _indexed(name: str, transitions: list[float], loads: list[float]) -> Cell:
    """An inverter whose tables are indexed by these input transitions and loads."""
    cell = _inverter(name, 1e-11, 1e-11)
    for timing in cell.pins["Y"].timings:
        for kind, t in list(timing.tables.items()):
            values = np.ones((len(transitions), len(loads)))
            timing.tables[kind] = Table(kind, "t", t.variable_1, t.variable_2, np.array(transitions),
                                        np.array(loads), values)
    return cell


@pytest.mark.parametrize("order", [0, 1], ids=["narrow_first", "narrow_last"])
def test_the_rc_run_is_made_at_the_middle_of_the_least_and_greatest_index(order):
    """Transitions 20-80 ps and 10-90 ps, loads 2-8 fF and 1-16 fF on two cells: the middles are
    sqrt(10 x 90) ps and sqrt(1 x 16) fF, whichever cell comes first."""
    cells = [_indexed("a", [20e-12, 80e-12], [2e-15, 8e-15]), _indexed("b", [10e-12, 30e-12, 90e-12], [1e-15, 16e-15])]
    if order:
        cells.reverse()
    middle = rc.middle_condition(_library(cells))
    assert middle["transition"] == pytest.approx(30e-12, rel=1e-12)
    assert middle["load"] == pytest.approx(4e-15, rel=1e-12)


def test_the_index_variables_are_read_by_name():
    """A table whose first variable is the load: its index_1 counts as loads."""
    cell = _indexed("a", [10e-12, 90e-12], [1e-15, 16e-15])
    for timing in cell.pins["Y"].timings:
        for kind, t in list(timing.tables.items()):
            timing.tables[kind] = Table(kind, "t", t.variable_2, t.variable_1, t.index_2, t.index_1, t.values.T)
    assert rc.middle_condition(_library([cell])) == pytest.approx({"transition": 30e-12, "load": 4e-15}, rel=1e-12)


@pytest.mark.parametrize("bad", [math.nan, 0.0, -1e-12, math.inf])
def test_a_garbled_index_value_fails_naming_it(bad):
    lib = _library([_indexed("a", [10e-12, 90e-12], [1e-15, 16e-15]), _indexed("b", [10e-12, bad], [1e-15, 16e-15])])
    with pytest.raises(EntryError, match=r"b/Y \(A\) \w+_transition input_net_transition"):
        rc.middle_condition(lib)


def test_a_library_without_timing_tables_fails():
    cell = _inverter("a", 1e-11, 1e-11)
    cell.pins["Y"].timings = []
    with pytest.raises(EntryError, match="no timing table"):
        rc.middle_condition(_library([cell]))


@pytest.mark.parametrize("lower, upper, derate, span", [(0.2, 0.8, 1.0, math.log(4.0)), (0.1, 0.9, 0.5, math.log(9.0))])
def test_the_reference_capacitor_edge_has_the_transition_asked(lower, upper, derate, span):
    th = rc.measure.Thresholds(0.5, 0.5, 0.5, 0.5, lower, upper, lower, upper, derate)
    r = rc.rc_resistance(1e-9, th)
    assert derate * r * REFERENCE_CAP * span == pytest.approx(1e-9, rel=1e-12)


@pytest.mark.parametrize("lower, upper, derate", [(0.8, 0.2, 1.0), (0.2, 0.8, 0.0), (0.2, 1.0, 1.0),
                                                   (math.nan, 0.8, 1.0)])
def test_garbled_slew_thresholds_fail(lower, upper, derate):
    th = rc.measure.Thresholds(0.5, 0.5, 0.5, 0.5, lower, upper, lower, upper, derate)
    with pytest.raises(EntryError, match="give no RC edge"):
        rc.rc_resistance(1e-9, th)


@pytest.mark.parametrize("order", [0, 1], ids=["greater_first", "greater_last"])
def test_the_rc_window_follows_the_largest_written_capacitance(order):
    """Written pin capacitances 3 fF and 9 fF: the window is set from 9 fF, in either order."""
    cells = [_inverter("a", 1e-11, 1e-11), _inverter("b", 1e-11, 1e-11)]
    for cell, cap in zip(cells, (3e-15, 9e-15)):
        pin = cell.pins["A"]
        pin.capacitance = pin.rise_capacitance = pin.fall_capacitance = cap
    if order:
        cells.reverse()
    assert rc.largest_written_cap(_library(cells)) == 9e-15


def _rc_inverter(name: str) -> RcResult:
    """An RC result in which input A of `name` (its one state, condition '1') gives a falling output
    on a rising input, and back."""
    return RcResult([], {(name, "A", "1"): {"rise": (1e-15, "fall"), "fall": (1e-15, "rise")}}, {})


@pytest.mark.parametrize("senses", [("negative_unate", "positive_unate"), ("positive_unate", "negative_unate"),
                                    ("negative_unate", None)], ids=["wrong_last", "wrong_first", "none_last"])
def test_every_timing_group_of_a_pin_is_judged(senses):
    """Two timing groups on pin A, one of them wrong: that group's sense items fail and the other's
    pass, whichever group comes first."""
    lib = _library([_inverter("a", 1e-11, 1e-11, senses)])
    items = et.sense_items(lib, _rc_inverter("a"), "")
    expected = [("A->Y", e, sense == "negative_unate", sense or "")
                for sense in senses for e in ("rise", "fall")]
    assert [(i.pin, i.edge, i.passed, i.written) for i in items] == expected
    if None in senses:
        assert all("timing_sense ''" in i.measured for i in items if not i.passed)
    assert not et.judge_items(items).passed


def test_one_timing_group_with_the_run_sense_passes():
    items = et.sense_items(_library([_inverter("a", 1e-11, 1e-11)]), _rc_inverter("a"), "")
    assert [i.passed for i in items] == [True, True]


def test_an_input_pin_without_a_timing_group_fails():
    cell = _inverter("a", 1e-11, 1e-11)
    cell.pins["B"] = Pin("B", "input", capacitance=1e-15, rise_capacitance=1e-15, fall_capacitance=1e-15)
    cell.pins["Y"].function = "!(A*B)"
    rc = RcResult([], {("a", "A", "B"): {"rise": (1e-15, "fall"), "fall": (1e-15, "rise")},
                       ("a", "B", "A"): {"rise": (1e-15, "fall"), "fall": (1e-15, "rise")}}, {})
    items = et.sense_items(_library([cell]), rc, "")
    assert [(i.pin, i.edge, i.passed) for i in items] == [("A->Y", "rise", True), ("A->Y", "fall", True),
                                                           ("B->Y", "-", False)]


# ---------------------------------------------------------------- states and when-groups (no ngspice)

XOR = "sg13g2_xor2_1"
# pin -> its states' conditions (other input low, then high) and the sense each gives
XOR_STATES = {"A": (("!B", "positive_unate"), ("B", "negative_unate")),
              "B": (("!A", "positive_unate"), ("A", "negative_unate"))}
XOR_GROUPS = (("positive_unate", "!{}"), ("negative_unate", "{}"), ("non_unate", None))


def _xor(groups=XOR_GROUPS, caps=(1e-15, 1e-15)) -> Cell:
    """The kit's xor2 as the shipped corner writes it: per input, a when-group for the other input
    low (positive_unate), one for it high (negative_unate) and an unconditioned non_unate group."""
    other = {"A": "B", "B": "A"}
    timings = [Timing(pin, sense, "combinational", when=when.format(other[pin]) if when else None,
                      tables={k: _table(k, 1e-11) for k in ("cell_rise", "rise_transition", "cell_fall",
                                                             "fall_transition")})
               for pin in "AB" for sense, when in groups]
    pins = {p: Pin(p, "input", capacitance=max(caps), rise_capacitance=caps[0], fall_capacitance=caps[1])
            for p in "AB"}
    return Cell(XOR, 1.0, {**pins, "X": Pin("X", "output", function="(A^B)", timings=timings)})


def _xor_rc(skip=(), flip=()) -> RcResult:
    """Each state's output edges by its sense (a state in flip shows the other sense; one in skip
    has no run)."""
    values = {}
    for pin, states in XOR_STATES.items():
        for cond, sense in states:
            if (pin, cond) in skip:
                continue
            positive = (sense == "positive_unate") != ((pin, cond) in flip)
            values[(XOR, pin, cond)] = {e: (1e-15, e if positive else {"rise": "fall", "fall": "rise"}[e])
                                        for e in et.EDGES}
    return RcResult([], values, {})


def _xor_truth(order=("A", "B")) -> tuple[list[str], dict]:
    table = {vec: dict(zip(order, vec))["A"] != dict(zip(order, vec))["B"]
             for vec in itertools.product((False, True), repeat=2)}
    return list(order), table


def _sense_table(items) -> dict[tuple[str, str], bool]:
    return {(i.pin, i.edge): i.passed for i in items}


def test_cell_states_are_every_sensitising_state_of_every_pin():
    states = rc.cell_states(_xor())
    assert [(a.pin, a.condition, a.sense) for a in states] == [
        (pin, cond, sense) for pin, found in XOR_STATES.items() for cond, sense in found]


def test_a_cell_with_no_function_or_two_outputs_has_no_states():
    cell = _xor()
    cell.pins["X"].function = None
    with pytest.raises(EntryError, match="no function"):
        rc.cell_states(cell)
    two = _xor()
    two.pins["Z"] = Pin("Z", "output", function="A")
    with pytest.raises(EntryError, match="2 output pins"):
        rc.cell_states(two)


def test_each_state_is_probed_on_its_own_with_its_side_levels():
    probes, failed = rc.probes_for(_library([_xor()]), paths.stdcell_spice())
    assert not failed
    assert [(p.arc.pin, p.arc.condition) for p in probes] == [(pin, c) for pin, found in XOR_STATES.items()
                                                               for c, _ in found]
    ports = rc.read_subckt(paths.stdcell_spice(), XOR).ports
    for p in probes:
        conn = dict(zip(ports, p.connections))
        side, level = p.arc.side[0]
        assert conn[p.arc.pin] == p.node and conn["X"] == f"out{p.index}"
        assert conn[side] == ("vdd" if level else "vss")


def test_xor_groups_pass_on_the_rc_run_of_their_states():
    items = et.sense_items(_library([_xor()]), _xor_rc(), "")
    assert _sense_table(items) == {(f"{p}->X{w}", e): True for p, o in (("A", "B"), ("B", "A"))
                                   for w in (f"[when:!{o}]", f"[when:{o}]", "") for e in et.EDGES}
    assert {i.written for i in items} == {"positive_unate", "negative_unate", "non_unate"}


def test_a_non_unate_group_written_positive_unate_fails_that_group_alone():
    """Deliberate fault in memory: pin A's unconditioned group written positive_unate."""
    groups = [("positive_unate", "!{}"), ("negative_unate", "{}"), ("positive_unate", None)]
    items = et.sense_items(_library([_xor(groups)]), _xor_rc(), "")
    failed = {k for k, ok in _sense_table(items).items() if not ok}
    assert failed == {(f"{p}->X", e) for p in "AB" for e in et.EDGES}
    shown = [i.measured for i in items if i.pin == "A->X"][0]
    assert "!B: positive_unate" in shown and "B: negative_unate" in shown


def test_a_when_group_written_with_the_other_sense_fails_alone():
    groups = [("positive_unate", "!{}"), ("positive_unate", "{}"), ("non_unate", None)]
    items = et.sense_items(_library([_xor(groups)]), _xor_rc(), "")
    assert {k for k, ok in _sense_table(items).items() if not ok} == {
        ("A->X[when:B]", e) for e in et.EDGES} | {("B->X[when:A]", e) for e in et.EDGES}


def test_a_non_unate_group_whose_states_show_one_sense_fails():
    """The RC run shows pin A positive in both states: the non_unate group and the `when B` group
    fail, the `when !B` group and pin B's groups pass."""
    items = et.sense_items(_library([_xor()]), _xor_rc(flip={("A", "B")}), "")
    assert {k for k, ok in _sense_table(items).items() if not ok} == {
        ("A->X", e) for e in et.EDGES} | {("A->X[when:B]", e) for e in et.EDGES}


def test_a_unate_pin_written_non_unate_fails():
    cell = _inverter("a", 1e-11, 1e-11, ("non_unate",))
    items = et.sense_items(_library([cell]), _rc_inverter("a"), "")
    assert [i.passed for i in items] == [False, False]


def test_a_state_without_its_rc_run_fails_the_groups_that_stand_for_it():
    items = et.sense_items(_library([_xor()]), _xor_rc(skip={("B", "A")}), "")
    assert {k for k, ok in _sense_table(items).items() if not ok} == {
        ("B->X", e) for e in et.EDGES} | {("B->X[when:A]", e) for e in et.EDGES}
    assert "A: no RC run of this state" in [i.measured for i in items if i.pin == "B->X"][0]


@pytest.mark.parametrize("when", ["(A * !A)", "A", "C"], ids=["admits_none", "names_the_pin", "names_no_pin"])
def test_a_when_that_admits_no_state_or_names_no_side_input_fails(when):
    cell = _xor()
    bad = cell.pins["X"].timings[0]                   # pin A, when !B
    bad.when = when
    items = et.sense_items(_library([cell]), _xor_rc(), "")
    assert {k for k, ok in _sense_table(items).items() if not ok} == {(f"A->X[when:{when.replace(' ', '')}]", e) for e in et.EDGES}


def test_no_rc_run_fails_every_sense_item_naming_why():
    items = et.sense_items(_library([_xor()]), None, "RC run failed: boom")
    assert items and not any(i.passed for i in items)
    assert all("RC run failed: boom" in i.measured for i in items)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_dc_sense_of_each_state_in_the_runs_input_order(order):
    inputs, truth = _xor_truth(order)
    for arc in rc.cell_states(_xor()):
        assert et.dc_sense(truth, inputs, arc) == arc.sense
    items = et.dc_sense_items(_library([_xor()]), {XOR: (inputs, truth)})
    assert len(items) == 6 and all(i.passed for i in items) and {i.edge for i in items} == {"-"}


def test_dc_sense_of_a_pin_that_does_not_switch_the_output_raises():
    inputs, truth = _xor_truth()
    stuck = {vec: False for vec in truth}
    with pytest.raises(EntryError, match="output 0 with the pin at 0 and at 1"):
        et.dc_sense(stuck, inputs, rc.cell_states(_xor())[0])


def test_dc_sense_items_fail_a_wrong_sense_and_a_missing_run():
    groups = [("positive_unate", "!{}"), ("negative_unate", "{}"), ("positive_unate", None)]
    items = et.dc_sense_items(_library([_xor(groups)]), {XOR: _xor_truth()})
    assert {i.pin for i in items if not i.passed} == {"A->X", "B->X"}
    for truths in ({}, {XOR: "DC run failed: boom"}):
        items = et.dc_sense_items(_library([_xor()]), truths)
        assert items and not any(i.passed for i in items)
    inputs, truth = _xor_truth()
    items = et.dc_sense_items(_library([_xor()]), {XOR: (inputs, {vec: False for vec in truth})})
    assert items and not any(i.passed for i in items)


# ---------------------------------------------------------------- the greatest of a pin's states

@pytest.mark.parametrize("order", [0, 1], ids=["first_state_first", "second_state_first"])
def test_greatest_state_takes_the_greater_on_each_edge_in_either_order(order):
    """State !B: rise 1 fF, fall 3 fF; state B: rise 2 fF, fall 1.5 fF. The greatest is 2 fF rising
    (from B) and 3 fF falling (from !B), whichever state comes first."""
    states = [("!B", {"rise": (1e-15, "rise"), "fall": (3e-15, "fall")}),
              ("B", {"rise": (2e-15, "fall"), "fall": (1.5e-15, "rise")})]
    if order:
        states.reverse()
    assert et.greatest_state(dict(states), "rise") == 2e-15
    assert et.greatest_state(dict(states), "fall") == 3e-15
    assert et.greatest_state({}, "rise") is None

    def rc(a_states):
        return RcResult([], {(XOR, "A", c): v for c, v in a_states} |
                        {(XOR, "B", c): {e: (1e-15, e) for e in et.EDGES} for c in ("!A", "A")}, {})
    greatest = et.pin_items(_library([_xor(caps=(2e-15, 3e-15))]), rc(states), "")
    assert all(i.passed for i in greatest if i.pin == "A")
    least = et.pin_items(_library([_xor(caps=(1e-15, 1.5e-15))]), rc(states), "")
    assert {(i.pin, i.entry) for i in least if not i.passed} == {("A", "rise_capacitance"), ("A", "fall_capacitance"),
                                                                  ("B", "fall_capacitance")}


def test_a_pin_whose_rc_run_failed_fails_its_capacitance_items_naming_why():
    rc = _xor_rc()
    rc.failed[(XOR, "A")] = "pin A (B): output went 0.6 V -> 0.6 V, not rail to rail"
    items = et.pin_items(_library([_xor()]), rc, "")
    failed = [i for i in items if not i.passed]
    assert {(i.pin, i.entry) for i in failed} == {("A", "rise_capacitance"), ("A", "fall_capacitance")}
    assert all("not rail to rail" in i.measured for i in failed)


# ---------------------------------------------------------------- one RC run a middle condition

def test_cells_with_the_same_middle_share_one_rc_run_and_others_get_their_own():
    lib = _library([_indexed("a", [10e-12, 90e-12], [1e-15, 16e-15]),
                    _indexed("big", [10e-12, 90e-12], [1e-15, 2.4e-12]),
                    _indexed("b", [10e-12, 30e-12, 90e-12], [1e-15, 4e-15, 16e-15])])
    groups = rc.middle_groups(lib)
    assert [cells for _, cells in groups] == [["a", "b"], ["big"]]
    assert groups[0][0] == pytest.approx({"transition": 30e-12, "load": 4e-15}, rel=1e-12)
    assert groups[1][0]["load"] == pytest.approx(math.sqrt(1e-15 * 2.4e-12), rel=1e-12)


def test_a_cell_whose_tables_were_all_left_out_runs_at_the_librarys_middle():
    bare = _indexed("bare", [10e-12, 90e-12], [1e-15, 16e-15])
    bare.pins["Y"].timings = []
    lib = _library([_indexed("a", [20e-12, 80e-12], [2e-15, 8e-15]), bare])
    groups = rc.middle_groups(lib)
    assert [cells for _, cells in groups] == [["a", "bare"]]


def test_a_cell_without_an_output_pin_fails_its_function_item(tmp_path):
    lib = _library([Cell("fill", 1.0, {})])
    items, truths = et.function_items(lib, rc.Corner(1.2), paths.stdcell_spice(), tmp_path)
    assert [(i.cell, i.entry, i.passed, i.measured) for i in items] == \
        [("fill", "function", False, "no output pin written")]
    assert truths == {}


def test_a_dc_run_with_fewer_vectors_than_the_function_fails(tmp_path, monkeypatch):
    """The DC run replaced, in this test, by one that returns one vector of the four."""
    monkeypatch.setattr(et, "simulated_truth", lambda *args: {(False, False): True})
    cell = Cell(NAND2, 1.0, {"A": Pin("A", "input"), "B": Pin("B", "input"),
                             "Y": Pin("Y", "output", function="!(A*B)")})
    item, why = et.function_item("l", cell, "Y", "!(A*B)", rc.Corner(1.2), paths.stdcell_spice(), tmp_path)
    assert not item.passed and "1 vectors, the function 4" in item.measured
    assert why == item.measured


def test_a_dc_run_that_agrees_gives_its_truth_table_for_the_sense_items(tmp_path, monkeypatch):
    """The DC run replaced, in this test, by the function's own table."""
    truth = {vec: not (vec[0] and vec[1]) for vec in itertools.product((False, True), repeat=2)}
    monkeypatch.setattr(et, "simulated_truth", lambda *args: dict(truth))
    cell = Cell(NAND2, 1.0, {"A": Pin("A", "input"), "B": Pin("B", "input"),
                             "Y": Pin("Y", "output", function="!(A*B)")})
    item, found = et.function_item("l", cell, "Y", "!(A*B)", rc.Corner(1.2), paths.stdcell_spice(), tmp_path)
    assert item.passed and found == (["A", "B"], truth)
    item, why = et.function_item("l", cell, "Y", None, rc.Corner(1.2), paths.stdcell_spice(), tmp_path)
    assert not item.passed and why == "no function written"


@pytest.mark.parametrize("order", [0, 1], ids=["small_first", "large_first"])
def test_the_reported_worst_item_is_the_greatest_score(order):
    """Scores 0.2 and 0.7 (both passing): the verdict reports the 0.7 item, in either order."""
    items = [capacitance_item("l", "c", "A", "rise_capacitance", "rise", 1.06e-15, 1e-15),
             capacitance_item("l", "c", "B", "rise_capacitance", "rise", 0.79e-15, 1e-15)]
    if order:
        items.reverse()
    verdict = et.judge_items(items)
    assert verdict.passed
    assert verdict.worst.pin == "B" and verdict.worst_value == pytest.approx(0.21 / TOLERANCE)


# ---------------------------------------------------------------- the gate on the written libraries

@pytest.mark.parametrize("supply", SUPPLIES)
def test_written_library_passes(written_libraries, tmp_path, supply):
    verdict = check_entry_types(written_libraries[supply], tmp_path)
    assert verdict.passed, verdict.summary()


def _only_these_fail(lib: Path, tmp_path: Path, expected: set[str]) -> None:
    verdict = check_entry_types(lib, tmp_path / "runs")
    assert not verdict.passed
    assert failing_keys(verdict) == expected, verdict.failures


# The faults below run on four cells of each written library (cut by `pisublib subset`): their RC
# and DC runs are what the faulted items are judged by, and each test asks that the faulted cell fail
# while the others pass; the whole written set passes above.
FAULT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_xor2_1")


@pytest.fixture(scope="module")
def fault_libraries(written_libraries, tmp_path_factory) -> dict[str, Path]:
    from pisublib import cli
    from pisublib.liberty.write import merge_split

    out = {}
    for label, lib in written_libraries.items():
        folder = tmp_path_factory.mktemp(f"cells_{label}") / lib.stem
        assert cli.main(["subset", str(lib), "--cells", *FAULT_CELLS, "--out", str(folder)]) == 0
        joined = folder.with_suffix(".lib")
        joined.write_text(merge_split(folder))
        out[label] = joined
    return out


@pytest.mark.parametrize("supply", SUPPLIES)
@pytest.mark.parametrize("cell", TWO_INPUT)
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_rise_capacitance_scaled_fails_on_that_pin(fault_libraries, tmp_path, supply, cell, factor):
    """Deliberate test bug: pin B's rise_capacitance scaled by factor (capacitance rewritten as the greater)."""
    src = fault_libraries[supply]
    lib = planted(src, tmp_path, with_rise_scaled(src.read_text(), cell, "B", factor),
                  f"{cell} pin B rise_capacitance times {factor}, capacitance rewritten as the greater")
    _only_these_fail(lib, tmp_path, {key(src, cell, "B", "rise_capacitance", "rise")})


@pytest.mark.parametrize("supply", SUPPLIES)
@pytest.mark.parametrize("cell", TWO_INPUT)
def test_rise_capacitance_doubled_alone_fails_it_and_capacitance(fault_libraries, tmp_path, supply, cell):
    """Deliberate test bug: rise_capacitance doubled, capacitance left as written, so it is no longer the greater."""
    src = fault_libraries[supply]
    text = src.read_text()
    text = set_pin_attr(text, cell, "A", "rise_capacitance", 2 * pin_attr(text, cell, "A", "rise_capacitance"))
    _only_these_fail(planted(src, tmp_path, text, f"{cell} pin A rise_capacitance doubled, capacitance kept"),
                     tmp_path,
                     {key(src, cell, "A", "rise_capacitance", "rise"), key(src, cell, "A", "capacitance", "max")})


@pytest.mark.parametrize("supply", SUPPLIES)
@pytest.mark.parametrize("cell", TWO_INPUT)
def test_capacitance_written_as_min_fails(fault_libraries, tmp_path, supply, cell):
    """Deliberate test bug: capacitance written as the lesser of rise_capacitance and fall_capacitance."""
    src = fault_libraries[supply]
    text = src.read_text()
    rise, fall = (pin_attr(text, cell, "B", n) for n in ("rise_capacitance", "fall_capacitance"))
    assert abs(rise - fall) > CONSISTENCY * max(rise, fall), "the planted pin needs unequal rise and fall"
    text = set_pin_attr(text, cell, "B", "capacitance", min(rise, fall))
    _only_these_fail(planted(src, tmp_path, text, f"{cell} pin B capacitance written as the lesser"), tmp_path,
                     {key(src, cell, "B", "capacitance", "max")})


@pytest.mark.parametrize("supply", SUPPLIES)
@pytest.mark.parametrize("cell", TWO_INPUT)
def test_missing_rise_capacitance_fails(fault_libraries, tmp_path, supply, cell):
    """Deliberate test bug: the rise_capacitance line of pin A removed."""
    src = fault_libraries[supply]
    text = set_pin_attr(src.read_text(), cell, "A", "rise_capacitance", None)
    _only_these_fail(planted(src, tmp_path, text, f"{cell} pin A rise_capacitance removed"), tmp_path,
                     {key(src, cell, "A", "rise_capacitance", "rise"), key(src, cell, "A", "capacitance", "max")})


@pytest.mark.parametrize("supply", SUPPLIES)
@pytest.mark.parametrize("cell", TWO_INPUT)
def test_timing_sense_flipped_fails_on_that_arc(fault_libraries, tmp_path, supply, cell):
    """Deliberate test bug: the timing_sense of the B -> Y group written as positive_unate; the RC run
    and the DC truth-table run of its state each catch it."""
    src = fault_libraries[supply]
    text = src.read_text()
    start = text.index(f"cell ({cell})")
    group = text.index('related_pin : "B";', start)
    at = text.index("timing_sense : negative_unate;", group)
    assert at < text.index("cell_rise", group), "timing_sense of the B group not found before its tables"
    text = text[:at] + "timing_sense : positive_unate;" + text[at + len("timing_sense : negative_unate;"):]
    _only_these_fail(planted(src, tmp_path, text, f"{cell} B -> Y timing_sense written as positive_unate"),
                     tmp_path, {key(src, cell, "B->Y", "timing_sense", e) for e in ("rise", "fall")}
                     | {key(src, cell, "B->Y", "timing_sense (DC)", "-")})


@pytest.mark.parametrize("supply", SUPPLIES)
@pytest.mark.parametrize("cell", TWO_INPUT)
def test_function_changed_fails(fault_libraries, tmp_path, supply, cell):
    """Deliberate test bug: the cell's function written without its output inversion ((A*B), (A+B))."""
    src = fault_libraries[supply]
    text = src.read_text()
    written, wrong = (f'function : "{f}";' for f in TWO_INPUT[cell])
    at = text.index(written, text.index(f"cell ({cell})"))
    text = text[:at] + wrong + text[at + len(written):]
    _only_these_fail(planted(src, tmp_path, text, f"{cell} function written as {TWO_INPUT[cell][1]}"), tmp_path,
                     {key(src, cell, "Y", "function", "-")})


# ---------------------------------------------------------------- removed or garbled input

def test_missing_library_fails(tmp_path):
    verdict = check_entry_types(tmp_path / "no_such.lib", tmp_path / "runs")
    assert not verdict.passed and verdict.failures


@pytest.mark.parametrize("supply", SUPPLIES)
def test_truncated_library_fails(fault_libraries, tmp_path, supply):
    """Deliberate test bug: the library copy cut at half its length."""
    src = fault_libraries[supply]
    text = src.read_text()
    lib = planted(src, tmp_path, text[: len(text) // 2], "cut at half its length")
    verdict = check_entry_types(lib, tmp_path / "runs")
    assert not verdict.passed and verdict.failures


def test_a_library_without_its_input_threshold_fails_every_rc_item(fault_libraries, tmp_path):
    """Deliberate test bug: input_threshold_pct_rise removed; the RC run has no threshold to measure at."""
    src = fault_libraries["0p30V"]
    text, n = re.subn(r"\n\s*input_threshold_pct_rise : [^;]*;", "", src.read_text(), count=1)
    assert n == 1
    verdict = check_entry_types(planted(src, tmp_path, text, "input_threshold_pct_rise removed"), tmp_path / "runs")
    assert not verdict.passed
    failing = failing_keys(verdict)
    written = et.read_library(src)
    expected = {key(src, cell.name, pin, f"{edge}_capacitance", edge) for cell in written.cells.values()
                for pin in rc.input_pins(cell) for edge in ("rise", "fall")}
    # the RC measurement failed as a whole: one failing reference item an edge, naming no run
    expected |= {f"{src.stem} reference/C rc_method {edge}" for edge in ("rise", "fall")}
    assert expected <= failing, verdict.failures
    assert {k.split()[2] for k in failing} == {"rise_capacitance", "fall_capacitance", "rc_method", "timing_sense"}


def test_missing_netlist_fails(fault_libraries, tmp_path):
    verdict = check_entry_types(fault_libraries["1p20V"], tmp_path / "runs", tmp_path / "none.spice")
    assert not verdict.passed


@pytest.mark.parametrize("cell", TWO_INPUT)
def test_netlist_without_the_cell_fails_its_items(fault_libraries, tmp_path, cell):
    """Deliberate test bug: a kit netlist copy without the cell; its items fail, the other cells' pass."""
    src = fault_libraries["1p20V"]
    text = paths.stdcell_spice().read_text()
    a = text.index(f".subckt {cell} ")
    b = text.index(".ends", a) + len(".ends")
    netlist = planted_netlist(tmp_path / "cut.spice", text[:a] + text[b:], f"subcircuit {cell} removed")
    verdict = check_entry_types(src, tmp_path / "runs", netlist)
    assert not verdict.passed
    failing = failing_keys(verdict)
    expected = {key(src, cell, pin, f"{edge}_capacitance", edge) for pin in ("A", "B") for edge in ("rise", "fall")}
    expected |= {key(src, cell, f"{pin}->Y", "timing_sense", edge) for pin in ("A", "B") for edge in ("rise", "fall")}
    expected |= {key(src, cell, f"{pin}->Y", "timing_sense (DC)", "-") for pin in ("A", "B")}
    expected |= {key(src, cell, "Y", "function", "-")}
    assert failing == expected, verdict.failures


def test_garbled_netlist_fails(fault_libraries, tmp_path):
    """Deliberate test bug: a kit netlist copy whose sg13g2_inv_1 subcircuit has a line ngspice cannot read."""
    text = paths.stdcell_spice().read_text()
    a = text.index(".subckt sg13g2_inv_1 ")
    line_end = text.index("\n", a)
    netlist = planted_netlist(
        tmp_path / "garbled.spice",
        text[:line_end + 1] + "XN9 Y A VSS VSS no_such_model w=1u l=130n\n" + text[line_end + 1:],
        "sg13g2_inv_1 holds an instance of a model no_such_model that the kit does not have")
    src = fault_libraries["1p20V"]
    verdict = check_entry_types(src, tmp_path / "runs", netlist)
    assert not verdict.passed
    failing = failing_keys(verdict)
    assert key(src, "sg13g2_inv_1", "Y", "function", "-") in failing
    assert not {key(src, cell, "Y", "function", "-") for cell in TWO_INPUT} & failing
    assert key(src, "sg13g2_inv_1", "A", "rise_capacitance", "rise") in failing
