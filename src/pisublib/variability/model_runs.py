"""The model's delays on the study's draws: the node model (models.variation) and the specification's
pure form, at the same points and samples as the ngspice runs (variability.runs).

For each cell and supply, one batch: every input arc of the cell that has a study point there, at
the cell's points (the same two domain nodes for all its arcs), over every sample
(NodeModel.sample_tables through models.variation.sample_tables). The pure form scales ngspice's
nominal delay at the point (the study's nominal run) by I_nominal / I_sample of the arc's drive
path (models.variation.pure_form_delays). Rows are keyed as the ngspice results are (cell, pin,
when, input edge, supply, node, sample).
"""
from __future__ import annotations

import csv
import math
import time
from pathlib import Path

import numpy as np

from pisublib.characterize.measure import Thresholds
from pisublib.models import scale, variation
from pisublib.models.node_model import NodeModel
from pisublib.progress import bar

from .draws import DeviceDraw
from .points import StudyPoint
from .runs import groups

MODEL_COLUMNS = ("sample", "cell", "pin", "when", "input_edge", "supply_v", "node", "slew_s", "load_f",
                 "model_delay_s", "pure_delay_s")


class ModelRunError(ValueError):
    """Draws or nominal runs that do not cover the study's points."""


def draw_arrays(draws: list[DeviceDraw], cell: str, samples: int) -> dict[str, np.ndarray]:
    """transistor -> (samples, 3) of (delta-Vth, W, L), samples 0 to samples - 1 in order."""
    found: dict[str, dict[int, tuple[float, float, float]]] = {}
    for d in draws:
        if d.cell == cell and 0 <= d.sample < samples:
            found.setdefault(d.transistor, {})[d.sample] = (d.dvth_v, d.w_m, d.l_m)
    if not found:
        raise ModelRunError(f"no draws of {cell}")
    out = {}
    for name, by in found.items():
        if sorted(by) != list(range(samples)):
            raise ModelRunError(f"{cell} {name}: draws of {len(by)} samples, not {samples}")
        out[name] = np.array([by[s] for s in range(samples)], dtype=float)
    return out


def point_key(p: StudyPoint) -> tuple:
    return (p.cell, p.arc.arc.pin, p.arc.when, p.arc.in_edge, p.vdd, p.node)


def nominal_delays(rows: list[dict]) -> dict[tuple, float]:
    """(cell, pin, when, input edge, supply, node) -> the nominal run's delay (variability.runs rows)."""
    return {(r["cell"], r["pin"], r["when"], r["input_edge"], r["supply_v"], r["node"]): r["delay_s"] for r in rows}


def _cell_rows(model: scale.Model, nodes: NodeModel, scaling, pts: tuple[StudyPoint, ...], arrays, samples: int,
               nominal: dict[tuple, float], th: Thresholds) -> list[dict]:
    vdd = pts[0].vdd
    nodes_at = sorted({(p.slew, p.load) for p in pts})
    requests = list(dict.fromkeys((p.arc.arc, p.arc.in_edge) for p in pts))
    tables = variation.sample_tables(nodes, requests, vdd, nodes_at, arrays, scaling, th)
    solved = dict(zip(requests, tables))
    sub = nodes.cell(pts[0].cell, pts[0].arc.arc.output)[0]
    rows = []
    for p in pts:
        k = nodes_at.index((p.slew, p.load))
        model_delay = solved[(p.arc.arc, p.arc.in_edge)]["delay"][:, k]
        key = point_key(p)
        if key not in nominal:
            raise ModelRunError(f"{p.label}: no nominal run to scale the pure form from")
        out_edge = p.arc.arc.output_edge(p.arc.in_edge)
        path = model.arc_model(p.arc.arc).paths[out_edge]
        pure = variation.pure_form_delays(sub, path, nodes.sets, arrays, vdd, nominal[key])
        for s in range(samples):
            rows.append(dict(sample=s, cell=p.cell, pin=p.arc.arc.pin, when=p.arc.when, input_edge=p.arc.in_edge,
                             supply_v=p.vdd, node=p.node, slew_s=p.slew, load_f=p.load,
                             model_delay_s=float(model_delay[s]), pure_delay_s=float(pure[s])))
    return rows


def model_rows(model: scale.Model, nodes: NodeModel, params: dict, points: list[StudyPoint],
               draws: list[DeviceDraw], samples: int, nominal_rows: list[dict], th: Thresholds) -> tuple[list[dict], float]:
    """Every sample at every point, and the CPU seconds of this process it took (the model's cost)."""
    started = time.process_time()
    scaling = variation.size_scaling(params)
    nominal = nominal_delays(nominal_rows)
    by_group = groups(points)
    arrays = {cell: draw_arrays(draws, cell, samples) for cell in {c for c, _ in by_group}}
    rows: list[dict] = []
    with bar(len(by_group), "variability: the model", "cell and supply") as meter:
        for (cell, _), pts in by_group.items():
            rows += _cell_rows(model, nodes, scaling, pts, arrays[cell], samples, nominal, th)
            meter.update(1)
    return rows, time.process_time() - started


def write_model_rows(path: Path, rows: list[dict]) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        out = csv.writer(f, lineterminator="\n")
        out.writerow(MODEL_COLUMNS)
        for r in rows:
            out.writerow([repr(r[c]) if isinstance(r[c], float) else r[c] for c in MODEL_COLUMNS])
    return path


def read_model_rows(path: Path) -> list[dict]:
    """The rows of a model file; a missing or garbled file raises ModelRunError naming file and line."""
    try:
        lines = list(csv.reader(Path(path).read_text().splitlines()))
    except (OSError, UnicodeDecodeError) as exc:
        raise ModelRunError(f"model results cannot be read: {path}: {exc}") from None
    if not lines or tuple(lines[0]) != MODEL_COLUMNS:
        raise ModelRunError(f"{path} line 1: the header must be {','.join(MODEL_COLUMNS)}")
    rows = []
    for n, words in enumerate(lines[1:], start=2):
        if len(words) != len(MODEL_COLUMNS):
            raise ModelRunError(f"{path} line {n}: {len(words)} fields, not {len(MODEL_COLUMNS)}")
        row = dict(zip(MODEL_COLUMNS, words))
        try:
            row["sample"] = int(row["sample"])
            for c in ("supply_v", "slew_s", "load_f", "model_delay_s", "pure_delay_s"):
                row[c] = float(row[c])
        except ValueError as exc:
            raise ModelRunError(f"{path} line {n}: {exc}") from None
        if not all(math.isfinite(row[c]) for c in ("model_delay_s", "pure_delay_s")):
            raise ModelRunError(f"{path} line {n}: a delay is not finite")
        rows.append(row)
    if not rows:
        raise ModelRunError(f"{path} line 2: no rows after the header")
    return rows
