"""kit.functions (Liberty function strings), characterize.arcs (arcs from a function) and
kit.netlist (subcircuit reading and the one-device length change used by a planted fault)."""
from __future__ import annotations

import itertools
import re

import pytest

from pisublib.characterize.arcs import Arc, ArcError, arc_states, arcs_from_function, pin_states
from pisublib.kit.functions import FunctionError, evaluate, parse_function, pins_of, truth_table
from pisublib.kit.netlist import read_subckt
from planted import netlist_with_length_scaled
from pisublib.kit.paths import KitError, stdcell_spice

# ---------------------------------------------------------------- functions


def table_of(function: str, inputs: list[str]) -> list[bool]:
    return list(truth_table(function, inputs).values())


def reference(expr, inputs: list[str]) -> list[bool]:
    return [bool(expr(*vec)) for vec in itertools.product((False, True), repeat=len(inputs))]


@pytest.mark.parametrize("function, expr", [
    ("!A", lambda a, b, c: not a),
    ("A'", lambda a, b, c: not a),
    ("A*B", lambda a, b, c: a and b),
    ("A&B", lambda a, b, c: a and b),
    ("A B", lambda a, b, c: a and b),                                 # juxtaposition is AND
    ("A !B", lambda a, b, c: a and not b),
    ("A B'", lambda a, b, c: a and not b),
    ("A+B", lambda a, b, c: a or b),
    ("A|B", lambda a, b, c: a or b),
    ("A^B", lambda a, b, c: a != b),
    ("!(A*B)", lambda a, b, c: not (a and b)),
    ("(A*B)'", lambda a, b, c: not (a and b)),
    ("!(A+B)", lambda a, b, c: not (a or b)),
    ("A+B*C", lambda a, b, c: a or (b and c)),                        # AND binds tighter than OR
    ("A*B+C", lambda a, b, c: (a and b) or c),
    ("A B+C", lambda a, b, c: (a and b) or c),
    ("A*(B+C)", lambda a, b, c: a and (b or c)),
    ("A (B+C)", lambda a, b, c: a and (b or c)),
    ("!A+B", lambda a, b, c: (not a) or b),                           # inversion binds tightest
    ("(A^B)+C", lambda a, b, c: (a != b) or c),
    ("!((A*B)+C)", lambda a, b, c: not ((a and b) or c)),
    ("(C*!A)+(B*A)", lambda a, b, c: (c and not a) or (b and a)),     # a mux
    ("!(A^B)", lambda a, b, c: a == b),
    ("A+0", lambda a, b, c: a),
    ("A*1", lambda a, b, c: a),
])
def test_parse_and_evaluate(function, expr):
    inputs = ["A", "B", "C"]
    assert table_of(function, inputs) == reference(expr, inputs)


@pytest.mark.parametrize("function, expr", [
    # Liberty's order: inversion, then XOR, then AND, then OR (OpenSTA's function grammar
    # declares '^' above '*' and '&' likewise)
    ("A*B^C", lambda a, b, c: a and (b != c)),
    ("A^B*C", lambda a, b, c: (a != b) and c),
    ("A^B+C", lambda a, b, c: (a != b) or c),
])
def test_xor_binds_tighter_than_and(function, expr):
    inputs = ["A", "B", "C"]
    assert table_of(function, inputs) == reference(expr, inputs)


def test_pins_of():
    assert pins_of(parse_function("!((A1*A2)+B1)")) == {"A1", "A2", "B1"}
    assert pins_of(parse_function("1")) == set()


@pytest.mark.parametrize("function", ["", "A+", "(A*B", "A*B)", "A $ B", "A + * B", "!", "()", "A^"])
def test_garbled_function_raises(function):
    with pytest.raises(FunctionError):
        parse_function(function)


def test_function_naming_an_unknown_pin_raises():
    with pytest.raises(FunctionError, match="C"):
        truth_table("A*C", ["A", "B"])
    with pytest.raises(FunctionError, match="C"):
        evaluate(parse_function("A*C"), {"A": True, "B": True})


# ---------------------------------------------------------------- arcs

def test_nand2_arcs():
    arcs = arcs_from_function("sg13g2_nand2_1", "!(A*B)", ["A", "B"], "Y")
    assert arcs == [Arc("sg13g2_nand2_1", "A", "Y", (("B", True),), "negative_unate"),
                    Arc("sg13g2_nand2_1", "B", "Y", (("A", True),), "negative_unate")]
    assert arcs[0].output_edge("rise") == "fall" and arcs[0].output_edge("fall") == "rise"


def test_nor2_arcs():
    arcs = arcs_from_function("sg13g2_nor2_1", "!(A+B)", ["A", "B"], "Y")
    assert arcs == [Arc("sg13g2_nor2_1", "A", "Y", (("B", False),), "negative_unate"),
                    Arc("sg13g2_nor2_1", "B", "Y", (("A", False),), "negative_unate")]
    assert arcs[1].output_edge("rise") == "fall" and arcs[1].output_edge("fall") == "rise"


def test_and2_is_positive_unate():
    arcs = arcs_from_function("and2", "A*B", ["A", "B"], "X")
    assert [(a.pin, a.sense, a.side) for a in arcs] == [
        ("A", "positive_unate", (("B", True),)), ("B", "positive_unate", (("A", True),))]
    assert arcs[0].output_edge("rise") == "rise" and arcs[0].output_edge("fall") == "fall"


def test_nor2_and_a21oi_sides():
    nor = arcs_from_function("nor2", "!(A+B)", ["A", "B"], "Y")
    assert [(a.sense, a.side) for a in nor] == [("negative_unate", (("B", False),)),
                                                ("negative_unate", (("A", False),))]
    a21oi = {a.pin: a for a in arcs_from_function("a21oi", "!((A1*A2)+B1)", ["A1", "A2", "B1"], "Y")}
    assert a21oi["A1"].side == (("A2", True), ("B1", False))
    assert a21oi["B1"].side == (("A1", False), ("A2", False))           # first in counting order
    assert {a.sense for a in a21oi.values()} == {"negative_unate"}


@pytest.mark.parametrize("function", ["A", "A*(B+!B)", "A+(B*0)"])
def test_pin_that_never_matters_raises(function):
    with pytest.raises(ArcError, match="B never controls"):
        arcs_from_function("c", function, ["A", "B"], "Y")


def test_xor2_pins_have_a_state_of_each_sense():
    """A non-unate pin gives one state a side level, each with its own sense; arcs_from_function
    takes the first (side inputs low first) and no longer raises."""
    a = pin_states("sg13g2_xor2_1", "(A^B)", ["A", "B"], "X", "A")
    assert [(s.side, s.sense, s.condition) for s in a] == [
        ((("B", False),), "positive_unate", "!B"), ((("B", True),), "negative_unate", "B")]
    assert arcs_from_function("sg13g2_xor2_1", "(A^B)", ["A", "B"], "X") == [
        Arc("sg13g2_xor2_1", "A", "X", (("B", False),), "positive_unate"),
        Arc("sg13g2_xor2_1", "B", "X", (("A", False),), "positive_unate")]
    high = a[1]
    assert high.output_edge("rise") == "fall" and high.input_edge("fall") == "rise"
    assert a[0].output_edge("rise") == "rise" and a[0].input_edge("fall") == "fall"
    assert high.label == "sg13g2_xor2_1/A->X (B)" and high.tag == "A_B" and a[0].tag == "A_nB"


def test_mux2_select_has_two_senses_and_its_data_pins_one():
    f, ins = "(A0*!S)+(A1*S)", ["A0", "A1", "S"]
    s = pin_states("sg13g2_mux2_1", f, ins, "X", "S")
    assert [(st.condition, st.sense) for st in s] == [("(!A0 * A1)", "positive_unate"),
                                                      ("(A0 * !A1)", "negative_unate")]
    for pin, select in (("A0", False), ("A1", True)):
        data = pin_states("sg13g2_mux2_1", f, ins, "X", pin)
        assert {st.sense for st in data} == {"positive_unate"} and len(data) == 2
        assert all(dict(st.side)["S"] is select for st in data)
    every = arc_states("sg13g2_mux2_1", f, ins, "X")
    assert [st.pin for st in every] == ["A0", "A0", "A1", "A1", "S", "S"]
    assert arcs_from_function("sg13g2_mux2_1", f, ins, "X") == [every[0], every[2], every[4]]


def test_a21oi_b1_has_three_states_of_one_sense():
    states = pin_states("a21oi", "!((A1*A2)+B1)", ["A1", "A2", "B1"], "Y", "B1")
    assert [s.condition for s in states] == ["(!A1 * !A2)", "(!A1 * A2)", "(A1 * !A2)"]
    assert {s.sense for s in states} == {"negative_unate"}


def test_a_single_input_state_has_no_side_condition():
    (inv,) = pin_states("sg13g2_inv_1", "!A", ["A"], "Y", "A")
    assert inv.side == () and inv.condition == "1" and inv.label == "sg13g2_inv_1/A->Y" and inv.tag == "A"


@pytest.mark.parametrize("function", ["A^B", "(A0*!S)+(A1*S)"])
def test_a_pin_of_a_non_unate_function_that_never_controls_still_raises(function):
    """The non-unate functions with a pin added that they ignore: that pin gives no state."""
    inputs = sorted(pins_of(parse_function(function))) + ["Z"]
    with pytest.raises(ArcError, match="Z never controls"):
        arcs_from_function("c", function, inputs, "X")
    with pytest.raises(ArcError, match="Z never controls"):
        pin_states("c", function, inputs, "X", "Z")


def test_arc_function_naming_an_unknown_pin_raises():
    with pytest.raises(ArcError, match="C"):
        arcs_from_function("c", "A*C", ["A", "B"], "Y")


def test_garbled_function_raises_in_arcs():
    with pytest.raises(FunctionError):
        arcs_from_function("c", "A*(B", ["A", "B"], "Y")


# ---------------------------------------------------------------- netlist

SI = {"n": 1e-9, "u": 1e-6, "": 1.0}


def length(text: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+?)([nu]?)", text)
    assert m, text
    return float(m.group(1)) * SI[m.group(2)]


@pytest.mark.parametrize("cell, stacked", [("sg13g2_nand2_1", "sg13_lv_nmos"), ("sg13g2_nor2_1", "sg13_lv_pmos")])
def test_read_two_input_cell(cell, stacked):
    """Both two-input cells: four devices of l 0.13 um, two on each input, and one inner node that
    joins the two devices of the series stack (NMOS in the nand2, PMOS in the nor2)."""
    sub = read_subckt(stdcell_spice(), cell)
    inner = {n for t in sub.transistors for n in (t.drain, t.source)} - set(sub.ports)
    assert len(inner) == 1
    on_inner = [t.model for t in sub.transistors if inner & {t.drain, t.source}]
    assert on_inner == [stacked, stacked]
    assert sub.ports == ("Y", "A", "B", "VDD", "VSS")
    assert sub.signal_ports == ("Y", "A", "B")
    assert len(sub.transistors) == 4
    models = sorted(t.model for t in sub.transistors)
    assert models == ["sg13_lv_nmos", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_lv_pmos"]
    assert [length(t.params["l"]) for t in sub.transistors] == [pytest.approx(130e-9)] * 4
    gates = {t.name: t.gate for t in sub.transistors}
    assert sorted(gates.values()) == ["A", "A", "B", "B"]


def test_unknown_cell_raises():
    with pytest.raises(KitError, match="sg13g2_nokit_1"):
        read_subckt(stdcell_spice(), "sg13g2_nokit_1")


def test_planted_length_fault_doubles_one_device_and_says_so(tmp_path):
    src = stdcell_spice()
    out = netlist_with_length_scaled(src, "sg13g2_nand2_1", "XN0", 2.0, tmp_path / "nand2_long.spice")
    before = {t.name: t for t in read_subckt(src, "sg13g2_nand2_1").transistors}
    after = {t.name: t for t in read_subckt(out, "sg13g2_nand2_1").transistors}
    assert length(after["XN0"].params["l"]) == pytest.approx(260e-9, rel=1e-9)
    for name in before:
        if name != "XN0":
            assert after[name] == before[name]
    assert {k: v for k, v in after["XN0"].params.items() if k != "l"} == \
           {k: v for k, v in before["XN0"].params.items() if k != "l"}
    assert read_subckt(out, "sg13g2_nor2_1") == read_subckt(src, "sg13g2_nor2_1")
    assert out.read_text().startswith("* DELIBERATE TEST BUG")


def test_planted_length_fault_on_an_unknown_device_or_cell_raises(tmp_path):
    with pytest.raises(LookupError):
        netlist_with_length_scaled(stdcell_spice(), "sg13g2_nand2_1", "XN9", 2.0, tmp_path / "a.spice")
    with pytest.raises(LookupError):
        netlist_with_length_scaled(stdcell_spice(), "sg13g2_nokit_1", "XN0", 2.0, tmp_path / "b.spice")
