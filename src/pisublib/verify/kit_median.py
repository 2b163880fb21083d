"""Kit median: the written nominal-supply library against the kit's shipped typical corner.

For every cell of the written library, every timing group (keyed by output
pin, related_pin, timing_type and when) and each of cell_rise, cell_fall,
rise_transition and fall_transition, the written table is compared point by
point with the shipped typical corner's table of the same cell, arc and type:
relative error |ours - kit| / |kit| at every point (49 on the 7x7 template).

The gate pools the points of all tables of one type (over all cells and arcs)
and takes their median; each type's median must be at most the
specification's median limit for plain (not extracted) netlists, 25 %. The
per-table median is reported as information and not judged.

Nothing is skipped: a cell, timing group, arc (related_pin) or table that is
in one library and not in the other, two timing groups with the same key,
index grids that differ (compared in SI, relative 1e-9), timing senses that
differ, and a value that is not finite each fail the gate. A timing group of
the kit with a `when` condition that the written library does not carry is
not required, as long as the written library has an arc from that related_pin
on that output.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from pisublib.kit.functions import FunctionError, truth_table
from pisublib.liberty.library import Cell, Library, Table, Timing
from pisublib.verify.gates import Verdict, judge, median

KIT_MEDIAN_LIMIT = 0.25      # the specification: median error at most 25 % for plain netlists
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
GRID_RTOL = 1e-9
GATE = "kit median (plain netlists, 25 %)"


@dataclass(frozen=True)
class Row:
    """One table of one timing group: the relative error at each point, or the problem that stops it."""
    cell: str
    output: str
    related_pin: str
    when: str | None
    kind: str
    errors: tuple[float, ...]          # |ours - kit| / |kit|, row-major over (index_1, index_2)
    problem: str | None = None

    @property
    def label(self) -> str:
        cond = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.related_pin}->{self.output}{cond} {self.kind}"

    @property
    def median(self) -> float:
        """The table's own median error (information, not judged); NaN when the table has a problem."""
        if self.problem or not self.errors:
            return math.nan
        return median(list(self.errors))


@dataclass(frozen=True)
class KindMedian:
    """The judged figure: the median over every point of every table of one type."""
    kind: str
    median: float
    tables: int
    points: int

    @property
    def label(self) -> str:
        return self.kind


def _when_key(when: str | None, inputs: list[str]) -> object:
    """A when condition by its truth table over the cell's inputs (so 'A&!B' matches 'A * B\\'')."""
    if when is None:
        return None
    try:
        table = truth_table(when, sorted(inputs))
    except FunctionError:
        return ("unparsed", " ".join(when.split()))
    return tuple(sorted(table.items()))


def _groups(cell: Cell) -> tuple[dict[tuple, tuple[str, Timing]], list[str]]:
    """(output, related_pin, timing_type, when key) -> (output, timing); and duplicate keys."""
    inputs = [p.name for p in cell.pins.values() if p.direction == "input"]
    found: dict[tuple, tuple[str, Timing]] = {}
    duplicates = []
    for pin in cell.pins.values():
        for t in pin.timings:
            key = (pin.name, t.related_pin, t.timing_type, _when_key(t.when, inputs))
            if key in found:
                duplicates.append(f"{cell.name} {t.related_pin}->{pin.name} ({t.timing_type}, "
                                  f"when {t.when}) appears twice")
            found[key] = (pin.name, t)
    return found, duplicates


def _problem_rows(cell: str, output: str, related: str, when: str | None, problem: str) -> list[Row]:
    return [Row(cell, output, related, when, kind, (), problem) for kind in TABLE_KINDS]


def _grid_problem(ours: Table, kit: Table) -> str | None:
    for name in ("index_1", "index_2"):
        a, b = getattr(ours, name), getattr(kit, name)
        if a.shape != b.shape or not np.allclose(a, b, rtol=GRID_RTOL, atol=0.0):
            return f"{name} differs: ours {list(a)}, kit {list(b)}"
    if ours.values.shape != kit.values.shape:
        return f"values shape differs: ours {ours.values.shape}, kit {kit.values.shape}"
    return None


def table_row(cell: str, output: str, timing: Timing, kit_timing: Timing, kind: str) -> Row:
    where = (cell, output, timing.related_pin, timing.when, kind)
    ours, kit = timing.tables.get(kind), kit_timing.tables.get(kind)
    if ours is None or kit is None:
        side = "the written library" if ours is None else "the kit"
        return Row(*where, (), f"no {kind} table in {side}")
    problem = _grid_problem(ours, kit)
    if problem:
        return Row(*where, (), problem)
    with np.errstate(divide="ignore", invalid="ignore"):
        errors = np.abs(ours.values - kit.values) / np.abs(kit.values)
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
    ours, ours_dup = _groups(cell)
    kit, kit_dup = _groups(kit_cell)
    rows = []
    for text in ours_dup + [f"kit: {d}" for d in kit_dup]:
        rows += _problem_rows(cell.name, "-", "-", None, text)
    for key, (output, timing) in ours.items():
        if key not in kit:
            rows += _problem_rows(cell.name, output, timing.related_pin, timing.when,
                                  f"no such timing group in {kit_source}")
        else:
            rows += _timing_rows(cell.name, output, timing, kit[key][1])
    ours_arcs = {(k[0], k[1]) for k in ours}
    for output, related in sorted({(k[0], k[1]) for k in kit} - ours_arcs):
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


def judge_kit_median(rows: list[Row], limit: float = KIT_MEDIAN_LIMIT) -> Verdict:
    """One verdict; its items are the four table types, each of which must be present and pass."""
    items = kind_medians(rows)
    verdict = judge(GATE, items, lambda k: k.median <= limit, lambda k: k.median,
                    lambda k: k.label, expected=TABLE_KINDS)
    problems = [f"{r.label}: {r.problem}" for r in rows if r.problem]
    if problems:
        verdict.failures.extend(problems)
        verdict.passed = False
    return verdict


def describe(rows: list[Row], verdict: Verdict) -> str:
    """Report text: the judged median per table type, then each table's own median."""
    lines = [verdict.summary(), "median relative error per table type (judged):"]
    for k in kind_medians(rows):
        lines.append(f"  {k.kind:16s} {k.median:8.2%} over {k.tables} tables, {k.points} points")
    lines.append("median relative error per table (information):")
    for r in rows:
        text = f"{r.median:8.2%}" if not r.problem else f"problem: {r.problem}"
        lines.append(f"  {r.label:48s} {text}")
    return "\n".join(lines)
