"""Timed-path gate: the verdict's limits, rows and worst value; the SDC against its stimulus; the gate itself."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from pisublib.characterize.arcs import arcs_from_function
from pisublib.liberty.reader import read_library
from pisublib.verify import netlist_spice, sta, yosys
from pisublib.verify import timed_paths as tp

SPICE = 1.0e-9
LIMIT = tp.TIMED_PATH_LIMIT
NUDGE = 1e-6


def out_edge(path: str, input_edge: str) -> str:
    # chain: eleven inverting stages; adder carry: non-inverting
    if path == "chain":
        return "fall" if input_edge == "rise" else "rise"
    return input_edge


def row(path="chain", supply="1p20V", edge="rise", sta_value=SPICE, spice_value=SPICE, **kw):
    kw.setdefault("sta_output_edge", out_edge(path, edge))
    kw.setdefault("spice_output_edge", out_edge(path, edge))
    return tp.TimedPathRow(path=path, supply=supply, input_edge=edge, sta_arrival=sta_value,
                           spice_arrival=spice_value, **kw)


def full_rows(override=None) -> list[tp.TimedPathRow]:
    """One row per expected key, all exact, except `override` {key: sta value}."""
    override = override or {}
    return [row(p, s, e, sta_value=override.get((p, s, e), SPICE)) for p, s, e in sorted(tp.expected_keys())]


# ---------------------------------------------------------------- verdict limits

@pytest.mark.parametrize("edge", tp.EDGES)
@pytest.mark.parametrize("side", [+1, -1], ids=["sta_too_high", "sta_too_low"])
def test_just_past_the_limit_fails(edge, side):
    key = ("adder_carry", "0p30V", edge)
    verdict = tp.judge_timed_paths(full_rows({key: SPICE * (1 + side * LIMIT * (1 + NUDGE))}))
    assert not verdict.passed
    assert len(verdict.failures) == 1 and "adder_carry/0p30V/" + edge in verdict.failures[0]


@pytest.mark.parametrize("edge", tp.EDGES)
@pytest.mark.parametrize("side", [+1, -1], ids=["sta_high", "sta_low"])
def test_just_inside_the_limit_passes(edge, side):
    key = ("chain", "1p20V", edge)
    verdict = tp.judge_timed_paths(full_rows({key: SPICE * (1 + side * LIMIT * (1 - NUDGE))}))
    assert verdict.passed, verdict.failures
    assert verdict.worst_key == key


@pytest.mark.parametrize("key", sorted(tp.expected_keys()), ids="/".join)
@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
def test_a_single_failing_item_fails_while_the_rest_pass(key, side):
    verdict = tp.judge_timed_paths(full_rows({key: SPICE * (1 + side * 1.5 * LIMIT)}))
    assert not verdict.passed
    assert verdict.failures == [f for f in verdict.failures if "/".join(key) + ":" in f]
    assert len(verdict.failures) == 1
    assert verdict.worst_key == key


def test_all_exact_rows_pass():
    verdict = tp.judge_timed_paths(full_rows())
    assert verdict.passed and verdict.worst_error == 0.0


# ---------------------------------------------------------------- removed or garbled input

def test_a_removed_row_fails():
    rows = full_rows()
    removed = rows.pop(3)
    verdict = tp.judge_timed_paths(rows)
    assert not verdict.passed
    assert verdict.failures == ["/".join(removed.key) + ": row missing"]


def test_no_rows_fail():
    assert not tp.judge_timed_paths([]).passed
    verdict = tp.judge_timed_paths([], expected=set())
    assert not verdict.passed
    assert verdict.worst_key is None and verdict.worst_error is None and verdict.errors == {}
    assert verdict.summary().startswith("timed paths: FAIL")


@pytest.mark.parametrize("field,value", [("sta_arrival", math.nan), ("spice_arrival", math.nan),
                                         ("spice_arrival", None), ("sta_arrival", None),
                                         ("spice_arrival", 0.0), ("sta_arrival", -1e-10),
                                         ("spice_arrival", math.inf)])
def test_a_garbled_value_fails(field, value):
    rows = full_rows()
    values = dict(sta_value=rows[0].sta_arrival, spice_value=rows[0].spice_arrival)
    values["sta_value" if field == "sta_arrival" else "spice_value"] = value
    rows[0] = row(*rows[0].key, **values)
    verdict = tp.judge_timed_paths(rows)
    assert not verdict.passed and len(verdict.failures) == 1


def test_a_repeated_row_fails():
    rows = full_rows()
    verdict = tp.judge_timed_paths(rows + [rows[0]])
    assert not verdict.passed


@pytest.mark.parametrize("which", ["sta_output_edge", "spice_output_edge"])
def test_an_output_edge_mismatch_fails(which):
    rows = full_rows()
    first = rows[0]
    swapped = "rise" if getattr(first, which) == "fall" else "fall"
    rows[0] = row(*first.key, **{which: swapped})
    verdict = tp.judge_timed_paths(rows)
    assert not verdict.passed and "output edge" in verdict.failures[0]


# ---------------------------------------------------------------- worst value

@pytest.mark.parametrize("order", [0, 1], ids=["small_first", "large_first"])
def test_the_worst_error_is_the_greatest(order):
    small, large = ("chain", "1p20V", "rise"), ("adder_carry", "0p30V", "fall")
    values = {small: SPICE * 1.02, large: SPICE * 0.95}
    rows = full_rows(values)
    if order:
        rows.reverse()
    verdict = tp.judge_timed_paths(rows)
    assert verdict.passed
    assert verdict.worst_key == large
    assert verdict.worst_error == pytest.approx(0.05)


# ---------------------------------------------------------------- SDC against stimulus

def _sdc_values(text: str) -> dict:
    transition = re.search(r"^set_input_transition (\S+) \[get_ports \{([^}]+)\}\]$", text, re.M)
    load = re.search(r"^set_load (\S+) \[get_ports \{([^}]+)\}\]$", text, re.M)
    cases = {m.group(2): int(m.group(1)) for m in
             re.finditer(r"^set_case_analysis (\S+) \[get_ports \{([^}]+)\}\]$", text, re.M)}
    units = re.search(r"^set_units -time (\w+) -capacitance (\w+)$", text, re.M)
    return {"transition": float(transition.group(1)), "input": transition.group(2),
            "load": float(load.group(1)), "output": load.group(2), "cases": cases,
            "units": (units.group(1), units.group(2))}


def _deck_values(deck: str) -> dict:
    pwl = re.search(r"^Vstim (\S+) 0 PWL\(([^)]*)\)$", deck, re.M)
    numbers = [float(v) for v in pwl.group(2).split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    load = re.search(r"^Cload (\S+) 0 (\S+)$", deck, re.M)
    dc = {m.group(1): float(m.group(2)) for m in re.finditer(r"^V\S+ (\S+) 0 DC (\S+)$", deck, re.M)}
    vdd = float(re.search(r"^Vvdd vdd 0 (\S+)$", deck, re.M).group(1))
    return {"input": pwl.group(1), "points": points, "load_node": load.group(1),
            "load": float(load.group(2)), "dc": dc, "vdd": vdd}


def _crossing(points, level, rising):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"the PWL never crosses {level}")


@pytest.fixture(scope="module")
def adder_netlists(written_libraries, tmp_path_factory):
    out = {}
    for label, lib in written_libraries.items():
        work = tmp_path_factory.mktemp(f"adder_{label}")
        mapping = yosys.map_adder(lib, work)
        chain_json = yosys.structural_json(lib, sta.design_path("chain.v"), "chain", work / "chain")
        out[label] = {"adder": mapping.json, "chain": chain_json}
    return out


@pytest.mark.parametrize("supply", tp.SUPPLIES)
@pytest.mark.parametrize("spec", tp.PATHS, ids=lambda s: s.name)
def test_sdc_matches_the_spice_stimulus(supply, spec, written_libraries, adder_netlists, tmp_path):
    lib = written_libraries[supply]
    facts = tp.read_liberty_facts(lib)
    stimulus = tp.stimulus_for(supply, facts)
    sdc = _sdc_values(tp.write_sdc(spec, supply, stimulus, facts, tmp_path / "c.sdc").read_text())
    netlist = netlist_spice.read_yosys_json(adder_netlists[supply][spec.top], spec.top)
    reports = {e: sta.PathReport(spec.input_port, spec.output_port, e, out_edge(spec.name, e), 1e-9)
               for e in tp.EDGES}
    deck = _deck_values(tp.spice_deck(spec, netlist, supply, stimulus, facts, reports))
    # supply, units
    assert deck["vdd"] == pytest.approx(tp.supply_volts(supply), rel=1e-9)
    assert sdc["units"] == (facts.time_unit_name, facts.cap_unit_name)
    # the ramp's slew_lower..slew_upper time equals set_input_transition x slew derate, both edges
    assert sdc["input"] == spec.input_port and deck["input"] == netlist.node(spec.input_port)
    for rising in (True, False):
        edge = "rise" if rising else "fall"
        lower = _crossing(deck["points"], facts.slew_lower[edge] * deck["vdd"], rising)
        upper = _crossing(deck["points"], facts.slew_upper[edge] * deck["vdd"], rising)
        assert abs(upper - lower) == pytest.approx(sdc["transition"] * facts.time_unit * facts.slew_derate, rel=1e-6)
    # the load capacitor equals set_load
    assert sdc["output"] == spec.output_port and deck["load_node"] == netlist.node(spec.output_port)
    assert deck["load"] == pytest.approx(sdc["load"] * facts.cap_unit, rel=1e-6)
    # the DC levels equal the case values, and every other input is the toggled one
    assert set(sdc["cases"]) == {p for p, _ in spec.case_values}
    for port, value in sdc["cases"].items():
        assert deck["dc"][netlist.node(port)] == pytest.approx(value * deck["vdd"], abs=1e-12)
    assert set(netlist.inputs()) == set(sdc["cases"]) | {spec.input_port}


def path_pins(netlist: netlist_spice.Netlist, start: str, end: str) -> list[tuple[netlist_spice.Instance, str]]:
    """(instance, input pin) of each stage from port start to port end, each node driving one input."""
    node, stages = netlist.node(start), []
    while node != netlist.node(end) and len(stages) <= len(netlist.instances):
        (stage,) = [(inst, pin) for inst in netlist.instances for pin, n in inst.pins.items()
                    if n == node and pin != "Y"]
        stages.append(stage)
        node = stage[0].pins["Y"]
    assert node == netlist.node(end), f"no path from {start} to {end}"
    return stages


@pytest.mark.parametrize("supply", tp.SUPPLIES)
def test_the_chain_runs_through_every_input_of_every_written_cell(supply, written_libraries, adder_netlists):
    """Each input pin of each cell of the written library is on the chain's path once or more, and
    every side input is held at the value the cell's function needs to pass the path's edge."""
    lib = read_library(written_libraries[supply])
    netlist = netlist_spice.read_yosys_json(adder_netlists[supply]["chain"], "chain")
    stages = path_pins(netlist, tp.CHAIN.input_port, tp.CHAIN.output_port)
    inputs = {(c.name, p.name) for c in lib.cells.values() for p in c.pins.values() if p.direction == "input"}
    assert {(inst.cell, pin) for inst, pin in stages} == inputs
    held = {netlist.node(port): bool(value) for port, value in tp.CHAIN.case_values}
    for inst, pin in stages:
        cell = lib.cells[inst.cell]
        arcs = arcs_from_function(cell.name, cell.pins["Y"].function, [p for c, p in inputs if c == cell.name], "Y")
        (arc,) = [a for a in arcs if a.pin == pin]
        assert {side: held[inst.pins[side]] for side, _ in arc.side} == dict(arc.side), inst.name


def test_stimulus_per_supply_follows_the_library(written_libraries):
    nominal = tp.stimulus_for("1p20V", tp.read_liberty_facts(written_libraries["1p20V"]))
    assert (nominal.input_transition, nominal.load) == (0.1e-9, 10e-15)
    facts = tp.read_liberty_facts(written_libraries["0p30V"])
    low = tp.stimulus_for("0p30V", facts)
    assert low.input_transition == facts.transition_index[len(facts.transition_index) // 2]
    assert low.load == 10e-15


def test_a_supply_label_that_is_not_the_library_voltage_fails(written_libraries):
    facts = tp.read_liberty_facts(written_libraries["1p20V"])
    with pytest.raises(tp.TimedPathError, match="nom_voltage"):
        tp.stimulus_for("0p30V", facts)


def test_a_library_without_thresholds_fails(written_libraries, tmp_path):
    text = written_libraries["1p20V"].read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(re.sub(r"^\s*slew_upper_threshold_pct_rise\s*:.*$", "", text, flags=re.M))
    with pytest.raises(tp.TimedPathError, match="slew_upper_threshold_pct_rise"):
        tp.read_liberty_facts(garbled)


@pytest.mark.parametrize("name", ["nom_voltage", "nom_temperature", "slew_derate_from_library",
                                  "input_threshold_pct_fall", "output_threshold_pct_rise"])
def test_a_library_without_a_header_value_fails_naming_it(name, written_libraries, tmp_path):
    text = written_libraries["1p20V"].read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(re.sub(rf"^\s*{name}\s*:.*$", "", text, count=1, flags=re.M))
    assert garbled.read_text() != text
    with pytest.raises(tp.TimedPathError, match=name):
        tp.read_liberty_facts(garbled)


def test_a_truncated_library_fails(written_libraries, tmp_path):
    text = written_libraries["1p20V"].read_text()
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(text[:text.index("\n", len(text) // 2) + 1])
    with pytest.raises(tp.TimedPathError, match="end of file"):
        tp.read_liberty_facts(truncated)


def test_a_library_without_delay_tables_fails(written_libraries, tmp_path):
    text = written_libraries["1p20V"].read_text()
    no_cells = tmp_path / "no_cells.lib"
    no_cells.write_text(text[:text.index("  cell (")] + "}\n")
    with pytest.raises(tp.TimedPathError, match="no cell_rise table"):
        tp.read_liberty_facts(no_cells)


@pytest.mark.parametrize("unit,scale,time_name,cap_name",
                         [('"1ns"', "(1, pf)", "1ns", "1pF"), ('"10ps"', "(1, ff)", "10ps", "1fF")])
def test_the_sdc_units_are_the_library_units(unit, scale, time_name, cap_name, written_libraries, tmp_path):
    text = written_libraries["1p20V"].read_text()
    assert text.count('time_unit : "1ns";') == 1 and text.count("capacitive_load_unit (1, pf);") == 1
    lib = tmp_path / "units.lib"
    lib.write_text(text.replace('time_unit : "1ns";', f"time_unit : {unit};")
                   .replace("capacitive_load_unit (1, pf);", f"capacitive_load_unit {scale};"))
    facts = tp.read_liberty_facts(lib)
    assert (facts.time_unit_name, facts.cap_unit_name) == (time_name, cap_name)
    assert facts.time_unit == pytest.approx(1e-9 if time_name == "1ns" else 1e-11, rel=1e-12)
    assert facts.cap_unit == pytest.approx(1e-12 if cap_name == "1pF" else 1e-15, rel=1e-12)


def test_an_unmeasured_value_fails(tmp_path):
    with pytest.raises(tp.TimedPathError, match="d_fall"):
        tp.parse_measures("d_rise = 1.0e-10 targ= 2e-10 trig= 1e-10\n", ["d_rise", "d_fall"], tmp_path)


def test_an_output_that_does_not_switch_fails(tmp_path):
    levels = {"v_start": 1.2, "v_after_rise": 0.9, "v_after_fall": 1.2}
    with pytest.raises(tp.TimedPathError, match="half"):
        tp.spice_output_edges(levels, 1.2, tmp_path)


def test_a_measure_printed_twice_fails(tmp_path):
    text = "d_rise = 1.0e-10 targ= 2e-10 trig= 1e-10\nd_fall = 2.0e-10\nd_rise = 3.0e-10\n"
    with pytest.raises(tp.TimedPathError, match=r"d_rise \(2 times\)"):
        tp.parse_measures(text, ["d_rise", "d_fall"], tmp_path)


def test_a_failed_measure_fails_naming_it(tmp_path):
    with pytest.raises(tp.TimedPathError, match="d_fall"):
        tp.parse_measures("d_rise = 1.0e-10\nd_fall = failed\n", ["d_rise", "d_fall"], tmp_path)


def test_the_measures_are_read_by_name(tmp_path):
    text = "d_rise              =  2.475597e-10 targ=  4.975597e-10 trig=  2.500000e-10\nv_start = 1.2\n" \
           "d_fall              =  3.048737e-10 targ=  2.388207e-09 trig=  2.083333e-09\n"
    assert tp.parse_measures(text, ["d_fall", "d_rise"], tmp_path) == {"d_fall": 3.048737e-10, "d_rise": 2.475597e-10}


# ---------------------------------------------------------------- the half-swing rule

HALF = 0.5


def levels_for(vdd: float, rise_step: float, fall_step: float, start: float | None = None) -> dict[str, float]:
    """Output levels whose move after the input rise is rise_step and after the input fall is fall_step."""
    start = (vdd if rise_step < 0 else 0.0) if start is None else start
    return {"v_start": start, "v_after_rise": start + rise_step, "v_after_fall": start + rise_step + fall_step}


@pytest.mark.parametrize("vdd", [1.2, 0.3])
@pytest.mark.parametrize("sign", [+1, -1], ids=["output_rises_first", "output_falls_first"])
@pytest.mark.parametrize("term", tp.EDGES, ids=["move_after_input_rise", "move_after_input_fall"])
def test_a_move_just_under_half_the_swing_fails_naming_that_input_edge(vdd, sign, term, tmp_path):
    """One move just under half the supply, the other a full swing: the error names the short one alone."""
    short, full = sign * HALF * vdd * (1 - NUDGE), sign * vdd
    steps = (short, -full) if term == "rise" else (full, -short)
    with pytest.raises(tp.TimedPathError, match="half") as caught:
        tp.spice_output_edges(levels_for(vdd, *steps), vdd, tmp_path)
    assert f"after the input {term}," in str(caught.value)
    other = "fall" if term == "rise" else "rise"
    assert f"after the input {other}" not in str(caught.value)


@pytest.mark.parametrize("vdd", [1.2, 0.3])
@pytest.mark.parametrize("sign", [+1, -1], ids=["output_rises_first", "output_falls_first"])
@pytest.mark.parametrize("term", tp.EDGES, ids=["move_after_input_rise", "move_after_input_fall"])
def test_a_move_just_over_half_the_swing_passes(vdd, sign, term, tmp_path):
    near, full = sign * HALF * vdd * (1 + NUDGE), sign * vdd
    steps = (near, -full) if term == "rise" else (full, -near)
    edges = tp.spice_output_edges(levels_for(vdd, *steps), vdd, tmp_path)
    first, second = ("rise", "fall") if sign > 0 else ("fall", "rise")
    assert edges == {"rise": first, "fall": second}


@pytest.mark.parametrize("vdd", [1.2, 0.3])
def test_both_moves_just_under_half_the_swing_fail_naming_both(vdd, tmp_path):
    step = HALF * vdd * (1 - NUDGE)
    with pytest.raises(tp.TimedPathError) as caught:
        tp.spice_output_edges(levels_for(vdd, step, -step), vdd, tmp_path)
    assert "after the input rise" in str(caught.value) and "after the input fall" in str(caught.value)


@pytest.mark.parametrize("levels,vdd", [
    ({"v_start": 0.0, "v_after_rise": 1.2}, 1.2),
    ({"v_start": 0.0, "v_after_rise": 1.2, "v_after_fall": math.nan}, 1.2),
    ({"v_start": None, "v_after_rise": 1.2, "v_after_fall": 0.0}, 1.2),
    ({"v_start": 0.0, "v_after_rise": 1.2, "v_after_fall": 0.0}, 0.0),
    ({"v_start": 0.0, "v_after_rise": 1.2, "v_after_fall": 0.0}, math.nan)])
def test_missing_or_garbled_levels_fail(levels, vdd, tmp_path):
    with pytest.raises(tp.TimedPathError, match="not usable"):
        tp.spice_output_edges(levels, vdd, tmp_path)


# ---------------------------------------------------------------- the gate

@pytest.mark.slow
def test_timed_paths_gate(written_libraries, build_dir):
    rows = []
    for supply, lib in written_libraries.items():
        rows += tp.run_timed_paths(lib, supply, build_dir / "tests" / "timed_paths" / supply)
    verdict = tp.judge_timed_paths(rows, expected=tp.expected_keys(tuple(written_libraries)))
    report = "\n".join(f"{r.path} {r.supply} {r.input_edge}: sta {r.sta_arrival:.4e} s spice "
                       f"{r.spice_arrival:.4e} s error {verdict.errors.get(r.key, math.nan):.2%}" for r in rows)
    assert verdict.passed, "\n".join(verdict.failures) + "\n" + report
    assert set(written_libraries) == set(tp.SUPPLIES)


@pytest.mark.slow
def test_a_time_unit_off_by_1000_fails_the_gate_by_its_error(written_libraries, tmp_path):
    """Deliberate test bug: a copy of the 1.20 V library whose time_unit reads 1ps; its first line
    says so. The gate must fail on the measured error, not on a tool or simulator error."""
    text = written_libraries["1p20V"].read_text()
    assert text.count('time_unit : "1ns";') == 1
    faulty = tmp_path / "unit_off.lib"
    faulty.write_text("/* Deliberate test bug: a copy of a written library that tests/test_timed_paths.py "
                      "changed: time_unit 1ps in place of 1ns. */\n"
                      + text.replace('time_unit : "1ns";', 'time_unit : "1ps";'))
    rows = tp.run_timed_paths(faulty, "1p20V", tmp_path / "run")
    verdict = tp.judge_timed_paths(rows, expected=tp.expected_keys(("1p20V",)))
    assert not verdict.passed
    assert len(verdict.failures) == len(tp.expected_keys(("1p20V",)))
    assert all("above" in f for f in verdict.failures)


# ---------------------------------------------------------------- the deck window: greatest arrival and ramp

def _facts(lower=(0.2, 0.1), upper=(0.8, 0.9)) -> tp.LibertyFacts:
    """1.20 V facts with unequal slew thresholds on the two edges: rise 0.1 ns x 1 / 0.6, fall / 0.8."""
    half = {"rise": 0.5, "fall": 0.5}
    return tp.LibertyFacts(
        nom_voltage=1.2, nom_temperature=25.0, time_unit=1e-9, time_unit_name="1ns", cap_unit=1e-12,
        cap_unit_name="1pF", input_threshold=half, output_threshold=half,
        slew_lower=dict(zip(tp.EDGES, lower)), slew_upper=dict(zip(tp.EDGES, upper)), slew_derate=1.0,
        transition_index=(0.01e-9, 0.1e-9, 1e-9))


def _chain_netlist() -> netlist_spice.Netlist:
    return netlist_spice.Netlist(
        top="chain", ports={"a": ("input", "a"), "en": ("input", "en"), "en_n": ("input", "en_n"),
                            "y": ("output", "y")},
        instances=(netlist_spice.Instance("u1", "sg13g2_nand2_1", {"A": "a", "B": "en", "Y": "n1"}),
                   netlist_spice.Instance("u2", "sg13g2_nor2_1", {"A": "n1", "B": "en_n", "Y": "y"})))


def _window(arrivals: dict[str, float], facts: tp.LibertyFacts) -> tuple[float, float]:
    """t_stop and the largest time step of the chain deck for OpenSTA arrivals {input edge: s}."""
    reports = {e: sta.PathReport("a", "y", e, out_edge("chain", e), arrivals[e]) for e in tp.EDGES}
    stimulus = tp.Stimulus(input_transition=0.1e-9, load=10e-15)
    deck = tp.spice_deck(tp.CHAIN, _chain_netlist(), "1p20V", stimulus, facts, reports)
    tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    return float(tran.group(2)), float(tran.group(3))


RAMP = {"rise": 0.1e-9 / 0.6, "fall": 0.1e-9 / 0.8}     # 0-100 % ramps of _facts()


@pytest.mark.parametrize("order", [0, 1], ids=["rise_slower", "fall_slower"])
def test_the_hold_follows_the_slowest_arrival(order):
    """Arrivals 3 ns and 1 ns: each input edge is held 4 x 3 ns = 12 ns, whichever edge is slower."""
    arrivals = dict(zip(tp.EDGES, (3e-9, 1e-9) if order == 0 else (1e-9, 3e-9)))
    t_stop, _ = _window(arrivals, _facts())
    hold = 12e-9
    assert t_stop == pytest.approx(2 * RAMP["rise"] + hold + RAMP["fall"] + hold, rel=1e-9)


@pytest.mark.parametrize("order", [0, 1], ids=["rise_slower", "fall_slower"])
def test_the_time_step_follows_the_slowest_arrival(order):
    """Arrivals 0.1 ns and 0.05 ns: step = min(0.125 ns / 50, max(0.1 ns / 100, 0.125 ns / 200)) = 1 ps."""
    arrivals = dict(zip(tp.EDGES, (0.1e-9, 0.05e-9) if order == 0 else (0.05e-9, 0.1e-9)))
    _, step = _window(arrivals, _facts())
    assert step == pytest.approx(1e-12, rel=1e-9)


@pytest.mark.parametrize("thresholds", [((0.2, 0.1), (0.8, 0.9)), ((0.1, 0.2), (0.9, 0.8))],
                         ids=["rise_ramp_longer", "fall_ramp_longer"])
def test_the_hold_follows_the_longest_ramp(thresholds):
    """Fast arrivals (0.1 ns): each edge is held 10 x the longer ramp, 10 x 0.1 ns / 0.6."""
    facts = _facts(*thresholds)
    ramps = {e: 0.1e-9 / (facts.slew_upper[e] - facts.slew_lower[e]) for e in tp.EDGES}
    t_stop, _ = _window({"rise": 0.1e-9, "fall": 0.1e-9}, facts)
    hold = 10 * 0.1e-9 / 0.6
    assert t_stop == pytest.approx(2 * ramps["rise"] + hold + ramps["fall"] + hold, rel=1e-9)


@pytest.mark.parametrize("thresholds", [((0.2, 0.1), (0.8, 0.9)), ((0.1, 0.2), (0.9, 0.8))],
                         ids=["rise_ramp_longer", "fall_ramp_longer"])
def test_the_time_step_follows_the_shortest_ramp(thresholds):
    """Slow arrivals (3 ns): step = min(0.125 ns / 50, max(30 ps, 0.125 ns / 200)) = 2.5 ps."""
    _, step = _window({"rise": 3e-9, "fall": 3e-9}, _facts(*thresholds))
    assert step == pytest.approx(0.1e-9 / 0.8 / 50, rel=1e-9)
