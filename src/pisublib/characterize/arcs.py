"""Timing arcs derived from a cell's boolean function, one per sensitising state.

A state of an input pin is an assignment of the other inputs under which the
pin controls the output; its sense follows from the output's value with the
pin at 1. Every state is measured on its own (Arc: its own stimulus, side
inputs held at the state's levels).

The Liberty timing groups (TimingArc) gather the states of a pin as the kit's
shipped typical corner groups them:
- one state, or several that share a sense and a drive network (the on
  devices that set the stage nodes, read from the netlist by
  kit.switch_level): one unconditioned group;
- states whose sense or drive network differs: a `when` group for each class
  of states, and the unconditioned group over every state (non_unate where
  the senses differ).
A group over several states holds, at each point, the greatest value of its
states (the worst case); verify.unseen reads a group the same way, by
Liberty's meaning: an unconditioned group stands for every sensitising state
of its pin, a `when` group for the states its condition admits.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from typing import Callable, Hashable

from pisublib.kit.functions import evaluate, parse_function, pins_of

EDGES = ("rise", "fall")
SENSES = ("positive_unate", "negative_unate", "non_unate")


class ArcError(ValueError):
    """A cell whose function gives no usable arc."""


def other_edge(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class Arc:
    """One sensitising state of one input pin: the side inputs' levels and the sense they give."""
    cell: str
    pin: str
    output: str
    side: tuple[tuple[str, bool], ...]
    sense: str                       # positive_unate | negative_unate

    def output_edge(self, input_edge: str) -> str:
        return input_edge if self.sense == "positive_unate" else other_edge(input_edge)

    def input_edge(self, output_edge: str) -> str:
        return output_edge if self.sense == "positive_unate" else other_edge(output_edge)

    @property
    def condition(self) -> str:
        """The state as a Liberty condition over the side inputs: 'B', '!B', '(A1 * !A2)'."""
        return condition_text(self.side)

    @property
    def tag(self) -> str:
        """A name for run folders: the pin and the side levels, e.g. B1_A1_nA2."""
        return "_".join([self.pin] + [(n if v else f"n{n}") for n, v in self.side])

    @property
    def label(self) -> str:
        state = f" ({self.condition})" if self.side else ""
        return f"{self.cell}/{self.pin}->{self.output}{state}"


def condition_text(side: tuple[tuple[str, bool], ...]) -> str:
    literals = [n if v else f"!{n}" for n, v in side]
    if not literals:
        return "1"
    return literals[0] if len(literals) == 1 else "(" + " * ".join(literals) + ")"


@dataclass(frozen=True)
class TimingArc:
    """One Liberty timing group: its related pin, sense, `when` and the states it stands for."""
    cell: str
    pin: str
    output: str
    sense: str                        # positive_unate | negative_unate | non_unate
    when: str | None
    states: tuple[Arc, ...]

    def __post_init__(self):
        if self.sense not in SENSES:
            raise ArcError(f"{self.cell}/{self.pin}: timing_sense {self.sense!r}; valid: {', '.join(SENSES)}")
        if not self.states:
            raise ArcError(f"{self.cell}/{self.pin} when {self.when}: a timing group with no state")

    @property
    def key(self) -> tuple[str, str, str]:
        """(cell, related pin, when) with '' for an unconditioned group."""
        return (self.cell, self.pin, self.when or "")

    @property
    def label(self) -> str:
        cond = f" when {self.when}" if self.when else ""
        return f"{self.cell}/{self.pin}->{self.output}{cond}"

    def drivers(self, out_edge: str) -> list[tuple[Arc, str]]:
        """(state, input edge) that drives out_edge in each state: the input edge the group's sense
        gives (a non_unate group: the one each state's own sense gives)."""
        if self.sense == "positive_unate":
            return [(a, out_edge) for a in self.states]
        if self.sense == "negative_unate":
            return [(a, other_edge(out_edge)) for a in self.states]
        return [(a, a.input_edge(out_edge)) for a in self.states]


def _sensitising(tree, pin: str, others: list[str]):
    for values in itertools.product((False, True), repeat=len(others)):
        side = dict(zip(others, values))
        low = evaluate(tree, {**side, pin: False})
        high = evaluate(tree, {**side, pin: True})
        if low != high:
            yield side, high


def _checked_tree(cell: str, function: str, inputs: list[str], output: str):
    tree = parse_function(function)
    unknown = pins_of(tree) - set(inputs)
    if unknown:
        raise ArcError(f"{cell}: function {function!r} names pins {sorted(unknown)} that are not inputs {inputs}")
    return tree


def pin_states(cell: str, function: str, inputs: list[str], output: str, pin: str) -> list[Arc]:
    """Every sensitising state of one pin, side inputs in the cell's input order, states in counting
    order."""
    tree = _checked_tree(cell, function, inputs, output)
    others = [p for p in inputs if p != pin]
    states = [Arc(cell, pin, output, tuple((p, side[p]) for p in others),
                  "positive_unate" if high else "negative_unate")
              for side, high in _sensitising(tree, pin, others)]
    if not states:
        raise ArcError(f"{cell}: pin {pin} never controls {output} in {function!r}")
    return states


def arc_states(cell: str, function: str, inputs: list[str], output: str) -> list[Arc]:
    """Every sensitising state of every input pin, pins in the cell's input order."""
    return [a for pin in inputs for a in pin_states(cell, function, inputs, output, pin)]


def _join_conditions(states: list[Arc]) -> str:
    texts = [s.condition for s in states]
    return texts[0] if len(texts) == 1 else " + ".join(texts)


def group_states(states: list[Arc], network: Callable[[Arc], Hashable]) -> list[TimingArc]:
    """The timing groups of one pin's states (see the module's docstring); network gives a state's
    drive network (anything comparable)."""
    first = states[0]
    classes: dict[tuple, list[Arc]] = {}
    for s in states:
        classes.setdefault((s.sense, network(s)), []).append(s)
    if len(classes) == 1:
        return [TimingArc(first.cell, first.pin, first.output, first.sense, None, tuple(states))]
    groups = [TimingArc(first.cell, first.pin, first.output, members[0].sense, _join_conditions(members),
                        tuple(members)) for members in classes.values()]
    senses = {s.sense for s in states}
    overall = senses.pop() if len(senses) == 1 else "non_unate"
    groups.append(TimingArc(first.cell, first.pin, first.output, overall, None, tuple(states)))
    return groups


def timing_arcs(states: list[Arc], network: Callable[[Arc], Hashable]) -> list[TimingArc]:
    """The timing groups of a cell's states, pin by pin in the states' order."""
    by_pin: dict[str, list[Arc]] = {}
    for s in states:
        by_pin.setdefault(s.pin, []).append(s)
    return [g for pin_list in by_pin.values() for g in group_states(pin_list, network)]


def when_admits(when: str, pin: str, side: dict[str, bool]) -> bool:
    """Whether a `when` condition holds for the side levels; a condition naming the related pin
    itself or a pin with no level is an error."""
    tree = parse_function(when)
    named = pins_of(tree)
    if pin in named or named - set(side):
        raise ArcError(f"when condition {when!r} names {sorted(named - set(side)) or [pin]}, not only "
                       f"side inputs of {pin} ({sorted(side)})")
    return evaluate(tree, side)


def states_of_group(cell: str, function: str, inputs: list[str], output: str, pin: str, sense: str,
                    when: str | None) -> TimingArc:
    """A written timing group read by Liberty's meaning: an unconditioned group stands for every
    sensitising state of its pin, a `when` group for those its condition admits. A group that
    admits no state is an error."""
    states = pin_states(cell, function, inputs, output, pin)
    if when is not None:
        states = [s for s in states if when_admits(when, pin, dict(s.side))]
    if not states:
        raise ArcError(f"{cell}/{pin}: the when condition {when!r} admits no sensitising state of the pin")
    return TimingArc(cell, pin, output, sense, when, tuple(states))


def arcs_from_function(cell: str, function: str, inputs: list[str], output: str) -> list[Arc]:
    """The first sensitising state of each pin (a cell whose pins each have one state, such as an
    inverter or a two-input NAND, has no other)."""
    return [pin_states(cell, function, inputs, output, pin)[0] for pin in inputs]
