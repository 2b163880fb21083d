"""The scale gate's verdict over supplies and its per-class figures, on rows made here (no ngspice).

Each supply's verdict is verify.unseen.judge_unseen over its rows (the specification's bound, 5 %
or 2 ps); scale_checks.judge_supplies passes only when every supply does. The cases put a single
supply just past the bound, on each side (over- and under-prediction) and for each term (the
relative 5 % and the 2 ps floor), while the others pass; and they take the per-class worst on
unequal rows in both orders. An arc is one timing group's output edge, (cell, related pin, when or
'', output edge); a row's state names the side-input state whose run gave its measured value.
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from pisublib.characterize.arcs import Arc
from pisublib.kit import paths
from pisublib.liberty.library import Cell, Library, Pin, Timing
from pisublib.models import scale
from pisublib.verify import scale_checks, unseen
from pisublib.verify.scale_checks import SupplyGate

ARC = ("sg13g2_inv_1", "A", "", "fall")          # cell, related pin, when, output edge (a rising input)
EXPECTED = {ARC}


def row(measured: float, predicted: float, quantity: str = "delay", slew: float = 1e-6, load: float = 5e-14,
        library: str = "lib") -> unseen.Comparison:
    return unseen.Comparison(library, ARC[0], ARC[1], "rise", quantity, slew, load, predicted, measured,
                             ARC[3], ARC[3])


def gate(vdd: float, rows: list) -> SupplyGate:
    return SupplyGate(vdd, unseen.judge_unseen(rows, EXPECTED), rows)


def passing(vdd: float) -> SupplyGate:
    return gate(vdd, [row(1e-6, 1.0e-6 * 1.049)])


@pytest.mark.parametrize("predicted, passes", [
    (1e-6 * 1.0501, False), (1e-6 * 1.0499, True),      # over-prediction, relative term
    (1e-6 * 0.9499, False), (1e-6 * 0.9501, True),      # under-prediction, relative term
])
def test_a_single_supply_just_past_the_relative_bound_fails_the_gate(predicted, passes):
    for k in range(4):
        gates = [passing(v) for v in (0.20, 0.22, 0.25, 0.28)]
        gates[k] = gate(gates[k].vdd, [row(1e-6, predicted)])
        ok, failing = scale_checks.judge_supplies(gates)
        assert ok is passes
        assert (len(failing) == 0) is passes
        if not passes:
            assert failing[0].startswith(f"{gates[k].vdd:g} V")


@pytest.mark.parametrize("offset, passes", [(2.01e-12, False), (1.99e-12, True), (-2.01e-12, False), (-1.99e-12, True)])
def test_a_single_supply_just_past_the_2ps_term_fails_the_gate(offset, passes):
    measured = 10e-12                          # 5 % of it is 0.5 ps: the 2 ps term decides
    gates = [passing(0.22), gate(0.25, [row(measured, measured + offset)]), passing(0.28)]
    assert scale_checks.judge_supplies(gates)[0] is passes


def test_no_supply_or_no_rows_fails():
    assert scale_checks.judge_supplies([]) == (False, ["no supply judged"])
    assert not scale_checks.judge_supplies([passing(0.22), gate(0.25, [])])[0]


def test_a_missing_arc_fails_the_supply():
    other = unseen.Comparison("lib", "sg13g2_inv_1", "A", "fall", "delay", 1e-6, 5e-14, 1e-6, 1e-6, "rise", "rise")
    rows = [row(1e-6, 1e-6)]
    g = SupplyGate(0.25, unseen.judge_unseen(rows, EXPECTED | {("sg13g2_inv_1", "A", "", "rise")}), rows)
    assert not scale_checks.judge_supplies([passing(0.22), g])[0]
    assert other.passed      # the row itself would pass: the verdict fails on the arc list alone


def test_written_by_class_takes_the_greatest_share_of_the_bound_in_either_order(monkeypatch):
    monkeypatch.setattr(scale_checks, "class_of", lambda model, lib, r: "single NMOS")
    small, large = row(1e-6, 1.01e-6), row(1e-6, 1.04e-6)
    for order in ([small, large], [large, small]):
        figures = scale_checks.written_by_class(None, {0.25: None}, [SupplyGate(0.25, None, order)])
        assert figures["single NMOS delay"]["0.25"]["relative"] == pytest.approx(0.04)


def test_written_by_class_keeps_supplies_and_quantities_apart(monkeypatch):
    monkeypatch.setattr(scale_checks, "class_of", lambda model, lib, r: "single NMOS")
    at_22 = [row(1e-6, 1.01e-6, "delay"), row(1e-6, 1.03e-6, "transition")]
    at_25 = [row(1e-6, 1.02e-6, "delay")]
    for gates in ([SupplyGate(0.22, None, at_22), SupplyGate(0.25, None, at_25)],
                  [SupplyGate(0.25, None, at_25), SupplyGate(0.22, None, at_22)]):
        figures = scale_checks.written_by_class(None, {0.22: None, 0.25: None}, gates)
        assert figures["single NMOS delay"]["0.22"]["relative"] == pytest.approx(0.01)
        assert figures["single NMOS delay"]["0.25"]["relative"] == pytest.approx(0.02)
        assert figures["single NMOS transition"]["0.22"]["relative"] == pytest.approx(0.03)
        assert "0.25" not in figures["single NMOS transition"]


def test_written_by_class_skips_rows_outside_the_gate(monkeypatch):
    monkeypatch.setattr(scale_checks, "class_of", lambda model, lib, r: "single NMOS")
    inside = row(1e-6, 1.01e-6)
    outside = unseen.Comparison("lib", ARC[0], ARC[1], "rise", "delay", 1e-6, 1e-15, 2e-6, 1e-6, ARC[3], ARC[3],
                                gated=False)
    figures = scale_checks.written_by_class(None, {0.25: None}, [SupplyGate(0.25, None, [outside, inside])])
    assert figures["single NMOS delay"]["0.25"]["relative"] == pytest.approx(0.01)


def test_class_figures_take_the_greatest_error_per_supply_in_either_order():
    from pisublib.models.spec_form import KFit

    fit = KFit("single NMOS", "delay", 2.0, 10, 0.1)
    small = ("single NMOS delay", fit, 1.02e-6, row(1e-6, 1.0e-6), 0.25)
    large = ("single NMOS delay", fit, 0.7e-6, row(1e-6, 1.0e-6), 0.25)
    other = ("single NMOS delay", fit, 1.1e-6, row(1e-6, 1.0e-6), 0.22)
    for order in ([small, large, other], [other, large, small]):
        f = scale_checks.class_figures(order)["single NMOS delay"]
        assert f["supplies"]["0.25"]["worst"] == pytest.approx(0.3)
        assert f["supplies"]["0.22"]["worst"] == pytest.approx(0.1)
        assert f["worst"] == pytest.approx(0.3)
        assert f["rows"] == 3 and f["misses"] == 2 and f["k"] == 2.0
        assert f["supplies"]["0.25"]["misses"] == 1 and f["supplies"]["0.25"]["rows"] == 2


# --- the load floors beside the direct ones -------------------------------------------------------------

def floor(vdd, cell, scaled, direct):
    return dict(vdd=vdd, cell=cell, scaled_floor=scaled, direct_floor=direct, probe_loads=[1e-15, 8e-15])


@pytest.mark.parametrize("scaled, over", [(3.0e-15, False), (3.01e-15, True), (1.0e-15, False)])
def test_a_scaled_floor_past_one_and_a_half_times_the_direct_one_is_over_the_goal(scaled, over):
    (f,) = scale_checks.floor_rows(dict(floors=[floor(0.2, "sg13g2_inv_1", scaled, 2e-15)]))
    assert f["over_goal"] is over and f["ratio"] == pytest.approx(scaled / 2e-15)


def test_a_cell_with_no_direct_floor_in_the_probes_span_is_over_the_goal():
    (f,) = scale_checks.floor_rows(dict(floors=[floor(0.2, "sg13g2_inv_1", 2e-15, None)]))
    assert f["over_goal"] and f["ratio"] is None
    assert "above the probe's 8 |" in "\n".join(scale_checks.floor_table([f]))


def test_one_cell_over_the_goal_among_several_is_named_on_the_unmet_list(tmp_path):
    from pisublib.unmet import floor_goal_rows

    rows = [floor(0.2, "sg13g2_inv_1", 2e-15, 2e-15), floor(0.2, "sg13g2_nand2_1", 3.2e-15, 2e-15),
            floor(0.25, "sg13g2_nand2_1", 2e-15, 2e-15)]
    got = floor_goal_rows(dict(floors=rows), tmp_path / "left_out.json")
    assert len(got) == 1 and "sg13g2_nand2_1 at 0.2 V" in got[0] and "1.60 times" in got[0]


def test_a_leave_out_record_without_floors_fails_the_unmet_list(tmp_path):
    from pisublib.unmet import UnmetError, floor_goal_rows

    with pytest.raises(UnmetError, match="no floors list"):
        floor_goal_rows(dict(misses=[]), tmp_path / "left_out.json")


# --- removed or garbled inputs of the gate fail, never pass ---------------------------------------

def test_a_missing_scaled_library_fails(tmp_path):
    with pytest.raises(scale_checks.ScaleCheckError, match="scaled library missing"):
        scale_checks.scaled_paths(tmp_path)


@pytest.mark.parametrize("text", [None, "{", "[]", '[{"vdd": 0.25}]'])
def test_missing_or_garbled_leave_out_rows_fail(tmp_path, text):
    (tmp_path / "scale").mkdir()
    if text is not None:
        (tmp_path / "scale" / "leave_out_rows.json").write_text(text)
    with pytest.raises(scale_checks.ScaleCheckError):
        scale_checks.leave_out_rows(tmp_path)


@pytest.mark.parametrize("text", [None, "{", '{"slew_factor": 1.0}'])
def test_a_missing_or_garbled_record_of_a_scaled_library_fails(tmp_path, text):
    lib = tmp_path / "sg13g2_pisublib_tt_0p25V_25C.lib"
    lib.write_text("library (x) { }\n")
    if text is not None:
        lib.with_suffix(".json").write_text(text)
    with pytest.raises(scale_checks.ScaleCheckError, match="no leave-out list"):
        scale_checks.left_out_inputs(tmp_path, lib)


# --- arcs by timing group: the when names the arc ------------------------------------------------------

XOR = "sg13g2_xor2_1"


def xor_row(when: str, state: str, out_edge: str = "fall", predicted: float = 1e-6) -> unseen.Comparison:
    return unseen.Comparison("lib", XOR, "A", "rise", "delay", 1e-6, 5e-14, predicted, 1e-6, out_edge, out_edge,
                             when=when, state=state)


def test_each_when_group_is_an_arc_of_its_own():
    expected = {(XOR, "A", "B", "fall"), (XOR, "A", "!B", "fall"), (XOR, "A", "", "fall")}
    rows = [xor_row("B", "B"), xor_row("!B", "!B"), xor_row("", "B")]
    assert unseen.judge_unseen(rows, expected).passed
    for k in range(3):                       # one group with no row fails, the others passing
        verdict = unseen.judge_unseen(rows[:k] + rows[k + 1:], expected)
        assert not verdict.passed
        assert any("neither in the library nor on the left-out list" in f for f in verdict.failures)
        assert unseen.judge_unseen(rows[:k] + rows[k + 1:], expected, {rows[k].key}).passed
    # a row of a when group that no reference holds is not an arc scale wrote
    assert not unseen.judge_unseen(rows + [xor_row("A", "B")], expected).passed


def test_one_when_group_just_past_the_bound_fails_the_supply_the_others_passing():
    expected = {(XOR, "A", "B", "fall"), (XOR, "A", "!B", "fall"), (XOR, "A", "", "fall")}
    for k in range(3):
        for predicted, passes in ((1e-6 * 1.0501, False), (1e-6 * 1.0499, True)):
            rows = [xor_row("B", "B"), xor_row("!B", "!B"), xor_row("", "B")]
            rows[k] = xor_row(rows[k].when, rows[k].state, predicted=predicted)
            gates = [passing(0.22), SupplyGate(0.25, unseen.judge_unseen(rows, expected), rows), passing(0.28)]
            assert scale_checks.judge_supplies(gates)[0] is passes, (k, predicted)


# --- the state that gave a row's measured value and its class ------------------------------------------

def xor_library() -> Library:
    """An xor2 cell as a library holds it (its groups are not read: a row names its own)."""
    pins = {"A": Pin("A", "input"), "B": Pin("B", "input"),
            "X": Pin("X", "output", function="(A^B)",
                     timings=[Timing("A", "positive_unate", "combinational", "!B"),
                              Timing("A", "negative_unate", "combinational", "B"),
                              Timing("A", "non_unate", "combinational", None)])}
    return Library(name="sg13g2_pisublib_test", source="<xor2>", units=None, thresholds={},
                   slew_derate_from_library=None, nom_process=1.0, nom_temperature=25.0, nom_voltage=1.2,
                   operating_conditions={}, default_operating_conditions=None, templates={},
                   cells={XOR: Cell(XOR, 1.0, pins)})


def test_row_state_is_the_state_the_row_names_or_its_groups_only_one():
    lib = xor_library()
    b_high = Arc(XOR, "A", "X", (("B", True),), "negative_unate")
    b_low = Arc(XOR, "A", "X", (("B", False),), "positive_unate")
    assert scale_checks.row_state(lib, xor_row("", "B")) == b_high
    assert scale_checks.row_state(lib, xor_row("", "!B")) == b_low
    assert scale_checks.row_state(lib, xor_row("B", "B")) == b_high
    assert scale_checks.row_state(lib, xor_row("!B", "")) == b_low          # the group's only state


@pytest.mark.parametrize("when, state", [("", ""), ("", "C"), ("B", "!B"), ("", "(A * B)")])
def test_row_state_refuses_a_row_whose_state_is_not_one_of_its_group(when, state):
    with pytest.raises(scale_checks.ScaleCheckError, match="no single state"):
        scale_checks.row_state(xor_library(), xor_row(when, state))


def test_class_of_is_the_class_of_the_rows_own_state_on_its_output_edge():
    model = scale.Model(sets=None, netlist=paths.stdcell_spice(), vt=0.0257, box_vgs=(0.05, 0.3))
    lib = xor_library()
    assert scale_checks.class_of(model, lib, xor_row("", "B", "fall")) == "two series NMOS"
    assert scale_checks.class_of(model, lib, xor_row("", "!B", "fall")) == "single NMOS after one stage"
    assert scale_checks.class_of(model, lib, xor_row("", "B", "rise")) == \
        "two series PMOS, the switching one with a parallel partner"
    assert scale_checks.class_of(model, lib, xor_row("!B", "", "rise")) == \
        "two series PMOS, the other with a parallel partner off after one stage"


def test_nominal_key_is_the_states_own_when_group_else_its_pins_unconditioned_one():
    lib = xor_library()
    b_high = Arc(XOR, "A", "X", (("B", True),), "negative_unate")
    assert scale_checks.nominal_key(lib, b_high) == ("A", "B")
    assert scale_checks.nominal_key(lib, Arc(XOR, "A", "X", (("B", False),), "positive_unate")) == ("A", "!B")
    lib.cells[XOR].pins["X"].timings = [t for t in lib.cells[XOR].pins["X"].timings if t.when != "B"]
    assert scale_checks.nominal_key(lib, b_high) == ("A", "")


# --- the group fields of the gate's inputs: read, and refused when removed or garbled -------------

LEAVE_OUT_ROW = dict(vdd=0.25, library="lib", cell=XOR, pin="A", when="B", state="B", in_edge="rise",
                     out_edge="fall", quantity="delay", slew=1e-6, load=5e-14, predicted=1e-6, measured=1e-6)


def test_leave_out_rows_carry_their_when_and_state(tmp_path):
    (tmp_path / "scale").mkdir()
    (tmp_path / "scale" / "leave_out_rows.json").write_text(json.dumps([LEAVE_OUT_ROW]))
    ((vdd, r),) = scale_checks.leave_out_rows(tmp_path)
    assert vdd == 0.25 and (r.when, r.state, r.key) == ("B", "B", (XOR, "A", "B", "fall"))


@pytest.mark.parametrize("drop", ["when", "state"])
def test_leave_out_rows_without_their_group_or_state_fail(tmp_path, drop):
    (tmp_path / "scale").mkdir()
    (tmp_path / "scale" / "leave_out_rows.json").write_text(
        json.dumps([{k: v for k, v in LEAVE_OUT_ROW.items() if k != drop}]))
    with pytest.raises(scale_checks.ScaleCheckError, match="cannot read the leave-out check's rows"):
        scale_checks.leave_out_rows(tmp_path)


def scaled_xor(tmp_path, left_out) -> Path:
    from pisublib.kit import header
    from pisublib.liberty.build import build_library
    from pisublib.liberty.data import ArcData, CellData, LibraryData, OperatingPoint, PinData, TableData
    from pisublib.liberty.write import write_file

    table = TableData("T", [1e-10, 2e-10], [1e-15, 2e-15], [[1e-11, 2e-11], [3e-11, 4e-11]])
    tables = {k: table for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    pins = [PinData("A", "input", 1e-15, 1e-15, 1e-15, 2e-10), PinData("B", "input", 1e-15, 1e-15, 1e-15, 2e-10),
            PinData("X", "output", function="(A^B)", max_capacitance=2e-15, min_capacitance=1e-15,
                    arcs=[ArcData("A", "negative_unate", when="B", tables=tables)])]
    data = LibraryData("sg13g2_pisublib_tt_0p25V_25C", OperatingPoint("oc", 1, 25, 0.25), [CellData(XOR, 1.0, pins)])
    path = write_file(build_library(data, header.shipped_library()), tmp_path / "sg13g2_pisublib_tt_0p25V_25C.lib")
    path.with_suffix(".json").write_text(json.dumps(dict(left_out=left_out)))
    return path


def test_the_left_out_arcs_of_a_scaled_library_are_its_records_four_field_keys(tmp_path):
    lib = scaled_xor(tmp_path, [[XOR, "A", "", "rise"], [XOR, "A", "!B", "fall"]])
    assert scale_checks.left_out_inputs(tmp_path, lib) == {(XOR, "A", "", "rise"), (XOR, "A", "!B", "fall")}


@pytest.mark.parametrize("left_out", [[[XOR, "A", "rise"]],                           # no when: the old form
                                      [[XOR, "A", "", "rise"], [XOR, "A", "rise"]],     # one of two garbled
                                      [[XOR, "A", "", "rise", "x"]]])
def test_a_left_out_arc_that_is_not_four_fields_fails(tmp_path, left_out):
    with pytest.raises(scale_checks.ScaleCheckError, match="no leave-out list"):
        scale_checks.left_out_inputs(tmp_path, scaled_xor(tmp_path, left_out))


def test_a_left_out_arc_of_a_cell_the_library_lacks_fails(tmp_path):
    lib = scaled_xor(tmp_path, [[XOR, "A", "", "rise"], ["sg13g2_mux2_1", "S", "", "rise"]])
    with pytest.raises(scale_checks.ScaleCheckError, match="cell sg13g2_mux2_1 the library does not hold"):
        scale_checks.left_out_inputs(tmp_path, lib)
