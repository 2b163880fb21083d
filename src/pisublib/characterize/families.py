"""Families of cells: the cells that share a shipped load index, and so one delay template, with
their base grid (the shipped one, or at a supply below nominal its input transitions scaled by the
measured slew factor) and, once refined, their refinement."""
from __future__ import annotations

from dataclasses import dataclass

from pisublib.characterize.corner import Corner
from pisublib.characterize.grid import Grid, SlewFactor, scaled_grid
from pisublib.characterize.refine import Refinement
from pisublib.kit import header
from pisublib.liberty.library import Library


@dataclass
class Family:
    """Cells that share the shipped load index, and so one template: its grids and refinement."""
    name: str                          # '' for the shipped delay template's loads, else e.g. '2p4pF'
    cells: list[str]
    base: Grid
    refinement: Refinement | None = None


def family_name(loads: tuple[float, ...], template_loads: tuple[float, ...]) -> str:
    """'' for the shipped template's own loads; otherwise the largest load in pF, e.g. '2p4pF'."""
    if len(loads) == len(template_loads) and all(abs(a - b) <= 1e-9 * b for a, b in zip(loads, template_loads)):
        return ""
    return f"{loads[-1] * 1e12:g}".replace(".", "p") + "pF"


def base_families(cells: tuple[str, ...], lib: Library | None = None) -> list[Family]:
    """The shipped grids of the cells, by family: the delay template's input transitions, and each
    cell's load index as its shipped tables give it (header.cell_loads), read from lib (the shipped
    file whose header the library takes: header.header_library; default the typical 1.20 V file)."""
    lib = lib or header.shipped_library()
    tpl = header.delay_template(lib)
    slews = tuple(float(x) for x in tpl.index_1)
    template_loads = tuple(float(x) for x in tpl.index_2)
    families: dict[tuple[float, ...], Family] = {}
    for cell in cells:
        loads = header.cell_loads(lib, cell)
        fam = families.setdefault(loads, Family(family_name(loads, template_loads), [],
                                                Grid(tpl.name, slews, loads)))
        fam.cells.append(cell)
    return list(families.values())


def base_grid(lib: Library | None = None) -> Grid:
    """The shipped delay template's grid (the family of the small cells at the nominal supply) of lib
    (default the typical 1.20 V file)."""
    tpl = header.delay_template(lib or header.shipped_library())
    return Grid(tpl.name, tuple(float(x) for x in tpl.index_1), tuple(float(x) for x in tpl.index_2))


def families_for(corner: Corner, cells: tuple[str, ...], factor: SlewFactor | None,
                 lib: Library | None = None) -> list[Family]:
    """The cells' families on lib's grids (default: the header the corner takes), the input
    transitions scaled by factor when one is given."""
    families = base_families(cells, lib or header.point_library(corner.header_key))
    if factor is None:
        return families
    for f in families:
        f.base = scaled_grid(f.base, factor, f"TIMING_DELAY_7x7_{corner.label}")
    return families
