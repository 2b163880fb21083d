"""`pisublib extract`: every corner's sweeps in a process pool (one ngspice process a corner),
the fits, and one parameter file a corner."""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from pisublib.characterize.corner import MOS_CORNERS, Corner
from pisublib.kit import paths
from pisublib.progress import bar

from .devices import extraction_devices
from .extraction import CornerExtraction, extract_corner
from .params_file import write_params

# The supply does not enter a DC sweep of one device; Corner needs one to exist.
_SWEEP_SUPPLY = 1.2


def corners_of(names: list[str], temperature: float) -> list[Corner]:
    """Corner objects for the names; an unknown name raises ValueError naming the valid ones."""
    if not names:
        raise ValueError("no corner given")
    return [Corner(_SWEEP_SUPPLY, name, temperature) for name in dict.fromkeys(names)]


def _extract_one(args: tuple[Corner, Path, Path]) -> CornerExtraction:
    corner, netlist, work = args
    return extract_corner(corner, extraction_devices(netlist), work / corner.mos)


def _counted(extraction: CornerExtraction, meter) -> CornerExtraction:
    meter.update(1)
    return extraction


def extract(corner_names: list[str], temperature: float, out_dir: Path, work_dir: Path, jobs: int,
            netlist: Path | None = None) -> list[tuple[CornerExtraction, Path]]:
    corners = corners_of(corner_names, temperature)
    netlist = Path(netlist or paths.stdcell_spice())
    extraction_devices(netlist)                     # a netlist it cannot read fails before any run
    args = [(c, netlist, Path(work_dir).resolve()) for c in corners]
    workers = max(1, min(jobs, len(args)))
    with bar(len(args), "extract: corners swept and fitted", "corner") as meter:
        if workers == 1:
            results = [_counted(_extract_one(a), meter) for a in args]
        else:
            with ProcessPoolExecutor(workers) as pool:
                results = [_counted(r, meter) for r in pool.map(_extract_one, args)]
    return [(ex, write_params(ex, Path(out_dir))) for ex in results]


def table(results: list[tuple[CornerExtraction, Path]]) -> str:
    """One line a device set: parameters and the worst playback error at the check's and the
    gate's points."""
    head = (f"{'corner':7} {'device':34} {'I0 (A)':>10} {'m':>6} {'Vth0':>6} {'eta':>6} {'gamma':>6} "
            f"{'check':>7} {'gate':>7}")
    lines = [head]
    for ex, _ in results:
        for f in ex.fits:
            p = f.params
            state = "" if f.written else "  left out"
            lines.append(f"{ex.corner.mos:7} {f.device.label:34} {p.i0:10.3e} {p.m:6.3f} {p.vth0:6.3f} "
                         f"{p.eta:6.3f} {p.gamma:6.3f} {f.check.worst:7.2%} {f.gate.worst:7.2%}{state}")
    return "\n".join(lines)


DEFAULT_CORNERS = MOS_CORNERS
