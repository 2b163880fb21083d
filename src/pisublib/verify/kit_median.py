"""Kit median: a written library against the kit's shipped file of its own point.

Each library is judged against the shipped file of the point it was made at
(kit.header.SHIPPED_POINTS: typical 1.20 V and 1.50 V at 25 C, slow 1.08 V and
1.35 V at 125 C, fast 1.32 V and 1.65 V at -40 C), with the limit of the
netlist that made it: the specification's CI paragraph, "median error at most
10% (extracted netlists) or 25% (plain) against the kit's shipped timing
tables" (LIMITS). judge_at_point is the entry point: it reads the library,
finds its point (verify.library_point: its comment's cornerMOSlv section, its
nom_voltage and nom_temperature) and its netlist kind (its name), and judges
it; a library or shipped file that is missing, garbled or at no shipped point
fails, naming why.

For every cell of the written library, every timing group (keyed by output
pin, related_pin, timing_type and when) and each of cell_rise, cell_fall,
rise_transition and fall_transition, the written table is compared with the
shipped typical corner's table of the same cell, arc and type at the shipped
table's nodes (49 on the 7x7 template): relative error |ours - kit| / |kit|
at every node. The written template may hold more index values than the
shipped one (every shipped value kept, with values inserted between them);
the written rows and columns whose index values equal the shipped ones
(relative 1e-9, in SI) are taken exactly, with no interpolation.

Each table's own median over its shipped nodes must be at most the limit of
the library's netlist kind (25 % plain, 10 % extracted), so one table off by a
factor of 2 fails even when the others pass. The median over
every node of every table of one type (pooled over all cells and arcs) is
reported per type and held to the same limit.

Nothing is skipped: a cell, timing group, arc (related_pin) or table that is
in one library and not in the other, two timing groups with the same key, a
shipped index value missing from the written index (or matched by more than
one written value), timing senses that differ, a value that is not finite and
a `when` condition that cannot be read each fail the gate, naming what failed.
A timing group of the kit with a `when` condition that the written library
does not carry is not required, as long as the written library has an arc
from that related_pin on that output.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from pisublib.kit import header, paths
from pisublib.kit.functions import FunctionError, truth_table
from pisublib.liberty.library import Cell, Library, Table, Timing
from pisublib.liberty.reader import read_library
from pisublib.verify import library_point
from pisublib.verify.gates import Verdict, judge, median, worst

KIT_MEDIAN_LIMIT = 0.25      # the specification: median error at most 25 % for plain netlists
EXTRACTED_LIMIT = 0.10       # the specification: median error at most 10 % for extracted netlists
LIMITS = {"plain": KIT_MEDIAN_LIMIT, "extracted": EXTRACTED_LIMIT}
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
GRID_RTOL = 1e-9


def gate_name(kind: str = "plain") -> str:
    """e.g. 'kit median (plain netlists, 25 %)'."""
    if kind not in LIMITS:
        raise ValueError(f"unknown netlist kind {kind!r}; valid: {', '.join(LIMITS)}")
    return f"kit median ({kind} netlists, {LIMITS[kind] * 100:g} %)"


GATE = gate_name("plain")


@dataclass(frozen=True)
class Row:
    """One table of one timing group: the relative error at each shipped node, or the problem that stops it."""
    cell: str
    output: str
    related_pin: str
    when: str | None
    kind: str
    errors: tuple[float, ...]          # |ours - kit| / |kit|, row-major over the shipped (index_1, index_2)
    problem: str | None = None

    @property
    def label(self) -> str:
        cond = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.related_pin}->{self.output}{cond} {self.kind}"

    @property
    def median(self) -> float:
        """The table's own median error over the shipped nodes (judged); NaN when the table has a problem."""
        if self.problem or not self.errors:
            return math.nan
        return median(list(self.errors))


@dataclass(frozen=True)
class KindMedian:
    """The per-type figure of the report: the median over every node of every table of one type."""
    kind: str
    median: float
    tables: int
    points: int

    @property
    def label(self) -> str:
        return self.kind


class WhenError(ValueError):
    """A `when` condition that cannot be read as a function of the cell's inputs."""


def _when_key(when: str | None, inputs: list[str]) -> object:
    """A when condition by its truth table over the cell's inputs (so 'A&!B' matches 'A * B\\'')."""
    if when is None:
        return None
    try:
        table = truth_table(when, sorted(inputs))
    except FunctionError as exc:
        raise WhenError(f"when condition {when!r} cannot be read: {exc}") from None
    return tuple(sorted(table.items()))


@dataclass
class _Groups:
    """A cell's timing groups by (output, related_pin, timing_type, when key); its arcs; its problems."""
    found: dict[tuple, tuple[str, Timing]]
    arcs: set[tuple[str, str]]
    problems: list[str]


def _groups(cell: Cell) -> _Groups:
    inputs = [p.name for p in cell.pins.values() if p.direction == "input"]
    groups = _Groups({}, set(), [])
    for pin in cell.pins.values():
        for t in pin.timings:
            groups.arcs.add((pin.name, t.related_pin))
            try:
                key = (pin.name, t.related_pin, t.timing_type, _when_key(t.when, inputs))
            except WhenError as exc:
                groups.problems.append(f"{cell.name} {t.related_pin}->{pin.name}: {exc}")
                continue
            if key in groups.found:
                groups.problems.append(f"{cell.name} {t.related_pin}->{pin.name} ({t.timing_type}, "
                                       f"when {t.when}) appears twice")
            groups.found[key] = (pin.name, t)
    return groups


def _problem_rows(cell: str, output: str, related: str, when: str | None, problem: str) -> list[Row]:
    return [Row(cell, output, related, when, kind, (), problem) for kind in TABLE_KINDS]


class NodeError(ValueError):
    """The written table does not hold the shipped table's nodes."""


def shipped_positions(written: np.ndarray, shipped: np.ndarray, name: str) -> list[int]:
    """Position in the written index of each shipped index value (relative GRID_RTOL, in SI).

    Raises NodeError naming the shipped value when it is missing from the written index, matched by
    more than one written value, or out of order there."""
    if len(shipped) == 0 or len(written) == 0:
        raise NodeError(f"{name} is empty: ours {list(written)}, kit {list(shipped)}")
    positions = []
    for value in shipped:
        hits = np.flatnonzero(np.isclose(written, value, rtol=GRID_RTOL, atol=0.0))
        if len(hits) == 0:
            raise NodeError(f"{name} differs: the shipped value {value:.9g} is not in the written "
                            f"{name} {list(written)}")
        if len(hits) > 1:
            raise NodeError(f"{name}: the shipped value {value:.9g} matches {len(hits)} written values")
        positions.append(int(hits[0]))
    if positions != sorted(positions):
        raise NodeError(f"{name}: the shipped values lie out of order in the written {name} {list(written)}")
    return positions


def shipped_node_values(ours: Table, kit: Table) -> np.ndarray:
    """The written table's values at the shipped table's nodes (no interpolation)."""
    for table, side in ((ours, "ours"), (kit, "kit")):
        if table.values.shape != (len(table.index_1), len(table.index_2)):
            raise NodeError(f"values shape {table.values.shape} of {side} does not match its index sizes "
                            f"{len(table.index_1)} x {len(table.index_2)}")
    rows = shipped_positions(ours.index_1, kit.index_1, "index_1")
    cols = shipped_positions(ours.index_2, kit.index_2, "index_2")
    return ours.values[np.ix_(rows, cols)]


def table_row(cell: str, output: str, timing: Timing, kit_timing: Timing, kind: str) -> Row:
    where = (cell, output, timing.related_pin, timing.when, kind)
    ours, kit = timing.tables.get(kind), kit_timing.tables.get(kind)
    if ours is None or kit is None:
        side = "the written library" if ours is None else "the kit"
        return Row(*where, (), f"no {kind} table in {side}")
    try:
        at_nodes = shipped_node_values(ours, kit)
    except NodeError as exc:
        return Row(*where, (), str(exc))
    with np.errstate(divide="ignore", invalid="ignore"):
        errors = np.abs(at_nodes - kit.values) / np.abs(kit.values)
    problem = None
    if not (np.all(np.isfinite(ours.values)) and np.all(np.isfinite(kit.values))):
        problem = "a value is not finite"
    elif not np.all(np.isfinite(errors)):
        problem = "a kit value is zero: relative error undefined"
    return Row(*where, tuple(float(e) for e in errors.ravel()), problem)


def _timing_rows(cell: str, output: str, timing: Timing, kit_timing: Timing) -> list[Row]:
    if timing.timing_sense != kit_timing.timing_sense:
        return _problem_rows(cell, output, timing.related_pin, timing.when,
                             f"timing_sense {timing.timing_sense} differs from the kit's "
                             f"{kit_timing.timing_sense}")
    return [table_row(cell, output, timing, kit_timing, kind) for kind in TABLE_KINDS]


def cell_rows(cell: Cell, kit_cell: Cell, kit_source: str) -> list[Row]:
    ours, kit = _groups(cell), _groups(kit_cell)
    rows = []
    for text in ours.problems + [f"kit: {d}" for d in kit.problems]:
        rows += _problem_rows(cell.name, "-", "-", None, text)
    for key, (output, timing) in ours.found.items():
        if key not in kit.found:
            rows += _problem_rows(cell.name, output, timing.related_pin, timing.when,
                                  f"no such timing group in {kit_source}")
        else:
            rows += _timing_rows(cell.name, output, timing, kit.found[key][1])
    for output, related in sorted(kit.arcs - ours.arcs):
        rows += _problem_rows(cell.name, output, related, None,
                              "arc in the kit, not in the written library")
    return rows


def kit_median_rows(ours: Library, kit: Library) -> list[Row]:
    """One row per (cell, timing group, table type) of the written library, plus a problem row for
    every cell or arc missing on either side (for the written library's cells)."""
    rows: list[Row] = []
    for cell in ours.cells.values():
        kit_cell = kit.cells.get(cell.name)
        if kit_cell is None:
            rows += _problem_rows(cell.name, "-", "-", None, f"cell not in {kit.source}")
            continue
        rows += cell_rows(cell, kit_cell, kit.source)
    return rows


def kind_medians(rows: list[Row]) -> list[KindMedian]:
    """The pooled median per table type; NaN for a type with any problem row."""
    out = []
    for kind in TABLE_KINDS:
        of_kind = [r for r in rows if r.kind == kind]
        if not of_kind:
            continue
        points = [e for r in of_kind for e in r.errors]
        broken = any(r.problem for r in of_kind) or not points
        out.append(KindMedian(kind, math.nan if broken else median(points), len(of_kind), len(points)))
    return out


def judge_kit_median(rows: list[Row], limit: float = KIT_MEDIAN_LIMIT, gate: str = GATE) -> Verdict:
    """One verdict over every table's own median and each table type's pooled median; every type
    must be present, every table and type within the limit, and no row may carry a problem."""
    kinds = kind_medians(rows)
    verdict = judge(gate, kinds, lambda k: k.median <= limit, lambda k: k.median,
                    lambda k: k.label, expected=TABLE_KINDS)
    tables = [r for r in rows if not r.problem]
    if tables:
        by_table = judge(gate, tables, lambda r: r.median <= limit, lambda r: r.median, lambda r: r.label)
        verdict.failures.extend(by_table.failures)
    verdict.worst, verdict.worst_value = worst([*tables, *kinds], lambda item: item.median)
    problems = [f"{r.label}: {r.problem}" for r in rows if r.problem]
    verdict.failures.extend(problems)
    verdict.passed = not verdict.failures
    return verdict


def describe(rows: list[Row], verdict: Verdict) -> str:
    """Report text: each table's own median (judged), then the pooled median per table type."""
    lines = [verdict.summary(), "median relative error per table, over its shipped nodes (judged):"]
    for r in rows:
        text = f"{r.median:8.2%}" if not r.problem else f"problem: {r.problem}"
        lines.append(f"  {r.label:48s} {text}")
    lines.append("median relative error per table type, pooled over its tables (judged):")
    for k in kind_medians(rows):
        lines.append(f"  {k.kind:16s} {k.median:8.2%} over {k.tables} tables, {k.points} points")
    return "\n".join(lines)



# ---------------------------------------------------------------- one library at its own point

@dataclass
class PointJudgement:
    """One library judged against the shipped file of its own point, at the limit of its netlist kind."""
    library: str                       # the library's path
    verdict: Verdict
    kind: str | None = None            # plain | extracted (None when the library could not be read)
    shipped: str | None = None         # the shipped file's path
    limit: float = math.nan
    rows: list[Row] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return self.verdict.passed


class PointMismatch(ValueError):
    """A shipped file that is not the one of the library's point."""


def shipped_for(ours: Library, shipped: Path | None = None) -> Library:
    """The shipped file of the library's own point (or the one given, which must stand for that
    point: its nom_voltage and nom_temperature equal the point's)."""
    key = library_point.shipped_key(ours)
    if shipped is None:
        return header.point_library(key)
    kit = read_library(Path(shipped))
    (point,) = [p for p in header.SHIPPED_POINTS if p.key == key]
    if kit.nom_voltage is None or kit.nom_temperature is None or abs(kit.nom_voltage - point.vdd) > 1e-9 \
            or abs(kit.nom_temperature - point.temperature) > 1e-9:
        raise PointMismatch(f"{kit.source}: nom_voltage {kit.nom_voltage}, nom_temperature {kit.nom_temperature}: "
                            f"not the point {key} ({point.vdd:g} V, {point.temperature:g} C) of {ours.source}")
    return kit


# ---------------------------------------------------------------- the leave-out by kit median

EDGE_OF_KIND = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}
ArcKey = tuple[str, str, str, str]       # (cell, related pin, when or '', output edge), as verify.unseen's
ABSENT_TABLE = "no {kind} table in the written library"
ABSENT_ARC = "arc in the kit, not in the written library"


def arc_of(row: Row) -> ArcKey:
    return (row.cell, row.related_pin, row.when or "", EDGE_OF_KIND[row.kind])


def arcs_past_limit(rows: list[Row], limit: float) -> dict[ArcKey, Row]:
    """The leave-out decision of the main job (flow.check_candidate) on a candidate library: each arc
    (cell, related pin, when, output edge) with a table whose own median is above limit, with the
    greatest such table. A problem row decides nothing here: the gate fails on it."""
    out: dict[ArcKey, Row] = {}
    for r in rows:
        if r.problem or r.kind not in EDGE_OF_KIND or not r.errors:
            continue
        if r.median > limit:
            key = arc_of(r)
            if key not in out or r.median > out[key].median:
                out[key] = r
    return out


def with_left_out(rows: list[Row], left_out: set[ArcKey]) -> list[Row]:
    """The gate's rows given the job's record of left-out arcs: a table absent because its arc was left
    out is not judged; a table of a left-out arc that is written is a problem (it should be absent)."""
    out = []
    for r in rows:
        if r.kind not in EDGE_OF_KIND or arc_of(r) not in left_out:
            out.append(r)
        elif r.problem not in (ABSENT_TABLE.format(kind=r.kind), ABSENT_ARC):
            out.append(replace(r, errors=(), problem=f"left out by the job's record, yet written"
                                                      f"{'' if r.problem is None else ' (' + r.problem + ')'}"))
    return out


def judge_at_point(lib_path: Path, shipped: Path | None = None, kind: str | None = None,
                   left_out: set[ArcKey] = frozenset()) -> PointJudgement:
    """The entry point of the gate: the written library at lib_path against the shipped file of its
    own point (or shipped, which must stand for that point), at the limit of its netlist kind (read
    from its name; kind, when given, must agree). A library or shipped file that is missing, cannot
    be read, or is at no shipped point fails, naming why; nothing raises. left_out: the arcs the job's
    record left out (with_left_out)."""
    try:
        ours = read_library(Path(lib_path))
        found = library_point.netlist_kind(ours)
        if kind is not None and kind != found:
            raise library_point.PointError(f"{ours.source}: asked to judge it as {kind}, but its name says {found}")
        kit = shipped_for(ours, shipped)
    except (OSError, ValueError, paths.KitError, header.HeaderError) as exc:   # LibertyError is a ValueError
        gate = gate_name(kind) if kind in LIMITS else "kit median"
        return PointJudgement(str(lib_path), Verdict(gate, False, [f"{lib_path}: {type(exc).__name__}: {exc}"]),
                              kind)
    rows = with_left_out(kit_median_rows(ours, kit), set(left_out))
    verdict = judge_kit_median(rows, LIMITS[found], gate_name(found))
    return PointJudgement(str(lib_path), verdict, found, kit.source, LIMITS[found], rows)
