"""Index grids of the delay tables at each supply.

At the kit's nominal supply the grid is the shipped template's. Below it the
load index and the template's shape stay, and the input-transition index is
the shipped one times one factor for that supply: the ratio of
sg13g2_inv_1's output transitions at the two supplies, measured driving the
largest load from the smallest input transition, the greater of the rise and
fall ratios, rounded up to two significant digits.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from pisublib.characterize import measure
from pisublib.characterize.arcs import arcs_from_function
from pisublib.characterize.corner import Corner
from pisublib.characterize import window
from pisublib.kit.netlist import read_subckt

REFERENCE_CELL = "sg13g2_inv_1"
SIGNIFICANT_DIGITS = 4          # of an index value that pisublib inserts


class GridError(ValueError):
    """An index interval that cannot be split."""


@dataclass(frozen=True)
class Grid:
    template: str
    slews: tuple[float, ...]     # index_1, s
    loads: tuple[float, ...]     # index_2, F
    slew_factor: float = 1.0


@dataclass(frozen=True)
class SlewFactor:
    factor: float
    vdd: float
    nominal_vdd: float
    load: float
    input_transition: float
    transitions: dict            # (vdd, output edge) -> measured transition, s

    def describe(self) -> str:
        parts = ", ".join(f"{edge} {t * 1e9:.6g} ns at {v:g} V" for (v, edge), t in sorted(self.transitions.items()))
        return (f"input-transition index = shipped index x {self.factor:g}: the greater ratio of "
                f"{REFERENCE_CELL} output transitions at {self.vdd:g} V and {self.nominal_vdd:g} V "
                f"driving {self.load * 1e12:g} pF from a {self.input_transition * 1e9:g} ns input "
                f"({parts}), rounded up to two significant digits")


def geometric_midpoint(lo: float, hi: float) -> float:
    """sqrt(lo * hi) rounded to SIGNIFICANT_DIGITS; strictly inside (lo, hi) or an error."""
    if not 0 < lo < hi:
        raise GridError(f"interval ({lo!r}, {hi!r}) is not increasing and positive")
    exact = math.sqrt(lo * hi)
    digits = SIGNIFICANT_DIGITS - 1 - math.floor(math.log10(exact))
    mid = round(exact, digits)
    if not lo < mid < hi:
        raise GridError(f"interval ({lo!r}, {hi!r}) is too narrow to split at {SIGNIFICANT_DIGITS} digits")
    return mid


def round_up_2sig(x: float) -> float:
    if not x > 0:
        raise ValueError(f"a slew factor must be positive, not {x!r}")
    exp = math.floor(math.log10(x)) - 1
    return math.ceil(x / 10 ** exp - 1e-9) * 10 ** exp


def greater_ratio(low: dict[str, float], nominal: dict[str, float]) -> float:
    """max over edges of low[edge] / nominal[edge]."""
    return max(low[e] / nominal[e] for e in nominal)


def output_transitions(corner: Corner, netlist: Path, function: str, slew: float, load: float,
                       th: measure.Thresholds, run_dir: Path) -> dict[str, float]:
    sub = read_subckt(netlist, REFERENCE_CELL)
    arc = arcs_from_function(REFERENCE_CELL, function, ["A"], "Y")[0]
    out = {}
    for in_edge in ("rise", "fall"):
        res = window.probe(sub, arc, in_edge, slew, load, corner, netlist, th, run_dir / in_edge)
        out[res.out_edge] = res.transition
    return out


def derive_slew_factor(low: Corner, nominal: Corner, netlist: Path, function: str,
                       base: Grid, th: measure.Thresholds, run_dir: Path) -> SlewFactor:
    slew, load = base.slews[0], base.loads[-1]
    at_low = output_transitions(low, netlist, function, slew, load, th, run_dir / low.label)
    at_nom = output_transitions(nominal, netlist, function, slew, load, th, run_dir / nominal.label)
    measured = {(low.vdd, e): t for e, t in at_low.items()} | {(nominal.vdd, e): t for e, t in at_nom.items()}
    return SlewFactor(round_up_2sig(greater_ratio(at_low, at_nom)), low.vdd, nominal.vdd, load, slew, measured)


def scaled_grid(base: Grid, factor: SlewFactor, template: str) -> Grid:
    return Grid(template, tuple(s * factor.factor for s in base.slews), base.loads, factor.factor)
