"""Cell sizes from the kit's LEF (area = SIZE width x height, square micrometres)."""
from __future__ import annotations

import re
from pathlib import Path

from pisublib.kit.paths import KitError


def cell_area(lef: Path, cell: str) -> float:
    text = Path(lef).read_text()
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if macro is None:
        raise KitError(f"cell {cell!r} not in {lef}")
    size = re.search(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", macro.group(1), re.M)
    if size is None:
        raise KitError(f"cell {cell!r} in {lef} has no SIZE")
    return float(size.group(1)) * float(size.group(2))
