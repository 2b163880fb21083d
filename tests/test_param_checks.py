"""The independent checks of the fitted sub-threshold parameters and the order of the MOS corners.

The fast tests compute currents from the model (pisublib.extract.model.Params) with unequal
parameters, so a factor of 2, a sign error or eta and gamma taken from each other's sweeps give a
wrong value; the threshold sweep is a current whose transconductance is a Gaussian bump, so the
tangent at its greatest transconductance meets zero current at a gate voltage known in closed
form. The slow tests run the check deck at the kit's corners; the fitted parameters they compare
with come from fit_params (least squares, unbounded) on a sweep of this test's own (|Vgs|
0.10-0.30 V, |Vds| 0.06-0.30 V, |Vsb| 0-0.10 V, inside the extractor's box), rendered with the
same template.
"""
from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erf

from pisublib.characterize.corner import MOS_CORNERS, Corner
from pisublib.extract import model as model_module
from pisublib.extract import param_checks as pc
from pisublib.extract import sweeps as sw
from pisublib.extract.devices import Device, cell_devices
from pisublib.extract.model import Params, fit_params, thermal_voltage, vth_max_gm
from pisublib.kit import paths

VT = thermal_voltage(25.0)
# Unequal on purpose: eta and gamma differ, m is not 1 or 2, and the PMOS set differs from the NMOS
# set by about the gaps the kit's devices show (eta about 2x, gamma about 20 %, Vth0 80 mV).
NMOS_SET = Params(i0=1.13e-5, m=1.42, vth0=0.553, eta=0.086, gamma=0.149, vt=VT)
PMOS_SET = Params(i0=2.70e-6, m=1.49, vth0=0.469, eta=0.046, gamma=0.182, vt=VT)
NMOS = Device("sg13_lv_nmos", 0.74e-6, 0.13e-6)
PMOS = Device("sg13_lv_pmos", 1.12e-6, 0.13e-6)
BUMP_GM = 60e-6           # the threshold current's greatest transconductance (A/V)


def threshold_current(vgs, vth0: float, width: float = 0.15) -> np.ndarray:
    """A current whose transconductance is BUMP_GM exp(-((Vgs - peak) / width)^2): the tangent at
    the peak meets zero current at peak - width sqrt(pi) / 2 (plus 1 fA / BUMP_GM), so with
    peak = vth0 + 0.025 + width sqrt(pi) / 2 the criterion's Vth0 (Vgs0 - Vds / 2 at |Vds| 0.05 V)
    is vth0 within 2e-11 V."""
    peak = vth0 + 0.025 + width * math.sqrt(math.pi) / 2
    return 1e-15 + BUMP_GM * width * math.sqrt(math.pi) / 2 * (1 + erf((np.asarray(vgs) - peak) / width))


def synthetic_sweeps(p: Params) -> dict:
    out = {}
    for s in pc.CHECK_SWEEPS:
        grid = s.grid
        current = threshold_current(grid, p.vth0) if s.name == "threshold" else p.current(grid, s.vds, s.vsb)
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
    assert v.vth0 == pytest.approx(p.vth0, abs=1e-4)
    b = pc.I0_BIAS
    assert v.bias_current == pytest.approx(float(p.current(b["vgs"], b["vds"], b["vsb"])), rel=1e-9)
    assert v.i0 == pytest.approx(p.i0, rel=5e-3)            # Vth0 within 0.1 mV: I0 within 0.3 %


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


@pytest.mark.parametrize("vth0,width", [(0.412, 0.15), (0.5537, 0.22), (0.4691, 0.12)])
def test_the_threshold_criterion_measures_the_fits_quantity(vth0, width):
    """vth_inflection on the check's 5 mV sweep and model.vth_max_gm on the extractor's 10 mV sweep
    both give the tangent's Vth0 of the closed form: the first within 0.1 mV, the second within
    0.5 mV (it takes the tangent at a sweep point, not at the peak)."""
    grid = pc.CHECK_SWEEPS[[s.name for s in pc.CHECK_SWEEPS].index("threshold")].grid
    assert pc.vth_inflection(grid, threshold_current(grid, vth0, width), 0.05) == pytest.approx(vth0, abs=1e-4)
    fit_grid = np.arange(sw.VTH_VGS[0], sw.VTH_VGS[1] + 1e-9, sw.VTH_VGS[2])
    assert vth_max_gm(fit_grid, threshold_current(fit_grid, vth0, width), sw.VTH_VDS) == pytest.approx(vth0, abs=5e-4)
    # the drain term: Vds / 2 taken off, at the sweep's own drain voltage
    assert pc.vth_inflection(grid, threshold_current(grid, vth0, width), 0.0) == pytest.approx(vth0 + 0.025, abs=1e-4)


def test_the_threshold_check_is_code_and_sweep_of_its_own(monkeypatch):
    """The check's Vth0 never calls the fit's criterion, and its sweep shares no gate voltage with
    the extractor's threshold sweep."""
    def refuse(*args, **kwargs):
        raise AssertionError("the check called model.vth_max_gm")
    monkeypatch.setattr(model_module, "vth_max_gm", refuse)
    assert values_of(NMOS_SET).vth0 == pytest.approx(NMOS_SET.vth0, abs=1e-4)
    check = pc.CHECK_SWEEPS[[s.name for s in pc.CHECK_SWEEPS].index("threshold")]
    fit_grid = np.arange(sw.VTH_VGS[0], sw.VTH_VGS[1] + 1e-9, sw.VTH_VGS[2])
    assert check.vds == sw.VTH_VDS
    assert np.min(np.abs(check.grid[:, None] - fit_grid[None, :])) > 2e-3


def test_the_threshold_criterion_refuses_a_sweep_that_ends_at_its_peak():
    grid = np.arange(0.0025, 0.60, 0.005)
    with pytest.raises(pc.ParamCheckError, match="within 40 mV of the threshold sweep's end"):
        pc.vth_inflection(grid, threshold_current(grid, 0.55), 0.05)
    with pytest.raises(pc.ParamCheckError, match="at least 9"):
        pc.vth_inflection(grid[:5], threshold_current(grid[:5], 0.0), 0.05)
    with pytest.raises(pc.ParamCheckError, match="no greatest transconductance|not positive|within"):
        pc.vth_inflection(grid, np.exp(grid / 0.03) * 1e-12, 0.05)


def _extractor_biases() -> np.ndarray:
    """Every bias of the extractor's sweeps (Id-Vg box grid, Id-Vd, threshold), magnitudes."""
    rows = []
    vgs = np.arange(sw.BOX_VGS[0], sw.BOX_VGS[1] + 1e-9, sw.VGS_STEP)
    vds = np.arange(sw.BOX_VDS[0], sw.BOX_VDS[1] + 1e-9, sw.VDS_STEP)
    for vsb in sw.SWEEP_VSB:
        g, d = np.meshgrid(vgs, vds, indexing="ij")
        rows.append(np.column_stack([g.ravel(), d.ravel(), np.full(g.size, vsb)]))
    g, d = np.meshgrid(np.arange(sw.IDVD_VGS[0], sw.IDVD_VGS[1] + 1e-9, sw.IDVD_VGS[2]),
                       np.arange(sw.IDVD_VDS[0], sw.IDVD_VDS[1] + 1e-9, sw.IDVD_VDS[2]), indexing="ij")
    rows.append(np.column_stack([g.ravel(), d.ravel(), np.zeros(g.size)]))
    t = np.arange(sw.VTH_VGS[0], sw.VTH_VGS[1] + 1e-9, sw.VTH_VGS[2])
    rows.append(np.column_stack([t, np.full(t.size, sw.VTH_VDS), np.zeros(t.size)]))
    return np.vstack(rows)


def test_the_i0_bias_is_a_bias_no_other_set_holds():
    b = np.array([pc.I0_BIAS["vgs"], pc.I0_BIAS["vds"], pc.I0_BIAS["vsb"]])
    others = [_extractor_biases()]
    for s in pc.CHECK_SWEEPS:
        if s.name != "i0_bias":
            others.append(np.column_stack([s.grid, np.full(len(s.grid), s.vds), np.full(len(s.grid), s.vsb)]))
    assert np.min(np.max(np.abs(np.vstack(others) - b), axis=1)) > 1e-4
    (i0_sweep,) = [s for s in pc.CHECK_SWEEPS if s.name == "i0_bias"]
    assert list(i0_sweep.grid) == [pc.I0_BIAS["vgs"]]


def test_the_check_i0_comes_from_its_own_m_eta_and_vth0():
    """I0 from the current at the bias and the check's values, not the fitted ones: the formula
    written out, and a set whose Vth0 and I0 move together (the same currents) fails Vth0 and I0."""
    v = values_of(NMOS_SET)
    b = pc.I0_BIAS
    expect = v.bias_current / math.exp((b["vgs"] - v.vth0 + v.eta * b["vds"]) / (v.m * VT)) / (1 - math.exp(-b["vds"] / VT))
    assert v.i0 == pytest.approx(expect, rel=1e-12)
    # Vth0 100 mV low with I0 15 times lower: the same current at every bias
    shifted = replace(NMOS_SET, vth0=NMOS_SET.vth0 - 0.1, i0=NMOS_SET.i0 * math.exp(-0.1 / (NMOS_SET.m * VT)))
    assert shifted.current(0.2, 0.2, 0.05) == pytest.approx(NMOS_SET.current(0.2, 0.2, 0.05), rel=1e-12)
    rows = pc.compare_params(v, shifted)
    assert {r.parameter for r in rows if not r.passed} == {"vth0", "i0"}
    assert row(rows, "i0").difference == pytest.approx(-0.1 / (NMOS_SET.m * VT), abs=0.01)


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
    """Params equal to the check values, changed as asked (i0_factor multiplies I0)."""
    base = Params(i0=v.i0, m=v.m, vth0=v.vth0, eta=v.eta, gamma=v.gamma, vt=v.vt)
    base = replace(base, **{k: val for k, val in change.items() if k != "i0_factor"})
    return replace(base, i0=base.i0 * change.get("i0_factor", 1.0))


def row(rows, name):
    (found,) = [r for r in rows if r.parameter == name]
    return found


def test_the_model_itself_passes_every_parameter():
    for p in (NMOS_SET, PMOS_SET):
        rows = pc.compare_params(values_of(p), p)
        assert [r.parameter for r in rows] == list(pc.PARAMETERS)
        assert all(r.passed for r in rows), [r.describe() for r in rows]
        assert row(rows, "i0").check == pytest.approx(p.i0, rel=5e-3)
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


SETS = (("n1", NMOS_SET), ("p1", PMOS_SET), ("n2", NMOS_SET))


@pytest.mark.parametrize("name", list(CHANGES))
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_a_single_set_just_past_fails_while_the_rest_lie_just_inside(name, side):
    """Three devices at five corners, every row 0.98 of its tolerance off on one side; one device
    at one corner 1.02 of it: exactly that row fails."""
    make, tol = CHANGES[name]
    rows = []
    for device, p in SETS:
        for corner in MOS_CORNERS:
            v = values_of(p, device, corner)
            step = 1.02 if (device, corner) == ("p1", "mos_sf") else 0.98
            rows += pc.compare_params(v, matching_params(v, **make(v, side * tol * step)))
    verdict = pc.judge_param_checks(rows)
    assert not verdict.passed and len(verdict.failures) == 1, verdict.failures
    assert verdict.failures[0].startswith(f"p1 mos_sf {name}: ")
    assert verdict.rows == len(SETS) * len(MOS_CORNERS) * len(pc.PARAMETERS)


def test_a_single_set_missing_one_parameter_row_fails_while_the_rest_are_whole():
    rows = []
    for device, p in SETS:
        for corner in MOS_CORNERS:
            got = pc.compare_params(values_of(p, device, corner), p)
            rows += [r for r in got if (device, corner, r.parameter) != ("n2", "mos_ff", "gamma")]
    verdict = pc.judge_param_checks(rows)
    assert not verdict.passed and verdict.failures == [
        "n2 mos_ff: parameters ['eta', 'i0', 'm', 'vth0'], expected each of ['m', 'eta', 'gamma', 'vth0', 'i0'] once"]


def test_a_factor_of_2_in_m_fails():
    for p in (NMOS_SET, PMOS_SET):
        v = values_of(p)
        for factor in (2.0, 0.5):
            rows = pc.compare_params(v, replace(p, m=p.m * factor))
            assert not row(rows, "m").passed


def test_eta_with_the_wrong_sign_fails():
    for p in (NMOS_SET, PMOS_SET):
        v = values_of(p)
        assert not row(pc.compare_params(v, replace(p, eta=-p.eta)), "eta").passed
        assert not row(pc.compare_params(v, replace(p, gamma=-p.gamma)), "gamma").passed
        assert not row(pc.compare_params(v, replace(p, vth0=-p.vth0)), "vth0").passed


def test_factor_of_2_in_each_parameter_fails():
    v = values_of(PMOS_SET)
    for name in ("eta", "gamma", "vth0", "i0"):
        for factor in (2.0, 0.5):
            changed = replace(PMOS_SET, **{name: getattr(PMOS_SET, name) * factor})
            assert not row(pc.compare_params(v, changed), name).passed, (name, factor)


def test_the_nmos_set_passed_as_the_pmos_one_fails():
    v = values_of(PMOS_SET, "pmos W1.12")
    rows = pc.compare_params(v, NMOS_SET)
    failing = {r.parameter for r in rows if not r.passed}
    assert {"m", "eta", "gamma", "vth0", "i0"} <= failing
    summary = pc.judge_param_checks(rows).summary()
    assert "pmos W1.12 mos_tt eta: fitted 0.086" in summary and "pmos W1.12 mos_tt gamma" in summary
    w = values_of(NMOS_SET, "nmos W0.74")
    assert {"eta", "gamma", "vth0", "i0"} <= {r.parameter for r in pc.compare_params(w, PMOS_SET) if not r.passed}


def test_another_thermal_voltage_is_refused():
    v = values_of(NMOS_SET)
    with pytest.raises(pc.ParamCheckError, match="Vt"):
        pc.compare_params(v, replace(NMOS_SET, vt=thermal_voltage(125.0)))


def test_the_verdict_fails_without_rows_a_missing_parameter_a_nan_or_a_set_not_accounted_for():
    assert not pc.judge_param_checks([]).passed
    rows = pc.compare_params(values_of(NMOS_SET), NMOS_SET)
    short = pc.judge_param_checks([r for r in rows if r.parameter != "gamma"])
    assert not short.passed and "expected each of" in short.summary()
    doubled = pc.judge_param_checks(rows + rows[:1])
    assert not doubled.passed
    nan = [replace(r, difference=math.nan, passed=False) if r.parameter == "m" else r for r in rows]
    assert not pc.judge_param_checks(nan).passed
    v = replace(values_of(NMOS_SET), m=math.nan)
    assert not row(pc.compare_params(v, NMOS_SET), "m").passed
    missing = pc.judge_param_checks(rows, ["mos_ss (f.json): sg13_lv_nmos W0.74u L0.13u ng1 is neither written "
                                           "nor left out"])
    assert not missing.passed and "neither written nor left out" in missing.summary()


def _rows_with_shares(shares: list[tuple[str, str, float]]) -> list[pc.ParamCheckRow]:
    """One eta row a (device, corner, difference / tolerance)."""
    return [pc.ParamCheckRow(d, c, "eta", 0.1, 0.1, share * pc.ETA_TOLERANCE, pc.ETA_TOLERANCE, "relative",
                             abs(share) <= 1) for d, c, share in shares]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_the_worst_share_of_tolerance_is_the_greatest_magnitude_in_both_orders(order):
    shares = [("a", "mos_tt", 0.31), ("b", "mos_ss", -0.87), ("c", "mos_ff", 0.55), ("d", "mos_fs", 0.02)]
    worst = pc.worst_share_of_tolerance(_rows_with_shares(shares[::order]))
    assert worst["eta"] == dict(share=pytest.approx(0.87), device="b", corner="mos_ss")
    assert worst["m"] is None
    nan = _rows_with_shares(shares) + [pc.ParamCheckRow("e", "mos_sf", "eta", 0.1, 0.1, math.nan, 0.3, "relative", False)]
    assert pc.worst_share_of_tolerance(nan[::order])["eta"]["device"] == "e"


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
        n = threshold_current(s.grid, NMOS_SET.vth0) if s.name == "threshold" else NMOS_SET.current(s.grid, s.vds, s.vsb)
        p = threshold_current(s.grid, PMOS_SET.vth0) if s.name == "threshold" else PMOS_SET.current(s.grid, s.vds, s.vsb)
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


def test_every_dc_analysis_of_the_check_deck_has_its_count_limits():
    """`stop after $pisublib_step_limit` right before each dc analysis, and the Newton iteration
    counts written once before the first."""
    lines = pc.render_checks([NMOS, PMOS], Corner(1.2, "mos_tt")).splitlines()
    dc = [k for k, ln in enumerate(lines) if ln.startswith("dc ")]
    assert len(dc) == len(pc.CHECK_SWEEPS)
    assert all(lines[k - 1] == "stop after $pisublib_step_limit" for k in dc)
    (option,) = [k for k, ln in enumerate(lines) if ln.startswith("option itl1=")]
    assert lines[option] == "option itl1=100 itl2=50" and option < dc[0]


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
def test_a_single_current_just_past_typical_fails_and_just_short_of_it_passes(corner, model):
    """One corner's current of one device a part in 10^6 on the wrong side of typical (the
    limit), the rest in order: one problem naming it; a part in 10^6 on the right side: none."""
    fast = pc.CORNER_SPEEDS[corner][model] == "fast"
    typical = in_order()["mos_tt"][model]
    for step, count in ((1e-6, 0), (-1e-6, 1)):
        c = in_order()
        c[corner][model] = typical * (1 + step if fast else 1 - step)
        problems = pc.corner_order_problems(c)
        assert len(problems) == count, problems
        if count:
            assert problems[0].startswith(f"{corner}: the {model} current")
            assert ("above" if fast else "below") in problems[0]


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
