"""The series gate source's own check, on a single sg13_lv_nmos and a single sg13_lv_pmos.

Each device is sg13g2_inv_1's transistor of its type (W, L, ng, ad/as/pd/ps of the kit netlist), at
|Vds| VDS and source and bulk at 0 V. One ngspice dc sweep of the gate (|Vgs| over SWEEP, in steps
that divide every delta-Vth of DVTH_VALUES) holds the device as the kit netlist has it and, beside
it, the device written by the study's own macro (variability_cell.sp.j2) behind the series source,
once for each delta-Vth. The check (judge):
- the Id-Vg with the series source at delta-Vth equals the Id-Vg without it shifted by delta-Vth,
  I_series(|Vgs|) = I_plain(|Vgs| - delta-Vth), within TOLERANCE at every |Vgs| of RANGE;
- a positive delta-Vth lowers the current: I_series(|Vgs|) < I_plain(|Vgs|) at every |Vgs| of RANGE.
Both device types must be there with a positive delta-Vth, every current finite and positive; the
check fails on any point past either term, and on rows that are missing.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pisublib.characterize.corner import Corner
from pisublib.decks.render import render, spice_number
from pisublib.extract.devices import MODELS, spice_length
from pisublib.kit.netlist import Subckt, Transistor, read_subckt
from pisublib.sim.ngspice import run_deck

from .deck import device_rows
from .draws import DeviceDraw

CHECK_CELL = "sg13g2_inv_1"             # its NMOS and its PMOS are the devices checked
VDS = 0.30                              # V, |Vds|: the study's higher supply
SWEEP = (-0.100, 0.400, 0.001)          # V, |Vgs|: start, stop, step
RANGE = (0.05, 0.30)                    # V, |Vgs| judged
DVTH_VALUES = (-0.050, -0.020, 0.020, 0.050)   # V; about 3 sigma and 1 sigma of the draws, both signs
TOLERANCE = 0.01


class SeriesCheckError(RuntimeError):
    """The check's deck or its output that cannot be read."""


@dataclass(frozen=True)
class SeriesRow:
    """One |Vgs| of one device type and delta-Vth: the currents (A, magnitudes) with the series
    source, without it at |Vgs| - delta-Vth, and without it at |Vgs|."""
    model: str
    dvth: float
    vgs: float
    current_series: float
    current_shifted: float
    current_plain: float

    @property
    def error(self) -> float:
        """I_series / I_plain(|Vgs| - delta-Vth) - 1."""
        return self.current_series / self.current_shifted - 1.0


@dataclass
class SeriesVerdict:
    passed: bool
    problems: list[str]
    worst: dict[str, SeriesRow] = field(default_factory=dict)     # model -> its row of greatest |error|


def _device_row(t: Transistor, dvth: float) -> dict:
    """variability_cell.sp.j2's row of the device on ports D G S B, behind a delta-Vth source."""
    sub = Subckt("check", ("D", "G", "S", "B"), (Transistor("XD", "D", "G", "S", "B", t.model, t.params),))
    w, l = spice_length(t.params["w"]), spice_length(t.params["l"])
    draw = DeviceDraw(0, "check", "XD", t.model, 1.0, dvth, w, l, w, l)
    return device_rows(sub, {"XD": draw})[0]


def render_check(t: Transistor, corner: Corner, data: str) -> str:
    plain = _device_row(t, 0.0)
    return render("variability_series_check.sp.j2", model=t.model, corner=corner.mos,
                  temperature=corner.temperature, corner_lib=corner.corner_lib(), vds=spice_number(VDS),
                  polarity=1 if t.model == MODELS[0] else -1, plain=plain,
                  shifted=[_device_row(t, v) for v in DVTH_VALUES],
                  sweep_start=spice_number(SWEEP[0]), sweep_stop=spice_number(SWEEP[1]),
                  sweep_step=spice_number(SWEEP[2]), data=data)


def read_sweep(path: Path) -> np.ndarray:
    """The dc sweep's columns: |Vgs| first, then the plain device's current and each shifted one's."""
    if not path.is_file():
        raise SeriesCheckError(f"no sweep written: {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise SeriesCheckError(f"{path}: {exc}") from None
    want = 2 + len(DVTH_VALUES)
    expected_points = round((SWEEP[1] - SWEEP[0]) / SWEEP[2]) + 1
    if data.shape != (expected_points, want):
        raise SeriesCheckError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not "
                               f"{expected_points} of {want}")
    return data


def rows_of(model: str, data: np.ndarray) -> list[SeriesRow]:
    """The rows of RANGE from a sweep (|Vgs| on a grid of SWEEP[2], so |Vgs| - delta-Vth is on it)."""
    vgs = SWEEP[0] + SWEEP[2] * np.arange(data.shape[0])
    if np.max(np.abs(np.abs(data[:, 0]) - np.abs(vgs))) > 1e-9:
        raise SeriesCheckError(f"{model}: the sweep's gate voltages are not the grid of SWEEP")
    plain = np.abs(data[:, 1])
    rows = []
    for k, dvth in enumerate(DVTH_VALUES):
        shift = round(dvth / SWEEP[2])
        if abs(shift * SWEEP[2] - dvth) > 1e-12:
            raise SeriesCheckError(f"delta-Vth {dvth} V is not a whole number of sweep steps")
        series = np.abs(data[:, 2 + k])
        for i, v in enumerate(vgs):
            if RANGE[0] - 1e-9 <= v <= RANGE[1] + 1e-9:
                rows.append(SeriesRow(model, dvth, float(round(v, 9)), float(series[i]), float(plain[i - shift]),
                                      float(plain[i])))
    return rows


def run_series_check(netlist: Path, run_dir: Path, corner: Corner = Corner(VDS)) -> list[SeriesRow]:
    """The check's sweeps of CHECK_CELL's NMOS and PMOS (one ngspice run each, in run_dir)."""
    sub = read_subckt(netlist, CHECK_CELL)
    rows = []
    for model in MODELS:
        found = [t for t in sub.transistors if t.model == model]
        if not found:
            raise SeriesCheckError(f"{CHECK_CELL} holds no {model}")
        t = found[0]
        data = f"series_{model}.dat"
        run_deck(render_check(t, corner, data), Path(run_dir), name=f"series_{model}.sp")
        rows += rows_of(model, read_sweep(Path(run_dir) / data))
    return rows


def judge(rows: list[SeriesRow]) -> SeriesVerdict:
    """Every point within TOLERANCE of the shifted Id-Vg and, at a positive delta-Vth, below the plain
    current; both device types present with a positive delta-Vth; every current finite and positive."""
    problems: list[str] = []
    worst: dict[str, SeriesRow] = {}
    for model in MODELS:
        if not any(r.model == model and r.dvth > 0 for r in rows):
            problems.append(f"{model}: no rows with a positive delta-Vth (the check did not run on it)")
    for r in rows:
        at = f"{r.model} delta-Vth {r.dvth * 1e3:+.0f} mV, |Vgs| {r.vgs:.3f} V"
        currents = (r.current_series, r.current_shifted, r.current_plain)
        if r.model not in MODELS or not all(math.isfinite(c) and c > 0 for c in currents):
            problems.append(f"{at}: a model or current that cannot be judged: {r}")
            continue
        if abs(r.error) > TOLERANCE:
            problems.append(f"{at}: with the series source {r.error:+.3%} off the Id-Vg shifted by delta-Vth "
                            f"(at most {TOLERANCE:.0%})")
        if r.dvth > 0 and not r.current_series < r.current_plain:
            problems.append(f"{at}: a positive delta-Vth does not lower the current "
                            f"({r.current_series:.4g} A with it, {r.current_plain:.4g} A without)")
        if r.model not in worst or abs(r.error) > abs(worst[r.model].error):
            worst[r.model] = r
    return SeriesVerdict(not problems, problems, worst)
