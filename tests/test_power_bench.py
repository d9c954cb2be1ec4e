import re

import numpy as np
import pytest

import spice_values
from fatcasc import kit

pytestmark = pytest.mark.slow

CASE = kit.ROOT / "tests" / "cases" / "power_amp.spice"
BENCH = kit.ROOT / "benches" / "power.sp"

# BENCH AND STAND-IN
# The bench's four runs as (ramp up, ramp time, coupling per side), each ramp starting at 10 ns, all to 30 us.
RUNS = [(True, 100e-9, 1e-9), (True, 10e-6, 100e-9), (False, 100e-9, 10e-9), (False, 10e-6, 100e-9)]
# Each ramp runs with the source at rest and then live as (sign, late): the P side's EMF starts at sign*EMF and
# flips at the ramp's start (late 0) or at its end (late 1).
SOURCES = [(0, 0), (1, 0), (1, 1), (-1, 0), (-1, 1)]
START = 10e-9
STOP = 30e-6
EMF = 0.2  # per side
EDGE = 15e-12
R_SOURCE = 50.0  # Rsp and Rsn
R_TERMINATION = 50.0  # RTP and RTN of the stand-in
INTEGRAL_S = 10e-6  # the stand-in's pin integrals QP and QN scale by 1/(10 us)

# Each inner net of power_amp as its share of VCC
SHARE = {"vcmi": 0.5, "tail": 0.42, "xp": 0.52, "xn": 0.515, "outn": 0.58, "outp": 0.57, "b2p": 0.56,
         "b2n": 0.552, "vb2": 0.6, "vde": 0.52, "vk": 0.47}


def pin_deviation(t, ramp, coupling, vdd, up):
    """A pin less VCMI. VCMI ramps by vdd/2, and the coupling charges through the termination and the source
    resistor: first order, with the current C*slope*(1 - exp(-t/tau)) during the ramp and a decay after it."""
    tau = (R_TERMINATION + R_SOURCE) * coupling
    slope = (1 if up else -1) * 0.5 * vdd / ramp
    late = np.clip(t - START, 0, None)
    during = -R_TERMINATION * coupling * slope * (1 - np.exp(-np.minimum(late, ramp) / tau))
    return np.where(late <= ramp, during, during * np.exp(-(late - ramp) / tau))


def flip_deviation(t, flip, coupling):
    """The P pin's move when its EMF flips from +EMF to -EMF at flip. The coupling holds the EMF from the
    operating point, so the pin falls by the termination's share of the flip and then decays back."""
    tau = (R_TERMINATION + R_SOURCE) * coupling
    step = -2 * EMF * R_TERMINATION / (R_TERMINATION + R_SOURCE)
    after = np.clip(t - flip - EDGE, 0, None)
    return np.where(t >= flip + EDGE, step * np.exp(-after / tau), 0)


def hand_run(vdd, up, ramp, coupling, sign=0, late=0, pin_p=0, pin_n=0, charge_p=0, charge_n=0, stop=STOP):
    """The three figures of one run of power.sp on power_amp, on a fine time grid."""
    flip = START + late * ramp
    t = np.unique(np.concatenate([np.linspace(0, START + ramp, 200001), np.linspace(START + ramp, stop, 200001),
                                  [flip + EDGE]]))
    fraction = np.clip((t - START) / ramp, 0, 1)
    vcc = vdd * (fraction if up else 1 - fraction)
    net = {name: share * vcc for name, share in SHARE.items()}
    common = pin_deviation(t, ramp, coupling, vdd, up)
    moved = sign * flip_deviation(t, flip, coupling)
    dp, dn = common + moved, common - moved

    def integral(deviation):
        return np.concatenate([[0], np.cumsum((deviation[1:] + deviation[:-1]) / 2 * np.diff(t))]) / INTEGRAL_S
    bp = np.maximum(pin_p * dp + charge_p * integral(dp), 0)
    bn = np.maximum(pin_n * dn + charge_n * integral(dn), 0)
    net["inp"], net["inn"] = net["vcmi"] + dp, net["vcmi"] + dn
    net["outn"], net["outp"] = net["outn"] + bp, net["outp"] + bn
    net["b2p"], net["b2n"] = net["b2p"] - bp, net["b2n"] - bn

    def top(pairs):
        return max((net[high] - net[low]).max() for high, low in pairs)
    vce = [("xp", "tail"), ("xn", "tail"), ("outn", "xp"), ("outp", "xn"), ("vb2", "vde"), ("b2p", "xp"),
           ("b2n", "xn"), ("vk", "tail")]
    vcb = [("xp", "inp"), ("xn", "inn"), ("outn", "b2p"), ("outp", "b2n"), ("xp", "vk"), ("xn", "vk"),
           ("vb2", "vde"), ("b2p", "xp"), ("b2n", "xn"), ("vk", "tail")]
    veb = [("tail", "inp"), ("tail", "inn"), ("xp", "b2p"), ("xn", "b2n"), ("vde", "vb2"), ("tail", "vk")]
    return {"vce_max_v": top(vce), "vcb_max_v": top(vcb), "veb_max_v": top(veb)}


def hand_cases(vdd, **params):
    """{(run, sign, late): figures} for the bench's twenty runs."""
    return {(index, sign, late): hand_run(vdd, *run, sign, late, **params)
            for index, run in enumerate(RUNS) for sign, late in SOURCES}


def hand_figures(vdd, **params):
    """The bench's figures, each the greatest over its twenty runs."""
    cases = hand_cases(vdd, **params)
    return {name: max(found[name] for found in cases.values()) for name in next(iter(cases.values()))}


# BUMPS THAT LEAD IN EACH ORDER
# Without bumps a ramp up leads (a pin held low by its coupling below XP, and lower still after the flip at the
# end). With pin bumps the 100 ns ramp down leads, flipped at its end, where OUTN is pushed up and B2P down as a
# pin rises: (3, 2) and (2, 3) make the P side lead in sign -1 and the N side in sign +1. With a charge bump the
# 10 us ramp down leads, flipped at its start, because an early flip adds more to the pin's integral by 30 us.
SETTINGS = {
    "no_bump": {},
    "p_leads": {"pin_p": 3, "pin_n": 2},
    "n_leads": {"pin_p": 2, "pin_n": 3},
    "charge": {"charge_p": 1},
    "charge_n": {"charge_n": 1},
}
# The run (ramp, sign, late) that sets vcb_max_v in each setting with bumps
LEADING_CASE = {"p_leads": (2, -1, 1), "n_leads": (2, 1, 1), "charge": (3, -1, 0), "charge_n": (3, 1, 0)}


@pytest.fixture(scope="module")
def ran(tmp_path_factory, tt):
    return spice_values.stand_in_runs(tmp_path_factory, tt, BENCH, CASE, SETTINGS)


def test_stand_in_holds_the_shares_of_the_hand_figures():
    text = CASE.read_text().lower()
    for name, share in SHARE.items():
        assert re.search(rf"^b\w+\s+{name}\s+vss\s+v\s*=\s*{share}\*v\(vcc\)", text, re.M), name


@pytest.mark.parametrize("setting", sorted(LEADING_CASE))
def test_hand_worst_comes_from_the_named_case(tt, setting):
    """The named run leads the next one by more than the figures' tolerance, so a bench that leaves it out fails."""
    cases = hand_cases(tt.vdd, **SETTINGS[setting])
    ranked = sorted(cases, key=lambda case: cases[case]["vcb_max_v"], reverse=True)
    assert ranked[0] == LEADING_CASE[setting]
    assert cases[ranked[0]]["vcb_max_v"] - cases[ranked[1]]["vcb_max_v"] > 0.02


def test_hand_ramp_up_leads_after_the_late_flip(tt):
    """Without bumps the two ramps up tie within 0.1 mV, so only the source's case is named."""
    cases = hand_cases(tt.vdd)
    late = max(cases[(run, 1, 1)]["vcb_max_v"] for run in (0, 1))
    others = max(found["vcb_max_v"] for case, found in cases.items() if case[1:] != (1, 1))
    assert late - others > 0.01


@pytest.mark.parametrize("setting", sorted(SETTINGS))
def test_power_figures_on_the_stand_in(ran, tt, setting):
    figures = hand_figures(tt.vdd, **SETTINGS[setting])
    assert ran(setting).figures == {name: pytest.approx(value, abs=1e-3) for name, value in figures.items()}


def test_power_long_ramp_down_is_read_to_the_end(tt):
    """The charge bump grows until 30 us, so a run that stopped at 20 us would read about 0.24 V less."""
    full = hand_run(tt.vdd, *RUNS[3], charge_p=1)["vcb_max_v"]
    short = hand_run(tt.vdd, *RUNS[3], charge_p=1, stop=20e-6)["vcb_max_v"]
    assert full - short > 0.2


# BROKEN INPUTS
@pytest.mark.parametrize("target, old, new, reason", [
    pytest.param("bench", "vecmax(v(xdut.vk)-v(xdut.tail))", "vecmax(v(xdut.vq)-v(xdut.tail))", "xdut.vq",
                 id="bench_node"),
    pytest.param("bench", "print vce_max_v vcb_max_v veb_max_v", "print vce_max_v vcb_max_v veb_top_v", "veb_top_v",
                 id="printed_vector"),
    pytest.param("bench", "alterparam emf = ($sign)*$live", "alterparam emf = ($sign)*$lve", "lve",
                 id="unset_source_level"),
    pytest.param("case", "BVK VK VSS V = 0.47*v(vcc)\n", "", "xdut.vk", id="stand_in_without_vk"),
    pytest.param("case", "BVDE VDE VSS V = 0.52*v(vcc)", "BVDE VDE VSS V = 0.52*v(vcc", "fatal error in ngspice",
                 id="garbled_line"),
])
def test_broken_power_run_raises(tmp_path, tt, target, old, new, reason):
    assert reason in spice_values.broken_run_log(tmp_path, tt, BENCH, CASE, target, old, new)
