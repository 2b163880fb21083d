"""Timing arcs derived from a cell's boolean function.

For each input pin the side inputs take the first assignment (in counting
order) under which the pin controls the output; the sense follows from the
output's value with the pin at 1.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from pisublib.kit.functions import evaluate, parse_function, pins_of


class ArcError(ValueError):
    """A cell whose function gives no usable arc."""


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple[tuple[str, bool], ...]
    sense: str                       # positive_unate | negative_unate

    def output_edge(self, input_edge: str) -> str:
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    @property
    def label(self) -> str:
        return f"{self.cell}/{self.pin}->{self.output}"


def _sensitising(tree, pin: str, others: list[str]):
    for values in itertools.product((False, True), repeat=len(others)):
        side = dict(zip(others, values))
        low = evaluate(tree, {**side, pin: False})
        high = evaluate(tree, {**side, pin: True})
        if low != high:
            yield side, high


def arcs_from_function(cell: str, function: str, inputs: list[str], output: str) -> list[Arc]:
    tree = parse_function(function)
    unknown = pins_of(tree) - set(inputs)
    if unknown:
        raise ArcError(f"{cell}: function {function!r} names pins {sorted(unknown)} that are not inputs {inputs}")
    arcs = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        vectors = list(_sensitising(tree, pin, others))
        if not vectors:
            raise ArcError(f"{cell}: pin {pin} never controls {output} in {function!r}")
        senses = {high for _, high in vectors}
        if len(senses) != 1:
            raise ArcError(f"{cell}: pin {pin} is non_unate in {function!r}; non-unate arcs are not built yet")
        sense = "positive_unate" if senses.pop() else "negative_unate"
        side = tuple(sorted(vectors[0][0].items()))
        arcs.append(Arc(cell, pin, output, side, sense))
    return arcs
