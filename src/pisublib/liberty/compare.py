"""Exact tree comparison of two Liberty Group trees.

Every group, argument, attribute and table value is compared by its token
text and quoting; line numbers are ignored. Each difference is returned with
its path, e.g. ``library(x)/cell(y)/pin(Z)/timing()#2/cell_rise(T)/values``.
"""
from __future__ import annotations

from difflib import SequenceMatcher

from .model import Attribute, Group, Item


def _key(item: Item) -> tuple:
    if isinstance(item, Group):
        return ("group", item.kind, tuple(item.args))
    return (item.node, item.name)


def _describe(item: Item) -> str:
    if isinstance(item, Group):
        return f"group {item.label()} (line {item.line})"
    return f"{item.node} {item.name} (line {item.line})"


def step_names(items: list[Item]) -> list[str]:
    """Path elements: label, plus #n for the n-th repeat of the same key."""
    seen: dict = {}
    names = []
    for item in items:
        key = _key(item)
        seen[key] = seen.get(key, 0) + 1
        base = item.label() if isinstance(item, Group) else item.name
        names.append(base if seen[key] == 1 else f"{base}#{seen[key]}")
    return names


def _diff_leaf(a: Item, b: Item, path: str) -> list[str]:
    if isinstance(a, Attribute):
        if (a.value, a.quoted) != (b.value, b.quoted):
            return [f"{path}: value {_show(a.value, a.quoted)} != {_show(b.value, b.quoted)}"]
        if a.semicolon != b.semicolon:
            return [f"{path}: ends {_ending(a)} != {_ending(b)}"]
        return []
    out = []
    if len(a.values) != len(b.values):
        out.append(f"{path}: {len(a.values)} values != {len(b.values)} values")
    for n, (va, qa, vb, qb) in enumerate(zip(a.values, a.quoted, b.values, b.quoted)):
        if (va, qa) != (vb, qb):
            out.append(f"{path}[{n}]: {_show(va, qa)} != {_show(vb, qb)}")
    return out


def _ending(a: Attribute) -> str:
    return "with ';'" if a.semicolon else "at the line"


def _show(text: str, quoted: bool) -> str:
    return f'"{text}"' if quoted else text


def _diff_pair(a: Item, b: Item, path: str) -> list[str]:
    if isinstance(a, Group):
        return _diff_group_body(a, b, path)
    return _diff_leaf(a, b, path)


def _diff_group_body(a: Group, b: Group, path: str) -> list[str]:
    out = []
    if a.args_quoted != b.args_quoted:
        out.append(f"{path}: argument quoting {a.args_quoted} != {b.args_quoted}")
    keys_a, keys_b = [_key(i) for i in a.items], [_key(i) for i in b.items]
    if keys_a == keys_b:
        for ia, ib, name in zip(a.items, b.items, step_names(a.items)):
            out += _diff_pair(ia, ib, f"{path}/{name}")
        return out
    return out + _diff_unaligned(a.items, b.items, keys_a, keys_b, path)


def _diff_unaligned(items_a, items_b, keys_a, keys_b, path: str) -> list[str]:
    """Align differing item lists; report items only in one side, and moved items."""
    out = []
    names_a = step_names(items_a)
    matcher = SequenceMatcher(None, keys_a, keys_b, autojunk=False)
    only_a, only_b = [], []
    for op, a0, a1, b0, b1 in matcher.get_opcodes():
        if op == "equal":
            for na, nb in zip(range(a0, a1), range(b0, b1)):
                out += _diff_pair(items_a[na], items_b[nb], f"{path}/{names_a[na]}")
        else:
            only_a += [(n, items_a[n]) for n in range(a0, a1)]
            only_b += [(n, items_b[n]) for n in range(b0, b1)]
    moved_b = set()
    for na, ia in only_a:
        match = next((nb for nb, ib in only_b if nb not in moved_b and _key(ib) == _key(ia)), None)
        if match is None:
            out.append(f"{path}: only in first: {_describe(ia)} at item {na}")
            continue
        moved_b.add(match)
        out.append(f"{path}: order differs: {_describe(ia)} is item {na} in first, item {match} in second")
        out += _diff_pair(ia, items_b[match], f"{path}/{names_a[na]}")
    out += [f"{path}: only in second: {_describe(ib)} at item {nb}"
            for nb, ib in only_b if nb not in moved_b]
    return out


def diff_groups(a: Group, b: Group) -> list[str]:
    """Every difference between two trees, each with its path; [] when equal."""
    if (a.kind, a.args) != (b.kind, b.args):
        top = [f"top: group {a.label()} != {b.label()}"]
        return top + (_diff_group_body(a, b, a.label()) if a.kind == b.kind else [])
    return _diff_group_body(a, b, a.label())
