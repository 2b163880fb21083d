"""Renders the Tcl (OpenSTA, Magic, netgen) and Yosys script templates of a package's templates/.

jinja2 with StrictUndefined.  Two filters pass a value as one word: `tcl`, a
braced Tcl word, and `ys`, a Yosys word (no white space, no quote).  A value a
filter cannot carry raises WordError; render_template() raises it as the
caller's own error class, naming the template.  SPICE decks are rendered by
pisublib.decks.render, not here.

Each package that holds script templates (pisublib.layout, pisublib.verify)
renders through this module with its own name, so the filters and the
environment's settings are written once.
"""
from __future__ import annotations

import re
from functools import lru_cache

import jinja2


class WordError(ValueError):
    """A value that cannot be passed to Tcl or Yosys as one word."""


def tcl_word(value: object) -> str:
    """A braced Tcl word; empty text and text holding a brace, backslash or newline are refused."""
    text = str(value)
    if not text or any(ch in text for ch in "{}\\\n\r"):
        raise WordError(f"cannot pass {text!r} to Tcl as one word: it is empty or holds a brace, "
                        "backslash or newline")
    return "{" + text + "}"


def ys_word(value: object) -> str:
    """A Yosys script word; empty text and text holding white space or a quote are refused."""
    text = str(value)
    if not text or re.search(r'[\s"]', text):
        raise WordError(f"cannot pass {text!r} to Yosys as one word: it is empty or holds white space "
                        "or a quote")
    return text


@lru_cache(maxsize=None)
def environment(package: str) -> jinja2.Environment:
    """The jinja2 environment of the templates/ folder of `package` (a dotted package name)."""
    env = jinja2.Environment(
        loader=jinja2.PackageLoader(package, "templates"),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
        trim_blocks=True, lstrip_blocks=True)
    env.filters["tcl"] = tcl_word
    env.filters["ys"] = ys_word
    return env


def render_template(package: str, name: str, error: type[Exception], /, **values) -> str:
    """Renders template `name` of `package`; a value no filter can carry raises `error` naming it."""
    try:
        return environment(package).get_template(name).render(**values)
    except WordError as exc:
        raise error(f"template {name}: {exc}") from exc
