"""Neutral Group tree -> Liberty text, through jinja2 templates.

``write_text`` prints a whole tree; ``write_split`` writes a library split by
cell into files whose sorted concatenation is exactly ``write_text``:
``00_header.lib`` (the ``library (...) {`` line and every non-cell item),
``10_cell_NNN_<name>.lib`` per cell in library order, ``99_footer.lib``.
"""
from __future__ import annotations

import os
import re
import shutil
import tempfile
from functools import lru_cache
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from .model import Group, LibertyError

TEMPLATES = Path(__file__).with_name("templates")
HEADER_FILE = "00_header.lib"
FOOTER_FILE = "99_footer.lib"
CELL_FILE_RE = re.compile(r"10_cell_\d+_.*\.lib")


@lru_cache(maxsize=1)
def _macros():
    env = Environment(loader=FileSystemLoader(str(TEMPLATES)), undefined=StrictUndefined,
                      autoescape=False, keep_trailing_newline=True)
    return env.get_template("liberty.lib.j2").module


def _check_quotes(group: Group) -> None:
    """A quoted token cannot hold a double quote: Liberty has no escape for it."""
    stack = [group]
    while stack:
        g = stack.pop()
        for text, quoted in zip(g.args, g.args_quoted):
            if quoted and '"' in text:
                raise LibertyError(f"{g.label()} (line {g.line}): argument {text!r} holds a double quote")
        for i in g.items:
            if isinstance(i, Group):
                stack.append(i)
            elif getattr(i, "node", "") == "attribute":
                if i.quoted and '"' in i.value:
                    raise LibertyError(f"{g.label()}: attribute {i.name} (line {i.line}) holds a double quote")
            elif any(q and '"' in v for v, q in zip(i.values, i.quoted)):
                raise LibertyError(f"{g.label()}: {i.name} (line {i.line}) holds a double quote")


def write_text(group: Group) -> str:
    """The whole tree as Liberty text, ending with a newline."""
    _check_quotes(group)
    return str(_macros().group(group, 0))


def write_file(group: Group, path: str | Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(write_text(group))
    return path


def _split_parts(group: Group) -> tuple[list, list[Group]]:
    """Non-cell items and cells; a non-cell item after the first cell cannot be split."""
    head, cells = [], []
    for item in group.items:
        if isinstance(item, Group) and item.kind == "cell":
            cells.append(item)
        elif cells:
            name = getattr(item, "kind", None) or item.name
            raise LibertyError(f"{group.label()}: {name} at line {item.line} follows a cell; "
                               "a split library holds every non-cell item before its cells")
        else:
            head.append(item)
    return head, cells


def cell_file_name(index: int, width: int, cell_name: str) -> str:
    safe = re.sub(r"[^A-Za-z0-9_.-]", "_", cell_name)
    return f"10_cell_{index:0{width}d}_{safe}.lib"


def write_split(group: Group, out_dir: str | Path) -> list[Path]:
    """Write the library split by cell; returns the files in merge order.

    Files of an earlier split in out_dir are removed first, so that
    ``cat out_dir/*.lib`` always gives exactly write_text(group).
    """
    _check_quotes(group)
    head, cells = _split_parts(group)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.lib"):
        if old.name in (HEADER_FILE, FOOTER_FILE) or CELL_FILE_RE.fullmatch(old.name):
            old.unlink()
    macros = _macros()
    width = max(3, len(str(max(len(cells) - 1, 0))))
    texts = [(HEADER_FILE, str(macros.open_group(group, 0)) + "".join(str(macros.item(i, 1)) for i in head))]
    texts += [(cell_file_name(n, width, c.name), str(macros.group(c, 1))) for n, c in enumerate(cells)]
    texts.append((FOOTER_FILE, str(macros.close_group(group, 0))))
    paths = []
    for name, text in texts:
        (out / name).write_text(text)
        paths.append(out / name)
    return paths


def _is_split_file(path: Path) -> bool:
    return path.name in (HEADER_FILE, FOOTER_FILE) or bool(CELL_FILE_RE.fullmatch(path.name))


def replace_split(group: Group, out_dir: str | Path) -> list[Path]:
    """Write the split library into a new folder beside out_dir, then put it in out_dir's place.

    Nothing is left behind when the write fails; an existing out_dir is replaced only when it
    holds split Liberty files alone (a folder holding anything else is refused, untouched).
    """
    out = Path(out_dir)
    if out.exists():
        if not out.is_dir():
            raise LibertyError(f"{out}: exists and is not a folder")
        others = sorted(p.name for p in out.iterdir() if not _is_split_file(p))
        if others:
            raise LibertyError(f"{out}: holds files other than split Liberty files "
                               f"({', '.join(others[:5])}); not replaced")
    out.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{out.name}.new-", dir=out.parent))
    old = None
    try:
        names = [p.name for p in write_split(group, staging)]
        if out.exists():
            old = Path(tempfile.mkdtemp(prefix=f".{out.name}.old-", dir=out.parent))
            os.replace(out, old / out.name)
        os.replace(staging, out)
    except BaseException:
        if old is not None and (old / out.name).exists() and not out.exists():
            os.replace(old / out.name, out)
        shutil.rmtree(staging, ignore_errors=True)
        if old is not None:
            shutil.rmtree(old, ignore_errors=True)
        raise
    if old is not None:
        shutil.rmtree(old, ignore_errors=True)
    return [out / name for name in names]


def merge_split(out_dir: str | Path) -> str:
    """What ``cat out_dir/*.lib`` gives: the split files joined in sorted order."""
    files = sorted(Path(out_dir).glob("*.lib"))
    if not files:
        raise LibertyError(f"{out_dir}: no split Liberty files (*.lib) to merge")
    return "".join(f.read_text() for f in files)
