import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("long_run_rx_amp", ROOT / "studies" / "long_run_rx_amp.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

THERMAL_V = 0.0201  # VT at -40 C


def junction_figures(value=1.0):
    return {f"j{index}_{figure}": value for index, (figure, _, _, _) in enumerate(study.JUNCTIONS)}


def index_of(figure, device):
    return next(index for index, entry in enumerate(study.JUNCTIONS) if entry[:2] == (figure, device))


def creeping_rows(capacitance_f=90e-15, sink_a=0.0):
    """Rows of a node charged by a current that falls e-fold for every VT of rise, from 0.5 ns on."""
    rows = []
    for time_ns in (0.5, 2, 9, 29, 99, 299):
        node = 2.5 + THERMAL_V * math.log(time_ns / 0.5 + 1)
        current = capacitance_f * THERMAL_V / ((time_ns + 0.5) * 1e-9) + sink_a
        rows.append((time_ns, node, current, sink_a, 0.0))
    return rows


# SIDES AND DECK
@pytest.mark.parametrize("sign, side", [(1, "p"), (-1, "n")])
def test_off_side_follows_the_sign_of_the_first_run(sign, side):
    assert study.off_side(sign) == side
    text = study.deck(sign, 700, "100n")
    assert f"@q.xdut.xq2{side}.qnpn13g2[ic]" in text
    assert f"v(xdut.x{side})" in text


def test_zero_sign_raises():
    with pytest.raises(study.StudyError, match="sign"):
        study.off_side(0)


def test_deck_returns_after_the_run():
    text = study.deck(1, 700, "100n")
    assert "Vd d 0 pwl(0 0.4 1.0n 0.4 1.015n -0.4 701.0n -0.4 701.015n 0.4)" in text
    assert "tran 1p 703.0n 0 20p" in text


# WORST JUNCTION AT THE RETURN EDGE
@pytest.mark.parametrize("first, second", [(1.45, 1.38), (1.38, 1.45)])
def test_worst_takes_the_larger_of_two_devices_in_either_order(first, second):
    figures = junction_figures(0.5)
    figures[f"j{index_of('vce', 'Q2P')}_vce"] = first
    figures[f"j{index_of('vce', 'Q2N')}_vce"] = second
    value, device = study.worst(figures)["vce"]
    assert (value, device) == (max(first, second), "Q2P" if first > second else "Q2N")


def test_worst_just_past_the_limit_is_reported_as_it_is():
    figures = junction_figures(0.9)
    figures[f"j{index_of('veb', 'Q1P')}_veb"] = 1.001
    assert study.worst(figures)["veb"] == (1.001, "Q1P")


def test_worst_with_a_missing_junction_raises():
    figures = junction_figures()
    del figures[f"j{index_of('vcb', 'QD')}_vcb"]
    with pytest.raises(study.StudyError, match="QD"):
        study.worst(figures)


# CREEP OF THE OFF EMITTER NODE
def test_creep_reads_every_sample_before_the_return():
    figures = {}
    for sample in study.SAMPLES_NS:
        tag = f"{sample:g}".replace(".", "p")
        figures.update({f"x_{tag}": 2.5, f"q2_{tag}": 1e-9, f"q1_{tag}": 1e-10, f"qk_{tag}": 1e-11})
    rows = study.creep(figures, 700)
    assert [row[0] for row in rows] == [0.5, 2, 9, 29, 99, 299]


def test_creep_with_a_missing_sample_raises():
    with pytest.raises(study.StudyError, match="x_3,"):
        study.creep({"x_1p5": 2.5, "q2_1p5": 1, "q1_1p5": 1, "qk_1p5": 1}, 700)


def test_logarithmic_rise_is_vt_per_e_fold():
    slope = study.slope_mv_per_decade(creeping_rows(), 9, 299)
    assert slope == pytest.approx(1e3 * THERMAL_V * math.log(10), rel=0.05)


def test_reversed_decade_raises():
    with pytest.raises(study.StudyError):
        study.slope_mv_per_decade(creeping_rows(), 299, 9)


@pytest.mark.parametrize("capacitance_f", [45e-15, 90e-15])
def test_charged_capacitance_is_the_current_over_the_slope(capacitance_f):
    found = study.charging_ff(creeping_rows(capacitance_f))
    late = [value for time_ns, value in found if time_ns > 50]
    assert late == pytest.approx([capacitance_f * 1e15] * len(late), rel=0.1)


def test_a_settled_node_has_no_capacitance():
    rows = [(time_ns, 2.468, 70e-6, 0.0, 0.0) for time_ns in (0.5, 2, 9)]
    assert [value for _, value in study.charging_ff(rows)] == [None, None]


def test_a_node_rising_without_a_net_current_has_no_capacitance():
    rows = [(0.5, 2.5, 1e-9, 2e-9, 0.0), (2, 2.6, 1e-9, 2e-9, 0.0)]
    assert study.charging_ff(rows) == [(1.25, None)]


# NETLIST WITHOUT SELF-HEATING
def test_every_hbt_loses_its_thermal_network():
    text = "XQ1P xp INP tail VSS npn13g2 nx=8\nXRLP VCC OUTP VSS rppd w=8u l=1.6u\nXQ2P OUTN B2P XP VSS npn13G2 Nx=3\n"
    changed = study.without_self_heating(text).splitlines()
    assert changed[0].endswith("selft=0") and changed[2].endswith("selft=0")
    assert changed[1] == "XRLP VCC OUTP VSS rppd w=8u l=1.6u"


def test_a_netlist_without_hbts_raises():
    with pytest.raises(study.StudyError, match="no npn13G2"):
        study.without_self_heating("XRLP VCC OUTP VSS rppd w=8u l=1.6u\n")


# THE EDGE BENCH AS A BOUND
def worst_of(vce, vcb=1.0, veb=-0.4):
    return {"vce": (vce, "Q2N"), "vcb": (vcb, "DQ2N"), "veb": (veb, "QK")}


@pytest.mark.parametrize("runs", [[1.20, 1.171], [1.171, 1.20]])
def test_bound_holds_when_every_run_lies_at_or_below_the_bench(runs):
    holds = study.bound_holds([worst_of(value) for value in runs], {"vce": 1.20, "vcb": 1.0, "veb": -0.4})
    assert holds == {"vce": True, "vcb": True, "veb": True}


@pytest.mark.parametrize("runs", [[1.2001, 1.171], [1.171, 1.2001]])
def test_bound_fails_for_a_run_just_above_the_bench(runs):
    holds = study.bound_holds([worst_of(value) for value in runs], {"vce": 1.20, "vcb": 1.0, "veb": -0.4})
    assert holds["vce"] is False


def test_bound_without_a_bench_figure_raises():
    with pytest.raises(study.StudyError, match="veb"):
        study.bound_holds([worst_of(1.1)], {"vce": 1.2, "vcb": 1.0})


def test_bound_without_a_long_run_raises():
    with pytest.raises(study.StudyError):
        study.bound_holds([], {"vce": 1.2, "vcb": 1.0, "veb": -0.4})
