"""The process/voltage/temperature point a run stands for, and the names of the libraries made there.

A library's name and file name say the point and which netlist made it: the kit's plain netlist
(NETLIST_KINDS "plain": sg13g2_pisublib_tt_1p20V_25C, the names every file used before) or the
netlist Magic extracted from the kit's layout with its parasitics ("extracted":
sg13g2_pisublib_extracted_tt_1p20V_25C). The kind is told, never guessed from a path.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from pisublib.kit import header, paths

NETLIST_KINDS = ("plain", "extracted")
MOS_CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")


@dataclass(frozen=True)
class Corner:
    vdd: float
    mos: str = "mos_tt"
    temperature: float = 25.0

    def __post_init__(self):
        if self.mos not in MOS_CORNERS:
            raise ValueError(f"unknown cornerMOSlv section {self.mos!r}; valid: {', '.join(MOS_CORNERS)}")
        if not self.vdd > 0:
            raise ValueError(f"supply must be positive, not {self.vdd!r}")

    @property
    def label(self) -> str:
        """e.g. 1p20V: the supply with two decimals (three where a third is not zero: 0p245V),
        p for the point."""
        text = f"{self.vdd:.2f}" if abs(round(self.vdd, 2) - self.vdd) < 1e-9 else f"{self.vdd:.3f}"
        return text.replace(".", "p") + "V"

    @property
    def liberty_name(self) -> str:
        """The name of the library made here from the kit's plain netlist."""
        return self.library_name("plain")

    def library_name(self, kind: str = "plain") -> str:
        """sg13g2_pisublib_tt_1p20V_25C (plain), sg13g2_pisublib_extracted_tt_1p20V_25C (extracted)."""
        if kind not in NETLIST_KINDS:
            raise ValueError(f"unknown netlist kind {kind!r}; valid: {', '.join(NETLIST_KINDS)}")
        temp = f"{self.temperature:g}".replace("-", "m")
        made = "" if kind == "plain" else f"{kind}_"
        return f"sg13g2_pisublib_{made}{self.mos.removeprefix('mos_')}_{self.label}_{temp}C"

    @property
    def shipped_point(self) -> header.ShippedPoint | None:
        """The kit's shipped point this corner is, or None."""
        return header.shipped_point(self.mos, self.vdd, self.temperature)

    @property
    def header_key(self) -> str:
        """The shipped file whose header a library made here takes (header.header_key)."""
        return header.header_key(self.mos, self.vdd, self.temperature)

    @property
    def rc_set(self) -> Path:
        """The kit's RC set this corner pairs with. The kit ships one (typical) set, so every corner
        pairs with it; a kit with more than one raises here, for the pairing to be chosen."""
        sets = paths.rc_sets()
        if len(sets) != 1:
            raise paths.KitError(f"the kit ships {len(sets)} RC sets ({', '.join(p.name for p in sets)}); "
                                 f"which one {self.mos} at {self.temperature:g} C pairs with is not chosen")
        return sets[0]

    def corner_lib(self) -> str:
        return str(paths.corner_mos_lv())
