"""subset, merge and edit: Liberty Group tree in, Group tree out.

Each works on the neutral syntax tree (model.py), so every group, attribute
and table value it does not touch is given back exactly as read. The header
of a library is every item of the library group that is not a cell (its
attributes, templates, operating conditions, bus types, wire loads, ...);
bus, bundle, pg_pin and every other group inside a cell moves with its cell.
"""
from __future__ import annotations

import copy
import difflib
import re
from dataclasses import dataclass, field
from pathlib import Path

from .compare import step_names
from .lint import table_problems
from .model import Attribute, ComplexAttribute, Define, Group, Item, LibertyError
from .parse import parse_arguments, parse_file, parse_text
from .tree_path import resolve
from .write import merge_split

NUMBER_LISTS = ("values", "index_1", "index_2", "index_3")


@dataclass
class Source:
    """A library tree and the file (or split folder) it was read from."""
    name: str
    tree: Group


@dataclass
class Result:
    """A command's library and the notices it prints on stderr."""
    tree: Group
    notices: list[str] = field(default_factory=list)


# ---------------------------------------------------------------- input checks

def _split_numbers(text: str) -> list[str]:
    return [w for w in re.split(r"[\s,\\]+", text) if w]


def _number_problems(group: Group, source: str) -> list[str]:
    out = []
    for item in group.items:
        if isinstance(item, Group):
            out += _number_problems(item, source)
        elif isinstance(item, ComplexAttribute) and item.name in NUMBER_LISTS:
            for word in (w for v in item.values for w in _split_numbers(v)):
                try:
                    float(word)
                except ValueError:
                    out.append(f"{source}:{item.line}: {group.label()}/{item.name}: "
                               f"{word!r} is not a number")
                    break
    return out


def check_source(src: Source) -> None:
    """A library the commands take: cells named once, every table value a number."""
    problems = _number_problems(src.tree, src.name)
    seen: dict[str, int] = {}
    for cell in src.tree.groups("cell"):
        if cell.name in seen:
            problems.append(f"{src.name}:{cell.line}: cell {cell.name} is defined twice "
                            f"(first at line {seen[cell.name]})")
        seen.setdefault(cell.name, cell.line)
    if problems:
        raise LibertyError("; ".join(problems))


def header_items(tree: Group) -> list[Item]:
    return [i for i in tree.items if not (isinstance(i, Group) and i.kind == "cell")]


def _with_items(tree: Group, items: list[Item]) -> Group:
    return Group(tree.kind, list(tree.args), items, tree.line, list(tree.args_quoted))


# ---------------------------------------------------------------- subset

def subset(src: Source, cells: list[str]) -> Result:
    """The header and the named cells, in library order. Templates stay whether used or not."""
    check_source(src)
    present = [c.name for c in src.tree.groups("cell")]
    missing = [name for name in dict.fromkeys(cells) if name not in present]
    if missing:
        raise LibertyError("; ".join(
            f"{src.name}: no cell {name}; nearest: {', '.join(difflib.get_close_matches(name, present, 5, 0.5)) or 'none'}"
            for name in missing))
    if not cells:
        raise LibertyError(f"{src.name}: no cell selected; a subset keeps at least one cell")
    wanted = set(cells)
    items = [copy.deepcopy(i) for i in src.tree.items
             if not (isinstance(i, Group) and i.kind == "cell") or i.name in wanted]
    return Result(_with_items(src.tree, items))


# ---------------------------------------------------------------- merge

_POINT_ATTRIBUTES = ("nom_voltage", "nom_process", "nom_temperature", "slew_derate_from_library",
                     "default_operating_conditions")


def _point_key(item: Item) -> tuple | None:
    """The key of a header item that fixes the operating point, units, thresholds, derate or a
    table's indices; None for any other header item (comment, date, wire loads, ...)."""
    if isinstance(item, Group):
        if item.kind in ("operating_conditions", "type") or item.kind.endswith("_template"):
            return ("group", item.kind, tuple(item.args))
        return None
    if isinstance(item, Define):
        return None
    name = item.name
    if name in _POINT_ATTRIBUTES or name.endswith("_unit") or "threshold_pct" in name:
        return (item.node, name)
    if isinstance(item, ComplexAttribute) and name == "voltage_map" and item.values:
        return ("complex", name, item.values[0])
    return None


def _point_items(tree: Group) -> dict[tuple, Item]:
    out: dict[tuple, Item] = {}
    for item in header_items(tree):
        key = _point_key(item)
        if key is not None:
            out[key] = item
    return out


def _shown(item: Item) -> str:
    if isinstance(item, Attribute):
        return f'"{item.value}"' if item.quoted else item.value
    return "(" + ", ".join(f'"{v}"' if q else v for v, q in zip(item.values, item.quoted)) + ")"


def _key_name(key: tuple) -> str:
    if key[0] == "group":
        return f"{key[1]}({', '.join(key[2])})"
    return key[1] if len(key) == 2 else f"{key[1]}({key[2]})"


def _flat(item: Item | None, path: str) -> dict[str, str]:
    """Every attribute under an item, by path, with its value as written."""
    if item is None:
        return {}
    if not isinstance(item, Group):
        return {path: _shown(item)}
    out = {path: "{}"} if not item.items else {}
    for child, name in zip(item.items, step_names(item.items)):
        out.update(_flat(child, f"{path}/{name}"))
    return out


def _is_optional(key: tuple) -> bool:
    """Templates and bus types may be defined by one file only; operating conditions may not."""
    return key[0] == "group" and key[1] != "operating_conditions"


def header_mismatches(first: Source, other: Source) -> list[str]:
    """Every operating-point, unit, threshold, derate, template and bus-type item that the two
    headers hold with another value (or that only one holds), naming the attribute, both files
    and both values."""
    a, b = _point_items(first.tree), _point_items(other.tree)
    out = []
    for key in list(a) + [k for k in b if k not in a]:
        if _is_optional(key) and (key not in a or key not in b):
            continue
        name = _key_name(key)
        flat_a, flat_b = _flat(a.get(key), name), _flat(b.get(key), name)
        if key not in a or key not in b:
            flat_a, flat_b = flat_a or {name: "nothing"}, flat_b or {name: "nothing"}
        for path in list(flat_a) + [p for p in flat_b if p not in flat_a]:
            va, vb = flat_a.get(path, "nothing"), flat_b.get(path, "nothing")
            if va != vb:
                out.append(f"{path} differs: {first.name} has {va}, {other.name} has {vb}")
    return out


def merge(sources: list[Source]) -> Result:
    """The union of the cells of libraries of one operating point; the header is the first
    file's, with the templates and bus types that only later files define added after it.
    Every pair of inputs is compared (header_mismatches), so two later files that disagree on a
    template the first lacks are refused too."""
    if len(sources) < 2:
        raise LibertyError("merge takes at least two libraries")
    for src in sources:
        check_source(src)
    first = sources[0]
    problems = [p for n, one in enumerate(sources) for other in sources[n + 1:]
                for p in header_mismatches(one, other)]
    if problems:
        raise LibertyError("merge refused, the libraries are not of one operating point: "
                           + "; ".join(problems))
    head = [copy.deepcopy(i) for i in header_items(first.tree)]
    known = {_point_key(i) for i in head}
    cells: dict[str, tuple[Group, str]] = {}
    notices = []
    for src in sources:
        for item in header_items(src.tree):
            key = _point_key(item)
            if key is not None and key[0] == "group" and key not in known:
                head.append(copy.deepcopy(item))
                known.add(key)
        for cell in src.tree.groups("cell"):
            if cell.name in cells:
                notices.append(f"merge: cell {cell.name} is in {cells[cell.name][1]} and {src.name}; "
                               f"taken from {src.name}")
            cells[cell.name] = (copy.deepcopy(cell), src.name)
    return Result(_with_items(first.tree, head + [c for c, _ in cells.values()]), notices)


# ---------------------------------------------------------------- edit

@dataclass(frozen=True)
class Edit:
    """One edit: op is set, delete, rename-library or rename-cell; text as given on the command line."""
    op: str
    text: str


def _split_assignment(text: str, op: str) -> tuple[str, str]:
    if "=" not in text:
        raise LibertyError(f"--{op} {text!r}: expected LEFT=RIGHT")
    left, right = text.split("=", 1)
    if not left.strip():
        raise LibertyError(f"--{op} {text!r}: nothing before '='")
    return left.strip(), right


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def _set_simple(attr: Attribute, value: str, path: str) -> None:
    """A value in double quotes is written quoted; a bare value keeps the attribute's quoting."""
    text, quoted = value.strip(), attr.quoted
    if len(text) >= 2 and text[0] == text[-1] == '"':
        text, quoted = text[1:-1], True
    if not text or any(ch in text for ch in ';"\n{}'):
        raise LibertyError(f"--set {path}: value {value!r} is empty or holds ';', '\"', a brace or a newline")
    if _is_number(attr.value) and not attr.quoted and not _is_number(text):
        raise LibertyError(f"--set {path}: {attr.name} holds the number {attr.value}; {text!r} is not a number")
    attr.value, attr.quoted = text, quoted


def _set_complex(attr: ComplexAttribute, value: str, path: str) -> None:
    values, quoted = parse_arguments(value, f"--set {path}")
    if attr.name in NUMBER_LISTS:
        bad = [w for v in values for w in _split_numbers(v) if not _is_number(w)]
        if bad:
            raise LibertyError(f"--set {path}: {bad[0]!r} is not a number")
    elif len(values) != len(attr.values):
        raise LibertyError(f"--set {path}: {attr.name} holds {len(attr.values)} value(s), "
                           f"{value!r} gives {len(values)}")
    attr.values, attr.quoted = values, quoted


def _apply_set(tree: Group, text: str) -> None:
    path, value = _split_assignment(text, "set")
    parent, index = resolve(tree, path)
    item = parent.items[index]
    if isinstance(item, Attribute):
        _set_simple(item, value, path)
    elif isinstance(item, ComplexAttribute):
        _set_complex(item, value, path)
    else:
        what = item.label() if isinstance(item, Group) else f"define ({', '.join(item.values)})"
        raise LibertyError(f"--set {path}: names {what}, not an attribute")


def _apply_delete(tree: Group, path: str) -> None:
    parent, index = resolve(tree, path)
    del parent.items[index]


def _apply_rename_cell(tree: Group, text: str) -> None:
    old, new = _split_assignment(text, "rename-cell")
    new = new.strip()
    if not re.fullmatch(r"[A-Za-z0-9_.$\[\]:-]+", new):
        raise LibertyError(f"--rename-cell {text!r}: {new!r} is not a cell name")
    cells = [c for c in tree.groups("cell") if c.name == old]
    if len(cells) != 1:
        raise LibertyError(f"--rename-cell {text!r}: {len(cells)} cells named {old}")
    if tree.group("cell", new) is not None:
        raise LibertyError(f"--rename-cell {text!r}: a cell {new} is already in the library")
    cells[0].args[0] = new


def _apply_rename_library(tree: Group, name: str) -> None:
    if not re.fullmatch(r"[A-Za-z0-9_.$-]+", name):
        raise LibertyError(f"--rename-library {name!r} is not a library name")
    tree.args[:1] = [name]


_EDITS = {"set": _apply_set, "delete": _apply_delete, "rename-library": _apply_rename_library,
          "rename-cell": _apply_rename_cell}


def edit(src: Source, edits: list[Edit]) -> Result:
    """The edits applied in the order given, to a copy of the library."""
    if not edits:
        raise LibertyError("edit: no --set, --delete, --rename-library or --rename-cell given")
    check_source(src)
    tree = copy.deepcopy(src.tree)
    before = set(table_problems(src.tree, src.name))
    for e in edits:
        if e.op not in _EDITS:
            raise LibertyError(f"edit: unknown operation {e.op}")
        _EDITS[e.op](tree, e.text)
    check_source(Source(src.name, tree))
    made = [p for p in table_problems(tree, src.name) if p not in before]
    if made:
        raise LibertyError(f"edit: a table no longer fits its index: {made[0]}"
                           + (f" (and {len(made) - 1} more)" if len(made) > 1 else ""))
    return Result(tree)


def read_source(path) -> Source:
    """A Liberty file, or a folder of split files (read as `make DIR.lib` would merge them)."""
    path = Path(path)
    if path.is_dir():
        return Source(str(path), parse_text(merge_split(path), f"{path}/*.lib"))
    return Source(str(path), parse_file(path))
