"""The node model's capacitances, fitted on one directly characterised library.

For each cell and input pin, three coefficients (node_circuit.Coefficients: diffusion, overlap,
gate) give every capacitance of the cell's nodes from the netlist's geometry. They are fitted by
least squares (scipy.optimize.least_squares) on the log of the library's delay and transition
values (relative errors): every timing group of the pin, read by Liberty's meaning
(characterize.arcs.states_of_group); a group over several states holds at each point the
greatest of its states, and so does the model's prediction of it. When the pin has `when`
groups, those are used and its unconditioned group (the greatest over them) is not.

Points used: every transition point; a delay point when its load is at least the output's
declared min_capacitance (where the library's delays change sign below) and its value is
positive. A pin none of whose free nodes drives a gate has no use for the gate coefficient: it is
not fitted and stands at 0. The record (FitRecord.record(), JSON-able) gives per cell and pin the
coefficients, the worst and median relative error over its points, the point count, the groups
and the points each table left out.
"""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from pisublib.characterize.arcs import Arc, ArcError, TimingArc, states_of_group
from pisublib.characterize.measure import Thresholds
from pisublib.liberty.library import Library, Table
from pisublib.liberty.model import LibertyError
from pisublib.liberty.reader import read_library
from pisublib.progress import bar

from .node_circuit import FORMAT, Coefficients, FitError, capacitance_parts, coefficients_of_record
from .node_model import NodeModel, Request, solve_requests

METHOD = ("per cell and input pin: scipy.optimize.least_squares on ln(model / library) of every used point of "
          "the pin's delay and transition tables, the coefficients in log; used: every transition, a delay at a load "
          "of at least the output's min_capacitance and above zero; a group over several states: the greatest of "
          "its states; worst and median: |model / library - 1| over the used points")
START = (1.0e-3, 3.0e-10, 5.0e-3)      # F/m^2, F/m, F/m^2: the fit's first guess
FIT_STEPS = 60                         # least_squares' function evaluations, at most
DIFF_STEP = 1e-2                       # its difference step, in the log of a coefficient
QUANTITIES = {"delay": "cell_{}", "transition": "{}_transition"}


@dataclass(frozen=True)
class TableData:
    """One table of a timing group, with the (state, input edge) pairs whose greatest value it holds."""
    group: str
    kind: str                      # cell_rise, rise_transition, ...
    quantity: str                  # delay | transition
    drivers: tuple[tuple[Arc, str], ...]
    table: Table
    used: np.ndarray               # bool (slews, loads)


@dataclass
class PinFit:
    cell: str
    pin: str
    coefficients: Coefficients
    fitted: tuple[str, ...]
    worst: float
    median: float
    points: int
    tables: list[dict] = field(default_factory=list)
    worst_at: dict = field(default_factory=dict)

    def as_dict(self) -> dict:
        return dict(coefficients={k: getattr(self.coefficients, k) for k in Coefficients.NAMES},
                    fitted=list(self.fitted), worst=self.worst, worst_at=self.worst_at, median=self.median,
                    points=self.points, tables=self.tables)


@dataclass
class FitRecord:
    library: str
    supply: float
    fits: list[PinFit]

    @property
    def capacitances(self) -> dict[tuple[str, str], Coefficients]:
        return {(f.cell, f.pin): f.coefficients for f in self.fits}

    @property
    def worst(self) -> float:
        return greatest([f.worst for f in self.fits])

    def record(self) -> dict:
        cells: dict[str, dict] = {}
        for f in self.fits:
            cells.setdefault(f.cell, {})[f.pin] = f.as_dict()
        return dict(format=FORMAT, library=self.library, supply=self.supply, method=METHOD, units=dict(
            diffusion="F/m^2 of ad and as", overlap="F/m of W, gate to drain and to source",
            gate="F/m^2 of W x L, a free node's gates to ground"), cells=cells)


def greatest(values) -> float:
    """The greatest of the values (an empty list is an error, not a zero)."""
    values = [float(v) for v in values]
    if not values:
        raise FitError("no values to take the greatest of")
    return max(values)


def relative_errors(predicted: np.ndarray, measured: np.ndarray) -> np.ndarray:
    return np.abs(predicted / measured - 1.0)


# --- the library's data for one pin ----------------------------------------------------------------

def _output(cell, where: str):
    outs = [p for p in cell.pins.values() if p.direction == "output"]
    if len(outs) != 1 or not outs[0].function:
        raise FitError(f"{where}: cell {cell.name} needs one output pin with a function")
    return outs[0]


def pin_tables(lib: Library, cell_name: str, pin: str) -> list[TableData]:
    """The tables the fit uses for one cell and pin (see the module's docstring)."""
    where = f"{lib.source} {cell_name}/{pin}"
    if cell_name not in lib.cells:
        raise FitError(f"{lib.source}: no cell {cell_name}; it holds {sorted(lib.cells)}")
    cell = lib.cells[cell_name]
    out = _output(cell, where)
    inputs = [p.name for p in cell.pins.values() if p.direction == "input"]
    timings = [t for t in out.timings if t.related_pin == pin]
    if any(t.when for t in timings):
        timings = [t for t in timings if t.when]
    if not timings:
        raise FitError(f"{where}: no timing group related to {pin}")
    found = []
    for t in timings:
        try:
            group = states_of_group(cell_name, out.function, inputs, out.name, pin, t.timing_sense, t.when)
        except ArcError as exc:
            raise FitError(f"{where}: {exc}") from None
        found += _group_tables(group, t, out.min_capacitance, where)
    return found


def _group_tables(group: TimingArc, timing, floor: float | None, where: str) -> list[TableData]:
    out = []
    name = f"{group.pin}" + (f" when {group.when}" if group.when else "")
    for out_edge in ("rise", "fall"):
        for quantity, pattern in QUANTITIES.items():
            kind = pattern.format(out_edge)
            table = timing.tables.get(kind)
            if table is None:
                continue
            values = np.asarray(table.values, dtype=float)
            if not np.all(np.isfinite(values)):
                raise FitError(f"{where}: {name} {kind} holds a value that is not a number")
            used = np.ones(values.shape, dtype=bool)
            if quantity == "delay":
                used &= values > 0
                if floor is not None:
                    used &= (np.asarray(table.index_2) >= floor * (1 - 1e-9))[None, :]
            elif np.any(values <= 0):
                raise FitError(f"{where}: {name} {kind} holds a transition that is not positive")
            out.append(TableData(name, kind, quantity, tuple(group.drivers(out_edge)), table, used))
    return out


# --- the fit ----------------------------------------------------------------------------------------

def predict(model: NodeModel, tables: list[TableData], coeff: np.ndarray, vdd: float,
            th: Thresholds) -> list[np.ndarray]:
    """The model's value of each table (the greatest over its drivers), all of one cell."""
    cell = tables[0].drivers[0][0].cell
    sub, circuit = model.cell(cell, tables[0].drivers[0][0].output)
    grids: dict[tuple, list] = {}
    for td in tables:
        key = (tuple(td.table.index_1), tuple(td.table.index_2))
        for arc, edge in td.drivers:
            if (arc, edge) not in grids.setdefault(key, []):
                grids[key].append((arc, edge))
    solved = {}
    for (slews, loads), pairs in grids.items():
        reqs = [Request(arc, edge, coeff) for arc, edge in pairs]
        for pair, res in zip(pairs, solve_requests(circuit, sub, model.sets, reqs, vdd, slews, loads, th)):
            solved[(slews, loads, pair)] = res
    out = []
    for td in tables:
        key = (tuple(td.table.index_1), tuple(td.table.index_2))
        out.append(np.max([solved[(*key, pair)][td.quantity] for pair in td.drivers], axis=0))
    return out


def log_residuals(predicted: list[np.ndarray], tables: list[TableData]) -> np.ndarray:
    """ln(predicted / measured) at every used point; a prediction at or below zero counts as a
    thousandth of the measured value."""
    parts = []
    for p, td in zip(predicted, tables):
        m = np.asarray(td.table.values, dtype=float)[td.used]
        parts.append(np.log(np.maximum(p[td.used], 1e-3 * m) / m))
    return np.concatenate(parts)


def gate_matters(model: NodeModel, cell: str, output: str) -> bool:
    """Whether a free node of the cell drives a gate (the gate coefficient then acts)."""
    _, circuit = model.cell(cell, output)
    n = len(circuit.nodes)
    return bool(np.any(capacitance_parts(circuit)[2][:n] > 0))


def fit_tables(model: NodeModel, cell: str, pin: str, tables: list[TableData], vdd: float,
               th: Thresholds) -> PinFit:
    """The coefficients whose predictions of the tables have the least sum of squared log errors
    at the used points (the gate coefficient only where a free node drives a gate)."""
    output = tables[0].drivers[0][0].output
    names = Coefficients.NAMES if gate_matters(model, cell, output) else Coefficients.NAMES[:2]

    def coeff(x: np.ndarray) -> np.ndarray:
        out = np.zeros(3)
        out[:len(x)] = np.exp(x)
        return out

    def residuals(x: np.ndarray) -> np.ndarray:
        return log_residuals(predict(model, tables, coeff(x), vdd, th), tables)

    x0 = np.log(np.array(START[:len(names)]))
    sol = least_squares(residuals, x0, diff_step=DIFF_STEP, max_nfev=FIT_STEPS)
    best = coeff(sol.x)
    errors = relative_errors(*_flat(predict(model, tables, best, vdd, th), tables))
    return PinFit(cell, pin, Coefficients.of(best, f"{cell}/{pin}"), tuple(names), greatest(errors),
                  float(np.median(errors)), int(errors.size), [_table_entry(td) for td in tables],
                  worst_at(tables, int(np.argmax(errors))))


def worst_at(tables: list[TableData], k: int) -> dict:
    """The table and point of the k-th used point (the order of _flat)."""
    for td in tables:
        where = np.argwhere(td.used)
        if k < len(where):
            i, j = where[k]
            return dict(group=td.group, table=td.kind, slew=float(td.table.index_1[i]),
                        load=float(td.table.index_2[j]))
        k -= len(where)
    raise FitError(f"point {k} lies past the tables' used points")


def fit_pin(model: NodeModel, lib: Library, cell: str, pin: str, th: Thresholds) -> PinFit:
    return fit_tables(model, cell, pin, pin_tables(lib, cell, pin), float(lib.nom_voltage), th)


def _flat(predicted: list[np.ndarray], tables: list[TableData]) -> tuple[np.ndarray, np.ndarray]:
    p = np.concatenate([x[td.used] for x, td in zip(predicted, tables)])
    m = np.concatenate([np.asarray(td.table.values, dtype=float)[td.used] for td in tables])
    return p, m


def _table_entry(td: TableData) -> dict:
    left = np.argwhere(~td.used)
    return dict(group=td.group, table=td.kind, points=int(td.used.sum()), of=int(td.used.size),
                left_out=[[int(i), int(j)] for i, j in left])


def _fit_one(args) -> PinFit:
    nodes, lib, cell, pin, th = args
    return fit_pin(nodes, lib, cell, pin, th)


def fit_capacitances(model, netlist, library, th: Thresholds, cells=None, pins=None, jobs: int = 1) -> FitRecord:
    """Every (cell, pin) of the library (or of the cells named; pins: only these (cell, pin)
    pairs), fitted on its tables, the pins shared among `jobs` worker processes (the fits are the
    same whatever the count); model: a scale Model, DeviceSets or NodeModel; library: a path or a
    Library."""
    lib = library if isinstance(library, Library) else _read(Path(library))
    if lib.nom_voltage is None:
        raise FitError(f"{lib.source}: no nom_voltage")
    nodes = model if isinstance(model, NodeModel) else NodeModel(model, netlist, {})
    names = list(lib.cells) if cells is None else list(cells)
    todo = []
    for cell in names:
        if cell not in lib.cells:
            raise FitError(f"{lib.source}: no cell {cell}; it holds {sorted(lib.cells)}")
        for pin in [p.name for p in lib.cells[cell].pins.values() if p.direction == "input"]:
            if pins is None or (cell, pin) in pins:
                todo.append((nodes, lib, cell, pin, th))
    if not todo:
        raise FitError(f"{lib.source}: no pin to fit among cells {names} and pins {pins}")
    with bar(len(todo), "capacitance fit", "pin") as meter:
        if jobs <= 1 or len(todo) == 1:
            fits = [_counted(_fit_one(t), meter) for t in todo]
        else:
            with ProcessPoolExecutor(max_workers=min(jobs, len(todo))) as pool:
                fits = [_counted(f, meter) for f in pool.map(_fit_one, todo)]
    return FitRecord(str(lib.source), float(lib.nom_voltage), fits)


def _counted(fit: PinFit, meter) -> PinFit:
    meter.update(1)
    return fit


def _read(path: Path) -> Library:
    if not path.is_file():
        raise FitError(f"library missing: {path}")
    try:
        return read_library(path)
    except (LibertyError, ValueError) as exc:
        raise FitError(f"{path}: cannot read the library: {exc}") from None


# --- the record's files ------------------------------------------------------------------------------

def read_record(path: Path) -> dict:
    """A fit record written as JSON; a missing or garbled file is refused naming it."""
    import json
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FitError(f"fit record missing: {path}") from None
    except (OSError, ValueError) as exc:
        raise FitError(f"{path}: cannot read the fit record: {exc}") from None
    coefficients_of_record(record, str(path))
    return record


def load_node_model(params_path: Path, netlist: Path, record_path: Path) -> NodeModel:
    """The node model of a parameter file (models.scale.load_model: a missing or garbled file is
    refused naming it) and a fit record file."""
    from .scale import load_model
    model, _ = load_model(Path(params_path), Path(netlist))
    return NodeModel.from_record(model, netlist, read_record(Path(record_path)), str(record_path))
