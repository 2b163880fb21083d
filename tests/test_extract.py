"""The device extractor: the fit recovers known parameters, the threshold criterion, the point sets,
the playback verdict at its bound, the sweeps' reader on garbled input, names it refuses, and one
real extraction at mos_tt judged by the gate."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from pisublib import cli
from pisublib.characterize.corner import MOS_CORNERS
from pisublib.extract import playback as pb
from pisublib.extract import sweeps as sw
from pisublib.extract.devices import Device, DeviceError, extraction_devices
from pisublib.extract.model import FitError, Params, fit_params, thermal_voltage, vth_max_gm
from pisublib.extract.params_file import ParamsFileError, file_name, params_of, read_params
from pisublib.extract.run import corners_of
from pisublib.kit.paths import stdcell_spice
from pisublib.verify import device_playback

VT = thermal_voltage(25.0)
KNOWN = Params(i0=3.1e-6, m=1.37, vth0=0.41, eta=0.071, gamma=0.163, vt=VT)


def _grid_rows(params: Params, vsb_values=sw.SWEEP_VSB) -> np.ndarray:
    vgs = np.arange(sw.BOX_VGS[0], sw.BOX_VGS[1] + 1e-9, sw.VGS_STEP)
    vds = np.arange(sw.BOX_VDS[0], sw.BOX_VDS[1] + 1e-9, sw.VDS_STEP)
    g, d, s = np.meshgrid(vgs, vds, vsb_values, indexing="ij")
    g, d, s = g.ravel(), d.ravel(), s.ravel()
    return np.column_stack([g, d, s, params.current(g, d, s)])


# ---------------------------------------------------------------- the fit

def test_the_fit_recovers_known_unequal_parameters():
    rows = _grid_rows(KNOWN)
    fit = rows[pb.point_sets(rows)["fit"]]
    got, figures = fit_params(fit[:, 0], fit[:, 1], fit[:, 2], fit[:, 3], KNOWN.vth0, VT)
    for name in ("i0", "m", "eta", "gamma"):
        assert getattr(got, name) == pytest.approx(getattr(KNOWN, name), rel=1e-6), name
    assert figures["points"] == len(fit) and figures["rms_log"] < 1e-8


def test_the_fit_tells_eta_from_gamma_and_m_from_vth0():
    swapped = Params(KNOWN.i0, KNOWN.m, KNOWN.vth0, KNOWN.gamma, KNOWN.eta, VT)
    rows = _grid_rows(swapped)
    fit = rows[pb.point_sets(rows)["fit"]]
    got, _ = fit_params(fit[:, 0], fit[:, 1], fit[:, 2], fit[:, 3], KNOWN.vth0, VT)
    assert got.eta == pytest.approx(KNOWN.gamma, rel=1e-6) and got.gamma == pytest.approx(KNOWN.eta, rel=1e-6)
    # Vth0 held at another value moves I0 only, never m
    shifted, _ = fit_params(fit[:, 0], fit[:, 1], fit[:, 2], fit[:, 3], KNOWN.vth0 + 0.05, VT)
    assert shifted.m == pytest.approx(KNOWN.m, rel=1e-6)
    assert shifted.i0 == pytest.approx(KNOWN.i0 * np.exp(0.05 / (KNOWN.m * VT)), rel=1e-6)


def test_the_fit_refuses_points_that_do_not_vary_each_bias():
    rows = _grid_rows(KNOWN, vsb_values=(0.0,))
    with pytest.raises(FitError, match="do not vary"):
        fit_params(rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3], 0.4, VT)
    with pytest.raises(FitError, match="not a positive number"):
        bad = _grid_rows(KNOWN)
        bad[3, 3] = -1e-9
        fit_params(bad[:, 0], bad[:, 1], bad[:, 2], bad[:, 3], 0.4, VT)


def _offset_at_middle_vsb(offset: float) -> np.ndarray:
    """The fit points of KNOWN with ln Id raised by offset at Vsb 0.05 V alone. The form's best
    fits keep m, eta and gamma and shift ln I0 only: least squares by offset / 3 (worst error
    2 offset / 3), the least-worst fit by offset / 2 (worst offset / 2), a fit bounded at
    b between them by offset - b (worst b)."""
    rows = _grid_rows(KNOWN)
    fit = rows[pb.point_sets(rows)["fit"]].copy()
    fit[:, 3] *= np.where(np.isclose(fit[:, 2], 0.05), np.exp(offset), 1.0)
    return fit


def _fit_with(fit: np.ndarray, worst):
    return fit_params(fit[:, 0], fit[:, 1], fit[:, 2], fit[:, 3], KNOWN.vth0, VT, worst=worst)


def _assert_shift_only(got: Params, log_shift: float):
    assert np.log(got.i0 / KNOWN.i0) == pytest.approx(log_shift, abs=1e-9)
    for name in ("m", "eta", "gamma"):
        assert getattr(got, name) == pytest.approx(getattr(KNOWN, name), rel=1e-8), name


def test_the_bounded_fit_holds_every_fit_point_at_its_target():
    fit = _offset_at_middle_vsb(0.08)
    plain, plain_figures = _fit_with(fit, None)
    _assert_shift_only(plain, 0.08 / 3)
    assert plain_figures["worst_log"] == pytest.approx(0.16 / 3, abs=1e-9)
    bounded, figures = _fit_with(fit, 0.045)
    _assert_shift_only(bounded, 0.08 - np.log1p(0.045))
    assert figures["worst_log"] == pytest.approx(np.log1p(0.045), abs=1e-9)
    assert figures["bound_log"] == pytest.approx(np.log1p(0.045), abs=1e-12)
    assert figures["least_worst_log"] == pytest.approx(0.04, abs=1e-9)
    assert figures["rms_log"] > plain_figures["rms_log"]
    reversed_fit, reversed_figures = _fit_with(fit[::-1], 0.045)          # the points in the other order
    _assert_shift_only(reversed_fit, 0.08 - np.log1p(0.045))
    assert reversed_figures["least_worst_log"] == pytest.approx(0.04, abs=1e-9)


@pytest.mark.parametrize("side", ["inside", "past"])
def test_a_target_just_inside_or_past_the_least_squares_worst(side):
    """A target just above the least-squares worst leaves the least-squares fit; just below it
    bounds the fit at the target."""
    fit = _offset_at_middle_vsb(0.08)
    plain_worst = 0.16 / 3
    target = np.expm1(plain_worst + (1e-6 if side == "inside" else -1e-6))
    got, figures = _fit_with(fit, target)
    if side == "inside":
        _assert_shift_only(got, 0.08 / 3)
    else:
        _assert_shift_only(got, 0.08 - np.log1p(target))
        assert figures["worst_log"] == pytest.approx(np.log1p(target), abs=1e-9)


def test_a_target_no_fit_reaches_gives_the_least_worst_fit():
    fit = _offset_at_middle_vsb(0.08)
    for target, points in ((0.01, fit), (0.0, fit[::-1])):
        got, figures = _fit_with(points, target)
        _assert_shift_only(got, 0.04)
        assert figures["worst_log"] == pytest.approx(0.04, abs=1e-9)
        assert figures["bound_log"] == pytest.approx(figures["least_worst_log"]) == pytest.approx(0.04, abs=1e-9)


def test_the_extraction_fits_with_the_bound():
    """fit_device on sweeps of KNOWN bent at Vsb 0.05 V: its fit is bounded at FIT_TARGET."""
    from pisublib.extract.extraction import fit_device

    rows = _grid_rows(KNOWN)
    rows[:, 3] *= np.where(np.isclose(rows[:, 2], 0.05), np.exp(0.08), 1.0)
    vgs = np.arange(0.0, 1.2001, 0.01)
    vth = np.column_stack([vgs, np.full_like(vgs, 0.05), np.zeros_like(vgs),
                           2e-4 * 0.02 * np.log1p(np.exp((vgs - 0.45 - 0.025) / 0.02)) + 1e-12])
    device = Device("sg13_lv_nmos", 0.74e-6, 0.13e-6)
    got = fit_device(sw.DeviceSweeps(device, "mos_tt", rows, rows[:0], vth), VT)
    assert got.fit["bound_log"] == pytest.approx(np.log1p(pb.FIT_TARGET))
    assert got.fit["worst_log"] == pytest.approx(np.log1p(pb.FIT_TARGET), abs=1e-9)
    # the bent bias lies below the model by the bound: 1 - 1 / (1 + FIT_TARGET) at the check's points
    assert got.check.worst == pytest.approx(1 - 1 / (1 + pb.FIT_TARGET), rel=1e-6) and got.written


def test_threshold_by_maximum_transconductance_extrapolation():
    vgs = np.arange(0.0, 1.2001, 0.01)
    vth_true, vds, k = 0.45, 0.05, 2e-4
    # smooth turn-on (softplus), linear above threshold with slope k
    current = k * 0.02 * np.log1p(np.exp((vgs - vth_true - vds / 2) / 0.02)) + 1e-12
    current = current * (1 - 0.3 * np.clip(vgs - 0.8, 0, None))   # mobility roll-off past 0.8 V
    assert vth_max_gm(vgs, current, vds) == pytest.approx(vth_true, abs=0.01)
    with pytest.raises(FitError, match="sweep's end"):
        vth_max_gm(vgs[:40], current[:40], vds)


# ---------------------------------------------------------------- the point sets

def test_the_point_sets_are_disjoint_and_each_reaches_the_box_edges():
    rows = np.vstack([_grid_rows(KNOWN)])
    sets = pb.point_sets(rows)
    fit, check, gate = sets["fit"], sets["check"], sets["gate"]
    assert not np.any(fit & check) and not np.any(fit & gate) and not np.any(check & gate)
    assert np.all(fit | check | gate)
    for mask in (check, gate):
        chosen = rows[mask]
        assert chosen[:, 1].min() == pytest.approx(sw.BOX_VDS[0]) or chosen[:, 1].max() == pytest.approx(sw.BOX_VDS[1])
        assert chosen[:, 0].max() >= sw.BOX_VGS[1] - sw.VGS_STEP - 1e-9
        assert set(np.round(chosen[:, 2], 4)) & {0.025, 0.075}
    assert set(np.round(rows[check][:, 2], 4)).isdisjoint({0.075})
    assert set(np.round(rows[gate][:, 2], 4)).isdisjoint({0.025})
    assert set(np.round(rows[fit][:, 2], 4)) == {0.0, 0.05, 0.1}


def _idvd_rows(params: Params) -> np.ndarray:
    vgs = np.arange(sw.IDVD_VGS[0], sw.IDVD_VGS[1] + 1e-9, sw.IDVD_VGS[2])
    vds = np.arange(sw.IDVD_VDS[0], sw.IDVD_VDS[1] + 1e-9, sw.IDVD_VDS[2])
    g, d = (a.ravel() for a in np.meshgrid(vgs, vds, indexing="ij"))
    s = np.zeros_like(g)
    return np.column_stack([g, d, s, params.current(g, d, s)])


def test_midway_id_vd_points_alternate_between_check_and_gate():
    grid, idvd = _grid_rows(KNOWN), _idvd_rows(KNOWN)
    rows = np.vstack([grid, idvd])
    sets = pb.point_sets(rows)
    fit, check, gate = sets["fit"], sets["check"], sets["gate"]
    assert not np.any(fit & check) and not np.any(fit & gate) and not np.any(check & gate)
    j = (rows[:, 1] - sw.BOX_VDS[0]) / sw.VDS_STEP
    midway = np.abs(j - np.round(j)) > 1e-6
    drain_steps = int(round((sw.BOX_VDS[1] - sw.BOX_VDS[0]) / sw.VDS_STEP))
    assert np.all(check[midway] | gate[midway]) and midway.sum() == len(np.unique(idvd[:, 0])) * drain_steps
    low = sw.BOX_VDS[0] + sw.VDS_STEP / 2
    for mask, first in ((check, low), (gate, low + sw.VDS_STEP)):
        picked = rows[mask & midway]
        assert picked[:, 1].min() == pytest.approx(first) and picked[:, 1].max() >= sw.BOX_VDS[1] - 2 * sw.VDS_STEP
        assert {sw.BOX_VGS[0], sw.BOX_VGS[1]} <= set(np.round(picked[:, 0], 6))
    assert int((check & midway).sum()) == int((gate & midway).sum())


@pytest.mark.parametrize("vdd", [0.20, 0.25, 0.30])
def test_the_box_holds_the_biases_scale_evaluates(vdd):
    """A device on, the lower NMOS of a two-high stack (drain 0.02-0.035 V), the upper PMOS of one
    (|Vds| 0.012-0.02 V), a switching point (|Vgs| 0.06-0.20 V, |Vds| half the supply, or down to
    0.01 V with Vsb up to 0.10 V inside a stack); and the biases just past each edge."""
    inside = [(vdd, vdd, 0.0), (vdd, 0.02, 0.0), (vdd, 0.035, 0.0), (vdd, 0.012, 0.0),
              (0.06, vdd / 2, 0.0), (0.20, vdd / 2, 0.0), (0.08, 0.01, 0.10), (0.05, 0.01, 0.0)]
    outside = [(0.0499, vdd / 2, 0.0), (vdd, 0.0099, 0.0), (0.3001, vdd / 2, 0.0), (vdd, 0.3001, 0.0),
               (vdd, vdd / 2, 0.1001)]
    assert np.all(sw.in_box(np.array(inside)))
    assert not np.any(sw.in_box(np.array(outside)))


def test_an_id_vd_point_on_a_fit_bias_is_never_played_back():
    rows = _grid_rows(KNOWN)
    fit_row = rows[pb.point_sets(rows)["fit"]][5]
    both = np.vstack([rows, fit_row])
    sets = pb.point_sets(both)
    assert not sets["gate"][-1] and not sets["check"][-1]


def _biases(rows: np.ndarray) -> set:
    return {tuple(np.round(r[:3], 6)) for r in rows}


def test_no_bias_is_in_two_sets_and_a_repeated_bias_falls_with_its_twin():
    """The box's Id-Vg and Id-Vd rows: 180 Id-Vd rows repeat a fit bias and 174 a gate bias (the
    Id-Vd gate voltages lie on even Vgs steps, so none repeats a leave-out check bias); each lands
    in the set of the bias it repeats, and the sets' biases are disjoint."""
    grid, idvd = _grid_rows(KNOWN), _idvd_rows(KNOWN)
    rows = np.vstack([grid, idvd])
    sets = pb.point_sets(rows)
    biases = {name: _biases(rows[mask]) for name, mask in sets.items()}
    assert not (biases["fit"] & biases["check"]) and not (biases["fit"] & biases["gate"])
    assert not (biases["check"] & biases["gate"])
    twin = pb.point_sets(grid)
    grid_set = {b: name for name, mask in twin.items() for b in _biases(grid[mask])}
    repeats = {"fit": 0, "check": 0, "gate": 0}
    for k in range(len(grid), len(rows)):
        b = tuple(np.round(rows[k, :3], 6))
        if b in grid_set:
            assert sets[grid_set[b]][k], (b, grid_set[b])
            repeats[grid_set[b]] += 1
    assert repeats == {"fit": 180, "check": 0, "gate": 174}
    assert pb.distinct_biases(rows[sets["fit"]]) == int(sets["fit"].sum()) - 180
    assert pb.distinct_biases(rows[sets["gate"]]) == int(sets["gate"].sum()) - 174
    assert pb.distinct_biases(rows[sets["check"]]) == int(sets["check"].sum())
    back = pb.playback(KNOWN, rows[sets["gate"]])
    assert (back.points, back.biases) == (int(sets["gate"].sum()), int(sets["gate"].sum()) - 174)


def test_a_repeated_check_or_gate_bias_stays_in_its_set():
    rows = _grid_rows(KNOWN)
    sets = pb.point_sets(rows)
    for name in ("check", "gate"):
        twin = rows[sets[name]][7]
        again = pb.point_sets(np.vstack([rows, twin]))
        assert again[name][-1] and sum(bool(again[n][-1]) for n in again) == 1


# ---------------------------------------------------------------- the verdict at its bound

def _item(worst: float, corner="mos_tt", device="sg13_lv_nmos W0.74u L0.13u ng1", model="sg13_lv_nmos"):
    return pb.Item(corner, device, model, pb.Playback(100, worst, worst / 4, (0.2, 0.2, 0.0), 100))


def _rows_off_by(errors) -> np.ndarray:
    """Rows of KNOWN whose simulated current makes model / simulated - 1 equal each error."""
    rows = _grid_rows(KNOWN)[:len(errors)].copy()
    rows[:, 3] = KNOWN.current(rows[:, 0], rows[:, 1], rows[:, 2]) / (1.0 + np.asarray(errors))
    return rows


@pytest.mark.parametrize("side", [1, -1], ids=["model above", "model below"])
def test_the_playback_error_counts_either_side_of_the_simulated_current(side):
    """A model just past the bound above or below the simulated current fails; just inside passes."""
    inside = pb.playback(KNOWN, _rows_off_by([0.01, side * 0.0499, -0.02]))
    past = pb.playback(KNOWN, _rows_off_by([0.01, side * 0.0501, -0.02]))
    assert inside.worst == pytest.approx(0.0499) and past.worst == pytest.approx(0.0501)
    assert past.worst_at == tuple(round(float(v), 6) for v in _grid_rows(KNOWN)[1, :3])
    item = lambda p: pb.Item("mos_tt", "n", "sg13_lv_nmos", p)
    assert pb.judge([item(inside)]).passed and not pb.judge([item(past)]).passed


@pytest.mark.parametrize("side", [1, -1], ids=["model above", "model below"])
def test_a_single_set_just_past_on_either_side_fails_while_the_rest_pass(side):
    """Two device sets at five corners, every one 4.99 % off on that side at one point; one set at
    mos_fs 5.01 % off: one miss, naming it."""
    items = []
    for corner in MOS_CORNERS:
        for device, model in (("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos")):
            error = 0.0501 if (corner, device) == ("mos_fs", "p") else 0.0499
            items.append(pb.Item(corner, device, model, pb.playback(KNOWN, _rows_off_by([0.01, side * error]))))
    verdict = pb.judge(items)
    assert not verdict.passed and len(verdict.misses) == 1
    assert verdict.misses[0].startswith("p at mos_fs: worst 5.01%") and verdict.judged == 10


def test_the_gate_passes_at_its_bound_and_fails_just_past_it():
    assert pb.judge([_item(0.05)]).passed
    assert not pb.judge([_item(0.0501)]).passed


def test_a_single_device_or_corner_failing_while_the_rest_pass():
    """Judged items of one worst each (the error's side is tested above)."""
    rest = [_item(0.03, corner=c) for c in MOS_CORNERS]
    one_corner = rest + [_item(0.051, corner="mos_sf", device="sg13_lv_pmos W1.12u L0.13u ng1",
                               model="sg13_lv_pmos")]
    verdict = pb.judge(one_corner)
    assert not verdict.passed and len(verdict.misses) == 1
    assert "sg13_lv_pmos W1.12u L0.13u ng1 at mos_sf: worst 5.10%" in verdict.misses[0]


def test_the_worst_item_is_the_greatest_in_either_order():
    items = [_item(0.01, device="a"), _item(0.04, device="b"), _item(0.02, device="c")]
    assert pb.judge(items).worst.device == "b"
    assert pb.judge(list(reversed(items))).worst.device == "b"
    assert pb.judge(items).worst.playback.worst == 0.04


def test_a_class_figure_is_at_most_twice_the_bound_and_covers_its_class_only():
    cls = {("sg13_lv_pmos", "mos_ff"): pb.ClassBound(0.07, "measured: the form bends near threshold")}
    pmos_ff = _item(0.065, corner="mos_ff", model="sg13_lv_pmos", device="p")
    nmos_ff = _item(0.065, corner="mos_ff", model="sg13_lv_nmos", device="n")
    assert pb.judge([pmos_ff], cls).passed
    assert not pb.judge([pmos_ff, nmos_ff], cls).passed
    assert not pb.judge([_item(0.0701, corner="mos_ff", model="sg13_lv_pmos")], cls).passed
    pb.ClassBound(0.10, "reason")
    with pytest.raises(pb.PlaybackError, match="at most 10%"):
        pb.ClassBound(0.1001, "reason")
    with pytest.raises(pb.PlaybackError):
        pb.ClassBound(0.08, " ")


def test_no_item_is_a_failure_not_a_pass():
    assert not pb.judge([]).passed


def test_playback_worst_and_median_on_unequal_errors():
    rows = _grid_rows(KNOWN)[:5].copy()
    rows[:, 3] = KNOWN.current(rows[:, 0], rows[:, 1], rows[:, 2]) / np.array([1.01, 1.04, 1.02, 1.0, 1.03])
    got = pb.playback(KNOWN, rows)
    assert got.worst == pytest.approx(0.04) and got.median == pytest.approx(0.02)
    assert got.worst_at == tuple(round(float(v), 6) for v in rows[1, :3])
    reversed_rows = rows[::-1]
    assert pb.playback(KNOWN, reversed_rows).worst == pytest.approx(0.04)


# ---------------------------------------------------------------- names it refuses

def test_a_wrong_corner_name_fails_clearly():
    with pytest.raises(ValueError, match="unknown cornerMOSlv section 'nokit_tt'; valid: mos_tt"):
        corners_of(["nokit_tt"], 25.0)


def test_a_wrong_device_name_fails_clearly():
    with pytest.raises(DeviceError, match="unknown device model 'nokit_nmos'"):
        Device("nokit_nmos", 1e-6, 0.13e-6)


def test_the_extract_command_refuses_a_wrong_corner(tmp_path, capsys):
    assert cli.main(["extract", "--corner", "nokit_tt", "--out", str(tmp_path / "o"),
                     "--work", str(tmp_path / "w")]) == 1
    assert "unknown cornerMOSlv section 'nokit_tt'" in capsys.readouterr().err
    assert not (tmp_path / "o").exists()


def test_the_devices_are_every_size_of_the_six_cells_and_the_length_variants():
    labels = [d.label for d in extraction_devices(stdcell_spice())]
    for size in ("sg13_lv_nmos W0.55u L0.13u ng1", "sg13_lv_nmos W0.74u L0.13u ng1",
                 "sg13_lv_pmos W1u L0.13u ng1", "sg13_lv_pmos W1.12u L0.13u ng1",
                 "sg13_lv_nmos W5.92u L0.13u ng8", "sg13_lv_pmos W8.96u L0.13u ng8",
                 "sg13_lv_nmos W0.74u L0.117u ng1", "sg13_lv_nmos W0.74u L0.143u ng1",
                 "sg13_lv_pmos W1.12u L0.117u ng1", "sg13_lv_pmos W1.12u L0.143u ng1"):
        assert size in labels, size
    assert len(labels) == len(set(labels))


# ---------------------------------------------------------------- the real sweeps, garbled

@pytest.fixture(scope="module")
def tt_extraction(tmp_path_factory):
    """One real extraction at the five corners through the command, as `make` runs it."""
    root = tmp_path_factory.mktemp("extract")
    assert cli.main(["extract", "--out", str(root / "build" / "extract"),
                     "--work", str(root / "build" / "extract" / "runs"), "--jobs", "2"]) == 0
    return root / "build" / "extract"


@pytest.mark.slow
def test_the_gate_passes_on_the_tt_extraction_and_judges_every_written_set(tt_extraction):
    verdict, items, listed = device_playback.playback_gate(tt_extraction, corners=("mos_tt",))
    data = read_params(tt_extraction / file_name("mos_tt", 25.0))
    assert verdict.passed, verdict.summary()
    assert len(items) == len(data["devices"]) >= 9 and listed == []
    assert all(it.playback.points > 500 for it in items)
    assert data["box"]["vgs"] == list(sw.BOX_VGS) and "maximum-transconductance" in data["vth0_criterion"]


def _copy(tt_extraction: Path, tmp_path: Path) -> Path:
    out = tmp_path / "build" / "extract"
    shutil.copytree(tt_extraction, out)
    return out


@pytest.mark.slow
def test_a_garbled_parameter_fails_the_gate_on_that_set_only(tt_extraction, tmp_path):
    out = _copy(tt_extraction, tmp_path)
    path = out / file_name("mos_tt", 25.0)
    data = json.loads(path.read_text())
    data["devices"][1]["eta"] *= 2.0
    path.write_text(json.dumps(data))
    verdict, items, _ = device_playback.playback_gate(out, corners=("mos_tt",))
    assert not verdict.passed and len(verdict.misses) == 1
    assert verdict.misses[0].startswith(data["devices"][1]["label"])


@pytest.mark.slow
@pytest.mark.parametrize("garble", ["missing sweep", "unparsed line", "short sweep", "missing file",
                                    "garbled file", "missing corner"])
def test_a_garbled_or_missing_input_fails_the_gate(garble, tt_extraction, tmp_path):
    out = _copy(tt_extraction, tmp_path)
    run = out / "runs" / "mos_tt"
    path = out / file_name("mos_tt", 25.0)
    corners = ("mos_tt",)
    if garble == "missing sweep":
        (run / "idvg_2.txt").unlink()
    elif garble == "unparsed line":
        lines = (run / "idvd.txt").read_text().splitlines()
        lines[7] = lines[7].replace(" ", " x", 1)
        (run / "idvd.txt").write_text("\n".join(lines) + "\n")
    elif garble == "short sweep":
        lines = (run / "vth.txt").read_text().splitlines()
        (run / "vth.txt").write_text("\n".join(lines[:-3]) + "\n")
    elif garble == "missing file":
        path.unlink()
    elif garble == "garbled file":
        path.write_text(path.read_text()[:200])
    else:
        (out / file_name("mos_ss", 25.0)).unlink()
        corners = MOS_CORNERS
    with pytest.raises((sw.SweepError, ParamsFileError)):
        device_playback.playback_gate(out, corners=corners)


def test_a_parameter_entry_without_a_value_is_an_error():
    with pytest.raises(ParamsFileError, match="eta"):
        params_of(dict(label="x", i0=1e-6, m=1.4, vth0=0.4, gamma=0.1), VT, "file.json")


@pytest.mark.slow
def test_the_gate_passes_at_all_five_corners_and_lists_each_left_out_set(tt_extraction):
    verdict, items, listed = device_playback.playback_gate(tt_extraction)
    assert verdict.passed, verdict.summary()
    assert {it.corner for it in items} == set(MOS_CORNERS)
    left = sum(len(read_params(tt_extraction / file_name(m, 25.0))["left_out"]) for m in MOS_CORNERS)
    assert len(listed) == left
    assert all("left out of the parameter file, worst error" in row for row in listed)


def _swap_parameter_sets(path: Path, a: str, b: str) -> None:
    data = json.loads(path.read_text())
    by = {e["label"]: e for e in data["devices"]}
    for name in ("i0", "m", "vth0", "eta", "gamma"):
        by[a][name], by[b][name] = by[b][name], by[a][name]
    path.write_text(json.dumps(data))


@pytest.mark.slow
@pytest.mark.parametrize("fault", ["nmos set for the pmos", "eta doubled", "m halved"])
def test_the_parameter_checks_catch_a_planted_fault_in_a_written_file(fault, tt_extraction, tmp_path):
    from pisublib.verify.run_checks import parameter_checks

    out = _copy(tt_extraction, tmp_path)
    clean, order = parameter_checks(out.parent, tmp_path / "work_clean")
    assert clean.passed and order.passed, clean.summary + order.summary
    path = out / file_name("mos_tt", 25.0)
    nmos, pmos = "sg13_lv_nmos W0.74u L0.13u ng1", "sg13_lv_pmos W1.12u L0.13u ng1"
    if fault == "nmos set for the pmos":
        _swap_parameter_sets(path, nmos, pmos)
    else:
        data = json.loads(path.read_text())
        entry = next(e for e in data["devices"] if e["label"] == nmos)
        entry["eta" if fault == "eta doubled" else "m"] *= 2.0 if fault == "eta doubled" else 0.5
        path.write_text(json.dumps(data))
    result, _ = parameter_checks(out.parent, tmp_path / "work")
    assert not result.passed
    failing = {(r["device"], r["corner"]) for r in result.figures["rows"] if not r["passed"]}
    assert failing <= {(nmos, "mos_tt"), (pmos, "mos_tt")} and (nmos, "mos_tt") in failing


@pytest.mark.slow
def test_the_stack_node_report_runs_on_the_written_tt_parameters(tt_extraction, tmp_path):
    from pisublib.verify.run_checks import stack_nodes_check

    result = stack_nodes_check(tt_extraction.parent, tmp_path / "work")
    assert result.passed and len(result.figures["rows"]) == 18
    assert "Eq. (11)" in result.figures["section_text"] and "held at VDD" in result.figures["section_text"]
    nand = [r for r in result.figures["rows"] if r["condition"].startswith("nand2_held")]
    assert [r["supply"] for r in nand] == [0.20, 0.25, 0.30, 0.35, 0.40, 1.20]
    assert all(r["closed_form"] is not None for r in nand)
