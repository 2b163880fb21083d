"""States and timing groups: kit.switch_level, characterize.arcs grouping, the worst of a group's
states (characterize.tables) and `when` in the written library (liberty.build, liberty.data)."""
from __future__ import annotations

import numpy as np
import pytest

from pisublib.characterize.arcs import (Arc, ArcError, TimingArc, arc_states, group_states, pin_states,
                                        states_of_group, timing_arcs, when_admits)
from pisublib.characterize.library import state_network
from pisublib.characterize.sweep import PointResult
from pisublib.characterize.grid import Grid
from pisublib.characterize.tables import TableError, group_tables, state_pin_capacitance, worst_of
from pisublib.kit import header, paths, switch_level
from pisublib.kit.netlist import Subckt, Transistor, read_subckt
from pisublib.liberty.build import build_library
from pisublib.liberty.data import ArcData, CellData, LibraryData, OperatingPoint, PinData, TableData, without_arcs
from pisublib.liberty.reader import read_library
from pisublib.liberty.write import write_file

CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1",
         "sg13g2_xor2_1", "sg13g2_buf_8")


def _groups(cell: str) -> list[TimingArc]:
    view = header.cell_view(header.shipped_library(), cell)
    sub = read_subckt(paths.stdcell_spice(), cell)
    states = arc_states(cell, view.function, list(view.inputs), view.output)
    return timing_arcs(states, lambda a: state_network(sub, a))


def _when_key(cell: str, when: str | None):
    """A when condition by the side states it admits (so '(A1 * !A2)' matches 'A1&!A2')."""
    if when is None:
        return None
    view = header.cell_view(header.shipped_library(), cell)
    return frozenset((p, s.side) for p in view.inputs
                     for s in pin_states(cell, view.function, list(view.inputs), view.output, p)
                     if all(n in dict(s.side) for n in _named(when)) and when_admits(when, p, dict(s.side)))


def _named(when: str) -> set[str]:
    from pisublib.kit.functions import parse_function, pins_of
    return pins_of(parse_function(when))


@pytest.mark.parametrize("cell", CELLS)
def test_the_groups_are_the_shipped_files_groups(cell):
    """Read from the function and the netlist, the groups (related pin, sense, when) are the ones the
    kit's typical corner holds for the cell (its structure is read, no table)."""
    ours = sorted((g.pin, g.sense, str(_when_key(cell, g.when))) for g in _groups(cell))
    kit = sorted((t.related_pin, t.timing_sense, str(_when_key(cell, t.when)))
                 for p in header.shipped_library().cells[cell].pins.values() for t in p.timings)
    assert ours == kit


def test_xor2_pin_a_is_two_when_groups_and_a_non_unate_one():
    groups = {(g.sense, g.when): g for g in _groups("sg13g2_xor2_1") if g.pin == "A"}
    assert set(groups) == {("positive_unate", "!B"), ("negative_unate", "B"), ("non_unate", None)}
    assert [s.side for s in groups[("non_unate", None)].states] == [(("B", False),), (("B", True),)]


def test_mux2_data_pins_keep_one_group_over_both_states_of_the_other_data_pin():
    """A1 only moves a floating branch when S selects A0: the drive networks agree, one group."""
    sub = read_subckt(paths.stdcell_spice(), "sg13g2_mux2_1")
    a0 = [g for g in _groups("sg13g2_mux2_1") if g.pin == "A0"]
    assert len(a0) == 1 and a0[0].when is None and len(a0[0].states) == 2
    nets = {state_network(sub, s) for s in a0[0].states}
    assert len(nets) == 1


def test_a21oi_b1_states_differ_in_their_pull_up():
    sub = read_subckt(paths.stdcell_spice(), "sg13g2_a21oi_1")
    states = pin_states("sg13g2_a21oi_1", "!((A1*A2)+B1)", ["A1", "A2", "B1"], "Y", "B1")
    assert len({state_network(sub, s) for s in states}) == 3
    rise_nets = [switch_level.drive_network(sub, "Y", {**dict(s.side), "B1": False}) for s in states]
    assert rise_nets[0] == frozenset({"XP2", "XP0", "XP1"})     # A1 = A2 = 0: both parallel PMOS
    assert {frozenset(n) for n in rise_nets[1:]} == {frozenset({"XP2", "XP0"}), frozenset({"XP2", "XP1"})}


def test_switch_level_resolves_a_two_stage_cell():
    sub = read_subckt(paths.stdcell_spice(), "sg13g2_mux2_1")
    levels = switch_level.node_levels(sub, "X", {"S": False, "A0": True, "A1": False})
    assert levels["Sb"] is True and levels["net6"] is False and levels["X"] is True
    assert "net3" not in levels                                  # XN4 off: the branch floats


def _inverter(extra: tuple[Transistor, ...] = ()) -> Subckt:
    return Subckt("inv", ("Y", "A", "VDD", "VSS"), (
        Transistor("XP", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", {}),
        Transistor("XN", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", {})) + extra)


def test_switch_level_contention_and_a_floating_stage_node_raise():
    shorted = _inverter((Transistor("XS", "Y", "VDD", "VSS", "VSS", "sg13_lv_nmos", {}),))
    with pytest.raises(switch_level.SwitchLevelError, match="both rails"):
        switch_level.node_levels(shorted, "Y", {"A": False})
    floating = Subckt("f", ("Y", "A", "VDD", "VSS"), (Transistor("XN", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", {}),))
    with pytest.raises(switch_level.SwitchLevelError, match="float"):
        switch_level.node_levels(floating, "Y", {"A": False})
    odd = Subckt("o", ("Y", "A", "VDD", "VSS"), (Transistor("XR", "Y", "A", "VSS", "VSS", "resistor", {}),))
    with pytest.raises(switch_level.SwitchLevelError, match="neither"):
        switch_level.node_levels(odd, "Y", {"A": True})


def test_groups_of_states_by_sense_and_network():
    a = Arc("c", "A", "Y", (("B", False),), "positive_unate")
    b = Arc("c", "A", "Y", (("B", True),), "negative_unate")
    groups = group_states([a, b], lambda s: 0)
    assert [(g.sense, g.when, g.states) for g in groups] == [
        ("positive_unate", "!B", (a,)), ("negative_unate", "B", (b,)), ("non_unate", None, (a, b))]
    same = Arc("c", "A", "Y", (("B", True),), "positive_unate")
    assert [(g.sense, g.when) for g in group_states([a, same], lambda s: 0)] == [("positive_unate", None)]
    split = group_states([a, same], lambda s: s.side)
    assert [(g.sense, g.when) for g in split] == [("positive_unate", "!B"), ("positive_unate", "B"),
                                                  ("positive_unate", None)]


def test_drivers_follow_the_written_sense_and_each_states_own_for_non_unate():
    a = Arc("c", "A", "Y", (("B", False),), "positive_unate")
    b = Arc("c", "A", "Y", (("B", True),), "negative_unate")
    assert TimingArc("c", "A", "Y", "non_unate", None, (a, b)).drivers("rise") == [(a, "rise"), (b, "fall")]
    assert TimingArc("c", "A", "Y", "positive_unate", None, (a, b)).drivers("rise") == [(a, "rise"), (b, "rise")]
    assert TimingArc("c", "A", "Y", "negative_unate", None, (a, b)).drivers("rise") == [(a, "fall"), (b, "fall")]
    with pytest.raises(ArcError, match="timing_sense"):
        TimingArc("c", "A", "Y", "", None, (a,))


def test_a_written_group_is_read_by_its_when():
    f, ins = "!((A1*A2)+B1)", ["A1", "A2", "B1"]
    assert len(states_of_group("a21oi", f, ins, "Y", "B1", "negative_unate", None).states) == 3
    only = states_of_group("a21oi", f, ins, "Y", "B1", "negative_unate", "(A1 * !A2)").states
    assert [s.side for s in only] == [(("A1", True), ("A2", False))]
    with pytest.raises(ArcError, match="admits no"):
        states_of_group("a21oi", f, ins, "Y", "B1", "negative_unate", "A1 * A2")
    with pytest.raises(ArcError, match="names"):
        states_of_group("a21oi", f, ins, "Y", "B1", "negative_unate", "B1 * A1")
    with pytest.raises(ArcError, match="names"):
        states_of_group("a21oi", f, ins, "Y", "B1", "negative_unate", "C")


# ---------------------------------------------------------------- the worst of a group's states

@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_takes_the_greatest_at_each_point_in_either_order(order):
    lo = np.array([[1.0, 5.0], [3.0, 2.0]])
    hi = np.array([[2.0, 4.0], [3.5, 1.0]])
    pair = [lo, hi] if order == 0 else [hi, lo]
    assert worst_of(pair).tolist() == [[2.0, 5.0], [3.5, 2.0]]
    with pytest.raises(TableError):
        worst_of([])
    with pytest.raises(TableError, match="shapes"):
        worst_of([lo, np.zeros((3, 2))])


def _state_tables(scale: float) -> dict[str, np.ndarray]:
    base = np.array([[1.0, 2.0], [3.0, 4.0]])
    return {k: base * scale * (1 + i) for i, k in enumerate(("cell_rise", "rise_transition", "cell_fall",
                                                             "fall_transition"))}


@pytest.mark.parametrize("order", [0, 1])
def test_a_non_unate_groups_tables_are_its_greatest_state_in_either_order(order):
    a = Arc("c", "A", "Y", (("B", False),), "positive_unate")
    b = Arc("c", "A", "Y", (("B", True),), "negative_unate")
    states = (a, b) if order == 0 else (b, a)
    group = TimingArc("c", "A", "Y", "non_unate", None, states)
    grid = Grid("T", (1.0, 2.0), (1.0, 2.0))
    tables = {a: _state_tables(1.0), b: _state_tables(2.0)}
    tables[b]["cell_rise"][0, 0] = 0.5                       # a is the greater here only
    data = group_tables(group, tables, grid)
    assert data.when is None and data.timing_sense == "non_unate"
    assert data.tables["cell_rise"].values == [[1.0, 4.0], [6.0, 8.0]]
    assert data.tables["fall_transition"].values == (_state_tables(2.0)["fall_transition"]).tolist()


def _caps(edge: str, c: float) -> tuple[PointResult, ...]:
    return (PointResult(1, 1, 1, 1, edge, c), PointResult(1, 2, 1, 1, edge, c))


@pytest.mark.parametrize("order", [0, 1])
def test_a_pins_capacitance_is_the_greatest_of_its_states_on_each_edge_in_either_order(order):
    one = (_caps("fall", 2e-15), _caps("rise", 5e-15))
    two = (_caps("fall", 3e-15), _caps("rise", 4e-15))
    states = [one, two] if order == 0 else [two, one]
    assert state_pin_capacitance(states, 1.2) == (3e-15, 5e-15)
    with pytest.raises(TableError, match="no state"):
        state_pin_capacitance([], 1.2)


# ---------------------------------------------------------------- `when` written and left out

def _library() -> LibraryData:
    table = TableData("T", [1e-10, 2e-10], [1e-15, 2e-15], [[1e-11, 2e-11], [3e-11, 4e-11]])
    kinds = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    arcs = [ArcData("A", "positive_unate", when="!B", tables={k: table for k in kinds}),
            ArcData("A", "negative_unate", when="B", tables={k: table for k in kinds}),
            ArcData("A", "non_unate", tables={k: table for k in kinds})]
    pins = [PinData("A", "input", 1e-15, 1e-15, 1e-15, 2e-10), PinData("B", "input", 1e-15, 1e-15, 1e-15, 2e-10),
            PinData("X", "output", function="(A^B)", max_capacitance=2e-15, min_capacitance=1e-15, arcs=arcs)]
    return LibraryData("sg13g2_pisublib_tt_1p20V_25C", OperatingPoint("oc", 1, 25, 1.2),
                       [CellData("sg13g2_xor2_1", 14.5, pins)])


def test_when_is_written_and_read_back(tmp_path):
    path = write_file(build_library(_library(), header.shipped_library()), tmp_path / "x.lib")
    text = path.read_text()
    assert 'when : "!B";' in text and 'when : "B";' in text
    timings = read_library(path).cells["sg13g2_xor2_1"].pins["X"].timings
    assert [(t.timing_sense, t.when) for t in timings] == [("positive_unate", "!B"), ("negative_unate", "B"),
                                                            ("non_unate", None)]


def test_leaving_out_an_arc_names_its_when():
    kept = without_arcs(_library(), {("sg13g2_xor2_1", "A", "B", "rise"), ("sg13g2_xor2_1", "A", "", "fall")})
    arcs = kept.cells[0].pins[2].arcs
    assert sorted(arcs[0].tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert sorted(arcs[1].tables) == ["cell_fall", "fall_transition"]          # when B: rise left out
    assert sorted(arcs[2].tables) == ["cell_rise", "rise_transition"]          # unconditioned: fall left out
    assert len(_library().cells[0].pins[2].arcs[1].tables) == 4                # the input is not changed
