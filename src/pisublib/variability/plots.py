"""Histograms of the study (matplotlib, PNG): one figure an input arc, its supplies and points as
panels, ngspice's and the model's delays of the samples overlaid, each with its mean and sigma/mu
in the legend; and a contact sheet of every input arc at one supply (its middle node), small.
"""
from __future__ import annotations

import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ARC = ("cell", "pin", "when", "input_edge")
BINS = 20


def _samples(rows: list[dict], value: str) -> dict[tuple, dict[tuple, np.ndarray]]:
    """arc -> (supply, node) -> values in sample order."""
    out: dict[tuple, dict[tuple, list]] = {}
    for r in sorted(rows, key=lambda r: r["sample"]):
        out.setdefault(tuple(r[k] for k in ARC), {}).setdefault((r["supply_v"], r["node"]), []).append(r[value])
    return {a: {p: np.asarray(v, dtype=float) for p, v in by.items()} for a, by in out.items()}


def _label(name: str, values: np.ndarray) -> str:
    mean = values.mean()
    return f"{name}: mean {mean * 1e9:.4g} ns, sigma/mu {values.std(ddof=1) / mean:.3f}"


def _panel(ax, ngspice: np.ndarray, model: np.ndarray, title: str, legend: bool = True, fontsize: float = 7) -> None:
    lo, hi = min(ngspice.min(), model.min()), max(ngspice.max(), model.max())
    bins = np.linspace(lo, hi, BINS + 1) * 1e9
    ax.hist(ngspice * 1e9, bins=bins, alpha=0.55, color="tab:blue", label=_label("ngspice", ngspice))
    ax.hist(model * 1e9, bins=bins, alpha=0.55, color="tab:orange", label=_label("model", model))
    ax.set_title(title, fontsize=fontsize)
    ax.tick_params(labelsize=fontsize - 1)
    if legend:
        ax.legend(fontsize=fontsize - 1)
        ax.set_xlabel("delay (ns)", fontsize=fontsize)


def _name(arc: tuple) -> str:
    cell, pin, when, edge = arc
    return f"{cell} {pin}{' when ' + when if when else ''} {edge}"


def _file_name(arc: tuple) -> str:
    cell, pin, when, edge = arc
    safe = re.sub(r"[^A-Za-z0-9]+", "_", when.replace("!", "n")).strip("_")
    return f"{cell}_{pin}{'_' + safe if safe else ''}_{edge}.png"


def arc_histograms(ngspice_rows: list[dict], model_rows: list[dict], out_dir: Path) -> list[Path]:
    """One PNG an input arc under out_dir; returns the files written."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ngspice, model = _samples(ngspice_rows, "delay_s"), _samples(model_rows, "model_delay_s")
    written = []
    for arc, by in ngspice.items():
        keys = sorted(by, key=lambda k: (-k[0], k[1]))
        fig, axes = plt.subplots(1, len(keys), figsize=(4.2 * len(keys), 3.2), squeeze=False)
        for ax, key in zip(axes[0], keys):
            _panel(ax, by[key], model[arc][key], f"{key[0]:g} V, {key[1]} node")
        fig.suptitle(_name(arc), fontsize=9)
        fig.tight_layout()
        path = out_dir / _file_name(arc)
        fig.savefig(path, dpi=80)
        plt.close(fig)
        written.append(path)
    return written


def contact_sheet(ngspice_rows: list[dict], model_rows: list[dict], supply: float, path: Path,
                  node: str = "middle", columns: int = 7) -> Path:
    """Every input arc at one supply and node in one small PNG (ngspice blue, model orange)."""
    ngspice, model = _samples(ngspice_rows, "delay_s"), _samples(model_rows, "model_delay_s")
    arcs = [a for a, by in ngspice.items() if any(abs(k[0] - supply) < 1e-9 and k[1] == node for k in by)]
    if not arcs:
        raise ValueError(f"no arc at {supply:g} V, {node} node")
    rows = -(-len(arcs) // columns)
    fig, axes = plt.subplots(rows, columns, figsize=(1.9 * columns, 1.45 * rows), squeeze=False)
    for ax in axes.ravel()[len(arcs):]:
        ax.axis("off")
    for ax, arc in zip(axes.ravel(), arcs):
        key = next(k for k in ngspice[arc] if abs(k[0] - supply) < 1e-9 and k[1] == node)
        cell, pin, when, edge = arc
        _panel(ax, ngspice[arc][key], model[arc][key], f"{cell[7:]} {pin} {when} {edge}".replace("  ", " "),
               legend=False, fontsize=5)
        ax.set_yticks([])
    fig.suptitle(f"variability: delays of every input arc at {supply:g} V ({node} node); ngspice blue, "
                 "model orange", fontsize=7)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=72)
    plt.close(fig)
    return path
