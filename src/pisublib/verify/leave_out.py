"""Leave out of a library the arcs whose direct-run check missed the bound (liberty.data holds it)."""
from __future__ import annotations

from pisublib.liberty.data import OUTPUT_TABLES, without_arcs

__all__ = ["OUTPUT_TABLES", "without_arcs"]
