"""Timed-path gate: OpenSTA arrival against an ngspice transistor-level run of the same netlist.

Paths (see designs/): `chain` (a -> y through eleven cells, both inputs of each two-input cell
among them; en held at 1, en_n at 0), `adder_carry` (cin -> cout of the Yosys-mapped adder with
a=1111, b=0000) and `when_chain` (a -> y through fourteen cells, every input of sg13g2_mux2_1,
sg13g2_xor2_1, sg13g2_a21oi_1 and sg13g2_buf_8: mux2 S in both its when states, xor2 A and B each
in both, a21oi B1 in its three; hi held at 1, lo at 0). For each written library (one supply),
every path and both input edges:

* the SDC (templates/sta_constraints.tcl.j2) sets the input transition, the output load and the
  case values, in the library's units;
* OpenSTA reports the arrival and edge at the output for a rising and a falling input;
* ngspice runs the same netlist of kit subcircuits (the kit's netlist, or the one given: the
  netlist that made the library; corner from cornerMOSlv, the section the library's comment
  names, supply at the library's nom_voltage, .temp at its nom_temperature) with a linear input ramp whose
  slew_lower..slew_upper time equals the SDC's transition times slew_derate_from_library, the same
  load capacitor and DC sources at the case values, and measures input-threshold to
  output-threshold delay for both input edges in one process.

The gate (judge_timed_paths) fails when |sta - spice| / spice exceeds the specification's 10% over
whole timed paths for any path, supply or edge, when an expected row is missing or repeated, when a
value is not a finite positive number, and when OpenSTA and ngspice disagree on the output edge.

Which timing group OpenSTA (3.1.0) times a stage through, measured on a stand-in library (not
committed, not an output): `pisublib subset` of the kit's shipped typical corner with the seven
cells, in copies of which the cell_rise and cell_fall tables of each group of mux2 S, xor2 A and B
and a21oi B1 were multiplied by a factor of its own (the unconditioned group's the greatest in one
copy, the least in the other), so that each arrival of a one-cell design names its group. With
every side input held by set_case_analysis, OpenSTA takes the group whose `when` holds, and that
alone, in both copies: mux2 S with A0=1 A1=0 the negative_unate `(A0 * !A1)`, with A0=0 A1=1 the
positive_unate `(!A0 * A1)`; xor2 A with B=0 the positive_unate `!B`, with B=1 the negative_unate
`B` (B alike with A); a21oi B1 with (A1, A2) = (1, 0), (0, 1), (0, 0) each its own group. The
unconditioned group (non_unate; a21oi B1's negative_unate) is timed only where no `when` of the pin
holds: with no case value OpenSTA takes the greatest arrival over every group of the pin; with A0=1
alone on mux2 it drops `(!A0 * A1)` (its `when` is 0) and takes the greater of `(A0 * !A1)` and the
unconditioned group. OpenSTA's source states the rule in Sim::isDisabledCond: a group whose `when`
is 0 is disabled, an unconditioned group is disabled when a `when` of the same pins is 1. Hence
this gate, whose side inputs are all held, checks the `when` groups of the states its designs hold
and does not reach the unconditioned groups' tables; a path through a state whose `when` group is
missing would be timed through the unconditioned one, so timeable_paths does not run it.
On the stand-in at 1.20 V (the kit's tables, not this project's) `when_chain` gave OpenSTA 4.4 %
above ngspice for the rising input and 5.1 % for the falling one (stage by stage, in a copy of the
deck with a measure at every net: -10 % to +21 %). In the stand-in the unconditioned group is a
copy of one `when` group's tables: mux2 S `(!A0 * A1)`, up to 30 % under the other; xor2 A `B`,
xor2 B `A`, up to 52 % under; a21oi B1 `(A1 * !A2)`, the greatest of its three.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from pisublib import units
from pisublib.decks.render import render as render_deck
from pisublib.decks.render import spice_number
from pisublib.kit import header, paths
from pisublib.kit.functions import FunctionError, evaluate, parse_function
from pisublib.liberty.library import Cell, Library, Timing
from pisublib.liberty.model import LibertyError
from pisublib.liberty.reader import TIME_VARIABLES, read_library
from pisublib.sim.ngspice import run_deck
from pisublib.verify import library_point, netlist_spice, sta, yosys
from pisublib.verify.gates import Verdict, worst
from pisublib.verify.tool_scripts import render as render_script

TIMED_PATH_LIMIT = 0.10          # the specification's limit over whole timed paths
SUPPLIES = ("1p20V", "0p30V")
EDGES = ("rise", "fall")
OUTPUT_LOAD = 10e-15             # farads, both supplies
NOMINAL_TRANSITION = 0.1e-9      # seconds, at 1.20 V
# The ngspice window: each input edge is held for the larger of HOLD_PER_RAMP
# full ramps and HOLD_PER_ARRIVAL times OpenSTA's slowest arrival on the path,
# the latter capped at MAX_HOLD_PER_RAMP ramps (a count bound for a library whose
# arrivals are far off; its delays then miss the gate, or its measures fail).
HOLD_PER_RAMP = 10
HOLD_PER_ARRIVAL = 4
MAX_HOLD_PER_RAMP = 1000
# Largest time step: ramp / 50, or arrival / 100 where smaller, never below
# ramp / 200.  Measured on the seven-cell chain of sg13g2_inv_1 and sg13g2_nand2_1
# (before sg13g2_nor2_1 joined it) at 1.20 V (ramp 0.167 ns, delays 0.247 ns
# rising and 0.305 ns falling input): a step of ramp / 2 moved the delays by
# 11.3 % and 10.0 %, a step of 2 ps by under 0.02 % against 0.5 ps.
STEPS_PER_RAMP = 50
STEPS_PER_ARRIVAL = 100
MAX_STEPS_PER_RAMP = 200


class TimedPathError(RuntimeError):
    """A timed path could not be set up, run or read; the message names the path and supply."""


@dataclass(frozen=True)
class PathSpec:
    name: str
    top: str
    input_port: str
    output_port: str
    case_values: tuple[tuple[str, int], ...]


CHAIN = PathSpec("chain", "chain", "a", "y", (("en", 1), ("en_n", 0)))
ADDER_CARRY = PathSpec("adder_carry", "adder", "cin", "cout",
                       tuple((f"a[{i}]", 1) for i in range(4)) + tuple((f"b[{i}]", 0) for i in range(4)))
CHAIN_INV_NAND2 = PathSpec("chain_inv_nand2", "chain_inv_nand2", "a", "y", (("en", 1),))
WHEN_CHAIN = PathSpec("when_chain", "when_chain", "a", "y", (("hi", 1), ("lo", 0)))
PATHS = (CHAIN, ADDER_CARRY, WHEN_CHAIN)
# scale's libraries: every path whose cells the library holds whole, CHAIN_INV_NAND2 among them
SCALED_PATHS = (CHAIN, ADDER_CARRY, CHAIN_INV_NAND2, WHEN_CHAIN)
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class Stage:
    """One cell of a design's path: the input pin the path enters and the levels its other inputs hold."""
    instance: str
    cell: str
    pin: str
    side: tuple[tuple[str, bool], ...]

    @property
    def state(self) -> str:
        return " ".join(f"{p}={int(v)}" for p, v in self.side) or "no side input"


@dataclass(frozen=True)
class LibertyFacts:
    """The header values the gate needs, from the Liberty reader, in SI (fractions for thresholds)."""
    nom_voltage: float
    nom_temperature: float
    time_unit: float
    time_unit_name: str
    cap_unit: float
    cap_unit_name: str
    input_threshold: dict[str, float]
    output_threshold: dict[str, float]
    slew_lower: dict[str, float]
    slew_upper: dict[str, float]
    slew_derate: float
    transition_index: tuple[float, ...]      # index_1 of the delay template, seconds
    mos: str                                 # the cornerMOSlv section the library's comment names
    greatest_min_capacitance: float = 0.0    # of the outputs, F (0 when none is declared)
    least_input_capacitance: float = 0.0     # of the input pins, F


@dataclass(frozen=True)
class Stimulus:
    input_transition: float     # seconds, in the library's slew convention
    load: float                 # farads
    net_load: float = 0.0       # farads on every net of the design, in OpenSTA and in ngspice


@dataclass(frozen=True)
class TimedPathRow:
    path: str
    supply: str
    input_edge: str
    sta_arrival: float | None
    spice_arrival: float | None
    sta_output_edge: str = ""
    spice_output_edge: str = ""

    @property
    def key(self) -> tuple[str, str, str]:
        return (self.path, self.supply, self.input_edge)


@dataclass
class TimedPathVerdict(Verdict):
    """The gate's Verdict, with the relative error of every row judged, keyed by (path, supply, edge)."""
    limit: float = TIMED_PATH_LIMIT
    errors: dict[tuple[str, str, str], float] = field(default_factory=dict)

    @property
    def worst_key(self) -> tuple[str, str, str] | None:
        return self.worst

    @property
    def worst_error(self) -> float | None:
        return None if self.worst is None else self.worst_value


# ---------------------------------------------------------------- Liberty header

def read_liberty_facts(lib_path: Path) -> LibertyFacts:
    """The header values the gate needs, read by the Liberty reader; an unreadable library raises."""
    try:
        library = read_library(lib_path)
    except LibertyError as exc:
        raise TimedPathError(f"Liberty not read: {exc}") from exc
    return liberty_facts(library)


def _required(library: Library, name: str, value: float | None) -> float:
    if value is None:
        raise TimedPathError(f"{library.source}: library attribute {name} missing")
    return value


def _threshold_fractions(library: Library, kind: str) -> dict[str, float]:
    """{edge: fraction of the supply} of <kind>_rise and <kind>_fall, e.g. kind input_threshold_pct."""
    return {e: _required(library, f"{kind}_{e}", library.thresholds.get(f"{kind}_{e}")) / 100 for e in EDGES}


def liberty_facts(library: Library) -> LibertyFacts:
    """Thresholds (as fractions), nominal supply and temperature, slew derate, units and the delay index."""
    fraction = {kind: _threshold_fractions(library, kind)
                for kind in ("input_threshold_pct", "output_threshold_pct",
                             "slew_lower_threshold_pct", "slew_upper_threshold_pct")}
    try:
        time_name = units.format_unit(library.units.time, "time")
        cap_scale, cap_prefix = units.format_capacitive_load_unit(library.units.capacitance)
    except units.UnitError as exc:
        raise TimedPathError(f"{library.source}: library units not written as SDC units: {exc}") from exc
    return LibertyFacts(
        nom_voltage=_required(library, "nom_voltage", library.nom_voltage),
        nom_temperature=_required(library, "nom_temperature", library.nom_temperature),
        time_unit=library.units.time, time_unit_name=time_name,
        cap_unit=library.units.capacitance, cap_unit_name=cap_scale + cap_prefix[:-1] + "F",
        input_threshold=fraction["input_threshold_pct"], output_threshold=fraction["output_threshold_pct"],
        slew_lower=fraction["slew_lower_threshold_pct"], slew_upper=fraction["slew_upper_threshold_pct"],
        slew_derate=_required(library, "slew_derate_from_library", library.slew_derate_from_library),
        transition_index=delay_transition_index(library), mos=_section(library),
        greatest_min_capacitance=max((p.min_capacitance for c in library.cells.values() for p in c.pins.values()
                                      if p.direction == "output" and p.min_capacitance is not None), default=0.0),
        least_input_capacitance=min((p.capacitance for c in library.cells.values() for p in c.pins.values()
                                     if p.direction == "input" and p.capacitance is not None), default=0.0))


def _section(library: Library) -> str:
    try:
        return library_point.library_section(library)
    except library_point.PointError as exc:
        raise TimedPathError(str(exc)) from exc


def delay_transition_index(library: Library) -> tuple[float, ...]:
    """index_1 (seconds) of the template of the library's first cell_rise table."""
    tables = (timing.tables["cell_rise"] for cell in library.cells.values() for pin in cell.pins.values()
              for timing in pin.timings if "cell_rise" in timing.tables)
    table = next(tables, None)
    if table is None:
        raise TimedPathError(f"{library.source}: no cell_rise table")
    template = library.templates[table.template]
    if template.variable_1 not in TIME_VARIABLES or len(template.index_1) == 0:
        raise TimedPathError(f"{library.source}:{template.line}: lu_table_template {template.name} has no "
                             f"index_1 of input transitions (variable_1 {template.variable_1})")
    return tuple(float(v) for v in template.index_1)


def supply_volts(label: str) -> float:
    """The supply a library label names: 1p20V, or a label holding it (ss_1p08V_125C_extracted)."""
    found = re.search(r"(?<![\dp])(\d+)p(\d+)V", label)
    if found is None:
        raise TimedPathError(f"supply label {label!r} holds no supply of the form 1p20V")
    return float(f"{found.group(1)}.{found.group(2)}")


def stimulus_for(supply_label: str, facts: LibertyFacts) -> Stimulus:
    """At one of the kit's shipped points (1.20 V typical, and the slow, fast and 1.50 V points):
    0.1 ns and 10 fF. Below them: the middle value of the delay template's index_1 and 10 fF, and
    where the library declares a load floor (min_capacitance) above its least input pin capacitance
    (scale's libraries), that floor on every net and at least it on the output, so that no stage runs
    below the library's declared domain."""
    if abs(supply_volts(supply_label) - facts.nom_voltage) > 1e-9:
        raise TimedPathError(f"supply {supply_label} does not match the library's nom_voltage "
                             f"{facts.nom_voltage}")
    if header.shipped_point(facts.mos, facts.nom_voltage, facts.nom_temperature) is not None:
        return Stimulus(input_transition=NOMINAL_TRANSITION, load=OUTPUT_LOAD)
    index = facts.transition_index
    floor = facts.greatest_min_capacitance
    if floor > facts.least_input_capacitance:
        return Stimulus(input_transition=index[len(index) // 2], load=max(OUTPUT_LOAD, floor), net_load=floor)
    return Stimulus(input_transition=index[len(index) // 2], load=OUTPUT_LOAD)


def full_ramp(stimulus: Stimulus, facts: LibertyFacts, edge: str) -> float:
    """0-100% time of the linear ramp whose slew_lower..slew_upper time is transition x derate."""
    threshold_time = stimulus.input_transition * facts.slew_derate
    return threshold_time / (facts.slew_upper[edge] - facts.slew_lower[edge])


# ---------------------------------------------------------------- SDC and deck

def _lib_number(value: float) -> str:
    return f"{value:.9g}"


def write_sdc(spec: PathSpec, supply_label: str, stimulus: Stimulus, facts: LibertyFacts, out: Path) -> Path:
    out.write_text(render_script(
        "sta_constraints.tcl.j2", TimedPathError, path_name=spec.name, supply_label=supply_label,
        time_unit=facts.time_unit_name, cap_unit=facts.cap_unit_name,
        input_transition=_lib_number(stimulus.input_transition / facts.time_unit),
        load=_lib_number(stimulus.load / facts.cap_unit), net_load=_lib_number(stimulus.net_load / facts.cap_unit),
        input_port=spec.input_port,
        output_port=spec.output_port, case_values=spec.case_values))
    return out


def _measures(facts: LibertyFacts, vdd: float, times: dict[str, float], out_edges: dict[str, str],
              in_node: str, out_node: str) -> list[str]:
    lines = []
    for edge in EDGES:
        out_edge = out_edges[edge]
        vin = facts.input_threshold[edge] * vdd
        vout = facts.output_threshold[out_edge] * vdd
        start = spice_number(times[f"t_{edge}_start"])
        lines.append(f"d_{edge} TRIG v({in_node}) VAL={spice_number(vin)} TD={start} {edge.upper()}=1 "
                     f"TARG v({out_node}) VAL={spice_number(vout)} TD={start} {out_edge.upper()}=1")
    for name, at in (("v_start", "t_rise_start"), ("v_after_rise", "t_fall_start"), ("v_after_fall", "t_last_sample")):
        lines.append(f"{name} FIND v({out_node}) AT={spice_number(times[at])}")
    return lines


def net_nodes(netlist: netlist_spice.Netlist) -> list[str]:
    """Every SPICE node of the design's nets (the supplies are no net)."""
    nodes = {n for inst in netlist.instances for n in inst.pins.values()} | {n for _, n in netlist.ports.values()}
    return sorted(nodes - set(netlist_spice.SUPPLY_PINS.values()) - {"0"})


def spice_deck(spec: PathSpec, netlist: netlist_spice.Netlist, supply_label: str, stimulus: Stimulus,
               facts: LibertyFacts, sta_reports: dict[str, sta.PathReport], cells: Path | None = None) -> str:
    """The ngspice deck of one path at one supply; the window scales with the ramp and STA's arrival.
    cells: the SPICE netlist of the cells' subcircuits (default the kit's)."""
    cells = Path(cells) if cells is not None else paths.stdcell_spice()
    inputs = set(netlist.inputs())
    cased = {port for port, _ in spec.case_values}
    undriven = inputs - cased - {spec.input_port}
    if undriven or not cased <= inputs or spec.input_port not in inputs:
        raise TimedPathError(f"{spec.name}: inputs {sorted(inputs)} do not match the toggled input "
                             f"{spec.input_port} and the case values {sorted(cased)}")
    vdd = facts.nom_voltage
    ramp = {e: full_ramp(stimulus, facts, e) for e in EDGES}
    slowest = max(r.arrival for r in sta_reports.values())
    longest, shortest = max(ramp.values()), min(ramp.values())
    hold = max(HOLD_PER_RAMP * longest, min(HOLD_PER_ARRIVAL * slowest, MAX_HOLD_PER_RAMP * longest))
    times = {"t_rise_start": ramp["rise"]}
    times["t_rise_end"] = times["t_rise_start"] + ramp["rise"]
    times["t_fall_start"] = times["t_rise_end"] + hold
    times["t_fall_end"] = times["t_fall_start"] + ramp["fall"]
    times["t_stop"] = times["t_fall_end"] + hold
    times["t_last_sample"] = times["t_fall_end"] + 0.9 * hold
    out_edges = {e: sta_reports[e].end_edge for e in EDGES}
    step = min(shortest / STEPS_PER_RAMP, max(slowest / STEPS_PER_ARRIVAL, shortest / MAX_STEPS_PER_RAMP))
    dc = [{"name": f"case_{netlist_spice.spice_node(p)}", "node": netlist.node(p), "level": spice_number(v * vdd)}
          for p, v in spec.case_values]
    instances = netlist_spice.instance_lines(netlist, netlist_spice.subckt_ports(cells))
    in_node, out_node = netlist.node(spec.input_port), netlist.node(spec.output_port)
    return render_deck(
        "timed_path.sp.j2", path_name=spec.name, supply_label=supply_label, input_port=spec.input_port,
        output_port=spec.output_port, full_ramp=spice_number(ramp["rise"]),
        slew_low_pct=round(facts.slew_lower["rise"] * 100, 6), slew_high_pct=round(facts.slew_upper["rise"] * 100, 6),
        threshold_time=spice_number(stimulus.input_transition * facts.slew_derate),
        load=spice_number(stimulus.load), net_load=spice_number(stimulus.net_load),
        net_nodes=net_nodes(netlist) if stimulus.net_load > 0 else [], corner_lib=paths.corner_mos_lv(), corner=facts.mos,
        stdcell_spice=cells, temperature=facts.nom_temperature, vdd=spice_number(vdd),
        dc_sources=dc, in_node=in_node, out_node=out_node,
        instances=instances, t_step=spice_number(step), t_stop=spice_number(times["t_stop"]),
        t_max_step=spice_number(step),
        measures=_measures(facts, vdd, times, out_edges, in_node, out_node),
        **{k: spice_number(v) for k, v in times.items() if k != "t_stop"})


# ---------------------------------------------------------------- results

_MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", re.M)


def parse_measures(stdout: str, names: list[str], where: Path) -> dict[str, float]:
    """The value of each named .meas; a name printed without a number, or more than once, fails."""
    found: dict[str, list[float]] = {}
    for m in _MEAS.finditer(stdout):
        found.setdefault(m.group(1).lower(), []).append(float(m.group(2)))
    missing = [n for n in names if n not in found]
    if missing:
        raise TimedPathError(f"ngspice gave no value for {', '.join(missing)} in {where}")
    repeated = [f"{n} ({len(found[n])} times)" for n in names if len(found[n]) > 1]
    if repeated:
        raise TimedPathError(f"ngspice printed {', '.join(repeated)} in {where}")
    return {n: found[n][0] for n in names}


def spice_output_edges(levels: dict[str, float], vdd: float, where: Path) -> dict[str, str]:
    """The output edge ngspice shows after each input edge.

    The half-swing rule: the output level sampled after an input edge must differ from
    the level before it by at least half the supply (0.5 x vdd), up for a rising output,
    down for a falling one; a smaller move, or a level that is not a finite number, raises.
    """
    bad = [f"{name} = {levels.get(name)}" for name in ("v_start", "v_after_rise", "v_after_fall")
           if not isinstance(levels.get(name), (int, float)) or not math.isfinite(levels[name])]
    if bad or not (math.isfinite(vdd) and vdd > 0):
        raise TimedPathError(f"{where}: output levels or supply not usable: {', '.join(bad) or f'vdd {vdd}'}")
    steps = {"rise": levels["v_after_rise"] - levels["v_start"],
             "fall": levels["v_after_fall"] - levels["v_after_rise"]}
    short = [f"{step:.4g} V after the input {edge}" for edge, step in steps.items() if abs(step) < 0.5 * vdd]
    if short:
        raise TimedPathError(f"{where}: output moved {' and '.join(short)}, less than half the {vdd} V swing")
    return {edge: "rise" if step > 0 else "fall" for edge, step in steps.items()}


def _netlists(lib_path: Path, work: Path, tops: set[str]) -> dict[str, tuple[Path, Path]]:
    """Verilog for OpenSTA and JSON for the deck, per path top."""
    out = {}
    if "adder" in tops:
        mapping = yosys.map_adder(lib_path, work / "adder")
        if not mapping.equivalence.passed:
            raise TimedPathError(f"mapped adder of {lib_path} is not proved equal to its RTL: "
                                 f"{mapping.equivalence.summary()}")
        out["adder"] = (mapping.netlist, mapping.json)
    held = set(read_library(lib_path).cells) if tops - {"adder"} else set()
    for top in sorted(tops - {"adder"}):
        lacking = sorted({cell for cell, _, _ in design_instances(top)} - held)
        if lacking:
            raise TimedPathError(f"{lib_path} holds no {', '.join(lacking)}: design {top}.v cannot be timed")
        design = sta.design_path(f"{top}.v")
        out[top] = (design, yosys.structural_json(lib_path, design, top, work / f"{top}_json"))
    return out


def run_path(spec: PathSpec, lib_path: Path, supply_label: str, facts: LibertyFacts,
             netlist_v: Path, netlist_json: Path, run_dir: Path, cells: Path | None = None) -> list[TimedPathRow]:
    """STA arrivals and ngspice delays of one path at one supply, both input edges."""
    stimulus = stimulus_for(supply_label, facts)
    run_dir.mkdir(parents=True, exist_ok=True)
    sdc = write_sdc(spec, supply_label, stimulus, facts, run_dir / f"{spec.name}.sdc")
    reports = sta.sta_path_arrivals(lib_path, netlist_v, spec.top, sdc, spec.input_port, spec.output_port,
                                    run_dir / "sta")
    netlist = netlist_spice.read_yosys_json(netlist_json, spec.top)
    deck = spice_deck(spec, netlist, supply_label, stimulus, facts, reports, cells)
    result = run_deck(deck, run_dir / "spice", f"{spec.name}.sp")
    names = [f"d_{e}" for e in EDGES] + ["v_start", "v_after_rise", "v_after_fall"]
    values = parse_measures(result.stdout, names, result.deck)
    spice_edges = spice_output_edges(values, facts.nom_voltage, result.deck)
    return [TimedPathRow(path=spec.name, supply=supply_label, input_edge=e, sta_arrival=reports[e].arrival,
                         spice_arrival=values[f"d_{e}"], sta_output_edge=reports[e].end_edge,
                         spice_output_edge=spice_edges[e]) for e in EDGES]


def run_timed_paths(lib_path: Path, supply_label: str, work_dir: Path,
                    paths_: tuple[PathSpec, ...] = PATHS, cells: Path | None = None) -> list[TimedPathRow]:
    """Rows for every path and input edge of one library (one supply); run folders under work_dir.
    cells: the SPICE netlist of the cells that made the library (default the kit's plain one)."""
    lib_path, work = Path(lib_path).resolve(), Path(work_dir).resolve()
    if not lib_path.is_file():
        raise TimedPathError(f"Liberty file missing: {lib_path}")
    facts = read_liberty_facts(lib_path)
    netlists = _netlists(lib_path, work, {spec.top for spec in paths_})
    rows = []
    for spec in paths_:
        netlist_v, netlist_json = netlists[spec.top]
        rows += run_path(spec, lib_path, supply_label, facts, netlist_v, netlist_json, work / spec.name, cells)
    return rows


def _run_library(label: str, lib_path: Path, cells: Path | None, work_dir: Path
                 ) -> tuple[list[TimedPathRow], list[PathSpec], list[str]]:
    run, skipped = timeable_paths(read_library(lib_path), PATHS)
    rows = run_timed_paths(lib_path, label, work_dir / label, tuple(run), cells=cells) if run else []
    return rows, run, [f"{label}: {line}" for line in skipped]


def run_libraries(libs: dict[str, tuple[Path, Path | None]], work_dir: Path, jobs: int
                  ) -> tuple[list[TimedPathRow], set[tuple[str, str, str]], list[str]]:
    """Every path whose cells a library holds whole (timeable_paths), on each library (label ->
    (Liberty file, the netlist that made it)), the libraries side by side on up to jobs worker
    processes (each path's ngspice run one thread). Returns the rows in label order, the keys
    expected of them, and a line for each path not run (with the arcs its library lacks)."""
    from concurrent.futures import ProcessPoolExecutor

    labels = list(libs)
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(labels)))) as pool:
        found = list(pool.map(_run_library, labels, [libs[k][0] for k in labels], [libs[k][1] for k in labels],
                              [Path(work_dir)] * len(labels)))
    rows = [row for r, _, _ in found for row in r]
    expected = {(p.name, label, e) for label, (_, run, _) in zip(labels, found) for p in run for e in EDGES}
    skipped = [line for _, _, lines in found for line in lines]
    return rows, expected, skipped


# ---------------------------------------------------------------- which paths a library can time

def _when_label(timing: Timing) -> str:
    return f" when {timing.when}" if timing.when else ""


def incomplete_cells(library: Library) -> dict[str, list[str]]:
    """cell -> what it lacks: every input needs a timing group on the output, and every timing group
    cell_rise, cell_fall, rise_transition and fall_transition (scale leaves arcs out)."""
    out = {}
    for cell in library.cells.values():
        inputs = [p.name for p in cell.pins.values() if p.direction == "input"]
        groups = [t for p in cell.pins.values() if p.direction == "output" for t in p.timings]
        missing = [f"{pin} {k}" for pin in inputs if not any(t.related_pin == pin for t in groups)
                   for k in TABLE_KINDS]
        missing += [f"{t.related_pin}{_when_label(t)} {k}" for t in groups for k in TABLE_KINDS if k not in t.tables]
        if missing:
            out[cell.name] = missing
    return out


def path_cells(spec: PathSpec, library: Library) -> set[str]:
    """The cells a path may run through: the design's instances, or, for the adder that Yosys maps
    with the library, every cell of the library."""
    if spec.top == "adder":
        return set(library.cells)
    return {cell for cell, _, _ in design_instances(spec.top)}


_INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", re.M)
_CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")


def design_instances(top: str) -> list[tuple[str, str, dict[str, str]]]:
    """(cell, instance, {pin: net}) of each instance of designs/<top>.v, in file order."""
    text = sta.design_path(f"{top}.v").read_text()
    return [(m.group(1), m.group(2), dict(_CONNECTION.findall(m.group(3)))) for m in _INSTANCE.finditer(text)]


def _direction(library: Library, cell: str, pin: str) -> str | None:
    found = library.cells[cell].pins.get(pin) if cell in library.cells else None
    if found is None:
        raise TimedPathError(f"{library.source}: no pin {cell}/{pin}")
    return found.direction


def path_stages(spec: PathSpec, library: Library) -> list[Stage]:
    """The stages of a design's path from input_port to output_port (each net of the path feeds one
    input), each side input held by a case value; pin directions are read from the library."""
    held = {port: bool(value) for port, value in spec.case_values}
    instances = design_instances(spec.top)
    net, stages = spec.input_port, []
    while net != spec.output_port:
        fed = [(cell, name, pin, pins) for cell, name, pins in instances for pin, n in pins.items()
               if n == net and _direction(library, cell, pin) == "input"]
        if len(fed) != 1 or len(stages) > len(instances):
            raise TimedPathError(f"{spec.name}: net {net} feeds {len(fed)} cell inputs, not one path stage")
        cell, name, pin, pins = fed[0]
        sides = [p for p in pins if p != pin and _direction(library, cell, p) == "input"]
        unheld = [f"{p} ({pins[p]})" for p in sides if pins[p] not in held]
        if unheld:
            raise TimedPathError(f"{spec.name}: {name} side input(s) {', '.join(unheld)} held by no case value")
        stages.append(Stage(name, cell, pin, tuple(sorted((p, held[pins[p]]) for p in sides))))
        outputs = [n for p, n in pins.items() if _direction(library, cell, p) == "output"]
        if len(outputs) != 1:
            raise TimedPathError(f"{spec.name}: {name} ({cell}) drives {len(outputs)} nets, not one")
        net = outputs[0]
    return stages


def timed_groups(cell: Cell, stage: Stage) -> list[Timing]:
    """The timing groups OpenSTA times the stage through, every side input held (measured, see the
    module docstring): those of the pin whose `when` holds, or else its unconditioned ones."""
    groups = [t for p in cell.pins.values() if p.direction == "output" for t in p.timings if t.related_pin == stage.pin]
    holding = []
    for t in (t for t in groups if t.when):
        try:
            if evaluate(parse_function(t.when), dict(stage.side)):
                holding.append(t)
        except FunctionError as exc:
            raise TimedPathError(f"{cell.name}/{stage.pin} when {t.when!r} not decided by {stage.state}: "
                                 f"{exc}") from exc
    return holding or [t for t in groups if not t.when]


def stage_misses(spec: PathSpec, library: Library) -> list[str]:
    """A line for each stage of a design's path whose held state has no timing group of its own: no
    group of the pin at all, or `when` groups on the pin but none that holds (OpenSTA would time the
    stage through the unconditioned group)."""
    misses = []
    for stage in path_stages(spec, library):
        cell = library.cells[stage.cell]
        conditioned = any(t.when for p in cell.pins.values() for t in p.timings if t.related_pin == stage.pin)
        groups = timed_groups(cell, stage)
        if not groups or (conditioned and not any(t.when for t in groups)):
            misses.append(f"{stage.instance} {stage.cell} {stage.pin} has no timing group for {stage.state}")
    return misses


def timeable_paths(library: Library, paths_: tuple[PathSpec, ...]) -> tuple[list[PathSpec], list[str]]:
    """The paths whose cells the library holds whole, and a line for each of the others."""
    missing = incomplete_cells(library)
    run, skipped = [], []
    for spec in paths_:
        cells = path_cells(spec, library)
        reasons = [f"{c} not in the library" for c in sorted(cells - set(library.cells))]
        reasons += [f"{c} lacks {', '.join(missing[c])}" for c in sorted(cells & set(missing))]
        if not reasons and spec.top != "adder":
            reasons = stage_misses(spec, library)
        if reasons:
            skipped.append(f"timed path {spec.name} at {library.nom_voltage:g} V not run: " + "; ".join(reasons))
        else:
            run.append(spec)
    return run, skipped


# ---------------------------------------------------------------- gate

def expected_keys(supplies=SUPPLIES, paths_=PATHS) -> set[tuple[str, str, str]]:
    return {(p.name, s, e) for p in paths_ for s in supplies for e in EDGES}


def _usable(value) -> bool:
    return isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def judge_timed_paths(rows: list[TimedPathRow], limit: float = TIMED_PATH_LIMIT,
                      expected: set[tuple[str, str, str]] | None = None) -> TimedPathVerdict:
    """Fails on any |sta - spice| / spice above limit, a missing, repeated or garbled row, or an edge mismatch."""
    expected = expected_keys() if expected is None else set(expected)
    failures: list[str] = []
    errors: dict[tuple[str, str, str], float] = {}
    seen: set[tuple[str, str, str]] = set()
    for row in rows:
        key = row.key
        if key in seen:
            failures.append(f"{'/'.join(key)}: repeated row")
        seen.add(key)
        if not (_usable(row.sta_arrival) and _usable(row.spice_arrival)):
            failures.append(f"{'/'.join(key)}: unusable values sta={row.sta_arrival} spice={row.spice_arrival}")
            continue
        if row.sta_output_edge != row.spice_output_edge:
            failures.append(f"{'/'.join(key)}: output edge {row.sta_output_edge or '?'} in OpenSTA, "
                            f"{row.spice_output_edge or '?'} in ngspice")
        error = abs(row.sta_arrival - row.spice_arrival) / row.spice_arrival
        errors[key] = error
        if error > limit:
            failures.append(f"{'/'.join(key)}: error {error:.2%} above {limit:.0%} "
                            f"(sta {row.sta_arrival:.4e} s, spice {row.spice_arrival:.4e} s)")
    failures += [f"{'/'.join(k)}: row missing" for k in sorted(expected - seen)]
    key, error = worst(list(errors), errors.get)
    return TimedPathVerdict(gate="timed paths", passed=not failures and bool(errors), failures=failures,
                            worst=key, worst_value=math.nan if key is None else error, limit=limit,
                            errors=errors)
