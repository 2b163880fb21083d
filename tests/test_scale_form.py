"""scale's written form, the specification's K fit, its refusals and its gate's verdict, on fakes
(no ngspice): small Table objects, a model whose tau, switching point and DC span are fixed
numbers, and one Liberty header parsed from text.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

from pisublib import scale_job
from pisublib.characterize.arcs import Arc
from pisublib.extract.model import Params
from pisublib.kit import header, paths
from pisublib.liberty.library import Cell, Library, Pin, Table, TableTemplate, Timing
from pisublib.liberty.parse import parse_text
from pisublib.liberty.reader import read_library
from pisublib.models import scale, spec_form, stack
from pisublib.verify.gates import Verdict
from pisublib.verify.scale_checks import SupplyGate, judge_supplies

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_inv_1"
INV_ARC = Arc(CELL, "A", "Y", (), "negative_unate")
INV_MODEL = scale.ArcModel(INV_ARC, {})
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


class FixedModel(scale.Model):
    """A model whose tau (by output edge and supply), Vm / VDD and DC span / VDD (by supply) are
    given numbers."""

    def __init__(self, taus: dict, fractions: dict | None = None, spans: dict | None = None, sets=None,
                 box_vgs=(0.1, 0.4), netlist: Path | None = None):
        super().__init__(sets=sets, netlist=netlist, vt=0.0257, box_vgs=box_vgs)
        self.taus, self.fractions, self.spans = taus, fractions or {}, spans or {}

    def tau(self, am, out_edge, vdd):
        return self.taus[(out_edge, vdd)]

    def switching_fraction(self, arc, vdd):
        return self.fractions[vdd]

    def dc_span(self, arc, vdd, th):
        return self.spans[vdd]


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


def grid_reference(vdd: float) -> scale.Reference:
    """A reference whose four tables are BASE_NS plus a per-kind offset (ns) on SLEWS x LOADS."""
    tables = {kind: table(kind, SLEWS, LOADS, (BASE_NS + off) * 1e-9) for kind, off in KIND_OFFSET_NS.items()}
    return scale.Reference(vdd, library(vdd, tables))


def bilinear(v00: float, v10: float, v01: float, v11: float, f1: float, f2: float) -> float:
    """The value at (slew fraction f1, load fraction f2) of an interval from its corners, vSL with
    S, L = 0 at the lower and 1 at the upper slew and load; the comments give each interval's
    corners as v00, v10 (lower load), v01, v11 (upper load)."""
    return (1 - f1) * (1 - f2) * v00 + f1 * (1 - f2) * v10 + (1 - f1) * f2 * v01 + f1 * f2 * v11


# --- Lagrange weights -----------------------------------------------------------------------------

def test_two_supplies_give_linear_weights_summing_to_one():
    assert scale.lagrange_weights([0.2, 0.3], 0.27) == pytest.approx([0.3, 0.7], abs=1e-12)
    assert scale.lagrange_weights([0.2, 0.3], 0.22) == pytest.approx([0.8, 0.2], abs=1e-12)
    assert scale.lagrange_weights([0.2, 0.3], 0.2) == pytest.approx([1.0, 0.0], abs=1e-12)
    assert scale.lagrange_weights([0.2, 0.3], 0.3) == pytest.approx([0.0, 1.0], abs=1e-12)
    for vdd in (0.21, 0.25, 0.29):
        assert sum(scale.lagrange_weights([0.2, 0.3], vdd)) == pytest.approx(1.0, abs=1e-12)


def test_three_supplies_reproduce_a_quadratic_off_the_nodes():
    supplies = [0.2, 0.24, 0.3]

    def quadratic(v: float) -> float:
        return 3.0 * v * v - 2.0 * v + 0.5

    for vdd in (0.22, 0.27, 0.29, 0.33):      # first interval, last interval (twice), beyond the last node
        weights = scale.lagrange_weights(supplies, vdd)
        assert sum(w * quadratic(v) for w, v in zip(weights, supplies)) == pytest.approx(quadratic(vdd), abs=1e-12)


def test_three_unequal_weights_follow_their_supplies_in_either_order():
    # at 0.27 V: (0.03)(-0.03)/((-0.04)(-0.1)), (0.07)(-0.03)/((0.04)(-0.06)), (0.07)(0.03)/((0.1)(0.06))
    expected = [-0.225, 0.875, 0.35]
    assert scale.lagrange_weights([0.2, 0.24, 0.3], 0.27) == pytest.approx(expected, abs=1e-12)
    assert scale.lagrange_weights([0.3, 0.24, 0.2], 0.27) == pytest.approx(expected[::-1], abs=1e-12)


# --- load_floor -----------------------------------------------------------------------------------

LOAD_INDEX = (1e-15, 2e-15, 4e-15, 8e-15, 16e-15, 32e-15)
SLEW_INDEX = (1e-9, 4e-9, 16e-9)


# Vm / VDD by supply for the floor's model: every pair differs, so every reference carries a
# switching-point correction (a few ns at most at the largest input transition, far below the
# fake delays, 0.5 s and more in magnitude, of the tests that do not test the correction).
FLOOR_FRACTIONS = {0.2: 0.41, 0.25: 0.43, 0.27: 0.44, 0.3: 0.46, 0.35: 0.47}


def fake_delays(monkeypatch, signs: dict, other_slews: float = -1.0):
    """reference_value returns signs[(pin, out_edge, ref vdd)][load index] at the largest input
    transition (1.0 at every load for a key not given) and other_slews at every other one."""
    def value(model, ref, am, out_edge, quantity, vdd, slew, load, th):
        if slew != SLEW_INDEX[-1]:
            return other_slews
        pattern = signs.get((am.arc.pin, out_edge, ref.vdd), [1.0] * len(LOAD_INDEX))
        return pattern[LOAD_INDEX.index(load)]
    monkeypatch.setattr(scale, "reference_value", value)


def floor_of(ams, refs, vdd=0.25) -> int | None:
    return scale.load_floor(FixedModel({}, FLOOR_FRACTIONS), refs, ams, vdd, SLEW_INDEX, LOAD_INDEX, TH)


def two_refs() -> list[scale.Reference]:
    return [scale.Reference(0.2, None), scale.Reference(0.3, None)]


def test_floor_is_the_least_load_of_the_positive_run_up_to_the_largest(monkeypatch):
    # positive at index 2, negative again at 3: the floor is 4, neither the first positive (2) nor the largest (5)
    pattern = [-3.0, -1.0, 2.0, -0.5, 1.0, 4.0]
    fake_delays(monkeypatch, {("A", "fall", 0.2): pattern, ("A", "fall", 0.3): pattern})
    assert floor_of([INV_MODEL], two_refs()) == 4


def test_floor_is_none_when_the_largest_load_is_negative(monkeypatch):
    fake_delays(monkeypatch, {("A", "rise", 0.3): [1.0, 1.0, 1.0, 1.0, 1.0, -1.0]})
    assert floor_of([INV_MODEL], two_refs()) is None


def test_floor_uses_the_largest_input_transition(monkeypatch):
    fake_delays(monkeypatch, {}, other_slews=-1.0)          # positive only at the largest transition
    assert floor_of([INV_MODEL], two_refs()) == 0
    fake_delays(monkeypatch, {("A", "fall", 0.2): [-1.0] * 6}, other_slews=1.0)
    assert floor_of([INV_MODEL], two_refs()) is None


def test_floor_over_two_arcs_is_the_greater_floor_in_either_order(monkeypatch):
    arc_b = scale.ArcModel(Arc(CELL, "B", "Y", (), "negative_unate"), {})
    fake_delays(monkeypatch, {("A", "fall", 0.2): [-1.0, 1.0, 1.0, 1.0, 1.0, 1.0],     # floor 1 alone
                              ("B", "fall", 0.2): [1.0, -1.0, 1.0, -1.0, 1.0, 1.0]})   # floor 4 alone
    assert floor_of([INV_MODEL, arc_b], two_refs()) == 4
    assert floor_of([arc_b, INV_MODEL], two_refs()) == 4


def test_floor_over_two_edges_is_the_greater_floor_in_either_order(monkeypatch):
    fake_delays(monkeypatch, {("A", "fall", 0.3): [-1.0, -1.0, 1.0, 1.0, 1.0, 1.0],
                              ("A", "rise", 0.3): [-1.0, 1.0, 1.0, 1.0, 1.0, 1.0]})
    assert floor_of([INV_MODEL], two_refs()) == 2
    fake_delays(monkeypatch, {("A", "rise", 0.3): [-1.0, -1.0, 1.0, 1.0, 1.0, 1.0],
                              ("A", "fall", 0.3): [-1.0, 1.0, 1.0, 1.0, 1.0, 1.0]})
    assert floor_of([INV_MODEL], two_refs()) == 2


def test_floor_over_two_references_is_the_greater_floor_in_either_order(monkeypatch):
    # one reference negative where the weighted delay (weights 0.5, 0.5) is positive: still refused
    fake_delays(monkeypatch, {("A", "fall", 0.2): [-1.0, 5.0, 5.0, 5.0, 5.0, 5.0],    # floor 1 alone
                              ("A", "fall", 0.3): [5.0, 5.0, -1.0, 5.0, 5.0, 5.0]})   # floor 3 alone
    assert floor_of([INV_MODEL], two_refs()) == 3
    assert floor_of([INV_MODEL], two_refs()[::-1]) == 3
    fake_delays(monkeypatch, {("A", "fall", 0.3): [-1.0, 5.0, 5.0, 5.0, 5.0, 5.0],
                              ("A", "fall", 0.2): [5.0, 5.0, -1.0, 5.0, 5.0, 5.0]})
    assert floor_of([INV_MODEL], two_refs()) == 3
    assert floor_of([INV_MODEL], two_refs()[::-1]) == 3


def test_floor_needs_the_weighted_delay_positive_as_well(monkeypatch):
    # at 0.35 V the weights are -0.5 and 1.5: every reference is positive, the sum only from index 3
    fake_delays(monkeypatch, {("A", "fall", 0.2): [10.0] * 6,
                              ("A", "fall", 0.3): [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]})
    assert floor_of([INV_MODEL], two_refs(), vdd=0.35) == 3


def correction(ref_vdd: float, out_edge: str, vdd: float = 0.25) -> float:
    """The switching-point correction at the largest input transition (16 ns), written out:
    |Vm/VDD at vdd - Vm/VDD at the reference| times the input ramp's full time, 16 ns / derate 0.5
    / slew span (0.6 for the rising input of a falling output, 0.4 for the falling input of a
    rising one)."""
    span = 0.6 if out_edge == "fall" else 0.4
    return abs(FLOOR_FRACTIONS[vdd] - FLOOR_FRACTIONS[ref_vdd]) * 16e-9 / 0.5 / span


def test_switching_correction_is_the_distance_the_ramp_term_moves():
    model = FixedModel({}, FLOOR_FRACTIONS)
    # 0.2 V below and 0.3 V above the target in Vm / VDD: the raw difference changes sign between them
    written_out = {(0.2, "fall"): 0.02 * 16e-9 / 0.5 / 0.6, (0.3, "fall"): 0.03 * 16e-9 / 0.5 / 0.6,
                   (0.2, "rise"): 0.02 * 16e-9 / 0.5 / 0.4, (0.3, "rise"): 0.03 * 16e-9 / 0.5 / 0.4}
    for (ref_vdd, out_edge), expected in written_out.items():
        got = scale.switching_correction(model, scale.Reference(ref_vdd, None), INV_MODEL, out_edge, 0.25, 16e-9, TH)
        assert got == pytest.approx(expected, rel=1e-12)
        assert correction(ref_vdd, out_edge) == pytest.approx(expected, rel=1e-12)


def test_floor_needs_each_reference_just_above_its_switching_correction(monkeypatch):
    # every fake value here is positive and the weights at 0.25 V are 0.5 and 0.5: the weighted
    # delay is positive, so only the correction term decides
    model = FixedModel({}, FLOOR_FRACTIONS)
    for ref_vdd in (0.2, 0.3):
        for out_edge in scale.EDGES:
            c = correction(ref_vdd, out_edge)
            above, below = c * (1 + 1e-6), c * (1 - 1e-6)
            at = scale.switching_correction(model, scale.Reference(ref_vdd, None), INV_MODEL, out_edge, 0.25,
                                            SLEW_INDEX[-1], TH)
            cases = (([above] * 6, 0),
                     ([below, above, above, above, above, above], 1),
                     ([above, below, below, above, above, above], 3),
                     ([above, above, above, above, above, below], None),
                     ([at] * 6, None))                  # equal to the correction is not above it
            for pattern, expected in cases:
                fake_delays(monkeypatch, {("A", out_edge, ref_vdd): pattern})
                assert floor_of([INV_MODEL], two_refs()) == expected, (ref_vdd, out_edge, pattern)
                assert floor_of([INV_MODEL], two_refs()[::-1]) == expected, (ref_vdd, out_edge, pattern)


def test_floor_compares_each_reference_with_its_own_correction(monkeypatch):
    # at 0.25 V the 0.2 V reference carries 0.02 and the 0.3 V one 0.03 (times the full ramp time);
    # at 0.27 V the other way round. Both references predict v = 0.025 full ramp times where the
    # pattern says so: the one with the smaller correction passes there, the other fails.
    # Every value is positive and both weights positive: the weighted delay is positive.
    full_fall, full_rise = 16e-9 / 0.5 / 0.6, 16e-9 / 0.5 / 0.4
    v_fall, v_rise = 0.025 * full_fall, 0.025 * full_rise
    assert correction(0.2, "fall") < v_fall < correction(0.3, "fall")
    assert correction(0.3, "rise", 0.27) < v_rise < correction(0.2, "rise", 0.27)
    fake_delays(monkeypatch, {("A", "fall", 0.2): [v_fall] * 6,                       # passes everywhere
                              ("A", "fall", 0.3): [v_fall] * 3 + [1.0] * 3})          # fails at 0..2
    assert floor_of([INV_MODEL], two_refs()) == 3
    assert floor_of([INV_MODEL], two_refs()[::-1]) == 3
    fake_delays(monkeypatch, {("A", "rise", 0.3): [v_rise] * 6,                       # passes everywhere
                              ("A", "rise", 0.2): [v_rise] * 4 + [1.0] * 2})          # fails at 0..3
    assert floor_of([INV_MODEL], two_refs(), vdd=0.27) == 4
    assert floor_of([INV_MODEL], two_refs()[::-1], vdd=0.27) == 4


# --- the written form's interpolation -------------------------------------------------------------

# tau by (output edge, supply): rho from 0.3 V to 0.25 V is 2.0 (fall) and 2.5 (rise),
# from 0.2 V to 0.25 V 0.5 (fall) and 0.4 (rise)
TAUS = {("fall", 0.3): 1.0, ("fall", 0.27): 1.6, ("fall", 0.25): 2.0, ("fall", 0.2): 4.0,
        ("rise", 0.3): 1.0, ("rise", 0.27): 1.9, ("rise", 0.25): 2.5, ("rise", 0.2): 6.25}
# Vm / VDD and |Vin(upper slew threshold) - Vin(lower)| / VDD by supply
FRACTIONS = {0.3: 0.46, 0.27: 0.44, 0.25: 0.43, 0.2: 0.41}
SPANS = {0.3: 0.21, 0.27: 0.23, 0.25: 0.24, 0.2: 0.27}


def reference_delay(ref_vdd: float, out_edge: str, slew: float, load: float) -> float:
    return reference_quantity(ref_vdd, out_edge, "delay", slew, load)


def reference_quantity(ref_vdd: float, out_edge: str, quantity: str, slew: float, load: float,
                       vdd: float = 0.25) -> float:
    model = FixedModel(TAUS, FRACTIONS, SPANS)
    return scale.reference_value(model, grid_reference(ref_vdd), INV_MODEL, out_edge, quantity, vdd, slew, load, TH)


def test_delay_from_a_reference_in_the_last_interval_of_both_axes():
    # fall output, rising input: rho = 2.0, x = 10e-9 / 2.0 = 5e-9 (fraction 0.5 of 3..7 ns),
    # load 8 fF (fraction 2/3 of 4..10 fF); cell_fall 3.3, 4.2 ns (4 fF), 4.7, 6.0 ns (10 fF)
    table_ns = bilinear(3.3, 4.2, 4.7, 6.0, 0.5, 2.0 / 3.0)
    ramp_ref = (0.46 - 0.5) * 5e-9 / 0.5 / 0.6         # at the reference's supply, input transition x
    ramp_target = (0.43 - 0.5) * 10e-9 / 0.5 / 0.6     # at the target, input transition s
    expected = 2.0 * (table_ns * 1e-9 - ramp_ref) + ramp_target
    assert reference_delay(0.3, "fall", 10e-9, 8e-15) == pytest.approx(expected, rel=1e-12)


def test_delay_from_a_reference_in_the_first_interval_of_both_axes():
    # rise output, falling input: rho = 0.4, x = 0.8e-9 / 0.4 = 2e-9 (fraction 0.5 of 1..3 ns),
    # load 2 fF (fraction 1/3 of 1..4 fF); cell_rise 2.5, 2.9 ns (1 fF), 3.1, 3.8 ns (4 fF)
    table_ns = bilinear(2.5, 2.9, 3.1, 3.8, 0.5, 1.0 / 3.0)
    ramp_ref = -(0.41 - 0.5) * 2e-9 / 0.5 / 0.4
    ramp_target = -(0.43 - 0.5) * 0.8e-9 / 0.5 / 0.4
    expected = 0.4 * (table_ns * 1e-9 - ramp_ref) + ramp_target
    assert reference_delay(0.2, "rise", 0.8e-9, 2e-15) == pytest.approx(expected, rel=1e-12)


def transition_without_span(ref_vdd: float, out_edge: str, slew: float, load: float, rho: float) -> float:
    """rho R_r(s / rho, C): the form with the DC span ratio left out, which the tests below must tell apart."""
    return rho * grid_reference(ref_vdd).table(CELL, "A", f"{out_edge}_transition").interpolate(slew / rho, load)


def test_transition_from_a_reference_in_the_last_interval_of_both_axes():
    # rise output from 0.3 V: rho = 2.5, g = span(0.25) / span(0.3) = 0.24 / 0.21 = 8/7;
    # s = 10.9375 ns is read at s g / rho = 10.9375 * 8/7 / 2.5 = 5 ns (fraction 0.5 of 3..7 ns),
    # load 8 fF (fraction 2/3 of 4..10 fF); rise_transition 5.0, 5.9 ns (4 fF), 6.4, 7.7 ns (10 fF)
    expected = 2.5 * bilinear(5.0, 5.9, 6.4, 7.7, 0.5, 2.0 / 3.0) * 1e-9
    got = reference_quantity(0.3, "rise", "transition", 10.9375e-9, 8e-15)
    assert got == pytest.approx(expected, rel=1e-12)
    # read at s / rho = 4.375 ns instead (g ignored), the value is another one
    assert transition_without_span(0.3, "rise", 10.9375e-9, 8e-15, 2.5) != pytest.approx(expected, rel=1e-2)


def test_transition_from_a_reference_in_the_first_interval_of_both_axes():
    # fall output from 0.2 V: rho = 0.5, g = span(0.25) / span(0.2) = 0.24 / 0.27 = 8/9;
    # s = 1.40625 ns is read at s g / rho = 1.40625 * 8/9 / 0.5 = 2.5 ns (fraction 0.75 of 1..3 ns),
    # load 3 fF (fraction 2/3 of 1..4 fF); fall_transition 3.1, 3.5 ns (1 fF), 3.7, 4.4 ns (4 fF)
    expected = 0.5 * bilinear(3.1, 3.5, 3.7, 4.4, 0.75, 2.0 / 3.0) * 1e-9
    got = reference_quantity(0.2, "fall", "transition", 1.40625e-9, 3e-15)
    assert got == pytest.approx(expected, rel=1e-12)
    # read at s / rho = 2.8125 ns instead (g ignored), the value is another one
    assert transition_without_span(0.2, "fall", 1.40625e-9, 3e-15, 0.5) != pytest.approx(expected, rel=1e-2)


def test_written_value_is_the_weighted_sum_of_the_references():
    # at 0.27 V the weights of the 0.2 V and 0.3 V references are 0.3 and 0.7
    model = FixedModel(TAUS, FRACTIONS, SPANS)
    for refs in ([grid_reference(0.2), grid_reference(0.3)], [grid_reference(0.3), grid_reference(0.2)]):
        for out_edge, quantity in (("fall", "delay"), ("rise", "transition")):
            from_low = reference_quantity(0.2, out_edge, quantity, 2.2e-9, 6e-15, vdd=0.27)
            from_high = reference_quantity(0.3, out_edge, quantity, 2.2e-9, 6e-15, vdd=0.27)
            got = scale.written_value(model, refs, INV_MODEL, out_edge, quantity, 0.27, 2.2e-9, 6e-15, TH)
            assert got == pytest.approx(0.3 * from_low + 0.7 * from_high, rel=1e-12)
            assert from_low != pytest.approx(from_high, rel=1e-2)


def test_at_a_reference_supply_the_reference_table_is_returned():
    taus = {("fall", 0.3): 1.0, ("fall", 0.2): 4.0, ("rise", 0.3): 1.0, ("rise", 0.2): 6.25}
    model = FixedModel(taus, FRACTIONS, SPANS)
    refs = [grid_reference(0.2), grid_reference(0.3)]
    # cell_fall at 4 ns (fraction 0.25 of 3..7 ns), 7 fF (fraction 0.5 of 4..10 fF); at 3 ns, 10 fF a node
    off_grid = bilinear(3.3, 4.2, 4.7, 6.0, 0.25, 0.5) * 1e-9
    on_grid = 4.7e-9
    for slew, load, expected in ((4e-9, 7e-15, off_grid), (3e-9, 10e-15, on_grid)):
        for quantity, offset_ns in (("delay", 0.0), ("transition", 1.1)):
            got = scale.written_value(model, refs, INV_MODEL, "fall", quantity, 0.3, slew, load, TH)
            assert got == pytest.approx(expected + offset_ns * 1e-9, rel=1e-12)


# --- the written grid -----------------------------------------------------------------------------

GRID_LOADS = (1e-15, 4e-15, 10e-15)


def grid_refs(slews) -> list[scale.Reference]:
    """Two references (0.3 V is the top, whose grid is written) with one template of the given input
    transitions and the loads GRID_LOADS."""
    tpl = TableTemplate("T", "input_net_transition", "total_output_net_capacitance",
                        np.asarray(slews, dtype=float), np.asarray(GRID_LOADS))
    return [scale.Reference(v, library(v, {}, templates={"T": tpl})) for v in (0.2, 0.3)]


def test_written_grid_refuses_references_whose_loads_differ():
    refs = grid_refs((1e-9 / 1.5, 1e-9, 3e-9, 7e-9, 7e-9 * 1.5))
    other = TableTemplate("T", "input_net_transition", "total_output_net_capacitance",
                          refs[0].lib.templates["T"].index_1, np.asarray(GRID_LOADS) * 1.01)
    refs[0] = scale.Reference(0.2, library(0.2, {}, templates={"T": other}))
    with pytest.raises(scale.ScaleError, match="load indices differ"):
        scale.written_grid(grid_model(), refs, 0.25, "X")


def grid_model() -> FixedModel:
    # the kit's netlist gives slew_factor its sg13g2_inv_1 arc; TAUS give the factor from 0.3 V to
    # 0.25 V: sqrt((2.0 / 1.0) (2.5 / 1.0)) = sqrt(5)
    return FixedModel(TAUS, netlist=paths.stdcell_spice())


def test_written_grid_drops_the_margins_and_multiplies_the_rest_by_the_factor():
    inner = (1e-9, 3e-9, 7e-9)
    grid, factor = scale.written_grid(grid_model(), grid_refs((1e-9 / 1.5,) + inner + (7e-9 * 1.5,)), 0.25, "X")
    assert factor == pytest.approx(math.sqrt(5.0), rel=1e-12)
    assert grid.slews == pytest.approx([s * math.sqrt(5.0) for s in inner], rel=1e-12)
    assert grid.loads == GRID_LOADS
    assert grid.slew_factor == factor
    assert grid.template == "TIMING_DELAY_3x3_X"


def test_written_grid_refuses_a_reference_without_margins():
    for slews in ((1e-9, 3e-9, 7e-9, 15e-9),                 # ratios 3 and 15/7 at the ends
                  (1e-9 / 1.5, 1e-9, 1.5e-9)):                # 1.5 at both ends, but only three values
        with pytest.raises(scale.ScaleError, match="no margin values"):
            scale.written_grid(grid_model(), grid_refs(slews), 0.25, "X")


def test_written_grid_refuses_a_garbled_margin_at_either_end():
    inner = (1e-9, 3e-9, 7e-9)
    for slews in ((1e-9 / 1.4,) + inner + (7e-9 * 1.5,), (1e-9 / 1.5,) + inner + (7e-9 * 1.4,)):
        with pytest.raises(scale.ScaleError, match="no margin values"):
            scale.written_grid(grid_model(), grid_refs(slews), 0.25, "X")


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
        fit = spec_form.fit_k(model, nominal, refs, [(INV_MODEL, "fall")], "single NMOS", "delay")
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
        scale.check_inputs(project_library(), {"corner": "mos_ff", "temperature_c": 25.0}, [])
    assert scale.check_inputs(project_library(), {"corner": "mos_tt", "temperature_c": 25.0}, []) == "mos_tt"


def test_domain_refuses_just_past_each_end_and_accepts_the_ends():
    domain = scale.Domain(0.2, 0.28, ("references at 0.2, 0.3 V",))
    for vdd in (0.2, 0.28, 0.25):
        domain.check(vdd)
    for vdd in (0.2 - 1e-9, 0.28 + 1e-9):
        with pytest.raises(scale.ScaleError, match="outside scale's domain 0.2-0.28 V"):
            domain.check(vdd)


def domain_of(vth0s: list[float], box_vgs, ref_supplies=(0.2, 0.3)) -> scale.Domain:
    sets = {f"d{i}": Params(1e-7, 1.4, v, 0.05, 0.1, 0.0257) for i, v in enumerate(vth0s)}
    model = FixedModel({}, sets=stack.DeviceSets(sets, "mos_tt"), box_vgs=box_vgs)
    return scale.scale_domain(model, [scale.Reference(v, None) for v in ref_supplies])


def test_domain_top_is_below_the_least_vth0_in_either_order():
    assert domain_of([0.29, 0.35], (0.1, 0.4)).hi == pytest.approx(0.289, abs=1e-12)
    assert domain_of([0.35, 0.29], (0.1, 0.4)).hi == pytest.approx(0.289, abs=1e-12)
    assert domain_of([0.45, 0.40], (0.1, 0.27)).hi == pytest.approx(0.27, abs=1e-12)
    assert domain_of([0.45, 0.40], (0.1, 0.4)).hi == pytest.approx(0.3, abs=1e-12)


def test_domain_bottom_is_the_greater_of_the_box_and_the_lowest_reference():
    assert domain_of([0.4], (0.1, 0.4)).lo == pytest.approx(0.2, abs=1e-12)
    assert domain_of([0.4], (0.23, 0.4)).lo == pytest.approx(0.23, abs=1e-12)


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


def test_no_gate_or_check_supply_is_a_reference():
    """The leave-out check runs at the gate's supplies too, at other positions (the position lists'
    fractions are disjoint: test_leave_out_positions_are_not_the_gates); no reference is judged."""
    lists = {"check": set(scale_job.CHECK_SUPPLIES), "gate": set(scale_job.GATE_SUPPLIES),
             "reference": set(scale_job.REFERENCE_SUPPLIES)}
    assert all(lists.values())
    for a, b in (("check", "reference"), ("gate", "reference")):
        assert not lists[a] & lists[b], (a, b)
    assert lists["gate"] <= lists["check"]


def test_leave_out_positions_are_not_the_gates():
    from pisublib.verify import positions

    gate = set(positions.GATE.fractions)
    for plan in (positions.LEAVE_OUT, positions.LEAVE_OUT_SECOND):
        assert not gate & set(plan.fractions), plan.name
    assert not set(positions.LEAVE_OUT.fractions) & set(positions.LEAVE_OUT_SECOND.fractions)


# --- the written tables: the vector form equals the scalar one ---------------------------------------

def test_reference_table_equals_reference_value_at_every_slew_and_load():
    """scaled_cell writes reference_table (every load of the reference at once); the floor and these
    tests use reference_value (one point): both must give the same number, inside the index, in its
    last interval and outside it (linear extrapolation from the end intervals)."""
    model = FixedModel(TAUS, FRACTIONS, SPANS)
    slews = np.array([0.5e-9, 1.7e-9, 4e-9, 6.9e-9, 9e-9, 20e-9])
    for ref_vdd in (0.2, 0.3):
        ref = grid_reference(ref_vdd)
        for out_edge in ("rise", "fall"):
            for quantity in ("delay", "transition"):
                table = scale.reference_table(model, ref, INV_MODEL, out_edge, quantity, 0.25, slews, TH)
                assert table.shape == (len(slews), len(LOADS))
                for i, s in enumerate(slews):
                    for j, c in enumerate(LOADS):
                        one = scale.reference_value(model, ref, INV_MODEL, out_edge, quantity, 0.25, s, c, TH)
                        assert table[i, j] == pytest.approx(one, rel=1e-12, abs=1e-24), (ref_vdd, out_edge, quantity, s, c)


def test_interpolate_slews_extrapolates_from_the_end_intervals():
    t = table("cell_rise", SLEWS, LOADS, BASE_NS * 1e-9)
    x = np.array([0.5e-9, 8e-9])
    got = scale.interpolate_slews(t, x)
    for k, s in enumerate(x):
        for j, c in enumerate(LOADS):
            assert got[k, j] == pytest.approx(t.interpolate(s, c), rel=1e-12)


def test_dc_span_refuses_slew_thresholds_that_differ_between_edges():
    model = scale.Model(sets=None, netlist=None, vt=0.0257, box_vgs=(0.05, 0.3))
    arc = INV_MODEL.arc
    with pytest.raises(scale.ScaleError, match="same slew thresholds"):
        model.dc_span(arc, 0.25, TH)          # TH: 20-80 % rising, 30-70 % falling
