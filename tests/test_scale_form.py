"""scale's written form (models.scale, models.scaled_library), the specification's K fit, its
refusals and its gate's verdict, on fakes (no ngspice): small Table objects, a model whose tau,
switching point and DC span are fixed numbers, and one Liberty header parsed from text. scale works
per timing group: each reference table is named by its group's key (related pin, when or '').
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from pisublib import scale_job
from pisublib.characterize.arcs import Arc, TimingArc
from pisublib.characterize.corner import Corner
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


A, B = ("A", ""), ("B", "")          # group keys: related pin and when ('' unconditioned)


def fake_delays(monkeypatch, signs: dict, other_slews: float = -1.0):
    """reference_value (as scaled_library calls it) returns signs[(group key, out_edge, ref
    vdd)][load index] at the largest input transition (1.0 at every load for a key not given) and
    other_slews at every other one; a call that names no group key, or asks for another quantity
    than the delay, fails, and so does a signs key that is not a group key."""
    if any(not (isinstance(k[0], tuple) and len(k[0]) == 2) for k in signs):
        raise AssertionError(f"signs are keyed by ((pin, when), out_edge, ref vdd): {sorted(signs)}")
    def value(model, ref, am, out_edge, quantity, vdd, slew, load, th, key=None):
        if key is None or quantity != "delay":
            raise AssertionError(f"load_floor read the reference without a group key or not a delay "
                                 f"({key}, {quantity})")
        if slew != SLEW_INDEX[-1]:
            return other_slews
        pattern = signs.get((key, out_edge, ref.vdd), [1.0] * len(LOAD_INDEX))
        return pattern[LOAD_INDEX.index(load)]
    monkeypatch.setattr(scaled_library, "reference_value", value)


def carried(am: scale.ArcModel, when: str | None = None, sense: str = "negative_unate") -> scaled_library.GroupScale:
    """A timing group of one state carried by that state's model."""
    group = TimingArc(am.arc.cell, am.arc.pin, am.arc.output, sense, when, (am.arc,))
    return scaled_library.GroupScale(group, Timing(am.arc.pin, sense, "combinational", when), (am,))


INV_GROUP = carried(INV_MODEL)


def floor_of(groups, refs, vdd=0.25) -> int | None:
    return scaled_library.load_floor(FixedModel({}, FLOOR_FRACTIONS), refs, groups, vdd, SLEW_INDEX, LOAD_INDEX, TH)


def two_refs() -> list[scale.Reference]:
    return [scale.Reference(0.2, None), scale.Reference(0.3, None)]


def test_floor_is_the_least_load_of_the_positive_run_up_to_the_largest(monkeypatch):
    # positive at index 2, negative again at 3: the floor is 4, neither the first positive (2) nor the largest (5)
    pattern = [-3.0, -1.0, 2.0, -0.5, 1.0, 4.0]
    fake_delays(monkeypatch, {(A, "fall", 0.2): pattern, (A, "fall", 0.3): pattern})
    assert floor_of([INV_GROUP], two_refs()) == 4


def test_floor_is_none_when_the_largest_load_is_negative(monkeypatch):
    fake_delays(monkeypatch, {(A, "rise", 0.3): [1.0, 1.0, 1.0, 1.0, 1.0, -1.0]})
    assert floor_of([INV_GROUP], two_refs()) is None


def test_floor_uses_the_largest_input_transition(monkeypatch):
    fake_delays(monkeypatch, {}, other_slews=-1.0)          # positive only at the largest transition
    assert floor_of([INV_GROUP], two_refs()) == 0
    fake_delays(monkeypatch, {(A, "fall", 0.2): [-1.0] * 6}, other_slews=1.0)
    assert floor_of([INV_GROUP], two_refs()) is None


def test_floor_over_two_arcs_is_the_greater_floor_in_either_order(monkeypatch):
    arc_b = carried(scale.ArcModel(Arc(CELL, "B", "Y", (), "negative_unate"), {}))
    fake_delays(monkeypatch, {(A, "fall", 0.2): [-1.0, 1.0, 1.0, 1.0, 1.0, 1.0],     # floor 1 alone
                              (B, "fall", 0.2): [1.0, -1.0, 1.0, -1.0, 1.0, 1.0]})   # floor 4 alone
    assert floor_of([INV_GROUP, arc_b], two_refs()) == 4
    assert floor_of([arc_b, INV_GROUP], two_refs()) == 4


def test_floor_over_two_when_groups_of_one_pin_is_the_greater_floor_in_either_order(monkeypatch):
    # an xor2-like pin A with a group for each state of B: each group reads its own reference tables
    # (its key names its when), so the two floors differ although the pin is the same
    pos = carried(scale.ArcModel(Arc(CELL, "A", "Y", (("B", False),), "positive_unate"), {}), "!B", "positive_unate")
    neg = carried(scale.ArcModel(Arc(CELL, "A", "Y", (("B", True),), "negative_unate"), {}), "B")
    assert (pos.key, neg.key) == (("A", "!B"), ("A", "B"))
    fake_delays(monkeypatch, {(("A", "!B"), "rise", 0.2): [-1.0, 1.0, 1.0, 1.0, 1.0, 1.0],    # floor 1 alone
                              (("A", "B"), "rise", 0.2): [1.0, 1.0, -1.0, 1.0, 1.0, 1.0]})    # floor 3 alone
    assert floor_of([pos, neg], two_refs()) == 3
    assert floor_of([neg, pos], two_refs()) == 3
    assert floor_of([pos], two_refs()) == 1 and floor_of([neg], two_refs()) == 3


def test_floor_over_two_edges_is_the_greater_floor_in_either_order(monkeypatch):
    fake_delays(monkeypatch, {(A, "fall", 0.3): [-1.0, -1.0, 1.0, 1.0, 1.0, 1.0],
                              (A, "rise", 0.3): [-1.0, 1.0, 1.0, 1.0, 1.0, 1.0]})
    assert floor_of([INV_GROUP], two_refs()) == 2
    fake_delays(monkeypatch, {(A, "rise", 0.3): [-1.0, -1.0, 1.0, 1.0, 1.0, 1.0],
                              (A, "fall", 0.3): [-1.0, 1.0, 1.0, 1.0, 1.0, 1.0]})
    assert floor_of([INV_GROUP], two_refs()) == 2


def test_floor_over_two_references_is_the_greater_floor_in_either_order(monkeypatch):
    # one reference negative where the weighted delay (weights 0.5, 0.5) is positive: still refused
    fake_delays(monkeypatch, {(A, "fall", 0.2): [-1.0, 5.0, 5.0, 5.0, 5.0, 5.0],    # floor 1 alone
                              (A, "fall", 0.3): [5.0, 5.0, -1.0, 5.0, 5.0, 5.0]})   # floor 3 alone
    assert floor_of([INV_GROUP], two_refs()) == 3
    assert floor_of([INV_GROUP], two_refs()[::-1]) == 3
    fake_delays(monkeypatch, {(A, "fall", 0.3): [-1.0, 5.0, 5.0, 5.0, 5.0, 5.0],
                              (A, "fall", 0.2): [5.0, 5.0, -1.0, 5.0, 5.0, 5.0]})
    assert floor_of([INV_GROUP], two_refs()) == 3
    assert floor_of([INV_GROUP], two_refs()[::-1]) == 3


def test_floor_needs_the_weighted_delay_positive_as_well(monkeypatch):
    # at 0.35 V the weights are -0.5 and 1.5: every reference is positive, the sum only from index 3
    fake_delays(monkeypatch, {(A, "fall", 0.2): [10.0] * 6,
                              (A, "fall", 0.3): [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]})
    assert floor_of([INV_GROUP], two_refs(), vdd=0.35) == 3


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
                fake_delays(monkeypatch, {(A, out_edge, ref_vdd): pattern})
                assert floor_of([INV_GROUP], two_refs()) == expected, (ref_vdd, out_edge, pattern)
                assert floor_of([INV_GROUP], two_refs()[::-1]) == expected, (ref_vdd, out_edge, pattern)


def test_floor_compares_each_reference_with_its_own_correction(monkeypatch):
    # at 0.25 V the 0.2 V reference carries 0.02 and the 0.3 V one 0.03 (times the full ramp time);
    # at 0.27 V the other way round. Both references predict v = 0.025 full ramp times where the
    # pattern says so: the one with the smaller correction passes there, the other fails.
    # Every value is positive and both weights positive: the weighted delay is positive.
    full_fall, full_rise = 16e-9 / 0.5 / 0.6, 16e-9 / 0.5 / 0.4
    v_fall, v_rise = 0.025 * full_fall, 0.025 * full_rise
    assert correction(0.2, "fall") < v_fall < correction(0.3, "fall")
    assert correction(0.3, "rise", 0.27) < v_rise < correction(0.2, "rise", 0.27)
    fake_delays(monkeypatch, {(A, "fall", 0.2): [v_fall] * 6,                       # passes everywhere
                              (A, "fall", 0.3): [v_fall] * 3 + [1.0] * 3})          # fails at 0..2
    assert floor_of([INV_GROUP], two_refs()) == 3
    assert floor_of([INV_GROUP], two_refs()[::-1]) == 3
    fake_delays(monkeypatch, {(A, "rise", 0.3): [v_rise] * 6,                       # passes everywhere
                              (A, "rise", 0.2): [v_rise] * 4 + [1.0] * 2})          # fails at 0..3
    assert floor_of([INV_GROUP], two_refs(), vdd=0.27) == 4
    assert floor_of([INV_GROUP], two_refs()[::-1], vdd=0.27) == 4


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
    return scale.reference_value(model, grid_reference(ref_vdd), INV_MODEL, out_edge, quantity, vdd, slew, load, TH,
                                 INV_KEY)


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
    return rho * grid_reference(ref_vdd).table(CELL, INV_KEY, f"{out_edge}_transition").interpolate(slew / rho, load)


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
BUF_LOADS = (1e-15, 0.3e-12, 2.4e-12)          # a cell of its own load index, as sg13g2_buf_8's
BUF = "sg13g2_buf_8"
INNER = (1e-9, 3e-9, 7e-9)
MARGINED = (1e-9 / 1.5,) + INNER + (7e-9 * 1.5,)


def template(name: str, slews, loads) -> TableTemplate:
    return TableTemplate(name, "input_net_transition", "total_output_net_capacitance",
                         np.asarray(slews, dtype=float), np.asarray(loads, dtype=float))


def family_library(vdd: float, templates: dict[str, list[TableTemplate]]) -> Library:
    """A reference whose cells (name -> the templates its tables use, in turn) each hold one
    timing group whose tables use those templates; every template is defined in the library."""
    cells = {}
    for name, tpls in templates.items():
        tables = {kind: Table(kind, t.name, t.variable_1, t.variable_2, t.index_1, t.index_2,
                              np.ones((len(t.index_1), len(t.index_2))))
                  for kind, t in zip(("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                                     tpls * 4)}
        pins = {"A": Pin("A", "input"),
                "Y": Pin("Y", "output", function="!A", timings=[Timing("A", "negative_unate", "combinational",
                                                                      tables=tables)])}
        cells[name] = Cell(name, 1.0, pins)
    lib = library(vdd, {}, templates={t.name: t for tpls in templates.values() for t in tpls})
    lib.cells = cells
    return lib


def grid_refs(slews, buf_slews=None, names=("T", "T_BUF"), buf_loads_low=BUF_LOADS) -> list[scale.Reference]:
    """Two references (0.3 V is the top, whose grids are written): sg13g2_inv_1 on a template of the
    given input transitions and the loads GRID_LOADS, sg13g2_buf_8 on one of its own (BUF_LOADS;
    at 0.2 V buf_loads_low)."""
    buf_slews = slews if buf_slews is None else buf_slews
    return [scale.Reference(v, family_library(v, {CELL: [template(names[0], slews, GRID_LOADS)],
                                                   BUF: [template(names[1], buf_slews,
                                                                  buf_loads_low if v == 0.2 else BUF_LOADS)]}))
            for v in (0.2, 0.3)]


def grid_model() -> FixedModel:
    # the kit's netlist gives slew_factor its sg13g2_inv_1 arc; TAUS give the factor from 0.3 V to
    # 0.25 V: sqrt((2.0 / 1.0) (2.5 / 1.0)) = sqrt(5)
    return FixedModel(TAUS, netlist=paths.stdcell_spice())


def test_written_grid_refuses_the_one_cell_whose_loads_differ_between_references():
    refs = grid_refs(MARGINED, buf_loads_low=tuple(c * 1.01 for c in BUF_LOADS))
    grid, _ = scaled_library.written_grid(grid_model(), refs, 0.25, "X", CELL)     # the other cell's agree
    assert grid.loads == GRID_LOADS
    with pytest.raises(scale.ScaleError, match="load indices of sg13g2_buf_8 differ"):
        scaled_library.written_grid(grid_model(), refs, 0.25, "X", BUF)


def test_written_grid_drops_the_margins_and_multiplies_the_rest_by_the_factor():
    grid, factor = scaled_library.written_grid(grid_model(), grid_refs(MARGINED), 0.25, "X", CELL)
    assert factor == pytest.approx(math.sqrt(5.0), rel=1e-12)
    assert grid.slews == pytest.approx([s * math.sqrt(5.0) for s in INNER], rel=1e-12)
    assert grid.loads == GRID_LOADS
    assert grid.slew_factor == factor
    assert grid.template == "TIMING_DELAY_3x3_X"
    assert scaled_library.written_grid(grid_model(), grid_refs(MARGINED), 0.25, "X")[0] == grid   # first cell


def test_each_family_keeps_its_own_loads_and_its_templates_suffix():
    refs = grid_refs(MARGINED, names=("TIMING_DELAY_5x3_0p30V", "TIMING_DELAY_5x3_0p30V_2p4pF"))
    small, _ = scaled_library.written_grid(grid_model(), refs, 0.25, "0p25V", CELL)
    buf, _ = scaled_library.written_grid(grid_model(), refs, 0.25, "0p25V", BUF)
    assert (small.template, small.loads) == ("TIMING_DELAY_3x3_0p25V", GRID_LOADS)
    assert (buf.template, buf.loads) == ("TIMING_DELAY_3x3_0p25V_2p4pF", BUF_LOADS)
    assert buf.slews == small.slews


def test_a_cell_on_two_templates_or_an_undefined_one_is_refused():
    two = family_library(0.3, {CELL: [template("T1", MARGINED, GRID_LOADS), template("T2", MARGINED, GRID_LOADS)]})
    with pytest.raises(scale.ScaleError, match=r"uses templates \['T1', 'T2'\]"):
        scaled_library.cell_template(two, CELL)
    undefined = family_library(0.3, {CELL: [template("T1", MARGINED, GRID_LOADS)]})
    undefined.templates = {}
    with pytest.raises(scale.ScaleError, match=r"uses templates \['T1'\]"):
        scaled_library.cell_template(undefined, CELL)


def test_written_grid_refuses_a_reference_without_margins():
    for slews in ((1e-9, 3e-9, 7e-9, 15e-9),                 # ratios 3 and 15/7 at the ends
                  (1e-9 / 1.5, 1e-9, 1.5e-9)):                # 1.5 at both ends, but only three values
        with pytest.raises(scale.ScaleError, match="no margin values"):
            scaled_library.written_grid(grid_model(), grid_refs(slews), 0.25, "X", CELL)


def test_written_grid_refuses_a_garbled_margin_at_either_end_of_one_cells_template():
    for slews in ((1e-9 / 1.4,) + INNER + (7e-9 * 1.5,), (1e-9 / 1.5,) + INNER + (7e-9 * 1.4,)):
        refs = grid_refs(MARGINED, buf_slews=slews)
        scaled_library.written_grid(grid_model(), refs, 0.25, "X", CELL)
        with pytest.raises(scale.ScaleError, match="no margin values"):
            scaled_library.written_grid(grid_model(), refs, 0.25, "X", BUF)


# --- the references' grids (scale_job) --------------------------------------------------------------

def test_a_reference_grid_adds_one_margin_at_each_end_times_the_factor_and_keeps_the_family():
    for template_name, family in (("TIMING_DELAY_7x9_0p30V", ""), ("TIMING_DELAY_7x9_0p30V_2p4pF", "_2p4pF")):
        base = Grid(template_name, INNER, BUF_LOADS)
        got = scale_job.reference_grid(base, Corner(0.2), 0.5)
        assert got.template == f"TIMING_DELAY_5x3_0p20V{family}"
        assert got.slews == pytest.approx([s * 0.5 for s in MARGINED], rel=1e-12)
        assert got.loads == BUF_LOADS and got.slew_factor == 0.5


def write_record(build: Path, data) -> None:
    path = build / "results" / f"{Corner(scale_job.REFERENCE_TOP).liberty_name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))


def test_top_grids_give_each_cell_its_familys_refined_grid(tmp_path):
    small = dict(template="TIMING_DELAY_9x9_0p30V", slews=[1e-9, 2e-9], loads=list(GRID_LOADS))
    big = dict(template="TIMING_DELAY_9x9_0p30V_2p4pF", slews=[1e-9, 2e-9], loads=list(BUF_LOADS))
    write_record(tmp_path, dict(families=[dict(name="", cells=[CELL, "sg13g2_nand2_1"], grid=small),
                                          dict(name="2p4pF", cells=[BUF], grid=big)]))
    grids = scale_job.top_grids(tmp_path, "mos_tt", 25.0)
    assert set(grids) == {CELL, "sg13g2_nand2_1", BUF}
    assert grids[CELL] == grids["sg13g2_nand2_1"] == Grid(small["template"], (1e-9, 2e-9), GRID_LOADS)
    assert grids[BUF] == Grid(big["template"], (1e-9, 2e-9), BUF_LOADS)


@pytest.mark.parametrize("data", [None, "{", {"grid": {"template": "T", "slews": [1e-9], "loads": [1e-15]}},
                                  {"families": [{"cells": [CELL]}]}, {"families": [{"grid": {}, "cells": [CELL]}]}])
def test_a_missing_or_garbled_record_of_the_top_reference_is_refused(tmp_path, data):
    if data is not None:
        write_record(tmp_path, data)
    with pytest.raises(scale.ScaleError, match="no refined grids"):
        scale_job.top_grids(tmp_path, "mos_tt", 25.0)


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


# --- timing groups: each reference table named by its group's key -----------------------------------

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


def test_a_reference_table_is_the_one_group_of_its_related_pin_and_when():
    ref = scale.Reference(0.3, when_library(0.3))
    for when, off_ns in WHEN_OFFSET_NS.items():
        got = ref.table(XOR, ("A", when), "cell_rise")
        assert got.values[0, 0] == pytest.approx((BASE_NS[0, 0] + 0.5 + off_ns) * 1e-9, rel=1e-12), when
    with pytest.raises(scale.ScaleError, match="0 timing groups related to A when C"):
        ref.table(XOR, ("A", "C"), "cell_rise")
    with pytest.raises(scale.ScaleError, match="0 timing groups related to B when B"):
        ref.table(XOR, ("B", "B"), "cell_rise")
    twice = scale.Reference(0.3, when_library(0.3, ("", "B", "B")))
    with pytest.raises(scale.ScaleError, match="2 timing groups related to A when B"):
        twice.table(XOR, ("A", "B"), "cell_rise")
    assert twice.table(XOR, ("A", ""), "cell_rise").values[0, 0] == pytest.approx(2.5e-9, rel=1e-12)


def test_the_written_value_reads_the_group_its_key_names():
    # rise output from both references at 0.27 V (weights 0.3, 0.7); the when-B group's tables lie
    # 1.9 ns above the unconditioned one's, each reference's value moves by rho times that
    model = FixedModel(TAUS, FRACTIONS, SPANS)
    refs = [scale.Reference(v, when_library(v)) for v in (0.2, 0.3)]
    state = scale.ArcModel(Arc(XOR, "A", "X", (("B", True),), "negative_unate"), {})
    plain = scale.written_value(model, refs, state, "rise", "delay", 0.27, 2.2e-9, 6e-15, TH)
    assert plain == scale.written_value(model, refs, state, "rise", "delay", 0.27, 2.2e-9, 6e-15, TH, ("A", ""))
    when_b = scale.written_value(model, refs, state, "rise", "delay", 0.27, 2.2e-9, 6e-15, TH, ("A", "B"))
    rho = {0.2: 1.9 / 6.25, 0.3: 1.9 / 1.0}
    assert when_b - plain == pytest.approx((0.3 * rho[0.2] + 0.7 * rho[0.3]) * 1.9e-9, rel=1e-9)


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
    """Fixed Vm / VDD and DC span at 0.3 V, the kit netlist for the drive paths."""
    return FixedModel({}, {0.3: 0.45}, {0.3: 0.2}, netlist=paths.stdcell_spice(), **kwargs)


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


# Per state (the side of mux2 A0's two states) and table kind; neither state is the greater everywhere
STATE_TABLES = {(("A1", False), ("S", False)): np.array([[1.0, 5.0], [3.0, 2.0]]),
                (("A1", True), ("S", False)): np.array([[2.0, 4.0], [3.5, 1.0]])}


@pytest.mark.parametrize("order", [0, 1])
def test_a_group_carried_by_several_states_is_their_greatest_at_each_point_in_either_order(monkeypatch, order):
    """mux2 A0's group (no when groups of its own): its reference tables carried by each state's model
    (here each state gives its own fake table); the written table is the greater at each point."""
    def value(model, ref, am, out_edge, quantity, vdd, slews, th, key=None):
        assert key == ("A0", "")
        return STATE_TABLES[am.arc.side] * KIND_SCALE[scale.table_kind(quantity, out_edge)] * 1e-9
    monkeypatch.setattr(scaled_library, "reference_table", value)
    groups = [gs for gs in scaled_library.cell_groups(kit_model(), reference_cell("sg13g2_mux2_1"))
              if gs.key == ("A0", "")]
    (gs,) = groups
    if order:
        gs = scaled_library.GroupScale(gs.group, gs.timing, gs.models[::-1])
    grid = Grid("T2", (1e-9, 2e-9), (1e-15, 2e-15))
    (arc,) = scaled_library.group_arcs(FixedModel({}), [scale.Reference(0.2, None), scale.Reference(0.3, None)],
                                       [gs], 0.25, grid, TH)
    for kind, k in KIND_SCALE.items():
        assert np.allclose(arc.tables[kind].values, np.asarray([[2.0, 5.0], [3.5, 2.0]]) * k * 1e-9, rtol=1e-12, atol=0)


class RefusingModel(FixedModel):
    """A model that cannot describe mux2 A0's second state."""

    def arc_model(self, arc):
        if arc.pin == "A0" and dict(arc.side)["A1"]:
            raise stack.ModelError(f"{arc.label}: a made-up refusal")
        return super().arc_model(arc)


def test_a_cell_whose_groups_cannot_be_carried_is_left_out_naming_why():
    refs = [scale.Reference(v, library(v, {})) for v in (0.2, 0.3)]
    for r in refs:
        r.lib.cells = {"sg13g2_mux2_1": reference_cell("sg13g2_mux2_1")}
    model = RefusingModel({}, {0.3: 0.45}, {0.3: 0.2}, netlist=paths.stdcell_spice())
    data, decision = scaled_library.scaled_cell(model, refs, "sg13g2_mux2_1", 0.25,
                                                Grid("T", (1e-9,), (1e-15,)), TH)
    assert data is None and decision.floor_index is None
    assert "a made-up refusal" in decision.reason


def test_expected_keys_are_every_group_and_output_edge_of_the_references():
    refs = [scale.Reference(v, library(v, {})) for v in (0.2, 0.3)]
    refs[-1].lib.cells = {XOR: reference_cell(XOR), "sg13g2_buf_8": reference_cell("sg13g2_buf_8")}
    got = scaled_library.expected_keys(refs)
    groups = {(XOR, "A", "!B"), (XOR, "A", "B"), (XOR, "A", ""), (XOR, "B", "!A"), (XOR, "B", "A"), (XOR, "B", ""),
              ("sg13g2_buf_8", "A", "")}
    assert got == {(*g, e) for g in groups for e in ("rise", "fall")}


# --- the written tables of a group that is the worst of others (scaled_library.group_arcs) -----------

# Per group key and table kind; neither when group is the greater everywhere
PART_TABLES = {("A", "!B"): np.array([[1.0, 5.0], [3.0, 2.0]]),
               ("A", "B"): np.array([[2.0, 4.0], [3.5, 1.0]])}
PART_WORST = [[2.0, 5.0], [3.5, 2.0]]
KIND_SCALE = {"cell_rise": 1.0, "cell_fall": 2.0, "rise_transition": 3.0, "fall_transition": 4.0}


def fake_reference_tables(monkeypatch):
    """reference_table returns the group's PART_TABLES times its kind's factor, in seconds, from
    either reference (so the weighted sum at 0.25 V is that table)."""
    def value(model, ref, am, out_edge, quantity, vdd, slews, th, key=None):
        if key is None:
            raise AssertionError("group_arcs read the reference without a group key")
        return PART_TABLES[key] * KIND_SCALE[scale.table_kind(quantity, out_edge)] * 1e-9
    monkeypatch.setattr(scaled_library, "reference_table", value)


def xor_groups(parts_order: int) -> list[scaled_library.GroupScale]:
    pos = carried(scale.ArcModel(Arc(XOR, "A", "X", (("B", False),), "positive_unate"), {}), "!B", "positive_unate")
    neg = carried(scale.ArcModel(Arc(XOR, "A", "X", (("B", True),), "negative_unate"), {}), "B")
    parts = (pos.key, neg.key) if parts_order == 0 else (neg.key, pos.key)
    group = TimingArc(XOR, "A", "X", "non_unate", None, (pos.group.states[0], neg.group.states[0]))
    worst = scaled_library.GroupScale(group, Timing("A", "non_unate", "combinational"), (), parts)
    return [pos, neg, worst]


@pytest.mark.parametrize("parts_order", [0, 1])
@pytest.mark.parametrize("groups_order", [0, 1])
def test_a_group_over_when_groups_is_their_greatest_at_each_point_in_either_order(monkeypatch, parts_order,
                                                                                  groups_order):
    fake_reference_tables(monkeypatch)
    groups = xor_groups(parts_order)
    if groups_order:
        groups = groups[::-1]                 # the worst first, before the groups it is made of
    grid = Grid("T2", (1e-9, 2e-9), (1e-15, 2e-15))
    refs = [scale.Reference(0.2, None), scale.Reference(0.3, None)]
    arcs = scaled_library.group_arcs(FixedModel({}), refs, groups, 0.25, grid, TH)
    by_when = {a.when: a for a in arcs}
    assert [a.when for a in arcs] == [gs.group.when for gs in groups]
    assert (by_when[None].related_pin, by_when[None].timing_sense) == ("A", "non_unate")
    for kind, k in KIND_SCALE.items():
        assert np.allclose(by_when[None].tables[kind].values, np.asarray(PART_WORST) * k * 1e-9, rtol=1e-12, atol=0)
        assert np.allclose(by_when["!B"].tables[kind].values, PART_TABLES[("A", "!B")] * k * 1e-9, rtol=1e-12, atol=0)
        assert np.allclose(by_when["B"].tables[kind].values, PART_TABLES[("A", "B")] * k * 1e-9, rtol=1e-12, atol=0)
        t = by_when[None].tables[kind]
        assert (t.template, t.index_1, t.index_2) == ("T2", [1e-9, 2e-9], [1e-15, 2e-15])


def test_a_group_over_a_when_group_the_cell_lacks_is_refused(monkeypatch):
    fake_reference_tables(monkeypatch)
    pos, _, worst = xor_groups(0)
    with pytest.raises(scale.ScaleError, match=r"when groups \[\('A', 'B'\)\] are not in the cell"):
        scaled_library.group_arcs(FixedModel({}), [scale.Reference(0.2, None), scale.Reference(0.3, None)],
                                  [pos, worst], 0.25, Grid("T2", (1e-9, 2e-9), (1e-15, 2e-15)), TH)


# --- the record of a library written over families -----------------------------------------------------

def test_the_record_names_every_familys_grid_and_each_cells_template_and_floor():
    from pisublib.liberty.data import LibraryData, OperatingPoint

    small = Grid("TIMING_DELAY_3x3_0p25V", (1e-9, 2e-9, 3e-9), GRID_LOADS, 2.0)
    big = Grid("TIMING_DELAY_3x3_0p25V_2p4pF", (1e-9, 2e-9, 3e-9), BUF_LOADS, 2.0)
    cells = [scaled_library.CellScale(CELL, 1, "", small), scaled_library.CellScale(BUF, 2, "", big),
             scaled_library.CellScale("sg13g2_nor2_1", None, "no load qualifies", small)]
    data = LibraryData("L", OperatingPoint("L", 1.0, 25.0, 0.25), [])
    result = scaled_library.ScaleResult(data, cells, 2.0, {small.template: small, big.template: big},
                                        scale.Domain(0.2, 0.28, ("r",)))
    record = result.record()
    assert [g["template"] for g in record["grids"]] == [small.template, big.template]
    assert record["grids"][1]["loads"] == list(BUF_LOADS) and record["grids"][0]["slews"] == list(small.slews)
    assert record["cells"] == [
        dict(cell=CELL, template=small.template, floor=GRID_LOADS[1], left_out=False, reason=""),
        dict(cell=BUF, template=big.template, floor=BUF_LOADS[2], left_out=False, reason=""),
        dict(cell="sg13g2_nor2_1", template=small.template, floor=None, left_out=True, reason="no load qualifies")]
    assert "grid" not in record
