"""IHP SG13G2 paths, corner sections and device names."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent

# DEVICES
NPN = "npn13G2"
HV_NMOS = "sg13_hv_nmos"
LV_NMOS = "sg13_lv_nmos"
RPPD = "rppd"
CMIM = "cap_cmim"

# Emitter of one npn13G2 unit, as the SG13_dev PCell draws it
NPN_LE = "900n"
NPN_WE = "70n"

# rppd sheet and head figures at the typical corner (resistors_mod.lib)
RPPD_SHEET_OHM = 260.0
# MIM area and fringe capacitance at the typical corner (capacitors_mod.lib)
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 0.04e-15


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root, KIT)
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def models_folder():
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def osdi_files():
    folder = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    files = sorted(folder.glob("*.osdi"))
    if not files:
        raise KitError(f"no OSDI models in {folder}")
    return files


def check_kit(name):
    if name != KIT:
        raise KitError(f"unknown kit '{name}': fatcasc knows only {KIT}")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temp: float

    def model_lines(self, mismatch=False):
        end = "_mismatch" if mismatch else ""
        folder = models_folder()
        dio = self.process if self.process in ("ss", "ff") else "tt"
        sections = {"MOSlv": f"mos_{self.process}{end}", "MOShv": f"mos_{self.process}{end}",
                    "RES": f"res_{self.res}{end}", "CAP": f"cap_{self.cap}{end}",
                    "HBT": f"hbt_{self.hbt}{end}", "DIO": f"dio_{dio}"}
        lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]
        return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def corners(block):
    """The corners of a block's limits file, in the order written."""
    path = ROOT / "signoff" / f"{block}.limits.toml"
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    check_kit(table.get("kit", ""))
    found = []
    for entry in table.get("corner", []):
        found.append(Corner(entry["name"], entry["process"], entry.get("hbt", "typ"), entry.get("res", "typ"),
                            entry.get("cap", "typ"), float(entry["vdd"]), float(entry["temp"])))
    if not found:
        raise KitError(f"{path} names no corner")
    return found


def corner(block, name):
    for entry in corners(block):
        if entry.name == name:
            return entry
    raise KitError(f"{block} has no corner '{name}'")


def limits(block):
    path = ROOT / "signoff" / f"{block}.limits.toml"
    with open(path, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
