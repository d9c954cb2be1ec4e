import math
import statistics

import pytest

from fatcasc import kit, optimise, spice
from fatcasc.equations import amp
from fatcasc.netlist import rx_amp

SEEDS = range(1, 31)            # signoff's mismatch samples
SIGMA_SEEDS = range(1, 201)
# BANDS, SET BEFORE THE RUNS
# PSRR: the equation holds one 3-sigma skew of Q1P and RLP, where signoff takes the least of 30 random samples of
# every device. 6 dB is a factor of 2 in the supply gain.
PSRR_DB = 6.0
# Noise figure: the equation leaves out the cascode, RB and the correlation of the base and collector noise.
# Leaving out the termination alone moves it by 1.4 dB at tt.
NOISE_DB = 1.0
# Spread of one rppd: 200 samples estimate a sigma to about 5 %.
SIGMA_REL = 0.15
RESISTOR = {"w_um": 8.0, "l_um": 1.6}  # RLP and RLN
# One part skewed by 3 sigma: the band of each part alone against ngspice, set before the runs. 2 dB is a factor
# of 1.26 in the supply gain.
PART_DB = 2.0
# CCP's skew alone must stay this far above the row, since the equation gives it no term.
COUPLING_MARGIN_DB = 50.0
ROW_DB = 30.0


@pytest.fixture(scope="module")
def psrr_samples(tmp_path_factory, schematic, tt):
    body = spice.deck_body(kit.ROOT / "benches" / "psrr.sp")
    runs = [(tt, body, [schematic], seed, None) for seed in SEEDS]
    found = spice.run_all(runs, tmp_path_factory.mktemp("psrr"), [f"seed {seed}" for seed in SEEDS])
    return [spice.need(result.figures, ["psrr_db"], label)["psrr_db"] for label, result in found.items()]


def skewed_cell(folder, committed_point, load_sigmas=0.0, coupling_sigmas=0.0):
    """The schematic with RLP and CCP moved by the given sigmas of their own spread, as the optimiser skews them."""
    skew = {}
    for part, sigmas in (("RLP", load_sigmas), ("CCP", coupling_sigmas)):
        if sigmas:
            parts, _ = amp.skewed_parts(committed_point, 1 if sigmas > 0 else -1, abs(sigmas))
            skew[part] = parts[part]
    cell = folder / f"rx_amp_{load_sigmas:g}_{coupling_sigmas:g}.spice"
    cell.write_text(rx_amp.subcircuit(committed_point, skew=skew))
    return cell


@pytest.fixture(scope="module")
def part_skews(tmp_path_factory, committed_point, tt):
    """PSRR of the schematic without mismatch, with one part skewed by 3 sigma in each run."""
    top = tmp_path_factory.mktemp("parts")
    plain = skewed_cell(top, committed_point)
    bench = spice.deck_body(kit.ROOT / "benches" / "psrr.sp")
    area = amp.PSRR_SIGMAS * amp.NPN_AREA_SIGMA
    cases = {"q1_up": ({"area": 1 + area}, plain), "q1_down": ({"area": 1 - area}, plain),
             "rl_up": ({}, skewed_cell(top, committed_point, load_sigmas=amp.PSRR_SIGMAS)),
             "rl_down": ({}, skewed_cell(top, committed_point, load_sigmas=-amp.PSRR_SIGMAS)),
             "cc_up": ({}, skewed_cell(top, committed_point, coupling_sigmas=amp.PSRR_SIGMAS))}
    runs = []
    for name, (alter, cell) in cases.items():
        body = optimise.q1p_area(bench, alter["area"]) if alter else bench
        runs.append((tt, body, [cell], None, None))
    found = spice.run_all(runs, top, list(cases))
    return {name: spice.need(result.figures, ["psrr_db"], name)["psrr_db"] for name, result in found.items()}


# SUPPLY REJECTION AGAINST NGSPICE
@pytest.mark.slow
@pytest.mark.parametrize("case, sign, area_sigmas, load_sigmas",
                         [("q1_up", 1, amp.PSRR_SIGMAS, 0.0), ("q1_down", -1, amp.PSRR_SIGMAS, 0.0),
                          ("rl_up", 1, 0.0, amp.PSRR_SIGMAS), ("rl_down", -1, 0.0, amp.PSRR_SIGMAS)])
def test_one_part_skewed_against_ngspice(part_skews, committed_point, tt, case, sign, area_sigmas, load_sigmas):
    hand = amp.skewed_psrr_db(committed_point, tt, sign, area_sigmas=area_sigmas, load_sigmas=load_sigmas)
    assert hand == pytest.approx(part_skews[case], abs=PART_DB)


@pytest.mark.slow
def test_coupling_skew_alone_is_far_above_the_row(part_skews):
    assert part_skews["cc_up"] > ROW_DB + COUPLING_MARGIN_DB


@pytest.mark.slow
def test_skewed_psrr_against_the_least_of_30_samples(psrr_samples, committed_point, tt):
    sign, hand = amp.psrr_db(committed_point, tt)
    assert hand == pytest.approx(min(psrr_samples), abs=PSRR_DB)


@pytest.mark.slow
def test_resistor_spread_against_ngspice(tmp_path, tt):
    body = (f"I1 0 n 1m\nXR n 0 0 rppd w={RESISTOR['w_um']}u l={RESISTOR['l_um']}u b=0 m=1\n"
            ".control\nop\nlet ohm = v(n)/1m\nprint ohm\n.endc")
    runs = [(tt, body, [], seed, None) for seed in SIGMA_SEEDS]
    found = spice.run_all(runs, tmp_path, [f"seed {seed}" for seed in SIGMA_SEEDS])
    values = [spice.need(result.figures, ["ohm"], label)["ohm"] for label, result in found.items()]
    measured = statistics.stdev(values) / statistics.mean(values)
    assert amp.rppd_sigma(**RESISTOR) == pytest.approx(measured, rel=SIGMA_REL)


# WORSE SIGN
@pytest.mark.parametrize("plus, minus", [(40.0, 45.0), (45.0, 40.0)])
def test_psrr_keeps_the_worse_sign(monkeypatch, committed_point, tt, plus, minus):
    monkeypatch.setattr(amp, "skewed_psrr_db", lambda point, corner, sign: plus if sign == 1 else minus)
    assert amp.psrr_db(committed_point, tt) == ((1, plus) if plus < minus else (-1, minus))


def test_skews_differ_in_sign(committed_point, tt):
    assert amp.skewed_psrr_db(committed_point, tt, 1) != pytest.approx(amp.skewed_psrr_db(committed_point, tt, -1),
                                                                        abs=0.1)


# NOISE FIGURE AGAINST THE NOISE BENCH
@pytest.mark.slow
@pytest.mark.parametrize("corner_name", ["tt", "slow_hot"])
def test_noise_figure_against_the_bench_at_1_ghz(tmp_path, schematic, committed_point, corner_name):
    corner = kit.corner("rx_amp", corner_name)
    body = spice.deck_body(kit.ROOT / "benches" / "noise.sp")
    bench = spice.run_printing(corner, body, [schematic], ["nf_1ghz_db"], tmp_path)["nf_1ghz_db"]
    assert amp.noise_figure_db(committed_point, corner, 1e9) == pytest.approx(bench, abs=NOISE_DB)


# BROKEN INPUTS
@pytest.mark.parametrize("sign", [0, 2, 1.0 + 1e-9, "1", True])
def test_skew_sign_other_than_one_is_refused(committed_point, tt, sign):
    with pytest.raises(ValueError, match="sign"):
        amp.skewed_psrr_db(committed_point, tt, sign)


@pytest.mark.parametrize("f_hz", [0.0, -1e9, math.nan, math.inf])
def test_noise_figure_at_a_broken_frequency_is_refused(committed_point, tt, f_hz):
    with pytest.raises(ValueError, match="frequencies"):
        amp.noise_figure_db(committed_point, tt, f_hz)


@pytest.mark.parametrize("size", [{"w_um": 0.0, "l_um": 1.6}, {"w_um": 8.0, "l_um": -1.6},
                                  {"w_um": math.nan, "l_um": 1.6}])
def test_resistor_spread_of_a_broken_size_is_refused(size):
    with pytest.raises(ValueError, match="positive"):
        amp.rppd_sigma(**size)


def test_design_point_without_loads_is_refused(point, tt):
    del point["rl"]
    with pytest.raises(ValueError, match="rl"):
        amp.psrr_db(point, tt)


@pytest.mark.parametrize("area_sigmas, load_sigmas, message",
                         [(0.0, 0.0, "unskewed"), (-1e-9, 3.0, "area_sigmas"), (3.0, math.nan, "load_sigmas"),
                          (True, 3.0, "area_sigmas")], ids=["unskewed", "negative", "nan", "boolean"])
def test_broken_skew_is_refused(committed_point, tt, area_sigmas, load_sigmas, message):
    with pytest.raises(ValueError, match=message):
        amp.skewed_psrr_db(committed_point, tt, 1, area_sigmas=area_sigmas, load_sigmas=load_sigmas)


def test_pair_at_no_area_is_refused(tt):
    with pytest.raises(ValueError, match="area"):
        amp.pair_resistances(tt, 8, 6.8, 0.9, 0.0)
