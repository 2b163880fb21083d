"""Units: SI inside pisublib; Liberty unit strings only at the edges.

``parse_unit("1ns", "time")`` -> 1e-9; ``format_unit(1e-9, "time")`` -> "1ns".
``capacitive_load_unit (1,pf)`` goes through parse_capacitive_load_unit and
format_capacitive_load_unit. An unknown unit string, or one without its number
("ns" for "1ns"), is an error, never a default.
"""
from __future__ import annotations

import math
import re


class UnitError(ValueError):
    """A unit string that pisublib cannot read or write."""


PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}

# quantity -> the Liberty attribute that carries it and the SI symbol it ends in
QUANTITIES = {
    "time": ("time_unit", "s"),
    "voltage": ("voltage_unit", "V"),
    "current": ("current_unit", "A"),
    "power": ("leakage_power_unit", "W"),
    "resistance": ("pulling_resistance_unit", "ohm"),
    "capacitance": ("capacitive_load_unit", "f"),
}

_UNIT_RE = re.compile(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)?\s*([A-Za-z]+)\s*")
_MULTIPLIERS = (1, 10, 100)


def _symbol(quantity: str) -> str:
    if quantity not in QUANTITIES:
        raise UnitError(f"unknown quantity {quantity!r}; valid: {', '.join(QUANTITIES)}")
    return QUANTITIES[quantity][1]


def _prefix_factor(word: str, symbol: str, text: str) -> float:
    """Factor of a prefixed symbol such as 'ns', 'kohm', 'pf' (the symbol itself in any case)."""
    if len(word) < len(symbol) or word[len(word) - len(symbol):].lower() != symbol.lower():
        raise UnitError(f"unknown unit {text!r}: expected a unit of {symbol}")
    prefix = word[: len(word) - len(symbol)]
    if prefix not in PREFIXES:
        raise UnitError(f"unknown unit {text!r}: prefix {prefix!r} is not one of "
                        f"{', '.join(p or '(none)' for p in PREFIXES)}")
    return PREFIXES[prefix]


def parse_unit(text: str, quantity: str) -> float:
    """SI factor of a Liberty unit string, e.g. ('1ns', 'time') -> 1e-9, ('1kohm', 'resistance') -> 1e3."""
    symbol = _symbol(quantity)
    match = _UNIT_RE.fullmatch(text)
    if not match:
        raise UnitError(f"unknown unit {text!r}: expected a number and a unit such as 1n{symbol}")
    if match.group(1) is None:
        raise UnitError(f"unit {text!r} has no number: Liberty writes a number before the unit,"
                        f" such as 1n{symbol}")
    scale = float(match.group(1))
    if scale <= 0:
        raise UnitError(f"unit {text!r}: scale must be positive")
    return scale * _prefix_factor(match.group(2), symbol, text)


def parse_capacitive_load_unit(scale: str, unit: str) -> float:
    """SI factor of ``capacitive_load_unit (scale, unit)``, e.g. ('1', 'pf') -> 1e-12."""
    try:
        value = float(scale)
    except ValueError:
        raise UnitError(f"capacitive_load_unit ({scale}, {unit}): scale is not a number") from None
    if value <= 0:
        raise UnitError(f"capacitive_load_unit ({scale}, {unit}): scale must be positive")
    return value * _prefix_factor(unit, "f", f"{scale},{unit}")


def _split_factor(factor: float, quantity: str) -> tuple[int, str]:
    """(multiplier in 1/10/100, prefix) with multiplier*prefix == factor."""
    if not (factor > 0 and math.isfinite(factor)):
        raise UnitError(f"{quantity} unit factor {factor!r} is not a positive number")
    for prefix, base in PREFIXES.items():
        for multiplier in _MULTIPLIERS:
            if math.isclose(multiplier * base, factor, rel_tol=1e-9):
                return multiplier, prefix
    raise UnitError(f"{quantity} unit factor {factor!r} is not 1, 10 or 100 times an SI prefix")


def format_unit(factor: float, quantity: str) -> str:
    """Liberty unit string of an SI factor, e.g. (1e-9, 'time') -> '1ns'."""
    symbol = _symbol(quantity)
    if quantity == "capacitance":
        raise UnitError("capacitance is written with format_capacitive_load_unit")
    multiplier, prefix = _split_factor(factor, quantity)
    return f"{multiplier}{prefix}{symbol}"


def format_capacitive_load_unit(factor: float) -> tuple[str, str]:
    """The two values of ``capacitive_load_unit``, e.g. 1e-12 -> ('1', 'pf')."""
    multiplier, prefix = _split_factor(factor, "capacitance")
    return str(multiplier), f"{prefix}f"
