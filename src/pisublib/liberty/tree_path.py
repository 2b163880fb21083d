"""Paths into a Liberty Group tree, in the form the compare module prints.

A path is steps joined by '/', optionally led by the library's own step:

    cell(sg13g2_inv_1)/pin(Y)/timing()#2/cell_rise/values
    library(x)/cell(sg13g2_inv_1)/area

A step ``kind(a, b)`` names the groups of that kind with exactly those
arguments (``timing()``: no argument); a bare ``name`` names the groups of
that kind whatever their arguments and the attributes of that name; ``#n``
picks the n-th of those (1-based, in file order). Every step must name
exactly one item: none, or more than one without ``#n``, is an error naming
the path.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from .model import Group, Item, LibertyError

_STEP = re.compile(r"\s*(?P<kind>[^()#/\s]+)\s*(?:\((?P<args>[^()]*)\))?\s*(?:#(?P<nth>[1-9][0-9]*))?\s*")


@dataclass(frozen=True)
class Step:
    kind: str
    args: tuple[str, ...] | None
    nth: int | None

    def text(self) -> str:
        args = "" if self.args is None else f"({', '.join(self.args)})"
        return f"{self.kind}{args}" + ("" if self.nth is None else f"#{self.nth}")


def _split(text: str) -> list[str]:
    """Split on '/' outside parentheses."""
    parts, depth, start = [], 0, 0
    for n, ch in enumerate(text):
        depth += {"(": 1, ")": -1}.get(ch, 0)
        if ch == "/" and depth == 0:
            parts.append(text[start:n])
            start = n + 1
    parts.append(text[start:])
    return parts


def parse_path(text: str) -> list[Step]:
    steps = []
    for part in _split(text):
        m = _STEP.fullmatch(part)
        if m is None:
            raise LibertyError(f"path {text!r}: step {part!r} is not kind(args), name or name#n")
        args = m["args"]
        args = None if args is None else tuple(a.strip().strip('"') for a in args.split(",") if a.strip())
        steps.append(Step(m["kind"], args, int(m["nth"]) if m["nth"] else None))
    if not steps:
        raise LibertyError(f"path {text!r} is empty")
    return steps


def _matches(item: Item, step: Step) -> bool:
    if isinstance(item, Group):
        return item.kind == step.kind and (step.args is None or tuple(item.args) == step.args)
    return step.args is None and item.name == step.kind


def _pick(group: Group, step: Step, path: str) -> int:
    found = [n for n, item in enumerate(group.items) if _matches(item, step)]
    where = f"path {path!r}: step {step.text()} under {group.label()}"
    if step.nth is not None:
        if step.nth > len(found):
            raise LibertyError(f"{where} matches nothing ({len(found)} item(s) of that name)")
        return found[step.nth - 1]
    if not found:
        raise LibertyError(f"{where} matches nothing")
    if len(found) > 1:
        lines = ", ".join(f"line {group.items[n].line}" for n in found)
        raise LibertyError(f"{where} matches {len(found)} items ({lines}); add #n to pick one")
    return found[0]


def resolve(top: Group, path: str) -> tuple[Group, int]:
    """The parent group and the index in its items of the one item the path names."""
    steps = parse_path(path)
    if steps[0].kind == top.kind and (steps[0].args is None or list(steps[0].args) == top.args):
        steps = steps[1:]
    if not steps:
        raise LibertyError(f"path {path!r} names the library itself, not an item in it")
    parent = top
    for depth, step in enumerate(steps):
        index = _pick(parent, step, path)
        if depth == len(steps) - 1:
            return parent, index
        child = parent.items[index]
        if not isinstance(child, Group):
            raise LibertyError(f"path {path!r}: {step.text()} is an attribute, not a group")
        parent = child
    raise LibertyError(f"path {path!r} is empty")
