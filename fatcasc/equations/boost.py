import math
import numbers

from . import hbt, positive


def gm_eff_eq3(gm2, r_ohm, c_f, f_hz):
    """gm-boosted cascode paper, Section II, equation (3)."""
    positive(gm2=gm2, r_ohm=r_ohm, c_f=c_f, f_hz=f_hz)
    rcs = r_ohm * c_f * 2j * math.pi * f_hz
    return (1 + 2 * rcs) / (1 + rcs) * gm2


def gm_eff_extended(h, r_ohm, c_f, f_hz, c_wire_f=0.0):
    """-ic/ve of one cascode device of the cross-coupled pair, with its emitters driven at +ve and -ve."""
    positive(r_ohm=r_ohm, c_f=c_f, f_hz=f_hz)
    if not isinstance(c_wire_f, numbers.Real) or not math.isfinite(c_wire_f) or c_wire_f < 0:
        raise ValueError(f"c_wire_f must be finite and not negative, not {c_wire_f!r}")
    s = 2j * math.pi * f_hz
    gm_t, ypi_t = hbt.terminal(h, f_hz)

    # BASE NODE, UNKNOWNS VB AND IC
    # R, the wiring and cbco return to AC ground, cbco through the outer collector, and C to the opposite
    # emitter, which moves by -ve. cbeo is part of ypi_t.
    base_vb = 1 / r_ohm + s * (c_f + c_wire_f + h.cmu + h.cbco) + ypi_t
    base_ic = s * h.cmu * h.rc
    base_drive = ypi_t - s * c_f

    # INNER COLLECTOR, UNKNOWNS VB AND IC
    # cmu ends on the inner collector, which moves by -ic rc. With gm_t rc near 2 in rx_amp's Q2 this swing is
    # several times that of the base, so rc must stay in.
    collector_vb = -(gm_t - s * h.cmu)
    collector_ic = 1 + s * h.cmu * h.rc
    collector_drive = -gm_t

    determinant = base_vb * collector_ic - base_ic * collector_vb
    base = (base_drive * collector_ic - base_ic * collector_drive) / determinant
    inner = (base_vb * collector_drive - collector_vb * base_drive) / determinant

    # The terminal current also carries cbco's, which runs from the outer collector to the base.
    return -(inner - s * h.cbco * base)
