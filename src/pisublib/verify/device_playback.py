"""The extractor's gate: each written parameter set played back at the gate's points (bias points
that neither the fit nor the leave-out check used) against the corner's ngspice sweeps.

It reads what the extract step wrote (one parameter file a corner, naming its sweeps' run folder)
and judges every written set at every corner: worst relative error at most the bound. A corner
without its file, a file without its sweeps, a set that cannot be played back, or a device set the
extractor characterises that a file neither writes nor leaves out by name fails.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import jinja2
import numpy as np

from pisublib.characterize.corner import MOS_CORNERS
from pisublib.extract import playback as pb
from pisublib.extract.devices import Device, extraction_devices
from pisublib.extract.params_file import (coverage_problems, entry_device, file_name, params_of, read_params,
                                          run_dir_of)
from pisublib.extract.sweeps import read_sweeps
from pisublib.kit.paths import stdcell_spice

TEMPERATURE = 25.0


def corner_items(path: Path) -> tuple[list[pb.Item], list[str]]:
    """The written sets of one parameter file as judged items, and its left-out sets as listed misses."""
    data = read_params(path)
    devices = [entry_device(e, str(path)) for e in data["devices"]]
    if not devices:
        return [], _left_out_rows(data)
    sweeps = read_sweeps(run_dir_of(data, path), devices, data["corner"])
    items = []
    for entry, device in zip(data["devices"], devices):
        params = params_of(entry, data["vt"], str(path))
        rows = sweeps[device.key].box_rows()
        gate = rows[pb.point_sets(rows)["gate"]]
        items.append(pb.Item(data["corner"], device.label, device.model, pb.playback(params, gate)))
    return items, _left_out_rows(data)


def _left_out_rows(data: dict) -> list[str]:
    return [f"{e['label']} at {data['corner']}, {data['temperature_c']:g} C: left out of the parameter file, "
            f"worst error {e['check']['worst']:.2%} (bound {data['bound']:.0%}) at Vgs/Vds/Vsb "
            f"{tuple(e['check']['worst_at'])} V over {e['check']['points']} leave-out check points"
            for e in data["left_out"]]


def playback_gate(extract_dir: Path, corners: tuple[str, ...] = MOS_CORNERS, temperature: float = TEMPERATURE,
                  expected: list[Device] | None = None) -> tuple[pb.Verdict, list[pb.Item], list[str]]:
    """The verdict over every corner's written sets, the items judged and the left-out rows listed.
    expected: the device sets each file must write or leave out by name (the extractor's devices
    of the kit netlist when None); one a file does not account for fails the verdict, named."""
    labels = [d.label for d in (expected if expected is not None else extraction_devices(stdcell_spice()))]
    items, listed, unaccounted = [], [], []
    for mos in corners:
        path = Path(extract_dir) / file_name(mos, temperature)
        unaccounted += coverage_problems(read_params(path), labels, f"{mos} ({path.name})")
        got, left = corner_items(path)
        items += got
        listed += left
    verdict = pb.judge(items)
    if unaccounted:
        verdict = pb.Verdict(False, verdict.worst, verdict.misses + unaccounted, verdict.judged)
    return verdict, items, listed


MAIN_SIZES = ("sg13_lv_nmos W0.74u L0.13u ng1", "sg13_lv_pmos W1.12u L0.13u ng1")


@lru_cache(maxsize=1)
def _template() -> jinja2.Template:
    env = jinja2.Environment(loader=jinja2.PackageLoader("pisublib", "templates"),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    return env.get_template("extraction.md.j2")


def worst_item(items: list[pb.Item]) -> pb.Item | None:
    """The item of the greatest playback error (the first of equals), None for none."""
    return max(items, key=lambda it: it.playback.worst, default=None)


def corner_row(mos: str, data: dict, items: list[pb.Item]) -> dict:
    """One corner's line of the report: sets written and left out, the worst gate error over its
    judged sets and the set holding it, and the median of the sets' medians."""
    judged = [it for it in items if it.corner == mos]
    worst = worst_item(judged)
    return dict(corner=mos, written=len(data["devices"]), left_out=len(data["left_out"]),
                worst=worst.playback.worst if worst else None, worst_set=worst.device if worst else None,
                median=float(np.median([it.playback.median for it in judged])) if judged else None)


def scaling_rows(mos: str, data: dict) -> list[dict]:
    """The I0-per-aspect lines of one corner: one a device model, also a model with no written size."""
    return [dict(corner=mos, model=model, deviation=sc["greatest_deviation"], at=sc["greatest_at"],
                 sizes=len(sc["sizes"]), left_out=len(sc["left_out"]))
            for model, sc in data["i0_per_aspect"].items()]


def _span(values: list[int]) -> str:
    if not values:
        return "no"
    return f"{min(values)}" if min(values) == max(values) else f"{min(values)}-{max(values)}"


def report_section(extract_dir: Path, items: list[pb.Item], listed: list[str],
                   corners: tuple[str, ...] = MOS_CORNERS) -> tuple[str, str]:
    """The report's section on the extractor: title and markdown body."""
    files = {mos: read_params(Path(extract_dir) / file_name(mos, TEMPERATURE)) for mos in corners}
    first = files[corners[0]]
    by_label = {it.label: it for it in items}
    corner_rows, param_rows, scaling = [], [], []
    for mos, data in files.items():
        corner_rows.append(corner_row(mos, data, items))
        for e in data["devices"]:
            if e["label"] in MAIN_SIZES:
                it = by_label[f"{e['label']} at {mos}"]
                param_rows.append(dict(corner=mos, label=e["label"], i0=e["i0"], m=e["m"], vth0=e["vth0"],
                                       eta=e["eta"], gamma=e["gamma"], worst=it.playback.worst,
                                       median=it.playback.median))
        scaling += scaling_rows(mos, data)
    checks = [e["check"] for d in files.values() for e in d["devices"] + d["left_out"]]
    text = _template().render(
        corners=corners, model=first["current_model"], criterion=first["vth0_criterion"],
        method=first["fit_method"], box=first["box"], bound=first["bound"],
        check_biases=_span([c["biases"] for c in checks]), check_rows=_span([c["points"] for c in checks]),
        gate_biases=_span([it.playback.biases for it in items]),
        gate_rows=_span([it.playback.points for it in items]),
        corner_rows=corner_rows, param_rows=param_rows, scaling_rows=scaling, left_out=listed)
    title, _, body = text.partition("\n")
    return title.lstrip("# ").strip(), body.strip()


def figures(items: list[pb.Item], listed: list[str]) -> dict:
    """The gate's figures: sets, rows, and by corner the sets, the worst error and its set, and the
    median of the sets' medians."""
    by_corner = {}
    for mos in dict.fromkeys(it.corner for it in items):
        judged = [it for it in items if it.corner == mos]
        worst = worst_item(judged)
        by_corner[mos] = dict(sets=len(judged), worst=worst.playback.worst, worst_set=worst.device,
                              median_of_medians=float(np.median([it.playback.median for it in judged])))
    return dict(bound=pb.BOUND, sets=len(items), points=sum(it.playback.points for it in items),
                biases=sum(it.playback.biases for it in items), by_corner=by_corner, listed_misses=listed,
                per_set={it.label: it.playback.as_dict() for it in items})
