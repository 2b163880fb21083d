"""One corner's extraction: sweeps -> threshold -> fit -> leave-out check -> parameter file.

A device set (device size at a corner) whose fit misses the bound at the leave-out check's points
is left out of the parameter file and listed with its measured figure; the gate (run_checks)
judges the written sets at other points.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pisublib.characterize.corner import Corner

from . import playback as pb
from .devices import Device
from .model import FitError, Params, fit_params, thermal_voltage, vth_max_gm
from .sweeps import VTH_VDS, DeviceSweeps, run_sweeps


@dataclass
class DeviceFit:
    device: Device
    params: Params
    fit: dict
    check: pb.Playback
    gate: pb.Playback

    @property
    def written(self) -> bool:
        return self.check.worst <= pb.BOUND


@dataclass
class CornerExtraction:
    corner: Corner
    run_dir: Path
    fits: list[DeviceFit]


def fit_device(sweeps: DeviceSweeps, vt: float) -> DeviceFit:
    """Vth0 by its criterion on the threshold sweep, then the bounded fit on the fit points."""
    where = f"{sweeps.device.label} at {sweeps.corner}"
    try:
        vth0 = vth_max_gm(sweeps.vth[:, 0], sweeps.vth[:, 3], VTH_VDS)
        rows = sweeps.box_rows()
        sets = pb.point_sets(rows)
        fit_rows = rows[sets["fit"]]
        params, figures = fit_params(fit_rows[:, 0], fit_rows[:, 1], fit_rows[:, 2], fit_rows[:, 3], vth0, vt,
                                     worst=pb.FIT_TARGET)
        return DeviceFit(sweeps.device, params, figures, pb.playback(params, rows[sets["check"]]),
                         pb.playback(params, rows[sets["gate"]]))
    except (FitError, pb.PlaybackError) as exc:
        raise FitError(f"{where}: {exc}") from exc


def extract_corner(corner: Corner, devices: list[Device], run_dir: Path) -> CornerExtraction:
    return fit_corner(corner, devices, run_sweeps(devices, corner, run_dir), run_dir)


def fit_corner(corner: Corner, devices: list[Device], sweeps: dict[str, DeviceSweeps],
               run_dir: Path) -> CornerExtraction:
    """Every device's fit on the corner's sweeps (by device key), run in run_dir."""
    vt = thermal_voltage(corner.temperature)
    return CornerExtraction(corner, run_dir, [fit_device(sweeps[d.key], vt) for d in devices])


def i0_per_aspect(fits: list[DeviceFit], length: float = 0.13e-6) -> dict:
    """I0 / (W/L) over the written sizes at the drawn length, per device model, against Eq. (4)'s
    proportionality: each size's ratio to their mean, the greatest deviation and the size that
    holds it. Every model among the fits has an entry; sizes at the drawn length that were left
    out are named, and a model with none written has no mean and no deviation (None)."""
    out = {}
    for model in sorted({f.device.model for f in fits}):
        drawn = [f for f in fits if f.device.model == model and abs(f.device.l - length) < 1e-12]
        sized = [f for f in drawn if f.written]
        entry = dict(mean_i0_per_aspect=None, sizes={}, greatest_deviation=None, greatest_at=None,
                     left_out=[f.device.label for f in drawn if not f.written])
        if sized:
            ratios = np.array([f.params.i0 / f.device.aspect for f in sized])
            mean = float(np.mean(ratios))
            deviation = np.abs(ratios / mean - 1.0)
            k = int(np.argmax(deviation))
            entry.update(mean_i0_per_aspect=mean, sizes={f.device.label: float(r / mean) for f, r in zip(sized, ratios)},
                         greatest_deviation=float(deviation[k]), greatest_at=sized[k].device.label)
        out[model] = entry
    return out
