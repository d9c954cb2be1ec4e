import math
import numbers
from dataclasses import dataclass, fields

from .. import tables


@dataclass(frozen=True)
class Hybrid:
    """Small-signal npn13G2 in SI units. gm, gpi, cpi and cmu belong to the VBIC core behind rb, re and rc, and the
    overlap capacitances cbeo and cbco lie across the terminals outside them."""
    gm: float    # S
    gpi: float   # S
    cpi: float   # F
    cmu: float   # F
    ccs: float   # F
    cbeo: float  # F, base to emitter terminal
    cbco: float  # F, base to collector terminal
    rb: float    # ohm
    re: float    # ohm
    rc: float    # ohm, rcx + rci
    beta: float  # Ic/Ib at the terminals
    ft: float    # Hz
    ic: float    # A
    vbe: float   # V, at the terminals

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
                raise ValueError(f"Hybrid.{item.name} must be a finite number, not {value!r}")
        for name in ("gm", "gpi", "beta", "ft", "ic"):
            if getattr(self, name) <= 0:
                raise ValueError(f"Hybrid.{name} must be positive, not {getattr(self, name)}")
        for name in ("cpi", "cmu", "cbeo", "cbco", "rb", "re", "rc"):
            if getattr(self, name) < 0:
                raise ValueError(f"Hybrid.{name} must not be negative, not {getattr(self, name)}")


# TABLE ROW TO SI
SCALES = {"gm": ("gm_ms", 1e-3), "cpi": ("cpi_ff", 1e-15), "cmu": ("cmu_ff", 1e-15), "ccs": ("ccs_ff", 1e-15),
          "cbeo": ("cbeo_ff", 1e-15), "cbco": ("cbco_ff", 1e-15), "rb": ("rb_ohm", 1.0), "re": ("re_ohm", 1.0),
          "rc": ("rc_ohm", 1.0), "beta": ("beta", 1.0), "ft": ("ft_ghz", 1e9), "ic": ("ic_ma", 1e-3),
          "vbe": ("vbe_v", 1.0)}


def from_row(row):
    missing = [key for key in [key for key, _ in SCALES.values()] + ["rpi_ohm"] if key not in row]
    if missing:
        raise ValueError(f"npn13G2 row lacks {', '.join(missing)}")
    rpi = float(row["rpi_ohm"])
    if not rpi > 0:
        raise ValueError(f"npn13G2 row has rpi_ohm = {rpi}, which must be positive")
    values = {name: float(row[key]) * scale for name, (key, scale) in SCALES.items()}
    return Hybrid(gpi=1.0 / rpi, **values)


def device(corner, temp_c, nx, ic_ma, vce_v):
    for name, value in (("nx", nx), ("ic_ma", ic_ma)):
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not value > 0:
            raise ValueError(f"npn13G2 needs a positive {name}, not {value!r}")
    return from_row(tables.npn(corner, temp_c, nx, ic_ma, vce_v))


# TERMINAL PAIR
def terminal(h, f_hz):
    """(gm_t, ypi_t): collector and base current per volt from base to emitter terminal, collector at AC ground.

    cbeo is in ypi_t. cmu, rc and cbco are left to the caller, because cmu runs from the base to the inner
    collector behind rc and cbco from the base terminal to the outer collector.
    """
    # All of cpi is placed behind all of rb (VBIC puts cbex behind rbx only), and go is left out.
    if not isinstance(f_hz, numbers.Real) or not math.isfinite(f_hz) or f_hz < 0:
        raise ValueError(f"frequency must be finite and not negative, not {f_hz!r}")
    s = 2j * math.pi * f_hz
    zpi = 1.0 / (h.gpi + s * h.cpi)
    zbe = h.rb + zpi + h.re * (1 + h.gm * zpi)
    return h.gm * zpi / zbe, 1.0 / zbe + s * h.cbeo


def terminal_gm(h):
    return terminal(h, 0.0)[0].real
