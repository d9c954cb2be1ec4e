"""Hand equations for rx_amp: bias, supply current, stack, gain and bandwidth."""

import contextlib
import dataclasses
import math

import numpy as np
from scipy import integrate, optimize

from .. import figures, kit, tables
from . import group, hbt, mirror, positive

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


# BIAS, SUPPLY CURRENT AND STACK
HELD_V = 0.2                  # V across the pins, the peak of the largest input held as DC
TABLE_LAST_MA = 3.0           # collector current per emitter at the top of the npn table
NPN_NF = 1.018                # forward ideality of npn13G2 (sg13g2_hbt_mod.lib)
BOLTZMANN_EV_PER_K = 8.617333e-5
STACK_SETTLED_V = 1e-6
STACK_STEPS = 60
INVERSION_SETTLED_V = 1e-7
INVERSION_STEPS = 40
BIAS_RESISTORS = ("rb", "rl", "rt", "rref", "rs1", "rs2", "rs3", "ri", "rk1", "rk2", "rf")
STACK_NODES = ("vb2", "vcmi", "tail", "xp", "xn", "outp", "outn", "b2p", "b2n")
# Group, base and collector of the devices on the tail
PAIR = {"q1p": ("q1", "inp", "xp"), "q1n": ("q1", "inn", "xn"), "qkp": ("qk", "vk", "xp"), "qkn": ("qk", "vk", "xn")}
# Collector, base and emitter of each transistor of the stack
STACK_JUNCTIONS = {"q1p": ("xp", "inp", "tail"), "q1n": ("xn", "inn", "tail"),
                   "q2p": ("outn", "b2p", "xp"), "q2n": ("outp", "b2n", "xn")}


def resistors_at(point, corner):
    """rppd values of the bias and signal resistors at the corner, from the rppd table."""
    found = {}
    for name in BIAS_RESISTORS:
        size = group(point, name)
        if not (size["w_um"] > 0 and size["l_um"] > 0):
            raise ValueError(f"[{name}] needs a positive size, not w = {size['w_um']} um, l = {size['l_um']} um")
        found[name] = tables.rppd_ohm(corner.res, corner.temp, size["w_um"], size["l_um"])
    return found


def _emitters(point, name):
    nx = group(point, name)["nx"]
    if nx < 1:
        raise ValueError(f"[{name}] needs at least one emitter, not Nx = {nx}")
    return nx


def thermal_v(corner):
    return BOLTZMANN_EV_PER_K * (corner.temp + 273.15)


def table_first_ma(corner, nx):
    """Least collector current of an npn13G2 that the table holds at the corner, a hair above its first row."""
    return tables.npn_first_ma(corner.hbt, corner.temp, nx) * (1 + 1e-9)


def npn_at(corner, nx, ic_ma, vce_v):
    """Table row of an npn13G2 at its collector current, with the ideal law below the table.

    Below the first row (1 pA per emitter at -40 C, 1 nA elsewhere) the current follows exp(VBE / (NF VT)) from
    that row, and the base current keeps that row's beta. re and rb drop microvolts there, so the terminal VBE is
    the core's.
    """
    first_ma = table_first_ma(corner, nx)
    if ic_ma >= first_ma:
        return tables.npn(corner.hbt, corner.temp, nx, ic_ma, vce_v)
    if not ic_ma > 0:
        raise ValueError(f"npn13G2 needs a positive collector current, not {ic_ma} mA")
    row = dict(tables.npn(corner.hbt, corner.temp, nx, first_ma, vce_v))
    row["vbe_v"] += NPN_NF * thermal_v(corner) * math.log(ic_ma / first_ma)
    row["ic_ma"] = ic_ma
    return row


def inverted(corner, nx, vbe_v, vce_v, guess_ma=None):
    """Row of an npn13G2 at a terminal VBE: the table inverted, or the ideal law below it.

    The search is a secant in log current. Its first step takes the slope from the row's gm, re and rb, and the
    secant then picks up the self-heating that the row's gm leaves out.
    """
    low, high = math.log(table_first_ma(corner, nx)), math.log(TABLE_LAST_MA * nx * (1 - 1e-9))
    x = min(high, max(low, math.log(guess_ma) if guess_ma else 0.5 * (low + high)))
    before = None
    for _ in range(INVERSION_STEPS):
        row = tables.npn(corner.hbt, corner.temp, nx, math.exp(x), vce_v)
        error = row["vbe_v"] - vbe_v
        if abs(error) < INVERSION_SETTLED_V:
            return row
        slope = (row["ic_ma"] / row["gm_ms"] + 1e-3 * row["ic_ma"] * (row["re_ohm"] + row["rb_ohm"] / row["beta"]))
        if before is not None and (error - before[1]) * (x - before[0]) > 0:
            slope = (error - before[1]) / (x - before[0])
        before = (x, error)
        step = min(high, max(low, x - error / slope))
        if step == x == low:
            return npn_at(corner, nx, math.exp(low - error / (NPN_NF * thermal_v(corner))), vce_v)
        if step == x == high:
            raise tables.TableError(f"VBE = {vbe_v:.4f} V drives Nx = {nx} past {TABLE_LAST_MA} mA per emitter")
        x = step
    raise ValueError(f"VBE = {vbe_v:.4f} V of Nx = {nx} did not settle in {INVERSION_STEPS} steps")


def collector_ma(corner, nx, vbe_v, vce_v):
    """Collector current of an npn13G2 at a terminal VBE."""
    return inverted(corner, nx, vbe_v, vce_v)["ic_ma"]


def _diode(corner, nx, ic_ma):
    """Row of the diode-connected QD, whose VCE is its own VBE."""
    vce = 0.85
    for _ in range(3):
        row = tables.npn(corner.hbt, corner.temp, nx, ic_ma, vce)
        vce = row["vbe_v"]
    return row


def _string(corner, nx, ohm, vcc, load_ma, feed_ma):
    """VB2, VDE, VCMS and QD's emitter current, with load_ma drawn from VB2 and feed_ma from VCMS.

    The solve runs over QD's collector current from a quarter to four times the string's current at a VBE of
    VBE_NPN, within the table. Below that range a hot diode's VBE, and so its VCE, falls off the table.
    """
    def vcms(ic_ma):
        row = _diode(corner, nx, ic_ma)
        emitter = ic_ma * (1 + 1 / row["beta"])
        vb2 = vcc - 1e-3 * ohm["rs1"] * (emitter + load_ma)
        return vb2, vb2 - row["vbe_v"], emitter

    def error(ic_ma):
        vb2, vde, emitter = vcms(ic_ma)
        return (vde - 1e-3 * ohm["rs2"] * emitter) / ohm["rs3"] * 1e3 + feed_ma - emitter

    guess = 1e3 * (vcc - VBE_NPN) / (ohm["rs1"] + ohm["rs2"] + ohm["rs3"])
    first = max(guess / 4, table_first_ma(corner, nx))
    last = min(4 * guess, TABLE_LAST_MA * nx * (1 - 1e-9))
    if not first < last or error(first) * error(last) > 0:
        raise tables.TableError(f"the current of QD lies outside {first:.4g} to {last:.4g} mA, the part of the "
                                f"table searched at {corner.name}")
    ic = optimize.brentq(error, first, last, xtol=1e-12)
    vb2, vde, emitter = vcms(ic)
    return vb2, vde, vde - 1e-3 * ohm["rs2"] * emitter, emitter


_SOLVED = None


@contextlib.contextmanager
def remembered():
    """Within the block, stack keeps every operating point that it solves, for a caller such as the optimiser's
    screen that asks for the same ones many times. Outside it nothing is kept, so a changed table is always seen."""
    global _SOLVED
    outer = _SOLVED
    if outer is None:
        _SOLVED = {}
    try:
        yield
    finally:
        _SOLVED = outer


def stack(point, corner, held_v=0.0, vcc_v=None):
    """DC operating point of rx_amp at a corner, INP held held_v above INN.

    Returns the node voltages (NAME_v), the collector and base currents (ic_NAME_ma, ib_NAME_ua), the currents of
    the floor resistors RFP and RFN (i_rfp_ma, i_rfn_ma) and the VCE and VCB of the pair and the cascode. The clamps
    DQD, DQ2P, DQ2N and DQK are reverse biased and left out.
    """
    if _SOLVED is None:
        return _stack(point, corner, held_v, vcc_v)
    key = (tuple((name, tuple(sorted(entries.items()))) for name, entries in sorted(point.items())
                 if isinstance(entries, dict)), corner, held_v, vcc_v)
    if key not in _SOLVED:
        _SOLVED[key] = _stack(point, corner, held_v, vcc_v)
    return dict(_SOLVED[key])


def _stack(point, corner, held_v, vcc_v):
    vcc = corner.vdd if vcc_v is None else vcc_v
    ohm = resistors_at(point, corner)
    nx = {name: _emitters(point, name) for name in ("q1", "q2", "qd", "qk")}
    diode = mirror.point_reference(point, corner, vcc)

    # Starting point
    v = {"vb2": vcc - 0.15, "outp": vcc - 0.2, "outn": vcc - 0.2}
    v["xp"] = v["xn"] = v["vb2"] - 0.9
    v["tail"] = v["xp"] - 0.9
    ib = {name: 0.0 for name in ("q1p", "q1n", "q2p", "q2n", "qkp", "qkn")}
    rows = {}
    v["vk"] = v["vb2"] * ohm["rk2"] / (ohm["rk1"] + ohm["rk2"])

    for _ in range(STACK_STEPS):
        last = dict(v)

        # String, divider and terminations
        divider_ma = 1e3 * (v["vb2"] - v["vk"]) / ohm["rk1"]
        base1_ma = 1e-3 * (ib["q1p"] + ib["q1n"])
        v["vb2"], v["vde"], v["vcms"], qd_ma = _string(
            corner, nx["qd"], ohm, vcc, divider_ma + 1e-3 * (ib["q2p"] + ib["q2n"]), base1_ma)
        v["vk"] = (v["vb2"] / ohm["rk1"] - 1e-6 * (ib["qkp"] + ib["qkn"])) / (1 / ohm["rk1"] + 1 / ohm["rk2"])
        v["vcmi"] = v["vcms"] - 1e-3 * ohm["ri"] * base1_ma
        v["inp"] = v["vcmi"] + held_v / 2 - 0.5e-3 * ohm["rt"] * base1_ma
        v["inn"] = v["vcmi"] - held_v / 2 - 0.5e-3 * ohm["rt"] * base1_ma

        # Tail node
        tail_ma = mirror.tail_ma(point, corner, v["tail"], vcc, diode)
        top = max(v["inp"], v["inn"])
        side = "xp" if v["inp"] >= v["inn"] else "xn"

        def floor_ma(tail_v):
            return {p: 1e3 * (v[f"x{p}"] - tail_v) / ohm["rf"] for p in "pn"}

        def surplus(tail_v):
            for name, (group, base, collector) in PAIR.items():
                rows[name] = inverted(corner, nx[group], v[base] - tail_v, v[collector] - tail_v,
                                      rows[name]["ic_ma"] if name in rows else None)
            return (sum(row["ic_ma"] * (1 + 1 / row["beta"]) for row in rows.values())
                    + sum(floor_ma(tail_v).values()) - tail_ma)

        vce = v[side] - v["tail"]
        low = top - npn_at(corner, nx["q1"], min(1.05 * tail_ma, TABLE_LAST_MA * nx["q1"]), vce)["vbe_v"]
        high = top - npn_at(corner, nx["q1"], tail_ma / 4, vce)["vbe_v"]
        if surplus(low) * surplus(high) > 0:
            raise ValueError(f"the tail node has no solution from {low:.4f} V to {high:.4f} V at {corner.name}")
        v["tail"] = optimize.brentq(surplus, low, high, xtol=1e-9)
        surplus(v["tail"])

        # Pair, catchers, floor resistors and cascode
        ic = {name: row["ic_ma"] for name, row in rows.items()}
        ib.update({name: 1e3 * row["ic_ma"] / row["beta"] for name, row in rows.items()})
        floor = floor_ma(v["tail"])
        for p in "pn":
            x, out, base = f"x{p}", f"out{'n' if p == 'p' else 'p'}", f"b2{p}"
            emitter = ic[f"q1{p}"] + ic[f"qk{p}"] + floor[p]
            ic[f"q2{p}"] = emitter
            for _ in range(3):
                row = npn_at(corner, nx["q2"], ic[f"q2{p}"], v[out] - v[x])
                ic[f"q2{p}"] = emitter * row["beta"] / (row["beta"] + 1)
            ib[f"q2{p}"] = 1e3 * ic[f"q2{p}"] / row["beta"]
            v[base] = v["vb2"] - 1e-6 * ohm["rb"] * ib[f"q2{p}"]
            v[x] = v[base] - row["vbe_v"]
            v[out] = vcc - 1e-3 * ohm["rl"] * ic[f"q2{p}"]

        if all(abs(v[name] - last.get(name, math.inf)) < STACK_SETTLED_V for name in v):
            break
    else:
        raise ValueError(f"the stack did not settle in {STACK_STEPS} steps at {corner.name}")

    found = {f"{name}_v": value for name, value in v.items()}
    found.update({f"ic_{name}_ma": value for name, value in ic.items()})
    found.update({f"ib_{name}_ua": ib[name] for name in ic})
    found.update({f"i_rf{p}_ma": value for p, value in floor.items()})
    for name, (collector, base, emitter) in STACK_JUNCTIONS.items():
        found[f"vce_{name}_v"] = v[collector] - v[emitter]
        found[f"vcb_{name}_v"] = v[collector] - v[base]
    found["tail_ma"] = tail_ma
    found["reference_ma"] = diode.current_ma
    found["string_ma"] = 1e3 * (vcc - v["vb2"]) / ohm["rs1"]
    found["qd_ma"] = qd_ma
    found["vcc_v"] = vcc
    return found


def supply_current_at(point, corner, vcc_v=None):
    """Current from VCC with no signal: RREF, the two loads and RS1, the head of the bias string."""
    found = stack(point, corner, 0.0, vcc_v)
    return found["reference_ma"] + found["ic_q2p_ma"] + found["ic_q2n_ma"] + found["string_ma"]


def per_emitter_ma(point, corner, held_v=HELD_V):
    """Collector current per emitter of Q1P, Q1N, Q2P and Q2N with the largest input held as DC."""
    found = stack(point, corner, held_v)
    return {name: found[f"ic_{name}_ma"] / _emitters(point, name[:2]) for name in STACK_JUNCTIONS}


def ic_density_ma(point, corner, held_v=HELD_V):
    """(device, current per emitter) of the densest of Q1P, Q1N, Q2P and Q2N with the input held."""
    return figures.worst(per_emitter_ma(point, corner, held_v), "max")


def whole_tail_per_emitter_ma(point, corner):
    """The tail from the mirror's reference and width ratio, all on the smaller of Q1 and Q2, per emitter.

    It needs no HBT table, so it still judges a point whose devices would run past the table's 3 mA per emitter.
    MT's higher VDS adds a few percent, which it leaves out."""
    tail = mirror_ratio(point) * mirror.point_reference(point, corner).current_ma
    return tail / min(_emitters(point, "q1"), _emitters(point, "q2"))


def peak_vce2(point, corner, held_v=HELD_V, wiring_ff=0.0):
    """VCE of the cascode that turns off at the peak of the largest input.

    device names the cascode that is off with the input held. The other one reaches the same peak at the
    opposite bit, because the two sides are equal. The peak is (VCC - VB2) + VBE2 at the off current + the base
    dip, taken from the held operating point. The dip is the swing of the opposite emitter node coupled onto the
    off side's base through C:
        dip = (X_off - X_on) C / (C + Cpi2 + Cmu2 + wiring),
    with Cpi2 and Cmu2 of Q2 at its off current. It leaves out the discharge of the base through RB during the
    edge, the edge's own rate, the motion of the off side's emitter node through Cpi2, and the clamp DQ2's
    junctions, and it takes the smallest base capacitance, so it is the largest dip of a complete switch. The off
    cascode carries the floor current of RFP or RFN, so its emitter node sits at a settled level.

    vce2_whole_tail_v bounds the peak from above with the emitter at its level with the whole tail and the
    collector at VCC, as the rx_amp datasheet (section "Stack at the signal peak") budgets it.
    """
    if wiring_ff < 0:
        raise ValueError(f"the wiring on the base cannot be negative, not {wiring_ff} fF")
    found = stack(point, corner, held_v)
    off, on = ("p", "n") if found["ic_q2p_ma"] < found["ic_q2n_ma"] else ("n", "p")
    out = "outn" if off == "p" else "outp"
    row = npn_at(corner, _emitters(point, "q2"), found[f"ic_q2{off}_ma"], found[f"vce_q2{off}_v"])
    cc = group(point, "cc")
    coupling_ff = tables.cmim_ff(corner.cap, cc["w_um"], cc["l_um"])
    swing = found[f"x{off}_v"] - found[f"x{on}_v"]
    dip = swing * coupling_ff / (coupling_ff + row["cpi_ff"] + row["cmu_ff"] + wiring_ff)
    held = found[f"{out}_v"] - found[f"x{off}_v"]
    return {"device": f"q2{off}", "vcc_vb2_v": found["vcc_v"] - found["vb2_v"],
            "vbe2_off_v": found[f"b2{off}_v"] - found[f"x{off}_v"], "swing_v": swing, "dip_v": dip,
            "held_vce2_v": held, "vce2_v": held + dip,
            "vce2_whole_tail_v": found["vcc_v"] - found[f"x{on}_v"] + dip}


# EDGE AFTER A SETTLED RUN
EDGE_BASELINE_V = 2 * HELD_V   # V across the pins at the settled end of a run, the edge bench's largest baseline
EDGE_STEP_V = 2 * HELD_V       # the whole largest input
EDGE_S = 15e-12                # the edge bench's step
EDGE_WINDOW_S = 200e-12        # solved from the start of the step, past the recovery of the bases
EDGE_MOST_STEP_S = 1e-12       # the edge bench's time step
EDGE_ROWS = 80
# Drain junction and gate-drain overlap (cjd + cgdol) of sg13_hv_nmos per um of width with 7 um fingers, from MT's
# operating point near 1.35 V of VDS: 0.40 to 0.42 fF per um over the five corners. The tables hold no drain
# capacitance.
DRAIN_HV_NMOS_FF_PER_UM = 0.40


@dataclasses.dataclass(frozen=True)
class _Law:
    """Collector current, beta and cpi of one npn13G2 along its core VBE, from table rows at one VCE."""
    core_v: np.ndarray
    log_ic: np.ndarray
    beta: np.ndarray
    cpi_f: np.ndarray
    slope_v: float

    def at(self, vbe_v):
        """(collector current in A, beta, cpi in F) at a core VBE, along the ideal law past either end."""
        core = self.core_v
        if vbe_v <= core[0] or vbe_v >= core[-1]:
            end = 0 if vbe_v <= core[0] else -1
            return math.exp(self.log_ic[end] + (vbe_v - core[end]) / self.slope_v), self.beta[end], self.cpi_f[end]
        index = int(np.searchsorted(core, vbe_v)) - 1
        share = (vbe_v - core[index]) / (core[index + 1] - core[index])

        def mixed(values):
            return float(values[index] + share * (values[index + 1] - values[index]))
        return math.exp(mixed(self.log_ic)), mixed(self.beta), mixed(self.cpi_f)


def _on_table(vce_v):
    """VCE brought within the npn table's curves, for devices whose VCE leaves them only slightly."""
    return min(max(vce_v, tables.VCE_V[0]), tables.VCE_V[-1])


def _law(corner, nx, vce_v, top_ma):
    first = table_first_ma(corner, nx)
    last = min(1.5 * top_ma, TABLE_LAST_MA * nx * (1 - 1e-9))
    rows = [npn_at(corner, nx, current, _on_table(vce_v)) for current in np.geomspace(first, last, EDGE_ROWS)]
    return _Law(np.array([row["vbe_core_v"] for row in rows]), np.log([1e-3 * row["ic_ma"] for row in rows]),
                np.array([row["beta"] for row in rows]), np.array([1e-15 * row["cpi_ff"] for row in rows]),
                NPN_NF * thermal_v(corner))


def _clamp_row(corner, nx, vbe2_v):
    """Row of a clamp DQ2, which is off with its base on its emitter, below the table's currents, where the hot
    rows even carry a negative base current. Its junction capacitances follow VCB alone, so it is looked up at the
    lowest current with VCE set for its VCB, which is VBE2."""
    clamp_ma = table_first_ma(corner, nx)
    lowest = tables.npn(corner.hbt, corner.temp, nx, clamp_ma, 1.0)
    return tables.npn(corner.hbt, corner.temp, nx, clamp_ma, vbe2_v + lowest["vbe_v"])


class _EdgeCircuit:
    """rx_amp's signal nodes from a held operating point, with the pins driven by the edge bench's source."""

    def __init__(self, point, corner, held, wiring_ff):
        ohm = resistors_at(point, corner)
        nx = {name: _emitters(point, name) for name in ("q1", "q2", "qk", "dq")}
        self.fixed = {"vcc": corner.vdd, "vb2": held["vb2_v"], "vk": held["vk_v"], "vcmi": held["vcmi_v"]}
        self.nodes = ["inp", "inn", "tail", "xp", "xn", "b2p", "b2n", "outp", "outn"]
        self.resistors, self.devices, capacitors = [], [], []
        guess = {name: held[f"{name}_v"] for name in self.nodes}

        # Input pair and cascode, each with rb and re outside its core
        for name, (collector, base, emitter) in STACK_JUNCTIONS.items():
            kind = name[:2]
            current, vce = held[f"ic_{name}_ma"], held[f"vce_{name}_v"]
            row = npn_at(corner, nx[kind], current, _on_table(vce))
            top = max(held[f"ic_{kind}p_ma"], held[f"ic_{kind}n_ma"])
            inner_base, inner_emitter = f"{name}_b", f"{name}_e"
            self.nodes += [inner_base, inner_emitter]
            emitter_ma = current * (1 + 1 / row["beta"])
            guess[inner_base] = held[f"{base}_v"] - 1e-3 * row["rb_ohm"] * current / row["beta"]
            guess[inner_emitter] = held[f"{emitter}_v"] + 1e-3 * row["re_ohm"] * emitter_ma
            self.resistors += [(base, inner_base, row["rb_ohm"]), (inner_emitter, emitter, row["re_ohm"])]
            self.devices.append((collector, inner_base, inner_emitter, _law(corner, nx[kind], vce, top)))
            capacitors += [(inner_base, collector, row["cmu_ff"]), (base, collector, row["cbco_ff"]),
                           (base, emitter, row["cbeo_ff"]), (collector, None, row["ccs_ff"])]

        # Catchers and clamps, which stay off
        for p in "pn":
            catcher = npn_at(corner, nx["qk"], held[f"ic_qk{p}_ma"], _on_table(held[f"vce_q1{p}_v"]))
            clamp = _clamp_row(corner, nx["dq"], held[f"b2{p}_v"] - held[f"x{p}_v"])
            capacitors += [(f"x{p}", "vk", catcher["cmu_ff"] + catcher["cbco_ff"]), (f"x{p}", None, catcher["ccs_ff"]),
                           ("tail", "vk", catcher["cpi_ff"] + catcher["cbeo_ff"]),
                           (f"b2{p}", f"x{p}", clamp["cmu_ff"] + clamp["cbco_ff"]), (f"b2{p}", None, clamp["ccs_ff"])]

        # Passives, load, wiring and the tail's drain
        coupling = group(point, "cc")
        cc_ff = tables.cmim_ff(corner.cap, coupling["w_um"], coupling["l_um"])
        capacitors += [("xp", "b2n", cc_ff), ("xn", "b2p", cc_ff), ("outp", None, 1e15 * LOAD_F),
                       ("outn", None, 1e15 * LOAD_F),
                       ("tail", None, DRAIN_HV_NMOS_FF_PER_UM * group(point, "mt")["w_um"])]
        capacitors += [(node, None, wiring_ff) for node in ("inp", "inn", "xp", "xn", "b2p", "b2n", "outp", "outn")]
        for p in "pn":
            self.resistors += [(f"x{p}", "tail", ohm["rf"]), (f"b2{p}", "vb2", ohm["rb"]),
                               (f"out{p}", "vcc", ohm["rl"]), (f"in{p}", "vcmi", ohm["rt"])]
        self.tail_a = 1e-3 * held["tail_ma"]

        self.index = {name: number for number, name in enumerate(self.nodes)}
        self.linear = np.zeros((len(self.nodes), len(self.nodes)))
        for one, two, value_ff in capacitors:
            self._stamp(self.linear, one, two, 1e-15 * value_ff)
        self.guess = np.array([guess[name] for name in self.nodes])

    def _stamp(self, matrix, one, two, value):
        for node, other in ((one, two), (two, one)):
            if node in self.index:
                matrix[self.index[node], self.index[node]] += value
                if other in self.index:
                    matrix[self.index[node], self.index[other]] -= value

    def voltage(self, v, node):
        return v[self.index[node]] if node in self.index else self.fixed[node]

    def currents(self, v, difference_v):
        """Currents into each node, and the capacitance matrix, with the source aiming the pins at difference_v."""
        found = np.zeros(len(self.nodes))
        matrix = self.linear.copy()

        def into(node, value):
            if node in self.index:
                found[self.index[node]] += value

        for one, two, ohm in self.resistors:
            flow = (self.voltage(v, one) - self.voltage(v, two)) / ohm
            into(one, -flow)
            into(two, flow)
        for collector, base, emitter, law in self.devices:
            current, beta, cpi = law.at(self.voltage(v, base) - self.voltage(v, emitter))
            into(collector, -current)
            into(base, -current / beta)
            into(emitter, current * (1 + 1 / beta))
            self._stamp(matrix, base, emitter, cpi)
        into("tail", -self.tail_a)

        # Floating source of 50 ohm a side, centred on the pins' own common mode
        source = (difference_v - (self.voltage(v, "inp") - self.voltage(v, "inn")) / 2) / SOURCE_OHM
        into("inp", source)
        into("inn", -source)
        return found, matrix


def _edge(point, corner, sign, wiring_ff):
    """Peak VCE of each HBT when the pins step from sign x EDGE_BASELINE_V by EDGE_STEP_V towards the other sign."""
    held = stack(point, corner, sign * EDGE_BASELINE_V)
    circuit = _EdgeCircuit(point, corner, held, wiring_ff)

    def difference_v(t):
        return sign * (EDGE_BASELINE_V - EDGE_STEP_V * min(max(t / EDGE_S, 0.0), 1.0))

    rest = optimize.root(lambda v: circuit.currents(v, difference_v(0.0))[0], circuit.guess, method="hybr",
                         options={"xtol": 1e-13})
    if not rest.success or np.max(np.abs(circuit.currents(rest.x, difference_v(0.0))[0])) > 1e-9:
        raise ValueError(f"the held state before the edge did not settle at {corner.name}: {rest.message}")

    def rate(t, v):
        found, matrix = circuit.currents(v, difference_v(t))
        return np.linalg.solve(matrix, found)

    run = integrate.solve_ivp(rate, (0.0, EDGE_WINDOW_S), rest.x, method="Radau", max_step=EDGE_MOST_STEP_S,
                              rtol=1e-6, atol=1e-7)
    if not run.success:
        raise ValueError(f"the edge at {corner.name} did not solve: {run.message}")

    peaks = {}
    for name, (collector, _, emitter) in STACK_JUNCTIONS.items():
        peaks[name] = float(np.max([circuit.voltage(v, collector) - circuit.voltage(v, emitter) for v in run.y.T]))
    device, peak = figures.worst(peaks, "max")
    found = {"device": device, "vce_v": peak, "baseline_v": sign * EDGE_BASELINE_V}
    found.update({f"vce_{name}_v": value for name, value in peaks.items()})
    return found


def edge_vce(point, corner, wiring_ff=0.0):
    """Peak VCE of any HBT of the stack at the edge after a settled run, the edge bench's case at its largest
    baseline, the larger of the two signs.

    The pins start held at EDGE_BASELINE_V (amp.stack at that input) and step by EDGE_STEP_V in EDGE_S through
    the bench's floating 50 ohm source. The signal nodes (pins, tail, emitter nodes, cascode bases and outputs)
    are solved in time as a circuit of their own: Q1 and Q2 with their core current, beta and cpi along the table
    and rb and re outside the core, the other junction capacitances at the held state, the catchers and clamps as
    capacitances, MT as a constant current with DRAIN_HV_NMOS_FF_PER_UM of drain, and VB2, VK and VCMI held. The
    off side's Q1 peaks at the end of the step, because the tail follows the falling pin while the pair's current
    goes into the tail's capacitance and the emitter nodes and bases float up together through CC. The on side's
    Q2 peaks some 20 ps later, when the pair recovers and pulls the bases down.

    Left out: quasi-saturation, the substrate network, MT's output conductance and the motion of VB2, VK, VCMI and
    MT's gate. Other baselines are not solved, although the bench's largest Q2 figure at slow_hot comes from 350
    mV. How the estimate reads against the bench is given in Hand equations and device tables, section "The edge
    after a settled run".
    """
    if wiring_ff < 0:
        raise ValueError(f"the wiring on the signal nets cannot be negative, not {wiring_ff} fF")
    with remembered():
        cases = {sign: _edge(point, corner, sign, wiring_ff) for sign in (1, -1)}
    sign, _ = figures.worst({sign: case["vce_v"] for sign, case in cases.items()}, "max")
    return cases[sign]


# GAIN AND BANDWIDTH
SOURCE_OHM = 50.0                      # per side, as in benches/ac.sp
BLOCK_F = 1e-6                         # DC block per side
LOAD_F = 50e-15                        # track-and-hold input per side
GAIN_HZ = 100e6
SWEEP_HZ = np.logspace(8, 11, 301)     # 100 MHz to 100 GHz at 100 points a decade, as the ac bench
TAU_HZ = 20e9                          # the bandwidth row's limit
BIAS = ("tail_ma", "vce1_v", "vce2_v", "catcher_ma")
GROUPS = ("q1", "q2", "qk", "dq", "cc", "rb", "rl", "rt", "rf")

# Nodes of one side in differential mode, with the inner collectors of Q1 and Q2 behind rc
INPUT, EMITTER, BASE, OUTPUT, INNER_Q1, INNER_Q2 = range(6)


@dataclasses.dataclass
class HalfCircuit:
    input_pair: hbt.Hybrid
    cascode: hbt.Hybrid
    catcher: dict                      # table rows, of which only cmu_ff, cbco_ff and ccs_ff are used
    clamp: dict
    nx: dict                           # emitters of q1, q2, qk and dq
    rt_ohm: float
    rb_ohm: float
    rl_ohm: float
    cc_f: float
    wiring_f: float
    rf_ohm: float                      # floor resistor from XP to TAIL, which is at AC ground


# NPN13G2 PARTS OUTSIDE THE TABLES
def substrate_y(ccs_f, nx, s):
    """Collector-substrate capacitance in series with the card's Rsub || Csub to the substrate terminal."""
    resistance, capacitance = 300.0 + 100.0 * nx, 2.30e-14 - 1.5e-15 * nx
    return 1 / (1 / (s * ccs_f) + resistance / (1 + s * resistance * capacitance))


# HALF CIRCUIT
def operating_point(point, corner):
    """The values of BIAS from the DC stack with no signal, on the P side."""
    found = stack(point, corner)
    return {"tail_ma": found["tail_ma"], "vce1_v": found["vce_q1p_v"], "vce2_v": found["vce_q2p_v"],
            "catcher_ma": found["ic_qkp_ma"]}


def _checked(point, corner, wiring_f):
    missing = [group for group in GROUPS if group not in point]
    if missing:
        raise ValueError(f"the design point has no group {', '.join(missing)}")
    if not isinstance(corner, kit.Corner):
        raise ValueError(f"a kit.Corner is needed, not {corner!r}")
    if not np.isfinite(wiring_f) or wiring_f < 0:
        raise ValueError(f"the wiring allowance must be a finite capacitance of zero or more, not {wiring_f} F")


def _checked_bias(bias):
    unknown = [name for name in BIAS if name not in bias]
    if unknown:
        raise ValueError(f"the operating point has no {', '.join(unknown)}")
    for name in BIAS:
        if not np.isfinite(bias[name]) or bias[name] <= 0:
            raise ValueError(f"{name} = {bias[name]} must be positive")


def half_circuit(point, corner, wiring_f=0.0, bias=None):
    """Devices and passives of one side at a corner, at the operating point given or else the DC stack's.

    tail_ma is MT's current. The catcher and the floor resistor RFP (VCE1 across it) take their share of the side's
    half before Q1P, and all three feed the cascode.
    """
    _checked(point, corner, wiring_f)
    if bias is None:
        bias = operating_point(point, corner)
    _checked_bias(bias)
    nx = {group: point[group]["nx"] for group in ("q1", "q2", "qk", "dq")}
    side_ma = bias["tail_ma"] / 2

    def rppd(group):
        return tables.rppd_ohm(corner.res, corner.temp, point[group]["w_um"], point[group]["l_um"])

    def npn(group, ic_ma, vce_v):
        return hbt.device(corner.hbt, corner.temp, nx[group], ic_ma, vce_v)

    floor_ohm = rppd("rf")
    pair_ma = side_ma - bias["catcher_ma"] - 1e3 * bias["vce1_v"] / floor_ohm
    if not pair_ma > 0:
        raise ValueError(f"the catcher and the floor resistor take the whole of the side's {side_ma:.4g} mA")
    input_pair = npn("q1", pair_ma, bias["vce1_v"])
    cascode = npn("q2", side_ma, bias["vce2_v"])
    catcher = npn_at(corner, nx["qk"], bias["catcher_ma"], bias["vce1_v"])

    clamp = _clamp_row(corner, nx["dq"], cascode.vbe)

    cc_f = tables.cmim_ff(corner.cap, point["cc"]["w_um"], point["cc"]["l_um"]) * 1e-15
    return HalfCircuit(input_pair, cascode, catcher, clamp, nx, rppd("rt"), rppd("rb"), rppd("rl"), cc_f, wiring_f,
                       floor_ohm)


def _branch(matrix, one, two, admittance):
    for node, other in ((one, two), (two, one)):
        if node is not None:
            matrix[node, node] += admittance
            if other is not None:
                matrix[node, other] -= admittance


def _transistor(matrix, collector, base, emitter, gm, ypi):
    """Folded HBT: ypi from base to emitter and gm (v_base - v_emitter) from collector to emitter."""
    _branch(matrix, base, emitter, ypi)
    for row, sign in ((collector, 1), (emitter, -1)):
        for column, polarity in ((base, 1), (emitter, -1)):
            if row is not None and column is not None:
                matrix[row, column] += sign * polarity * gm


def _cross(matrix, node, mirrored, admittance):
    """A branch from node to the other side's copy of mirrored, which moves as -v(mirrored)."""
    matrix[node, node] += admittance
    matrix[node, mirrored] += admittance


def nodal(circuit, f_hz):
    """Nodal matrix of one side and the current that a 1 V source drives into it.

    Left out: the output conductance and the quasi-saturation of the HBTs, the rppd's body capacitance, wiring
    beyond the allowance, and the electro-thermal term of self-heating, which still lifts ngspice's gain near
    100 MHz. All of cmu sits on the inner collector and all of cpi behind rb.
    """
    s = 2j * np.pi * f_hz
    matrix = np.zeros((6, 6), complex)
    source = 1 / (SOURCE_OHM + 1 / (s * BLOCK_F))

    # Input node
    _branch(matrix, INPUT, None, source + 1 / circuit.rt_ohm)

    # Input pair and cascode, folded at their terminals with cmu, rc, cbco and ccs outside
    devices = (("q1", circuit.input_pair, (EMITTER, INNER_Q1, INPUT, None)),
               ("q2", circuit.cascode, (OUTPUT, INNER_Q2, BASE, EMITTER)))
    for group, device, (collector, inner, base, emitter) in devices:
        nx = circuit.nx[group]
        gm, ypi = hbt.terminal(device, f_hz)
        _transistor(matrix, inner, base, emitter, gm, ypi)
        _branch(matrix, base, inner, s * device.cmu)
        _branch(matrix, inner, collector, 1 / device.rc)
        _branch(matrix, base, collector, s * device.cbco)
        _branch(matrix, collector, None, substrate_y(device.ccs, nx, s))

    # Catcher's junction from XP to VK, which is at AC ground, and clamp's from XP to its collector on B2P
    for group, row, anode, cathode in (("qk", circuit.catcher, None, EMITTER), ("dq", circuit.clamp, EMITTER, BASE)):
        junction_f = 1e-15 * (row["cmu_ff"] + row["cbco_ff"])
        _branch(matrix, anode, cathode, s * junction_f)
        _branch(matrix, cathode, None, substrate_y(1e-15 * row["ccs_ff"], circuit.nx[group], s))

    # Cross-coupling, CCP from XP to B2N and CCN from XN to B2P
    _cross(matrix, EMITTER, BASE, s * circuit.cc_f)
    _cross(matrix, BASE, EMITTER, s * circuit.cc_f)

    # Base bias, floor resistor, load and wiring
    _branch(matrix, BASE, None, 1 / circuit.rb_ohm)
    _branch(matrix, EMITTER, None, 1 / circuit.rf_ohm)
    _branch(matrix, OUTPUT, None, 1 / circuit.rl_ohm + s * LOAD_F)
    for node in (INPUT, EMITTER, BASE, OUTPUT):
        _branch(matrix, node, None, s * circuit.wiring_f)

    drive = np.zeros(6, complex)
    drive[INPUT] = source
    return matrix, drive


def _frequencies(freq_hz):
    freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    if freq.ndim != 1 or freq.size == 0 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError(f"frequencies must be positive and finite, not {freq_hz!r}")
    return freq


def circuit_response(circuit, freq_hz):
    gains = []
    for f_hz in _frequencies(freq_hz):
        matrix, drive = nodal(circuit, f_hz)
        voltages = np.linalg.solve(matrix, drive)

        # OUTN of this side against OUTP of the other, over half the differential source
        gains.append(-2 * voltages[OUTPUT])
    return np.array(gains)


# FIGURES
def response(point, corner, freq_hz, wiring_f=0.0, bias=None):
    """Complex gain as benches/ac.sp defines it: differential output over half the differential source."""
    return circuit_response(half_circuit(point, corner, wiring_f, bias), freq_hz)


def _sweep_db(point, corner, wiring_f, bias):
    return 20 * np.log10(np.abs(response(point, corner, SWEEP_HZ, wiring_f, bias)))


def circuit_bandwidth_ghz(circuit):
    """Bandwidth of a half circuit as the ac bench measures it, for studies that change one of its parts."""
    return figures.bandwidth_hz(SWEEP_HZ, 20 * np.log10(np.abs(circuit_response(circuit, SWEEP_HZ)))) / 1e9


def gain_db(point, corner, wiring_f=0.0, bias=None):
    return float(20 * np.log10(np.abs(response(point, corner, GAIN_HZ, wiring_f, bias)[0])))


def bandwidth_ghz(point, corner, wiring_f=0.0, bias=None):
    return circuit_bandwidth_ghz(half_circuit(point, corner, wiring_f, bias))


def peaking_db(point, corner, wiring_f=0.0, bias=None):
    return figures.peaking_db(SWEEP_HZ, _sweep_db(point, corner, wiring_f, bias))


def time_constants(point, corner, wiring_f=0.0, bias=None):
    """Time constant of each node's own impedance in seconds, with the source at rest, read at TAU_HZ.

    TAU_HZ lies well above the coupling corner 1/(2 pi R C), so the boost is in place. B2P has no figure of its
    own, because its slow pole is cancelled by the boost's zero and would swamp the sum.
    """
    circuit = half_circuit(point, corner, wiring_f, bias)
    matrix, _ = nodal(circuit, TAU_HZ)
    impedance = np.diag(np.linalg.inv(matrix))
    tau = -impedance.imag / (2 * np.pi * TAU_HZ * impedance.real)
    return {"input": float(tau[INPUT]), "cascode_emitter": float(tau[EMITTER]), "output": float(tau[OUTPUT])}


# MISMATCH OF ONE DEVICE, 1 SIGMA
# qarea of npn13G2 (sg13g2_hbt_mod_mismatch.lib), the same for every Nx
NPN_AREA_SIGMA = 0.10
# cap_carea_mm of cap_cmim, divided by the square root of the area in um2 (capacitors_mod_mismatch.lib)
CMIM_AREA_SIGMA_UM = 0.01
# rppd's r3_cmc card: smm_rsh in percent for 1 um2, smm_w and smm_l in um (resistors_mod_mismatch.lib)
RPPD_SHEET_SIGMA_PCT = 1.5
RPPD_WIDTH_SIGMA_UM = 0.01
RPPD_LENGTH_SIGMA_UM = 0.01
RPPD_WIDTH_GROWTH_UM = 0.006


def cmim_sigma(w_um, l_um):
    positive(w_um=w_um, l_um=l_um)
    return CMIM_AREA_SIGMA_UM / math.sqrt(w_um * l_um)


def rppd_sigma(w_um, l_um):
    """Relative 1-sigma spread of one rppd with b = 0. Only the body varies, so the heads dilute it.

    The three terms of the card add as squares, each scaled as the square root of the area it averages over.
    tests/test_amp_psrr_noise.py holds the loads (8 x 1.6 um) against 200 ngspice samples.
    """
    positive(w_um=w_um, l_um=l_um)
    width = w_um + RPPD_WIDTH_GROWTH_UM
    spread = math.sqrt((RPPD_SHEET_SIGMA_PCT / 100) ** 2 / (width * l_um)
                       + (RPPD_WIDTH_SIGMA_UM / width) ** 2 / l_um + (RPPD_LENGTH_SIGMA_UM / l_um) ** 2 / width)
    body = kit.RPPD_SHEET_OHM * l_um / width
    return spread * body / rppd_ohm(w_um, l_um)


# SUPPLY REJECTION
PSRR_SIGMAS = 3.0
PSRR_HZ = 1e6          # the low end of the row's band, where the skewed pair has its least rejection
SUPPLY_STEP_V = 0.01   # half the step of the tail current's supply slope


def supply_slope_ms(point, corner):
    """Tail current per volt of VCC from the DC stack, through RREF, the string and MT's drain."""
    high = stack(point, corner, vcc_v=corner.vdd + SUPPLY_STEP_V)["tail_ma"]
    low = stack(point, corner, vcc_v=corner.vdd - SUPPLY_STEP_V)["tail_ma"]
    return (high - low) / (2 * SUPPLY_STEP_V)


def pair_resistances(corner, nx, pair_ma, vce_v, area):
    """Terminal VBE per unit of collector current of Q1P, whose area is scaled by area, and of Q1N, when both
    share pair_ma at one VBE. A device of area a at current I acts as the nominal device at I / a with its
    resistances divided by a."""
    positive(area=area, pair_ma=pair_ma)

    def vbe(ic_ma):
        return tables.npn(corner.hbt, corner.temp, nx, ic_ma, vce_v)["vbe_v"]

    def resistance(ic_ma):
        return 1 / hbt.terminal_gm(hbt.device(corner.hbt, corner.temp, nx, ic_ma, vce_v))

    ic_p = optimize.brentq(lambda ic: vbe(ic / area) - vbe(pair_ma - ic), 0.02 * pair_ma, 0.98 * pair_ma,
                           xtol=1e-9)
    return resistance(ic_p / area) / area, resistance(pair_ma - ic_p)


def _checked_sign(sign):
    if isinstance(sign, bool) or sign not in (1, -1):
        raise ValueError(f"the skew's sign must be 1 or -1, not {sign!r}")


def skewed_psrr_db(point, corner, sign, area_sigmas=PSRR_SIGMAS, load_sigmas=PSRR_SIGMAS):
    """PSRR at PSRR_HZ with Q1P's area moved by sign x area_sigmas sigma and RLP by sign x load_sigmas.

    A ripple on VCC moves the tail current, which the skewed pair splits unequally, and the unequal loads turn
    the equal parts into a differential output as well:
        v(OUTP) - v(OUTN) = -S (RLP rP - RLN rN) / (rP + rN) per volt of VCC,
    with S the tail's supply slope and rP, rN the terminal resistances of Q1P and Q1N. CCP carries no supply
    current at this frequency, so its skew (0.6 % at 3 sigma) has no term here. That skew alone reads 139 dB in
    ngspice (tests/test_amp_psrr_noise.py).
    """
    _checked_sign(sign)
    for name, value in (("area_sigmas", area_sigmas), ("load_sigmas", load_sigmas)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < math.inf:
            raise ValueError(f"{name} must be a finite number of sigmas, zero or more, not {value!r}")
    if area_sigmas == load_sigmas == 0:
        raise ValueError("an unskewed pair has no differential supply gain, so it has no PSRR")
    found = stack(point, corner)
    pair_ma = found["ic_q1p_ma"] + found["ic_q1n_ma"]
    area = 1 + sign * area_sigmas * NPN_AREA_SIGMA
    r_p, r_n = pair_resistances(corner, _emitters(point, "q1"), pair_ma, found["vce_q1p_v"], area)

    load = resistors_at(point, corner)["rl"]
    size = group(point, "rl")
    load_p = load * (1 + sign * load_sigmas * rppd_sigma(size["w_um"], size["l_um"]))
    supply_gain = 1e-3 * supply_slope_ms(point, corner) * abs(load_p * r_p - load * r_n) / (r_p + r_n)
    gain = abs(response(point, corner, PSRR_HZ)[0])
    if not supply_gain > 0:
        raise ValueError(f"the skewed pair gives no differential supply gain at {corner.name}")
    return float(20 * math.log10(gain / supply_gain))


def skewed_parts(point, sign, sigmas=PSRR_SIGMAS):
    """The skew of skewed_psrr_db for a netlist: ({"RLP": fields, "CCP": fields}, area of Q1P).

    RLP is lengthened until its value moves by sign x sigmas of its own spread, the body alone carrying the
    change, and CCP is widened by the same share of its own spread."""
    _checked_sign(sign)
    load, coupling = group(point, "rl"), group(point, "cc")
    body_ohm = kit.RPPD_SHEET_OHM * load["l_um"] / (load["w_um"] + RPPD_WIDTH_GROWTH_UM)
    moved_ohm = sign * sigmas * rppd_sigma(load["w_um"], load["l_um"]) * rppd_ohm(load["w_um"], load["l_um"])
    length = load["l_um"] * (1 + moved_ohm / body_ohm)
    width = coupling["w_um"] * (1 + sign * sigmas * cmim_sigma(coupling["w_um"], coupling["l_um"]))
    parts = {"RLP": {"l_um": round(length, 6)}, "CCP": {"w_um": round(width, 6)}}
    return parts, round(1 + sign * sigmas * NPN_AREA_SIGMA, 6)


def psrr_db(point, corner):
    """(sign, PSRR) of the worse of the two skews."""
    return figures.worst({sign: skewed_psrr_db(point, corner, sign) for sign in (1, -1)}, "min")


# NOISE FIGURE
SYSTEM_OHM = 50.0            # half of the 100 ohm differential system
REFERENCE_K = 290.0          # T0 of the noise figure
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
NPN_RBP_OHM_NX4 = 5.5        # rbp of npn13G2 at Nx = 4, scaled as 4 / Nx (sg13g2_hbt_mod.lib)


def noise_figure_db(point, corner, f_hz):
    """Noise figure of the differential pair in a 100 ohm system, from one half in a 50 ohm system.

    Noise currents at the input node refer to the source through Rs whatever the node's impedance, and noise in
    series with the base through (Rs + Zp) / Zp, where Zp is the termination beside Q1's input. The sources are
    the termination, Q1's base shot noise, rbx + rbi + rbp + re, Q1's collector shot noise over its core gm, and
    RL over the pair's transconductance. The cascode, RB, the floor resistor and the tail cancel or stay small, and
    the collector shot noise that reaches the base above fT / beta is left out.
    """
    _frequencies(f_hz)
    circuit = half_circuit(point, corner)
    q1 = circuit.input_pair
    kelvin = corner.temp + 273.15
    s = 2j * math.pi * f_hz

    gm_t, ypi_t = hbt.terminal(q1, f_hz)
    node_z = 1 / (1 / circuit.rt_ohm + ypi_t + s * (q1.cmu + q1.cbco))
    series_gain = abs((SYSTEM_OHM + node_z) / node_z) ** 2
    base_ohm = q1.rb + NPN_RBP_OHM_NX4 * 4 / circuit.nx["q1"] + q1.re

    shunt = (4 * BOLTZMANN * kelvin / circuit.rt_ohm + 2 * CHARGE * q1.ic / q1.beta) * SYSTEM_OHM ** 2
    series = (4 * BOLTZMANN * kelvin * base_ohm + 2 * CHARGE * q1.ic / q1.gm ** 2
              + 4 * BOLTZMANN * kelvin / circuit.rl_ohm / abs(gm_t) ** 2) * series_gain
    source = 4 * BOLTZMANN * REFERENCE_K * SYSTEM_OHM
    return float(10 * math.log10(1 + (shunt + series) / source))
