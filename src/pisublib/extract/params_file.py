"""The parameter file of one corner (JSON): what a user and the scale step read.

It holds the model and the criterion it was fitted with, the fit box, every written device set's
parameters with its fit and playback figures, and the device sets left out with theirs.
"""
from __future__ import annotations

import json
from pathlib import Path

from pisublib.kit.paths import KIT_NAME

from . import playback as pb
from . import sweeps as sw
from .devices import Device, DeviceError
from .extraction import CornerExtraction, DeviceFit, i0_per_aspect
from .model import Params

FORMAT = "pisublib-subthreshold-parameters-1"
CURRENT_MODEL = ("I = I0 exp((Vgs - Vth0 - gamma Vsb + eta Vds) / (m Vt)) (1 - exp(-Vds / Vt)); magnitudes "
                 "of voltages and current for the PMOS (the reference paper on sub-threshold delay "
                 "variability of NMOS and PMOS stacks, section 2.1, Eqs. (2) and (7))")
VTH0_CRITERION = (f"maximum-transconductance extrapolation of Id-Vg at |Vds| = {sw.VTH_VDS * 1000:g} mV, "
                  f"Vgs {sw.VTH_VGS[0]:g} to {sw.VTH_VGS[1]:g} V in {sw.VTH_VGS[2] * 1000:g} mV steps: "
                  "the tangent at the greatest gm meets zero current at Vgs0; Vth0 = Vgs0 - Vds / 2")
NOTES = ("L 0.117 um (0.9 x 0.13 um) lies below the range cornerMOSlv.lib states for its model "
         "(L = 0.13-10 um): its parameters describe the model card extrapolated, as the variability "
         "study uses it.",)
FIT_METHOD = (f"least squares on ln(Id) of I0, m, eta and gamma (linear in ln I0, 1/(m Vt), gamma/(m Vt), "
              f"eta/(m Vt)), Vth0 held at its criterion, bounded: every fit point's error within "
              f"{pb.FIT_TARGET:.1%}, or within the least worst error the form reaches at the fit points "
              f"(scipy.optimize.linprog, HiGHS) when that is more; a primal active set solves the bounded "
              f"least squares")


class ParamsFileError(ValueError):
    """A parameter file that is missing, garbled or of another format."""


def file_name(mos: str, temperature: float) -> str:
    return f"subthreshold_{mos}_{temperature:g}C.json".replace("-", "m")


def _device_entry(f: DeviceFit) -> dict:
    d = f.device
    return dict(label=d.label, key=d.key, model=d.model, w=d.w, l=d.l, ng=d.ng,
                i0=f.params.i0, m=f.params.m, vth0=f.params.vth0, eta=f.params.eta, gamma=f.params.gamma,
                fit=f.fit, check=f.check.as_dict(), playback=f.gate.as_dict())


def _left_out_entry(f: DeviceFit) -> dict:
    return dict(label=f.device.label, key=f.device.key, model=f.device.model, check=f.check.as_dict(),
                reason=f"worst error {f.check.worst:.2%} at the leave-out check's points, past the "
                       f"{pb.BOUND:.0%} bound")


def content(ex: CornerExtraction) -> dict:
    c = ex.corner
    return dict(format=FORMAT, kit=KIT_NAME, models=f"cornerMOSlv {c.mos}", corner=c.mos,
                temperature_c=c.temperature, vt=ex.fits[0].params.vt if ex.fits else None,
                current_model=CURRENT_MODEL, vth0_criterion=VTH0_CRITERION, fit_method=FIT_METHOD,
                box=dict(vgs=list(sw.BOX_VGS), vds=list(sw.BOX_VDS), vsb=list(sw.BOX_VSB),
                         vgs_step=sw.VGS_STEP, vds_step=sw.VDS_STEP, sweep_vsb=list(sw.SWEEP_VSB),
                         fit_vsb=list(pb.FIT_VSB), check_vsb=list(pb.CHECK_VSB), gate_vsb=list(pb.GATE_VSB),
                         idvd_vgs=list(sw.IDVD_VGS), idvd_vds=list(sw.IDVD_VDS)),
                fit_target=pb.FIT_TARGET,
                points=("Id-Vg grid steps counted from the box's lower edges (vgs_step, vds_step). fit: even "
                        "Vgs and even Vds steps at fit_vsb; check (decides what is written): odd Vgs with even "
                        "Vds steps at fit_vsb, every grid point at check_vsb, and the Id-Vd points midway "
                        "between two grid drain voltages at even midway steps; playback (the gate's points): "
                        "even and odd Vgs with odd Vds steps at fit_vsb, every grid point at gate_vsb, and the "
                        "Id-Vd points midway at odd midway steps. An Id-Vd point on the grid (Vsb 0) falls in "
                        "the set of its grid bias; points counts rows, biases distinct biases"),
                notes=list(NOTES), bound=pb.BOUND, run_dir=str(ex.run_dir),     # made relative to the file by write_params
                devices=[_device_entry(f) for f in ex.fits if f.written],
                left_out=[_left_out_entry(f) for f in ex.fits if not f.written],
                i0_per_aspect=i0_per_aspect(ex.fits))


def write_params(ex: CornerExtraction, out_dir: Path) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / file_name(ex.corner.mos, ex.corner.temperature)
    data = content(ex)
    data["run_dir"] = _relative(Path(ex.run_dir), out_dir)
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    tmp.replace(path)
    return path


def _relative(run_dir: Path, out_dir: Path) -> str:
    """The sweeps' run folder, relative to the parameter file's folder when it lies inside it."""
    try:
        return str(run_dir.resolve().relative_to(out_dir.resolve()))
    except ValueError:
        return str(run_dir.resolve())


def run_dir_of(data: dict, path: Path) -> Path:
    """The folder of the sweeps a parameter file was fitted on."""
    return (Path(path).parent / data["run_dir"]).resolve()


def read_params(path: Path) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ParamsFileError(f"parameter file missing: {path}") from None
    except (OSError, json.JSONDecodeError) as exc:
        raise ParamsFileError(f"{path}: cannot read the parameter file: {exc}") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise ParamsFileError(f"{path}: not a {FORMAT} file")
    for key in ("corner", "temperature_c", "vt", "devices", "left_out", "box", "run_dir", "bound"):
        if key not in data:
            raise ParamsFileError(f"{path}: no {key}")
    return data


def params_of(entry: dict, vt: float, where: str) -> Params:
    try:
        values = {k: float(entry[k]) for k in ("i0", "m", "vth0", "eta", "gamma")}
    except (KeyError, TypeError, ValueError) as exc:
        raise ParamsFileError(f"{where}: device {entry.get('label', '?')}: {exc}") from None
    return Params(vt=float(vt), **values)


def entry_device(entry: dict, where: str) -> Device:
    """The device of a written or left-out entry."""
    try:
        return Device(entry["model"], float(entry["w"]), float(entry["l"]), int(entry["ng"]))
    except (KeyError, TypeError, ValueError, DeviceError) as exc:
        raise ParamsFileError(f"{where}: device {entry.get('label', '?')}: {exc}") from None


def coverage_problems(data: dict, expected: list[str], where: str) -> list[str]:
    """Each expected device set (label) written or left out by name, once, and no other set:
    one line naming the set and where for each that is not. Empty when every set is accounted for."""
    written = [str(e.get("label")) for e in data["devices"]]
    left = [str(e.get("label")) for e in data["left_out"]]
    problems = []
    for label in expected:
        count = written.count(label) + left.count(label)
        if count == 0:
            problems.append(f"{where}: {label} is neither written nor left out")
        elif count > 1:
            problems.append(f"{where}: {label} stands {count} times among the written and left-out sets")
    problems += [f"{where}: {label} is not a device set the extractor characterises"
                 for label in dict.fromkeys(written + left) if label not in expected]
    return problems
