"""The hv_nmos tail mirror of rx_amp: reference through RREF into the diode MR, and the tail from MT."""

from dataclasses import dataclass

from .. import kit, tables
from . import group, positive

DEVICE = kit.HV_NMOS
START_GM_ID = 10.0   # S/A, where the reference search starts
MOST_STEP_V = 0.2    # largest Newton step in VGS
SETTLED_V = 1e-7
MOST_STEPS = 50


@dataclass(frozen=True)
class Reference:
    vgs_v: float
    current_ma: float


def drain_ma(corner, w_um, l_um, vgs_v, vds_v):
    """Drain current of an hv_nmos of total width w_um at the corner."""
    positive(w_um=w_um, l_um=l_um)
    row = tables.mos_at_vgs(DEVICE, corner.process, corner.temp, l_um, vds_v, vgs_v)
    return row["id_ua_per_um"] * w_um * 1e-3


def reference(corner, rref_ohm, w_um, l_um, vcc_v=None):
    """VGS and current of the diode MR fed from VCC through RREF, with MR's VDS equal to its VGS."""
    positive(rref_ohm=rref_ohm, w_um=w_um, l_um=l_um)
    vcc_v = corner.vdd if vcc_v is None else vcc_v
    row = tables.mos(DEVICE, corner.process, corner.temp, l_um, 1.0, START_GM_ID)
    vgs = row["vgs_v"]

    # Newton on W id(VGS) - (VCC - VGS)/RREF
    # The steps are bounded so that the first step from the weak-inversion start stays on the table.
    for _ in range(MOST_STEPS):
        row = tables.mos_at_vgs(DEVICE, corner.process, corner.temp, l_um, vgs, vgs)
        current_ua = row["id_ua_per_um"] * w_um
        error_ua = current_ua - 1e6 * (vcc_v - vgs) / rref_ohm
        slope_ua_per_v = row["gm_id"] * current_ua + 1e6 / rref_ohm
        step = max(-MOST_STEP_V, min(MOST_STEP_V, error_ua / slope_ua_per_v))
        vgs -= step
        if abs(step) < SETTLED_V:
            return Reference(vgs, 1e3 * (vcc_v - vgs) / rref_ohm)
    raise ValueError(f"the reference of the mirror did not settle in {MOST_STEPS} steps at {corner.name}")


def point_reference(point, corner, vcc_v=None):
    """The reference of a design point: RREF at the corner into MR."""
    rref = group(point, "rref")
    positive(rref_w_um=rref["w_um"], rref_l_um=rref["l_um"])
    rref_ohm = tables.rppd_ohm(corner.res, corner.temp, rref["w_um"], rref["l_um"])
    mr = group(point, "mr")
    return reference(corner, rref_ohm, mr["w_um"], mr["l_um"], vcc_v)


def tail_ma(point, corner, tail_v, vcc_v=None, diode=None):
    """Current in MT at the VGS of the reference and MT's own VDS, the tail node voltage.

    diode is the point's reference when the caller already has it.
    """
    diode = diode or point_reference(point, corner, vcc_v)
    mt = group(point, "mt")
    return drain_ma(corner, mt["w_um"], mt["l_um"], diode.vgs_v, tail_v)
