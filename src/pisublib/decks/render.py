"""Renders the SPICE deck templates in decks/templates with jinja2 (StrictUndefined)."""
from __future__ import annotations

from functools import lru_cache

import jinja2


@lru_cache(maxsize=1)
def _env() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.PackageLoader("pisublib.decks", "templates"),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
        trim_blocks=True, lstrip_blocks=True)


def render(template: str, **values) -> str:
    return _env().get_template(template).render(**values)


def spice_number(value: float) -> str:
    """A float in plain exponent form that ngspice reads exactly."""
    return f"{value:.9e}"
