import dataclasses
import math

import pytest

from fatcasc import kit, spice, tables
from fatcasc.equations import amp, boost, hbt

CASE = kit.ROOT / "tests" / "cases" / "equation3_rx_amp_point.spice"
CELL = kit.ROOT / "cells" / "rx_amp.spice"

# Every point lies at or above 100 MHz, because the kit's npn13G2 self-heats with a time constant of about 5 ns
# (rth cth of the card at Nx = 3), and below that the AC result carries electro-thermal feedback that the
# operating-point values do not.
FREQUENCIES = {"100meg": 1e8, "300meg": 3e8, "1g": 1e9, "3g": 3e9, "10g": 1e10, "30g": 3e10}

# The terms still left out (cbc behind rb, go, the quasi-saturation of rci, table interpolation and, at 100 MHz,
# the fading electro-thermal feedback) are estimated at 1 % to 3 % each. A dropped 2 in the boost or a dropped base
# current through R misses by more than 15 %.
BAND = 0.10

# Inside its own assumptions equation (3) meets ngspice within 5 %. Here it must overstate gm_eff by more than
# 10 %, from the base current through R at 100 MHz and from cpi dividing C at 10 GHz.
EQUATION3_MISS = 0.90


@pytest.fixture(scope="module")
def q2_bias(tmp_path_factory, tt):
    """Operating point of the committed cell at tt, with RFP fed through a zero-volt source to read its current."""
    folder = tmp_path_factory.mktemp("rx_amp_op")
    text = CELL.read_text()
    floor = "XRFP XP TAIL "
    if text.count(floor) != 1:
        raise ValueError(f"{CELL} holds no single line starting {floor!r}")
    cell = folder / "rx_amp_probed.spice"
    cell.write_text(text.replace(floor, "VRFP XP RFP_PROBE 0\nXRFP RFP_PROBE TAIL "))
    lines = ["Vcc vcc 0 {vdd}", "Xdut vcc 0 inp inn outp outn rx_amp", ".control", "op",
             "let tail_ma = -(@q.xdut.xq1p.qnpn13g2[ie] + @q.xdut.xq1n.qnpn13g2[ie]"
             " + @q.xdut.xqkp.qnpn13g2[ie] + @q.xdut.xqkn.qnpn13g2[ie])*1e3",
             "let floor_ma = i(v.xdut.vrfp)*1e3",
             "let ie_ma = -@q.xdut.xq2p.qnpn13g2[ie]*1e3",
             "let vb2_v = v(xdut.vb2)", "let outn_v = v(outn)", "let vce_v = v(outn) - v(xdut.xp)",
             "print tail_ma floor_ma ie_ma vb2_v outn_v vce_v", ".endc"]
    names = ["tail_ma", "floor_ma", "ie_ma", "vb2_v", "outn_v", "vce_v"]
    return spice.run_printing(tt, "\n".join(lines), [cell], names, folder / "run")


@pytest.fixture(scope="module")
def bench(tmp_path_factory, tt, committed_point, q2_bias):
    params = {"nx": committed_point["q2"]["nx"], "ie": f"{q2_bias['ie_ma']}m", "vbase": q2_bias["vb2_v"],
              "vcoll": q2_bias["outn_v"], "rb_w": f"{committed_point['rb']['w_um']}u",
              "rb_l": f"{committed_point['rb']['l_um']}u", "cc_w": f"{committed_point['cc']['w_um']}u",
              "cc_l": f"{committed_point['cc']['l_um']}u"}
    names = ["ic_ma", "vce_v"] + [f"{part}_{freq}" for freq in FREQUENCIES
                                  for part in ("gm_re", "gm_im", "gm2_re", "gm2_im")]
    folder = tmp_path_factory.mktemp("rx_amp_point")
    return spice.run_printing(tt, spice.deck_body(CASE), [], names, folder, params=params)


@pytest.fixture(scope="module")
def passives(committed_point, tt):
    r_ohm = tables.rppd_ohm(tt.res, tt.temp, committed_point["rb"]["w_um"], committed_point["rb"]["l_um"])
    c_f = tables.cmim_ff(tt.cap, committed_point["cc"]["w_um"], committed_point["cc"]["l_um"]) * 1e-15
    return r_ohm, c_f


@pytest.fixture(scope="module")
def q2(bench, committed_point, tt):
    return hbt.device(tt.hbt, tt.temp, committed_point["q2"]["nx"], bench["ic_ma"], bench["vce_v"])


def simulated(bench, freq, part="gm"):
    return complex(bench[f"{part}_re_{freq}"], bench[f"{part}_im_{freq}"]) * 1e-3


# BENCH AT THE DESIGN POINT
@pytest.mark.slow
def test_bench_carries_q2_bias(bench, q2_bias):
    # The same current, R and base supply leave only the leakage of the cell's clamps
    # and catchers to shift VCE, by far less than 5 mV.
    assert bench["vce_v"] == pytest.approx(q2_bias["vce_v"], abs=0.005)


@pytest.mark.slow
def test_q2_carries_half_the_pair_and_the_floor_current(q2_bias):
    # Q2P's emitter feeds Q1P, QKP and RFP. tail_ma counts the emitters of the pair and the catchers, so only
    # their base currents are missing, well under 2 % of the tail, while the floor current (73 uA) is 2.2 %.
    assert q2_bias["ie_ma"] == pytest.approx(q2_bias["tail_ma"] / 2 + q2_bias["floor_ma"], rel=0.02)


@pytest.mark.slow
def test_floor_current_against_the_stack(q2_bias, committed_point, tt):
    # VCE1 over RFP from the rppd table, which holds RREF to 0.6 %. Half the current or RF at the wrong corner
    # misses by far more than 3 %.
    assert amp.stack(committed_point, tt)["i_rfp_ma"] == pytest.approx(q2_bias["floor_ma"], rel=0.03)


# EXTENDED FORM AGAINST NGSPICE
@pytest.mark.slow
@pytest.mark.parametrize("freq", FREQUENCIES)
def test_extended_against_ngspice(bench, q2, passives, freq):
    expected = boost.gm_eff_extended(q2, *passives, FREQUENCIES[freq])
    assert abs(expected / simulated(bench, freq) - 1) <= BAND


# EQUATION (3) AS WRITTEN
@pytest.mark.slow
@pytest.mark.parametrize("freq", ["100meg", "10g"])
def test_equation3_misses_at_the_design_point(bench, passives, freq):
    gm2 = abs(simulated(bench, freq, "gm2"))
    written = abs(boost.gm_eff_eq3(gm2, *passives, FREQUENCIES[freq]))
    assert abs(simulated(bench, freq)) / written < EQUATION3_MISS


# REDUCTION TO EQUATION (3)
def bare():
    return hbt.Hybrid(gm=0.05, gpi=1e-15, cpi=0.0, cmu=0.0, ccs=0.0, cbeo=0.0, cbco=0.0, rb=0.0, re=0.0, rc=0.0,
                      beta=1e12, ft=1e12, ic=1e-3, vbe=0.9)


@pytest.mark.parametrize("f_hz", [1e6, 1.6e9, 1e11])
def test_bare_device_gives_equation3(f_hz):
    assert boost.gm_eff_extended(bare(), 2.5e3, 40e-15, f_hz) == pytest.approx(
        boost.gm_eff_eq3(0.05, 2.5e3, 40e-15, f_hz), rel=1e-9)


def loaded():
    return hbt.Hybrid(gm=0.095, gpi=2e-4, cpi=28e-15, cmu=4e-15, ccs=2e-15, cbeo=1.4e-15, cbco=4.7e-15, rb=28.0,
                      re=9.4, rc=35.0, beta=600.0, ft=2e11, ic=3.4e-3, vbe=0.88)


def test_base_current_through_r_lowers_gm_eff():
    device = loaded()
    low = boost.gm_eff_extended(device, 2.5e3, 40e-15, 1e6) / hbt.terminal_gm(device)
    assert abs(low) == pytest.approx(1 / (1 + 2.5e3 * hbt.terminal(device, 1e6)[1].real), rel=1e-3)
    assert abs(low) < 0.9


def test_collector_resistance_lowers_the_boost():
    device = loaded()
    plain = dataclasses.replace(device, rc=0.0)
    boosted = boost.gm_eff_extended(device, 2.5e3, 40e-15, 1e10)
    assert abs(boosted) < abs(boost.gm_eff_extended(plain, 2.5e3, 40e-15, 1e10))


def test_collector_resistance_needs_cmu():
    assert boost.gm_eff_extended(dataclasses.replace(bare(), rc=35.0), 2.5e3, 40e-15, 1e10) == pytest.approx(
        boost.gm_eff_extended(bare(), 2.5e3, 40e-15, 1e10), rel=1e-12)


def test_wiring_lowers_the_boost():
    plain = boost.gm_eff_extended(bare(), 2.5e3, 40e-15, 1e11)
    wired = boost.gm_eff_extended(bare(), 2.5e3, 40e-15, 1e11, c_wire_f=40e-15)
    assert abs(wired) < abs(plain)


def test_base_collector_overlap_loads_the_base_and_feeds_the_collector():
    r_ohm, c_f, cbco_f, s = 2.5e3, 40e-15, 40e-15, 2j * math.pi * 1e10
    base = -s * c_f / (1 / r_ohm + s * (c_f + cbco_f))
    expected = 0.05 * (1 - base) + s * cbco_f * base
    overlapped = boost.gm_eff_extended(dataclasses.replace(bare(), cbco=cbco_f), r_ohm, c_f, 1e10)
    assert overlapped == pytest.approx(expected, rel=1e-9)


def test_base_emitter_overlap_adds_to_cpi():
    overlapped = boost.gm_eff_extended(dataclasses.replace(bare(), cbeo=20e-15), 2.5e3, 40e-15, 1e10)
    assert overlapped == pytest.approx(boost.gm_eff_extended(dataclasses.replace(bare(), cpi=20e-15), 2.5e3,
                                                             40e-15, 1e10), rel=1e-12)


# INPUT ERRORS
@pytest.mark.parametrize("name", ["r_ohm", "c_f", "f_hz"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, None], ids=repr)
def test_bad_input_raises(name, value):
    inputs = {"r_ohm": 2.5e3, "c_f": 40e-15, "f_hz": 1e9, name: value}
    with pytest.raises(ValueError, match=name):
        boost.gm_eff_extended(bare(), **inputs)


@pytest.mark.parametrize("value", [-1e-18, math.nan, math.inf, None], ids=repr)
def test_bad_wiring_raises(value):
    with pytest.raises(ValueError, match="c_wire_f"):
        boost.gm_eff_extended(bare(), 2.5e3, 40e-15, 1e9, c_wire_f=value)


def test_no_wiring_passes():
    assert boost.gm_eff_extended(bare(), 2.5e3, 40e-15, 1e9, c_wire_f=0.0) == boost.gm_eff_extended(
        bare(), 2.5e3, 40e-15, 1e9)
