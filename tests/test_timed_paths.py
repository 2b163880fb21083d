"""Timed-path gate: the verdict's limits, rows and worst value; the SDC against its stimulus; the gate itself."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from pisublib.libraries import WRITTEN

from pisublib.characterize.arcs import arcs_from_function
from pisublib.kit import paths
from pisublib.kit.functions import evaluate, parse_function
from pisublib.liberty import commands
from pisublib.liberty.reader import read_library
from pisublib.liberty.write import write_file
from pisublib.verify import netlist_spice, sta, yosys
from pisublib.verify import timed_paths as tp

SPICE = 1.0e-9
LIMIT = tp.TIMED_PATH_LIMIT
NUDGE = 1e-6


def out_edge(path: str, input_edge: str) -> str:
    # chain: eleven inverting stages; when_chain (eight of fourteen inverting) and adder carry: non-inverting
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

@pytest.mark.parametrize("path,supply", [("adder_carry", "0p30V"), ("when_chain", "1p20V"), ("when_chain", "0p30V")])
@pytest.mark.parametrize("edge", tp.EDGES)
@pytest.mark.parametrize("side", [+1, -1], ids=["sta_too_high", "sta_too_low"])
def test_just_past_the_limit_fails(path, supply, edge, side):
    key = (path, supply, edge)
    verdict = tp.judge_timed_paths(full_rows({key: SPICE * (1 + side * LIMIT * (1 + NUDGE))}))
    assert not verdict.passed
    assert len(verdict.failures) == 1 and "/".join(key) + ":" in verdict.failures[0]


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


def test_the_when_chain_is_judged_at_both_supplies_on_both_edges():
    assert {k for k in tp.expected_keys() if k[0] == "when_chain"} == {
        ("when_chain", s, e) for s in ("1p20V", "0p30V") for e in ("rise", "fall")}
    assert tp.SUPPLIES == ("1p20V", "0p30V") and tp.WHEN_CHAIN in tp.PATHS and tp.WHEN_CHAIN in tp.SCALED_PATHS


@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
def test_the_when_chain_alone_failing_fails_the_gate(side):
    """Every other path exact; when_chain at 0.30 V on the falling input 15 % off."""
    key = ("when_chain", "0p30V", "fall")
    verdict = tp.judge_timed_paths(full_rows({key: SPICE * (1 + side * 1.5 * LIMIT)}))
    assert not verdict.passed and len(verdict.failures) == 1 and verdict.failures[0].startswith("when_chain/0p30V/fall:")
    assert verdict.worst_key == key


@pytest.mark.parametrize("which", ["rise", "fall"])
def test_a_missing_when_chain_row_fails(which):
    rows = [r for r in full_rows() if r.key != ("when_chain", "1p20V", which)]
    verdict = tp.judge_timed_paths(rows)
    assert not verdict.passed and verdict.failures == [f"when_chain/1p20V/{which}: row missing"]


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

@pytest.mark.parametrize("large_path", ["adder_carry", "when_chain"])
@pytest.mark.parametrize("order", [0, 1], ids=["small_first", "large_first"])
def test_the_worst_error_is_the_greatest(order, large_path):
    small, large = ("chain", "1p20V", "rise"), (large_path, "0p30V", "fall")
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
    nets = re.findall(r"^set_load (\S+) \[get_nets \*\]$", text, re.M)
    return {"transition": float(transition.group(1)), "input": transition.group(2),
            "net_load": float(nets[0]) if nets else 0.0,
            "load": float(load.group(1)), "output": load.group(2), "cases": cases,
            "units": (units.group(1), units.group(2))}


def _deck_values(deck: str) -> dict:
    pwl = re.search(r"^Vstim (\S+) 0 PWL\(([^)]*)\)$", deck, re.M)
    numbers = [float(v) for v in pwl.group(2).split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    load = re.search(r"^Cload (\S+) 0 (\S+)$", deck, re.M)
    dc = {m.group(1): float(m.group(2)) for m in re.finditer(r"^V\S+ (\S+) 0 DC (\S+)$", deck, re.M)}
    vdd = float(re.search(r"^Vvdd vdd 0 (\S+)$", deck, re.M).group(1))
    net_caps = {m.group(1): float(m.group(2)) for m in re.finditer(r"^Cnet_\d+ (\S+) 0 (\S+)$", deck, re.M)}
    return {"input": pwl.group(1), "points": points, "load_node": load.group(1), "net_caps": net_caps,
            "load": float(load.group(2)), "dc": dc, "vdd": vdd}


def _crossing(points, level, rising):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"the PWL never crosses {level}")


@pytest.fixture(scope="module")
def adder_netlists(written_libraries, tmp_path_factory):
    """The netlists of the plain libraries (tp.SUPPLIES; the checks time every written library)."""
    out = {}
    for label, lib in ((k, written_libraries[k]) for k in tp.SUPPLIES):
        work = tmp_path_factory.mktemp(f"adder_{label}")
        mapping = yosys.map_adder(lib, work)
        chain_json = yosys.structural_json(lib, sta.design_path("chain.v"), "chain", work / "chain")
        out[label] = {"adder": mapping.json, "chain": chain_json, "when_chain": when_chain_json(work)}
    return out


def when_chain_json(work: Path) -> Path:
    """The when_chain netlist, read by Yosys over the cell interfaces of the kit's shipped typical
    corner (its four cells, subset into work; no table of it is used), so that the SDC and the deck
    are compared whether or not the written library holds the cells yet."""
    work.mkdir(parents=True, exist_ok=True)
    interfaces = write_file(commands.subset(commands.read_source(paths.shipped_liberty()), list(NEW_CELLS)).tree,
                            work / "when_chain_cells.lib")
    design = sta.design_path("when_chain.v")
    return yosys.structural_json(interfaces, design, "when_chain", work / "when_chain")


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
    # the net load (set_load on every net) is a capacitor of the same value on every net node
    assert set(deck["net_caps"]) == (set(tp.net_nodes(netlist)) if sdc["net_load"] else set())
    for node, value in deck["net_caps"].items():
        assert value == pytest.approx(sdc["net_load"] * facts.cap_unit, rel=1e-6), node
    assert stimulus.net_load == pytest.approx(sdc["net_load"] * facts.cap_unit, rel=1e-6)


def path_pins(netlist: netlist_spice.Netlist, start: str, end: str) -> list[tuple[netlist_spice.Instance, str]]:
    """(instance, input pin) of each stage from port start to port end, each node driving one input
    (the cells' outputs are named Y or X)."""
    node, stages = netlist.node(start), []
    while node != netlist.node(end) and len(stages) <= len(netlist.instances):
        (stage,) = [(inst, pin) for inst in netlist.instances for pin, n in inst.pins.items()
                    if n == node and pin not in ("X", "Y")]
        stages.append(stage)
        (node,) = [n for pin, n in stage[0].pins.items() if pin in ("X", "Y")]
    assert node == netlist.node(end), f"no path from {start} to {end}"
    return stages


@pytest.mark.parametrize("supply", tp.SUPPLIES)
def test_the_chain_runs_through_every_input_of_its_cells(supply, written_libraries, adder_netlists):
    """Each input pin of sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1 is on the chain's path once
    or more, and every side input is held at the value the cell's function needs to pass the path's edge."""
    lib = read_library(written_libraries[supply])
    netlist = netlist_spice.read_yosys_json(adder_netlists[supply]["chain"], "chain")
    stages = path_pins(netlist, tp.CHAIN.input_port, tp.CHAIN.output_port)
    inputs = {(c.name, p.name) for c in lib.cells.values() for p in c.pins.values() if p.direction == "input"
              if c.name in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1")}
    assert {(inst.cell, pin) for inst, pin in stages} == inputs and len(inputs) == 5
    held = {netlist.node(port): bool(value) for port, value in tp.CHAIN.case_values}
    for inst, pin in stages:
        cell = lib.cells[inst.cell]
        arcs = arcs_from_function(cell.name, cell.pins["Y"].function, [p for c, p in inputs if c == cell.name], "Y")
        (arc,) = [a for a in arcs if a.pin == pin]
        assert {side: held[inst.pins[side]] for side, _ in arc.side} == dict(arc.side), inst.name


@pytest.mark.parametrize("supply", tp.SUPPLIES)
def test_every_input_of_every_written_cell_is_on_a_timed_design_path(supply, written_libraries):
    """The chain and the when_chain (those of the two whose cells the library holds) run through every
    input pin of every cell the library holds."""
    lib = read_library(written_libraries[supply])
    designs = [spec for spec in (tp.CHAIN, tp.WHEN_CHAIN) if tp.path_cells(spec, lib) <= set(lib.cells)]
    assert tp.CHAIN in designs
    on_path = {(s.cell, s.pin) for spec in designs for s in tp.path_stages(spec, lib)}
    inputs = {(c.name, p.name) for c in lib.cells.values() for p in c.pins.values() if p.direction == "input"}
    assert inputs <= on_path, sorted(inputs - on_path)


NEW_CELLS = ("sg13g2_mux2_1", "sg13g2_xor2_1", "sg13g2_a21oi_1", "sg13g2_buf_8")


@pytest.fixture(scope="module")
def shipped_typical():
    """The kit's shipped typical corner: its functions and `when` strings (no table of it is used)."""
    return read_library(paths.shipped_liberty())


def test_the_when_chain_takes_every_input_and_when_group_of_the_new_cells(shipped_typical):
    """Every input of the four new cells is a stage of the when_chain, and every `when` group of the
    shipped typical corner on their pins is the group OpenSTA times one stage through (each held state
    makes the pin switch the output with that group's sense); the unconditioned groups are timed by none."""
    lib = shipped_typical
    stages = tp.path_stages(tp.WHEN_CHAIN, lib)
    inputs = {(c, p.name) for c in NEW_CELLS for p in lib.cells[c].pins.values() if p.direction == "input"}
    assert {(s.cell, s.pin) for s in stages} == inputs
    taken = []
    for stage in stages:
        cell = lib.cells[stage.cell]
        (out,) = [p for p in cell.pins.values() if p.direction == "output"]
        tree, side = parse_function(out.function), dict(stage.side)
        low, high = (evaluate(tree, {**side, stage.pin: v}) for v in (False, True))
        assert low != high, f"{stage.instance}: {stage.pin} does not switch {out.name} at {stage.state}"
        (group,) = tp.timed_groups(cell, stage)
        assert group.timing_sense == ("positive_unate" if high else "negative_unate"), stage.instance
        taken.append((stage.cell, stage.pin, group.when))
    groups = [(c, t.related_pin, t.when) for c in NEW_CELLS for p in lib.cells[c].pins.values() for t in p.timings
              if t.when]
    assert len(groups) == 9 and sorted(groups) == sorted(g for g in taken if g[2])
    negative = sum(1 for s in stages if tp.timed_groups(lib.cells[s.cell], s)[0].timing_sense == "negative_unate")
    assert out_edge("when_chain", "rise") == ("fall" if negative % 2 else "rise")


def test_the_when_chain_stages_are_the_netlist_yosys_reads(shipped_typical, tmp_path):
    """path_stages reads the design's Verilog with a regular expression: the same instances and pins,
    in order, as the path through the netlist Yosys writes."""
    netlist = netlist_spice.read_yosys_json(when_chain_json(tmp_path), "when_chain")
    through_yosys = [(inst.name, inst.cell, pin) for inst, pin in path_pins(netlist, "a", "y")]
    stages = tp.path_stages(tp.WHEN_CHAIN, shipped_typical)
    assert [(s.instance, s.cell, s.pin) for s in stages] == through_yosys
    held = {netlist.node(port): bool(value) for port, value in tp.WHEN_CHAIN.case_values}
    by_name = {inst.name: inst for inst in netlist.instances}
    for stage in stages:
        assert {p: held[by_name[stage.instance].pins[p]] for p, _ in stage.side} == dict(stage.side)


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
    """The gate on the two plain libraries, run here again (`pisublib check` runs it on every written
    library, extracted ones in the netlist that made them)."""
    rows = []
    for supply in tp.SUPPLIES:
        rows += tp.run_timed_paths(written_libraries[supply], supply, build_dir / "tests" / "timed_paths" / supply)
    verdict = tp.judge_timed_paths(rows, expected=tp.expected_keys(tp.SUPPLIES))
    report = "\n".join(f"{r.path} {r.supply} {r.input_edge}: sta {r.sta_arrival:.4e} s spice "
                       f"{r.spice_arrival:.4e} s error {verdict.errors.get(r.key, math.nan):.2%}" for r in rows)
    assert verdict.passed, "\n".join(verdict.failures) + "\n" + report
    assert set(tp.SUPPLIES) == {w.label for w in WRITTEN if w.kind == "plain"}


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
        transition_index=(0.01e-9, 0.1e-9, 1e-9), mos="mos_tt")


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


# ---------------------------------------------------------------- OpenSTA's choice among when groups

def _group(sense: str, when: str | None, delay: float) -> str:
    """One timing group of S whose delay tables hold `delay` ns everywhere."""
    cond = f'        when : "{when}";\n' if when else ""
    tables = "".join(f'        {kind} (T2) {{ index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); '
                     f'values ("{value}, {value}", "{value}, {value}"); }}\n'
                     for kind, value in (("cell_rise", delay), ("rise_transition", 0.01),
                                         ("cell_fall", delay), ("fall_transition", 0.01)))
    return (f'      timing () {{\n        related_pin : "S";\n        timing_sense : {sense};\n'
            f'        timing_type : combinational;\n{cond}{tables}      }}\n')


def made_up_mux(groups: list[tuple[str, str | None, float]]) -> str:
    """A library this test writes (no kit table): one cell of the mux2's pins and function."""
    header = "".join(f"  {name} : {value};\n" for name, value in (
        ("delay_model", "table_lookup"), ("time_unit", '"1ns"'), ("voltage_unit", '"1V"'),
        ("current_unit", '"1uA"'), ("pulling_resistance_unit", '"1kohm"'), ("leakage_power_unit", '"1pW"'),
        ("nom_voltage", 1.2), ("nom_temperature", 25), ("nom_process", 1), ("slew_derate_from_library", 1),
        *((f"{kind}_threshold_pct_{edge}", pct) for kind, pct in (("input", 50), ("output", 50),
                                                                   ("slew_lower", 20), ("slew_upper", 80))
          for edge in ("rise", "fall"))))
    pins = "".join(f"    pin ({p}) {{ direction : input; capacitance : 0.002; }}\n" for p in ("A0", "A1", "S"))
    return ("library (made_up_when) {\n" + header + "  capacitive_load_unit (1, pf);\n"
            "  lu_table_template (T2) {\n    variable_1 : input_net_transition;\n"
            "    variable_2 : total_output_net_capacitance;\n"
            '    index_1 ("0.01, 1");\n    index_2 ("0.001, 0.1");\n  }\n'
            "  cell (sg13g2_mux2_1) {\n    area : 1;\n" + pins +
            '    pin (X) {\n      direction : output;\n      function : "(!S*A0)+(S*A1)";\n'
            + "".join(_group(*g) for g in groups) + "    }\n  }\n}\n")


POSITIVE = ("positive_unate", "(!A0 * A1)", 1.0)
NEGATIVE = ("negative_unate", "(A0 * !A1)", 2.0)


@pytest.mark.parametrize("default", [4.0, 0.5], ids=["unconditioned_greatest", "unconditioned_least"])
@pytest.mark.parametrize("cases,expected", [
    ({"A0": 1, "A1": 0}, "negative"), ({"A0": 0, "A1": 1}, "positive"), ({"A0": 1}, "greater_of_negative"),
    ({}, "greatest")])
def test_opensta_times_the_when_group_that_holds(default, cases, expected, tmp_path):
    """OpenSTA's arrival through S: the `when` group that holds alone, whether the unconditioned group's
    delay is the greatest or the least; the greatest of the groups not disabled where no `when` holds.
    With every side input held, timed_groups names the group OpenSTA took."""
    lib = tmp_path / "made_up.lib"
    lib.write_text(made_up_mux([POSITIVE, ("non_unate", None, default), NEGATIVE]))
    want = {"negative": 2.0, "positive": 1.0, "greater_of_negative": max(2.0, default),
            "greatest": max(1.0, 2.0, default)}[expected]
    arrivals = _one_mux_arrivals(lib, cases, tmp_path)
    assert arrivals == {e: pytest.approx(want * 1e-9, rel=1e-6) for e in tp.EDGES}
    if len(cases) == 2:
        cell = read_library(lib).cells["sg13g2_mux2_1"]
        stage = tp.Stage("u1", "sg13g2_mux2_1", "S", tuple(sorted((p, bool(v)) for p, v in cases.items())))
        (group,) = tp.timed_groups(cell, stage)
        assert group.tables["cell_rise"].values.max() == pytest.approx(want * 1e-9, rel=1e-9)


@pytest.mark.parametrize("default", [4.0, 0.5], ids=["unconditioned_greatest", "unconditioned_least"])
def test_a_missing_when_group_falls_to_the_unconditioned_one(default, tmp_path):
    """(A0 * !A1) left out: with A0=1 A1=0 OpenSTA times S through the unconditioned group, and
    timed_groups says so."""
    lib = tmp_path / "made_up.lib"
    lib.write_text(made_up_mux([POSITIVE, ("non_unate", None, default)]))
    arrivals = _one_mux_arrivals(lib, {"A0": 1, "A1": 0}, tmp_path)
    assert arrivals == {e: pytest.approx(default * 1e-9, rel=1e-6) for e in tp.EDGES}
    cell = read_library(lib).cells["sg13g2_mux2_1"]
    (group,) = tp.timed_groups(cell, tp.Stage("u1", "sg13g2_mux2_1", "S", (("A0", True), ("A1", False))))
    assert group.when is None


def _one_mux_arrivals(lib: Path, cases: dict[str, int], work: Path) -> dict[str, float]:
    design = work / "one_mux.v"
    design.write_text("module one_mux (s, a0, a1, x);\n  input s, a0, a1;\n  output x;\n"
                      "  sg13g2_mux2_1 u1 (.X(x), .A0(a0), .A1(a1), .S(s));\nendmodule\n")
    sdc = work / "one_mux.sdc"
    sdc.write_text("set_input_transition 0.1 [get_ports s]\nset_load 0.01 [get_ports x]\n"
                   + "".join(f"set_case_analysis {v} [get_ports {p.lower()}]\n" for p, v in cases.items()))
    reports = sta.sta_path_arrivals(lib, design, "one_mux", sdc, "s", "x", work / "sta")
    return {e: reports[e].arrival for e in tp.EDGES}
