"""Where the ihp-sg13g2 kit's views lie under $PDK_ROOT.

Every lookup names the file it wanted when it is missing; nothing falls back
to another kit.
"""
from __future__ import annotations

import os
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
STDCELL = "sg13g2_stdcell"


class KitError(RuntimeError):
    """A kit view, or the kit itself, is missing."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    return Path(root)


def kit_dir(kit: str = KIT_NAME) -> Path:
    if kit != KIT_NAME:
        raise KitError(f"unknown kit {kit!r}: pisublib supports only {KIT_NAME}")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit folder missing: {path}")
    return path


def _existing(path: Path, what: str) -> Path:
    if not path.exists():
        raise KitError(f"{what} missing: {path}")
    return path


def stdcell_dir(kit: str = KIT_NAME) -> Path:
    return _existing(kit_dir(kit) / "libs.ref" / STDCELL, "standard-cell folder")


def stdcell_spice(kit: str = KIT_NAME) -> Path:
    return _existing(stdcell_dir(kit) / "spice" / f"{STDCELL}.spice", "standard-cell SPICE netlist")


def stdcell_gds(kit: str = KIT_NAME) -> Path:
    return _existing(stdcell_dir(kit) / "gds" / f"{STDCELL}.gds", "standard-cell GDS")


def stdcell_lef(kit: str = KIT_NAME) -> Path:
    return _existing(stdcell_dir(kit) / "lef" / f"{STDCELL}.lef", "standard-cell LEF")


def stdcell_verilog(kit: str = KIT_NAME) -> Path:
    return _existing(stdcell_dir(kit) / "verilog" / f"{STDCELL}.v", "standard-cell Verilog")


SHIPPED_CORNERS = (
    "typ_1p20V_25C", "typ_1p50V_25C", "slow_1p08V_125C",
    "slow_1p35V_125C", "fast_1p32V_m40C", "fast_1p65V_m40C",
)


def shipped_liberty(corner: str = "typ_1p20V_25C", kit: str = KIT_NAME) -> Path:
    if corner not in SHIPPED_CORNERS:
        raise KitError(f"unknown shipped corner {corner!r}; valid: {', '.join(SHIPPED_CORNERS)}")
    return _existing(stdcell_dir(kit) / "lib" / f"{STDCELL}_{corner}.lib", "shipped Liberty")


def ngspice_dir(kit: str = KIT_NAME) -> Path:
    return _existing(kit_dir(kit) / "libs.tech" / "ngspice", "ngspice set-up folder")


def spiceinit(kit: str = KIT_NAME) -> Path:
    return _existing(ngspice_dir(kit) / ".spiceinit", "ngspice .spiceinit")


def models_dir(kit: str = KIT_NAME) -> Path:
    return _existing(ngspice_dir(kit) / "models", "ngspice model folder")


def corner_mos_lv(kit: str = KIT_NAME) -> Path:
    return _existing(models_dir(kit) / "cornerMOSlv.lib", "cornerMOSlv.lib")


def rc_sets(kit: str = KIT_NAME) -> list[Path]:
    """The interconnect RC sets the kit ships (libs.tech/parasitics/itf/*.itf), in name order."""
    folder = _existing(kit_dir(kit) / "libs.tech" / "parasitics" / "itf", "parasitics (itf) folder")
    found = sorted(folder.glob("*.itf"))
    if not found:
        raise KitError(f"no RC set (.itf) in {folder}")
    return found


def magicrc(kit: str = KIT_NAME) -> Path:
    return _existing(kit_dir(kit) / "libs.tech" / "magic" / f"{KIT_NAME}.magicrc", "Magic rc file")


def netgen_setup(kit: str = KIT_NAME) -> Path:
    return _existing(kit_dir(kit) / "libs.tech" / "netgen" / f"{KIT_NAME}_setup.tcl", "netgen set-up")


def kit_liberty_files(kit: str = KIT_NAME) -> list[Path]:
    """Every Liberty file the kit ships under libs.ref, listed now, in path order."""
    found = sorted((kit_dir(kit) / "libs.ref").rglob("*.lib"))
    if not found:
        raise KitError(f"no Liberty file under {kit_dir(kit) / 'libs.ref'}")
    return found
