"""The devices the extractor characterises: every transistor size the specification's six cells
use, read from the kit netlist, and channel-length variants at one width per device type."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from pisublib.kit.netlist import read_subckt

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SPEC_CELLS = ("sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1",
              "sg13g2_xor2_1", "sg13g2_buf_8")
# Channel-length variants (the variability study moves L by up to 10 %), at one width a type.
LENGTH_FACTORS = (0.9, 1.1)
LENGTH_WIDTHS = {"sg13_lv_nmos": 0.74e-6, "sg13_lv_pmos": 1.12e-6}
_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
# Instance parameters that the decks pass on from the netlist beside w, l and ng.
GEOMETRY_PARAMS = ("ad", "as", "pd", "ps")


class DeviceError(ValueError):
    """A device model or size the extractor does not know."""


def spice_length(text: str) -> float:
    """'740.00n' -> 7.4e-07; '1.12u' -> 1.12e-06."""
    m = re.fullmatch(r"\s*([0-9.]+(?:[eE][+-]?\d+)?)\s*([munp]?)\s*", text)
    if m is None:
        raise DeviceError(f"cannot read the length {text!r}")
    return float(m.group(1)) * _SCALE[m.group(2)]


@dataclass(frozen=True)
class Device:
    """One transistor size: model, total width W and length L in metres, fingers."""
    model: str
    w: float
    l: float
    ng: int = 1
    geometry: tuple[tuple[str, str], ...] = field(default=(), compare=False)

    def __post_init__(self):
        if self.model not in MODELS:
            raise DeviceError(f"unknown device model {self.model!r}; the extractor knows {', '.join(MODELS)}")
        if not (self.w > 0 and self.l > 0 and self.ng >= 1):
            raise DeviceError(f"{self.model}: W, L and ng must be positive, not {self.w}, {self.l}, {self.ng}")

    @property
    def polarity(self) -> int:
        """+1 for the NMOS, -1 for the PMOS: terminal voltages are polarity times the magnitudes."""
        return 1 if self.model == "sg13_lv_nmos" else -1

    @property
    def aspect(self) -> float:
        return self.w / self.l

    @property
    def label(self) -> str:
        return f"{self.model} W{self.w * 1e6:.3g}u L{self.l * 1e6:.4g}u ng{self.ng}"

    @property
    def key(self) -> str:
        """A name safe for files and SPICE nodes."""
        kind = "n" if self.polarity > 0 else "p"
        return f"{kind}_w{round(self.w * 1e9)}_l{round(self.l * 1e9)}_ng{self.ng}"

    def instance_params(self) -> str:
        extra = " ".join(f"{k}={v}" for k, v in self.geometry)
        return f"w={self.w:.6g} l={self.l:.6g} ng={self.ng}" + (f" {extra}" if extra else "")


def cell_devices(netlist: Path, cells: tuple[str, ...] = SPEC_CELLS) -> list[Device]:
    """Every distinct (model, W, L, ng) of the cells' transistors, in a fixed order."""
    found: dict[tuple, Device] = {}
    for cell in cells:
        for t in read_subckt(netlist, cell).transistors:
            if t.model not in MODELS:
                raise DeviceError(f"{cell}: transistor {t.name} is a {t.model}, not one of {', '.join(MODELS)}")
            dev = Device(t.model, spice_length(t.params["w"]), spice_length(t.params["l"]),
                         int(t.params.get("ng", "1")),
                         tuple((k, t.params[k]) for k in GEOMETRY_PARAMS if k in t.params))
            found.setdefault((dev.model, round(dev.w * 1e9), round(dev.l * 1e9), dev.ng), dev)
    return sorted(found.values(), key=lambda d: (d.model, d.ng, d.w, d.l))


def length_variants(devices: list[Device]) -> list[Device]:
    """At the stated width of each type, L times each of LENGTH_FACTORS."""
    out = []
    for model, width in LENGTH_WIDTHS.items():
        base = [d for d in devices if d.model == model and d.ng == 1 and abs(d.w - width) < 1e-12]
        if not base:
            raise DeviceError(f"no {model} of W {width * 1e6:g} um among the cells' devices")
        for factor in LENGTH_FACTORS:
            out.append(Device(model, base[0].w, base[0].l * factor, 1, base[0].geometry))
    return out


def extraction_devices(netlist: Path) -> list[Device]:
    cells = cell_devices(netlist)
    return cells + length_variants(cells)
