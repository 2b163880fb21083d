"""Plain and extracted libraries side by side: each table's kit median, and what the parasitics add.

For every table that the plain library holds (cell; timing group by output pin, related_pin,
timing_type and `when`, the when read by its truth table over the cell's inputs as the kit median
reads it; table type), one row:

- plain, extracted: each library's own median error over the shipped nodes against the same
  shipped file (kit_median.kit_median_rows), the typical 1.20 V file in the report;
- the extracted-over-plain change: extracted / plain, the two written tables' values at every node
  both hold (index values equal to a relative 1e-9 on both axes; each library's refined grid holds
  every shipped value, so the shipped nodes at least), with its median, least and greatest.

A table in one library and not the other, a kit-median problem on either side, or no shared node
gives the row a problem (its figures NaN), never a silent gap. Nothing here is gated: the gate is
kit_median.judge_at_point on each library.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import jinja2
import numpy as np

from pisublib.liberty.library import Library, Table
from pisublib.liberty.reader import read_library
from pisublib.verify import kit_median as km
from pisublib.verify.gates import median

Key = tuple[str, str, str, str, object, str]     # cell, output, related_pin, timing_type, when key, kind


@dataclass(frozen=True)
class SideBySide:
    cell: str
    output: str
    related_pin: str
    when: str | None
    kind: str
    plain: float                   # median error of the plain library's table against the shipped file
    extracted: float               # the extracted library's
    ratio_median: float            # extracted / plain over the shared nodes
    ratio_least: float
    ratio_greatest: float
    shared_nodes: int
    problem: str | None = None

    @property
    def label(self) -> str:
        cond = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.related_pin}->{self.output}{cond} {self.kind}"


def shared_positions(a: np.ndarray, b: np.ndarray) -> tuple[list[int], list[int]]:
    """Positions in a and in b of the index values both hold (relative km.GRID_RTOL), in a's order."""
    pa, pb = [], []
    for i, value in enumerate(a):
        hits = np.flatnonzero(np.isclose(b, value, rtol=km.GRID_RTOL, atol=0.0))
        if len(hits) == 1:
            pa.append(i)
            pb.append(int(hits[0]))
    return pa, pb


def node_ratios(extracted: Table, plain: Table) -> np.ndarray:
    """extracted / plain at every node both tables hold (flattened, row-major in the extracted order)."""
    r_e, r_p = shared_positions(np.asarray(extracted.index_1), np.asarray(plain.index_1))
    c_e, c_p = shared_positions(np.asarray(extracted.index_2), np.asarray(plain.index_2))
    if not r_e or not c_e:
        return np.array([])
    ours = extracted.values[np.ix_(r_e, c_e)]
    base = plain.values[np.ix_(r_p, c_p)]
    with np.errstate(divide="ignore", invalid="ignore"):
        return (ours / base).ravel()


def _keyed_rows(rows: list[km.Row], lib: Library) -> dict[Key, km.Row]:
    out = {}
    for r in rows:
        cell = lib.cells.get(r.cell)
        if cell is None or r.output == "-":
            continue
        inputs = [p.name for p in cell.pins.values() if p.direction == "input"]
        timing = _timing(lib, r.cell, r.output, r.related_pin, r.when)
        out[(r.cell, r.output, r.related_pin, timing.timing_type if timing else "",
             km._when_key(r.when, inputs), r.kind)] = r
    return out


def _timing(lib: Library, cell: str, output: str, related: str, when: str | None):
    pin = lib.cells[cell].pins.get(output)
    found = [t for t in (pin.timings if pin else []) if t.related_pin == related and t.when == when]
    return found[0] if len(found) == 1 else None


def _figures(plain_row: km.Row, ext_row: km.Row | None, plain: Library, extracted: Library
             ) -> tuple[float, float, float, int, str | None]:
    """(median, least, greatest, nodes, problem) of extracted / plain for one table."""
    if ext_row is None:
        return math.nan, math.nan, math.nan, 0, "no such table in the extracted library"
    t_p = _timing(plain, plain_row.cell, plain_row.output, plain_row.related_pin, plain_row.when)
    t_e = _timing(extracted, ext_row.cell, ext_row.output, ext_row.related_pin, ext_row.when)
    tables = (t_p.tables.get(plain_row.kind) if t_p else None, t_e.tables.get(ext_row.kind) if t_e else None)
    if None in tables:
        return math.nan, math.nan, math.nan, 0, f"no {plain_row.kind} table in one of the libraries"
    ratios = node_ratios(tables[1], tables[0])
    if len(ratios) == 0:
        return math.nan, math.nan, math.nan, 0, "no node in both tables"
    if not np.all(np.isfinite(ratios)):
        return math.nan, math.nan, math.nan, len(ratios), "a ratio is not finite"
    return median(list(ratios)), float(np.min(ratios)), float(np.max(ratios)), len(ratios), None


def side_by_side(plain: Library, extracted: Library, kit: Library) -> list[SideBySide]:
    """One row for every table of either library (see the module's text), in the plain library's order."""
    p_rows = _keyed_rows(km.kit_median_rows(plain, kit), plain)
    e_rows = _keyed_rows(km.kit_median_rows(extracted, kit), extracted)
    out = []
    for key, pr in p_rows.items():
        er = e_rows.get(key)
        ratio, least, greatest, nodes, problem = _figures(pr, er, plain, extracted)
        problem = problem or pr.problem or (er.problem if er else None)
        out.append(SideBySide(pr.cell, pr.output, pr.related_pin, pr.when, pr.kind, pr.median,
                              er.median if er else math.nan, ratio, least, greatest, nodes, problem))
    for key, er in e_rows.items():
        if key not in p_rows:
            out.append(SideBySide(er.cell, er.output, er.related_pin, er.when, er.kind, math.nan, er.median,
                                  math.nan, math.nan, math.nan, 0, "no such table in the plain library"))
    return out


@lru_cache(maxsize=1)
def _template() -> jinja2.Template:
    env = jinja2.Environment(loader=jinja2.PackageLoader("pisublib", "templates"),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    return env.get_template("kit_median_compare.md.j2")


def comparison_section(plain_path: Path, extracted_path: Path, kit_path: Path, run: str) -> dict:
    """The report's section (title, text) for two written libraries against one shipped file; run
    names the run that made the libraries (a figure names its run)."""
    plain, extracted, kit = (read_library(Path(p)) for p in (plain_path, extracted_path, kit_path))
    rows = side_by_side(plain, extracted, kit)
    text = _template().render(rows=rows, plain=plain.name, extracted=extracted.name, kit=kit.name, run=run)
    return dict(title=f"Kit median, plain and extracted netlists, against {kit.name}", text=text.strip())
