"""Each fitted sub-threshold parameter set against a run of the check's own, and the order of the
MOS corners.

The check's deck (device_checks.sp.j2, one ngspice process a corner, every device in it) sweeps
the gate (magnitudes, PMOS as for the NMOS). Some of its biases are biases of the extractor's own
sets (pisublib.extract.playback splits the extractor's Id-Vg grid, |Vgs| 0.05-0.30 V and |Vds|
0.01-0.30 V by 5 mV at |Vsb| 0, 0.025, 0.05, 0.075 and 0.10 V, into the fit, the leave-out check
and the gate); counted by bias:
  swing                    |Vds| 0.20 V, Vsb 0, |Vgs| 0.12 to 0.28 V by 5 mV: m from the slope of
                           log10 Id on Vgs, S = m Vt ln 10 volts a decade. Its 33 biases are
                           extractor biases: 17 of the fit and 16 of the leave-out check.
  eta_low, eta_high        |Vds| 0.01 and 0.30 V (the fit box's drain range, end to end), Vsb 0,
                           |Vgs| 0.10 to 0.30 V by 1 mV: eta from the gate-voltage shift at one
                           current over the drain-voltage step. Of each sweep's 201 biases, 21 are
                           the fit's, 20 the leave-out check's and 160 no other set's.
  gamma_zero, gamma_biased |Vds| 0.20 V, |Vsb| 0 and 0.10 V, |Vgs| 0.10 to 0.30 V by 1 mV: gamma
                           from the gate-voltage shift at one current over the body-bias step; of
                           each sweep's 201 biases, 21 are the fit's, 20 the leave-out check's and
                           160 no other set's.
  threshold                |Vds| 0.05 V, Vsb 0, |Vgs| 2.5 mV to 1.1975 V by 5 mV, midway between
                           the gate voltages of the extractor's threshold sweep (0 to 1.2 V by
                           10 mV), so the two share no bias: Vth0 by a criterion of this module
                           (vth_inflection), not the fit's function (model.vth_max_gm).
  i0_bias                  one bias, |Vgs| 0.1875 V, |Vds| 0.1625 V, Vsb 0, which neither the
                           extractor's sweeps (fit, leave-out check, gate, threshold) nor the other
                           check sweeps hold: I0 from its current with the check's own m, eta and
                           Vth0.
No check bias is a gate bias. The currents of the corner order are read at the i0_bias bias too.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pisublib.characterize.corner import MOS_CORNERS, Corner
from pisublib.decks.render import render, spice_number
from pisublib.extract.devices import MODELS, Device
from pisublib.extract.model import FitError, Params, thermal_voltage
from pisublib.extract.sweeps import BOX_VDS, DC_ITERATIONS
from pisublib.sim.ngspice import STEP_LIMIT_LINE, run_deck

# Tolerances. Every figure below ("product") is measured with this module's check deck against
# the parameter files of samples/extract/ (the extractor's run whose report is reports/spine.md:
# box |Vgs| 0.05-0.30 V, |Vds| 0.01-0.30 V, |Vsb| 0-0.10 V by 5 mV, the bounded least squares of
# model.fit_params), over its 44 written sets of 65, five corners, 25 C. "NMOS set for the PMOS"
# is the row the check gives when the fitted set of sg13_lv_nmos W0.74u/L0.13u is compared with
# the check's values of sg13_lv_pmos W1.12u/L0.13u at one corner ("PMOS set for the NMOS" the
# reverse), each set fitted by extraction.fit_device on that run's sweeps, written or not.
#
# m, relative (fitted / check - 1). Product: -0.21 to +0.15 %. A factor of 2 gives -50 % or
# +100 %, a sign error -200 %. NMOS set for the PMOS -4.6 to -11.6 %, PMOS set for the NMOS
# +4.8 to +13.3 % at mos_tt, ss, ff and sf, which 2 % catches; at mos_fs +0.06 and -0.26 %, which
# m cannot tell apart (eta, gamma, Vth0 and I0 catch it there).
M_TOLERANCE = 0.02
# eta, relative. Product: -3.2 % to +2.9 %. The fit's one eta spans |Vds| 0.01-0.30 V and the
# drain-induced shift is steeper at low |Vds| (PMOS most), so the check takes its step over that
# same span. On the product's sets a halved eta gives -49 to -52 %, a doubled one +94 to +106 %,
# a sign error -197 to -203 %. NMOS set for the PMOS: +37 to +78 %, which 30 % catches;
# PMOS set for the NMOS: -35 to -45 % at mos_tt, ss and fs, which it catches, and -23 to -24 % at
# mos_ff and sf, which it does not (m, gamma, Vth0 and I0 catch those).
ETA_TOLERANCE = 0.30
# gamma, relative. Product: +0.4 to +4.8 % (the fit's gamma holds over |Vgs| 0.05-0.30 V, the
# check's is taken at 0.20 V; the body effect weakens as the gate rises). NMOS set for the PMOS:
# -13 to -20 %; PMOS set for the NMOS: +24 to +28 %. A factor of 2 or a sign error is -48 % or
# beyond, +100 % or beyond, or -200 % or beyond.
GAMMA_TOLERANCE = 0.05
# Vth0, difference in V, fitted (model.vth_max_gm on the extractor's 10 mV threshold sweep) less
# the check's (vth_inflection on its own 5 mV sweep, offset by 2.5 mV). Product: +0.02 to
# +0.07 mV. NMOS set for the PMOS: 16 mV apart at mos_fs, 64 to 139 mV at the other corners. A
# factor of 2 moves Vth0 by at least 0.2 V, a sign error by at least 0.8 V.
VTH0_TOLERANCE = 0.005
# I0, ln(fitted / check), the check's I0 from the current at I0_BIAS with the check's own m, eta
# and Vth0. Product: -0.038 to +0.026. A factor of 2 is ln 2 = 0.69; NMOS set for the PMOS +0.76
# to +1.83, PMOS set for the NMOS -0.88 to -1.85.
I0_TOLERANCE = 0.10
PARAMETERS = ("m", "eta", "gamma", "vth0", "i0")

# The bias (magnitudes, V) at which the eta and gamma sweeps' reference current is taken.
REFERENCE_VGS = 0.20
# The bias (magnitudes, V) of the I0 check and the corner order: off the extractor's 5 mV Id-Vg
# grid in both Vgs and Vds, off the check sweeps' gate steps, and off the Id-Vd sweep's gate voltages.
I0_BIAS = dict(vgs=0.1875, vds=0.1625, vsb=0.0)
# vth_inflection fits a cubic to Id over the gate voltages this far (V) either side of the
# greatest chord transconductance.
INFLECTION_HALF_WINDOW = 0.04


class ParamCheckError(RuntimeError):
    """A check sweep that is missing, garbled or cannot give its value."""


@dataclass(frozen=True)
class Sweep:
    """One dc sweep of the gate at a fixed |Vds| and |Vsb| (magnitudes, V)."""
    name: str
    vds: float
    vsb: float
    start: float
    stop: float
    step: float

    @property
    def grid(self) -> np.ndarray:
        count = int(round((self.stop - self.start) / self.step)) + 1
        return self.start + self.step * np.arange(count)

    @property
    def data(self) -> str:
        return f"checks_{self.name}.txt"


CHECK_SWEEPS = (
    Sweep("swing", 0.20, 0.0, 0.12, 0.28, 0.005),
    Sweep("eta_low", BOX_VDS[0], 0.0, 0.10, 0.30, 0.001),
    Sweep("eta_high", BOX_VDS[1], 0.0, 0.10, 0.30, 0.001),
    Sweep("gamma_zero", 0.20, 0.0, 0.10, 0.30, 0.001),
    Sweep("gamma_biased", 0.20, 0.10, 0.10, 0.30, 0.001),
    Sweep("threshold", 0.05, 0.0, 0.0025, 1.1975, 0.005),
    Sweep("i0_bias", I0_BIAS["vds"], I0_BIAS["vsb"], I0_BIAS["vgs"], I0_BIAS["vgs"], 0.005),
)


@dataclass(frozen=True)
class CheckValues:
    """The independent values of one device at one corner; bias_current is |Id| at I0_BIAS and
    i0 the I0 that the check's own m, eta and Vth0 give for it."""
    device: str
    corner: str
    m: float
    eta: float
    gamma: float
    vth0: float
    bias_current: float
    i0: float
    vt: float


@dataclass(frozen=True)
class ParamCheckRow:
    device: str
    corner: str
    parameter: str
    fitted: float
    check: float
    difference: float
    tolerance: float
    measure: str
    passed: bool

    @property
    def label(self) -> str:
        return f"{self.device} {self.corner} {self.parameter}"

    def describe(self) -> str:
        return (f"{self.label}: fitted {self.fitted:.5g}, check {self.check:.5g}, {self.measure} "
                f"{self.difference:+.4g} against tolerance {self.tolerance:.4g}")


@dataclass
class ParamCheckVerdict:
    passed: bool
    failures: list[str] = field(default_factory=list)
    rows: int = 0

    def summary(self) -> str:
        if self.passed:
            return f"parameter checks: PASS, {self.rows} rows"
        return f"parameter checks: FAIL, {len(self.failures)} failing: " + "; ".join(self.failures)


# ---- the deck and its data ----

def _deck_device(device: Device) -> dict:
    side = "n" if device.polarity > 0 else "p"
    return dict(key=device.key, label=device.label, model=device.model, params=device.instance_params(),
                drain=f"d{side}", gate=f"g{side}", bulk=f"b{side}")


def _deck_sweep(sweep: Sweep) -> dict:
    return dict(name=sweep.name, vds=spice_number(sweep.vds), vsb=spice_number(sweep.vsb),
                vbn=spice_number(-sweep.vsb), start=spice_number(sweep.start),
                stop=spice_number(sweep.stop), step=spice_number(sweep.step), data=sweep.data)


def render_checks(devices: list[Device], corner: Corner, sweeps: tuple[Sweep, ...] = CHECK_SWEEPS) -> str:
    keys = [d.key for d in devices]
    if not devices or len(set(keys)) != len(keys):
        raise ParamCheckError(f"the check deck needs distinct devices, not {keys}")
    return render("device_checks.sp.j2", devices=[_deck_device(d) for d in devices],
                  sweeps=[_deck_sweep(s) for s in sweeps], corner=corner.mos,
                  corner_lib=corner.corner_lib(), temperature=corner.temperature,
                  iterations=DC_ITERATIONS, step_limit=STEP_LIMIT_LINE)


def run_sweeps(devices: list[Device], corner: Corner, run_dir: Path,
               sweeps: tuple[Sweep, ...] = CHECK_SWEEPS) -> dict[str, dict[str, tuple[np.ndarray, np.ndarray]]]:
    """One ngspice process for every device and sweep; device key -> sweep name -> (|Vgs|, |Id|)."""
    run_dir = Path(run_dir)
    for sweep in sweeps:
        (run_dir / sweep.data).unlink(missing_ok=True)
    run_deck(render_checks(devices, corner, sweeps), run_dir, "device_checks.sp")
    return read_sweeps(run_dir, devices, corner.mos, sweeps)


def read_sweeps(run_dir: Path, devices: list[Device], corner: str,
                sweeps: tuple[Sweep, ...] = CHECK_SWEEPS) -> dict[str, dict[str, tuple[np.ndarray, np.ndarray]]]:
    out: dict[str, dict] = {d.key: {} for d in devices}
    for sweep in sweeps:
        for key, pair in read_sweep(Path(run_dir) / sweep.data, sweep, devices, corner).items():
            out[key][sweep.name] = pair
    return out


def read_sweep(path: Path, sweep: Sweep, devices: list[Device], corner: str) -> dict:
    """One wrdata file: its header names the sweep column and each device's drain source."""
    where = f"corner {corner}, sweep {sweep.name} ({path})"
    names = ", ".join(d.label for d in devices)
    if not path.is_file():
        raise ParamCheckError(f"no sweep file for {names} at {where}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ParamCheckError(f"empty sweep file for {names} at {where}")
    header = lines[0].split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise ParamCheckError(f"garbled sweep file for {names} at {where}: {exc}") from exc
    grid = sweep.grid
    if data.shape != (len(grid), len(header)) or not header or header[0] != "v-sweep":
        raise ParamCheckError(f"sweep file for {names} at {where} holds {data.shape[0]} rows of "
                              f"{data.shape[1]} columns under {header[:3]}...; expected {len(grid)} "
                              f"rows under v-sweep and one column a device")
    if not np.allclose(data[:, 0], grid, rtol=0, atol=1e-9):
        raise ParamCheckError(f"the gate voltages of {where} are not the sweep's {sweep.start}..{sweep.stop} V")
    return {d.key: (grid, _device_column(data, header, d, where)) for d in devices}


def _device_column(data: np.ndarray, header: list[str], device: Device, where: str) -> np.ndarray:
    name = f"i(vd_{device.key})"
    if header.count(name) != 1:
        raise ParamCheckError(f"{device.label}: {header.count(name)} columns {name} at {where}, expected one")
    current = -device.polarity * data[:, header.index(name)]
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise ParamCheckError(f"{device.label}: drain current at {where} is not a positive number at "
                              f"every point (PMOS and NMOS wiring or a failed point)")
    return current


# ---- the independent values ----

def swing_m(vgs, current, vt: float) -> float:
    """m from the sub-threshold swing: S = 1 / slope of log10 Id on Vgs, m = S / (Vt ln 10)."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    slope = np.polyfit(vgs, np.log10(current), 1)[0]
    if not slope > 0:
        raise ParamCheckError(f"the current does not rise with the gate voltage (slope {slope:.4g} dec/V)")
    return float(1.0 / (slope * vt * math.log(10.0)))


def log_current_at(vgs, current, at: float, what: str) -> float:
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    if not vgs[0] <= at <= vgs[-1]:
        raise ParamCheckError(f"{what}: |Vgs| {at} V lies outside the sweep {vgs[0]:.3f}..{vgs[-1]:.3f} V")
    return float(np.interp(at, vgs, np.log(current)))


def vgs_at_current(vgs, current, log_target: float, what: str) -> float:
    """The gate voltage at which ln |Id| equals log_target, linear in ln |Id| between points."""
    log_i = np.log(np.asarray(current, dtype=float))
    if np.any(np.diff(log_i) <= 0):
        raise ParamCheckError(f"{what}: the current does not rise at every step of the gate voltage")
    if not log_i[0] <= log_target <= log_i[-1]:
        raise ParamCheckError(f"{what}: the current {math.exp(log_target):.4g} A lies outside the sweep's "
                              f"{math.exp(log_i[0]):.4g}..{math.exp(log_i[-1]):.4g} A")
    return float(np.interp(log_target, log_i, np.asarray(vgs, dtype=float)))


def eta_from_sweeps(low, high, vds_low: float, vds_high: float, m: float, vt: float) -> float:
    """eta from two Id-Vg sweeps (vgs, current) at |Vds| vds_low < vds_high: at the current of
    |Vgs| REFERENCE_VGS on the low sweep, Vgs + eta Vds + m Vt ln(1 - exp(-Vds/Vt)) is the same on
    both, so eta = (Vgs_low - Vgs_high + m Vt (L_low - L_high)) / (vds_high - vds_low)."""
    target = log_current_at(*low, REFERENCE_VGS, "eta")
    v_low = vgs_at_current(*low, target, f"eta at |Vds| {vds_low} V")
    v_high = vgs_at_current(*high, target, f"eta at |Vds| {vds_high} V")
    tail = m * vt * (math.log1p(-math.exp(-vds_low / vt)) - math.log1p(-math.exp(-vds_high / vt)))
    return (v_low - v_high + tail) / (vds_high - vds_low)


def gamma_from_sweeps(zero, biased, vsb_zero: float, vsb_biased: float) -> float:
    """gamma from two Id-Vg sweeps at one |Vds| and |Vsb| vsb_zero < vsb_biased: the gate-voltage
    rise at the current of |Vgs| REFERENCE_VGS on the first, over the body-bias step."""
    target = log_current_at(*zero, REFERENCE_VGS, "gamma")
    v_zero = vgs_at_current(*zero, target, f"gamma at |Vsb| {vsb_zero} V")
    v_biased = vgs_at_current(*biased, target, f"gamma at |Vsb| {vsb_biased} V")
    return (v_biased - v_zero) / (vsb_biased - vsb_zero)


def vth_inflection(vgs, current, vds: float, half_window: float = INFLECTION_HALF_WINDOW) -> float:
    """Vth0 as the fit defines it (the tangent of Id-Vg at its greatest transconductance meets zero
    current at Vgs0; Vth0 = Vgs0 - Vds / 2), by other numerics than model.vth_max_gm: a cubic
    fitted by least squares to Id over the gate voltages within half_window of the greatest chord
    slope (Id difference over Vgs difference between neighbouring points); the cubic's inflection
    is its greatest transconductance, and its tangent there gives Vgs0."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    if len(vgs) < 9 or np.any(np.diff(vgs) <= 0):
        raise ParamCheckError("the threshold sweep needs at least 9 increasing gate voltages")
    chord = np.diff(current) / np.diff(vgs)
    k = int(np.argmax(chord))
    centre = 0.5 * (vgs[k] + vgs[k + 1])
    window = np.abs(vgs - centre) <= half_window + 1e-12
    if vgs[0] > centre - half_window or vgs[-1] < centre + half_window or np.count_nonzero(window) < 7:
        raise ParamCheckError(f"the greatest transconductance (|Vgs| {centre:.4f} V) lies within "
                              f"{half_window * 1000:g} mV of the threshold sweep's end")
    a3, a2, a1, a0 = np.polyfit(vgs[window] - centre, current[window], 3)
    if not a3 < 0:
        raise ParamCheckError(f"the cubic about |Vgs| {centre:.4f} V has no greatest transconductance")
    x = -a2 / (3.0 * a3)
    if abs(x) > half_window:
        raise ParamCheckError(f"the cubic's inflection lies {x * 1000:+.1f} mV from |Vgs| {centre:.4f} V, "
                              f"outside its {half_window * 1000:g} mV window")
    slope = 3.0 * a3 * x * x + 2.0 * a2 * x + a1
    level = ((a3 * x + a2) * x + a1) * x + a0
    if not slope > 0:
        raise ParamCheckError(f"the transconductance at |Vgs| {centre + x:.4f} V is not positive")
    return float(centre + x - level / slope - vds / 2.0)


def i0_from_bias(bias_current: float, m: float, eta: float, vth0: float, vt: float) -> float:
    """I0 of Eqs. (2) and (7) at I0_BIAS (Vsb 0, so gamma does not enter) for the current there."""
    b = I0_BIAS
    if b["vsb"] != 0.0:
        raise ParamCheckError(f"the I0 bias {b} has a body bias; i0_from_bias takes none")
    exponent = (b["vgs"] - vth0 + eta * b["vds"]) / (m * vt)
    return float(bias_current / math.exp(exponent) / -math.expm1(-b["vds"] / vt))


def independent_values(device: str, corner: str, data: dict, vt: float,
                       sweeps: tuple[Sweep, ...] = CHECK_SWEEPS) -> CheckValues:
    """data: sweep name -> (|Vgs|, |Id|) of one device, from the check deck (CHECK_SWEEPS)."""
    by_name = {s.name: s for s in sweeps}
    missing = [name for name in by_name if name not in data]
    if missing:
        raise ParamCheckError(f"{device} at corner {corner}: no sweep {', '.join(missing)}")
    s = by_name
    try:
        m = swing_m(*data["swing"], vt)
        eta = eta_from_sweeps(data["eta_low"], data["eta_high"], s["eta_low"].vds, s["eta_high"].vds, m, vt)
        gamma = gamma_from_sweeps(data["gamma_zero"], data["gamma_biased"],
                                  s["gamma_zero"].vsb, s["gamma_biased"].vsb)
        vth0 = vth_inflection(*data["threshold"], s["threshold"].vds)
        bias = s["i0_bias"]
        if (bias.start, bias.stop, bias.vds, bias.vsb) != (I0_BIAS["vgs"], I0_BIAS["vgs"], I0_BIAS["vds"],
                                                           I0_BIAS["vsb"]):
            raise ParamCheckError(f"the i0_bias sweep is not the one bias {I0_BIAS}")
        current = float(data["i0_bias"][1][0])
        i0 = i0_from_bias(current, m, eta, vth0, vt)
    except (ParamCheckError, FitError) as exc:
        raise ParamCheckError(f"{device} at corner {corner}: {exc}") from exc
    return CheckValues(device, corner, m, eta, gamma, vth0, current, i0, vt)


def check_devices(devices: list[Device], corner: Corner, run_dir: Path) -> dict[str, CheckValues]:
    """Runs the check deck at one corner: device key -> its independent values."""
    data = run_sweeps(devices, corner, run_dir)
    vt = thermal_voltage(corner.temperature)
    return {d.key: independent_values(d.label, corner.mos, data[d.key], vt) for d in devices}


# ---- the comparison and its verdict ----

def _relative(fitted: float, check: float) -> float:
    return fitted / check - 1.0 if check != 0 else math.nan


def compare_params(values: CheckValues, fitted: Params) -> list[ParamCheckRow]:
    """One row a parameter: fitted value, check value, difference, tolerance, passed."""
    if not math.isclose(fitted.vt, values.vt, rel_tol=1e-6):
        raise ParamCheckError(f"{values.device} at corner {values.corner}: the fitted parameters hold "
                              f"Vt {fitted.vt:.6g} V, the check's corner {values.vt:.6g} V")
    i0 = values.i0
    terms = [
        ("m", fitted.m, values.m, _relative(fitted.m, values.m), M_TOLERANCE, "relative"),
        ("eta", fitted.eta, values.eta, _relative(fitted.eta, values.eta), ETA_TOLERANCE, "relative"),
        ("gamma", fitted.gamma, values.gamma, _relative(fitted.gamma, values.gamma), GAMMA_TOLERANCE, "relative"),
        ("vth0", fitted.vth0, values.vth0, fitted.vth0 - values.vth0, VTH0_TOLERANCE, "V"),
        ("i0", fitted.i0, i0, math.log(fitted.i0 / i0) if fitted.i0 > 0 and i0 > 0 else math.nan,
         I0_TOLERANCE, "ln ratio"),
    ]
    return [ParamCheckRow(values.device, values.corner, name, float(f), float(c), float(d), tol, unit,
                          bool(math.isfinite(d) and abs(d) <= tol))
            for name, f, c, d, tol, unit in terms]


def judge_param_checks(rows: list[ParamCheckRow], problems: list[str] = ()) -> ParamCheckVerdict:
    """Passes when there are rows, each device and corner has every parameter once, each row
    passes, and problems (the device sets a parameter file does not account for) is empty."""
    failures = [] if rows else ["no parameter rows to judge"]
    failures += list(problems)
    seen: dict[tuple[str, str], list[str]] = {}
    for row in rows:
        seen.setdefault((row.device, row.corner), []).append(row.parameter)
        if not row.passed:
            failures.append(row.describe())
    for (device, corner), names in seen.items():
        if sorted(names) != sorted(PARAMETERS):
            failures.append(f"{device} {corner}: parameters {sorted(names)}, "
                            f"expected each of {list(PARAMETERS)} once")
    return ParamCheckVerdict(not failures, failures, len(rows))


def worst_share_of_tolerance(rows: list[ParamCheckRow]) -> dict[str, dict | None]:
    """parameter -> the greatest |difference| / tolerance over the rows, with the row's device and
    corner (None for a parameter without rows). A difference that is not a number is the worst."""
    out: dict[str, dict | None] = {}
    for name in PARAMETERS:
        found = [r for r in rows if r.parameter == name]
        if not found:
            out[name] = None
            continue
        share = [abs(r.difference) / r.tolerance if math.isfinite(r.difference) else math.inf for r in found]
        k = int(np.argmax(share))
        out[name] = dict(share=float(share[k]), device=found[k].device, corner=found[k].corner)
    return out


def run_parameter_checks(extract_dir: Path, work: Path, expected: list[Device], main: list[Device],
                         corners: tuple[str, ...] = MOS_CORNERS, temperature: float = 25.0
                         ) -> tuple[list[ParamCheckRow], dict[str, dict[str, CheckValues]], list[str]]:
    """The check deck at each corner over the written sets of its parameter file and the main
    sizes (whose currents give the corner order): the rows, the values (corner -> device key ->
    CheckValues), and each expected device set a file neither writes nor leaves out by name."""
    from pisublib.extract.params_file import coverage_problems, entry_device, file_name, params_of, read_params

    rows, values, problems = [], {}, []
    labels = [d.label for d in expected]
    for mos in corners:
        path = Path(extract_dir) / file_name(mos, temperature)
        data = read_params(path)
        problems += coverage_problems(data, labels, f"{mos} ({path.name})")
        written = [entry_device(e, str(path)) for e in data["devices"]]
        devices = written + [d for d in main if d.key not in {w.key for w in written}]
        values[mos] = check_devices(devices, Corner(1.2, mos, temperature), Path(work) / mos)
        for entry, device in zip(data["devices"], written):
            rows += compare_params(values[mos][device.key], params_of(entry, data["vt"], str(path)))
    return rows, values, problems


# ---- the order of the corners ----

# cornerMOSlv.lib writes above each section which device it moves: "* Slow n, Fast p" above
# .LIB mos_sf and "* Fast n, Slow p" above .LIB mos_fs, so the first letter is the NMOS's and the
# second the PMOS's (read from the kit's file; the runs of the check deck at each corner agree).
CORNER_SPEEDS = {
    "mos_ff": {"sg13_lv_nmos": "fast", "sg13_lv_pmos": "fast"},
    "mos_ss": {"sg13_lv_nmos": "slow", "sg13_lv_pmos": "slow"},
    "mos_sf": {"sg13_lv_nmos": "slow", "sg13_lv_pmos": "fast"},
    "mos_fs": {"sg13_lv_nmos": "fast", "sg13_lv_pmos": "slow"},
}


def _valid_current(currents: dict, corner: str, model: str, problems: list[str]) -> float | None:
    row = currents.get(corner)
    if row is None:
        return None
    value = row.get(model)
    if value is None:
        problems.append(f"{corner}: no {model} current")
        return None
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if not (math.isfinite(number) and number > 0):
        problems.append(f"{corner}: the {model} current {value!r} is not a positive number")
        return None
    return number


def corner_order_problems(currents: dict[str, dict[str, float]]) -> list[str]:
    """currents: corner -> device model -> |Id| at one bias. ff above tt above ss for both
    devices; sf and fs slow or fast on the device CORNER_SPEEDS names. Empty when in order."""
    problems = [f"no {corner} currents" for corner in MOS_CORNERS if corner not in currents]
    problems += [f"unknown corner {corner!r}" for corner in currents if corner not in MOS_CORNERS]
    for model in MODELS:
        typical = _valid_current(currents, "mos_tt", model, problems)
        for corner, speeds in CORNER_SPEEDS.items():
            value = _valid_current(currents, corner, model, problems)
            if typical is None or value is None:
                continue
            fast = speeds[model] == "fast"
            if (value > typical) != fast or value == typical:
                problems.append(f"{corner}: the {model} current {value:.4g} A is not "
                                f"{'above' if fast else 'below'} mos_tt's {typical:.4g} A "
                                f"({corner} is {speeds[model]} for the {model})")
    return problems


def corner_currents(values: dict[str, dict[str, CheckValues]], nmos: Device, pmos: Device) -> dict:
    """corner -> device key -> CheckValues, to corner -> model -> |Id| at I0_BIAS for one NMOS and one PMOS."""
    return {corner: {d.model: by_key[d.key].bias_current for d in (nmos, pmos) if d.key in by_key}
            for corner, by_key in values.items()}
