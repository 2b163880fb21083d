"""The CV/I model (models.stack, the Model of models.scale) on every arc state of the seven cells:
sg13g2_inv_1, nand2_1, nor2_1, a21oi_1, mux2_1, xor2_1 and buf_8 of the kit netlist, no ngspice.

An arc state is a pin with the full state of its side inputs, as
pisublib.characterize.arcs.Arc(cell, pin, output, side, sense) holds it. Parameter sets are made
up (one a device type, scaled by width where a test needs sizes apart); the closed forms and
Eq. (10) of the reference paper on sub-threshold delay variability of NMOS and PMOS stacks
(sections 2.1 and 2.2) are written out in the tests that check them.
"""
from __future__ import annotations

import itertools
import math

import pytest

from pisublib.characterize.arcs import Arc
from pisublib.extract.model import Params
from pisublib.kit import header, paths
from pisublib.kit.functions import evaluate, parse_function
from pisublib.kit.netlist import Subckt, Transistor, read_subckt
from pisublib.models import scale, stack

VDD = 0.25
NMOS_SET = Params(i0=2.0e-7, m=1.35, vth0=0.42, eta=0.07, gamma=0.12, vt=0.0257)
PMOS_SET = Params(i0=6.0e-8, m=1.52, vth0=0.37, eta=0.05, gamma=0.20, vt=0.0257)

SINGLE_N, SINGLE_P = "single NMOS", "single PMOS"
PAR_N, PAR_P = "one of two parallel NMOS", "one of two parallel PMOS"
SER_N, SER_P = "two series NMOS", "two series PMOS"
SER_P_SWITCHING_PAIR = "two series PMOS, the switching one with a parallel partner"
SER_P_OTHER_ON = "two series PMOS, the other with a parallel partner on"
SER_P_OTHER_OFF = "two series PMOS, the other with a parallel partner off"

# (cell, pin, side state) -> (sense, class of the rising output, class of the falling output)
STATES = {
    ("sg13g2_inv_1", "A", ()): ("negative_unate", SINGLE_P, SINGLE_N),
    ("sg13g2_nand2_1", "A", (("B", True),)): ("negative_unate", PAR_P, SER_N),
    ("sg13g2_nand2_1", "B", (("A", True),)): ("negative_unate", PAR_P, SER_N),
    ("sg13g2_nor2_1", "A", (("B", False),)): ("negative_unate", SER_P, PAR_N),
    ("sg13g2_nor2_1", "B", (("A", False),)): ("negative_unate", SER_P, PAR_N),
    ("sg13g2_a21oi_1", "A1", (("A2", True), ("B1", False))): ("negative_unate", SER_P_SWITCHING_PAIR, SER_N),
    ("sg13g2_a21oi_1", "A2", (("A1", True), ("B1", False))): ("negative_unate", SER_P_SWITCHING_PAIR, SER_N),
    ("sg13g2_a21oi_1", "B1", (("A1", False), ("A2", False))): ("negative_unate", SER_P_OTHER_ON, SINGLE_N),
    ("sg13g2_a21oi_1", "B1", (("A1", False), ("A2", True))): ("negative_unate", SER_P_OTHER_OFF, SINGLE_N),
    ("sg13g2_a21oi_1", "B1", (("A1", True), ("A2", False))): ("negative_unate", SER_P_OTHER_OFF, SINGLE_N),
    ("sg13g2_mux2_1", "A0", (("A1", False), ("S", False))): ("positive_unate", SINGLE_P + " after one stage",
                                                              SINGLE_N + " after one stage"),
    ("sg13g2_mux2_1", "A0", (("A1", True), ("S", False))): ("positive_unate", SINGLE_P + " after one stage",
                                                             SINGLE_N + " after one stage"),
    ("sg13g2_mux2_1", "A1", (("A0", False), ("S", True))): ("positive_unate", SINGLE_P + " after one stage",
                                                             SINGLE_N + " after one stage"),
    ("sg13g2_mux2_1", "A1", (("A0", True), ("S", True))): ("positive_unate", SINGLE_P + " after one stage",
                                                            SINGLE_N + " after one stage"),
    ("sg13g2_mux2_1", "S", (("A0", False), ("A1", True))): ("positive_unate", SINGLE_P + " after two stages",
                                                             SINGLE_N + " after two stages"),
    ("sg13g2_mux2_1", "S", (("A0", True), ("A1", False))): ("negative_unate", SINGLE_P + " after two stages",
                                                             SINGLE_N + " after two stages"),
    ("sg13g2_xor2_1", "A", (("B", False),)): ("positive_unate", SER_P_OTHER_OFF + " after one stage",
                                              SINGLE_N + " after one stage"),
    ("sg13g2_xor2_1", "A", (("B", True),)): ("negative_unate", SER_P_SWITCHING_PAIR, SER_N),
    ("sg13g2_xor2_1", "B", (("A", False),)): ("positive_unate", SER_P_OTHER_OFF + " after one stage",
                                              SINGLE_N + " after one stage"),
    ("sg13g2_xor2_1", "B", (("A", True),)): ("negative_unate", SER_P_SWITCHING_PAIR, SER_N),
    ("sg13g2_buf_8", "A", ()): ("positive_unate", SINGLE_P + " after one stage", SINGLE_N + " after one stage"),
}
CELLS = sorted({cell for cell, _, _ in STATES})


def kit_cell(name: str) -> Subckt:
    return read_subckt(paths.stdcell_spice(), name)


def output_of(cell: str) -> str:
    return "Y" if cell in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1") else "X"


def state_arc(cell: str, pin: str, side: tuple) -> Arc:
    return Arc(cell, pin, output_of(cell), side, STATES[(cell, pin, side)][0])


def width_of(t: Transistor) -> float:
    return stack.device_of(t).w


def sets_for(sub: Subckt, nmos: Params = NMOS_SET, pmos: Params = PMOS_SET, by_width: bool = False) -> stack.DeviceSets:
    """Every transistor size of the cell mapped to the set of its type (I0 times W / 1 um when
    by_width, so that sizes differ)."""
    out = {}
    for t in sub.transistors:
        p = nmos if t.model == stack.NMOS else pmos
        if by_width:
            p = Params(**{**p.as_dict(), "i0": p.i0 * width_of(t) / 1e-6})
        out[stack.device_of(t).key] = p
    return stack.DeviceSets(out, "mos_tt")


def all_sets(by_width: bool = False) -> stack.DeviceSets:
    params = {}
    for cell in CELLS:
        params.update(sets_for(kit_cell(cell), by_width=by_width).params)
    return stack.DeviceSets(params, "mos_tt")


def model(sets: stack.DeviceSets | None = None) -> scale.Model:
    return scale.Model(sets=sets or all_sets(), netlist=paths.stdcell_spice(), vt=0.0257, box_vgs=(0.05, 0.3))


# --- the states and their classes -----------------------------------------------------------------

def sensitising_states(cell: str) -> set[tuple]:
    """Every (pin, side state) under which the pin moves the output, from the cell's function."""
    view = header.cell_view(header.shipped_library(), cell)
    tree = parse_function(view.function)
    found = set()
    for pin in view.inputs:
        others = sorted(p for p in view.inputs if p != pin)
        for values in itertools.product((False, True), repeat=len(others)):
            side = dict(zip(others, values))
            if evaluate(tree, {**side, pin: False}) != evaluate(tree, {**side, pin: True}):
                found.add((pin, tuple(sorted(side.items()))))
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_the_table_holds_every_sensitising_state_of_the_cell(cell):
    assert {(pin, side) for c, pin, side in STATES if c == cell} == sensitising_states(cell)


def test_the_table_covers_the_seven_cells():
    assert CELLS == sorted(["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1",
                            "sg13g2_mux2_1", "sg13g2_xor2_1", "sg13g2_buf_8"])


@pytest.mark.parametrize("key", sorted(STATES), ids=lambda k: f"{k[0]}/{k[1]}/{''.join(str(int(v)) for _, v in k[2])}")
def test_class_of_every_state_and_edge(key):
    cell, pin, side = key
    _, rise, fall = STATES[key]
    am = model().arc_model(state_arc(cell, pin, side))
    assert am.paths["rise"].arc_class.name == rise
    assert am.paths["fall"].arc_class.name == fall


def test_a_state_whose_pin_does_not_move_the_output_is_refused():
    # xor2 with B at 0 is positive in A; a negative_unate arc in that state asks for edges it never makes
    arc = Arc("sg13g2_xor2_1", "A", "X", (("B", False),), "negative_unate")
    with pytest.raises(stack.ModelError, match="does not make a"):
        model().arc_model(arc)


def test_a21oi_b1_paths_run_through_p2_and_the_pair_and_through_n0():
    sub = kit_cell("sg13g2_a21oi_1")
    rise = stack.drive_path(sub, "Y", "B1", False, {"A1": False, "A2": False}, "rise")
    assert [p.ends for p in rise.positions] == [("Y", "net2"), ("net2", "VDD")]
    assert [t.name for t in rise.positions[0].on] == ["XP2"]
    assert sorted(t.name for t in rise.positions[1].on) == ["XP0", "XP1"]
    one_on = stack.drive_path(sub, "Y", "B1", False, {"A1": True, "A2": False}, "rise")
    assert [t.name for t in one_on.positions[1].on] == ["XP1"] and [t.name for t in one_on.positions[1].off] == ["XP0"]
    fall = stack.drive_path(sub, "Y", "B1", True, {"A1": True, "A2": False}, "fall")
    assert [t.name for t in fall.devices] == ["XN0"]


def test_a21oi_a1_falls_through_n1_and_n2_in_series():
    path = stack.drive_path(kit_cell("sg13g2_a21oi_1"), "Y", "A1", True, {"A2": True, "B1": False}, "fall")
    assert [t.name for t in path.devices] == ["XN1", "XN2"]


def test_two_stage_classes_are_the_output_stage_network():
    sub = kit_cell("sg13g2_xor2_1")
    rise = stack.drive_path(sub, "X", "A", True, {"B": False}, "rise")   # net1 falls, X rises
    assert [t.name for t in rise.devices] == ["XP3", "XP4"] and rise.devices[0].gate == "net1"
    fall = stack.drive_path(sub, "X", "A", True, {"B": True}, "fall")    # net1 stays low
    assert [t.name for t in fall.devices] == ["XN3", "XN4"]
    buf = stack.drive_path(kit_cell("sg13g2_buf_8"), "X", "A", True, {}, "rise")
    assert [t.name for t in buf.devices] == ["XP1"] and buf.devices[0].params["ng"] == "8"
    mux = stack.drive_path(kit_cell("sg13g2_mux2_1"), "X", "S", True, {"A0": False, "A1": True}, "rise")
    assert [t.name for t in mux.devices] == ["XP5"]


# --- switch-level levels of the internal nodes ----------------------------------------------------

@pytest.mark.parametrize("a,b", list(itertools.product((False, True), repeat=2)))
def test_xor2_internal_node_is_the_nor_of_its_inputs(a, b):
    levels = stack.logic_levels(kit_cell("sg13g2_xor2_1"), {"A": a, "B": b})
    assert levels["net1"] == (not (a or b))
    assert stack.driven_level(kit_cell("sg13g2_xor2_1"), "X", levels) == (a != b)


@pytest.mark.parametrize("a0,a1,s", list(itertools.product((False, True), repeat=3)))
def test_mux2_internal_nodes_are_the_inverted_select_and_the_inverted_choice(a0, a1, s):
    sub = kit_cell("sg13g2_mux2_1")
    levels = stack.logic_levels(sub, {"A0": a0, "A1": a1, "S": s})
    assert levels["Sb"] == (not s)
    assert levels["net6"] == (not (a1 if s else a0))
    assert stack.driven_level(sub, "X", levels) == (a1 if s else a0)


@pytest.mark.parametrize("a", (False, True))
def test_buf8_internal_node_is_the_inverted_input(a):
    assert stack.logic_levels(kit_cell("sg13g2_buf_8"), {"A": a})["net1"] == (not a)


def latch() -> Subckt:
    """Two cross-coupled inverters (made up): each stage's gate is the other stage's output."""
    geo = {"w": "740.00n", "l": "130.00n", "ng": "1"}
    devices = (Transistor("XN0", "q", "qb", "VSS", "VSS", stack.NMOS, geo),
               Transistor("XP0", "q", "qb", "VDD", "VDD", stack.PMOS, geo),
               Transistor("XN1", "qb", "q", "VSS", "VSS", stack.NMOS, geo),
               Transistor("XP1", "qb", "q", "VDD", "VDD", stack.PMOS, geo))
    return Subckt("latch", ("q", "VDD", "VSS"), devices)


def test_a_loop_of_stages_is_refused_by_the_levels_and_by_the_node_solver():
    with pytest.raises(stack.ModelError, match="loop"):
        stack.logic_levels(latch(), {})
    with pytest.raises(stack.ModelError, match="loop"):
        stack.stages(latch(), {"VDD", "VSS"})


# --- currents: each device's own set --------------------------------------------------------------

def test_buf8_currents_use_the_multi_finger_output_devices():
    sets = all_sets(by_width=True)
    sub = kit_cell("sg13g2_buf_8")
    for out_edge, name, width in (("fall", "XN1", 5.92e-6), ("rise", "XP1", 8.96e-6)):
        path = stack.drive_path(sub, "X", "A", out_edge == "rise", {}, out_edge)
        base = NMOS_SET if out_edge == "fall" else PMOS_SET
        p = Params(**{**base.as_dict(), "i0": base.i0 * width / 1e-6})
        expected = p.i0 * math.exp((VDD - p.vth0 + p.eta * VDD) / (p.m * p.vt)) * (1 - math.exp(-VDD / p.vt))
        assert [t.name for t in path.devices] == [name]
        assert stack.drive_current(path, sets, VDD) == pytest.approx(expected, rel=1e-10)


def test_an_unknown_device_size_raises_naming_it():
    sets = all_sets()
    key = stack.device_of(next(t for t in kit_cell("sg13g2_buf_8").transistors if t.name == "XN1")).key
    missing = stack.DeviceSets({k: v for k, v in sets.params.items() if k != key}, "mos_tt")
    path = stack.drive_path(kit_cell("sg13g2_buf_8"), "X", "A", False, {}, "fall")
    with pytest.raises(stack.ModelError, match=r"XN1 \(sg13_lv_nmos W5\.92u L0\.13u ng8\) has no parameter set at mos_tt"):
        stack.drive_current(path, missing, VDD)
    with pytest.raises(stack.ModelError, match=r"W5\.92u L0\.13u ng8"):
        stack.switching_point(kit_cell("sg13g2_buf_8"), "X", "A", {}, missing, VDD)


def test_a_partner_off_stack_carries_the_plain_two_series_current():
    sets = all_sets()
    nor2 = stack.drive_path(kit_cell("sg13g2_nor2_1"), "Y", "A", False, {"B": False}, "rise")
    for side in ({"A1": False, "A2": True}, {"A1": True, "A2": False}):
        a21oi = stack.drive_path(kit_cell("sg13g2_a21oi_1"), "Y", "B1", False, side, "rise")
        assert stack.drive_current(a21oi, sets, VDD) == pytest.approx(stack.drive_current(nor2, sets, VDD), rel=1e-12)


def test_a_partner_on_stack_solves_eq_10_with_both_rail_side_devices():
    sets = all_sets()
    path = stack.drive_path(kit_cell("sg13g2_a21oi_1"), "Y", "B1", False, {"A1": False, "A2": False}, "rise")
    current = stack.drive_current(path, sets, VDD)
    p = PMOS_SET
    # rail side: two devices at |Vgs| = VDD, |Vds| = d; output side: |Vgs| = |Vds| = VDD - d, |Vsb| = d
    lo, hi = 1e-9, VDD - 1e-9
    for _ in range(200):
        d = 0.5 * (lo + hi)
        rail = 2 * p.i0 * math.exp((VDD - p.vth0 + p.eta * d) / (p.m * p.vt)) * (1 - math.exp(-d / p.vt))
        outer = p.i0 * math.exp((VDD - d - p.vth0 - p.gamma * d + p.eta * (VDD - d)) / (p.m * p.vt)) \
            * (1 - math.exp(-(VDD - d) / p.vt))
        lo, hi = (d, hi) if outer > rail else (lo, d)
    assert current == pytest.approx(rail, rel=1e-9)
    one_on = stack.drive_path(kit_cell("sg13g2_a21oi_1"), "Y", "B1", False, {"A1": True, "A2": False}, "rise")
    assert current > stack.drive_current(one_on, sets, VDD)


# --- Model's caches by state ----------------------------------------------------------------------

XOR_A_LOW = Arc("sg13g2_xor2_1", "A", "X", (("B", False),), "positive_unate")
XOR_A_HIGH = Arc("sg13g2_xor2_1", "A", "X", (("B", True),), "negative_unate")


def direct(arc: Arc, sets: stack.DeviceSets) -> dict:
    sub, side = kit_cell(arc.cell), dict(arc.side)
    out_edge_fall_rises = scale.input_edge(arc.sense, "fall") == "rise"
    path = stack.drive_path(sub, arc.output, arc.pin, out_edge_fall_rises, side, "fall")
    return dict(tau=stack.tau(path, sets, VDD))


def cached(m: scale.Model, arc: Arc) -> dict:
    return dict(tau=m.tau(m.arc_model(arc), "fall", VDD))


@pytest.mark.parametrize("order", [(XOR_A_LOW, XOR_A_HIGH), (XOR_A_HIGH, XOR_A_LOW)], ids=["B0-first", "B1-first"])
def test_two_states_of_one_pin_get_their_own_cached_values(order):
    sets = all_sets()
    m = model(sets)
    got = {arc: cached(m, arc) for arc in order}
    for arc in order:
        want = direct(arc, sets)
        assert got[arc]["tau"] == pytest.approx(want["tau"], rel=1e-9), arc.side
    first, second = (direct(a, sets) for a in order)
    assert abs(first["tau"] / second["tau"] - 1) > 0.01      # the two states' taus differ


def test_the_cache_key_is_cell_pin_and_side_state():
    assert scale.Model.state(XOR_A_LOW) != scale.Model.state(XOR_A_HIGH)
    assert scale.Model.state(XOR_A_LOW) == ("sg13g2_xor2_1", "A", (("B", False),))


# --- the node solver ------------------------------------------------------------------------------

def mux2_fixed(vin: float) -> dict[str, float]:
    return {"VDD": VDD, "VSS": 0.0, "X": VDD / 2, "A0": vin, "A1": 0.0, "S": 0.0}


def test_the_solver_orders_the_stages_the_select_inverter_first():
    order = stack.stages(kit_cell("sg13g2_mux2_1"), set(mux2_fixed(0.1)))
    assert order == [["Sb"], ["net1", "net3", "net4", "net5", "net6"]]


def test_the_solver_settles_a_two_stage_cell_within_its_count():
    sub = kit_cell("sg13g2_mux2_1")
    sets = sets_for(sub)
    v = stack.solve_nodes(sub, sets, mux2_fixed(0.5 * VDD), VDD)
    touch = stack._Touch.of(sub, sets)
    for node in ("Sb", "net1", "net3", "net4", "net5", "net6"):
        scale_current = max(abs(stack.channel_current(t, p, v, VDD)) for t, p in touch.by_node[node])
        assert abs(touch.into(node, v, VDD)) <= 1e-6 * scale_current, node
    assert v["Sb"] > 0.9 * VDD                   # S held low: its inverter's output is high


def test_the_solver_raises_when_its_sweep_count_runs_out():
    sub = kit_cell("sg13g2_mux2_1")
    with pytest.raises(stack.ModelError, match=r"internal nodes \['net1', 'net3', 'net4', 'net5', 'net6'\] not "
                                               r"settled after 1 sweeps"):
        stack.solve_nodes(sub, sets_for(sub), mux2_fixed(0.5 * VDD), VDD, sweeps=1)


def test_two_stage_switching_point_lies_where_the_inner_stage_output_crosses_the_next_stage_balance():
    sub = kit_cell("sg13g2_buf_8")
    sets = sets_for(sub)
    vm = stack.switching_point(sub, "X", "A", {}, sets, VDD)
    v = stack.solve_nodes(sub, sets, {"VDD": VDD, "VSS": 0.0, "X": VDD / 2, "A": vm}, VDD)
    inner = v["net1"]
    # at the switching point the output stage (gate net1) balances at X = VDD / 2
    n = NMOS_SET.current(inner, VDD / 2, 0.0)
    p = PMOS_SET.current(VDD - inner, VDD / 2, 0.0)
    assert float(n) == pytest.approx(float(p), rel=1e-6)
    inverter_vm = stack.switching_point(kit_cell("sg13g2_inv_1"), "Y", "A", {}, sets_for(kit_cell("sg13g2_inv_1")), VDD)
    assert inner == pytest.approx(inverter_vm, abs=1e-9)        # the same sets: net1 sits at the inverter's Vm


# --- the DC transfer deck (rendered, not run here) ------------------------------------------------

def test_dc_transfer_deck_wires_the_pin_to_the_sweep_and_each_side_input_to_its_level():
    from pisublib.decks.render import render

    conditions = [dict(key="s0", cell="sg13g2_xor2_1", connections=["out0", "in", "hi", "vdd", "vss"], out="out0",
                       text="sg13g2_xor2_1 A B=1 negative_unate"),
                  dict(key="s1", cell="sg13g2_xor2_1", connections=["out1", "in", "vss", "vdd", "vss"], out="out1",
                       text="sg13g2_xor2_1 A B=0 positive_unate")]
    deck = render("dc_transfer.sp.j2", conditions=conditions, vdd="2.5e-01", corner="mos_tt", temperature=25.0,
                  corner_lib="/kit/cornerMOSlv.lib", netlist="/kit/cells.spice", step="6.25e-05", data="dc.dat")
    lines = deck.splitlines()
    assert "xs0 out0 in hi vdd vss sg13g2_xor2_1" in lines
    assert "xs1 out1 in vss vdd vss sg13g2_xor2_1" in lines
    assert "vhi hi 0 2.5e-01" in lines and "vin in 0 0" in lines
    assert "dc vin 0 2.5e-01 6.25e-05" in lines
    assert "wrdata dc.dat v(out0) v(out1)" in lines
    assert ".lib /kit/cornerMOSlv.lib mos_tt" in lines
