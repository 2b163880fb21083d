"""The point and the netlist kind a written library stands for, read from the library itself.

The checks' direct runs (unseen points, entry types, timed paths) take their corner from the
library they judge, so that every deck runs the cornerMOSlv section, supply and temperature of the
library it feeds: the section from the library's comment ("cornerMOSlv mos_ss", as the main job
and scale write it), the supply from nom_voltage and the temperature from nom_temperature. The
netlist kind is read from the library's name, as the main job writes it
(characterize.corner.Corner.library_name). A library that does not say one of them cannot be
judged: each function raises, naming what is missing.
"""
from __future__ import annotations

import re

from pisublib.characterize.corner import MOS_CORNERS, NETLIST_KINDS, Corner
from pisublib.kit import header
from pisublib.liberty.library import Library

SECTION_IN_COMMENT = re.compile(r"\bcornerMOSlv (mos_[a-z]+)\b")
NAME = re.compile(r"^sg13g2_pisublib_(?:(?P<kind>[a-z]+)_)?(?P<mos>tt|ss|ff|sf|fs)_\d+p\d+V_m?\d+C$")


class PointError(ValueError):
    """A library that does not say its corner or its netlist kind."""


def comment_of(lib: Library) -> str:
    attr = lib.group.attribute("comment") if lib.group is not None else None
    return attr.value.strip('"') if attr is not None else ""


def library_section(lib: Library) -> str:
    """The cornerMOSlv section the library's comment names (exactly one)."""
    found = set(SECTION_IN_COMMENT.findall(comment_of(lib)))
    if len(found) != 1:
        raise PointError(f"{lib.source}: the comment names {len(found)} cornerMOSlv sections "
                         f"({', '.join(sorted(found)) or 'none'}); the direct runs need one")
    (mos,) = found
    if mos not in MOS_CORNERS:
        raise PointError(f"{lib.source}: cornerMOSlv section {mos!r} is not one of {', '.join(MOS_CORNERS)}")
    return mos


def library_corner(lib: Library) -> Corner:
    """The corner of the library's direct runs: its comment's section, nom_voltage and nom_temperature."""
    if lib.nom_voltage is None or lib.nom_temperature is None:
        raise PointError(f"{lib.source}: nom_voltage and nom_temperature are needed for the direct runs")
    mos = library_section(lib)
    m = NAME.match(lib.name)
    if m is not None and m.group("mos") != mos.removeprefix("mos_"):
        raise PointError(f"{lib.source}: the name {lib.name} and the comment's cornerMOSlv {mos} disagree")
    return Corner(lib.nom_voltage, mos, lib.nom_temperature)


def netlist_kind(lib: Library) -> str:
    """plain or extracted, from a name the main job wrote (sg13g2_pisublib[_extracted]_tt_1p20V_25C)."""
    m = NAME.match(lib.name)
    if m is None:
        raise PointError(f"{lib.source}: library name {lib.name!r} is not one the main job writes "
                         "(sg13g2_pisublib_[extracted_]<tt|ss|ff>_<supply>V_<temperature>C)")
    kind = m.group("kind") or "plain"
    if kind not in NETLIST_KINDS:
        raise PointError(f"{lib.source}: netlist kind {kind!r} in {lib.name!r}; valid: {', '.join(NETLIST_KINDS)}")
    return kind


def shipped_key(lib: Library) -> str:
    """The shipped file of the library's own point (kit.header.SHIPPED_POINTS); a library at no
    shipped point raises (the kit median judges a library against its own point only)."""
    corner = library_corner(lib)
    point = corner.shipped_point
    if point is None:
        raise PointError(f"{lib.source}: {corner.mos}, {corner.vdd:g} V, {corner.temperature:g} C is none of the "
                         f"kit's shipped points ({', '.join(p.key for p in header.SHIPPED_POINTS)})")
    return point.key
