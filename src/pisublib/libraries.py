"""The libraries the main job writes: which netlist made each, and at which point.

Each has a label (its name in checks, run folders and reports), the netlist kind
(characterize.corner.NETLIST_KINDS: the kit's plain netlist, or the netlist Magic
extracted from the kit's layout with its parasitics) and its process/voltage/
temperature point. The Makefile's library lists hold the same names (a test holds
the two equal).

The extracted netlist is characterised at the typical 1.20 V and 0.30 V points
(beside the plain ones) and at two more of the kit's shipped points: typical
1.50 V at 25 C and fast 1.32 V at -40 C (mos_ff). The kit ships one RC set
(typical), so each corner pairs with it. The slow point (mos_ss, 1.08 V, 125 C)
is left out of the set: characterised so, its timed paths missed the 10 % bound
(UNMET.md gives the run and the errors).
"""
from __future__ import annotations

from dataclasses import dataclass

from pisublib.characterize.corner import Corner


@dataclass(frozen=True)
class Written:
    label: str
    kind: str            # "plain" or "extracted"
    mos: str             # cornerMOSlv section
    vdd: float           # V
    temperature: float   # C

    @property
    def corner(self) -> Corner:
        return Corner(self.vdd, self.mos, self.temperature)

    @property
    def name(self) -> str:
        return self.corner.library_name(self.kind)

    @property
    def at_shipped_point(self) -> bool:
        return self.corner.shipped_point is not None


WRITTEN = (
    Written("1p20V", "plain", "mos_tt", 1.20, 25.0),
    Written("0p30V", "plain", "mos_tt", 0.30, 25.0),
    Written("1p20V_extracted", "extracted", "mos_tt", 1.20, 25.0),
    Written("0p30V_extracted", "extracted", "mos_tt", 0.30, 25.0),
    Written("1p50V_extracted", "extracted", "mos_tt", 1.50, 25.0),
    Written("ff_1p32V_m40C_extracted", "extracted", "mos_ff", 1.32, -40.0),
)

LIBRARIES = {w.label: w.name for w in WRITTEN}          # label -> library name
PLAIN = {w.label: w.name for w in WRITTEN if w.kind == "plain"}


def by_label(label: str) -> Written:
    found = [w for w in WRITTEN if w.label == label]
    if not found:
        raise KeyError(f"no written library labelled {label!r}; valid: {', '.join(LIBRARIES)}")
    return found[0]
