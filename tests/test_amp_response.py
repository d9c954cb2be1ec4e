import math

import numpy as np
import pytest

from fatcasc import kit, spice, tables
from fatcasc.equations import amp, boost, hbt
from fatcasc.netlist import rx_amp

CORNERS = ("tt", "slow_hot")
NODES = ("input", "cascode_emitter", "output")
WIRING_FF = 10.0  # the optimiser's pre-layout allowance per signal net

# BANDS, SET BEFORE THE RUNS
# Gain: the model leaves out the electro-thermal term, which still holds ngspice's gain at 100 MHz a few hundredths
# of a dB below its plateau, and the tables interpolate gm in log current. 0.5 dB is 6 % of the gain, far inside
# the 6 dB of a factor of 2 in Gm or RL.
GAIN_DB = 0.5
# Bandwidth: the node capacitances come from the tables and the card's substrate network, and the model leaves
# out quasi-saturation and the split of cpi and cmu around rb. A factor of 2 in the output time constant, which
# holds about half of the sum, or the boost's sign swapped, moves the bandwidth well beyond 20 %.
BANDWIDTH_REL = 0.20
# Peaking: the response is flat to a few hundredths of a dB in ngspice, where the small rise above 100 MHz is the
# electro-thermal term. A swapped boost peaks by about 1 dB.
PEAKING_DB = 0.25
# Time constants: both sides read the same driving-point impedance at amp.TAU_HZ, so only the device model
# differs. A factor of 2 in a node's capacitance moves its figure by far more than 20 %.
TAU_REL = 0.20

# Operating point of the schematic at tt, rounded from this file's op deck, for the tests that run no ngspice
TT_BIAS = {"tail_ma": 6.83, "vce1_v": 0.896, "vce2_v": 0.854, "catcher_ma": 1.9e-5}

OP_LINES = """Vcc vcc 0 {vdd}
Xdut vcc 0 inp inn outp outn rx_amp
Rsp inp sp 50
Csp sp 0 1u
Rsn inn sn 50
Csn sn 0 1u
.control
op
let tail_ma = @n.xdut.xmt.nsg13_hv_nmos[ids]*1e3
let catcher_ma = @q.xdut.xqkp.qnpn13g2[ic]*1e3
let vce1_v = v(xdut.xp) - v(xdut.tail)
let vce2_v = v(outn) - v(xdut.xp)
print tail_ma catcher_ma vce1_v vce2_v
.endc"""


def driving_point_deck():
    """One copy of the ac bench's circuit for each node, with the source at rest and a differential current
    pushed into the node of the P half and out of its mirror."""
    mirrors = {"input": ("inp{0}", "inn{0}"), "cascode_emitter": ("x{0}.xp", "x{0}.xn"),
               "output": ("outn{0}", "outp{0}")}
    lines = ["Vcc vcc 0 {vdd}"]
    for index, node in enumerate(NODES):
        plus, minus = (name.format(index) for name in mirrors[node])
        lines += [f"X{index} vcc 0 inp{index} inn{index} outp{index} outn{index} rx_amp",
                  f"Rp{index} inp{index} sp{index} 50", f"Cp{index} sp{index} 0 1u",
                  f"Rn{index} inn{index} sn{index} 50", f"Cn{index} sn{index} 0 1u",
                  f"Clp{index} outp{index} 0 50f", f"Cln{index} outn{index} 0 50f",
                  f"I{index} {minus} {plus} dc 0 ac 1"]
    lines += [".control", f"ac lin 1 {amp.TAU_HZ:g} {amp.TAU_HZ:g}"]
    for index, node in enumerate(NODES):
        plus = mirrors[node][0].format(index)
        lines += [f"let tau_{node} = -imag(v({plus}))/(2*pi*{amp.TAU_HZ:g}*real(v({plus})))", f"print tau_{node}"]
    return "\n".join(lines + [".endc"])


@pytest.fixture(scope="module")
def ngspice(tmp_path_factory, committed_point, tt):
    """Figures of the schematic: the ac bench at both corners and with wiring, operating points, node impedances."""
    top = tmp_path_factory.mktemp("response")
    plain, wired = top / "rx_amp.spice", top / "rx_amp_wired.spice"
    plain.write_text(rx_amp.subcircuit(committed_point))
    wired.write_text(rx_amp.subcircuit(committed_point, wiring_ff=WIRING_FF))
    bench = spice.deck_body(kit.ROOT / "benches" / "ac.sp")

    jobs = {}
    for name in CORNERS:
        corner = kit.corner("rx_amp", name)
        jobs[("ac", name)] = (corner, bench, [plain], None, None)
        jobs[("op", name)] = (corner, OP_LINES, [plain], None, None)
    jobs[("ac_wired", "tt")] = (tt, bench, [wired], None, None)
    jobs[("tau", "tt")] = (tt, driving_point_deck(), [plain], None, None)

    results = spice.run_all(list(jobs.values()), top, [f"{bench} at {name}" for bench, name in jobs])
    return {key: result.figures for key, result in zip(jobs, results.values())}


def bias(ngspice, name):
    return {key: ngspice[("op", name)][key] for key in amp.BIAS}


# AGAINST THE AC BENCH
# Hand function and band of each figure
AGAINST_BENCH = {"gain_db": (amp.gain_db, {"abs": GAIN_DB}), "bw_ghz": (amp.bandwidth_ghz, {"rel": BANDWIDTH_REL})}


@pytest.mark.slow
@pytest.mark.parametrize("figure, name", [(figure, name) for figure in AGAINST_BENCH for name in CORNERS],
                         ids=lambda value: value)
def test_figure_against_ac_bench(ngspice, committed_point, figure, name):
    function, band = AGAINST_BENCH[figure]
    hand = function(committed_point, kit.corner("rx_amp", name), bias=bias(ngspice, name))
    assert hand == pytest.approx(ngspice[("ac", name)][figure], **band)


@pytest.mark.slow
def test_bandwidth_with_wiring_against_ac_bench(ngspice, committed_point, tt):
    hand = amp.bandwidth_ghz(committed_point, tt, wiring_f=WIRING_FF * 1e-15, bias=bias(ngspice, "tt"))
    assert hand == pytest.approx(ngspice[("ac_wired", "tt")]["bw_ghz"], rel=BANDWIDTH_REL)


@pytest.mark.slow
@pytest.mark.parametrize("name", CORNERS)
def test_figures_on_the_stack_bias_against_ac_bench(ngspice, committed_point, name):
    corner = kit.corner("rx_amp", name)
    assert amp.gain_db(committed_point, corner) == pytest.approx(ngspice[("ac", name)]["gain_db"], abs=GAIN_DB)
    assert amp.bandwidth_ghz(committed_point, corner) == pytest.approx(ngspice[("ac", name)]["bw_ghz"],
                                                                       rel=BANDWIDTH_REL)


@pytest.mark.slow
def test_peaking_against_ac_bench(ngspice, committed_point, tt):
    hand = amp.peaking_db(committed_point, tt, bias=bias(ngspice, "tt"))
    assert hand == pytest.approx(ngspice[("ac", "tt")]["peaking_db"], abs=PEAKING_DB)


# NODE TIME CONSTANTS
@pytest.mark.slow
@pytest.mark.parametrize("node", NODES)
def test_time_constant_against_driving_point(ngspice, committed_point, tt, node):
    hand = amp.time_constants(committed_point, tt, bias=bias(ngspice, "tt"))[node]
    assert hand == pytest.approx(ngspice[("tau", "tt")][f"tau_{node}"], rel=TAU_REL)


@pytest.mark.slow
@pytest.mark.parametrize("name", CORNERS)
def test_sum_of_time_constants_is_pessimistic(ngspice, committed_point, name):
    corner = kit.corner("rx_amp", name)
    taus = amp.time_constants(committed_point, corner, bias=bias(ngspice, name))
    summed_ghz = 1e-9 / (2 * math.pi * sum(taus.values()))
    assert 0 < summed_ghz <= amp.bandwidth_ghz(committed_point, corner, bias=bias(ngspice, name))


# CASCODE AGAINST THE EXTENDED BOOST FORM
@pytest.mark.parametrize("f_hz", [1e8, 1e9, 1e10, 3e10])
def test_cascode_stamp_is_the_extended_form(committed_point, tt, f_hz):
    """The node solve's cascode, with OUTN at AC ground and only Q2, R and C on the base, gives gm_eff_extended."""
    circuit = amp.half_circuit(committed_point, tt, bias=TT_BIAS)
    h, s = circuit.cascode, 2j * math.pi * f_hz
    matrix = np.zeros((6, 6), complex)
    gm, ypi = hbt.terminal(h, f_hz)
    amp._transistor(matrix, amp.INNER_Q2, amp.BASE, amp.EMITTER, gm, ypi)
    amp._branch(matrix, amp.BASE, amp.INNER_Q2, s * h.cmu)
    amp._branch(matrix, amp.INNER_Q2, amp.OUTPUT, 1 / h.rc)
    amp._branch(matrix, amp.BASE, amp.OUTPUT, s * h.cbco)
    amp._branch(matrix, amp.BASE, None, 1 / circuit.rb_ohm)
    amp._cross(matrix, amp.BASE, amp.EMITTER, s * circuit.cc_f)

    # Emitter driven with 1 V and OUTN held at 0 V
    free, held = [amp.BASE, amp.INNER_Q2], [amp.EMITTER, amp.OUTPUT]
    voltages = np.zeros(6, complex)
    voltages[amp.EMITTER] = 1.0
    voltages[free] = np.linalg.solve(matrix[np.ix_(free, free)], -matrix[np.ix_(free, held)] @ voltages[held])
    collector_a = matrix[amp.OUTPUT] @ voltages
    extended = boost.gm_eff_extended(h, circuit.rb_ohm, circuit.cc_f, f_hz)
    assert -collector_a == pytest.approx(extended, rel=1e-9)


# MODEL BEHAVIOUR
def test_wiring_lowers_the_bandwidth(committed_point, tt):
    plain = amp.bandwidth_ghz(committed_point, tt, bias=TT_BIAS)
    assert amp.bandwidth_ghz(committed_point, tt, wiring_f=1e-15, bias=TT_BIAS) < plain


def test_response_is_real_and_positive_in_band(committed_point, tt):
    gain = amp.response(committed_point, tt, [1e8], bias=TT_BIAS)[0]
    assert gain.real > 0 and abs(gain.imag) < 0.05 * gain.real


# INPUT ERRORS
def test_point_without_a_group_raises(point, tt):
    del point["rl"]
    with pytest.raises(ValueError, match="rl"):
        amp.gain_db(point, tt, bias=TT_BIAS)


def test_corner_by_name_raises(committed_point):
    with pytest.raises(ValueError, match="kit.Corner"):
        amp.gain_db(committed_point, "tt", bias=TT_BIAS)


def test_unknown_hbt_corner_raises(committed_point, tt):
    corner = kit.Corner("nokit", tt.process, "nokit", tt.res, tt.cap, tt.vdd, tt.temp)
    with pytest.raises(tables.TableError):
        amp.gain_db(committed_point, corner, bias=TT_BIAS)


@pytest.mark.parametrize("key", amp.BIAS)
def test_operating_point_without_a_value_raises(committed_point, tt, key):
    partial = {name: value for name, value in TT_BIAS.items() if name != key}
    with pytest.raises(ValueError, match=key):
        amp.gain_db(committed_point, tt, bias=partial)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan])
def test_operating_point_not_positive_raises(committed_point, tt, value):
    with pytest.raises(ValueError, match="tail_ma"):
        amp.gain_db(committed_point, tt, bias=dict(TT_BIAS, tail_ma=value))


@pytest.mark.parametrize("wiring_f", [-1e-18, math.inf, math.nan])
def test_wiring_just_below_zero_or_garbled_raises(committed_point, tt, wiring_f):
    with pytest.raises(ValueError, match="wiring"):
        amp.gain_db(committed_point, tt, wiring_f=wiring_f, bias=TT_BIAS)


def test_wiring_of_zero_is_taken(committed_point, tt):
    assert math.isfinite(amp.gain_db(committed_point, tt, wiring_f=0.0, bias=TT_BIAS))


@pytest.mark.parametrize("freq_hz", [[0.0], [-1e9], [math.nan], [], [[1e9, 2e9]]])
def test_garbled_frequencies_raise(committed_point, tt, freq_hz):
    with pytest.raises(ValueError, match="frequencies"):
        amp.response(committed_point, tt, freq_hz, bias=TT_BIAS)
