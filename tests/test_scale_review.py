"""scale's inputs, its leave-out list and the greatest values its checks report: each test names the
mutation of the code that it catches (the review of issue 19 found each one surviving every test).

Fakes where the point is a rule (Liberty headers parsed from text, Comparison rows, figures dicts);
the libraries the main job wrote where the point is what was written (the scaled libraries, their
records and the leave-out check's list).
"""
from __future__ import annotations

import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pisublib import scale_job
from pisublib.liberty.reader import read_library
from pisublib.models import scale, scaled_library, spec_form
from pisublib.verify import scale_checks, unseen

from test_scale_form import (FIT_TAUS, INV_KEY, INV_MODEL, NOMINAL_LOADS, NOMINAL_SLEWS, FixedModel, library,
                             nominal_delay, table)

EDGE_OF = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}


# --- the inputs scale refuses ---------------------------------------------------------------------

def liberty_text(name: str, comment: str, vdd: float, temperature: float = 25.0, cells=("sg13g2_inv_1",)) -> str:
    cell_text = "".join(f"  cell ({c}) {{\n    area : 1;\n    pin (A) {{\n      direction : input;\n    }}\n  }}\n"
                        for c in cells)
    return (f'library ({name}) {{\n  comment : "{comment}";\n  time_unit : "1ns";\n  voltage_unit : "1V";\n'
            f'  current_unit : "1mA";\n  pulling_resistance_unit : "1kohm";\n'
            f'  leakage_power_unit : "1nW";\n  capacitive_load_unit (1, pf);\n  nom_voltage : {vdd:g};\n  nom_temperature : {temperature:g};\n'
            f'{cell_text}}}\n')


def write_lib(tmp_path: Path, file: str, **kw) -> Path:
    path = tmp_path / file
    path.write_text(liberty_text(**kw))
    return path


def project(tmp_path: Path, vdd: float, corner: str = "mos_tt", temperature: float = 25.0,
            cells=("sg13g2_inv_1",)) -> Path:
    label = f"{vdd:.2f}".replace(".", "p")
    return write_lib(tmp_path, f"ref_{label}_{corner}_{temperature:g}.lib", name=f"sg13g2_pisublib_tt_{label}V_25C",
                     comment=f"pisublib: test library, cornerMOSlv {corner}", vdd=vdd, temperature=temperature,
                     cells=cells)


def test_a_library_needs_both_the_project_name_and_the_project_comment(tmp_path):
    """Guards project_corner's `or` (turned to `and`, a library with only one of the two marks passes)."""
    own = read_library(project(tmp_path, 0.3))
    assert scale.project_corner(own, "reference") == "mos_tt"
    name_only = read_library(write_lib(tmp_path, "a.lib", name="sg13g2_pisublib_tt_0p30V_25C",
                                       comment="another writer, cornerMOSlv mos_tt", vdd=0.3))
    comment_only = read_library(write_lib(tmp_path, "b.lib", name="sg13g2_other_tt_0p30V_25C",
                                          comment="pisublib: cornerMOSlv mos_tt", vdd=0.3))
    for lib in (name_only, comment_only):
        with pytest.raises(scale.ScaleError, match="must be a library this project wrote"):
            scale.project_corner(lib, "reference")


def test_a_reference_of_another_corner_is_refused(tmp_path):
    """Guards read_references' corner test (dropped, a mos_ff reference feeds a mos_tt scale)."""
    with pytest.raises(scale.ScaleError, match="mos_ff, not mos_tt"):
        scale.read_references([project(tmp_path, 0.3, corner="mos_ff")], "mos_tt")


def test_references_holding_different_cells_are_refused(tmp_path):
    """Guards read_references' cell comparison."""
    paths = [project(tmp_path, 0.3), project(tmp_path, 0.25, cells=("sg13g2_inv_1", "sg13g2_nand2_1"))]
    with pytest.raises(scale.ScaleError, match="different cells"):
        scale.read_references(paths, "mos_tt")


@pytest.mark.parametrize("order", [(0.25, 0.3), (0.3, 0.25)])
def test_references_come_back_in_ascending_supply_whatever_the_order_given(tmp_path, order):
    """Guards the sort (dropped, references given in descending order stay descending)."""
    refs = scale.read_references([project(tmp_path, v) for v in order], "mos_tt")
    assert [r.vdd for r in refs] == [0.25, 0.3]


def test_two_references_at_one_supply_and_none_at_all_are_refused(tmp_path):
    with pytest.raises(scale.ScaleError, match="distinct supplies"):
        scale.read_references([project(tmp_path, 0.3), project(tmp_path, 0.3, temperature=26.0)], "mos_tt")
    with pytest.raises(scale.ScaleError, match="one reference or more"):
        scale.read_references([], "mos_tt")


def _inputs(tmp_path, nominal_t=25.0, params_t=25.0, ref_t=25.0, ref_vdd=0.3):
    nominal = read_library(project(tmp_path, 1.2, temperature=nominal_t))
    refs = [scale.Reference(ref_vdd, read_library(project(tmp_path, ref_vdd, temperature=ref_t)))]
    return nominal, {"corner": "mos_tt", "temperature_c": params_t}, refs


@pytest.mark.parametrize("which", ["nominal_t", "params_t", "ref_t"])
def test_an_input_of_another_temperature_is_refused(tmp_path, which):
    """Guards check_inputs' temperature set: each of the three inputs at 26 C alone is refused."""
    assert scaled_library.check_inputs(*_inputs(tmp_path)) == "mos_tt"
    with pytest.raises(scale.ScaleError, match="different temperatures"):
        scaled_library.check_inputs(*_inputs(tmp_path, **{which: 26.0}))


@pytest.mark.parametrize("ref_vdd, refused", [(1.2, True), (1.3, True), (1.19, False)])
def test_a_reference_at_or_above_the_nominal_supply_is_refused(tmp_path, ref_vdd, refused):
    """Guards check_inputs' `>=` (turned to `>`, a reference at the nominal supply passes)."""
    if refused:
        with pytest.raises(scale.ScaleError, match="below the nominal library's supply"):
            scaled_library.check_inputs(*_inputs(tmp_path, ref_vdd=ref_vdd))
    else:
        assert scaled_library.check_inputs(*_inputs(tmp_path, ref_vdd=ref_vdd)) == "mos_tt"


# --- the leave-out list ---------------------------------------------------------------------------

MISS = dict(library="sg13g2_pisublib_tt_0p20V_25C", cell="sg13g2_mux2_1", pin="S", when="(A0 * !A1)",
            state="(A0 * !A1)", in_edge="fall", out_edge="rise", quantity="delay", relative_error=0.158, vdd=0.2)


def test_the_leave_out_list_is_keyed_by_output_edge(tmp_path):
    """Guards read_left_out: keyed by in_edge, or read as empty, the left-out arc would be written."""
    path = tmp_path / "left_out.json"
    path.write_text(json.dumps(dict(check_supplies=[0.2], misses=[MISS], cells_left_out=[], floors=[])))
    assert scale_job.read_left_out(path) == {("sg13g2_mux2_1", "S", "(A0 * !A1)", "rise")}


@pytest.mark.parametrize("text", ["", "{", json.dumps({"misses": [{"cell": "x"}]}), json.dumps({"floors": []})])
def test_a_garbled_leave_out_list_is_refused(tmp_path, text):
    path = tmp_path / "left_out.json"
    path.write_text(text)
    with pytest.raises(scale.ScaleError, match="cannot read the leave-out list"):
        scale_job.read_left_out(path)


def test_expected_keys_hold_both_output_edges_of_every_group(written_libraries):
    """Guards expected_keys (holding rise edges only, the gate would not miss a fall arc dropped)."""
    ref = scale.Reference(0.3, read_library(written_libraries["0p30V"]))
    keys = scaled_library.expected_keys([ref])
    for edge in ("rise", "fall"):
        assert {k[:3] for k in keys if k[3] == edge} == {k[:3] for k in keys}
    assert len(keys) == 2 * len({k[:3] for k in keys}) > 0


@pytest.mark.parametrize("sense, out_edge, in_edge", [("positive_unate", "rise", "rise"),
                                                      ("positive_unate", "fall", "fall"),
                                                      ("negative_unate", "rise", "fall"),
                                                      ("negative_unate", "fall", "rise")])
def test_the_input_edge_of_an_output_edge(sense, out_edge, in_edge):
    """Guards scale.input_edge, the output-to-input edge conversion."""
    assert scale.input_edge(sense, out_edge) == in_edge


def _tables_of(lib, cell: str, pin: str, when: str) -> set[str]:
    out = scale.output_pins(lib.cells[cell])[0]
    return {kind for t in out.timings if t.related_pin == pin and (t.when or "") == when for kind in t.tables}


def test_each_left_out_arc_is_absent_from_every_scaled_library_and_listed_in_its_record(scaled_libraries,
                                                                                        build_dir):
    """Ties the leave-out check's list, each scaled library and its record: every arc the check left
    out has no table of its output edge in any written library, and each record lists it."""
    misses = scale_job.read_left_out(scale_job.scale_dir(build_dir) / "left_out.json")
    for vdd, path in scaled_libraries.items():
        lib = read_library(path)
        record = json.loads(path.with_suffix(".json").read_text())
        listed = {tuple(k) for k in record["left_out"]}
        assert misses <= listed, vdd
        for cell, pin, when, edge in listed:
            if cell in lib.cells:
                kinds = _tables_of(lib, cell, pin, when)
                assert not {k for k in kinds if EDGE_OF.get(k) == edge}, (vdd, cell, pin, when, edge)


def test_the_written_floor_is_the_decided_one(scaled_libraries, build_dir):
    """Ties min_capacitance of each scaled library's outputs to the floor its record holds and, at the
    supplies the leave-out check ran, to the floor that check's record gives (one decision, written)."""
    left = json.loads((scale_job.scale_dir(build_dir) / "left_out.json").read_text())
    checked = {(round(f["vdd"], 6), f["cell"]): f["scaled_floor"] for f in left["floors"]}
    for vdd, path in scaled_libraries.items():
        lib = read_library(path)
        record = json.loads(path.with_suffix(".json").read_text())
        for c in record["cells"]:
            if c["floor"] is None:
                assert c["cell"] not in lib.cells
                continue
            out = scale.output_pins(lib.cells[c["cell"]])[0]
            assert out.min_capacitance == pytest.approx(c["floor"], rel=1e-6), (vdd, c["cell"])
            if (round(vdd, 6), c["cell"]) in checked:
                assert c["floor"] == pytest.approx(checked[(round(vdd, 6), c["cell"])], rel=1e-6), (vdd, c["cell"])


def test_input_pins_carry_the_reference_capacitances_and_max_transition_is_the_grid_end(scaled_libraries,
                                                                                       written_libraries):
    """The written input pins: capacitance, rise_capacitance and fall_capacitance the 0.30 V
    library's (scale solves none at the supply), max_transition the last input transition of the
    cell's own template."""
    ref = read_library(written_libraries["0p30V"])
    for vdd, path in scaled_libraries.items():
        lib = read_library(path)
        for name, cell in lib.cells.items():
            last = {t.index_1[-1] for p in cell.pins.values() for tm in p.timings for t in tm.tables.values()}
            assert len(last) == 1, (vdd, name)
            end = next(iter(last))
            for pin in cell.pins.values():
                if pin.direction != "input":
                    continue
                mine = ref.cells[name].pins[pin.name]
                for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    assert getattr(pin, attr) == pytest.approx(getattr(mine, attr), rel=1e-9), (vdd, name, attr)
                assert pin.max_transition == pytest.approx(end, rel=1e-9), (vdd, name, pin.name)


# --- the greatest values the checks report --------------------------------------------------------

def row(measured: float, predicted: float, pin: str = "A") -> unseen.Comparison:
    return unseen.Comparison("lib", "sg13g2_inv_1", pin, "fall", "delay", 1e-9, 1e-14, predicted, measured,
                             "rise", "rise")


# share of the bound 0.75 at a 15 % error (the 2 ps term) against 0.8 at a 4 % error
SMALL = row(10e-12, 11.5e-12)
LARGE = row(1e-9, 1.04e-9)


@pytest.mark.parametrize("order", [(SMALL, LARGE), (LARGE, SMALL)])
def test_the_written_forms_worst_is_the_greatest_share_of_the_bound_in_both_orders(monkeypatch, order):
    """Guards written_by_class: ranked by relative error (or kept as the last row) it would report
    the 15 % row, whose share of the bound (0.75) is less than the 4 % row's (0.8)."""
    monkeypatch.setattr(scale_checks, "class_of", lambda model, lib, r: "single NMOS")
    gates = [scale_checks.SupplyGate(0.25, None, list(order))]
    worst = scale_checks.written_by_class(None, {0.25: None}, gates)["single NMOS delay"]["0.25"]
    assert worst["of_bound"] == pytest.approx(0.8)
    assert worst["relative"] == pytest.approx(0.04)


def _spec_items(rows_preds, vdd=0.25):
    fit = spec_form.KFit("single NMOS", "delay", 1.3, 12, 0.02)
    return [("single NMOS delay", fit, pred, r, vdd) for r, pred in rows_preds]


@pytest.mark.parametrize("reverse", [False, True])
def test_the_spec_forms_worst_is_the_greatest_relative_error_in_both_orders(reverse):
    """Guards class_figures' greatest (min, or the last row, would give 2 % here)."""
    pairs = [(row(1e-9, 0), 1.10e-9), (row(1e-9, 0), 1.02e-9)]
    figures = scale_checks.class_figures(_spec_items(pairs[::-1] if reverse else pairs))
    f = figures["single NMOS delay"]
    assert f["supplies"]["0.25"]["worst"] == pytest.approx(0.10)
    assert f["worst"] == pytest.approx(0.10)


@pytest.mark.parametrize("measured, predicted, miss", [
    (1e-9, 1.0501e-9, 1), (1e-9, 1.0499e-9, 0), (1e-9, 0.9499e-9, 1), (1e-9, 0.9501e-9, 0),       # 5 %
    (10e-12, 12.01e-12, 1), (10e-12, 11.99e-12, 0), (10e-12, 7.99e-12, 1), (10e-12, 8.01e-12, 0)])  # 2 ps
def test_the_spec_forms_misses_count_the_bound_just_past_on_each_side(measured, predicted, miss):
    """Guards class_figures' count of points past the bound, on both terms and both sides."""
    f = scale_checks.class_figures(_spec_items([(row(measured, 0), predicted)]))["single NMOS delay"]
    assert (f["misses"], f["supplies"]["0.25"]["misses"], f["rows"]) == (miss, miss, 1)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_reports_greatest_spec_form_error_in_both_orders(order):
    """Guards greatest_spec_class (min would name the 12 % class)."""
    spec = {"a": {"worst": 0.12}, "b": {"worst": 3.4}}
    assert scale_checks.greatest_spec_class({k: spec[k] for k in order}) == "b"
    with pytest.raises(scale_checks.ScaleCheckError):
        scale_checks.greatest_spec_class({})


def test_the_section_lists_every_left_out_arc_and_every_floor(tmp_path, monkeypatch):
    """Guards section_text: dropping the left-out list or a floor row from the report fails here."""
    build = tmp_path / "build"
    sdir = scale_job.scale_dir(build)
    sdir.mkdir(parents=True)
    other = dict(MISS, cell="sg13g2_xor2_1", pin="B", when="A", out_edge="fall", relative_error=0.071, vdd=0.22)
    floors = [dict(vdd=0.2, cell="sg13g2_inv_1", scaled_floor=8e-14, direct_floor=3e-14, probe_loads=[1e-15, 1e-13]),
              dict(vdd=0.25, cell="sg13g2_buf_8", scaled_floor=6e-13, direct_floor=None, probe_loads=[1e-15, 2.4e-13])]
    (sdir / "left_out.json").write_text(json.dumps(dict(check_supplies=[0.2, 0.22], misses=[MISS, other],
                                                        cells_left_out=[], floors=floors)))
    (sdir / "node_fit.json").write_text(json.dumps(dict(supply=0.3, cells={"sg13g2_inv_1": {
        "A": dict(worst=0.03, median=0.005, points=10)}})))
    spec = {"single NMOS delay": dict(k=1.0, worst=0.7, written_worst={"0.2": 0.01},
                                      supplies={"0.2": dict(rows=4, misses=3, worst=0.7)})}
    figures = dict(supplies={"0.2": {}}, written_by_class={}, spec_form=spec)
    refs = [SimpleNamespace(vdd=0.3, lib=SimpleNamespace(source="ref.lib"))]
    text = scale_checks.section_text(figures, refs, build)
    assert "sg13g2_mux2_1 S when (A0 * !A1) output rise delay at 0.2 V: 15.80 %" in text
    assert "sg13g2_xor2_1 B when A output fall delay at 0.22 V: 7.10 %" in text
    assert "| 0.2 V | sg13g2_inv_1 | 80 | 30 | 2.67 |" in text
    assert "| 0.25 V | sg13g2_buf_8 | 600 | above the probe's 240 | - |" in text
    assert "no longer built" in text


# --- the specification's K fit on data it cannot fit exactly --------------------------------------

def test_rms_log_is_the_root_mean_square_of_the_log_residuals_on_inexact_data():
    """Guards the K fit's rms_log: references off the form by exp(+0.1) at one supply and exp(-0.1)
    at the other fit K exactly (the mean log residual is zero) with an rms_log of 0.1."""
    values = [[nominal_delay(s, c) for c in NOMINAL_LOADS] for s in NOMINAL_SLEWS]
    nominal = library(1.2, {"cell_fall": table("cell_fall", NOMINAL_SLEWS, NOMINAL_LOADS, values)})
    model = FixedModel(FIT_TAUS)
    k_true, refs = 0.8, []
    for vdd, bend in ((0.2, 0.1), (0.3, -0.1)):
        rho = k_true * FIT_TAUS[("fall", vdd)]
        slews = NOMINAL_SLEWS * rho * 1.3
        vals = [[rho * nominal_delay(s / rho, c) * math.exp(bend) for c in NOMINAL_LOADS] for s in slews]
        refs.append(scale.Reference(vdd, library(vdd, {"cell_fall": table("cell_fall", slews, NOMINAL_LOADS, vals)},
                                                 min_capacitance=NOMINAL_LOADS[1])))
    fit = spec_form.fit_k(model, nominal, refs, [(INV_MODEL, "fall", INV_KEY)], "single NMOS", "delay")
    assert fit.k == pytest.approx(k_true, rel=1e-4)
    assert fit.rms_log == pytest.approx(0.1, rel=1e-3)
    assert fit.points == 12


# --- the timed paths' stimulus on a scaled library ------------------------------------------------

def _with_caps(path: Path, floors: list[float], caps: list[float]):
    """The library at path with its first two cells' output floors and first input pin
    capacitances set to the values given, in that order; every other floor and input capacitance
    between the two."""
    lib = read_library(path)
    names = list(lib.cells)[:2]
    mid_floor, mid_cap = sum(floors) / 2, sum(caps) / 2
    for name, cell in lib.cells.items():
        for pin in cell.pins.values():
            if pin.direction == "output":
                pin.min_capacitance = mid_floor
            elif pin.direction == "input":
                pin.capacitance = mid_cap
    for name, floor, cap in zip(names, floors, caps):
        cell = lib.cells[name]
        scale.output_pins(cell)[0].min_capacitance = floor
        next(p for p in cell.pins.values() if p.direction == "input").capacitance = cap
    return lib


@pytest.mark.parametrize("reverse", [False, True])
def test_timed_paths_take_the_greatest_floor_and_the_least_input_capacitance_in_both_orders(scaled_libraries,
                                                                                         reverse):
    """Guards liberty_facts: min for the floor or max for the input capacitance would give the
    other cell's value here."""
    from pisublib.verify import timed_paths

    floors, caps = [4e-14, 9e-14], [1.5e-15, 3.5e-15]
    if reverse:
        floors, caps = floors[::-1], caps[::-1]
    facts = timed_paths.liberty_facts(_with_caps(scaled_libraries[0.25], floors, caps))
    assert facts.greatest_min_capacitance == pytest.approx(9e-14)
    assert facts.least_input_capacitance == pytest.approx(1.5e-15)


# --- the DC solve of a PMOS stack with body bias --------------------------------------------------

@pytest.mark.parametrize("gamma", [0.0, 0.35])
def test_a_pmos_stack_node_carries_one_current_with_the_lower_devices_body_bias(gamma):
    """sg13g2_nor2_1 with A = B = 0 and Y held at 0: the node between its two PMOS (net1) is where
    the upper device (|Vgs| = VDD, |Vds| = VDD - Vx, no body bias) and the lower one (|Vgs| = |Vds|
    = Vx, |Vsb| = VDD - Vx: its source sits below its n-well at VDD) carry one current. Guards the
    solve's body bias of a PMOS (a Vsb taken as 0, or with the NMOS's sign, moves the node)."""
    from pisublib.extract.model import Params
    from pisublib.kit import paths
    from pisublib.kit.netlist import read_subckt
    from pisublib.models import stack

    vdd = 0.3
    nmos = Params(i0=2.0e-7, m=1.35, vth0=0.42, eta=0.07, gamma=0.12, vt=0.0257)
    pmos = Params(i0=6.0e-8, m=1.52, vth0=0.37, eta=0.05, gamma=gamma, vt=0.0257)
    sub = read_subckt(paths.stdcell_spice(), "sg13g2_nor2_1")
    sets = stack.DeviceSets({stack.device_of(t).key: (nmos if t.model == stack.NMOS else pmos)
                             for t in sub.transistors}, "mos_tt")
    v = stack.solve_nodes(sub, sets, {"VDD": vdd, "VSS": 0.0, "Y": 0.0, "A": 0.0, "B": 0.0}, vdd)
    vx = v["net1"]
    upper = stack.device_current(pmos, vdd, vdd - vx, 0.0)
    lower = stack.device_current(pmos, vx, vx, vdd - vx)
    assert 0.0 < vx < vdd
    assert lower == pytest.approx(upper, rel=1e-4)
    if gamma:
        no_body = stack.device_current(pmos, vx, vx, 0.0)
        assert abs(no_body / upper - 1) > 0.05          # the body term is not negligible at this node
