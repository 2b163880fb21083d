"""The specification's form of scale, measured and reported, never written.

The specification, paragraph 'The scale command': the nominal supply's own tables, their values
and their input-transition index multiplied by rho = K tau(V) / tau(V_nominal), tau = C V / I of
the arc's class (models.stack), with one K per arc class and quantity, taken from a few simulated
supplies: here the reference libraries (one in the main job, at 0.30 V), by least squares on the
log of their values (scipy, bounded scalar search on ln K), over every node from the output's
min_capacitance up where the reference's value is positive; a prediction that is not positive
there counts as a residual of 10 in the log (it stays in the fit and in rms_log).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from pisublib.liberty.library import Library

from .stack import ModelError
from .scale import EDGES, QUANTITIES, ArcModel, Model, Reference, ScaleError, output_pins, table_kind, timing_for

SEARCH_SPAN = 6.0           # ln K searched within this distance of its start
SEARCH_ITERATIONS = 200     # a count, not a time


@dataclass(frozen=True)
class KFit:
    """One arc class's K for one quantity, with the fit's figures."""
    arc_class: str
    quantity: str
    k: float
    points: int
    rms_log: float


Key = tuple[str, str]      # (related pin, when or '') of a timing group


def nominal_table(nominal: Library, am: ArcModel, out_edge: str, quantity: str, key: Key):
    cell = nominal.cells.get(am.arc.cell)
    if cell is None:
        raise ScaleError(f"{nominal.source}: no cell {am.arc.cell}")
    timing = timing_for(output_pins(cell)[0], key[0], key[1], f"{nominal.source} {am.arc.cell}")
    table = timing.tables.get(table_kind(quantity, out_edge))
    if table is None:
        raise ScaleError(f"{nominal.source}: {am.arc.cell} {key[0]}: no {table_kind(quantity, out_edge)}")
    return table


def spec_value(model: Model, nominal: Library, am: ArcModel, out_edge: str, quantity: str, vdd: float,
               slew: float, load: float, k: float, key: Key) -> float:
    rho = k * model.tau(am, out_edge, vdd) / model.tau(am, out_edge, nominal.nom_voltage)
    return rho * nominal_table(nominal, am, out_edge, quantity, key).interpolate(slew / rho, load)


def class_members(model: Model, refs: list[Reference]) -> dict[tuple[str, str], list[tuple[ArcModel, str, Key]]]:
    """(class name, quantity) -> every (state model, output edge, group key) of the references' cells
    whose group a model carries (a group that is the worst of others is not a member of its own)."""
    from .scaled_library import cell_groups

    members: dict = {}
    for cell in refs[-1].lib.cells.values():
        try:
            groups = cell_groups(model, cell)
        except ModelError:
            continue                  # a cell the model cannot describe has no class (scale leaves it out)
        for gs in groups:
            for am in gs.models:
                for out_edge in EDGES:
                    for quantity in QUANTITIES:
                        members.setdefault((am.paths[out_edge].arc_class.name, quantity), []).append(
                            (am, out_edge, gs.key))
    return members


def _fit_points(refs: list[Reference], am: ArcModel, out_edge: str, quantity: str, key: Key):
    for ref in refs:
        table = ref.table(am.arc.cell, key, table_kind(quantity, out_edge))
        floor = output_pins(ref.lib.cells[am.arc.cell])[0].min_capacitance or 0.0
        for i, s in enumerate(table.index_1):
            for j, c in enumerate(table.index_2):
                if c >= floor * (1 - 1e-9) and table.values[i, j] > 0:
                    yield ref.vdd, float(s), float(c), float(table.values[i, j])


def fit_k(model: Model, nominal: Library, refs: list[Reference], members, name: str, quantity: str) -> KFit:
    points = [(am, e, key, v, s, c, y) for am, e, key in members
              for v, s, c, y in _fit_points(refs, am, e, quantity, key)]
    if not points:
        raise ScaleError(f"{name} {quantity}: no reference point to fit K on")

    def residuals(ln_k: float) -> np.ndarray:
        pred = np.array([spec_value(model, nominal, am, e, quantity, v, s, c, math.exp(ln_k), key)
                         for am, e, key, v, s, c, _ in points])
        meas = np.array([y for *_, y in points])
        return np.where(pred > 0, np.log(np.abs(pred) / meas), 10.0)

    am, e, key, v, s, c, y = min(points, key=lambda p: (p[4], -p[5]))      # fastest input, largest load
    first = spec_value(model, nominal, am, e, quantity, v, s, c, 1.0, key)
    start = math.log(y / first) if first > 0 else 0.0
    sol = minimize_scalar(lambda x: float(np.sum(residuals(x) ** 2)), bounds=(start - SEARCH_SPAN, start + SEARCH_SPAN),
                          method="bounded", options=dict(maxiter=SEARCH_ITERATIONS, xatol=1e-6))
    if not sol.success:
        raise ScaleError(f"{name} {quantity}: the K fit did not converge ({sol.message})")
    res = residuals(sol.x)
    return KFit(name, quantity, float(math.exp(sol.x)), len(points), float(np.sqrt(np.mean(res ** 2))))


def fit_all(model: Model, nominal: Library, refs: list[Reference], th) -> dict[tuple[str, str], KFit]:
    members = class_members(model, refs)
    return {key: fit_k(model, nominal, refs, m, *key) for key, m in sorted(members.items())}
