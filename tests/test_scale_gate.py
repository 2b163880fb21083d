"""The scale gate's verdict over supplies and its per-class figures, on rows made here (no ngspice).

Each supply's verdict is verify.unseen.judge_unseen over its rows (the specification's bound, 5 %
or 2 ps); scale_checks.judge_supplies passes only when every supply does. The cases put a single
supply just past the bound, on each side (over- and under-prediction) and for each term (the
relative 5 % and the 2 ps floor), while the others pass; and they take the per-class worst on
unequal rows in both orders.
"""
from __future__ import annotations

import pytest

from pisublib.verify import scale_checks, unseen
from pisublib.verify.scale_checks import SupplyGate

ARC = ("sg13g2_inv_1", "A", "rise")
EXPECTED = {ARC}


def row(measured: float, predicted: float, quantity: str = "delay", slew: float = 1e-6, load: float = 5e-14,
        library: str = "lib") -> unseen.Comparison:
    return unseen.Comparison(library, ARC[0], ARC[1], ARC[2], quantity, slew, load, predicted, measured,
                             "fall", "fall")


def gate(vdd: float, rows: list) -> SupplyGate:
    return SupplyGate(vdd, unseen.judge_unseen(rows, EXPECTED), rows)


def passing(vdd: float) -> SupplyGate:
    return gate(vdd, [row(1e-6, 1.0e-6 * 1.049)])


@pytest.mark.parametrize("predicted, passes", [
    (1e-6 * 1.0501, False), (1e-6 * 1.0499, True),      # over-prediction, relative term
    (1e-6 * 0.9499, False), (1e-6 * 0.9501, True),      # under-prediction, relative term
])
def test_a_single_supply_just_past_the_relative_bound_fails_the_gate(predicted, passes):
    for k in range(3):
        gates = [passing(v) for v in (0.22, 0.25, 0.28)]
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
    g = SupplyGate(0.25, unseen.judge_unseen(rows, EXPECTED | {("sg13g2_inv_1", "A", "fall")}), rows)
    assert not scale_checks.judge_supplies([passing(0.22), g])[0]
    assert other.passed      # the row itself would pass: the verdict fails on the arc list alone


def test_written_by_class_takes_the_greatest_share_of_the_bound_in_either_order(monkeypatch):
    monkeypatch.setattr(scale_checks, "class_of", lambda model, lib, r: "single NMOS")
    small, large = row(1e-6, 1.01e-6), row(1e-6, 1.04e-6)
    for order in ([small, large], [large, small]):
        figures = scale_checks.written_by_class(None, {0.25: None}, [SupplyGate(0.25, None, order)])
        assert figures["single NMOS delay"]["relative"] == pytest.approx(0.04)


def test_written_by_class_keeps_quantities_apart(monkeypatch):
    monkeypatch.setattr(scale_checks, "class_of", lambda model, lib, r: "single NMOS")
    rows = [row(1e-6, 1.01e-6, "delay"), row(1e-6, 1.03e-6, "transition")]
    figures = scale_checks.written_by_class(None, {0.25: None}, [SupplyGate(0.25, None, rows)])
    assert figures["single NMOS delay"]["relative"] == pytest.approx(0.01)
    assert figures["single NMOS transition"]["relative"] == pytest.approx(0.03)


def test_written_by_class_skips_rows_outside_the_gate(monkeypatch):
    monkeypatch.setattr(scale_checks, "class_of", lambda model, lib, r: "single NMOS")
    inside = row(1e-6, 1.01e-6)
    outside = unseen.Comparison("lib", *ARC, "delay", 1e-6, 1e-15, 2e-6, 1e-6, "fall", "fall", gated=False)
    figures = scale_checks.written_by_class(None, {0.25: None}, [SupplyGate(0.25, None, [outside, inside])])
    assert figures["single NMOS delay"]["relative"] == pytest.approx(0.01)


def test_class_figures_take_the_greatest_error_in_either_order():
    from pisublib.models.spec_form import KFit

    fit = KFit("single NMOS", "delay", 2.0, 10, 0.1)
    small = ("single NMOS delay", fit, 1.02e-6, row(1e-6, 1.0e-6), 0.22)
    large = ("single NMOS delay", fit, 0.7e-6, row(1e-6, 1.0e-6), 0.25)
    for order in ([small, large], [large, small]):
        f = scale_checks.class_figures(order)["single NMOS delay"]
        assert f["worst"] == pytest.approx(0.3) and f["vdd"] == 0.25
        assert f["rows"] == 2 and f["misses"] == 1 and f["k"] == 2.0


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
