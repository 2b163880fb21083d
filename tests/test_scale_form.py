"""scale's written library (models.scaled_library), the specification's K fit, its refusals and its
gate's verdict, on fakes (no ngspice, no node solve): a node model whose tables are given arrays
(FakeNodes), a CV/I model whose taus are fixed numbers, small Table objects and one Liberty header
parsed from text. scale works per timing group: each group is named by its key (related pin, when
or '').
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from pisublib import scale_job
from pisublib.characterize.arcs import Arc, TimingArc
from pisublib.characterize.grid import Grid
from pisublib.extract.model import Params
from pisublib.kit import header, paths
from pisublib.liberty.library import Cell, Library, Pin, Table, TableTemplate, Timing
from pisublib.liberty.parse import parse_text
from pisublib.liberty.reader import read_library
from pisublib.models import scale, scaled_library, spec_form, stack
from pisublib.verify.gates import Verdict
from pisublib.verify.scale_checks import SupplyGate, judge_supplies

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_inv_1"
INV_ARC = Arc(CELL, "A", "Y", (), "negative_unate")
INV_MODEL = scale.ArcModel(INV_ARC, {})
INV_KEY = ("A", "")                  # the inverter's one timing group: related pin A, no when
# Made-up thresholds: rise and fall slew spans differ (0.6 and 0.4), derate 0.5.
TH = header.Thresholds(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                       slew_lower_rise=0.2, slew_upper_rise=0.8, slew_lower_fall=0.3, slew_upper_fall=0.7,
                       slew_derate=0.5)
SLEWS = np.array([1e-9, 3e-9, 7e-9])
LOADS = np.array([1e-15, 4e-15, 10e-15])
# Every entry differs, so do the four corners of every interval.
BASE_NS = np.array([[2.0, 2.6, 3.9],
                    [2.4, 3.3, 4.7],
                    [3.1, 4.2, 6.0]])
KIND_OFFSET_NS = {"cell_fall": 0.0, "cell_rise": 0.5, "fall_transition": 1.1, "rise_transition": 1.7}
KIND_SCALE = {"cell_rise": 1.0, "cell_fall": 2.0, "rise_transition": 3.0, "fall_transition": 4.0}


class FixedModel(scale.Model):
    """A CV/I model whose tau (by output edge and supply) is a given number."""

    def __init__(self, taus: dict, sets=None, box_vgs=(0.1, 0.4), netlist: Path | None = None):
        super().__init__(sets=sets, netlist=netlist, vt=0.0257, box_vgs=box_vgs)
        self.taus = taus

    def tau(self, am, out_edge, vdd):
        return self.taus[(out_edge, vdd)]


class FakeNodes:
    """A node model whose tables are given: tables(arc, in_edge, ...) -> by(arc, out edge, quantity,
    slews, loads) for the output edge the arc's sense and input edge give; every call is recorded."""

    def __init__(self, by):
        self.by, self.calls = by, []

    def tables(self, arc, in_edge, vdd, slews, loads, th):
        out_edge = scale.input_edge(arc.sense, in_edge)      # the map is its own inverse
        self.calls.append((arc, in_edge, vdd, tuple(slews), tuple(loads)))
        return {q: np.asarray(self.by(arc, out_edge, q, np.asarray(slews), np.asarray(loads)), dtype=float)
                for q in ("delay", "transition")}

    def tables_many(self, requests, vdd, slews, loads, th):
        return [self.tables(arc, in_edge, vdd, slews, loads, th) for arc, in_edge in requests]


def table(kind: str, slews, loads, values) -> Table:
    return Table(kind, "T3x3", "input_net_transition", "total_output_net_capacitance",
                 np.asarray(slews, dtype=float), np.asarray(loads, dtype=float), np.asarray(values, dtype=float))


def library(vdd: float, tables: dict[str, Table], min_capacitance: float | None = None,
            templates: dict | None = None) -> Library:
    timing = Timing("A", "negative_unate", "combinational", tables=tables)
    pins = {"A": Pin("A", "input"),
            "Y": Pin("Y", "output", function="!A", min_capacitance=min_capacitance, timings=[timing])}
    return Library(name=f"sg13g2_pisublib_test_{vdd:g}", source=f"<fake {vdd:g} V>", units=None, thresholds={},
                   slew_derate_from_library=None, nom_process=1.0, nom_temperature=25.0, nom_voltage=vdd,
                   operating_conditions={}, default_operating_conditions=None, templates=templates or {},
                   cells={CELL: Cell(CELL, 1.0, pins)})




def bilinear(v00: float, v10: float, v01: float, v11: float, f1: float, f2: float) -> float:
    """The value at (slew fraction f1, load fraction f2) of an interval from its corners, vSL with
    S, L = 0 at the lower and 1 at the upper slew and load; the comments give each interval's
    corners as v00, v10 (lower load), v01, v11 (upper load)."""
    return (1 - f1) * (1 - f2) * v00 + f1 * (1 - f2) * v10 + (1 - f1) * f2 * v01 + f1 * f2 * v11




# --- the specification's form: the K fit ----------------------------------------------------------

NOMINAL_SLEWS = np.array([2e-11, 6e-11, 2e-10])
NOMINAL_LOADS = np.array([1e-15, 5e-15, 2e-14])
FIT_TAUS = {("fall", 1.2): 1.0, ("fall", 0.3): 150.0, ("fall", 0.2): 700.0}


def nominal_delay(slew: float, load: float) -> float:
    """Bilinear in (slew, load), so the table's interpolation and extrapolation are exact."""
    return 8e-12 + 0.35 * slew + 900.0 * load + 4e3 * slew * load


def fit_reference(vdd: float, k_true: float) -> scale.Reference:
    rho = k_true * FIT_TAUS[("fall", vdd)]
    slews = NOMINAL_SLEWS * rho * 1.3                 # carried back by rho, off the nominal grid
    values = [[rho * nominal_delay(s / rho, c) for c in NOMINAL_LOADS] for s in slews]
    return scale.Reference(vdd, library(vdd, {"cell_fall": table("cell_fall", slews, NOMINAL_LOADS, values)},
                                        min_capacitance=NOMINAL_LOADS[1]))


def test_fit_k_returns_the_k_the_references_were_made_with():
    values = [[nominal_delay(s, c) for c in NOMINAL_LOADS] for s in NOMINAL_SLEWS]
    nominal = library(1.2, {"cell_fall": table("cell_fall", NOMINAL_SLEWS, NOMINAL_LOADS, values)})
    model = FixedModel(FIT_TAUS)
    for k_true in (0.6, 1.7):
        refs = [fit_reference(0.2, k_true), fit_reference(0.3, k_true)]
        fit = spec_form.fit_k(model, nominal, refs, [(INV_MODEL, "fall", INV_KEY)], "single NMOS", "delay")
        assert fit.k == pytest.approx(k_true, rel=1e-3)
        assert fit.points == 2 * 3 * 2               # two references, loads from min_capacitance up
        assert fit.rms_log < 1e-3




# --- refusals -------------------------------------------------------------------------------------

PROJECT_HEADER = """library (sg13g2_pisublib_tt_1p20V_25C) {
  comment : "pisublib: a header for the scale tests, cornerMOSlv mos_tt";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
}"""


def project_library() -> Library:
    return read_library(parse_text(PROJECT_HEADER, "<project header>"), "<project header>")


def test_project_corner_refuses_the_kit_shipped_library():
    with pytest.raises(scale.ScaleError, match="must be a library this project wrote") as refused:
        scale.project_corner(header.shipped_library(), "nominal library")
    assert "never reads the kit's shipped tables" in str(refused.value)
    assert scale.project_corner(project_library(), "nominal library") == "mos_tt"


def test_check_inputs_refuses_parameters_of_another_corner():
    with pytest.raises(scale.ScaleError, match="mos_ff.*mos_tt"):
        scaled_library.check_inputs(project_library(), {"corner": "mos_ff", "temperature_c": 25.0}, [])
    assert scaled_library.check_inputs(project_library(), {"corner": "mos_tt", "temperature_c": 25.0}, []) == "mos_tt"




# --- the gate over the supplies -------------------------------------------------------------------

def gate(vdd: float, passed: bool) -> SupplyGate:
    failures = [] if passed else [f"a row at {vdd:g} V outside its bound"]
    return SupplyGate(vdd, Verdict("scale unseen points", passed, failures), [])


def test_judge_supplies_passes_when_every_supply_passes():
    assert judge_supplies([gate(0.22, True), gate(0.25, True), gate(0.28, True)]) == (True, [])


def test_judge_supplies_names_the_one_failing_supply_wherever_it_stands():
    for gates in ([gate(0.22, True), gate(0.25, False), gate(0.28, True)],
                  [gate(0.25, False), gate(0.22, True), gate(0.28, True)],
                  [gate(0.22, True), gate(0.28, True), gate(0.25, False)]):
        passed, failing = judge_supplies(gates)
        assert passed is False
        assert len(failing) == 1 and failing[0].startswith("0.25 V: ")


def test_judge_supplies_fails_on_no_supply():
    passed, failing = judge_supplies([])
    assert passed is False and failing


# --- the supply lists -----------------------------------------------------------------------------

def makefile_scale_supplies() -> tuple[float, ...]:
    text = (ROOT / "Makefile").read_text()
    m = re.search(r"^SCALE_SUPPLIES\s*:?=\s*(.+)$", text, re.MULTILINE)
    assert m is not None, "the Makefile sets no SCALE_SUPPLIES"
    return tuple(float(v) for v in m.group(1).split())


def test_makefile_supplies_are_the_gate_supplies():
    assert makefile_scale_supplies() == tuple(scale_job.GATE_SUPPLIES)




def test_leave_out_positions_are_not_the_gates():
    from pisublib.verify import positions

    gate = set(positions.GATE.fractions)
    for plan in (positions.LEAVE_OUT, positions.LEAVE_OUT_SECOND):
        assert not gate & set(plan.fractions), plan.name
    assert not set(positions.LEAVE_OUT.fractions) & set(positions.LEAVE_OUT_SECOND.fractions)




XOR = "sg13g2_xor2_1"
WHEN_OFFSET_NS = {"": 0.0, "!B": 0.7, "B": 1.9}      # each group of pin A its own values


def when_library(vdd: float, groups=("", "!B", "B")) -> Library:
    """An xor2 reference whose pin A has a group for each when in groups (tables BASE_NS plus a
    per-kind and a per-group offset); pin B has its unconditioned group only."""
    def tables(off_ns):
        return {kind: table(kind, SLEWS, LOADS, (BASE_NS + off + off_ns) * 1e-9)
                for kind, off in KIND_OFFSET_NS.items()}
    sense = {"": "non_unate", "!B": "positive_unate", "B": "negative_unate"}
    timings = [Timing("A", sense[w], "combinational", w or None, tables(WHEN_OFFSET_NS[w])) for w in groups]
    timings.append(Timing("B", "non_unate", "combinational", None, tables(0.0)))
    pins = {"A": Pin("A", "input"), "B": Pin("B", "input"),
            "X": Pin("X", "output", function="(A^B)", timings=timings)}
    lib = library(vdd, {})
    lib.cells = {XOR: Cell(XOR, 1.0, pins)}
    return lib




def test_the_specifications_form_reads_the_nominal_group_its_key_names():
    nominal = when_library(1.2)
    model = FixedModel(FIT_TAUS)
    state = scale.ArcModel(Arc(XOR, "A", "X", (("B", False),), "positive_unate"), {})
    rho = 1.3 * 150.0
    for when, off_ns in WHEN_OFFSET_NS.items():
        got = spec_form.spec_value(model, nominal, state, "fall", "delay", 0.3, 4e-9 * rho, 7e-15, 1.3, ("A", when))
        # cell_fall at 4 ns (fraction 0.25 of 3..7 ns), 7 fF (fraction 0.5 of 4..10 fF), plus the group's offset
        expected = rho * (bilinear(3.3, 4.2, 4.7, 6.0, 0.25, 0.5) + off_ns) * 1e-9
        assert got == pytest.approx(expected, rel=1e-12), when
    with pytest.raises(scale.ScaleError, match="0 timing groups related to A when C"):
        spec_form.spec_value(model, nominal, state, "fall", "delay", 0.3, 1e-9, 7e-15, 1.3, ("A", "C"))




# --- how each timing group of a reference cell is carried (scaled_library.cell_groups) ---------------

def reference_cell(name: str) -> Cell:
    """A reference cell as this project writes it: the kit's function and pins, and the timing groups
    characterize.arcs derives from the function and the kit netlist (no tables: cell_groups reads
    none)."""
    from pisublib.characterize.arcs import arc_states, timing_arcs
    from pisublib.characterize.library import state_network
    from pisublib.kit.netlist import read_subckt

    view = header.cell_view(header.shipped_library(), name)
    sub = read_subckt(paths.stdcell_spice(), name)
    groups = timing_arcs(arc_states(name, view.function, list(view.inputs), view.output),
                         lambda a: state_network(sub, a))
    pins = {p: Pin(p, "input") for p in view.inputs}
    pins[view.output] = Pin(view.output, "output", function=view.function,
                            timings=[Timing(g.pin, g.sense, "combinational", g.when) for g in groups])
    return Cell(name, 1.0, pins)


def kit_model(**kwargs) -> FixedModel:
    """The kit netlist for the drive paths (the arc classes)."""
    return FixedModel({}, netlist=paths.stdcell_spice(), **kwargs)


def summary(groups) -> list[tuple]:
    """(key, sense, the side of the state whose model carries it, parts) of each group of one state
    or of parts; a group carried by several states' models gives their sides as a tuple."""
    def sides(gs):
        if not gs.models:
            return None
        return gs.models[0].arc.side if len(gs.models) == 1 else tuple(am.arc.side for am in gs.models)
    return [(gs.key, gs.group.sense, sides(gs), gs.parts) for gs in groups]


def test_xor2_when_groups_are_carried_by_their_state_and_the_non_unate_one_is_their_worst():
    got = summary(scaled_library.cell_groups(kit_model(), reference_cell(XOR)))
    assert got == [(("A", "!B"), "positive_unate", (("B", False),), ()),
                   (("A", "B"), "negative_unate", (("B", True),), ()),
                   (("A", ""), "non_unate", None, (("A", "!B"), ("A", "B"))),
                   (("B", "!A"), "positive_unate", (("A", False),), ()),
                   (("B", "A"), "negative_unate", (("A", True),), ()),
                   (("B", ""), "non_unate", None, (("B", "!A"), ("B", "A")))]


def test_a21oi_b1_unconditioned_group_is_the_worst_of_its_three_when_groups():
    got = summary(scaled_library.cell_groups(kit_model(), reference_cell("sg13g2_a21oi_1")))
    whens = [k[1] for k, _, side, _ in got if k[0] == "B1" and side is not None]
    assert len(whens) == 3
    assert (("B1", ""), "negative_unate", None, tuple(("B1", w) for w in whens)) in got
    assert [(k, side) for k, _, side, _ in got if k[0] in ("A1", "A2")] == [
        (("A1", ""), (("A2", True), ("B1", False))), (("A2", ""), (("A1", True), ("B1", False)))]


def test_mux2_data_pins_are_carried_by_each_of_their_states_models():
    got = summary(scaled_library.cell_groups(kit_model(), reference_cell("sg13g2_mux2_1")))
    assert (("A0", ""), "positive_unate", ((("A1", False), ("S", False)), (("A1", True), ("S", False))), ()) in got
    assert (("A1", ""), "positive_unate", ((("A0", False), ("S", True)), (("A0", True), ("S", True))), ()) in got
    assert (("S", ""), "non_unate", None, (("S", "(!A0 * A1)"), ("S", "(A0 * !A1)"))) in got




def test_expected_keys_are_every_group_and_output_edge_of_the_references():
    refs = [scale.Reference(v, library(v, {})) for v in (0.2, 0.3)]
    refs[-1].lib.cells = {XOR: reference_cell(XOR), "sg13g2_buf_8": reference_cell("sg13g2_buf_8")}
    got = scaled_library.expected_keys(refs)
    groups = {(XOR, "A", "!B"), (XOR, "A", "B"), (XOR, "A", ""), (XOR, "B", "!A"), (XOR, "B", "A"), (XOR, "B", ""),
              ("sg13g2_buf_8", "A", "")}
    assert got == {(*g, e) for g in groups for e in ("rise", "fall")}




# --- the load floor: where the model's delays change sign (scaled_library.model_floor) ---------------

LOAD_INDEX = (1e-15, 2e-15, 4e-15, 8e-15)
SLEW_INDEX = (1e-9, 4e-9, 16e-9)
FLOOR_GRID = Grid("T_{}", SLEW_INDEX, LOAD_INDEX)


def carried(am: scale.ArcModel, when: str | None = None, sense: str = "negative_unate") -> scaled_library.GroupScale:
    """A timing group of one state, written from that state's tables."""
    group = TimingArc(am.arc.cell, am.arc.pin, am.arc.output, sense, when, (am.arc,))
    return scaled_library.GroupScale(group, Timing(am.arc.pin, sense, "combinational", when), (am,))


def crossing_nodes(zero: dict, other_slews: float = -1.0) -> FakeNodes:
    """Delays at the largest input transition = load - zero[(pin, output edge)] (positive above that
    load; 1 fF below the first load where not given); other_slews at every other input transition."""
    def by(arc, out_edge, quantity, slews, loads):
        z = zero.get((arc.pin, out_edge), 0.0)
        rows = [loads - z if s == SLEW_INDEX[-1] else np.full(len(loads), other_slews) for s in slews]
        return np.asarray(rows) if quantity == "delay" else np.ones((len(slews), len(loads)))
    return FakeNodes(by)


PIN_A = carried(scale.ArcModel(Arc("sg13g2_nand2_1", "A", "Y", (("B", True),), "negative_unate"), {}))
PIN_B = carried(scale.ArcModel(Arc("sg13g2_nand2_1", "B", "Y", (("A", True),), "negative_unate"), {}))


def test_floor_probe_loads_hold_every_index_load_and_split_each_interval_geometrically():
    loads = scaled_library.floor_probe_loads(LOAD_INDEX)
    steps = 2 ** scaled_library.FLOOR_DEPTH
    assert len(loads) == (len(LOAD_INDEX) - 1) * steps + 1
    for k, c in enumerate(LOAD_INDEX):
        assert loads[k * steps] == pytest.approx(c, rel=1e-12)
    ratios = loads[1:] / loads[:-1]
    assert np.allclose(ratios, 2.0 ** (1 / steps), rtol=1e-9)        # every interval doubles here


@pytest.mark.parametrize("delays, start", [([1, 2, 3], 0), ([-1, 2, 3], 1), ([1, -2, 3, 4], 2), ([1, 2, 0], 3),
                                           ([-1, -2, -3], 3), ([0, 1, 1], 1)])
def test_positive_from_is_the_start_of_the_last_positive_run(delays, start):
    assert scaled_library.positive_from(np.asarray(delays, dtype=float)) == start


def test_the_floor_is_the_first_probe_load_above_the_sign_change():
    nodes = crossing_nodes({("A", "fall"): 2.5e-15})
    floor = scaled_library.model_floor(nodes, [PIN_A], 0.25, FLOOR_GRID, TH)
    probes = scaled_library.floor_probe_loads(LOAD_INDEX)
    assert floor == pytest.approx(min(c for c in probes if c > 2.5e-15), rel=1e-12)
    assert all(call[3] == (SLEW_INDEX[-1],) for call in nodes.calls)      # the largest input transition only


@pytest.mark.parametrize("zero", [{("A", "fall"): 2.5e-15, ("B", "fall"): 5.5e-15},
                                  {("A", "fall"): 5.5e-15, ("B", "fall"): 2.5e-15},
                                  {("A", "rise"): 5.5e-15, ("A", "fall"): 2.5e-15},
                                  {("A", "rise"): 2.5e-15, ("A", "fall"): 5.5e-15}])
@pytest.mark.parametrize("order", [0, 1])
def test_the_floor_over_groups_and_edges_is_the_greatest_in_either_order(zero, order):
    groups = [PIN_A, PIN_B] if order == 0 else [PIN_B, PIN_A]
    floor = scaled_library.model_floor(crossing_nodes(zero), groups, 0.25, FLOOR_GRID, TH)
    probes = scaled_library.floor_probe_loads(LOAD_INDEX)
    assert floor == pytest.approx(min(c for c in probes if c > 5.5e-15), rel=1e-12)


def test_a_group_over_two_states_floors_on_the_later_crossing_in_either_order():
    a1 = Arc("sg13g2_mux2_1", "A0", "X", (("A1", False), ("S", False)), "positive_unate")
    a2 = Arc("sg13g2_mux2_1", "A0", "X", (("A1", True), ("S", False)), "positive_unate")
    zeros = {a1.side: 1.5e-15, a2.side: 6.5e-15}

    def by(arc, out_edge, quantity, slews, loads):
        return np.asarray([loads - zeros[arc.side]] * len(slews))
    probes = scaled_library.floor_probe_loads(LOAD_INDEX)
    for states in ((a1, a2), (a2, a1)):
        group = TimingArc("sg13g2_mux2_1", "A0", "X", "positive_unate", None, states)
        gs = scaled_library.GroupScale(group, Timing("A0", "positive_unate", "combinational"),
                                       tuple(scale.ArcModel(a, {}) for a in states))
        floor = scaled_library.model_floor(FakeNodes(by), [gs], 0.25, FLOOR_GRID, TH)
        assert floor == pytest.approx(min(c for c in probes if c > 6.5e-15), rel=1e-12)


def test_no_floor_when_the_largest_load_is_not_positive():
    assert scaled_library.model_floor(crossing_nodes({("A", "fall"): 8e-15}), [PIN_A], 0.25, FLOOR_GRID, TH) is None
    just_under = crossing_nodes({("A", "fall"): 8e-15 * (1 - 1e-9)})
    assert scaled_library.model_floor(just_under, [PIN_A], 0.25, FLOOR_GRID, TH) == pytest.approx(8e-15, rel=1e-12)


def test_a_floor_is_inserted_into_its_familys_loads_once_and_names_the_size():
    grid = scaled_library.with_floors(FLOOR_GRID, [3e-15, 1e-15, 3e-15, 4e-15])
    assert grid.loads == (1e-15, 2e-15, 3e-15, 4e-15, 8e-15)
    assert grid.template == "T_5" and grid.slews == SLEW_INDEX
    assert scaled_library.with_floors(FLOOR_GRID, []).loads == LOAD_INDEX


# --- the written tables (scaled_library.group_arcs) ----------------------------------------------------

# Per state (the side of mux2 A0's two states); neither state is the greater everywhere
STATE_TABLES = {(("A1", False), ("S", False)): np.array([[1.0, 5.0], [3.0, 2.0]]),
                (("A1", True), ("S", False)): np.array([[2.0, 4.0], [3.5, 1.0]])}
STATE_WORST = np.array([[2.0, 5.0], [3.5, 2.0]])
GRID2 = Grid("T2", (1e-9, 2e-9), (1e-15, 2e-15))


def kind_nodes(tables_of) -> FakeNodes:
    """Tables tables_of(arc) times the kind's factor (ns), each kind its own."""
    def by(arc, out_edge, quantity, slews, loads):
        return tables_of(arc) * KIND_SCALE[scale.table_kind(quantity, out_edge)] * 1e-9
    return FakeNodes(by)


@pytest.mark.parametrize("order", [0, 1])
def test_a_group_over_several_states_is_their_greatest_at_each_point_in_either_order(order):
    """mux2 A0's group (no when groups of its own): each state's tables, the greater at each point."""
    groups = [gs for gs in scaled_library.cell_groups(kit_model(), reference_cell("sg13g2_mux2_1"))
              if gs.key == ("A0", "")]
    (gs,) = groups
    if order:
        gs = scaled_library.GroupScale(gs.group, gs.timing, gs.models[::-1])
    nodes = kind_nodes(lambda arc: STATE_TABLES[arc.side])
    (arc,) = scaled_library.group_arcs(nodes, [gs], 0.25, GRID2, TH)
    for kind, k in KIND_SCALE.items():
        assert np.allclose(arc.tables[kind].values, STATE_WORST * k * 1e-9, rtol=1e-12, atol=0)
    # each state was solved for each output edge, with the input edge its sense gives, on the grid
    assert sorted((c[0].side, c[1]) for c in nodes.calls) == sorted((s, e) for s in STATE_TABLES
                                                                     for e in ("rise", "fall"))
    assert all(c[3] == GRID2.slews and c[4] == GRID2.loads and c[2] == 0.25 for c in nodes.calls)


def test_the_input_edge_follows_the_states_sense():
    neg = carried(scale.ArcModel(Arc(XOR, "A", "X", (("B", True),), "negative_unate"), {}), "B")
    pos = carried(scale.ArcModel(Arc(XOR, "A", "X", (("B", False),), "positive_unate"), {}), "!B", "positive_unate")
    for gs, pairs in ((neg, {("rise", "fall"), ("fall", "rise")}), (pos, {("rise", "rise"), ("fall", "fall")})):
        seen = []

        def by(arc, out_edge, quantity, slews, loads, seen=seen):
            seen.append(out_edge)
            return np.ones((len(slews), len(loads)))
        nodes = FakeNodes(by)
        scaled_library.group_arcs(nodes, [gs], 0.25, GRID2, TH)
        assert {(c[1], scale.input_edge(gs.models[0].arc.sense, c[1])) for c in nodes.calls} == pairs


# Per group key; neither when group is the greater everywhere
PART_TABLES = {("A", "!B"): np.array([[1.0, 5.0], [3.0, 2.0]]),
               ("A", "B"): np.array([[2.0, 4.0], [3.5, 1.0]])}
PART_WORST = [[2.0, 5.0], [3.5, 2.0]]


def xor_groups(parts_order: int) -> list[scaled_library.GroupScale]:
    pos = carried(scale.ArcModel(Arc(XOR, "A", "X", (("B", False),), "positive_unate"), {}), "!B", "positive_unate")
    neg = carried(scale.ArcModel(Arc(XOR, "A", "X", (("B", True),), "negative_unate"), {}), "B")
    parts = (pos.key, neg.key) if parts_order == 0 else (neg.key, pos.key)
    group = TimingArc(XOR, "A", "X", "non_unate", None, (pos.group.states[0], neg.group.states[0]))
    worst = scaled_library.GroupScale(group, Timing("A", "non_unate", "combinational"), (), parts)
    return [pos, neg, worst]


def xor_nodes() -> FakeNodes:
    return kind_nodes(lambda arc: PART_TABLES[("A", "B" if dict(arc.side)["B"] else "!B")])


@pytest.mark.parametrize("parts_order", [0, 1])
@pytest.mark.parametrize("groups_order", [0, 1])
def test_a_group_over_when_groups_is_their_greatest_at_each_point_in_either_order(parts_order, groups_order):
    groups = xor_groups(parts_order)
    if groups_order:
        groups = groups[::-1]                 # the worst first, before the groups it is made of
    arcs = scaled_library.group_arcs(xor_nodes(), groups, 0.25, GRID2, TH)
    by_when = {a.when: a for a in arcs}
    assert [a.when for a in arcs] == [gs.group.when for gs in groups]
    assert (by_when[None].related_pin, by_when[None].timing_sense) == ("A", "non_unate")
    for kind, k in KIND_SCALE.items():
        assert np.allclose(by_when[None].tables[kind].values, np.asarray(PART_WORST) * k * 1e-9, rtol=1e-12, atol=0)
        assert np.allclose(by_when["!B"].tables[kind].values, PART_TABLES[("A", "!B")] * k * 1e-9, rtol=1e-12, atol=0)
        assert np.allclose(by_when["B"].tables[kind].values, PART_TABLES[("A", "B")] * k * 1e-9, rtol=1e-12, atol=0)
        t = by_when[None].tables[kind]
        assert (t.template, t.index_1, t.index_2) == ("T2", [1e-9, 2e-9], [1e-15, 2e-15])


def test_a_group_over_a_when_group_the_cell_lacks_is_refused():
    pos, _, worst = xor_groups(0)
    with pytest.raises(scale.ScaleError, match=r"when groups \[\('A', 'B'\)\] are not in the cell"):
        scaled_library.group_arcs(xor_nodes(), [pos, worst], 0.25, GRID2, TH)


class RefusingModel(FixedModel):
    """A model that cannot describe mux2 A0's second state."""

    def arc_model(self, arc):
        if arc.pin == "A0" and dict(arc.side)["A1"]:
            raise stack.ModelError(f"{arc.label}: a made-up refusal")
        return super().arc_model(arc)


def test_a_cell_whose_groups_cannot_be_modelled_is_left_out_naming_why():
    ref = scale.Reference(0.3, library(0.3, {}))
    ref.lib.cells = {"sg13g2_mux2_1": reference_cell("sg13g2_mux2_1")}
    model = RefusingModel({}, netlist=paths.stdcell_spice())
    decision = scaled_library.cell_floor(model, crossing_nodes({}), ref, "sg13g2_mux2_1", 0.25, FLOOR_GRID, TH)
    assert decision.floor is None and "a made-up refusal" in decision.reason


# --- the written grid -------------------------------------------------------------------------------

# the kit's netlist gives slew_factor its sg13g2_inv_1 arc; these taus give the factor from 0.3 V to
# 0.25 V: sqrt((2.0 / 1.0) (2.5 / 1.0)) = sqrt(5)
TAUS = {("fall", 0.3): 1.0, ("fall", 0.25): 2.0, ("rise", 0.3): 1.0, ("rise", 0.25): 2.5}
GRID_LOADS = (1e-15, 4e-15, 10e-15)
BUF_LOADS = (1e-15, 0.3e-12, 2.4e-12)          # a cell of its own load index, as sg13g2_buf_8's
BUF = "sg13g2_buf_8"


def template(name: str, slews, loads) -> TableTemplate:
    return TableTemplate(name, "input_net_transition", "total_output_net_capacitance",
                         np.asarray(slews, dtype=float), np.asarray(loads, dtype=float))


def family_library(vdd: float, templates: dict[str, TableTemplate]) -> Library:
    """A reference whose cells (name -> its template) each hold one timing group on that template."""
    cells = {}
    for name, t in templates.items():
        tables = {kind: Table(kind, t.name, t.variable_1, t.variable_2, t.index_1, t.index_2,
                              np.ones((len(t.index_1), len(t.index_2))))
                  for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        pins = {"A": Pin("A", "input", capacitance=2e-15),
                "Y": Pin("Y", "output", function="!A", timings=[Timing("A", "negative_unate", "combinational",
                                                                      tables=tables)])}
        cells[name] = Cell(name, 1.0, pins)
    lib = library(vdd, {}, templates={t.name: t for t in templates.values()})
    lib.cells = cells
    return lib


def test_the_base_grid_is_the_references_loads_and_its_input_transitions_times_the_factor():
    ref = scale.Reference(0.3, family_library(0.3, {CELL: template("TIMING_DELAY_3x3_0p30V", SLEWS, GRID_LOADS),
                                                     BUF: template("TIMING_DELAY_3x3_0p30V_2p4pF", SLEWS, BUF_LOADS)}))
    model = FixedModel(TAUS, netlist=paths.stdcell_spice())
    small = scaled_library.base_grid(model, ref, 0.25, "0p25V", CELL)
    big = scaled_library.base_grid(model, ref, 0.25, "0p25V", BUF)
    assert small.slews == pytest.approx(tuple(SLEWS * 5 ** 0.5), rel=1e-12) and small.loads == GRID_LOADS
    assert big.loads == BUF_LOADS and big.slew_factor == pytest.approx(5 ** 0.5, rel=1e-12)
    assert scaled_library.with_floors(small, []).template == "TIMING_DELAY_3x3_0p25V"
    assert scaled_library.with_floors(big, [2e-15]).template == "TIMING_DELAY_3x4_0p25V_2p4pF"


def test_a_cell_on_two_templates_or_an_undefined_one_is_refused():
    lib = family_library(0.3, {CELL: template("T", SLEWS, GRID_LOADS)})
    lib.templates = {}
    with pytest.raises(scale.ScaleError, match="uses templates"):
        scaled_library.cell_template(lib, CELL)


# --- references, domain, the fitted reference -------------------------------------------------------

def header_file(tmp_path: Path, vdd: float, name: str = "ref") -> Path:
    text = PROJECT_HEADER.replace("1p20V", f"{vdd:.2f}".replace(".", "p") + "V").replace("nom_voltage : 1.2",
                                                                                           f"nom_voltage : {vdd:g}")
    path = tmp_path / f"{name}.lib"
    path.write_text(text)
    return path


def test_one_reference_is_enough_and_none_or_two_at_one_supply_are_refused(tmp_path):
    (one,) = scale.read_references([header_file(tmp_path, 0.3)], "mos_tt")
    assert one.vdd == pytest.approx(0.3)
    with pytest.raises(scale.ScaleError, match="one reference or more at distinct supplies"):
        scale.read_references([], "mos_tt")
    with pytest.raises(scale.ScaleError, match="one reference or more at distinct supplies"):
        scale.read_references([header_file(tmp_path, 0.3, "a"), header_file(tmp_path, 0.3, "b")], "mos_tt")
    with pytest.raises(scale.ScaleError, match="a reference of mos_tt, not mos_ss"):
        scale.read_references([header_file(tmp_path, 0.3)], "mos_ss")


@pytest.mark.parametrize("supplies", [(0.2, 0.3), (0.3, 0.2)])
def test_the_fitted_reference_is_the_one_nearest_the_supply_in_either_order(supplies):
    refs = [scale.Reference(v, None) for v in supplies]
    assert scaled_library.fitted_reference(refs, 0.26).vdd == 0.3
    assert scaled_library.fitted_reference(refs, 0.24).vdd == 0.2


def inv_sets(vth_n: float, vth_p: float) -> stack.DeviceSets:
    """Parameter sets for sg13g2_inv_1's two transistors (by their device keys) with the Vth0s given."""
    from pisublib.kit.netlist import read_subckt

    sub = read_subckt(paths.stdcell_spice(), CELL)
    sets = {}
    for t in sub.transistors:
        vth = vth_n if t.model == stack.NMOS else vth_p
        sets[stack.device_of(t).key] = Params(1e-7, 1.4, vth, 0.05, 0.1, 0.0257)
    return stack.DeviceSets(sets, "mos_tt")


def domain_of(vth_n: float, vth_p: float, box_vgs) -> scale.Domain:
    model = FixedModel({}, sets=inv_sets(vth_n, vth_p), box_vgs=box_vgs, netlist=paths.stdcell_spice())
    return scale.scale_domain(model, [CELL])


def test_domain_refuses_just_past_each_end_and_accepts_the_ends():
    domain = scale.Domain(0.1, 0.28, ("made-up reasons",))
    for vdd in (0.1, 0.28, 0.2):
        domain.check(vdd)
    for vdd in (0.1 - 1e-9, 0.28 + 1e-9):
        with pytest.raises(scale.ScaleError, match="outside scale's domain 0.1-0.28 V"):
            domain.check(vdd)


def test_domain_top_is_below_the_least_vth0_of_the_cells_sets_in_either_order():
    assert domain_of(0.29, 0.35, (0.05, 0.4)).hi == pytest.approx(0.289, abs=1e-12)
    assert domain_of(0.35, 0.29, (0.05, 0.4)).hi == pytest.approx(0.289, abs=1e-12)
    assert domain_of(0.45, 0.40, (0.05, 0.27)).hi == pytest.approx(0.27, abs=1e-12)
    assert domain_of(0.45, 0.40, (0.07, 0.4)).lo == pytest.approx(0.07, abs=1e-12)
    assert "sg13_lv_pmos" in " ".join(domain_of(0.35, 0.29, (0.05, 0.4)).reasons)


def test_domain_ignores_sets_no_cell_uses_and_refuses_a_cell_without_its_set():
    sets = inv_sets(0.40, 0.41)
    sets.params["an_unused_length_variant"] = Params(1e-7, 1.4, 0.10, 0.05, 0.1, 0.0257)
    model = FixedModel({}, sets=sets, box_vgs=(0.05, 0.3), netlist=paths.stdcell_spice())
    assert scale.scale_domain(model, [CELL]).hi == pytest.approx(0.3, abs=1e-12)
    with pytest.raises(scale.ScaleError, match="sg13g2_buf_8: transistor .* has no parameter set"):
        scale.scale_domain(model, [CELL, "sg13g2_buf_8"])
    with pytest.raises(scale.ScaleError, match="no cell to scale"):
        scale.scale_domain(model, [])


# --- the supply lists -----------------------------------------------------------------------------

def makefile_scale_supplies() -> tuple[float, ...]:
    text = (ROOT / "Makefile").read_text()
    m = re.search(r"^SCALE_SUPPLIES\s*:?=\s*(.+)$", text, re.MULTILINE)
    assert m is not None, "the Makefile sets no SCALE_SUPPLIES"
    return tuple(float(v) for v in m.group(1).split())


def test_makefile_supplies_are_the_gate_supplies():
    assert makefile_scale_supplies() == tuple(scale_job.GATE_SUPPLIES)


def test_no_gate_or_check_supply_is_the_references_and_the_gate_reaches_0p20_v():
    """The leave-out check runs at the gate's supplies too, at other positions (the position lists'
    fractions are disjoint: test_leave_out_positions_are_not_the_gates); the reference's supply, the
    one the capacitances are fitted at, is never judged."""
    check, gate = set(scale_job.CHECK_SUPPLIES), set(scale_job.GATE_SUPPLIES)
    assert scale_job.REFERENCE_SUPPLY not in check | gate
    assert gate <= check and {0.20, 0.22, 0.25, 0.28} <= gate
    assert scale_job.SAMPLE_SUPPLY in gate


# --- the record of a library written over families -----------------------------------------------------

def test_the_record_names_every_familys_grid_and_each_cells_template_and_floor():
    from pisublib.liberty.data import LibraryData, OperatingPoint

    small = Grid("TIMING_DELAY_3x3_0p25V", (1e-9, 2e-9, 3e-9), GRID_LOADS, 2.0)
    big = Grid("TIMING_DELAY_3x3_0p25V_2p4pF", (1e-9, 2e-9, 3e-9), BUF_LOADS, 2.0)
    cells = [scaled_library.CellScale(CELL, GRID_LOADS[1], "", small), scaled_library.CellScale(BUF, BUF_LOADS[2], "", big),
             scaled_library.CellScale("sg13g2_nor2_1", None, "no load qualifies", small)]
    data = LibraryData("L", OperatingPoint("L", 1.0, 25.0, 0.25), [])
    result = scaled_library.ScaleResult(data, cells, 2.0, {small.template: small, big.template: big},
                                        scale.Domain(0.2, 0.28, ("r",)), "ref.lib")
    record = result.record()
    assert [g["template"] for g in record["grids"]] == [small.template, big.template]
    assert record["grids"][1]["loads"] == list(BUF_LOADS) and record["grids"][0]["slews"] == list(small.slews)
    assert record["cells"] == [
        dict(cell=CELL, template=small.template, floor=GRID_LOADS[1], left_out=False, reason=""),
        dict(cell=BUF, template=big.template, floor=BUF_LOADS[2], left_out=False, reason=""),
        dict(cell="sg13g2_nor2_1", template=small.template, floor=None, left_out=True, reason="no load qualifies")]
    assert record["reference"] == "ref.lib" and "grid" not in record


def ramp_nodes(ratio: dict) -> FakeNodes:
    """Delays at the largest input transition = ratio[(pin, output edge)](load) times the input ramp's
    full time; 1 elsewhere."""
    from pisublib.characterize.measure import ramp_full_time

    def by(arc, out_edge, quantity, slews, loads):
        in_edge = scale.input_edge(arc.sense, out_edge)
        f = ratio.get((arc.pin, out_edge), lambda c: np.ones_like(c))
        return np.asarray([f(loads) * ramp_full_time(s, in_edge, TH) for s in slews])
    return FakeNodes(by)


def linear_ratio(at_zero: float, at_margin: float, vdd: float = 0.25):
    """A delay over the ramp that is 0 at load at_zero and FLOOR_MARGIN / vdd at load at_margin, linear."""
    m = scaled_library.FLOOR_MARGIN / vdd
    return lambda c: m * (c - at_zero) / (at_margin - at_zero)


def test_the_floor_is_where_every_delay_reaches_the_margin_of_the_ramp():
    probes = scaled_library.floor_probe_loads(LOAD_INDEX)
    nodes = ramp_nodes({("A", "fall"): linear_ratio(1.5e-15, 3e-15), ("B", "rise"): linear_ratio(2e-15, 5e-15)})
    for groups in ([PIN_A, PIN_B], [PIN_B, PIN_A]):
        floor = scaled_library.model_floor(nodes, groups, 0.25, FLOOR_GRID, TH)
        assert floor == pytest.approx(min(c for c in probes if c >= 5e-15 * (1 - 1e-12)), rel=1e-9)


@pytest.mark.parametrize("factor, reached", [(1.0 + 1e-6, False), (1.0 - 1e-6, True)])
def test_the_margin_just_past_the_largest_load_or_just_inside(factor, reached):
    """The delay reaches FLOOR_MARGIN at the largest load times factor: just past it the margin is
    not reached and the floor is where the delay turns positive; just inside, the largest load."""
    nodes = ramp_nodes({("A", "fall"): linear_ratio(2e-15, 8e-15 * factor)})
    floor = scaled_library.model_floor(nodes, [PIN_A], 0.25, FLOOR_GRID, TH)
    probes = scaled_library.floor_probe_loads(LOAD_INDEX)
    expected = 8e-15 if reached else min(c for c in probes if c > 2e-15)
    assert floor == pytest.approx(expected, rel=1e-9)


def test_a_state_that_never_reaches_the_margin_does_not_set_the_floor_in_either_order():
    probes = scaled_library.floor_probe_loads(LOAD_INDEX)
    never = lambda c: 0.2 * scaled_library.FLOOR_MARGIN / 0.25 * np.ones_like(c)   # positive, below the margin
    nodes = ramp_nodes({("A", "fall"): never, ("B", "fall"): linear_ratio(1.5e-15, 3e-15)})
    for groups in ([PIN_A, PIN_B], [PIN_B, PIN_A]):
        floor = scaled_library.model_floor(nodes, groups, 0.25, FLOOR_GRID, TH)
        assert floor == pytest.approx(min(c for c in probes if c >= 3e-15 * (1 - 1e-12)), rel=1e-9)


# --- scale_library end to end on a fake node model ------------------------------------------------------

def test_scale_library_inserts_each_floor_into_its_family_and_declares_it(monkeypatch):
    ref = scale.Reference(0.3, family_library(0.3, {CELL: template("TIMING_DELAY_3x3_0p30V", SLEWS, GRID_LOADS)}))
    model = FixedModel(TAUS, sets=inv_sets(0.40, 0.41), box_vgs=(0.05, 0.4), netlist=paths.stdcell_spice())
    nodes = ramp_nodes({("A", "rise"): linear_ratio(1.5e-15, 2.5e-15), ("A", "fall"): linear_ratio(1e-15, 2e-15)})
    params = {"corner": "mos_tt", "temperature_c": 25.0}
    result = scaled_library.scale_library(model, nodes, params, Path("p.json"), project_library(), [ref], 0.25, TH)
    (decision,) = result.cells
    probes = scaled_library.floor_probe_loads(GRID_LOADS)
    floor = min(c for c in probes if c >= 2.5e-15 * (1 - 1e-12))
    assert decision.floor == pytest.approx(floor, rel=1e-12)
    (grid,) = result.grids.values()
    assert grid.loads == (1e-15, decision.floor, 4e-15, 10e-15) and grid.template == "TIMING_DELAY_3x4_0p25V"
    (cell,) = result.data.cells
    out = next(p for p in cell.pins if p.direction == "output")
    assert out.min_capacitance == decision.floor and out.max_capacitance == 10e-15
    assert all(list(t.index_2) == list(grid.loads) for a in out.arcs for t in a.tables.values())
    pin = next(p for p in cell.pins if p.direction == "input")
    assert pin.capacitance == 2e-15 and pin.max_transition == pytest.approx(grid.slews[-1])
    assert "node equations" in result.data.comment and result.reference == "<fake 0.3 V>"
    # an arc on the leave-out list is not written, the rest is
    kept = scaled_library.scale_library(model, nodes, params, Path("p.json"), project_library(), [ref], 0.25, TH,
                                        {(CELL, "A", "", "rise")})
    (arc,) = next(p for p in kept.data.cells[0].pins if p.direction == "output").arcs
    assert set(arc.tables) == {"cell_fall", "fall_transition"}


def test_scale_library_refuses_a_supply_outside_the_domain():
    ref = scale.Reference(0.3, family_library(0.3, {CELL: template("TIMING_DELAY_3x3_0p30V", SLEWS, GRID_LOADS)}))
    model = FixedModel(TAUS, sets=inv_sets(0.30, 0.41), box_vgs=(0.05, 0.4), netlist=paths.stdcell_spice())
    with pytest.raises(scale.ScaleError, match="outside scale's domain 0.05-0.299 V"):
        scaled_library.scale_library(model, ramp_nodes({}), {"corner": "mos_tt", "temperature_c": 25.0},
                                     Path("p.json"), project_library(), [ref], 0.2995, TH)
