"""Renders the Tcl (OpenSTA) and Yosys script templates of verify/templates.

The environment and its filters (`tcl`, a braced Tcl word; `ys`, a Yosys word)
are pisublib.script_templates'; this module binds them to verify's templates.
A value a filter cannot carry raises WordError; render() raises it as the
caller's own error class, naming the template.
"""
from __future__ import annotations

from pisublib.script_templates import WordError, render_template, tcl_word, ys_word

__all__ = ["WordError", "render", "tcl_word", "ys_word"]


def render(name: str, error: type[Exception], /, **values) -> str:
    """Renders template `name` of verify/templates; a value no filter can carry raises `error`."""
    return render_template("pisublib.verify", name, error, **values)
