"""scale: delay and transition tables at a supply below threshold, from the extracted parameters.

The written form (models.node_model): the cell's own node equations solved in time, every
transistor of the kit netlist with the extracted current of its size, the node capacitances fitted
on one library this project characterised below threshold (the reference; models.node_fit).

The specification's form (paragraph 'The scale command'), measured and reported, never written:
the nominal supply's tables with their values and their input-transition index multiplied by
rho = K tau(V) / tau(V_nominal), tau = C V / I of the arc's class (models.stack), one K per arc
class and quantity, fitted by least squares on the log of the reference's values (models.spec_form).

This module holds what both read: the extracted model (Model: parameter sets, taus and switching
points of the arc classes), the reference libraries, the domain of supplies scale writes, and the
input-transition factor of the written grid.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from pisublib.characterize.arcs import Arc, arcs_from_function
from pisublib.extract.model import Params
from pisublib.extract.params_file import params_of, read_params
from pisublib.kit.netlist import Subckt, read_subckt
from pisublib.liberty.library import Library, Pin, Table, Timing
from pisublib.liberty.reader import read_library

from . import stack

PROJECT_PREFIX = "pisublib:"
PROJECT_NAME = re.compile(r"^sg13g2_pisublib_")
CORNER_IN_COMMENT = re.compile(r"cornerMOSlv (mos_[a-z]+)")
EDGES = ("rise", "fall")
QUANTITIES = ("delay", "transition")
REFERENCE_CELL = "sg13g2_inv_1"      # whose two taus set the input-transition factor


class ScaleError(ValueError):
    """An input scale refuses (a library it did not write, another corner, a supply outside its
    domain), or a cell or arc it cannot model."""


def library_comment(lib: Library) -> str:
    attr = lib.group.attribute("comment") if lib.group is not None else None
    return attr.value.strip('"') if attr is not None else ""


def project_corner(lib: Library, role: str) -> str:
    """The cornerMOSlv section of a library this project wrote; anything else is refused."""
    comment = library_comment(lib)
    if not PROJECT_NAME.match(lib.name) or not comment.startswith(PROJECT_PREFIX):
        raise ScaleError(f"{lib.source}: the {role} must be a library this project wrote (name "
                         f"sg13g2_pisublib_..., comment 'pisublib: ...'); {lib.name!r} is not one. scale never "
                         "reads the kit's shipped tables")
    m = CORNER_IN_COMMENT.search(comment)
    if m is None:
        raise ScaleError(f"{lib.source}: the comment names no cornerMOSlv section")
    return m.group(1)


def _supply(lib: Library) -> float:
    if lib.nom_voltage is None or lib.nom_temperature is None:
        raise ScaleError(f"{lib.source}: no nom_voltage or nom_temperature")
    return lib.nom_voltage


@dataclass(frozen=True)
class ArcModel:
    """One timing arc with the driving path of each output edge."""
    arc: Arc
    paths: dict                       # output edge -> stack.DrivePath

    def in_edge(self, out_edge: str) -> str:
        return input_edge(self.arc.sense, out_edge)


def input_edge(sense: str, out_edge: str) -> str:
    """The input edge that gives out_edge on an arc of this timing sense."""
    if sense == "positive_unate":
        return out_edge
    return "fall" if out_edge == "rise" else "rise"


@dataclass
class Model:
    """The CV/I model of a library's cells at one corner: the parameter sets and the netlist."""
    sets: stack.DeviceSets
    netlist: Path
    vt: float
    box_vgs: tuple[float, float]
    _tau: dict = field(default_factory=dict)
    _subckts: dict = field(default_factory=dict)
    _arcs: dict = field(default_factory=dict)

    def subckt(self, cell: str) -> Subckt:
        if cell not in self._subckts:
            self._subckts[cell] = read_subckt(self.netlist, cell)
        return self._subckts[cell]

    @staticmethod
    def state(arc: Arc) -> tuple:
        """The caches' key of an arc state: cell, pin and the full side-input state (two states
        of one pin are two keys)."""
        return arc.cell, arc.pin, arc.side

    def arc_model(self, arc: Arc) -> ArcModel:
        """The driving path of each output edge of the arc state (its side inputs at arc.side)."""
        if arc not in self._arcs:
            sub, side = self.subckt(arc.cell), dict(arc.side)
            paths = {}
            for out_edge in EDGES:
                rising_input = input_edge(arc.sense, out_edge) == "rise"
                paths[out_edge] = stack.drive_path(sub, arc.output, arc.pin, rising_input, side, out_edge)
            self._arcs[arc] = ArcModel(arc, paths)
        return self._arcs[arc]

    def tau(self, am: ArcModel, out_edge: str, vdd: float) -> float:
        key = (*self.state(am.arc), out_edge, vdd)
        if key not in self._tau:
            self._tau[key] = stack.tau(am.paths[out_edge], self.sets, vdd)
        return self._tau[key]


def load_model(params_path: Path, netlist: Path) -> tuple[Model, dict]:
    data = read_params(params_path)
    sets = {e["key"]: params_of(e, data["vt"], str(params_path)) for e in data["devices"]}
    model = Model(stack.DeviceSets(sets, data["corner"]), netlist, float(data["vt"]),
                  tuple(float(v) for v in data["box"]["vgs"]))
    return model, data


def output_pins(cell) -> list[Pin]:
    return [p for p in cell.pins.values() if p.direction == "output"]


def group_key(when: str | None) -> str:
    return when or ""


def table_kind(quantity: str, out_edge: str) -> str:
    return f"cell_{out_edge}" if quantity == "delay" else f"{out_edge}_transition"


def timing_for(pin: Pin, related: str, when: str | None, where: str) -> Timing:
    """The one timing group of an output pin with this related pin and when ('' or None: unconditioned)."""
    found = [t for t in pin.timings if t.related_pin == related and group_key(t.when) == group_key(when)]
    if len(found) != 1:
        cond = f" when {when}" if when else " without when"
        raise ScaleError(f"{where}: {len(found)} timing groups related to {related}{cond}")
    return found[0]


@dataclass(frozen=True)
class Reference:
    """A library this project characterised below threshold, read for scale."""
    vdd: float
    lib: Library

    def table(self, cell: str, key: tuple[str, str], kind: str) -> Table:
        """key: (related pin, when or '') of the timing group."""
        c = self.lib.cells.get(cell)
        if c is None:
            raise ScaleError(f"{self.lib.source}: no cell {cell}")
        pin = output_pins(c)[0]
        table = timing_for(pin, key[0], key[1], f"{self.lib.source} {cell}").tables.get(kind)
        if table is None:
            raise ScaleError(f"{self.lib.source}: {cell} {key[0]} when {key[1] or '-'}: no {kind} table")
        return table


def read_references(paths: list[Path], corner: str) -> list[Reference]:
    """The libraries the node capacitances are fitted on: at least one, each of this project, of the
    corner given, at distinct supplies, holding the same cells; sorted by supply."""
    refs = []
    for p in paths:
        lib = read_library(p)
        if project_corner(lib, "reference") != corner:
            raise ScaleError(f"{p}: a reference of {project_corner(lib, 'reference')}, not {corner}")
        refs.append(Reference(_supply(lib), lib))
    refs.sort(key=lambda r: r.vdd)
    if not refs or len({r.vdd for r in refs}) != len(refs):
        raise ScaleError(f"scale needs one reference or more at distinct supplies; given {[r.vdd for r in refs]}")
    cells = [sorted(r.lib.cells) for r in refs]
    if any(c != cells[0] for c in cells):
        raise ScaleError(f"the references hold different cells: {cells}")
    return refs


@dataclass(frozen=True)
class Domain:
    """The supplies scale writes: inside the extractor's box (the gate at VDD) and below the least
    Vth0 of the parameter sets the cells use."""
    lo: float
    hi: float
    reasons: tuple[str, ...]

    def check(self, vdd: float) -> None:
        if not (self.lo - 1e-12 <= vdd <= self.hi + 1e-12):
            raise ScaleError(f"supply {vdd:g} V lies outside scale's domain {self.lo:g}-{self.hi:g} V "
                             f"({'; '.join(self.reasons)})")


def used_sets(model: Model, cells) -> dict[str, Params]:
    """device label -> parameter set of every transistor of the cells (a missing set raises)."""
    out = {}
    for cell in cells:
        for t in model.subckt(cell).transistors:
            try:
                out[stack.device_of(t).label] = model.sets.of(t)
            except stack.ModelError as exc:
                raise ScaleError(f"{cell}: {exc}") from None
    return out


def scale_domain(model: Model, cells) -> Domain:
    """The domain for the cells: the extractor's box in |Vgs| and below their sets' least Vth0."""
    sets = used_sets(model, cells)
    if not sets:
        raise ScaleError("no cell to scale: the domain needs the parameter sets of at least one cell")
    label, least = min(sets.items(), key=lambda kv: kv[1].vth0)
    lo = model.box_vgs[0]
    hi = min(model.box_vgs[1], least.vth0 - 1e-3)
    reasons = (f"the extractor's box |Vgs| {model.box_vgs[0]:g}-{model.box_vgs[1]:g} V",
               f"1 mV below the least Vth0 of the cells' parameter sets, {least.vth0:.3f} V ({label})")
    return Domain(lo, hi, reasons)


def own_key(am: ArcModel) -> tuple[str, str]:
    """The group of a state's own pin without when (its only group when the pin has one state)."""
    return (am.arc.pin, "")


def slew_factor(model: Model, vdd: float, base_vdd: float) -> float:
    """The input-transition index at vdd over the one at base_vdd: the geometric mean of the tau
    ratios of sg13g2_inv_1's falling and rising outputs (the model's, not a run's)."""
    sub = model.subckt(REFERENCE_CELL)
    inputs = [p for p in sub.signal_ports if p != "Y"]
    arc = arcs_from_function(REFERENCE_CELL, "!A", inputs, "Y")[0]
    am = model.arc_model(arc)
    ratios = [model.tau(am, e, vdd) / model.tau(am, e, base_vdd) for e in EDGES]
    return math.sqrt(ratios[0] * ratios[1])
