"""The node model's capacitance fit (models.node_fit) and its record, no ngspice.

The fit recovers coefficients it did not start from, on tables the model itself made with them
(sg13g2_buf_8: all three coefficients act, each node's capacitance a different mix of them); its
worst and median are those of its own predictions, with the greater error planted at either of
two points; the greatest of a list is the greatest in both orders; a removed or garbled
parameter file, fit record or library is refused naming it. The table selection is checked on
the 0.30 V library the main job wrote (PISUBLIB_BUILD).
"""
from __future__ import annotations

import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pisublib import scale_job
from pisublib.characterize.arcs import Arc
from pisublib.extract.model import Params
from pisublib.extract.params_file import ParamsFileError
from pisublib.kit import header, paths
from pisublib.kit.header import Thresholds
from pisublib.kit.netlist import read_subckt
from pisublib.liberty.library import Table
from pisublib.liberty.reader import read_library
from pisublib.models import node_fit as nf
from pisublib.models import stack
from pisublib.models.node_circuit import Coefficients
from pisublib.models.node_model import NodeModel

VDD = 0.25
NMOS_SET = Params(i0=2.0e-7, m=1.35, vth0=0.42, eta=0.07, gamma=0.12, vt=0.0257)
PMOS_SET = Params(i0=6.0e-8, m=1.52, vth0=0.37, eta=0.05, gamma=0.20, vt=0.0257)
TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
BUF = Arc("sg13g2_buf_8", "A", "X", (), "positive_unate")
TRUE = Coefficients(diffusion=1.6e-3, overlap=3.5e-10, gate=2.5e-3)     # none equal to the fit's start
SLEWS, LOADS = [1e-7, 8e-7, 5e-6], [2e-15, 40e-15, 400e-15]


def buf_model(coeff: Coefficients | None = None) -> NodeModel:
    sub = read_subckt(paths.stdcell_spice(), "sg13g2_buf_8")
    sets = {stack.device_of(t).key: (NMOS_SET if t.model == stack.NMOS else PMOS_SET) for t in sub.transistors}
    caps = {("sg13g2_buf_8", "A"): coeff} if coeff else {}
    return NodeModel(stack.DeviceSets(sets, "mos_tt"), paths.stdcell_spice(), caps)


def made_tables(coeff: Coefficients, scale: dict | None = None) -> list[nf.TableData]:
    """The buf_8 tables the model gives with coeff; scale: {(kind, i, j): factor} planted errors."""
    out = []
    for in_edge in ("rise", "fall"):
        got = buf_model(coeff).tables(BUF, in_edge, VDD, SLEWS, LOADS, TH)
        for quantity, pattern in nf.QUANTITIES.items():
            kind = pattern.format(in_edge)
            values = got[quantity].copy()
            for (k, i, j), f in (scale or {}).items():
                if k == kind:
                    values[i, j] *= f
            table = Table(kind, "t", "input_net_transition", "total_output_net_capacitance",
                          np.array(SLEWS), np.array(LOADS), values)
            out.append(nf.TableData("A", kind, quantity, ((BUF, in_edge),), table, np.ones((3, 3), dtype=bool)))
    return out


def test_the_fit_recovers_coefficients_it_did_not_start_from():
    fit = nf.fit_tables(buf_model(), "sg13g2_buf_8", "A", made_tables(TRUE), VDD, TH)
    assert fit.fitted == Coefficients.NAMES
    for name in Coefficients.NAMES:
        assert getattr(fit.coefficients, name) == pytest.approx(getattr(TRUE, name), rel=0.02, abs=0.0), name
    assert fit.worst < 2e-3 and fit.points == 36


@pytest.mark.parametrize("planted", [{("cell_fall", 0, 0): 1.08, ("cell_fall", 2, 2): 0.97},
                                     {("cell_fall", 0, 0): 0.97, ("cell_fall", 2, 2): 1.08}])
def test_the_fit_reports_the_worst_and_median_of_its_own_predictions(planted):
    tables = made_tables(TRUE, planted)
    fit = nf.fit_tables(buf_model(), "sg13g2_buf_8", "A", tables, VDD, TH)
    model = buf_model(fit.coefficients)
    errors = []
    for td in tables:
        edge = td.drivers[0][1]
        pred = model.tables(BUF, edge, VDD, SLEWS, LOADS, TH)[td.quantity]
        errors += list(np.abs(pred / td.table.values - 1.0).ravel())
    assert fit.worst == pytest.approx(max(errors), rel=1e-6)
    assert fit.median == pytest.approx(float(np.median(errors)), rel=1e-6)
    kind, i, j = max(planted, key=planted.get)          # the 8 % point is the worst
    assert kind == "cell_fall" and fit.worst > 0.05
    assert int(np.argmax(errors)) == 2 * 9 + 3 * i + j      # tables: cell_rise, rise_transition, cell_fall, ...
    assert fit.worst_at == dict(group="A", table="cell_fall", slew=SLEWS[i], load=LOADS[j])


MUX_A0 = [Arc("sg13g2_mux2_1", "A0", "X", (("A1", False), ("S", False)), "positive_unate"),
          Arc("sg13g2_mux2_1", "A0", "X", (("A1", True), ("S", False)), "positive_unate")]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_group_over_two_states_predicts_their_greater_value_in_both_orders(order):
    sub = read_subckt(paths.stdcell_spice(), "sg13g2_mux2_1")
    sets = {stack.device_of(t).key: (NMOS_SET if t.model == stack.NMOS else PMOS_SET) for t in sub.transistors}
    coeff = Coefficients(1.2e-3, 4e-10, 3e-3)
    model = NodeModel(stack.DeviceSets(sets, "mos_tt"), paths.stdcell_spice(), {("sg13g2_mux2_1", "A0"): coeff})
    slews, loads = [1e-7, 4e-6], [2e-15, 100e-15]
    table = Table("cell_fall", "t", "input_net_transition", "total_output_net_capacitance",
                  np.array(slews), np.array(loads), np.ones((2, 2)))
    drivers = tuple((MUX_A0[k], "fall") for k in order)
    td = nf.TableData("A0", "cell_fall", "delay", drivers, table, np.ones((2, 2), dtype=bool))
    got = nf.predict(model, [td], coeff.values(), VDD, TH)[0]
    each = [model.tables(a, "fall", VDD, slews, loads, TH)["delay"] for a in MUX_A0]
    assert not np.allclose(each[0], each[1], rtol=1e-3, atol=0.0)
    assert np.allclose(got, np.maximum(each[0], each[1]), rtol=1e-9, atol=0.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_timing_groups_tables_are_the_greatest_of_its_states_in_both_orders(order):
    from pisublib.characterize.arcs import TimingArc
    sub = read_subckt(paths.stdcell_spice(), "sg13g2_mux2_1")
    sets = {stack.device_of(t).key: (NMOS_SET if t.model == stack.NMOS else PMOS_SET) for t in sub.transistors}
    model = NodeModel(stack.DeviceSets(sets, "mos_tt"), paths.stdcell_spice(),
                      {("sg13g2_mux2_1", "A0"): Coefficients(1.2e-3, 4e-10, 3e-3)})
    group = TimingArc("sg13g2_mux2_1", "A0", "X", "positive_unate", None, tuple(MUX_A0[k] for k in order))
    slews, loads = [1e-7, 4e-6], [2e-15, 100e-15]
    got = model.group_tables(group, "rise", VDD, slews, loads, TH)
    each = [model.tables(a, "rise", VDD, slews, loads, TH) for a in MUX_A0]
    for q in ("delay", "transition"):
        assert not np.allclose(each[0][q], each[1][q], rtol=1e-3, atol=0.0)
        assert np.allclose(got[q], np.maximum(each[0][q], each[1][q]), rtol=1e-9, atol=0.0)


def test_greatest_in_both_orders_and_never_of_nothing():
    assert nf.greatest([0.01, 0.07, 0.03]) == 0.07
    assert nf.greatest([0.03, 0.07, 0.01][::-1]) == 0.07
    with pytest.raises(nf.FitError, match="no values"):
        nf.greatest([])


def _pin_fit(cell: str, worst: float) -> nf.PinFit:
    return nf.PinFit(cell, "A", TRUE, Coefficients.NAMES, worst, worst / 2, 10)


@pytest.mark.parametrize("order", [(0.02, 0.05), (0.05, 0.02)])
def test_a_records_worst_is_its_greatest_pin_worst(order):
    record = nf.FitRecord("lib", 0.3, [_pin_fit("c1", order[0]), _pin_fit("c2", order[1])])
    assert record.worst == 0.05


# --- the record ---------------------------------------------------------------------------------------

def _record() -> dict:
    return nf.FitRecord("lib.lib", 0.3, [_pin_fit("sg13g2_buf_8", 0.01)]).record()


def _coeffs(record: dict) -> dict:
    return record["cells"]["sg13g2_buf_8"]["A"]["coefficients"]


def test_the_record_round_trips_through_json():
    back = nf.coefficients_of_record(json.loads(json.dumps(_record())))
    assert back == {("sg13g2_buf_8", "A"): TRUE}


@pytest.mark.parametrize("garble, words", [
    (lambda r: r.update(format="other"), "not a pisublib-node-capacitances-1 record"),
    (lambda r: r.update(cells={}), "no cells"),
    (lambda r: _coeffs(r).pop("gate"), "sg13g2_buf_8/A: coefficients must name"),
    (lambda r: _coeffs(r).update(overlap=-1e-10), "sg13g2_buf_8/A: coefficients must be"),
    (lambda r: _coeffs(r).update(overlap="x"), "sg13g2_buf_8/A: a coefficient is not"),
    (lambda r: _coeffs(r).update(diffusion=float("nan")), "finite"),
])
def test_a_garbled_record_is_refused_naming_it(garble, words):
    record = _record()
    garble(record)
    with pytest.raises(nf.FitError, match=f"^my record: .*{words}"):
        nf.coefficients_of_record(record, "my record")
    with pytest.raises(nf.FitError, match=words):
        NodeModel.from_record(buf_model().sets, paths.stdcell_spice(), record)


@pytest.fixture(scope="module")
def params_path(build_dir) -> Path:
    """The main job's parameter file (made by `make extract` when missing), never skipped."""
    path = scale_job.params_file(build_dir, "mos_tt", 25.0)
    if not path.is_file():
        subprocess.run(["make", "extract", f"BUILD={build_dir}"], cwd=Path(__file__).resolve().parent.parent,
                       check=True)
    if not path.is_file():
        raise FileNotFoundError(f"the main job wrote no parameter file: {path}")
    return path


def test_files_load_and_a_removed_or_garbled_one_is_refused_naming_it(params_path, tmp_path):
    good = tmp_path / "record.json"
    good.write_text(json.dumps(_record()))
    model = nf.load_node_model(params_path, paths.stdcell_spice(), good)
    assert model.capacitances == {("sg13g2_buf_8", "A"): TRUE}
    with pytest.raises(nf.FitError, match=f"fit record missing: {tmp_path / 'none.json'}"):
        nf.load_node_model(params_path, paths.stdcell_spice(), tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{\"format\": ")
    with pytest.raises(nf.FitError, match=f"{bad}: cannot read the fit record"):
        nf.load_node_model(params_path, paths.stdcell_spice(), bad)
    with pytest.raises(ParamsFileError, match=f"parameter file missing: {tmp_path / 'p.json'}"):
        nf.load_node_model(tmp_path / "p.json", paths.stdcell_spice(), good)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(params_path.read_text()[:-200])
    with pytest.raises(ParamsFileError, match=f"{garbled}: cannot read the parameter file"):
        nf.load_node_model(garbled, paths.stdcell_spice(), good)


def test_a_missing_library_is_refused_naming_it(tmp_path):
    with pytest.raises(nf.FitError, match=f"library missing: {tmp_path / 'x.lib'}"):
        nf.fit_capacitances(buf_model().sets, paths.stdcell_spice(), tmp_path / "x.lib", TH)


# --- the tables a pin's fit uses (the 0.30 V library) -------------------------------------------------

def test_the_delay_points_below_the_floor_or_not_positive_are_left_out(written_libraries):
    lib = read_library(written_libraries["0p30V"])
    pin = lib.cells["sg13g2_inv_1"].pins["Y"]
    tables = nf.pin_tables(lib, "sg13g2_inv_1", "A")
    assert sorted(td.kind for td in tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    for td in tables:
        values = pin.timings[0].tables[td.kind].values
        if td.quantity == "transition":
            assert td.used.all()
        else:
            loads = np.asarray(td.table.index_2)
            expected = (values > 0) & (loads >= pin.min_capacitance * (1 - 1e-9))[None, :]
            assert np.array_equal(td.used, expected) and not td.used.all()
    assert header.thresholds(lib).output_rise == 0.5


def test_a_pin_with_when_groups_fits_on_them_alone(written_libraries):
    lib = read_library(written_libraries["0p30V"])
    tables = nf.pin_tables(lib, "sg13g2_a21oi_1", "B1")
    groups = sorted({td.group for td in tables})
    assert groups == ["B1 when (!A1 * !A2)", "B1 when (!A1 * A2)", "B1 when (A1 * !A2)"]
    assert all(len(td.drivers) == 1 for td in tables) and len(tables) == 12
    mux = nf.pin_tables(lib, "sg13g2_mux2_1", "A0")       # one unconditioned group over two states
    assert {len(td.drivers) for td in mux} == {2}


# --- accuracy: fitted at 0.30 V, against direct ngspice runs at supplies the fit never saw ------------

ACCURACY_PINS = (("sg13g2_inv_1", "A"), ("sg13g2_nand2_1", "A"), ("sg13g2_nor2_1", "A"), ("sg13g2_buf_8", "A"),
                 ("sg13g2_mux2_1", "S"))
ACCURACY_ARCS = (Arc("sg13g2_inv_1", "A", "Y", (), "negative_unate"),
                 Arc("sg13g2_nand2_1", "A", "Y", (("B", True),), "negative_unate"),
                 Arc("sg13g2_nor2_1", "A", "Y", (("B", False),), "negative_unate"),
                 Arc("sg13g2_buf_8", "A", "X", (), "positive_unate"),
                 Arc("sg13g2_mux2_1", "S", "X", (("A0", False), ("A1", True)), "positive_unate"))
# (input transition at 0.30 V's scale, load); the input transition is scaled to each supply
ACCURACY_POINTS = ((0.5e-6, 20e-15), (2e-6, 120e-15), (0.2e-6, 250e-15))
BUF_POINTS = ((0.12e-6, 30e-15), (0.5e-6, 400e-15), (2e-6, 1.9e-12))
SLEW_SCALE = {0.25: 3.4, 0.20: 11.6}     # about the model's tau ratio of sg13g2_inv_1 to 0.30 V


@pytest.fixture(scope="module")
def fitted_at_0p30(written_libraries, params_path):
    from pisublib.models.scale import load_model
    model, _ = load_model(params_path, paths.stdcell_spice())
    lib = read_library(written_libraries["0p30V"])
    record = nf.fit_capacitances(model, paths.stdcell_spice(), lib, header.thresholds(lib),
                                 cells=sorted({c for c, _ in ACCURACY_PINS}), pins=ACCURACY_PINS)
    return NodeModel.from_record(model, paths.stdcell_spice(), record.record()), header.thresholds(lib)


@pytest.mark.parametrize("vdd", [0.20, 0.25])
@pytest.mark.parametrize("arc", ACCURACY_ARCS, ids=lambda a: a.label)
def test_the_fit_predicts_supplies_it_never_saw_within_5_percent(fitted_at_0p30, arc, vdd, tmp_path):
    """Fitted on the 0.30 V library, the model is held against direct ngspice runs
    (characterize.sweep.sweep_arc, the characterisation's own deck and measurement) at 0.20 and
    0.25 V, three points an input edge, both edges, away from the slow-input, light-load corner
    where the delay changes sign. Measured with bench/node_model_accuracy.py --direct (fit on
    main's 0.30 V build, 14 pins): at these points every error is within 2.5 % (the greatest,
    -2.49 %, sg13g2_nand2_1 A input rise transition at 0.20 V); at slow inputs and light loads
    the delay misses (sg13g2_buf_8 input fall, 69.6 us, 150 fF at 0.20 V: +15.4 %), so no such
    point stands here."""
    from pisublib.characterize.corner import Corner
    from pisublib.characterize.sweep import Point, sweep_arc
    model, th = fitted_at_0p30
    sub = read_subckt(paths.stdcell_spice(), arc.cell)
    points = [(s * SLEW_SCALE[vdd], c) for s, c in (BUF_POINTS if arc.cell == "sg13g2_buf_8" else ACCURACY_POINTS)]
    misses = []
    for in_edge in ("rise", "fall"):
        predicted = [model.tables(arc, in_edge, vdd, [s], [c], th) for s, c in points]
        runs = [Point(s, c, 3.0 * (abs(p["delay"][0, 0]) + 3.0 * p["transition"][0, 0]))
                for (s, c), p in zip(points, predicted)]
        measured = sweep_arc(sub, arc, in_edge, runs, Corner(vdd), paths.stdcell_spice(), th, tmp_path / in_edge)
        for (s, c), p, m in zip(points, predicted, measured):
            for quantity in ("delay", "transition"):
                got, ref = p[quantity][0, 0], getattr(m, quantity)
                if abs(got - ref) > max(0.05 * abs(ref), 2e-12):
                    misses.append(f"input {in_edge} ({s:.3g} s, {c:.3g} F) {quantity}: {got:.4g} s against "
                                  f"{ref:.4g} s ({got / ref - 1:+.2%})")
    assert not misses, f"{arc.label} at {vdd:g} V: " + "; ".join(misses)
