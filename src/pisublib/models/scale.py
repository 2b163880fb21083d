"""scale: delay and transition tables at a supply below threshold, from the CV/I model.

Two forms, both from the extracted parameters (models.stack) and the project's own libraries:

The specification's form (paragraph 'The scale command'), measured and reported, never written:
the nominal supply's tables with their values and their input-transition index multiplied by
rho = K tau(V) / tau(V_nominal), tau = C V / I of the arc's class, one K per arc class and
quantity (delay, transition), fitted by least squares on the log of the reference libraries'
values (scipy).

The written form: the references (libraries this project characterised at a few supplies below
threshold on one normalised grid), each carried to the target supply by the model and combined
with weights linear in VDD (Lagrange weights over the references). From reference r:
    delay(V, s, C)      = rho_r (T_r(s / rho_r, C) - a_r s / rho_r) + a_V s
    transition(V, s, C) = rho_r R_r(s (b_V / b_r) / rho_r, C)
with rho_r = tau(V) / tau(V_r) of the arc's class, and two terms of the DC transfer
(models.stack.dc_input), which the tau scaling alone does not carry:
- the switching point: an input ramp of full time t crosses Vm at (Vm / VDD - 1/2) t after its
  50 % point (rising input; the negative for a falling one), so a = +-(Vm / VDD - 1/2) t / s;
- the DC span: an input so slow that the output follows the DC transfer gives an output
  transition of the time the input takes to cross the span between the output's slew thresholds,
  b s with b = |Vin(80 %) - Vin(20 %)| / VDD t / s; the transition is tau times a function of
  b s / tau, so the reference is read at the input transition that has the same ratio.
The parameter sets carry tau's, Vm's and the span's supply dependence between references 0.1 V
apart.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pisublib.characterize.arcs import Arc, arcs_from_function
from pisublib.characterize.corner import Corner
from pisublib.characterize.measure import ramp_full_time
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
    _vm: dict = field(default_factory=dict)
    _subckts: dict = field(default_factory=dict)
    _span: dict = field(default_factory=dict)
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

    def switching_fraction(self, arc: Arc, vdd: float) -> float:
        """Vm / VDD of the arc with its side inputs at their levels."""
        key = (*self.state(arc), vdd)
        if key not in self._vm:
            vm = stack.switching_point(self.subckt(arc.cell), arc.output, arc.pin, dict(arc.side), self.sets, vdd)
            self._vm[key] = vm / vdd
        return self._vm[key]

    def dc_span(self, arc: Arc, vdd: float, th) -> float:
        """|Vin at the output's upper slew threshold - Vin at its lower one| / VDD, from the DC
        transfer (the same for both edges: the thresholds are symmetric in the shipped header)."""
        key = (*self.state(arc), vdd, th.slew_lower_rise, th.slew_upper_rise)
        if (th.slew_lower_rise, th.slew_upper_rise) != (th.slew_lower_fall, th.slew_upper_fall):
            raise ScaleError("the DC span needs the same slew thresholds for both edges; the header gives "
                             f"rise {th.slew_lower_rise:g}-{th.slew_upper_rise:g}, "
                             f"fall {th.slew_lower_fall:g}-{th.slew_upper_fall:g}")
        if key not in self._span:
            sub, side = self.subckt(arc.cell), dict(arc.side)
            lo = stack.dc_input(sub, arc.output, arc.pin, side, self.sets, vdd, th.slew_lower_rise * vdd)
            hi = stack.dc_input(sub, arc.output, arc.pin, side, self.sets, vdd, th.slew_upper_rise * vdd)
            self._span[key] = abs(hi - lo) / vdd
        return self._span[key]

    def ramp_term(self, arc: Arc, in_edge: str, vdd: float, slew: float, th) -> float:
        """Time from the input's 50 % point to its crossing of the switching point (s)."""
        offset = self.switching_fraction(arc, vdd) - 0.5
        return (offset if in_edge == "rise" else -offset) * ramp_full_time(slew, in_edge, th)


def load_model(params_path: Path, netlist: Path) -> tuple[Model, dict]:
    data = read_params(params_path)
    sets = {e["key"]: params_of(e, data["vt"], str(params_path)) for e in data["devices"]}
    model = Model(stack.DeviceSets(sets, data["corner"]), netlist, float(data["vt"]),
                  tuple(float(v) for v in data["box"]["vgs"]))
    return model, data


def lagrange_weights(supplies: list[float], vdd: float) -> list[float]:
    """Weights of the references at vdd: the Lagrange polynomial through the supplies
    (two references: linear in VDD)."""
    return [math.prod((vdd - vj) / (vi - vj) for vj in supplies if vj != vi) for vi in supplies]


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
    refs = []
    for p in paths:
        lib = read_library(p)
        if project_corner(lib, "reference") != corner:
            raise ScaleError(f"{p}: a reference of {project_corner(lib, 'reference')}, not {corner}")
        refs.append(Reference(_supply(lib), lib))
    refs.sort(key=lambda r: r.vdd)
    if len(refs) < 2 or len({r.vdd for r in refs}) != len(refs):
        raise ScaleError(f"scale needs at least two references at distinct supplies; given "
                         f"{[r.vdd for r in refs]}")
    cells = [sorted(r.lib.cells) for r in refs]
    if any(c != cells[0] for c in cells):
        raise ScaleError(f"the references hold different cells: {cells}")
    return refs


@dataclass(frozen=True)
class Domain:
    """The supplies scale writes: inside the references' span, the extractor's box (gate at VDD)
    and below every used device set's Vth0."""
    lo: float
    hi: float
    reasons: tuple[str, ...]

    def check(self, vdd: float) -> None:
        if not (self.lo - 1e-12 <= vdd <= self.hi + 1e-12):
            raise ScaleError(f"supply {vdd:g} V lies outside scale's domain {self.lo:g}-{self.hi:g} V "
                             f"({'; '.join(self.reasons)})")


def scale_domain(model: Model, refs: list[Reference]) -> Domain:
    vth = min(p.vth0 for p in model.sets.params.values())
    lo = max(refs[0].vdd, model.box_vgs[0])
    hi = min(refs[-1].vdd, model.box_vgs[1], vth - 1e-3)
    reasons = (f"references at {', '.join(f'{r.vdd:g}' for r in refs)} V",
               f"the extractor's box Vgs {model.box_vgs[0]:g}-{model.box_vgs[1]:g} V",
               f"below the least extracted Vth0, {vth:.3f} V")
    return Domain(lo, hi, reasons)


def own_key(am: ArcModel) -> tuple[str, str]:
    """The group of a state's own pin without when (its only group when the pin has one state)."""
    return (am.arc.pin, "")


def reference_value(model: Model, ref: Reference, am: ArcModel, out_edge: str, quantity: str,
                    vdd: float, slew: float, load: float, th, key: tuple[str, str] | None = None) -> float:
    """One reference's prediction at (slew, load) and the target supply (the module's form), from the
    reference's timing group key (related pin, when or ''; default the state's pin without when)."""
    rho = model.tau(am, out_edge, vdd) / model.tau(am, out_edge, ref.vdd)
    table = ref.table(am.arc.cell, key or own_key(am), table_kind(quantity, out_edge))
    in_edge = am.in_edge(out_edge)
    if quantity == "transition":
        span = model.dc_span(am.arc, vdd, th) / model.dc_span(am.arc, ref.vdd, th)
        return rho * table.interpolate(slew * span / rho, load)
    x = slew / rho
    return (rho * (table.interpolate(x, load) - model.ramp_term(am.arc, in_edge, ref.vdd, x, th))
            + model.ramp_term(am.arc, in_edge, vdd, slew, th))


def interpolate_slews(table: Table, x: np.ndarray) -> np.ndarray:
    """The table at input transitions x (one row each) and every load of its index: linear in the
    input transition inside the index and from the end intervals outside (as Table.interpolate)."""
    index = np.asarray(table.index_1, dtype=float)
    i = np.clip(np.searchsorted(index, x, side="right") - 1, 0, len(index) - 2)
    f = (x - index[i]) / (index[i + 1] - index[i])
    values = np.asarray(table.values, dtype=float)
    return (1 - f)[:, None] * values[i] + f[:, None] * values[i + 1]


def reference_table(model: Model, ref: Reference, am: ArcModel, out_edge: str, quantity: str, vdd: float,
                    slews: np.ndarray, th, key: tuple[str, str] | None = None) -> np.ndarray:
    """reference_value at every (slew, load of the reference's index): the written grid's loads
    are the reference's, so only the input transition is interpolated."""
    rho = model.tau(am, out_edge, vdd) / model.tau(am, out_edge, ref.vdd)
    table = ref.table(am.arc.cell, key or own_key(am), table_kind(quantity, out_edge))
    in_edge = am.in_edge(out_edge)
    if quantity == "transition":
        span = model.dc_span(am.arc, vdd, th) / model.dc_span(am.arc, ref.vdd, th)
        return rho * interpolate_slews(table, slews * span / rho)
    x = slews / rho
    ramp_ref = np.array([model.ramp_term(am.arc, in_edge, ref.vdd, v, th) for v in x])
    ramp_now = np.array([model.ramp_term(am.arc, in_edge, vdd, v, th) for v in slews])
    return rho * (interpolate_slews(table, x) - ramp_ref[:, None]) + ramp_now[:, None]


def switching_correction(model: Model, ref: Reference, am: ArcModel, out_edge: str, vdd: float, slew: float,
                         th) -> float:
    """How far the switching-point term moves a reference's delay at this supply (s, >= 0)."""
    in_edge = am.in_edge(out_edge)
    return abs(model.ramp_term(am.arc, in_edge, vdd, slew, th) - model.ramp_term(am.arc, in_edge, ref.vdd, slew, th))


def written_value(model: Model, refs: list[Reference], am: ArcModel, out_edge: str, quantity: str,
                  vdd: float, slew: float, load: float, th, key: tuple[str, str] | None = None) -> float:
    weights = lagrange_weights([r.vdd for r in refs], vdd)
    return sum(w * reference_value(model, r, am, out_edge, quantity, vdd, slew, load, th, key)
               for w, r in zip(weights, refs))


def slew_factor(model: Model, vdd: float, base_vdd: float) -> float:
    """The input-transition index at vdd over the one at base_vdd: the geometric mean of the tau
    ratios of sg13g2_inv_1's falling and rising outputs (the model's, not a run's)."""
    sub = model.subckt(REFERENCE_CELL)
    inputs = [p for p in sub.signal_ports if p != "Y"]
    arc = arcs_from_function(REFERENCE_CELL, "!A", inputs, "Y")[0]
    am = model.arc_model(arc)
    ratios = [model.tau(am, e, vdd) / model.tau(am, e, base_vdd) for e in EDGES]
    return math.sqrt(ratios[0] * ratios[1])
