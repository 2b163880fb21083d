"""The process/voltage/temperature point a run stands for."""
from __future__ import annotations

from dataclasses import dataclass

from pisublib.kit import paths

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
        temp = f"{self.temperature:g}".replace("-", "m")
        return f"sg13g2_pisublib_{self.mos.removeprefix('mos_')}_{self.label}_{temp}C"

    def corner_lib(self) -> str:
        return str(paths.corner_mos_lv())
