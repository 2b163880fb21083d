"""DC truth table of a cell's transistor netlist, checked against its function string."""
from __future__ import annotations

import itertools
import re
from pathlib import Path

from pisublib.characterize.corner import Corner
from pisublib.decks.render import render, spice_number
from pisublib.kit.functions import truth_table
from pisublib.kit.netlist import Subckt
from pisublib.sim.ngspice import run_deck

LOGIC_MARGIN = 0.1   # a level counts as 0 below 10 % and as 1 above 90 % of the supply

_LINE = re.compile(r"^TRUTH (\d+) (\S+)\s*$", re.M)


class TruthError(RuntimeError):
    """The netlist's DC levels do not settle to logic values, or disagree with the function."""


def render_truth(subckt: Subckt, output: str, corner: Corner, netlist: Path) -> tuple[str, list[tuple[bool, ...]]]:
    inputs = [p for p in subckt.signal_ports if p != output]
    vectors = list(itertools.product((False, True), repeat=len(inputs)))
    rows = [dict(index=k, levels=[(p, spice_number(corner.vdd if b else 0.0)) for p, b in zip(inputs, vec)])
            for k, vec in enumerate(vectors)]
    conn = [("out" if p == output else p.lower() if p in ("VDD", "VSS") else f"in_{p}") for p in subckt.ports]
    deck = render("dc_truth.sp.j2", cell=subckt.name, vdd=spice_number(corner.vdd), inputs=inputs,
                  corner=corner.mos, corner_lib=corner.corner_lib(), temperature=corner.temperature,
                  netlist=str(Path(netlist).resolve()), connections=conn, vectors=rows, output_node="out")
    return deck, vectors


def parse_levels(stdout: str, count: int, vdd: float) -> list[bool]:
    found = {int(k): float(v) for k, v in _LINE.findall(stdout)}
    if sorted(found) != list(range(count)):
        raise TruthError(f"DC run printed vectors {sorted(found)}, expected 0..{count - 1}")
    levels = []
    for k in range(count):
        v = found[k]
        if v <= LOGIC_MARGIN * vdd:
            levels.append(False)
        elif v >= (1 - LOGIC_MARGIN) * vdd:
            levels.append(True)
        else:
            raise TruthError(f"vector {k}: output {v:.4g} V is neither logic level at {vdd} V")
    return levels


def simulated_truth(subckt: Subckt, output: str, corner: Corner, netlist: Path,
                    run_dir: Path) -> dict[tuple[bool, ...], bool]:
    deck, vectors = render_truth(subckt, output, corner, netlist)
    result = run_deck(deck, run_dir, name="truth.sp")
    return dict(zip(vectors, parse_levels(result.stdout, len(vectors), corner.vdd)))


def check_function(subckt: Subckt, output: str, function: str, corner: Corner, netlist: Path,
                   run_dir: Path) -> None:
    """Raise TruthError naming each input vector where the netlist and the function disagree."""
    inputs = [p for p in subckt.signal_ports if p != output]
    expected = truth_table(function, inputs)
    simulated = simulated_truth(subckt, output, corner, netlist, run_dir)
    wrong = [vec for vec in expected if expected[vec] != simulated[vec]]
    if wrong:
        shown = ", ".join("".join("1" if b else "0" for b in vec) for vec in wrong)
        raise TruthError(f"{subckt.name}: function {function!r} disagrees with the DC run at "
                         f"{inputs} = {shown}")
