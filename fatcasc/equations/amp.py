"""Hand equations for rx_amp: resistor values, bias currents and the supply current."""

from .. import kit

# Hand estimates at 27 C, from the kit's typical models at the design's current densities
VGS_HV_NMOS = 1.05   # V, sg13_hv_nmos diode near 25 uA per um of width at l = 0.5 um
VBE_NPN = 0.85       # V, npn13G2 near 0.4 mA per emitter

STRING = ("rs1", "rs2", "rs3")
DIVIDER = ("rk1", "rk2")


def rppd_ohm(w_um, l_um, sheet=kit.RPPD_SHEET_OHM):
    """rppd with b = 0: body over the effective width plus the two heads (resistors_mod.lib)."""
    if w_um <= 0 or l_um <= 0:
        raise ValueError(f"rppd needs a positive size, not w = {w_um} um, l = {l_um} um")
    head = 35.0 / w_um
    return sheet * l_um / (w_um + 0.006) + 2 * head


def mirror_ratio(point):
    return point["mt"]["w_um"] / point["mr"]["w_um"]


def reference_ma(point, vcc=3.3, vgs=VGS_HV_NMOS):
    """Current through RREF into the diode MR."""
    return 1e3 * (vcc - vgs) / rppd_ohm(**point["rref"])


def tail_ma(point, vcc=3.3, vgs=VGS_HV_NMOS):
    return mirror_ratio(point) * reference_ma(point, vcc, vgs)


def string_ma(point, vcc=3.3, vbe=VBE_NPN):
    """Current down the bias string: RS1, the diode QD, RS2 and RS3."""
    return 1e3 * (vcc - vbe) / sum(rppd_ohm(**point[name]) for name in STRING)


def divider_ma(point, vcc=3.3):
    """Current down RK1 and RK2, the catchers' base divider, with VB2 taken at VCC."""
    return 1e3 * vcc / sum(rppd_ohm(**point[name]) for name in DIVIDER)


def supply_current_ma(point, vcc=3.3, vgs=VGS_HV_NMOS, vbe=VBE_NPN):
    """Current from VCC with no signal: reference, tail, bias string and the catchers' divider."""
    return (reference_ma(point, vcc, vgs) + tail_ma(point, vcc, vgs) + string_ma(point, vcc, vbe)
            + divider_ma(point, vcc))


def rth_k_per_w(nx):
    """Thermal resistance of one npn13G2 in the kit's VBIC card (sg13g2_hbt_mod.lib)."""
    if nx < 1:
        raise ValueError(f"npn13G2 needs at least one emitter, not Nx = {nx}")
    return 3.26e3 * (4 / nx) ** 0.9
