"""The points the study runs: every input arc at two points of its declared domain, at two supplies.

An input arc is one sweep of the directly characterised library's record (build/results/<library>.json,
'sweeps'): cell, related pin, the side inputs' state (its `when`) and the input edge; 42 for the seven
cells of the characterised libraries. Each arc is run at
- the directly characterised supply (0.30 V), on the grid of the cell's tables in that library;
- the scaled sample's supply (0.25 V), on the grid of the cell's tables in the library scale wrote
  there (models.scaled_library: its family's grid, the reference's input transitions times scale's
  factor, the family's load floors inserted). Without that library, or for a cell it left out, the
  grid is models.scaled_library.base_grid: the 0.30 V library's family grid with its input
  transitions times the factor scale uses (models.scale.slew_factor), no floors inserted; the
  point's grid_source says which.
On each grid two nodes of the arc's declared domain (DOMAIN_NODES): the middle one (the middle index
of input transition and of load; (n - 1) // 2, the lower of the two middle entries of an even index)
and the fast-input, heavy-load one (the first input transition, the last load), where the output's
current-driven part of the delay dominates. The declared domain's loads are the grid's loads from
the cell's declared min_capacitance up (the library's load floor, below which its delays change
sign or the model misses; scale's floors at 0.25 V lie above the middle of some cells' whole load
index: 30 fF for sg13g2_inv_1 in the 0.25 V candidate library scale-check wrote in the build of
issue 16 on 2026-12-18), so the middle load is the middle of those; a grid without a declared floor
(the base grid) keeps all its loads.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from pisublib.characterize.arcs import Arc, condition_text
from pisublib.characterize.corner import Corner
from pisublib.characterize.grid import Grid
from pisublib.liberty.library import Library
from pisublib.models import scale, scaled_library

DOMAIN_NODES = ("middle", "fast_heavy")
DIRECT_SUPPLY = 0.30          # V: the directly characterised library's
SCALED_SUPPLY = 0.25          # V: the scaled sample's (the Makefile's SCALE_SAMPLE)


class PointsError(ValueError):
    """A record, library or grid the study's points cannot be read from."""


@dataclass(frozen=True)
class InputArc:
    """One sweep of the record: an arc state and its input edge."""
    arc: Arc
    in_edge: str

    @property
    def when(self) -> str:
        """The side inputs' state as a Liberty condition ('' for a cell with one input)."""
        return condition_text(self.arc.side) if self.arc.side else ""

    @property
    def label(self) -> str:
        return f"{self.arc.cell} {self.arc.pin}{' when ' + self.when if self.when else ''} {self.in_edge}"


@dataclass(frozen=True)
class StudyPoint:
    """One arc at one supply and one node of its grid."""
    arc: InputArc
    vdd: float
    node: str                  # one of DOMAIN_NODES
    slew: float                # s
    load: float                # F
    grid_source: str           # the library whose grid it is, or how the grid was made

    @property
    def cell(self) -> str:
        return self.arc.arc.cell

    @property
    def label(self) -> str:
        return (f"{self.arc.label} at {self.vdd:g} V, {self.node} node (input transition {self.slew:.4g} s, "
                f"load {self.load:.4g} F)")


def read_record(path: Path) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PointsError(f"library record missing: {path}") from None
    except (OSError, json.JSONDecodeError) as exc:
        raise PointsError(f"{path}: cannot read the library record: {exc}") from None
    if not isinstance(data, dict) or not isinstance(data.get("sweeps"), list) or not data["sweeps"]:
        raise PointsError(f"{path}: no sweeps in the library record")
    return data


def input_arcs(record: dict, where: str) -> list[InputArc]:
    """Every sweep of the record as an input arc, in the record's order; a sweep twice is refused."""
    found = []
    for n, s in enumerate(record["sweeps"]):
        try:
            side = tuple((str(k), bool(v)) for k, v in s["side"].items())
            arc = InputArc(Arc(s["cell"], s["pin"], s["output"], side, s["sense"]), s["in_edge"])
        except (KeyError, TypeError, AttributeError) as exc:
            raise PointsError(f"{where}: sweep {n} lacks {exc}") from None
        if arc.in_edge not in ("rise", "fall") or arc.arc.sense not in ("positive_unate", "negative_unate"):
            raise PointsError(f"{where}: sweep {n} ({arc.label}): edge {arc.in_edge!r} or sense "
                              f"{arc.arc.sense!r} unknown")
        if arc in found:
            raise PointsError(f"{where}: sweep {n} ({arc.label}) is in the record twice")
        found.append(arc)
    return found


def library_grid(lib: Library, cell: str) -> Grid:
    """The grid of a cell's tables in a library (the one template its tables use), in SI."""
    try:
        tpl = scaled_library.cell_template(lib, cell)
    except (scale.ScaleError, KeyError) as exc:
        raise PointsError(f"{lib.source}: {cell}: {exc}") from None
    if len(tpl.index_1) < 2 or len(tpl.index_2) < 2:
        raise PointsError(f"{lib.source}: {cell}: template {tpl.name} is not a two-axis grid")
    return Grid(tpl.name, tuple(float(v) for v in tpl.index_1), tuple(float(v) for v in tpl.index_2))


def scaled_base_grid(model: scale.Model, reference: Library, vdd: float, cell: str) -> Grid:
    """The 0.30 V (reference) library's family grid of a cell with its input transitions times the
    factor scale uses to vdd (scaled_library.base_grid: no floors inserted)."""
    if reference.nom_voltage is None:
        raise PointsError(f"{reference.source}: no nom_voltage")
    ref = scale.Reference(reference.nom_voltage, reference)
    return scaled_library.base_grid(model, ref, vdd, Corner(vdd).label, cell)


def declared_loads(grid: Grid, floor: float | None) -> tuple[float, ...]:
    """The grid's loads from the declared floor up (all of them without a floor)."""
    loads = grid.loads if floor is None else tuple(c for c in grid.loads if c >= floor * (1 - 1e-9))
    if not loads:
        raise PointsError(f"grid {grid.template}: no load at or above the declared min_capacitance {floor:.4g} F")
    return loads


def domain_nodes(grid: Grid, floor: float | None = None) -> dict[str, tuple[float, float]]:
    """node name -> (input transition, load): the middle node and the fast-input, heavy-load node of
    the grid's part from the declared floor up."""
    loads = declared_loads(grid, floor)
    middle = (grid.slews[(len(grid.slews) - 1) // 2], loads[(len(loads) - 1) // 2])
    return {"middle": middle, "fast_heavy": (grid.slews[0], loads[-1])}


def declared_floor(lib: Library | None, cell: str) -> float | None:
    """The min_capacitance the library declares on the cell's output (None: none declared)."""
    if lib is None or cell not in lib.cells:
        return None
    floors = [p.min_capacitance for p in lib.cells[cell].pins.values()
              if p.direction == "output" and p.min_capacitance is not None]
    return max(floors) if floors else None


def arc_points(arc: InputArc, vdd: float, grid: Grid, source: str, floor: float | None) -> list[StudyPoint]:
    try:
        nodes = domain_nodes(grid, floor)
    except PointsError as exc:
        raise PointsError(f"{arc.label} at {vdd:g} V ({source}): {exc}") from None
    return [StudyPoint(arc, vdd, node, slew, load, source) for node, (slew, load) in nodes.items()]


@dataclass(frozen=True)
class SupplyGrids:
    """Where one supply's grids come from: a library (cells it holds) and, for the others, a
    function of the cell (None: every cell must be in the library)."""
    vdd: float
    library: Library | None
    fallback: object = None            # Callable[[str], Grid] | None
    fallback_source: str = ""

    def grid(self, cell: str) -> tuple[Grid, str, float | None]:
        if self.library is not None and cell in self.library.cells:
            return library_grid(self.library, cell), str(self.library.source), declared_floor(self.library, cell)
        if self.fallback is None:
            where = self.library.source if self.library is not None else "no library"
            raise PointsError(f"{cell}: no grid at {self.vdd:g} V ({where} does not hold the cell)")
        return self.fallback(cell), self.fallback_source, None


def study_points(arcs: list[InputArc], supplies: list[SupplyGrids]) -> list[StudyPoint]:
    """Every arc at every supply and both domain nodes: supplies outer, then arcs in record order,
    then DOMAIN_NODES."""
    points = []
    for supply in supplies:
        grids: dict[str, tuple[Grid, str, float | None]] = {}
        for arc in arcs:
            cell = arc.arc.cell
            if cell not in grids:
                grids[cell] = supply.grid(cell)
            points.extend(arc_points(arc, supply.vdd, *grids[cell]))
    return points


def default_supplies(direct: Library, scaled: Library | None, model: scale.Model) -> list[SupplyGrids]:
    """The study's two supplies: the directly characterised library at its supply, and SCALED_SUPPLY
    on the scaled library's grids (base grids where it is missing or lacks a cell)."""
    if direct.nom_voltage is None or abs(direct.nom_voltage - DIRECT_SUPPLY) > 1e-9:
        raise PointsError(f"{direct.source}: supply {direct.nom_voltage} V, not the {DIRECT_SUPPLY:g} V library")
    if scaled is not None and (scaled.nom_voltage is None or abs(scaled.nom_voltage - SCALED_SUPPLY) > 1e-9):
        raise PointsError(f"{scaled.source}: supply {scaled.nom_voltage} V, not {SCALED_SUPPLY:g} V")
    source = (f"{direct.source} family grid, input transitions times scale's factor to {SCALED_SUPPLY:g} V "
              f"(models.scale.slew_factor; no floors inserted)")
    return [SupplyGrids(DIRECT_SUPPLY, direct),
            SupplyGrids(SCALED_SUPPLY, scaled, lambda cell: scaled_base_grid(model, direct, SCALED_SUPPLY, cell),
                        source)]
