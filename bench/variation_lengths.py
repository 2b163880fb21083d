"""The variability model's length curve (models.variation) at two lengths it was not given.

The extractor's length sets are at 0.9, 1.0 and 1.1 x L0 (L0 = 0.13 um) at one width a type. This
script sweeps and fits (extract.sweeps, extract.extraction: the extractor's own deck and fit, one
ngspice process) the same widths at 0.95 and 1.05 x L0, and compares, against those ngspice sweeps
at every point of the fit box, the worst relative current error of: the set that
models.variation.sample_set makes for that length (the parabola in ln L), the same with piecewise
linear interpolation in L (for contrast), and the extracted set itself (the fit's own error). A
figure, not a gate.

    PYTHONPATH=src python bench/variation_lengths.py --build build --work build/variation/lengths
"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

import numpy as np

from pisublib.characterize.corner import Corner
from pisublib.extract import playback as pb
from pisublib.extract.devices import LENGTH_WIDTHS, Device, cell_devices
from pisublib.extract.extraction import fit_corner
from pisublib.extract.model import Params
from pisublib.extract.params_file import read_params
from pisublib.extract.sweeps import run_sweeps
from pisublib.kit import paths
from pisublib.kit.netlist import Transistor
from pisublib.models import variation as va

FACTORS = (0.95, 1.05)


def piecewise_set(nominal: Params, ts: va.TypeScaling, length: float) -> Params:
    moved = (np.array([np.log(nominal.i0), nominal.m, nominal.vth0, nominal.eta, nominal.gamma])
             + va.piecewise_linear(ts.lengths, ts.length_values, length)
             - va.piecewise_linear(ts.lengths, ts.length_values, va.DRAWN_LENGTH))
    return Params(float(np.exp(moved[0])), *(float(x) for x in moved[1:]), vt=nominal.vt)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--work", type=Path, default=Path("build/variation/lengths"))
    args = ap.parse_args(argv)
    params_path = args.build / "extract" / "subthreshold_mos_tt_25C.json"
    data = read_params(params_path)
    scaling = va.size_scaling(data, str(params_path))
    sets = {e["label"]: Params(*(float(e[k]) for k in va.FIELDS), vt=float(data["vt"])) for e in data["devices"]}
    bases = [d for d in cell_devices(paths.stdcell_spice())
             if d.ng == 1 and abs(d.w - LENGTH_WIDTHS[d.model]) < 1e-12]
    devices = [Device(b.model, b.w, b.l * f, 1, b.geometry) for b in bases for f in FACTORS]
    corner = Corner(0.30, data["corner"], float(data["temperature_c"]))
    args.work.mkdir(parents=True, exist_ok=True)
    sweeps = run_sweeps(devices, corner, args.work)
    fits = fit_corner(corner, devices, sweeps, args.work).fits
    rows = []
    for f in fits:
        d = f.device
        base = next(b for b in bases if b.model == d.model)
        nominal = sets[base.label]
        t = Transistor("X", "d", "g", "s", "b", d.model, {"w": f"{d.w * 1e6:g}u", "l": f"{base.l * 1e9:g}n", "ng": "1"})
        box = sweeps[d.key].box_rows()
        row = dict(device=d.label, points=int(len(box)),
                   parabola_in_ln_l=pb.playback(va.sample_set(nominal, t, 0.0, d.w, d.l, scaling), box).worst,
                   piecewise_linear_in_l=pb.playback(piecewise_set(nominal, scaling.of(d.model), d.l), box).worst,
                   extracted_set=pb.playback(f.params, box).worst)
        rows.append(row)
        print(f"{d.label}: worst |I / I_ngspice - 1| over {row['points']} box points: parabola in ln L "
              f"{row['parabola_in_ln_l']:.2%}, piecewise linear in L {row['piecewise_linear_in_l']:.2%}, "
              f"the extracted set itself {row['extracted_set']:.2%}")
    (args.work / "lengths.json").write_text(json.dumps(rows, indent=1))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
