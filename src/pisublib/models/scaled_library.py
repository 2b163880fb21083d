"""scale's written library: every timing group of the reference's cells, its tables solved at the
supply by the node model (models.node_model).

A reference cell's timing groups are read by Liberty's meaning (characterize.arcs.states_of_group)
and each is written one of two ways (GroupScale):
- a group over its own states (a `when` group, the only state of its pin, or states that share a
  drive network with no `when` groups of their own, as mux2 A0 over A1): each state's tables solved
  by the node model, at each point the greatest of its states, as characterisation writes it;
- a group whose states each have a `when` group of their own (xor2's and mux2 S's non_unate
  groups, a21oi B1's unconditioned one): at each point the greatest of those groups' tables.
Each family of cells (one reference template each) keeps the reference's load index and its
input transitions times the model's factor (models.scale.slew_factor); a cell's load floor
(min_capacitance) is inserted into its family's load index.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pisublib.characterize.arcs import ArcError, TimingArc, states_of_group
from pisublib.characterize.corner import Corner
from pisublib.characterize.grid import Grid
from pisublib.characterize.measure import ramp_full_time
from pisublib.kit.functions import FunctionError
from pisublib.liberty.data import ArcData, CellData, LibraryData, OperatingPoint, PinData, TableData, without_arcs
from pisublib.liberty.library import Library, Timing

from . import stack
from .node_model import NodeModel, NodeModelError
from .scale import (EDGES, PROJECT_PREFIX, QUANTITIES, ArcModel, Domain, Model, Reference, ScaleError, _supply,
                    output_pins, project_corner, scale_domain, slew_factor, table_kind)

FLOOR_DEPTH = 4       # the floor's probe loads: each interval of the load index split 2**4 times, geometrically
# The floor's margin, in volts: a delay at the largest input transition at least FLOOR_MARGIN / VDD
# of the input ramp's full time, the time the ramp takes to cross FLOOR_MARGIN. The model's error
# at slow inputs is a shift of its switching point, about constant in volts (the extracted
# currents' error); where the delay is near zero that shift is all of it. Measured on the leave-out
# check's rows at 0.20-0.28 V (runs of 2026-12-18 on the branch of issue 16, floors where the
# model's delays turn positive and then at 0.05 of the ramp): every delay miss (5 % or 2 ps) lay
# where the model's delay was below 0.086 of the ramp at 0.20 V, 0.074 at 0.22 V and 0.068 at
# 0.23 V, that is below 15.6 to 17.2 mV of the ramp; 20 mV keeps a margin over those.
FLOOR_MARGIN = 0.020


@dataclass(frozen=True)
class GroupScale:
    """How one timing group of a reference cell is written: by its states, each solved by the node
    model (models: their arc models, which also give each state's arc class), or as the worst of
    other groups (parts: their (pin, when))."""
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
    """What scale decided for one cell: its load floor (F), or why the cell was left out."""
    cell: str
    floor: float | None
    reason: str = ""
    grid: Grid | None = None


def floor_probe_loads(loads: tuple[float, ...]) -> np.ndarray:
    """Every load of the index and, in each interval, its geometric subdivision FLOOR_DEPTH levels deep."""
    out = [loads[0]]
    for lo, hi in zip(loads, loads[1:]):
        steps = 2 ** FLOOR_DEPTH
        out += [lo * (hi / lo) ** (k / steps) for k in range(1, steps)] + [hi]
    return np.asarray(out, dtype=float)


def positive_from(delays: np.ndarray) -> int:
    """Index of the first entry from which every entry is positive (len(delays) when the last is not)."""
    bad = np.flatnonzero(~(delays > 0))
    return int(bad[-1]) + 1 if bad.size else 0


def solve_states(nodes: NodeModel, groups: list[GroupScale], vdd: float, slews, loads,
                 th) -> dict[tuple, dict[str, np.ndarray]]:
    """(state, output edge) -> its tables, for every state of the groups written from their own
    states: one call of the node model for them all (it solves each cell's in one batch)."""
    models = {am.arc: am for gs in groups for am in gs.models}
    keys = [(arc, e) for arc in models for e in EDGES]
    solved = nodes.tables_many([(arc, models[arc].in_edge(e)) for arc, e in keys], vdd,
                               np.asarray(slews, dtype=float), np.asarray(loads, dtype=float), th)
    return dict(zip(keys, solved))


def _floor_starts(nodes: NodeModel, carried: list[GroupScale], vdd: float, slew: float, loads: np.ndarray,
                  th) -> tuple[list[int], list[int]]:
    """For every state and output edge of the carried groups: the index of loads from which its delay
    at the input transition slew is at least FLOOR_MARGIN / VDD of the ramp's full time, and the
    index from which it is positive."""
    models = {am.arc: am for gs in carried for am in gs.models}
    solved = solve_states(nodes, carried, vdd, [slew], loads, th)
    margins, signs = [], []
    for (arc, out_edge), t in solved.items():
        ramp = ramp_full_time(slew, models[arc].in_edge(out_edge), th)
        margins.append(positive_from(t["delay"][0] - FLOOR_MARGIN / vdd * ramp))
        signs.append(positive_from(t["delay"][0]))
    return margins, signs


def model_floor(nodes: NodeModel, carried: list[GroupScale], vdd: float, grid: Grid, th) -> float | None:
    """Where the model's delays change sign (the rule of the directly characterised libraries,
    characterize.domain), with the margin the model's error there needs, decided from the model with
    no run at the supply: the least probe load from which, at the largest input transition, the
    delay of every state of every carried group, on both output edges, is at least FLOOR_MARGIN
    / VDD times the input ramp's full time, at that load and all larger ones. A state and edge whose
    delay never reaches the margin inside the index does not set the margin's floor (the leave-out
    check judges it); every delay of every state must still be positive from the floor up (the
    directly characterised libraries' rule), so when none reaches the margin the floor is where every
    delay turns positive. The probe loads are the index's, then the interval below the first that
    qualifies split 2**FLOOR_DEPTH times (floor_probe_loads). None when not even the largest load
    qualifies."""
    slew, index = grid.slews[-1], np.asarray(grid.loads, dtype=float)
    margins, signs = _floor_starts(nodes, carried, vdd, slew, index, th)
    setting = [i for i, k in enumerate(margins) if k < len(index)]     # the states that reach the margin
    starts = [margins[i] for i in setting] + signs
    k = max(starts, default=0)
    if k >= len(index):
        return None
    if k == 0:
        return float(index[0])
    fine = floor_probe_loads((float(index[k - 1]), float(index[k])))
    margins, signs = _floor_starts(nodes, carried, vdd, slew, fine, th)
    starts = [margins[i] for i in setting] + signs
    return float(fine[min(max(starts, default=0), len(fine) - 1)])


def _input_pin(ref: Reference, cell: str, pin: str, max_transition: float) -> PinData:
    p = ref.lib.cells[cell].pins[pin]
    return PinData(pin, "input", capacitance=p.capacitance, rise_capacitance=p.rise_capacitance,
                   fall_capacitance=p.fall_capacitance, max_transition=max_transition)


def _state_tables(solved: dict, gs: GroupScale) -> dict[str, np.ndarray]:
    """Every table of a group over its own states: the greatest of its states' at each point."""
    return {table_kind(q, e): np.max(np.stack([solved[(am.arc, e)][q] for am in gs.models]), axis=0)
            for e in EDGES for q in QUANTITIES}


def group_arcs(nodes: NodeModel, groups: list[GroupScale], vdd: float, grid: Grid, th) -> list[ArcData]:
    """Each group's ArcData, in the groups' order: groups over their own states solved first (all
    their states in one call), then each worst of parts as the greatest of its parts at each point."""
    own = [gs for gs in groups if gs.models]
    solved_states = solve_states(nodes, own, vdd, grid.slews, grid.loads, th)
    solved = {gs.key: _state_tables(solved_states, gs) for gs in own}
    out = []
    for gs in groups:
        if gs.models:
            tables = solved[gs.key]
        else:
            missing = [p for p in gs.parts if p not in solved]
            if missing:
                raise ScaleError(f"{gs.group.label}: its when groups {missing} are not in the cell")
            tables = {kind: np.max(np.stack([solved[p][kind] for p in gs.parts]), axis=0)
                      for kind in solved[gs.parts[0]]}
        out.append(ArcData(gs.timing.related_pin, gs.timing.timing_sense, gs.timing.timing_type,
                           {k: TableData(grid.template, list(grid.slews), list(grid.loads), v.tolist())
                            for k, v in tables.items()}, gs.group.when))
    return out


def cell_floor(model: Model, nodes: NodeModel, ref: Reference, cell_name: str, vdd: float, grid: Grid,
               th) -> CellScale:
    """The cell's groups and load floor on its family's grid, or why it is left out."""
    try:
        groups = cell_groups(model, ref.lib.cells[cell_name])
        floor = model_floor(nodes, [gs for gs in groups if gs.models], vdd, grid, th)
    except (stack.ModelError, NodeModelError, ScaleError) as exc:
        return CellScale(cell_name, None, str(exc), grid)
    if floor is None:
        return CellScale(cell_name, None, "no load of the index from which every delay at the largest input "
                                          "transition is positive and every state's delay that reaches the "
                                          f"margin ({FLOOR_MARGIN * 1e3:g} mV of its input ramp) stays past it",
                         grid)
    return CellScale(cell_name, floor, "", grid)


def scaled_cell(model: Model, nodes: NodeModel, ref: Reference, decision: CellScale, vdd: float, grid: Grid,
                th) -> CellData:
    """The cell's data on its family's final grid (the floors inserted)."""
    top = ref.lib.cells[decision.cell]
    groups = cell_groups(model, top)
    out = output_pins(top)[0]
    inputs = [p.name for p in top.pins.values() if p.direction == "input"]
    pins = [_input_pin(ref, decision.cell, pin, grid.slews[-1]) for pin in inputs]
    pins.append(PinData(out.name, "output", function=out.function, max_capacitance=grid.loads[-1],
                        min_capacitance=decision.floor, arcs=group_arcs(nodes, groups, vdd, grid, th)))
    return CellData(decision.cell, top.area, pins)


def cell_template(lib: Library, cell: str):
    """The one template a reference cell's tables use."""
    names = {t.template for p in lib.cells[cell].pins.values() for g in p.timings for t in g.tables.values()}
    if len(names) != 1 or next(iter(names)) not in lib.templates:
        raise ScaleError(f"{lib.source}: cell {cell} uses templates {sorted(names)}; a reference cell uses one")
    return lib.templates[names.pop()]


def _family_suffix(template: str, ref_vdd: float) -> str:
    label = Corner(ref_vdd).label
    return template.split(f"_{label}", 1)[1] if f"_{label}" in template else ""


def base_grid(model: Model, ref: Reference, vdd: float, label: str, cell: str) -> Grid:
    """A cell's family grid before its floors: the reference's load index, and its input transitions
    times the model's factor from the reference's supply to vdd; named by size, supply and the
    reference template's family suffix."""
    tpl = cell_template(ref.lib, cell)
    factor = slew_factor(model, vdd, ref.vdd)
    slews = tuple(float(s) * factor for s in tpl.index_1)
    loads = tuple(float(c) for c in tpl.index_2)
    name = f"TIMING_DELAY_{len(slews)}x{{}}_{label}{_family_suffix(tpl.name, ref.vdd)}"
    return Grid(name, slews, loads, factor)


def with_floors(grid: Grid, floors: list[float]) -> Grid:
    """The grid with every floor above its first load inserted into the load index; the template
    named by the final index size."""
    loads = sorted(set(grid.loads) | {f for f in floors if f > grid.loads[0] * (1 + 1e-9)
                                       and all(abs(f - c) > 1e-9 * c for c in grid.loads)})
    return Grid(grid.template.format(len(loads)), grid.slews, tuple(loads), grid.slew_factor)


@dataclass
class ScaleResult:
    data: LibraryData
    cells: list[CellScale]
    factor: float
    grids: dict[str, Grid]            # template name -> grid
    domain: Domain
    reference: str                    # the library the node capacitances were fitted on

    def record(self) -> dict:
        return dict(library=self.data.name, vdd=self.data.corner.voltage, slew_factor=self.factor,
                    reference=self.reference,
                    grids=[dict(template=g.template, slews=list(g.slews), loads=list(g.loads))
                           for g in self.grids.values()],
                    domain=dict(lo=self.domain.lo, hi=self.domain.hi, reasons=list(self.domain.reasons)),
                    cells=[dict(cell=c.cell, template=c.grid.template if c.grid else None, floor=c.floor,
                                left_out=c.floor is None, reason=c.reason) for c in self.cells])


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


def scaled_comment(ref: Reference, params_path: Path, corner: str, vdd: float, factor: float) -> str:
    return (f"{PROJECT_PREFIX} scaled by pisublib scale to {vdd:g} V, cornerMOSlv {corner}: each arc state's "
            f"node equations (every transistor of the plain kit netlist with the sub-threshold current of "
            f"{Path(params_path).name}, the node capacitances fitted on this project's {ref.vdd:g} V library) "
            f"solved in time with an input ramp; a group over several states is their greatest at each point; "
            f"input-transition index = the {ref.vdd:g} V library's times {factor:.6g} (the model's tau ratio of "
            "sg13g2_inv_1); min_capacitance on an output is the least load from which every delay the model "
            f"gives at the largest input transition is at least the time its input ramp takes to cross "
            f"{FLOOR_MARGIN * 1e3:g} mV; input pin capacitances are the "
            f"{ref.vdd:g} V library's")


def fitted_reference(refs: list[Reference], vdd: float) -> Reference:
    """The reference whose supply is nearest vdd (the one the capacitances were fitted on when there is one)."""
    return min(refs, key=lambda r: (abs(r.vdd - vdd), r.vdd))


def scale_library(model: Model, nodes: NodeModel, params: dict, params_path: Path, nominal: Library,
                  refs: list[Reference], vdd: float, th,
                  left_out: set[tuple[str, str, str, str]] = frozenset()) -> ScaleResult:
    """The written form at vdd; left_out: (cell, related pin, when or '', output edge) not written."""
    corner = check_inputs(nominal, params, refs)
    ref = fitted_reference(refs, vdd)
    domain = scale_domain(model, ref.lib.cells)
    domain.check(vdd)
    point = Corner(vdd, corner, nominal.nom_temperature)
    bases = {name: base_grid(model, ref, vdd, point.label, name) for name in ref.lib.cells}
    decisions = [cell_floor(model, nodes, ref, name, vdd, bases[name], th) for name in ref.lib.cells]
    grids: dict[str, Grid] = {}
    for d in decisions:
        family = [e.floor for e in decisions if bases[e.cell].template == bases[d.cell].template and e.floor]
        d.grid = with_floors(bases[d.cell], family)
        grids.setdefault(d.grid.template, d.grid)
    cells = []
    for d in decisions:
        if d.floor is None:
            continue
        try:
            cells.append(scaled_cell(model, nodes, ref, d, vdd, d.grid, th))
        except (stack.ModelError, NodeModelError) as exc:
            d.floor, d.reason = None, str(exc)
    factors = {g.slew_factor for g in grids.values()}
    if len(factors) != 1:
        raise ScaleError(f"the cells' grids carry different input-transition factors {sorted(factors)}")
    factor = factors.pop()
    lib = LibraryData(point.liberty_name, OperatingPoint(point.liberty_name, 1.0, point.temperature, vdd), cells,
                      scaled_comment(ref, params_path, corner, vdd, factor))
    return ScaleResult(without_arcs(lib, set(left_out)), decisions, factor, grids, domain, str(ref.lib.source))


def expected_keys(refs: list[Reference]) -> set[tuple[str, str, str, str]]:
    """(cell, pin, when, output edge) of every timing group of the references' cells."""
    return {(c.name, g.pin, g.when or "", e) for c in refs[-1].lib.cells.values()
            for g, _ in read_groups(c) for e in EDGES}
