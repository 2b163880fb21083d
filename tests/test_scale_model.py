"""The CV/I model of scale (models.stack) on the kit's inv_1, nand2_1 and nor2_1, no ngspice
(tests/test_stack_states.py covers every arc state of the seven cells).

Closed forms from the reference paper on sub-threshold delay variability of NMOS and PMOS
stacks, section 2.1 (Eqs. (2), (5), (11), (12)) and section 2.2 (Eq. (16)), are written out in
each test with the numbers of one made-up parameter set per device type. The NMOS and PMOS sets
swapped change the current of every class of the seven cells (the fault
tests/patches/scale_swaps_nmos_pmos.patch plants in scale).
"""
from __future__ import annotations

import math

import pytest

from pisublib.extract.model import Params
from pisublib.kit import paths
from pisublib.kit.netlist import Subckt, read_subckt
from pisublib.models import stack

VDD = 0.25
# Made-up parameter sets; every field but vt differs between the two, so a swap changes every current.
NMOS_SET = Params(i0=2.0e-7, m=1.35, vth0=0.42, eta=0.07, gamma=0.12, vt=0.0257)
PMOS_SET = Params(i0=6.0e-8, m=1.52, vth0=0.37, eta=0.05, gamma=0.20, vt=0.0257)


def kit_cell(name: str) -> Subckt:
    return read_subckt(paths.stdcell_spice(), name)


def sets_for(sub: Subckt, nmos: Params, pmos: Params) -> stack.DeviceSets:
    """Every transistor size of the cell mapped to the set of its type."""
    by_key = {stack.device_of(t).key: (nmos if t.model == stack.NMOS else pmos) for t in sub.transistors}
    return stack.DeviceSets(by_key, "mos_tt")


def with_i0(p: Params, factor: float) -> Params:
    return Params(**{**p.as_dict(), "i0": p.i0 * factor})


def edge_path(cell: str, pin: str, side: dict[str, bool], out_edge: str) -> stack.DrivePath:
    """The driving path of an inverting cell's output edge (the input ends high on a falling output)."""
    return stack.drive_path(kit_cell(cell), "Y", pin, out_edge == "fall", side, out_edge)


# --- Eqs. (11) and (16): the stack nodes ----------------------------------------------------------

def test_nmos_stack_node_is_eq_11():
    expected = 0.0257 * math.log(math.exp(0.07 * 0.25 / (1.35 * 0.0257)) + 1.0)
    assert stack.nmos_stack_node(NMOS_SET, VDD) == pytest.approx(expected, rel=1e-12)


def test_pmos_stack_node_is_eq_16():
    expected = (1.0 + 0.05 + 0.20) * 0.25 / (1.0 + 0.20 + 2.0 * 0.05)
    assert stack.pmos_stack_node(PMOS_SET, VDD) == pytest.approx(expected, rel=1e-12)


# --- Eqs. (2), (12) and the PMOS counterpart: the drive currents ----------------------------------

def test_two_series_nmos_current_is_eq_12_of_the_lower_device():
    path = edge_path("sg13g2_nand2_1", "A", {"B": True}, "fall")
    vx = 0.0257 * math.log(math.exp(0.07 * 0.25 / (1.35 * 0.0257)) + 1.0)
    expected = 2.0e-7 * math.exp((0.25 - 0.42 + 0.07 * vx) / (1.35 * 0.0257)) * (1.0 - math.exp(-vx / 0.0257))
    sets = sets_for(kit_cell("sg13g2_nand2_1"), NMOS_SET, PMOS_SET)
    assert stack.drive_current(path, sets, VDD) == pytest.approx(expected, rel=1e-10)


def test_two_series_pmos_current_is_the_upper_device_at_vdd_less_the_eq_16_node():
    path = edge_path("sg13g2_nor2_1", "A", {"B": False}, "rise")
    vx1 = (1.0 + 0.05 + 0.20) * 0.25 / (1.0 + 0.20 + 2.0 * 0.05)
    vds = 0.25 - vx1
    expected = 6.0e-8 * math.exp((0.25 - 0.37 + 0.05 * vds) / (1.52 * 0.0257)) * (1.0 - math.exp(-vds / 0.0257))
    sets = sets_for(kit_cell("sg13g2_nor2_1"), NMOS_SET, PMOS_SET)
    assert stack.drive_current(path, sets, VDD) == pytest.approx(expected, rel=1e-10)


def test_single_device_current_is_eq_2_at_vgs_and_vds_equal_vdd():
    sets = sets_for(kit_cell("sg13g2_inv_1"), NMOS_SET, PMOS_SET)
    nmos_expected = 2.0e-7 * math.exp((0.25 - 0.42 + 0.07 * 0.25) / (1.35 * 0.0257)) * (1.0 - math.exp(-0.25 / 0.0257))
    pmos_expected = 6.0e-8 * math.exp((0.25 - 0.37 + 0.05 * 0.25) / (1.52 * 0.0257)) * (1.0 - math.exp(-0.25 / 0.0257))
    fall = edge_path("sg13g2_inv_1", "A", {}, "fall")
    rise = edge_path("sg13g2_inv_1", "A", {}, "rise")
    assert stack.drive_current(fall, sets, VDD) == pytest.approx(nmos_expected, rel=1e-10)
    assert stack.drive_current(rise, sets, VDD) == pytest.approx(pmos_expected, rel=1e-10)


def test_tau_is_eq_5():
    sets = sets_for(kit_cell("sg13g2_inv_1"), NMOS_SET, PMOS_SET)
    fall = edge_path("sg13g2_inv_1", "A", {}, "fall")
    current = 2.0e-7 * math.exp((0.25 - 0.42 + 0.07 * 0.25) / (1.35 * 0.0257)) * (1.0 - math.exp(-0.25 / 0.0257))
    assert stack.tau(fall, sets, VDD, load=3e-15) == pytest.approx(3e-15 * 0.25 / current, rel=1e-10)


def state_path(cell: str, output: str, pin: str, side: dict[str, bool], sense: str, out_edge: str) -> stack.DrivePath:
    """The driving path of one state's output edge (the input ends high where the sense gives out_edge
    from a rising input)."""
    rising_input = (out_edge == "rise") == (sense == "positive_unate")
    return stack.drive_path(kit_cell(cell), output, pin, rising_input, side, out_edge)


# (cell, output, pin, side state, sense): a state of every class of the seven cells' output edges
SWAP_STATES = [
    ("sg13g2_inv_1", "Y", "A", {}, "negative_unate"),
    ("sg13g2_nand2_1", "Y", "A", {"B": True}, "negative_unate"),
    ("sg13g2_nor2_1", "Y", "A", {"B": False}, "negative_unate"),
    ("sg13g2_a21oi_1", "Y", "A1", {"A2": True, "B1": False}, "negative_unate"),
    ("sg13g2_a21oi_1", "Y", "B1", {"A1": False, "A2": False}, "negative_unate"),
    ("sg13g2_a21oi_1", "Y", "B1", {"A1": True, "A2": False}, "negative_unate"),
    ("sg13g2_mux2_1", "X", "A0", {"A1": False, "S": False}, "positive_unate"),
    ("sg13g2_mux2_1", "X", "S", {"A0": True, "A1": False}, "negative_unate"),
    ("sg13g2_xor2_1", "X", "A", {"B": False}, "positive_unate"),
    ("sg13g2_xor2_1", "X", "A", {"B": True}, "negative_unate"),
    ("sg13g2_buf_8", "X", "A", {}, "positive_unate"),
]


def state_id(state) -> str:
    return "-".join([state[0], state[2]] + [f"{k}{int(v)}" for k, v in state[3].items()])


@pytest.mark.parametrize("state", SWAP_STATES, ids=state_id)
@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_swapping_the_nmos_and_pmos_sets_changes_every_class_current(state, out_edge):
    cell, output, pin, side, sense = state
    path = state_path(cell, output, pin, side, sense, out_edge)
    right = stack.drive_current(path, sets_for(kit_cell(cell), NMOS_SET, PMOS_SET), VDD)
    swapped = stack.drive_current(path, sets_for(kit_cell(cell), PMOS_SET, NMOS_SET), VDD)
    assert abs(swapped / right - 1.0) > 0.05, (cell, pin, side, out_edge, path.arc_class.name)


def test_the_swap_cases_hold_every_class_of_the_seven_cells():
    names = {state_path(*s, e).arc_class.name for s in SWAP_STATES for e in ("rise", "fall")}
    assert names == {"single NMOS", "single PMOS", "two series NMOS", "one of two parallel PMOS",
                     "two series PMOS", "one of two parallel NMOS",
                     "two series PMOS, the switching one with a parallel partner",
                     "two series PMOS, the other with a parallel partner on",
                     "two series PMOS, the other with a parallel partner off",
                     "single PMOS after one stage", "single NMOS after one stage",
                     "single PMOS after two stages", "single NMOS after two stages",
                     "two series PMOS, the other with a parallel partner off after one stage"}


# --- drive_path: the classes ----------------------------------------------------------------------

def test_inv_falling_output_is_a_single_nmos():
    path = edge_path("sg13g2_inv_1", "A", {}, "fall")
    assert path.arc_class.name == "single NMOS"
    assert [t.gate for t in path.devices] == ["A"]


def test_nand2_falling_output_is_two_series_nmos_lower_device_last():
    for pin, other in (("A", "B"), ("B", "A")):
        path = edge_path("sg13g2_nand2_1", pin, {other: True}, "fall")
        assert path.arc_class.name == "two series NMOS"
        assert "Y" in (path.devices[0].drain, path.devices[0].source)
        assert "VSS" in (path.devices[-1].drain, path.devices[-1].source)
        assert "VSS" not in (path.devices[0].drain, path.devices[0].source)


def test_nand2_rising_output_is_one_of_two_parallel_pmos():
    for pin, other in (("A", "B"), ("B", "A")):
        path = edge_path("sg13g2_nand2_1", pin, {other: True}, "rise")
        assert path.arc_class.name == "one of two parallel PMOS"
        assert [t.gate for t in path.devices] == [pin]


def test_nor2_rising_output_is_two_series_pmos_upper_device_last():
    for pin, other in (("A", "B"), ("B", "A")):
        path = edge_path("sg13g2_nor2_1", pin, {other: False}, "rise")
        assert path.arc_class.name == "two series PMOS"
        assert "Y" in (path.devices[0].drain, path.devices[0].source)
        assert "VDD" in (path.devices[-1].drain, path.devices[-1].source)
        assert "VDD" not in (path.devices[0].drain, path.devices[0].source)


def test_nor2_falling_output_is_one_of_two_parallel_nmos():
    for pin, other in (("A", "B"), ("B", "A")):
        path = edge_path("sg13g2_nor2_1", pin, {other: False}, "fall")
        assert path.arc_class.name == "one of two parallel NMOS"
        assert [t.gate for t in path.devices] == [pin]


# --- switching_point and solve_nodes --------------------------------------------------------------

def inv_switching_point(nmos: Params, pmos: Params) -> float:
    sub = kit_cell("sg13g2_inv_1")
    return stack.switching_point(sub, "Y", "A", {}, sets_for(sub, nmos, pmos), VDD)


def test_inv_switching_point_makes_the_two_currents_equal():
    vm = inv_switching_point(NMOS_SET, PMOS_SET)
    nmos_current = NMOS_SET.current(vm, VDD / 2, 0.0)
    pmos_current = PMOS_SET.current(VDD - vm, VDD / 2, 0.0)
    assert float(nmos_current) == pytest.approx(float(pmos_current), rel=1e-6)


def test_inv_switching_point_matches_the_log_linear_balance_written_out():
    # I0n exp((Vm - 0.42 + 0.07 VDD/2) / (1.35 Vt)) = I0p exp((VDD - Vm - 0.37 + 0.05 VDD/2) / (1.52 Vt)),
    # the drain factors equal (both Vds = VDD / 2), solved for Vm
    an, ap = 1.0 / (1.35 * 0.0257), 1.0 / (1.52 * 0.0257)
    rhs = math.log(6.0e-8 / 2.0e-7) + an * (0.42 - 0.07 * 0.125) + ap * (0.25 - 0.37 + 0.05 * 0.125)
    assert inv_switching_point(NMOS_SET, PMOS_SET) == pytest.approx(rhs / (an + ap), abs=1e-8)


def test_a_stronger_nmos_moves_the_switching_point_down():
    weak_first = [inv_switching_point(with_i0(NMOS_SET, f), PMOS_SET) for f in (0.3, 1.0, 3.0)]
    strong_first = [inv_switching_point(with_i0(NMOS_SET, f), PMOS_SET) for f in (3.0, 1.0, 0.3)]
    assert weak_first[0] > weak_first[1] > weak_first[2]
    assert strong_first[0] < strong_first[1] < strong_first[2]


def test_a_stronger_pmos_moves_the_switching_point_up():
    weak_first = [inv_switching_point(NMOS_SET, with_i0(PMOS_SET, f)) for f in (0.3, 1.0, 3.0)]
    strong_first = [inv_switching_point(NMOS_SET, with_i0(PMOS_SET, f)) for f in (3.0, 1.0, 0.3)]
    assert weak_first[0] < weak_first[1] < weak_first[2]
    assert strong_first[0] > strong_first[1] > strong_first[2]


def test_nand2_node_carries_one_current_through_both_series_devices():
    sub = kit_cell("sg13g2_nand2_1")
    fixed = {"VDD": VDD, "VSS": 0.0, "Y": VDD / 2, "A": VDD, "B": VDD}
    nodes = stack.solve_nodes(sub, sets_for(sub, NMOS_SET, PMOS_SET), fixed, VDD)
    vx = nodes["net1"]
    assert 0.0 < vx < VDD / 2
    upper = NMOS_SET.current(VDD - vx, VDD / 2 - vx, vx)     # XN0: gate A, Y to net1, bulk at VSS
    lower = NMOS_SET.current(VDD, vx, 0.0)                   # XN1: gate B, net1 to VSS
    assert float(upper) == pytest.approx(float(lower), rel=1e-9)


def test_inv_dc_input_balances_the_currents_at_the_output_slew_thresholds():
    sub = kit_cell("sg13g2_inv_1")
    sets = sets_for(sub, NMOS_SET, PMOS_SET)
    vin_low_out = stack.dc_input(sub, "Y", "A", {}, sets, VDD, 0.2 * VDD)
    vin_high_out = stack.dc_input(sub, "Y", "A", {}, sets, VDD, 0.8 * VDD)
    assert vin_low_out > inv_switching_point(NMOS_SET, PMOS_SET) > vin_high_out
    for vin, vout in ((vin_low_out, 0.2 * VDD), (vin_high_out, 0.8 * VDD)):
        nmos_current = NMOS_SET.current(vin, vout, 0.0)
        pmos_current = PMOS_SET.current(VDD - vin, VDD - vout, 0.0)
        assert float(nmos_current) == pytest.approx(float(pmos_current), rel=1e-6)
