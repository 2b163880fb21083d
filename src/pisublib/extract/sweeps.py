"""ngspice sweeps of every device at one corner, in one ngspice session (deck device_sweeps.sp.j2).

Id-Vg over the fit box at each source-body bias, Id-Vd at a few gate voltages, and an Id-Vg at
|Vds| = 50 mV up to strong inversion for the threshold criterion. Every value is a magnitude:
the PMOS terminals carry the negated voltages, and its current is read with its sign checked.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pisublib.characterize.corner import Corner
from pisublib.decks.render import render
from pisublib.sim.ngspice import STEP_LIMIT_LINE, SimError, run_deck

from .devices import Device

# The fit box (magnitudes, V) and its grid. It holds the biases at which scale evaluates the model
# at supplies 0.20-0.30 V: a device on (gate and drain at the supply), the lower NMOS of a two-high
# stack (drain at the stack node, 0.02-0.035 V by the paper's Eq. (11)), the upper PMOS of a
# two-high stack (|Vds| 0.012-0.02 V by Eq. (16)), and a cell's DC switching point (|Vgs| 0.06-0.20 V,
# |Vds| about half the supply and, inside a stack, down to 0.01 V, Vsb up to 0.10 V). Both steps
# are 5 mV, so each range holds an even count of steps (50 and 58) and the fit's even steps reach
# both edges.
BOX_VGS = (0.05, 0.30)
BOX_VDS = (0.01, 0.30)
BOX_VSB = (0.0, 0.10)
VGS_STEP = 0.005
VDS_STEP = 0.005
SWEEP_VSB = (0.0, 0.025, 0.05, 0.075, 0.10)
# Id-Vd at Vsb 0 (start, stop, step): the gate on every tenth Id-Vg step, the drain by half an Id-Vg
# step, so every other Id-Vd point lies midway between two drain voltages of the Id-Vg grid.
IDVD_VGS = (BOX_VGS[0], BOX_VGS[1], 0.05)
IDVD_VDS = (BOX_VDS[0], BOX_VDS[1], VDS_STEP / 2)
VTH_VDS = 0.05
VTH_VGS = (0.0, 1.2, 0.01)
DONE = "PISUBLIB-SWEEPS-DONE"
# Counts that bound every ngspice run of the extractor, its parameter checks and its stack-node
# report (limits by count, never by seconds). Each dc analysis stops after
# pisublib.sim.ngspice.STEP_LIMIT points (`stop after $pisublib_step_limit`, as each transient of
# the characterisation does; run_deck fails a run that reaches it): the greatest dc analysis holds
# 3009 points (an Id-Vg sweep, 51 x 59). Newton iterations at one point are at most itl1 (an
# operating point) and itl2 (a point of a dc sweep): ngspice's own defaults, written in the decks so
# that each run states its bound.
DC_ITERATIONS = dict(itl1=100, itl2=50)
SWEEP_FILES = tuple(f"idvg_{n}.txt" for n in range(len(SWEEP_VSB))) + ("idvd.txt", "vth.txt")
# Below this current a sign is not judged (the sense reads noise-level values there).
SIGN_FLOOR = 1e-15


class SweepError(RuntimeError):
    """A sweep that failed, or printed what could not be read; names device, corner and sweep."""


@dataclass
class DeviceSweeps:
    """One device's sweeps at one corner: rows of (Vgs, Vds, Vsb, Id) magnitudes."""
    device: Device
    corner: str
    idvg: np.ndarray
    idvd: np.ndarray
    vth: np.ndarray

    def box_rows(self) -> np.ndarray:
        """Every Id-Vg and Id-Vd row inside the fit box."""
        rows = np.vstack([self.idvg, self.idvd])
        return rows[in_box(rows)]


def in_box(rows: np.ndarray) -> np.ndarray:
    eps = 1e-9
    return ((rows[:, 0] >= BOX_VGS[0] - eps) & (rows[:, 0] <= BOX_VGS[1] + eps)
            & (rows[:, 1] >= BOX_VDS[0] - eps) & (rows[:, 1] <= BOX_VDS[1] + eps)
            & (rows[:, 2] >= BOX_VSB[0] - eps) & (rows[:, 2] <= BOX_VSB[1] + eps))


def render_sweeps(devices: list[Device], corner: Corner) -> str:
    return render("device_sweeps.sp.j2", devices=devices, corner=corner.mos, corner_lib=corner.corner_lib(),
                  temperature=corner.temperature,
                  idvg=dict(vsb=SWEEP_VSB, vgs=(BOX_VGS[0], BOX_VGS[1], VGS_STEP),
                            vds=(BOX_VDS[0], BOX_VDS[1], VDS_STEP)),
                  idvd=dict(vgs=IDVD_VGS, vds=IDVD_VDS), vth=dict(vds=VTH_VDS, vgs=VTH_VGS),
                  iterations=DC_ITERATIONS, step_limit=STEP_LIMIT_LINE)


def run_sweeps(devices: list[Device], corner: Corner, run_dir: Path) -> dict[str, DeviceSweeps]:
    """One ngspice process for every device at the corner; the sweeps by device key."""
    for name in SWEEP_FILES:
        (run_dir / name).unlink(missing_ok=True)
    try:
        result = run_deck(render_sweeps(devices, corner), run_dir, "sweeps.sp")
    except SimError as exc:
        raise SweepError(f"sweeps of {len(devices)} devices at {corner.mos}: {exc}") from exc
    if DONE not in result.stdout.splitlines():
        raise SweepError(f"sweeps at {corner.mos}: ngspice did not reach the deck's end ({result.deck})")
    return read_sweeps(run_dir, devices, corner.mos)


def _read_table(path: Path, devices: list[Device], corner: str) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise SweepError(f"sweep {path.name} at {corner}: file missing ({path})")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SweepError(f"sweep {path.name} at {corner}: {len(lines)} lines, no data")
    names = [n.lower() for n in lines[0].split()]
    want = ["v(gn)", "v(dn)", "v(bn)"] + [f"i(vs_{d.key})" for d in devices]
    missing = [w for w in want if w not in names]
    if missing:
        raise SweepError(f"sweep {path.name} at {corner}: no column {', '.join(missing)}")
    data = []
    for n, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise SweepError(f"sweep {path.name} at {corner}, line {n} ({_bias(words, names)}, every device): "
                             f"unparsed line {line.strip()!r}") from None
        if len(values) != len(names) or not all(np.isfinite(values)):
            raise SweepError(f"sweep {path.name} at {corner}, line {n} ({_bias(words, names)}, every device): "
                             f"{len(values)} values for {len(names)} columns, or a value that is not finite")
        data.append(values)
    table = np.array(data)
    return {w: table[:, names.index(w)] for w in want}


def _bias(words: list[str], names: list[str]) -> str:
    """The bias a data line stands for, as far as its voltage columns can be read."""
    shown = []
    for label, column in (("Vgs", "v(gn)"), ("Vds", "v(dn)"), ("Vbs", "v(bn)")):
        k = names.index(column)
        shown.append(f"{label} {words[k] if k < len(words) else '?'} V")
    return ", ".join(shown)


def _device_rows(cols: dict[str, np.ndarray], device: Device, sweep: str, corner: str) -> np.ndarray:
    current = cols[f"i(vs_{device.key})"]
    wrong = (np.sign(current) != device.polarity) & (np.abs(current) > SIGN_FLOOR)
    if np.any(wrong):
        k = int(np.argmax(wrong))
        raise SweepError(f"{device.label} at {corner}, sweep {sweep}: drain current {current[k]:.3e} A "
                         f"has the wrong sign at Vgs {cols['v(gn)'][k]:.3f} V, Vds {cols['v(dn)'][k]:.3f} V")
    vsb = 0.0 - cols["v(bn)"] + 0.0          # + 0.0 turns -0.0 into 0.0
    return np.column_stack([cols["v(gn)"], cols["v(dn)"], vsb, np.abs(current)])


def read_sweeps(run_dir: Path, devices: list[Device], corner: str) -> dict[str, DeviceSweeps]:
    tables = {name: _read_table(run_dir / name, devices, corner) for name in SWEEP_FILES}
    out = {}
    for d in devices:
        idvg = np.vstack([_device_rows(tables[f"idvg_{n}.txt"], d, f"idvg_{n}", corner)
                          for n in range(len(SWEEP_VSB))])
        idvd = _device_rows(tables["idvd.txt"], d, "idvd", corner)
        vth = _device_rows(tables["vth.txt"], d, "vth", corner)
        out[d.key] = DeviceSweeps(d, corner, idvg, idvd, vth)
    _check_counts(out, corner)
    return out


def _count(spec: tuple[float, float, float]) -> int:
    return int(round((spec[1] - spec[0]) / spec[2])) + 1


def _check_counts(sweeps: dict[str, DeviceSweeps], corner: str) -> None:
    want_idvg = len(SWEEP_VSB) * _count((*BOX_VGS, VGS_STEP)) * _count((*BOX_VDS, VDS_STEP))
    want_idvd = _count(IDVD_VGS) * _count(IDVD_VDS)
    want_vth = _count(VTH_VGS)
    for s in sweeps.values():
        got = (len(s.idvg), len(s.idvd), len(s.vth))
        if got != (want_idvg, want_idvd, want_vth):
            raise SweepError(f"{s.device.label} at {corner}: sweeps hold {got} rows, the deck asks "
                             f"{(want_idvg, want_idvd, want_vth)}")
