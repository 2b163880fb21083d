"""The variability study's rows: per input arc, supply and point, the samples' delays from ngspice
and from the model paired by sample, their means, sigma/mu and correlation, and the specification's
pure form beside them (sigma: the samples' standard deviation, ddof 1); the committed CSV.
verify.variability_checks judges them.
"""
from __future__ import annotations

import csv
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

CSV_COLUMNS = ("cell", "pin", "when", "input_edge", "supply_v", "slew_s", "load_f", "ngspice_mean_s",
               "ngspice_sigma_over_mu", "model_mean_s", "model_sigma_over_mu")


class SigmaCheckError(ValueError):
    """Results of the study that are missing, garbled or short of a sample."""


@dataclass(frozen=True)
class SigmaRow:
    """One input arc at one supply and point, over every sample."""
    cell: str
    pin: str
    when: str                 # the side inputs' state ('' for a one-input cell)
    input_edge: str
    supply_v: float
    slew_s: float
    load_f: float
    point: str                # middle | fast_heavy
    samples: int
    ngspice_mean_s: float
    ngspice_sigma_over_mu: float
    model_mean_s: float
    model_sigma_over_mu: float
    pure_mean_s: float
    pure_sigma_over_mu: float
    correlation: float

    @property
    def key(self) -> tuple:
        return (self.cell, self.pin, self.when, self.input_edge, round(self.supply_v, 6), self.point)

    @property
    def label(self) -> str:
        when = f" when {self.when}" if self.when else ""
        return (f"{self.cell} {self.pin}{when} input {self.input_edge} at {self.supply_v:g} V, {self.point} "
                f"({self.slew_s:.4g} s, {self.load_f:.4g} F)")

    @property
    def ngspice_sigma_s(self) -> float:
        return self.ngspice_sigma_over_mu * self.ngspice_mean_s

    @property
    def model_sigma_s(self) -> float:
        return self.model_sigma_over_mu * self.model_mean_s

    @property
    def sigma_ratio(self) -> float:
        """sigma_model / sigma_ngspice (NaN when ngspice's sigma is not positive)."""
        return self.model_sigma_s / self.ngspice_sigma_s if self.ngspice_sigma_s > 0 else math.nan

    @property
    def sigma_error(self) -> float:
        """|sigma_model / sigma_ngspice - 1|: the gate's score."""
        return abs(self.sigma_ratio - 1.0)

    @property
    def pure_sigma_error(self) -> float:
        ngspice = self.ngspice_sigma_s
        return abs(self.pure_sigma_over_mu * self.pure_mean_s / ngspice - 1.0) if ngspice > 0 else math.nan


def spread(delays) -> tuple[float, float]:
    """(mean, sigma/mu) of a sample of delays; sigma with ddof 1. Fewer than two values, a value
    that is not finite or not positive is an error, never a zero."""
    d = np.asarray(delays, dtype=float)
    if d.ndim != 1 or d.size < 2:
        raise SigmaCheckError(f"a spread needs two delays or more, not {d.size}")
    if not np.all(np.isfinite(d)) or np.any(d <= 0):
        raise SigmaCheckError("a delay that is not a finite positive number")
    mean = float(d.mean())
    return mean, float(d.std(ddof=1)) / mean


def sigma_row(where: dict, ngspice, model, pure) -> SigmaRow:
    """A row from the samples' delays (equal counts, in sample order)."""
    ngspice, model, pure = (np.asarray(x, dtype=float) for x in (ngspice, model, pure))
    if not (ngspice.shape == model.shape == pure.shape):
        raise SigmaCheckError(f"{where}: {ngspice.size} ngspice, {model.size} model and {pure.size} pure-form "
                               "delays; every sample needs all three")
    n_mean, n_spread = spread(ngspice)
    m_mean, m_spread = spread(model)
    p_mean, p_spread = spread(pure)
    corr = float(np.corrcoef(ngspice, model)[0, 1])
    return SigmaRow(**where, samples=int(ngspice.size), ngspice_mean_s=n_mean, ngspice_sigma_over_mu=n_spread,
                    model_mean_s=m_mean, model_sigma_over_mu=m_spread, pure_mean_s=p_mean,
                    pure_sigma_over_mu=p_spread, correlation=corr)


def write_csv(rows: list[SigmaRow], path: Path) -> Path:
    """The committed table: one line a row, the issue's columns (units in the names)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        w = csv.writer(f)
        w.writerow(CSV_COLUMNS)
        for r in rows:
            d = asdict(r)
            w.writerow([d[c] if isinstance(d[c], str) else f"{d[c]:.6g}" for c in CSV_COLUMNS])
    return path


def rows_record(rows: list[SigmaRow]) -> list[dict]:
    return [asdict(r) for r in rows]


def rows_of_record(records: list[dict], where: str) -> list[SigmaRow]:
    names = {f.name for f in fields(SigmaRow)}
    try:
        rows = [SigmaRow(**{k: r[k] for k in names}) for r in records]
    except (KeyError, TypeError) as exc:
        raise SigmaCheckError(f"{where}: a row that cannot be read ({exc})") from None
    if not rows:
        raise SigmaCheckError(f"{where}: no row")
    return rows


KEY = ("cell", "pin", "when", "input_edge", "supply_v", "node")


def _by_key(rows: list[dict], value: str, samples: int, where: str) -> dict[tuple, tuple[dict, np.ndarray]]:
    """key -> (first row, values of samples 0 to samples - 1 in order); a sample missing, repeated or
    outside the range is an error naming the point."""
    grouped: dict[tuple, dict[int, dict]] = {}
    for r in rows:
        per = grouped.setdefault(tuple(r[k] for k in KEY), {})
        if r["sample"] in per:
            raise SigmaCheckError(f"{where}: sample {r['sample']} twice at {r['cell']} {r['pin']} {r['input_edge']} "
                                  f"{r['supply_v']:g} V {r['node']}")
        per[r["sample"]] = r
    out = {}
    for key, per in grouped.items():
        if sorted(per) != list(range(samples)):
            lacking = sorted(set(range(samples)) - set(per))
            raise SigmaCheckError(f"{where}: {' '.join(map(str, key))}: {len(per)} samples, lacking {lacking[:8]} "
                                  f"of 0 to {samples - 1}")
        out[key] = (per[0], np.array([per[s][value] for s in range(samples)], dtype=float))
    return out


def sigma_rows(ngspice_rows: list[dict], model_rows: list[dict], samples: int) -> list[SigmaRow]:
    """One SigmaRow a point from ngspice's results (variability.runs) and the model's
    (variability.model_runs); every point of either must be in both, over every sample."""
    ngspice = _by_key(ngspice_rows, "delay_s", samples, "ngspice results")
    model = _by_key(model_rows, "model_delay_s", samples, "model results")
    pure = _by_key(model_rows, "pure_delay_s", samples, "model results")
    if set(ngspice) != set(model):
        odd = sorted(set(ngspice) ^ set(model))
        raise SigmaCheckError(f"ngspice and the model hold different points: {odd[:4]}")
    out = []
    for key, (first, delays) in ngspice.items():
        where = dict(cell=first["cell"], pin=first["pin"], when=first["when"], input_edge=first["input_edge"],
                     supply_v=first["supply_v"], slew_s=first["slew_s"], load_f=first["load_f"], point=first["node"])
        out.append(sigma_row(where, delays, model[key][1], pure[key][1]))
    return out
