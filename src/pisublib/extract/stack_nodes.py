"""Stack-node closed forms against the simulated middle node of the kit's two-high stacks.

The specification, paragraph 'How we will know it works': "The Vx closed form is reported against
the simulated stack node and not gated." Nothing here is a gate: the rows are reported.

The reference paper on sub-threshold delay variability of NMOS and PMOS stacks:
- section 2.1, Eq. (11), the NMOS stack of a NAND with both gates at VDD and the output at VDD
  (the instant its Eqs. (8) and (9) describe), node measured from ground:
      Vx = Vt ln(exp(eta VDD / (m Vt)) + 1)
- section 2.2, Eq. (16), the PMOS stack of a NOR with both gates at 0 and the output at 0, node
  measured from ground (VDD minus a drop):
      Vx1 = (1 + eta + gamma) VDD / (1 + gamma + 2 eta)

One ngspice process runs every supply of SUPPLIES: an operating point of sg13g2_nand2_1 and
sg13g2_nor2_1 in the conditions of CONDITIONS, read at the internal node that the netlist shows
between the two series transistors of the stack.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import jinja2
import numpy as np

from pisublib.characterize.corner import Corner
from pisublib.decks.render import render, spice_number
from pisublib.extract.model import Params, thermal_voltage
from pisublib.extract.sweeps import DC_ITERATIONS
from pisublib.kit import paths
from pisublib.kit.netlist import SUPPLY_PORTS, Subckt, read_subckt
from pisublib.sim.ngspice import run_deck

SUPPLIES = (0.20, 0.25, 0.30, 0.35, 0.40, 1.20)
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
# Params.vt and the thermal voltage of the run's temperature may differ by this much (relative).
VT_MATCH = 1e-6

_LINE = re.compile(r"^STACK\b.*$", re.M)
_FIELDS = re.compile(r"^STACK (\S+) (\d+) (\S+) (\S+)\s*$")


class StackNodeError(RuntimeError):
    """A stack node that the netlist does not show, or an operating-point run that printed
    too little, too much or a value that is not a number."""


@dataclass(frozen=True)
class Condition:
    """One bias condition: a cell, the stack's transistor model, pin levels ('vdd' or '0',
    each set by a voltage source) and the pins left free; closed form 'eq11', 'eq16' or None."""
    key: str
    cell: str
    stack_model: str
    levels: tuple[tuple[str, str], ...]
    free: tuple[str, ...]
    closed_form: str | None
    text: str


CONDITIONS = (
    Condition("nand2_held", "sg13g2_nand2_1", NMOS, (("A", "vdd"), ("B", "vdd"), ("Y", "vdd")), (),
              "eq11", "sg13g2_nand2_1 NMOS stack node, A = B = VDD, Y held at VDD"),
    Condition("nor2_held", "sg13g2_nor2_1", PMOS, (("A", "0"), ("B", "0"), ("Y", "0")), (),
              "eq16", "sg13g2_nor2_1 PMOS stack node, A = B = 0, Y held at 0"),
    Condition("nand2_off", "sg13g2_nand2_1", NMOS, (("A", "0"), ("B", "0")), ("Y",),
              None, "sg13g2_nand2_1 NMOS stack node, A = B = 0, Y free"),
)


@dataclass(frozen=True)
class StackNodeRow:
    """A simulated stack node (V, from ground) and its closed form (V, or None where none applies)."""
    supply: float
    condition: str
    text: str
    simulated: float
    closed_form: float | None
    pmos_stack: bool
    model: float | None = None         # the node model's (models.stack.solve_nodes), when it is given

    @property
    def difference_mv(self) -> float | None:
        """Closed form minus simulation, mV."""
        return None if self.closed_form is None else (self.closed_form - self.simulated) * 1e3

    @property
    def relative(self) -> float | None:
        """Closed form minus simulation over the simulated node voltage."""
        return None if self.closed_form is None else (self.closed_form - self.simulated) / self.simulated

    @property
    def simulated_below_vdd(self) -> float:
        return self.supply - self.simulated

    @property
    def closed_below_vdd(self) -> float | None:
        return None if self.closed_form is None else self.supply - self.closed_form


def nmos_stack_node(params: Params, vdd: float) -> float:
    """Eq. (11): Vt ln(exp(eta VDD / (m Vt)) + 1), in V from ground."""
    x = params.eta * vdd / (params.m * params.vt)
    return float(params.vt * np.logaddexp(x, 0.0))


def pmos_stack_node(params: Params, vdd: float) -> float:
    """Eq. (16): (1 + eta + gamma) VDD / (1 + gamma + 2 eta), in V from ground."""
    return (1.0 + params.eta + params.gamma) * vdd / (1.0 + params.gamma + 2.0 * params.eta)


def stack_node(subckt: Subckt, model: str) -> str:
    """The net inside the cell that is a channel terminal of exactly two transistors of the model
    and of no other transistor, and is no gate and no port."""
    terminals: dict[str, list[str]] = {}
    gates = {t.gate for t in subckt.transistors}
    for t in subckt.transistors:
        for net in (t.drain, t.source):
            terminals.setdefault(net, []).append(t.model)
    found = [net for net, models in terminals.items()
             if net not in subckt.ports and net not in gates and models == [model, model]]
    if len(found) != 1:
        raise StackNodeError(f"{subckt.name}: expected one net between two series {model} transistors,"
                             f" found {found or 'none'}")
    return found[0]


def _condition_values(cond: Condition, sub: Subckt) -> dict:
    levels = dict(cond.levels)
    named = set(levels) | set(cond.free)
    if named != set(sub.signal_ports) or len(named) != len(cond.levels) + len(cond.free):
        raise StackNodeError(f"{cond.key}: pins {sorted(named)} do not match {sub.name}'s signal ports"
                             f" {list(sub.signal_ports)} one for one")
    bad = {p: v for p, v in levels.items() if v not in ("vdd", "0")}
    if bad:
        raise StackNodeError(f"{cond.key}: pin levels must be 'vdd' or '0', not {bad}")
    node = f"{cond.key}_{{}}"
    conn = [p.lower() if p in SUPPLY_PORTS else node.format(p.lower()) for p in sub.ports]
    sources = [dict(pin=p.lower(), node=node.format(p.lower()), high=v == "vdd") for p, v in cond.levels]
    return dict(key=cond.key, text=cond.text, cell=sub.name, connections=conn, sources=sources,
                node=f"x{cond.key}.{stack_node(sub, cond.stack_model)}")


def render_stack_deck(corner: Corner, netlist: Path, supplies: tuple[float, ...] = SUPPLIES,
                      conditions: tuple[Condition, ...] = CONDITIONS) -> str:
    if not supplies:
        raise StackNodeError("no supplies to run")
    for v in supplies:
        Corner(v, corner.mos, corner.temperature)      # refuses a supply that is not positive
    cells = {c.cell: read_subckt(netlist, c.cell) for c in conditions}
    return render("stack_node.sp.j2", corner=corner.mos, corner_lib=corner.corner_lib(),
                  netlist=str(Path(netlist).resolve()), temperature=corner.temperature,
                  supplies=[dict(index=k, value=spice_number(v)) for k, v in enumerate(supplies)],
                  conditions=[_condition_values(c, cells[c.cell]) for c in conditions], iterations=DC_ITERATIONS)


def parse_stack_nodes(stdout: str, supplies: tuple[float, ...] = SUPPLIES,
                      conditions: tuple[Condition, ...] = CONDITIONS) -> dict[tuple[str, int], float]:
    """(condition key, supply index) -> node voltage; every expected line present exactly once."""
    keys = {c.key for c in conditions}
    found: dict[tuple[str, int], float] = {}
    for line in _LINE.findall(stdout):
        m = _FIELDS.match(line)
        if m is None:
            raise StackNodeError(f"unparsed stack-node line: {line!r}")
        key, k = m.group(1), int(m.group(2))
        if key not in keys or k >= len(supplies):
            raise StackNodeError(f"stack-node line for an unknown condition or supply: {line!r}")
        where = f"{key} at {supplies[k]:g} V"
        vsup, vnode = _number(m.group(3), where, line), _number(m.group(4), where, line)
        if abs(vsup - supplies[k]) > 1e-9:
            raise StackNodeError(f"{where}: the run's supply was {vsup!r} V: {line!r}")
        if (key, k) in found:
            raise StackNodeError(f"{where}: printed more than once")
        found[(key, k)] = vnode
    missing = [f"{c.key} at {v:g} V" for c in conditions for k, v in enumerate(supplies)
               if (c.key, k) not in found]
    if missing:
        raise StackNodeError(f"the run printed no stack node for {', '.join(missing)}")
    return found


def _number(text: str, where: str, line: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise StackNodeError(f"{where}: {text!r} is not a number in {line!r}") from None
    if not math.isfinite(value):
        raise StackNodeError(f"{where}: {text!r} is not a finite number in {line!r}")
    return value


def simulate_stack_nodes(run_dir: Path, mos: str = "mos_tt", temperature: float = 25.0,
                         netlist: Path | None = None, supplies: tuple[float, ...] = SUPPLIES,
                         conditions: tuple[Condition, ...] = CONDITIONS) -> dict[tuple[str, int], float]:
    """One ngspice process: every condition at every supply."""
    if not supplies:
        raise StackNodeError("no supplies to run")
    corner = Corner(supplies[0], mos, temperature)
    deck = render_stack_deck(corner, netlist or paths.stdcell_spice(), supplies, conditions)
    result = run_deck(deck, run_dir, name="stack_node.sp")
    return parse_stack_nodes(result.stdout, supplies, conditions)


def closed_form(cond: Condition, nmos: Params, pmos: Params, vdd: float) -> float | None:
    if cond.closed_form == "eq11":
        return nmos_stack_node(nmos, vdd)
    if cond.closed_form == "eq16":
        return pmos_stack_node(pmos, vdd)
    if cond.closed_form is None:
        return None
    raise StackNodeError(f"{cond.key}: unknown closed form {cond.closed_form!r}")


def stack_node_rows(nmos: Params, pmos: Params, run_dir: Path, mos: str = "mos_tt",
                    temperature: float = 25.0, netlist: Path | None = None,
                    supplies: tuple[float, ...] = SUPPLIES) -> list[StackNodeRow]:
    """Simulated node and closed form per supply and condition (nmos Params for Eq. (11), pmos
    Params for Eq. (16)); the Params' Vt must be the thermal voltage of the run's temperature."""
    vt = thermal_voltage(temperature)
    for name, p in (("nmos", nmos), ("pmos", pmos)):
        if abs(p.vt - vt) > VT_MATCH * vt:
            raise StackNodeError(f"the {name} parameters hold for Vt {p.vt:.6g} V; the run at "
                                 f"{temperature:g} C has Vt {vt:.6g} V")
    nodes = simulate_stack_nodes(run_dir, mos, temperature, netlist, supplies)
    return [StackNodeRow(v, c.key, c.text, nodes[(c.key, k)], closed_form(c, nmos, pmos, v),
                         c.stack_model == PMOS)
            for c in CONDITIONS for k, v in enumerate(supplies)]


@lru_cache(maxsize=1)
def _template() -> jinja2.Template:
    env = jinja2.Environment(loader=jinja2.PackageLoader("pisublib", "templates"),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    return env.get_template("stack_nodes.md.j2")


def stack_node_table(rows: list[StackNodeRow], mos: str, temperature: float) -> str:
    """The rows as a short markdown section for the report."""
    return _template().render(rows=rows, mos=mos, temperature=temperature)
