"""The node model's transient solve (models.node_model, models.node_circuit), no ngspice.

Closed forms are written out in each test: an inverter driven by a step with no coupling
capacitance discharges (or charges) its output as t(V) = integral of C dV / I(V), I the net
channel current of extract.model's Params (Eqs. (2) and (7) of the reference paper on
sub-threshold delay variability of NMOS and PMOS stacks), evaluated here by scipy's quadrature,
not by the solver's device code. Parameter sets are made up, one per device type, every field
but vt different.
"""
from __future__ import annotations

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from pisublib.characterize.arcs import Arc
from pisublib.extract.model import Params
from pisublib.kit import paths
from pisublib.kit.header import Thresholds
from pisublib.kit.netlist import Subckt, read_subckt
from pisublib.models import node_circuit as nc
from pisublib.models import node_model as nm
from pisublib.models import stack

VDD = 0.25
NMOS_SET = Params(i0=2.0e-7, m=1.35, vth0=0.42, eta=0.07, gamma=0.12, vt=0.0257)
PMOS_SET = Params(i0=6.0e-8, m=1.52, vth0=0.37, eta=0.05, gamma=0.20, vt=0.0257)
TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
COEFF = nc.Coefficients(diffusion=1.2e-3, overlap=4.0e-10, gate=6.0e-3)
INV = Arc("sg13g2_inv_1", "A", "Y", (), "negative_unate")
NAND_A = Arc("sg13g2_nand2_1", "A", "Y", (("B", True),), "negative_unate")
NAND_B = Arc("sg13g2_nand2_1", "B", "Y", (("A", True),), "negative_unate")


def kit_cell(name: str) -> Subckt:
    return read_subckt(paths.stdcell_spice(), name)


def sets_for(*cells: str) -> stack.DeviceSets:
    by_key = {stack.device_of(t).key: (NMOS_SET if t.model == stack.NMOS else PMOS_SET)
              for cell in cells for t in kit_cell(cell).transistors}
    return stack.DeviceSets(by_key, "mos_tt")


def model_for(cell: str, pins: tuple[str, ...], coeff: nc.Coefficients = COEFF) -> nm.NodeModel:
    return nm.NodeModel(sets_for(cell), paths.stdcell_spice(), {(cell, p): coeff for p in pins})


# --- the closed form: a step into an inverter without coupling --------------------------------------

def _inverter_times(out_edge: str, c: float) -> tuple[float, float]:
    """Delay (50 % to 50 %) and 20-80 % transition of the output after an ideal input step, from
    the integral of C dV / I with the DC start of the input's first level."""
    vin0 = 0.0 if out_edge == "fall" else VDD

    def pull_down(v, vin):   # NMOS current out of the output (A), PMOS current into it subtracted
        return NMOS_SET.current(vin, v, 0.0) - PMOS_SET.current(VDD - vin, VDD - v, 0.0)

    v0 = brentq(lambda v: pull_down(v, vin0), 1e-9, VDD - 1e-9, xtol=1e-15)
    vin1 = VDD - vin0
    sign = 1.0 if out_edge == "fall" else -1.0

    def time_to(level: float) -> float:
        return quad(lambda v: c / (sign * pull_down(v, vin1)), *sorted((level, v0)), limit=200,
                    epsabs=0.0, epsrel=1e-10)[0]

    lower, upper = time_to(0.2 * VDD), time_to(0.8 * VDD)
    return time_to(0.5 * VDD), abs(lower - upper)


@pytest.mark.parametrize("in_edge", ["rise", "fall"])
def test_a_step_into_an_inverter_without_coupling_is_the_integral_of_c_dv_over_i(in_edge):
    coeff = nc.Coefficients(diffusion=1.2e-3, overlap=0.0, gate=0.0)
    model = model_for("sg13g2_inv_1", ("A",), coeff)
    loads = [2e-15, 60e-15]
    got = model.tables(INV, in_edge, VDD, [1e-16], loads, TH)
    own = 1.2e-3 * (2.516e-13 + 3.808e-13)       # the two drains' ad on Y (kit netlist)
    for j, load in enumerate(loads):
        delay, transition = _inverter_times(INV.output_edge(in_edge), load + own)
        assert got["delay"][0, j] == pytest.approx(delay, rel=2e-3, abs=0.0)
        assert got["transition"][0, j] == pytest.approx(transition, rel=2e-3, abs=0.0)


def test_the_closed_form_tells_a_wrong_capacitance():
    """The closed-form check above must fail when the solve's capacitance is off by 2 %."""
    coeff = nc.Coefficients(diffusion=1.2e-3, overlap=0.0, gate=0.0)
    got = model_for("sg13g2_inv_1", ("A",), coeff).tables(INV, "rise", VDD, [1e-16], [60e-15], TH)
    own = 1.2e-3 * (2.516e-13 + 3.808e-13)
    delay, _ = _inverter_times("fall", 1.02 * (60e-15 + own))
    assert got["delay"][0, 0] != pytest.approx(delay, rel=2e-3, abs=0.0)


# --- the device form --------------------------------------------------------------------------------

def _circuit(cell: str) -> nc.Circuit:
    return nc.build_circuit(kit_cell(cell), "Y", sets_for(cell))


def _voltages(c: nc.Circuit, values: dict[str, float]) -> np.ndarray:
    v = np.zeros((1, c.width))
    for name, x in values.items():
        v[0, c.columns[name]] = x
    return v


def test_device_currents_are_eq_2_with_source_and_drain_exchanged_on_a_reverse_vds():
    c = _circuit("sg13g2_nand2_1")           # XN0: Y A net1 VSS; XP0: Y A VDD VDD
    base = dict(VDD=VDD, VSS=0.0, A=0.2, B=VDD)
    i, _ = nc.device_currents(c, _voltages(c, {**base, "Y": 0.15, "net1": 0.03}))
    k = {t.name: n for n, t in enumerate(c.transistors)}
    assert i[k["XN0"], 0] == pytest.approx(NMOS_SET.current(0.2 - 0.03, 0.12, 0.03), rel=1e-12, abs=0.0)
    assert i[k["XP0"], 0] == pytest.approx(-PMOS_SET.current(VDD - 0.2, VDD - 0.15, 0.0), rel=1e-12, abs=0.0)
    rev, _ = nc.device_currents(c, _voltages(c, {**base, "Y": 0.03, "net1": 0.15}))
    assert rev[k["XN0"], 0] == pytest.approx(-NMOS_SET.current(0.2 - 0.03, 0.12, 0.03), rel=1e-12, abs=0.0)


@pytest.mark.parametrize("y, net1", [(0.15, 0.03), (0.03, 0.15), (0.30, -0.02)])
def test_device_derivatives_match_differences(y, net1):
    c = _circuit("sg13g2_nand2_1")
    v = _voltages(c, dict(VDD=VDD, VSS=0.0, A=0.2, B=VDD, Y=y, net1=net1))
    i, g = nc.device_currents(c, v)
    for term in range(4):
        for t, cols in enumerate(c.terminals):
            dv = np.zeros_like(v)
            dv[0, cols[term]] = 1e-7
            numeric = (nc.device_currents(c, v + dv)[0] - nc.device_currents(c, v - dv)[0])[:, 0] / 2e-7
            # a terminal shared by two ends of one device (source = bulk) sums both derivatives
            expected = sum(g[t, k, 0] for k in range(4) if cols[k] == cols[term])
            assert expected == pytest.approx(numeric[t], rel=1e-5, abs=1e-7 * np.max(np.abs(g)))


def test_capacitances_follow_the_netlist_geometry():
    c = _circuit("sg13g2_nand2_1")
    maxwell, coupling = nc.node_matrices(c, COEFF.values(), "A")
    y, net1 = c.nodes.index("Y"), c.nodes.index("net1")
    # Y: three drains' ad; overlaps of XP1 (gate B), XP0 and XN0 (gate A) at their drains
    assert maxwell[y, y] == pytest.approx(1.2e-3 * (2 * 3.808e-13 + 2.516e-13) + 4e-10 * (2 * 1.12e-6 + 0.74e-6),
                                          rel=1e-9, abs=0.0)
    # net1: XN1's drain and XN0's source; overlaps of XN1 (gate B) and XN0 (gate A)
    assert maxwell[net1, net1] == pytest.approx(1.2e-3 * 2 * 2.516e-13 + 4e-10 * 2 * 0.74e-6, rel=1e-9, abs=0.0)
    assert maxwell[y, net1] == 0.0
    assert coupling[y] == pytest.approx(4e-10 * (1.12e-6 + 0.74e-6), rel=1e-9, abs=0.0)
    assert coupling[net1] == pytest.approx(4e-10 * 0.74e-6, rel=1e-9, abs=0.0)


# --- the DC state and the batch ---------------------------------------------------------------------

def test_the_dc_state_is_at_rest_and_matches_the_stack_solve():
    model = model_for("sg13g2_nand2_1", ("A", "B"))
    got = model.node_voltages(NAND_A, pin_high=False, vdd=VDD)
    ref = stack.solve_nodes(kit_cell("sg13g2_nand2_1"), model.sets, dict(VDD=VDD, VSS=0.0, A=0.0, B=VDD), VDD)
    for node in ("Y", "net1"):
        assert got[node] == pytest.approx(ref[node], rel=1e-6, abs=1e-9 * VDD)
    c = _circuit("sg13g2_nand2_1")
    f, _ = nc.node_currents(c, nc.Scatter.of(c), _voltages(c, dict(VDD=VDD, VSS=0.0, A=0.0, B=VDD, **got)), False)
    assert np.max(np.abs(f)) < 1e-9 * NMOS_SET.current(VDD, VDD, 0.0)


def test_a_stack_node_with_the_output_held_is_where_the_two_devices_carry_one_current():
    """nand2 A and B high, Y held at VDD: net1 settles where XN0 (Y to net1) and XN1 (net1 to VSS)
    carry one current (Eq. (10) of the reference paper, the two positions' currents equated)."""
    model = model_for("sg13g2_nand2_1", ("A", "B"))
    x = model.node_voltages(NAND_A, pin_high=True, vdd=VDD, output=VDD)["net1"]
    upper = NMOS_SET.current(VDD - x, VDD - x, x)
    lower = NMOS_SET.current(VDD, x, 0.0)
    assert 0.0 < x < 0.2 * VDD
    assert upper == pytest.approx(lower, rel=1e-6, abs=0.0)


def test_a_batch_of_points_and_arcs_equals_each_point_solved_alone():
    model = model_for("sg13g2_nand2_1", ("A", "B"))
    slews, loads = [2e-7, 3e-6], [1.5e-15, 20e-15, 300e-15]
    both = model.tables_many([(NAND_A, "rise"), (NAND_B, "fall")], VDD, slews, loads, TH)
    for (arc, edge), tables in zip([(NAND_A, "rise"), (NAND_B, "fall")], both):
        assert tables["delay"].shape == (2, 3)
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                one = model.tables(arc, edge, VDD, [s], [c], TH)
                assert one["delay"][0, 0] == pytest.approx(tables["delay"][i, j], rel=1e-9, abs=0.0)
                assert one["transition"][0, 0] == pytest.approx(tables["transition"][i, j], rel=1e-9, abs=0.0)
    rise = both[0]
    assert np.all(np.diff(rise["delay"], axis=1) > 0) and np.all(np.diff(rise["transition"], axis=1) > 0)


def test_a_point_short_of_its_thresholds_raises_naming_arc_and_point(monkeypatch):
    monkeypatch.setattr(nm, "MAX_ATTEMPTS", 3)
    with pytest.raises(nc.NodeModelError, match=r"sg13g2_inv_1/A->Y input rise .*transition 1e-07 s, load 2e-15 F"):
        model_for("sg13g2_inv_1", ("A",)).tables(INV, "rise", VDD, [1e-7], [2e-15], TH)


def test_a_pin_without_fitted_capacitances_is_refused():
    with pytest.raises(nc.NodeModelError, match=r"no fitted capacitances for cell sg13g2_nand2_1 pin B"):
        model_for("sg13g2_nand2_1", ("A",)).tables(NAND_B, "rise", VDD, [1e-7], [2e-15], TH)


def test_a_device_without_a_parameter_set_is_refused():
    sets = stack.DeviceSets({k: v for k, v in sets_for("sg13g2_inv_1").params.items() if k.startswith("n")}, "mos_tt")
    with pytest.raises(stack.ModelError, match=r"XP0 .* has no parameter set"):
        nm.NodeModel(sets, paths.stdcell_spice(), {("sg13g2_inv_1", "A"): COEFF}).tables(
            INV, "rise", VDD, [1e-7], [2e-15], TH)


# --- the crossings: the first, in both orders -------------------------------------------------------

def _one_row_batch(rising: bool) -> nm.Batch:
    b = nm.Batch.__new__(nm.Batch)
    b.rising = np.array([rising])
    b.levels = np.array([[0.5, 0.2, 0.8]] if rising else [[0.5, 0.8, 0.2]])
    return b


@pytest.mark.parametrize("rising", [True, False])
def test_a_level_keeps_its_first_crossing(rising):
    """Two intervals cross the 50 % level; the earlier crossing stands whichever is seen first in
    the list of intervals, and a later interval never replaces it."""
    b, sign = _one_row_batch(rising), (1.0 if rising else -1.0)
    mid = 0.5
    early = np.array([[0.0, mid - 0.1 * sign, 0.0, 1.0, mid + 0.1 * sign, 0.0]])
    late = np.array([[3.0, mid - 0.1 * sign, 0.0, 4.0, mid + 0.1 * sign, 0.0]])
    found = np.full((1, 3), np.nan)
    nm.hermite_crossings(b, np.array([0]), early, found)
    nm.hermite_crossings(b, np.array([0]), late, found)
    assert found[0, 0] == pytest.approx(0.5, abs=1e-9)
    found = np.full((1, 3), np.nan)
    nm.hermite_crossings(b, np.array([0]), late, found)
    assert found[0, 0] == pytest.approx(3.5, abs=1e-9)


def test_a_crossing_sits_on_the_hermite_cubic():
    """p(s) = s^3 on [0, 1] (values 0 and 1, slopes 0 and 3) crosses 0.125 at s = 0.5 and 0.027
    at s = 0.3 (a line through the ends would say 0.125 and 0.027); falling, 1 - s^3 the same."""
    for level, at in ((0.125, 0.5), (0.027, 0.3)):
        s = nm.cubic_root(np.array([0.0]), np.array([0.0]), np.array([1.0]), np.array([3.0]),
                          np.array([level]), np.array([1.0]))
        assert s[0] == pytest.approx(at, abs=1e-9)
        s = nm.cubic_root(np.array([1.0]), np.array([0.0]), np.array([0.0]), np.array([-3.0]),
                          np.array([1.0 - level]), np.array([-1.0]))
        assert s[0] == pytest.approx(at, abs=1e-9)
