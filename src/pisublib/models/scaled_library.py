"""scale's written library: every timing group of every reference cell carried to a supply.

A reference cell's timing groups are read by Liberty's meaning (characterize.arcs.states_of_group)
and each is carried one of three ways (GroupScale):
- a group of one state (a `when` group, or the only state of its pin): its own reference tables by
  that state's model (models.scale.reference_table);
- a group whose states each have a `when` group of their own (xor2's and mux2 S's non_unate
  groups, a21oi B1's unconditioned one): at each point the greatest of those groups' carried
  tables, as characterisation writes it;
- a group over states that share a drive network, with no `when` groups of their own (mux2 A0
  over A1): its own reference tables (the worst of its states at the references' supplies)
  carried by each state's model, at each point the greatest of them (their switching points
  differ a little: the off branch leaks below threshold).
Each family of cells (one reference template each) keeps its own grid.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pisublib.characterize.arcs import ArcError, TimingArc, states_of_group
from pisublib.characterize.corner import Corner
from pisublib.characterize.grid import Grid
from pisublib.kit.functions import FunctionError
from pisublib.liberty.data import ArcData, CellData, LibraryData, OperatingPoint, PinData, TableData, without_arcs
from pisublib.liberty.library import Library, Timing

from . import stack
from .scale import (EDGES, PROJECT_PREFIX, QUANTITIES, ArcModel, Domain, Model, Reference, ScaleError,
                    _supply, lagrange_weights, output_pins, project_corner, reference_table, reference_value,
                    scale_domain, slew_factor, switching_correction, table_kind)

MARGIN = 1.5          # a reference's first and last input transitions lie this far beyond the grid


@dataclass(frozen=True)
class GroupScale:
    """How one timing group of a reference cell is carried: by its states' models on its own
    reference tables (models), or as the worst of other groups (parts: their (pin, when))."""
    group: TimingArc
    timing: Timing
    models: tuple[ArcModel, ...]
    parts: tuple[tuple[str, str], ...] = ()

    @property
    def key(self) -> tuple[str, str]:
        return (self.group.pin, self.group.when or "")


def read_groups(cell) -> list[tuple[TimingArc, Timing]]:
    """Every timing group of a reference cell with the states it stands for."""
    out = output_pins(cell)[0]
    if not out.function:
        raise ScaleError(f"cell {cell.name}: scale needs an output with a function")
    inputs = [p.name for p in cell.pins.values() if p.direction == "input"]
    try:
        return [(states_of_group(cell.name, out.function, inputs, out.name, t.related_pin, t.timing_sense or "",
                                 t.when), t) for t in out.timings]
    except (ArcError, FunctionError) as exc:
        raise ScaleError(f"cell {cell.name}: {exc}") from exc


def cell_groups(model: Model, cell) -> list[GroupScale]:
    """Every timing group of a reference cell and how it is carried (the module's docstring)."""
    read = read_groups(cell)
    own = {g.states[0]: g for g, _ in read if len(g.states) == 1 and g.when is not None}
    found = []
    for g, t in read:
        if len(g.states) > 1 and all(s in own for s in g.states):
            found.append(GroupScale(g, t, (), tuple((own[s].pin, own[s].when or "") for s in g.states)))
        else:
            found.append(GroupScale(g, t, tuple(model.arc_model(s) for s in g.states)))
    return found


@dataclass
class CellScale:
    """What scale decided for one cell: the floor's load index, or why the cell was left out."""
    cell: str
    floor_index: int | None
    reason: str = ""
    grid: Grid | None = None


def _positive_at(model, refs, carried: list[GroupScale], vdd, slew, load, th) -> bool:
    """Every carried group's written delay, by each of its states' models, positive at (slew, load),
    and each reference's own prediction larger than the switching-point correction it carries there."""
    weights = lagrange_weights([r.vdd for r in refs], vdd)
    for gs in carried:
        for am in gs.models:
            for out_edge in EDGES:
                values = [reference_value(model, r, am, out_edge, "delay", vdd, slew, load, th, gs.key)
                          for r in refs]
                moved = [switching_correction(model, r, am, out_edge, vdd, slew, th) for r in refs]
                if any(v <= m for v, m in zip(values, moved)) or sum(w * v for w, v in zip(weights, values)) <= 0:
                    return False
    return True


def load_floor(model: Model, refs: list[Reference], carried: list[GroupScale], vdd: float, slews, loads,
               th) -> int | None:
    """Index of the least load from which, at the largest input transition, every carried group's
    written delay is positive and every reference's prediction of it exceeds the switching-point
    correction it carries, at that load and all larger ones; None when not even the largest load
    qualifies."""
    k = None
    for j in range(len(loads) - 1, -1, -1):
        if not _positive_at(model, refs, carried, vdd, slews[-1], loads[j], th):
            break
        k = j
    return k


def _interpolated(values: list[float | None], weights: list[float]) -> float | None:
    if any(v is None for v in values):
        return None
    return float(sum(w * v for w, v in zip(weights, values)))


def _input_pin(refs: list[Reference], cell: str, pin: str, weights: list[float], max_transition: float) -> PinData:
    pins = [r.lib.cells[cell].pins[pin] for r in refs]
    return PinData(pin, "input",
                   capacitance=_interpolated([p.capacitance for p in pins], weights),
                   rise_capacitance=_interpolated([p.rise_capacitance for p in pins], weights),
                   fall_capacitance=_interpolated([p.fall_capacitance for p in pins], weights),
                   max_transition=max_transition)


def _carried_tables(model, refs, gs: GroupScale, vdd, grid: Grid, th) -> dict[str, np.ndarray]:
    """Every table of a group carried by its states' models: the references' tables (their loads are
    the grid's) weighted as written_value weights them, the greatest of the states' at each point."""
    weights = lagrange_weights([r.vdd for r in refs], vdd)
    slews = np.asarray(grid.slews, dtype=float)

    def by(am: ArcModel, e: str, q: str) -> np.ndarray:
        return sum(w * reference_table(model, r, am, e, q, vdd, slews, th, gs.key) for w, r in zip(weights, refs))

    return {table_kind(q, e): np.max(np.stack([by(am, e, q) for am in gs.models]), axis=0)
            for e in EDGES for q in QUANTITIES}


def group_arcs(model, refs, groups: list[GroupScale], vdd, grid: Grid, th) -> list[ArcData]:
    """Each group's ArcData, in the groups' order: carried ones first computed, then each worst
    of parts as the greatest of its parts at each point."""
    carried = {gs.key: _carried_tables(model, refs, gs, vdd, grid, th) for gs in groups if gs.models}
    out = []
    for gs in groups:
        if gs.models:
            tables = carried[gs.key]
        else:
            missing = [p for p in gs.parts if p not in carried]
            if missing:
                raise ScaleError(f"{gs.group.label}: its when groups {missing} are not in the cell")
            tables = {kind: np.max(np.stack([carried[p][kind] for p in gs.parts]), axis=0)
                      for kind in carried[gs.parts[0]]}
        out.append(ArcData(gs.timing.related_pin, gs.timing.timing_sense, gs.timing.timing_type,
                           {k: TableData(grid.template, list(grid.slews), list(grid.loads), v.tolist())
                            for k, v in tables.items()}, gs.group.when))
    return out


def scaled_cell(model, refs, cell_name: str, vdd: float, grid: Grid, th) -> tuple[CellData | None, CellScale]:
    top = refs[-1].lib.cells[cell_name]
    try:
        groups = cell_groups(model, top)
        carried = [gs for gs in groups if gs.models]
        floor = load_floor(model, refs, carried, vdd, grid.slews, grid.loads, th)
    except (stack.ModelError, ScaleError) as exc:
        return None, CellScale(cell_name, None, str(exc), grid)
    if floor is None:
        return None, CellScale(cell_name, None, "no load of the index at which every delay at the "
                                                "largest input transition is positive", grid)
    out = output_pins(top)[0]
    weights = lagrange_weights([r.vdd for r in refs], vdd)
    inputs = [p.name for p in top.pins.values() if p.direction == "input"]
    pins = [_input_pin(refs, cell_name, pin, weights, grid.slews[-1]) for pin in inputs]
    pins.append(PinData(out.name, "output", function=out.function, max_capacitance=grid.loads[-1],
                        min_capacitance=grid.loads[floor], arcs=group_arcs(model, refs, groups, vdd, grid, th)))
    return CellData(cell_name, top.area, pins), CellScale(cell_name, floor, "", grid)


def cell_template(lib: Library, cell: str):
    """The one template a reference cell's tables use."""
    names = {t.template for p in lib.cells[cell].pins.values() for g in p.timings for t in g.tables.values()}
    if len(names) != 1 or next(iter(names)) not in lib.templates:
        raise ScaleError(f"{lib.source}: cell {cell} uses templates {sorted(names)}; a reference cell uses one")
    return lib.templates[names.pop()]


def _same_loads(refs: list[Reference], cell: str, loads: tuple[float, ...]) -> None:
    for r in refs:
        if tuple(float(c) for c in cell_template(r.lib, cell).index_2) != loads:
            raise ScaleError(f"{r.lib.source}: the references' load indices of {cell} differ; scale reads every "
                             "reference at the written grid's loads")


def _family_suffix(template: str, ref_vdd: float) -> str:
    label = Corner(ref_vdd).label
    return template.split(f"_{label}", 1)[1] if f"_{label}" in template else ""


def written_grid(model: Model, refs: list[Reference], vdd: float, label: str,
                 cell: str | None = None) -> tuple[Grid, float]:
    """A cell's written grid (the first cell when None): the top reference's grid of it without its two
    margin input transitions (one at each end, MARGIN beyond, so that a reference is read inside its
    grid when the model moves the input transition), the rest times the model's factor."""
    top = refs[-1]
    cell = cell or next(iter(top.lib.cells))
    tpl = cell_template(top.lib, cell)
    index = [float(s) for s in tpl.index_1]
    if len(index) < 4 or abs(index[1] / index[0] - MARGIN) > 1e-3 or abs(index[-1] / index[-2] - MARGIN) > 1e-3:
        raise ScaleError(f"{top.lib.source}: the reference's input-transition index has no margin values "
                         f"({MARGIN:g} times beyond each end)")
    factor = slew_factor(model, vdd, top.vdd)
    slews = tuple(s * factor for s in index[1:-1])
    loads = tuple(float(c) for c in tpl.index_2)
    _same_loads(refs, cell, loads)
    name = f"TIMING_DELAY_{len(slews)}x{len(loads)}_{label}{_family_suffix(tpl.name, top.vdd)}"
    return Grid(name, slews, loads, factor), factor


@dataclass
class ScaleResult:
    data: LibraryData
    cells: list[CellScale]
    factor: float
    grids: dict[str, Grid]            # template name -> grid
    domain: Domain

    def record(self) -> dict:
        return dict(library=self.data.name, vdd=self.data.corner.voltage, slew_factor=self.factor,
                    grids=[dict(template=g.template, slews=list(g.slews), loads=list(g.loads))
                           for g in self.grids.values()],
                    domain=dict(lo=self.domain.lo, hi=self.domain.hi, reasons=list(self.domain.reasons)),
                    cells=[dict(cell=c.cell, template=c.grid.template if c.grid else None,
                                floor=None if c.floor_index is None else c.grid.loads[c.floor_index],
                                left_out=c.floor_index is None, reason=c.reason) for c in self.cells])


def check_inputs(nominal: Library, params: dict, refs: list[Reference]) -> str:
    """The corner every input agrees on; a library the project did not write, another corner or
    another temperature is refused."""
    corner = project_corner(nominal, "nominal library")
    if params["corner"] != corner:
        raise ScaleError(f"the parameter file is of {params['corner']}, the nominal library of {corner}")
    temps = {float(params["temperature_c"]), nominal.nom_temperature} | {r.lib.nom_temperature for r in refs}
    if len(temps) != 1:
        raise ScaleError(f"the inputs are of different temperatures: {sorted(temps)}")
    if any(r.vdd >= _supply(nominal) for r in refs):
        raise ScaleError("every reference must lie below the nominal library's supply")
    return corner


def scaled_comment(refs: list[Reference], params_path: Path, corner: str, vdd: float, factor: float) -> str:
    supplies = ", ".join(f"{r.vdd:g}" for r in refs)
    return (f"{PROJECT_PREFIX} scaled by pisublib scale to {vdd:g} V, cornerMOSlv {corner}, from this "
            f"project's references at {supplies} V (plain kit netlists) and the sub-threshold parameters "
            f"of {Path(params_path).name}: each reference carried by tau = C VDD / I of the arc's class, "
            f"the switching point (delays) and the DC span (transitions), weights linear in VDD; a group "
            f"over states with when groups of their own is the greatest of those at each point; "
            f"input-transition index = the {refs[-1].vdd:g} V "
            f"reference's times {factor:.6g} (the model's tau ratio of sg13g2_inv_1); min_capacitance on an "
            "output is the least load from which every delay at the largest input transition is positive and "
            "larger than the switching-point correction each reference carries")


def scale_library(model: Model, params: dict, params_path: Path, nominal: Library, refs: list[Reference],
                  vdd: float, th, left_out: set[tuple[str, str, str, str]] = frozenset()) -> ScaleResult:
    """The written form at vdd; left_out: (cell, related pin, when or '', output edge) not written."""
    corner = check_inputs(nominal, params, refs)
    domain = scale_domain(model, refs)
    domain.check(vdd)
    point = Corner(vdd, corner, nominal.nom_temperature)
    cells, decisions, grids, factors = [], [], {}, set()
    for name in refs[-1].lib.cells:
        grid, factor = written_grid(model, refs, vdd, point.label, name)
        grids.setdefault(grid.template, grid)
        factors.add(factor)
        data, decision = scaled_cell(model, refs, name, vdd, grids[grid.template], th)
        decisions.append(decision)
        if data is not None:
            cells.append(data)
    if len(factors) != 1:
        raise ScaleError(f"the cells' grids carry different input-transition factors {sorted(factors)}")
    factor = factors.pop()
    lib = LibraryData(point.liberty_name, OperatingPoint(point.liberty_name, 1.0, point.temperature, vdd), cells,
                      scaled_comment(refs, params_path, corner, vdd, factor))
    return ScaleResult(without_arcs(lib, set(left_out)), decisions, factor, grids, domain)


def expected_keys(refs: list[Reference]) -> set[tuple[str, str, str, str]]:
    """(cell, pin, when, output edge) of every timing group of the references' cells."""
    return {(c.name, g.pin, g.when or "", e) for c in refs[-1].lib.cells.values()
            for g, _ in read_groups(c) for e in EDGES}
