import math
import os
import subprocess
import sys

import numpy as np
import pytest

import spice_values
from fatcasc import kit, spice

pytestmark = pytest.mark.slow

CASES = spice_values.CASES
BENCHES = kit.ROOT / "benches"

# BENCH SOURCE AND REFERENCE
R_SOURCE = 50.0  # Rsp and Rsn
V_SOURCE = 1.0  # differential, Vsp and Vsn of 0.5 V in antiphase
F_REFERENCE = 100e6  # gain_db is taken here
F_DELAY = (1e9, 20e9)  # group-delay window


def value(case, element):
    return spice_values.element(case, element)


def run(folder, corner, bench, case):
    return spice.run(corner, spice.deck_body(BENCHES / f"{bench}.sp"), [CASES / f"{case}.spice"], folder).figures


def pin_share(case):
    return value(case, "RTP") / (value(case, "RTP") + R_SOURCE)


def rc_time_s():
    return value("rc_amp", "RX") * value("rc_amp", "CX")


def single_pole_delay_s(frequency):
    tau = rc_time_s()
    return tau / (1 + (2 * math.pi * frequency * tau) ** 2)


def second_order():
    """Natural frequency and Q of the series RLC in peak_amp."""
    resistance, inductance, capacitance = (value("peak_amp", name) for name in ("RS", "LS", "CS"))
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance)), math.sqrt(inductance / capacitance) / resistance


def dip_gain(frequency):
    """Differential gain of dip_amp from the pins."""
    s = 2j * np.pi * frequency
    low = value("dip_amp", "GL") * value("dip_amp", "RL") / (1 + s * value("dip_amp", "RL") * value("dip_amp", "CL"))
    time = value("dip_amp", "CH") * value("dip_amp", "RY")
    high = value("dip_amp", "EH") * s * time / (1 + s * time)
    total = value("dip_amp", "GSL") * low + value("dip_amp", "GSY") * high
    summed = value("dip_amp", "RS") * total / (1 + s * value("dip_amp", "RS") * value("dip_amp", "CS"))
    return summed * (value("dip_amp", "EP") - value("dip_amp", "EN"))


# RUNS
@pytest.fixture(scope="module")
def ran(tmp_path_factory, tt):
    """Figures of one bench on one stand-in, run once for the module."""
    found = {}

    def result(bench, case):
        if (bench, case) not in found:
            body = spice.deck_body(BENCHES / f"{bench}.sp")
            found[bench, case] = spice.run(tt, body, [CASES / f"{case}.spice"], tmp_path_factory.mktemp(bench))
        return found[bench, case]
    return result


def stand_in(name, bench, case):
    return pytest.fixture(name=name)(lambda ran: ran(bench, case).figures)


ac_rc = stand_in("ac_rc", "ac", "rc_amp")
ac_peak = stand_in("ac_peak", "ac", "peak_amp")
ac_dip = stand_in("ac_dip", "ac", "dip_amp")
op_rc = stand_in("op_rc", "op", "rc_amp")
stress = stand_in("stress", "stress", "stress_amp")


@pytest.fixture(scope="module")
def stress_lifted(tmp_path_factory, tt):
    body = spice.deck_body(BENCHES / "stress.sp")
    folder = tmp_path_factory.mktemp("lifted")
    return spice.run(tt, body, [CASES / "stress_amp.spice"], folder, params={"lift": 1}).figures


# AC ON ONE POLE
def test_ac_rc_gain_is_differential_gain_over_half_the_source(ac_rc):
    differential = value("rc_amp", "GM") * value("rc_amp", "RX") * (value("rc_amp", "EP") - value("rc_amp", "EN"))
    output = differential * V_SOURCE * pin_share("rc_amp")
    roll_off_db = 10 * math.log10(1 + (2 * math.pi * F_REFERENCE * rc_time_s()) ** 2)
    assert differential == pytest.approx(4)
    assert ac_rc["gain_db"] == pytest.approx(20 * math.log10(output / (V_SOURCE / 2)) - roll_off_db, abs=1e-3)


def test_ac_rc_bandwidth_is_the_pole_within_2_percent(ac_rc):
    assert ac_rc["bw_ghz"] == pytest.approx(1 / (2 * math.pi * rc_time_s()) / 1e9, rel=0.02)


def test_ac_rc_has_no_peaking(ac_rc):
    assert ac_rc["peaking_db"] == pytest.approx(0, abs=0.01)


def test_ac_rc_gd_ripple_is_the_single_pole_spread(ac_rc):
    spread_ps = (single_pole_delay_s(F_DELAY[0]) - single_pole_delay_s(F_DELAY[1])) * 1e12
    assert ac_rc["gd_ripple_ps"] == pytest.approx(spread_ps, rel=0.01)


def test_ac_rc_delay_is_positive_and_largest_at_1ghz(ac_rc):
    assert ac_rc["delay_max"] == pytest.approx(single_pole_delay_s(F_DELAY[0]), rel=0.01)
    assert ac_rc["delay_min"] == pytest.approx(single_pole_delay_s(F_DELAY[1]), rel=0.01)


# AC ON SECOND ORDER
def test_ac_peak_peaking_is_the_second_order_closed_form(ac_peak):
    natural_hz, quality = second_order()
    x = F_REFERENCE / natural_hz
    reference_db = -20 * np.log10(abs(1 - x ** 2 + 1j * x / quality))
    top_db = 20 * np.log10(quality / np.sqrt(1 - 1 / (4 * quality ** 2)))
    assert quality == pytest.approx(1)
    assert ac_peak["peaking_db"] == pytest.approx(top_db - reference_db, abs=0.01)


def test_ac_peak_bandwidth_is_the_second_order_3db_point(ac_peak):
    natural_hz, quality = second_order()
    x = F_REFERENCE / natural_hz
    reference = abs(1 / (1 - x ** 2 + 1j * x / quality))

    # |H|^-2 = (1 - u)^2 + u/Q^2 with u = (f/fn)^2, set 3 dB below the reference
    roots = np.roots([1, 1 / quality ** 2 - 2, 1 - 10 ** 0.3 / reference ** 2])
    u = roots[(abs(roots.imag) < 1e-12) & (roots.real > 0)].real
    assert len(u) == 1
    assert ac_peak["bw_ghz"] == pytest.approx(natural_hz * math.sqrt(u[0]) / 1e9, rel=0.02)


# AC ON A DIP THAT RECOVERS
def test_ac_dip_bandwidth_is_the_first_falling_crossing(ac_dip):
    frequency = np.logspace(8, 11, 200001)
    gain_db = 20 * np.log10(abs(dip_gain(frequency)))
    above = gain_db > gain_db[0] - 3
    steps = np.flatnonzero(np.diff(above.astype(int)))
    senses = np.diff(above.astype(int))[steps]
    crossings_ghz = frequency[steps] / 1e9

    # The stand-in must dip less than 1 dB past the edge and recover before its last fall.
    dip_db = gain_db[steps[0]:steps[1] + 1].min() - gain_db[0]
    assert list(senses) == [-1, 1, -1]
    assert -4 < dip_db < -3
    assert ac_dip["bw_ghz"] == pytest.approx(crossings_ghz[0], rel=0.02)


def test_ac_flat_has_no_crossing_and_raises(tmp_path, tt):
    with pytest.raises(spice.SpiceError, match="bw_hz"):
        run(tmp_path, tt, "ac", "flat_amp")


# OP ON ONE POLE
def test_op_rc_supply_current_is_vcc_over_3k3(op_rc, tt):
    assert op_rc["icc_ma"] == pytest.approx(tt.vdd / value("rc_amp", "RCC") * 1e3, rel=1e-4)


def test_op_rc_supply_follows_the_corner_vdd(tmp_path, tt):
    corner = kit.corner("rx_amp", "slow_hot")
    assert corner.vdd != tt.vdd
    figures = run(tmp_path, corner, "op", "rc_amp")
    assert figures["icc_ma"] == pytest.approx(corner.vdd / value("rc_amp", "RCC") * 1e3, rel=1e-4)


def test_op_rc_offset_on_inp_reads_positive_with_outp_above_outn(op_rc):
    assert op_rc["offset_mv"] == pytest.approx(value("rc_amp", "VOS") * 1e3, rel=1e-4)


# STRESS ON SET LEVELS
# In stress_amp the pins sit at 2 V +/- u/2. u is +/-0.2 V held or at the peaks of the sines. u1, u2 and u3 are
# u 1 ns, 25 ps and 5 ns late, and uh follows u only when it is held. XP = 2.25 + u1/2, TAIL = 1.45 - uh/4,
# OUTN = 3 + u/2, B2P = 2.87 + u2/2, VB2 = 2.58 and VDE = VK = 2, with the N side mirrored about its own levels
# (stress_amp holds each). A 1 ns delay is a whole number of periods of both sines, and 25 ps is a quarter period
# at 10 GHz, so the least collector-base voltage comes from the moving input alone.
SWING = 0.2
QUARTER = SWING / math.sqrt(2)  # (u - u2)/2 at 10 GHz
STRESS_FIGURES = {
    "vce_max_v": 2.25 + SWING / 2 - (1.45 - SWING / 4),  # Q1P held, XP - TAIL, above its 0.9 V at a sine peak
    "vcb_max_v": 2.87 - 2.25 + QUARTER,  # DQ2P at 10 GHz, B2P - XP
    "vcb_min_v": 3 - 2.87 - QUARTER,  # Q2P at 10 GHz, OUTN - B2P
    "veb_max_v": 1.45 + SWING / 4 - (2 - SWING / 2),  # Q1P held low, TAIL - INP
    "ic_q1p_ma": 1.5 + 5 * SWING,  # each the set current plus its G source at the held peaks
    "ic_q1n_ma": 1.5 + 4 * SWING,
    "ic_q2p_ma": 1.2 + 3 * SWING,
    "ic_q2n_ma": 1.2 + 2 * SWING,
    "ic_qd_ma": 0.4,
    "ic_qkp_ma": 0.3 + 1 * SWING,
    "ic_qkn_ma": 0.3 + 0.5 * SWING,
    "ic_dqd_ma": 0.05,
    "ic_dq2p_ma": 0.02 + 0.1 * SWING,
    "ic_dq2n_ma": 0.02 + 0.05 * SWING,
    "ic_dqk_ma": 0.01,
}

# With lift=1 the cascode bases sit 0.35 V and 0.3 V higher, B2N also falls by u/2, and
# VK = 0.9 + u - u1/2 - u3/2, so the catchers' and the clamps' junctions lead. VK does not move while the input
# is held, so the catchers lead in a sine before u3 moves.
LIFTED_FIGURES = {
    "vce_max_v": 3.22 - 2.25 + QUARTER,  # DQ2P at 10 GHz, B2P - XP
    "vcb_max_v": 2.25 - 0.9 + SWING,  # QKN at a sine's low peak before u3 moves, XN - VK
    "veb_max_v": 1.45 - 0.9 + SWING / 2,  # the catchers at the same peak, TAIL - VK
}


def test_stress_prints_exactly_the_held_figures(stress):
    assert sorted(stress) == sorted(STRESS_FIGURES)


@pytest.mark.parametrize("name", sorted(STRESS_FIGURES))
def test_stress_figure_on_set_levels(stress, name):
    assert stress[name] == pytest.approx(STRESS_FIGURES[name], abs=1e-3)


@pytest.mark.parametrize("name", sorted(LIFTED_FIGURES))
def test_stress_catcher_and_clamp_figure_on_lifted_levels(stress_lifted, name):
    assert stress_lifted[name] == pytest.approx(LIFTED_FIGURES[name], abs=1e-3)


def test_stress_least_vcb_comes_from_a_sine(stress):
    held_least = min(2.25 - 2, 3 - 2.87, 3 - 2.82)  # XP - INP, OUTN - B2P and B2N - OUTP with the input held
    assert stress["vcb_min_v"] < held_least - 0.1


def test_stress_post_on_the_stand_in(ran):
    """The worst emitter is Q2P, 1.8 mA on one emitter against 2.5 mA on the two of Q1P."""
    folder = ran("stress", "stress_amp").folder
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), STRESS_SCHEMATIC=str(CASES / "stress_amp.spice"))
    done = subprocess.run([sys.executable, str(BENCHES / "stress_post.py")], env=environment, capture_output=True,
                          text=True, timeout=60)
    assert (done.returncode, spice.figures(done.stdout)) == (0, {"ic_per_nx_ma": pytest.approx(1.8, abs=1e-3)})


# BROKEN INPUTS
def test_missing_cell_raises(tmp_path, tt):
    body = spice.deck_body(BENCHES / "ac.sp")
    with pytest.raises(spice.SpiceError, match="rx_amp_missing.spice"):
        spice.run(tt, body, [tmp_path / "rx_amp_missing.spice"], tmp_path / "run")


@pytest.mark.parametrize("bench, old, new", [
    pytest.param("ac", "find gain at=100e6", "find v(nowhere) at=100e6", id="measure_node"),
    pytest.param("ac", "db((v(outp)-v(outn))/0.5)", "db((v(outq)-v(outn))/0.5)", id="expression_node"),
    pytest.param("op", "let output_dc = v(outp)-v(outn)", "let output_dc = v(outq)-v(outn)", id="op_node"),
    pytest.param("ac", "outn rx_amp", "outn rx_amq", id="subcircuit_name"),
    pytest.param("ac", "outp outn rx_amp", "outp rx_amp", id="port_count"),
    pytest.param("ac", "print bw_ghz", "print bw_gigahertz", id="printed_vector"),
])
def test_garbled_bench_raises(tmp_path, tt, bench, old, new):
    text = (BENCHES / f"{bench}.sp").read_text()
    assert old in text
    garbled = tmp_path / f"{bench}.sp"
    garbled.write_text(text.replace(old, new))
    with pytest.raises(spice.SpiceError):
        spice.run(tt, spice.deck_body(garbled), [CASES / "rc_amp.spice"], tmp_path / "run")
