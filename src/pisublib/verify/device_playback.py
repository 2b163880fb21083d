"""The extractor's gate: each written parameter set played back at the gate's points (bias points
that neither the fit nor the leave-out check used) against the corner's ngspice sweeps.

It reads what the extract step wrote (one parameter file a corner, naming its sweeps' run folder)
and judges every written set at every corner: worst relative error at most the bound. A corner
without its file, a file without its sweeps, or a set that cannot be played back fails.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import jinja2
import numpy as np

from pisublib.characterize.corner import MOS_CORNERS
from pisublib.extract import playback as pb
from pisublib.extract.devices import Device
from pisublib.extract.params_file import file_name, params_of, read_params, run_dir_of
from pisublib.extract.sweeps import read_sweeps

TEMPERATURE = 25.0


def _device(entry: dict) -> Device:
    return Device(entry["model"], float(entry["w"]), float(entry["l"]), int(entry["ng"]))


def corner_items(path: Path) -> tuple[list[pb.Item], list[str]]:
    """The written sets of one parameter file as judged items, and its left-out sets as listed misses."""
    data = read_params(path)
    devices = [_device(e) for e in data["devices"]]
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


def playback_gate(extract_dir: Path, corners: tuple[str, ...] = MOS_CORNERS,
                  temperature: float = TEMPERATURE) -> tuple[pb.Verdict, list[pb.Item], list[str]]:
    items, listed = [], []
    for mos in corners:
        got, left = corner_items(Path(extract_dir) / file_name(mos, temperature))
        items += got
        listed += left
    return pb.judge(items), items, listed


MAIN_SIZES = ("sg13_lv_nmos W0.74u L0.13u ng1", "sg13_lv_pmos W1.12u L0.13u ng1")


@lru_cache(maxsize=1)
def _template() -> jinja2.Template:
    env = jinja2.Environment(loader=jinja2.PackageLoader("pisublib", "templates"),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    return env.get_template("extraction.md.j2")


def report_section(extract_dir: Path, items: list[pb.Item], listed: list[str],
                   corners: tuple[str, ...] = MOS_CORNERS) -> tuple[str, str]:
    """The report's section on the extractor: title and markdown body."""
    files = {mos: read_params(Path(extract_dir) / file_name(mos, TEMPERATURE)) for mos in corners}
    first = files[corners[0]]
    by_label = {it.label: it for it in items}
    corner_rows, param_rows, scaling_rows = [], [], []
    for mos, data in files.items():
        judged = [it for it in items if it.corner == mos]
        corner_rows.append(dict(corner=mos, written=len(data["devices"]), left_out=len(data["left_out"]),
                                worst=max((it.playback.worst for it in judged), default=None),
                                median=float(np.median([it.playback.median for it in judged])) if judged else None))
        for e in data["devices"]:
            if e["label"] in MAIN_SIZES:
                it = by_label[f"{e['label']} at {mos}"]
                param_rows.append(dict(corner=mos, label=e["label"], i0=e["i0"], m=e["m"], vth0=e["vth0"],
                                       eta=e["eta"], gamma=e["gamma"], worst=it.playback.worst,
                                       median=it.playback.median))
        for model, sc in data["i0_per_aspect"].items():
            scaling_rows.append(dict(corner=mos, model=model, deviation=sc["greatest_deviation"],
                                     sizes=len(sc["sizes"])))
    checks = [e["check"]["points"] for d in files.values() for e in d["devices"] + d["left_out"]]
    text = _template().render(
        corners=corners, model=first["current_model"], criterion=first["vth0_criterion"],
        method=first["fit_method"], box=first["box"], bound=first["bound"],
        check_points=f"{min(checks)}-{max(checks)}" if checks else "no",
        gate_points=f"{min(it.playback.points for it in items)}-{max(it.playback.points for it in items)}" if items else "no",
        corner_rows=corner_rows, param_rows=param_rows, scaling_rows=scaling_rows, left_out=listed)
    title, _, body = text.partition("\n")
    return title.lstrip("# ").strip(), body.strip()


def figures(items: list[pb.Item], listed: list[str]) -> dict:
    by_corner = {}
    for it in items:
        c = by_corner.setdefault(it.corner, dict(sets=0, worst=0.0, medians=[]))
        c["sets"] += 1
        c["worst"] = max(c["worst"], it.playback.worst)
        c["medians"].append(it.playback.median)
    for c in by_corner.values():
        c["median_of_medians"] = float(np.median(c.pop("medians")))
    return dict(bound=pb.BOUND, sets=len(items), points=sum(it.playback.points for it in items),
                by_corner=by_corner, listed_misses=listed,
                per_set={it.label: it.playback.as_dict() for it in items})
