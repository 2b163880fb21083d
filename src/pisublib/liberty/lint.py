"""Problems in a Liberty tree that OpenSTA reads without a word.

Rules (each problem names the line and the group path):
  timing_sense  a timing group of a delay arc (any timing_type but the
                constraint types: setup/hold/recovery/removal/skew/nochange/
                non_seq/min_pulse_width/minimum_period) without timing_sense,
                or any timing_sense not positive_unate/negative_unate/non_unate;
  voltage       an operating_conditions voltage that differs from nom_voltage;
  shape         a table whose values shape differs from its index sizes, or
                whose own index sizes differ from its template's;
  index         a table or template index that is not strictly increasing;
  function      a pin function naming a pin (or ff/latch variable) the cell lacks.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from .library import Library
from .model import ComplexAttribute, Group, LibertyError
from .parse import parse_file

SENSES = ("positive_unate", "negative_unate", "non_unate")
CONSTRAINT_TYPE = re.compile(r"(setup|hold|recovery|removal|skew|nochange|non_seq)_\w+"
                             r"|min_pulse_width|minimum_period")
TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")
STATE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9:]+\])?")


def _numbers(attr: ComplexAttribute) -> list[float] | None:
    try:
        return [float(w) for v in attr.values for w in re.split(r"[\s,\\]+", v) if w]
    except ValueError:
        return None


def _where(source: str, line: int, path: str) -> str:
    return f"{source}:{line}: {path}"


def lint_timing(timing: Group, path: str, source: str) -> list[str]:
    sense = timing.attribute("timing_sense")
    ttype = timing.attribute("timing_type")
    kind = ttype.value if ttype else "combinational"
    if sense is None:
        if CONSTRAINT_TYPE.fullmatch(kind):
            return []
        return [f"{_where(source, timing.line, path)}: timing group ({kind}) has no timing_sense"]
    if sense.value not in SENSES:
        return [f"{_where(source, sense.line, path)}: timing_sense {sense.value!r} is not one of "
                f"{', '.join(SENSES)}"]
    return []


def lint_voltage(lib: Group, source: str) -> list[str]:
    nom = lib.attribute("nom_voltage")
    out = []
    for oc in lib.groups("operating_conditions"):
        volt = oc.attribute("voltage")
        if volt is None:
            continue
        where = _where(source, volt.line, f"{lib.label()}/{oc.label()}")
        if nom is None:
            out.append(f"{where}: voltage {volt.value} but the library has no nom_voltage")
            continue
        try:
            same = math.isclose(float(volt.value), float(nom.value), rel_tol=1e-9)
        except ValueError:
            same = False
        if not same:
            out.append(f"{where}: voltage {volt.value} differs from nom_voltage {nom.value} "
                       f"(line {nom.line})")
    return out


def _index_problems(attr: ComplexAttribute, path: str, source: str) -> tuple[list[str], int | None]:
    values = _numbers(attr)
    where = _where(source, attr.line, f"{path}/{attr.name}")
    if values is None:
        return [f"{where}: index holds a value that is not a number"], None
    if any(b <= a for a, b in zip(values, values[1:])):
        return [f"{where}: index {values} is not strictly increasing"], len(values)
    return [], len(values)


def lint_template(group: Group, path: str, source: str) -> list[str]:
    out = []
    for name in ("index_1", "index_2", "index_3"):
        attr = group.complex(name)
        if attr is not None:
            out += _index_problems(attr, path, source)[0]
    return out


def lint_table(table: Group, templates: dict[str, Group], path: str, source: str) -> list[str]:
    template = templates.get(table.name)
    if template is None and table.name != "scalar":
        return [f"{_where(source, table.line, path)}: template {table.name!r} is not defined"]
    out, sizes = [], []
    for name in ("index_1", "index_2"):
        own = table.complex(name)
        tmpl = template.complex(name) if template is not None else None
        size_t = len(_numbers(tmpl) or []) if tmpl is not None else None
        size = size_t
        if own is not None:
            problems, size = _index_problems(own, path, source)
            out += problems
            if size_t is not None and size is not None and size != size_t:
                out.append(f"{_where(source, own.line, path)}: {name} has {size} points, "
                           f"template {table.name} has {size_t}")
        sizes.append(size)
    return out + _shape_problems(table, sizes, path, source)


def _shape_problems(table: Group, sizes: list, path: str, source: str) -> list[str]:
    values = table.complex("values")
    if values is None or None in sizes[:1]:
        return []
    rows = [len(_numbers(ComplexAttribute("values", [v], [True])) or []) for v in values.values]
    n1, n2 = sizes
    if n2 is None:
        ok = rows == [n1] or rows == [1] * n1
        want = f"{n1}"
    else:
        ok = rows == [n2] * n1
        want = f"{n1} x {n2}"
    if ok:
        return []
    return [f"{_where(source, values.line, path)}: values are {len(rows)} rows of {rows}, "
            f"index sizes want {want}"]


def lint_function(cell: Group, source: str) -> list[str]:
    known = {name for pin in cell.groups("pin") for name in pin.args}
    known |= {a for kind in STATE_GROUPS for g in cell.groups(kind) for a in g.args}
    out = []
    for pin in cell.groups("pin"):
        function = pin.attribute("function")
        if function is None:
            continue
        missing = sorted({n for n in IDENTIFIER.findall(function.value) if n not in known})
        if missing:
            path = f"{cell.label()}/{pin.label()}"
            out.append(f"{_where(source, function.line, path)}: function {function.value!r} "
                       f"names {', '.join(missing)}, not a pin of the cell")
    return out


def _walk_tables(group: Group, templates: dict, path: str, source: str) -> list[str]:
    out = []
    for child in group.groups():
        child_path = f"{path}/{child.label()}"
        if child.kind == "timing":
            out += lint_timing(child, child_path, source)
        if child.complex("values") is not None:
            out += lint_table(child, templates, child_path, source)
        else:
            out += _walk_tables(child, templates, child_path, source)
    return out


def table_problems(lib: Group, source: str) -> list[str]:
    """The shape and index problems alone: every template and every table of every cell."""
    templates = {g.name: g for kind in TEMPLATE_KINDS for g in lib.groups(kind)}
    out = []
    for kind in TEMPLATE_KINDS:
        for template in lib.groups(kind):
            out += lint_template(template, f"{lib.label()}/{template.label()}", source)
    for cell in lib.groups("cell"):
        out += [p for p in _walk_tables(cell, templates, f"{lib.label()}/{cell.label()}", source)
                if "timing_sense" not in p]
    return out


def lint(lib_or_group: Library | Group | str | Path, source: str | None = None) -> list[str]:
    """Every problem found, each with source, line and group path; [] when clean.

    source names a tree's file in the messages (a Library or path names itself).
    """
    if isinstance(lib_or_group, Library):
        source, lib = lib_or_group.source, lib_or_group.group
        if lib is None:
            raise LibertyError(f"{source}: Library {lib_or_group.name} carries no Group tree to lint")
    elif isinstance(lib_or_group, Group):
        source, lib = source or "<tree>", lib_or_group
    else:
        source, lib = str(lib_or_group), parse_file(lib_or_group)
    templates = {g.name: g for kind in TEMPLATE_KINDS for g in lib.groups(kind)}
    out = lint_voltage(lib, source)
    for kind in TEMPLATE_KINDS:
        for template in lib.groups(kind):
            out += lint_template(template, f"{lib.label()}/{template.label()}", source)
    for cell in lib.groups("cell"):
        out += _walk_tables(cell, templates, f"{lib.label()}/{cell.label()}", source)
        out += lint_function(cell, source)
    return out
