"""The independent checks of the fitted sub-threshold parameters and the order of the MOS corners.

The fast tests compute currents from the model (pisublib.extract.model.Params) with unequal
parameters, so a factor of 2, a sign error or eta and gamma taken from each other's sweeps give a
wrong value; the threshold sweep is a piecewise-linear current whose maximum-transconductance
tangent meets zero current at a known gate voltage. The slow tests run the check deck at the kit's
corners; the fitted parameters they compare with come from fit_params (least squares, unbounded)
on a sweep of this test's own (|Vgs| 0.10-0.30 V, |Vds| 0.06-0.30 V, |Vsb| 0-0.10 V, inside the
extractor's box), rendered with the same template.
"""
from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from pisublib.characterize.corner import MOS_CORNERS, Corner
from pisublib.extract import param_checks as pc
from pisublib.extract.devices import Device, cell_devices
from pisublib.extract.model import Params, fit_params, thermal_voltage, vth_max_gm
from pisublib.kit import paths

VT = thermal_voltage(25.0)
# Unequal on purpose: eta and gamma differ, m is not 1 or 2, and the PMOS set differs from the NMOS
# set by about the gaps the kit's devices show (eta about 2x, gamma about 20 %, Vth0 80 mV).
NMOS_SET = Params(i0=1.13e-5, m=1.42, vth0=0.553, eta=0.086, gamma=0.149, vt=VT)
PMOS_SET = Params(i0=2.70e-6, m=1.49, vth0=0.469, eta=0.046, gamma=0.182, vt=VT)
KNEE = 0.437          # the piecewise-linear threshold current starts here (off the 5 mV grid)
NMOS = Device("sg13_lv_nmos", 0.74e-6, 0.13e-6)
PMOS = Device("sg13_lv_pmos", 1.12e-6, 0.13e-6)


def threshold_current(vgs: np.ndarray) -> np.ndarray:
    """Zero (plus 1 fA) below KNEE, 40 uA/V up to KNEE + 0.2 V, 15 uA/V beyond: the greatest gm
    lies on the first slope, whose tangent meets zero at KNEE."""
    rise = np.clip(vgs - KNEE, 0.0, 0.2)
    return 1e-15 + 40e-6 * rise + 15e-6 * np.clip(vgs - KNEE - 0.2, 0.0, None)


def synthetic_sweeps(p: Params) -> dict:
    out = {}
    for s in pc.CHECK_SWEEPS:
        grid = s.grid
        current = threshold_current(grid) if s.name == "threshold" else p.current(grid, s.vds, s.vsb)
        out[s.name] = (grid, current)
    return out


def values_of(p: Params, device: str = "dev", corner: str = "mos_tt") -> pc.CheckValues:
    return pc.independent_values(device, corner, synthetic_sweeps(p), p.vt)


# ---------------------------------------------------------------- the independent values

@pytest.mark.parametrize("p", [NMOS_SET, PMOS_SET], ids=["nmos_set", "pmos_set"])
def test_independent_values_recover_the_model(p):
    v = values_of(p)
    assert v.m == pytest.approx(p.m, rel=1e-6)
    assert v.eta == pytest.approx(p.eta, rel=1e-6)          # positive: Vgs falls as |Vds| rises
    assert v.gamma == pytest.approx(p.gamma, rel=1e-6)
    assert v.vth0 == pytest.approx(KNEE - 0.05 / 2, abs=1e-9)
    assert v.bias_current == pytest.approx(float(p.current(0.20, 0.20, 0.0)), rel=1e-9)


def test_swing_is_m_vt_ln10_a_decade():
    vgs = np.linspace(0.12, 0.28, 33)
    for m in (1.3, 2.6):
        current = 1e-9 * 10 ** ((vgs - 0.2) / (m * VT * math.log(10)))
        assert pc.swing_m(vgs, current, VT) == pytest.approx(m, rel=1e-9)
    with pytest.raises(pc.ParamCheckError, match="does not rise"):
        pc.swing_m(vgs, 1e-9 * np.exp(-vgs / 0.05), VT)


def test_eta_and_gamma_come_from_their_own_sweeps():
    """eta 0.071 and gamma 0.163: taking one from the other's sweeps, or the shift with the wrong
    sign, or the drain step at twice its size, gives another number."""
    p = Params(i0=1e-6, m=1.37, vth0=0.41, eta=0.071, gamma=0.163, vt=VT)
    v = values_of(p)
    assert (v.eta, v.gamma) == (pytest.approx(0.071, rel=1e-6), pytest.approx(0.163, rel=1e-6))
    swapped = Params(i0=1e-6, m=1.37, vth0=0.41, eta=0.163, gamma=0.071, vt=VT)
    w = values_of(swapped)
    assert (w.eta, w.gamma) == (pytest.approx(0.163, rel=1e-6), pytest.approx(0.071, rel=1e-6))


def test_the_shifts_keep_their_sign():
    """A body bias that lowered the threshold and a drain voltage that raised it give negative
    values: the check reports them as they are."""
    v = values_of(Params(i0=1e-6, m=1.37, vth0=0.41, eta=-0.031, gamma=-0.057, vt=VT))
    assert (v.eta, v.gamma) == (pytest.approx(-0.031, rel=1e-6), pytest.approx(-0.057, rel=1e-6))


def test_threshold_uses_the_threshold_sweep_and_its_drain_voltage():
    data = synthetic_sweeps(NMOS_SET)
    grid, current = data["threshold"]
    vth0 = pc.independent_values("dev", "mos_tt", data, VT).vth0
    assert vth0 == vth_max_gm(grid, current, 0.05)
    assert vth0 == pytest.approx(0.412, abs=1e-9)


def test_a_missing_sweep_names_device_and_corner():
    data = synthetic_sweeps(NMOS_SET)
    del data["gamma_biased"]
    with pytest.raises(pc.ParamCheckError, match=r"devX at corner mos_ss: no sweep gamma_biased"):
        pc.independent_values("devX", "mos_ss", data, VT)


def test_a_current_outside_the_other_sweep_fails():
    data = synthetic_sweeps(NMOS_SET)
    grid, current = data["eta_high"]
    data["eta_high"] = (grid, current * 1e3)     # the reference current lies below this sweep
    with pytest.raises(pc.ParamCheckError, match=r"dev at corner mos_tt: eta at \|Vds\| 0.3 V"):
        pc.independent_values("dev", "mos_tt", data, VT)


# ---------------------------------------------------------------- the interpolations

def test_log_interpolation_off_the_grid_and_in_the_last_interval():
    vgs = np.array([0.10, 0.13, 0.17, 0.22])
    current = np.array([1e-10, 4e-10, 3e-9, 5e-8])           # every step a different ratio
    # log current at 0.15 (inside the second interval) and at 0.21 (inside the last)
    for at, k in ((0.15, 1), (0.21, 2)):
        frac = (at - vgs[k]) / (vgs[k + 1] - vgs[k])
        expect = math.log(current[k]) + frac * (math.log(current[k + 1]) - math.log(current[k]))
        assert pc.log_current_at(vgs, current, at, "t") == pytest.approx(expect, rel=1e-12)
        # and back: the gate voltage at that log current
        assert pc.vgs_at_current(vgs, current, expect, "t") == pytest.approx(at, rel=1e-12)
    with pytest.raises(pc.ParamCheckError, match="outside the sweep"):
        pc.log_current_at(vgs, current, 0.23, "t")
    with pytest.raises(pc.ParamCheckError, match="outside the sweep"):
        pc.vgs_at_current(vgs, current, math.log(6e-8), "t")
    with pytest.raises(pc.ParamCheckError, match="does not rise"):
        pc.vgs_at_current(vgs, current[::-1], math.log(1e-9), "t")


# ---------------------------------------------------------------- the comparison

def matching_params(v: pc.CheckValues, **change) -> Params:
    """Params equal to the check values, changed as asked, with I0 set so that the I0 row agrees."""
    base = Params(i0=1.0, m=v.m, vth0=v.vth0, eta=v.eta, gamma=v.gamma, vt=v.vt)
    base = replace(base, **{k: val for k, val in change.items() if k != "i0_factor"})
    return replace(base, i0=pc.i0_check(v, base) * change.get("i0_factor", 1.0))


def row(rows, name):
    (found,) = [r for r in rows if r.parameter == name]
    return found


def test_the_model_itself_passes_every_parameter():
    for p in (NMOS_SET, PMOS_SET):
        v = replace(values_of(p), vth0=p.vth0)       # the threshold sweep is synthetic
        rows = pc.compare_params(v, p)
        assert [r.parameter for r in rows] == list(pc.PARAMETERS)
        assert all(r.passed for r in rows), [r.describe() for r in rows]
        assert row(rows, "i0").check == pytest.approx(p.i0, rel=1e-9)
        assert pc.judge_param_checks(rows).passed


CHANGES = {   # parameter -> (fitted value from the check value and a step, tolerance)
    "m": (lambda v, s: dict(m=v.m * (1 + s)), pc.M_TOLERANCE),
    "eta": (lambda v, s: dict(eta=v.eta * (1 + s)), pc.ETA_TOLERANCE),
    "gamma": (lambda v, s: dict(gamma=v.gamma * (1 + s)), pc.GAMMA_TOLERANCE),
    "vth0": (lambda v, s: dict(vth0=v.vth0 + s), pc.VTH0_TOLERANCE),
    "i0": (lambda v, s: dict(i0_factor=math.exp(s)), pc.I0_TOLERANCE),
}


@pytest.mark.parametrize("name", list(CHANGES))
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_each_parameter_just_inside_passes_and_just_past_fails(name, side):
    v = values_of(NMOS_SET)
    make, tol = CHANGES[name]
    inside = pc.compare_params(v, matching_params(v, **make(v, side * tol * 0.98)))
    past = pc.compare_params(v, matching_params(v, **make(v, side * tol * 1.02)))
    assert all(r.passed for r in inside)
    assert not row(past, name).passed
    assert [r.parameter for r in past if not r.passed] == [name]
    verdict = pc.judge_param_checks(past)
    assert not verdict.passed and f"dev mos_tt {name}:" in verdict.summary()


def test_a_factor_of_2_in_m_fails():
    for p in (NMOS_SET, PMOS_SET):
        v = replace(values_of(p), vth0=p.vth0)
        for factor in (2.0, 0.5):
            rows = pc.compare_params(v, replace(p, m=p.m * factor))
            assert not row(rows, "m").passed


def test_eta_with_the_wrong_sign_fails():
    for p in (NMOS_SET, PMOS_SET):
        v = replace(values_of(p), vth0=p.vth0)
        assert not row(pc.compare_params(v, replace(p, eta=-p.eta)), "eta").passed
        assert not row(pc.compare_params(v, replace(p, gamma=-p.gamma)), "gamma").passed
        assert not row(pc.compare_params(v, replace(p, vth0=-p.vth0)), "vth0").passed


def test_factor_of_2_in_each_parameter_fails():
    v = replace(values_of(PMOS_SET), vth0=PMOS_SET.vth0)
    for name in ("eta", "gamma", "vth0", "i0"):
        for factor in (2.0, 0.5):
            changed = replace(PMOS_SET, **{name: getattr(PMOS_SET, name) * factor})
            assert not row(pc.compare_params(v, changed), name).passed, (name, factor)


def test_the_nmos_set_passed_as_the_pmos_one_fails():
    v = replace(values_of(PMOS_SET, "pmos W1.12"), vth0=PMOS_SET.vth0)
    rows = pc.compare_params(v, NMOS_SET)
    failing = {r.parameter for r in rows if not r.passed}
    assert {"m", "eta", "gamma", "vth0"} <= failing
    summary = pc.judge_param_checks(rows).summary()
    assert "pmos W1.12 mos_tt eta: fitted 0.086" in summary and "pmos W1.12 mos_tt gamma" in summary
    w = replace(values_of(NMOS_SET, "nmos W0.74"), vth0=NMOS_SET.vth0)
    assert {"eta", "gamma", "vth0"} <= {r.parameter for r in pc.compare_params(w, PMOS_SET) if not r.passed}


def test_another_thermal_voltage_is_refused():
    v = values_of(NMOS_SET)
    with pytest.raises(pc.ParamCheckError, match="Vt"):
        pc.compare_params(v, replace(NMOS_SET, vt=thermal_voltage(125.0)))


def test_one_failing_device_among_many_fails_the_verdict():
    rows = []
    for device, p in (("n1", NMOS_SET), ("p1", PMOS_SET), ("n2", NMOS_SET)):
        for corner in MOS_CORNERS:
            v = replace(values_of(p, device, corner), vth0=p.vth0)
            fitted = p
            if (device, corner) == ("n2", "mos_sf"):     # eta off, I0 made consistent with it
                fitted = replace(p, eta=p.eta * 1.5)
                fitted = replace(fitted, i0=pc.i0_check(v, fitted))
            rows += pc.compare_params(v, fitted)
    verdict = pc.judge_param_checks(rows)
    assert not verdict.passed
    assert len(verdict.failures) == 1 and verdict.failures[0].startswith("n2 mos_sf eta: fitted 0.129")


def test_the_verdict_fails_without_rows_a_missing_parameter_or_a_nan():
    assert not pc.judge_param_checks([]).passed
    rows = pc.compare_params(replace(values_of(NMOS_SET), vth0=NMOS_SET.vth0), NMOS_SET)
    short = pc.judge_param_checks([r for r in rows if r.parameter != "gamma"])
    assert not short.passed and "expected each of" in short.summary()
    doubled = pc.judge_param_checks(rows + rows[:1])
    assert not doubled.passed
    nan = [replace(r, difference=math.nan, passed=False) if r.parameter == "m" else r for r in rows]
    assert not pc.judge_param_checks(nan).passed
    v = replace(values_of(NMOS_SET), m=math.nan)
    assert not row(pc.compare_params(v, NMOS_SET), "m").passed


# ---------------------------------------------------------------- the sweep files

def write_sweep(path: Path, sweep: pc.Sweep, columns: dict[str, np.ndarray]) -> None:
    names = ["v-sweep"] + list(columns)
    lines = [" ".join(f"{n:<20s}" for n in names)]
    for k, vgs in enumerate(sweep.grid):
        lines.append(" " + " ".join(f"{x: .12e}" for x in [vgs] + [c[k] for c in columns.values()]))
    path.write_text("\n".join(lines) + "\n")


def write_run(run_dir: Path) -> None:
    """A run's files as ngspice writes them: i(vd) negative for the NMOS, positive for the PMOS."""
    for s in pc.CHECK_SWEEPS:
        n = threshold_current(s.grid) if s.name == "threshold" else NMOS_SET.current(s.grid, s.vds, s.vsb)
        p = threshold_current(s.grid) if s.name == "threshold" else PMOS_SET.current(s.grid, s.vds, s.vsb)
        write_sweep(run_dir / s.data, s, {f"i(vd_{NMOS.key})": -n, f"i(vd_{PMOS.key})": p})


def test_a_whole_run_reads_back(tmp_path):
    write_run(tmp_path)
    data = pc.read_sweeps(tmp_path, [NMOS, PMOS], "mos_tt")
    v = pc.independent_values(PMOS.label, "mos_tt", data[PMOS.key], VT)
    assert v.eta == pytest.approx(PMOS_SET.eta, rel=1e-6) and v.gamma == pytest.approx(PMOS_SET.gamma, rel=1e-6)
    assert pc.independent_values(NMOS.label, "mos_tt", data[NMOS.key], VT).m == pytest.approx(NMOS_SET.m, rel=1e-6)


def _garble(path: Path, how: str) -> None:
    lines = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "number":
        lines[5] = lines[5].replace("e-", "x-", 1)
        path.write_text("\n".join(lines))
    elif how == "short":
        path.write_text("\n".join(lines[:-3]))
    elif how == "column":
        path.write_text("\n".join([lines[0].replace(f"i(vd_{PMOS.key})", "i(vd_other)")] + lines[1:]))
    elif how == "twice":
        path.write_text("\n".join([lines[0] + f" i(vd_{PMOS.key})"] + [ln + " 1e-9" for ln in lines[1:]]))
    elif how == "sign":
        path.write_text("\n".join([lines[0]] + [ln.replace(" -", " +") for ln in lines[1:]]))
    elif how == "grid":
        body = [" 9" + ln[2:] if k == 3 else ln for k, ln in enumerate(lines[1:])]
        path.write_text("\n".join([lines[0]] + body))


@pytest.mark.parametrize("how,message", [
    ("missing", "no sweep file for .*sg13_lv_pmos"), ("empty", "empty sweep file"),
    ("number", "garbled sweep file"), ("short", "rows"),
    ("column", "sg13_lv_pmos W1.12u .*: 0 columns i\\(vd_p_w1120"),
    ("twice", "sg13_lv_pmos W1.12u .*: 2 columns i\\(vd_p_w1120"),
    ("sign", "sg13_lv_nmos W0.74u .*not a positive number"), ("grid", "gate voltages")])
def test_a_garbled_or_missing_sweep_file_fails(tmp_path, how, message):
    write_run(tmp_path)
    _garble(tmp_path / "checks_gamma_biased.txt", how)
    with pytest.raises(pc.ParamCheckError, match=message) as info:
        pc.read_sweeps(tmp_path, [NMOS, PMOS], "mos_sf")
    assert "corner mos_sf, sweep gamma_biased" in str(info.value)


def test_the_deck_holds_every_device_and_sweep():
    deck = pc.render_checks([NMOS, PMOS], Corner(1.2, "mos_fs"))
    assert deck.count("\ndc vgn ") == len(pc.CHECK_SWEEPS)
    assert f"x_{NMOS.key} d_{NMOS.key} gn 0 bn sg13_lv_nmos" in deck
    assert f"x_{PMOS.key} d_{PMOS.key} gp 0 bp sg13_lv_pmos" in deck
    assert "egp gp 0 gn 0 -1" in deck and "ebp bp 0 bn 0 -1" in deck and "edp dp 0 dn 0 -1" in deck
    assert "mos_fs" in deck and "alter vbn dc = -1.000000000e-01" in deck
    with pytest.raises(pc.ParamCheckError, match="distinct"):
        pc.render_checks([NMOS, NMOS], Corner(1.2))


# ---------------------------------------------------------------- the order of the corners

def in_order() -> dict:
    return {
        "mos_tt": {"sg13_lv_nmos": 1.2e-9, "sg13_lv_pmos": 3.0e-9},
        "mos_ss": {"sg13_lv_nmos": 0.9e-10, "sg13_lv_pmos": 2.4e-10},
        "mos_ff": {"sg13_lv_nmos": 7.2e-9, "sg13_lv_pmos": 2.4e-8},
        "mos_sf": {"sg13_lv_nmos": 3.4e-10, "sg13_lv_pmos": 8.7e-9},
        "mos_fs": {"sg13_lv_nmos": 2.9e-9, "sg13_lv_pmos": 8.8e-10},
    }


def test_corners_in_order_give_no_problem():
    assert pc.corner_order_problems(in_order()) == []


def test_the_kit_file_names_the_nmos_first():
    text = paths.corner_mos_lv().read_text()
    assert "* Slow n, Fast p\n.LIB mos_sf" in text and "* Fast n, Slow p\n.LIB mos_fs" in text
    assert pc.CORNER_SPEEDS["mos_sf"] == {"sg13_lv_nmos": "slow", "sg13_lv_pmos": "fast"}


@pytest.mark.parametrize("a,b", [("mos_ff", "mos_ss"), ("mos_ss", "mos_ff"), ("mos_tt", "mos_ff"),
                                 ("mos_ss", "mos_tt"), ("mos_sf", "mos_fs"), ("mos_fs", "mos_sf")])
def test_swapping_two_corners_fails(a, b):
    c = in_order()
    c[a], c[b] = c[b], c[a]
    assert pc.corner_order_problems(c)


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_swapping_one_device_between_two_corners_fails(model):
    for a, b in (("mos_ff", "mos_tt"), ("mos_tt", "mos_ss")):
        c = in_order()
        c[a][model], c[b][model] = c[b][model], c[a][model]
        problems = pc.corner_order_problems(c)
        assert problems and all(model in p for p in problems)


@pytest.mark.parametrize("corner", ["mos_sf", "mos_fs"])
def test_the_nmos_and_pmos_currents_of_sf_or_fs_swapped_fail(corner):
    c = in_order()
    row_ = c[corner]
    row_["sg13_lv_nmos"], row_["sg13_lv_pmos"] = row_["sg13_lv_pmos"], row_["sg13_lv_nmos"]
    problems = pc.corner_order_problems(c)
    # mos_sf: both move to the wrong side of typical; mos_fs: the NMOS does (2.9 nA for the PMOS
    # stays below its typical 3.0 nA)
    assert len(problems) == (2 if corner == "mos_sf" else 1) and all(p.startswith(corner) for p in problems)


@pytest.mark.parametrize("corner", ["mos_sf", "mos_fs"])
def test_the_letters_of_sf_or_fs_read_the_other_way_fail(corner):
    c = in_order()
    # keep each device's own scale: nmos slow/fast becomes fast/slow, pmos the reverse
    tt = c["mos_tt"]
    c[corner] = {m: tt[m] * tt[m] / c[corner][m] for m in c[corner]}
    problems = pc.corner_order_problems(c)
    assert len(problems) == 2 and all(p.startswith(corner) for p in problems)


@pytest.mark.parametrize("corner", ["mos_ss", "mos_ff", "mos_sf", "mos_fs"])
@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_a_single_current_on_the_wrong_side_of_typical_fails(corner, model):
    """One current mirrored about its typical value (ss stays below ff, ff above ss), the rest in order."""
    c = in_order()
    c[corner][model] = c["mos_tt"][model] ** 2 / c[corner][model]
    problems = pc.corner_order_problems(c)
    assert len(problems) == 1 and problems[0].startswith(f"{corner}: the {model} current")


def test_equal_to_typical_is_not_in_order():
    c = in_order()
    c["mos_ff"]["sg13_lv_pmos"] = c["mos_tt"]["sg13_lv_pmos"]
    assert pc.corner_order_problems(c) == [
        "mos_ff: the sg13_lv_pmos current 3e-09 A is not above mos_tt's 3e-09 A"
        " (mos_ff is fast for the sg13_lv_pmos)"]
    c = in_order()
    c["mos_ss"]["sg13_lv_nmos"] = c["mos_tt"]["sg13_lv_nmos"]
    assert pc.corner_order_problems(c) == [
        "mos_ss: the sg13_lv_nmos current 1.2e-09 A is not below mos_tt's 1.2e-09 A"
        " (mos_ss is slow for the sg13_lv_nmos)"]


def test_a_missing_or_unreadable_corner_or_device_fails():
    for corner in MOS_CORNERS:
        c = in_order()
        del c[corner]
        assert f"no {corner} currents" in pc.corner_order_problems(c)
    c = in_order()
    del c["mos_fs"]["sg13_lv_pmos"]
    assert pc.corner_order_problems(c) == ["mos_fs: no sg13_lv_pmos current"]
    for bad in (math.nan, 0.0, -1e-9, None, "x"):
        c = in_order()
        c["mos_tt"]["sg13_lv_nmos"] = bad
        assert pc.corner_order_problems(c)
    c = in_order()
    c["mos_xx"] = c["mos_tt"]
    assert pc.corner_order_problems(c) == ["unknown corner 'mos_xx'"]
    assert pc.corner_order_problems({})


# ---------------------------------------------------------------- real runs

FIT_SWEEPS = tuple(pc.Sweep(f"fit_{i}_{j}", vds, vsb, 0.10, 0.30, 0.02)
                   for i, vds in enumerate((0.06, 0.18, 0.30)) for j, vsb in enumerate((0.0, 0.05, 0.10))
                   ) + (pc.Sweep("fit_threshold", 0.05, 0.0, 0.0, 1.2, 0.01),)


def kit_devices() -> list[Device]:
    """sg13_lv_nmos W0.74u/L0.13u and sg13_lv_pmos W1.12u/L0.13u as the kit's cells use them."""
    by_key = {d.key: d for d in cell_devices(paths.stdcell_spice())}
    return [by_key["n_w740_l130_ng1"], by_key["p_w1120_l130_ng1"]]


def own_fit(devices: list[Device], corner: Corner, run_dir: Path) -> dict[str, Params]:
    data = pc.run_sweeps(devices, corner, run_dir, FIT_SWEEPS)
    out = {}
    for d in devices:
        vgs, vds, vsb, current = [], [], [], []
        for s in FIT_SWEEPS[:-1]:
            grid, i = data[d.key][s.name]
            vgs += list(grid); vds += [s.vds] * len(grid); vsb += [s.vsb] * len(grid); current += list(i)
        vth0 = vth_max_gm(*data[d.key]["fit_threshold"], FIT_SWEEPS[-1].vds)
        out[d.key] = fit_params(vgs, vds, vsb, current, vth0, thermal_voltage(corner.temperature))[0]
    return out


@pytest.mark.slow
def test_real_run_at_tt_is_physical_and_agrees_with_an_own_fit(tmp_path):
    devices, corner = kit_devices(), Corner(1.2, "mos_tt", 25.0)
    values = pc.check_devices(devices, corner, tmp_path / "check")
    for v in values.values():
        assert 1.2 < v.m < 1.8 and 0.02 < v.eta < 0.15 and 0.05 < v.gamma < 0.3 and 0.2 < v.vth0 < 0.7, v
    n, p = (values[d.key] for d in devices)
    assert n.eta > 1.5 * p.eta and p.gamma > 1.1 * n.gamma      # the types stay apart
    fitted = own_fit(devices, corner, tmp_path / "fit")
    rows = [r for d in devices for r in pc.compare_params(values[d.key], fitted[d.key])]
    verdict = pc.judge_param_checks(rows)
    assert verdict.passed, verdict.summary()
    swapped = pc.compare_params(values[devices[1].key], fitted[devices[0].key])
    assert not pc.judge_param_checks(swapped).passed


@pytest.mark.slow
def test_real_run_fails_when_a_sweep_file_is_garbled(tmp_path):
    devices, corner = kit_devices(), Corner(1.2, "mos_tt", 25.0)
    pc.run_sweeps(devices, corner, tmp_path)
    pc.read_sweeps(tmp_path, devices, corner.mos)
    target = tmp_path / "checks_eta_high.txt"
    target.write_text(target.read_text().replace("e-", "x-", 7))
    with pytest.raises(pc.ParamCheckError, match="corner mos_tt, sweep eta_high"):
        pc.read_sweeps(tmp_path, devices, corner.mos)


@pytest.mark.slow
def test_real_corners_keep_their_order(tmp_path):
    devices = kit_devices()
    values = {mos: pc.check_devices(devices, Corner(1.2, mos, 25.0), tmp_path / mos) for mos in MOS_CORNERS}
    currents = pc.corner_currents(values, *devices)
    assert pc.corner_order_problems(currents) == [], currents
