import dataclasses
import math

import pytest

from fatcasc import figures, kit, spice, tables
from fatcasc.equations import amp

DECK = kit.ROOT / "tests" / "cases" / "stack_op.sp"
EDGE_DECK = kit.ROOT / "tests" / "cases" / "stack_edge.sp"
EXTREMES = ("slow_hot", "fast_cold", "slow_cold", "slow_cold_high")
CASES = {"quiet": 0.0, "held": amp.HELD_V, "baseline": amp.EDGE_BASELINE_V}
NODES = amp.STACK_NODES
JUNCTIONS = [f"{kind}_{name}" for name in amp.STACK_JUNCTIONS for kind in ("vce", "vcb")]

# The stack budget of fatcasc architecture (section "Bias and voltage stack") is held to 30 mV
STACK_V = 0.030
# A 5 % band on the current per emitter catches a tail on both sides or one emitter count too many
EMITTER_REL = 0.05
# The tail is 88 % of the supply current and is held to 3 % in tests/test_mirror.py, and the string, loads and
# reference are resistor-limited, so the whole supply current is held to 3 %
SUPPLY_REL = 0.03

# NGSPICE OPERATING POINTS
@pytest.fixture(scope="module")
def operating_points(tmp_path_factory, schematic):
    """Figures of the deck at each extreme corner, with the baseline case's from a second run at that input."""
    body = spice.deck_body(DECK)
    runs, cases = [], []
    for name in EXTREMES:
        for case in ("held", "baseline"):
            runs.append((kit.corner("rx_amp", name), body, [schematic], None, {"held": CASES[case]}))
            cases.append((name, case))
    results = spice.run_all(runs, tmp_path_factory.mktemp("stack"), [f"{name} {case}" for name, case in cases])
    found = {name: {} for name in EXTREMES}
    for (name, case), result in zip(cases, results.values()):
        if case == "held":
            found[name].update(result.figures)
        else:
            found[name].update({key.replace("_held", "_baseline"): value for key, value in result.figures.items()
                                if key.endswith("_held")})
    return found


@pytest.fixture(scope="module")
def icc_ma(tmp_path_factory, schematic):
    body = spice.deck_body(kit.ROOT / "benches" / "op.sp")
    names = ("tt", "fast_cold")
    runs = [(kit.corner("rx_amp", name), body, [schematic], None, None) for name in names]
    results = spice.run_all(runs, tmp_path_factory.mktemp("op_bench"), names)
    return {name: spice.need(result.figures, ["icc_ma"], name)["icc_ma"] for name, result in results.items()}


@pytest.fixture(scope="module")
def edge_bench_v(tmp_path_factory, schematic):
    """vce_edge_v of the edge bench on the schematic at every corner."""
    body = spice.deck_body(kit.ROOT / "benches" / "edge.sp")
    names = [corner.name for corner in kit.corners("rx_amp")]
    runs = [(kit.corner("rx_amp", name), body, [schematic], None, None) for name in names]
    results = spice.run_all(runs, tmp_path_factory.mktemp("edge_bench"), names)
    return {name: spice.need(result.figures, ["vce_edge_v"], name)["vce_edge_v"] for name, result in results.items()}


@pytest.fixture(scope="module")
def edge_hand(committed_point):
    return {corner.name: amp.edge_vce(committed_point, corner) for corner in kit.corners("rx_amp")}


@pytest.fixture(scope="module")
def edge_peak_v(tmp_path_factory, schematic):
    figures = spice.run_printing(kit.corner("rx_amp", "slow_cold_high"), spice.deck_body(EDGE_DECK), [schematic],
                                 ("vce2p_peak", "vce2n_peak"), tmp_path_factory.mktemp("edge"),
                                 params={"peak": 2 * amp.HELD_V})
    return max(figures["vce2p_peak"], figures["vce2n_peak"])


def measured(figures, case, name):
    """A node voltage or junction voltage of one case, from the printed node voltages."""
    if name in NODES:
        return figures[f"{name}_{case}"]
    kind, device = name.split("_")
    collector, base, emitter = amp.STACK_JUNCTIONS[device]
    other = emitter if kind == "vce" else base
    return figures[f"{collector}_{case}"] - figures[f"{other}_{case}"]


@pytest.fixture(scope="module")
def hand(committed_point):
    return {(name, case): amp.stack(committed_point, kit.corner("rx_amp", name), held)
            for name in EXTREMES for case, held in CASES.items()}


# STACK AGAINST NGSPICE
@pytest.mark.slow
@pytest.mark.parametrize("name", NODES + tuple(JUNCTIONS))
@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("corner", EXTREMES)
def test_stack_within_30_mv(operating_points, hand, corner, case, name):
    assert hand[corner, case][f"{name}_v"] == pytest.approx(measured(operating_points[corner], case, name),
                                                            abs=STACK_V)


# SUPPLY CURRENT AND CURRENT PER EMITTER
@pytest.mark.slow
@pytest.mark.parametrize("corner", ("tt", "fast_cold"))
def test_supply_current_against_op_bench(icc_ma, committed_point, corner):
    hand_ma = amp.supply_current_at(committed_point, kit.corner("rx_amp", corner))
    assert hand_ma == pytest.approx(icc_ma[corner], rel=SUPPLY_REL)


@pytest.mark.slow
@pytest.mark.parametrize("device", ("q1p", "q2p"))
def test_current_per_emitter_at_fast_cold(operating_points, committed_point, device):
    hand = amp.per_emitter_ma(committed_point, kit.corner("rx_amp", "fast_cold"))[device]
    nx = committed_point[device[:2]]["nx"]
    assert hand == pytest.approx(operating_points["fast_cold"][f"ic_{device}_held"] / nx, rel=EMITTER_REL)


@pytest.mark.slow
def test_densest_device_at_fast_cold(operating_points, committed_point):
    name, value = amp.ic_density_ma(committed_point, kit.corner("rx_amp", "fast_cold"))
    figures = operating_points["fast_cold"]
    measured_ma = {device: figures[f"ic_{device}_held"] / committed_point[device[:2]]["nx"]
                   for device in amp.STACK_JUNCTIONS}
    assert name == max(measured_ma, key=measured_ma.get)
    assert value == pytest.approx(measured_ma[name], rel=EMITTER_REL)


# DENSEST DEVICE PICK
@pytest.mark.parametrize("currents", [{"q1p": 1.0, "q2p": 2.0}, {"q2p": 2.0, "q1p": 1.0}])
def test_density_picks_the_greater_in_both_orders(monkeypatch, committed_point, tt, currents):
    monkeypatch.setattr(amp, "per_emitter_ma", lambda *arguments: currents)
    assert amp.ic_density_ma(committed_point, tt) == ("q2p", 2.0)


@pytest.mark.parametrize("currents", [{}, {"q1p": math.nan}, {"q1p": 1.0, "q2p": math.inf}])
def test_density_refuses_garbled_currents(monkeypatch, committed_point, tt, currents):
    monkeypatch.setattr(amp, "per_emitter_ma", lambda *arguments: currents)
    with pytest.raises(figures.FigureError):
        amp.ic_density_ma(committed_point, tt)


def test_whole_tail_per_emitter_meets_the_stack(committed_point):
    corner = kit.corner("rx_amp", "fast_cold")
    device, stacked = amp.ic_density_ma(committed_point, corner)
    assert device == "q2p"
    assert amp.whole_tail_per_emitter_ma(committed_point, corner) == pytest.approx(stacked, rel=EMITTER_REL)


# PEAK VCE2
def test_peak_vce2_picks_the_off_side_in_both_signs(committed_point):
    corner = kit.corner("rx_amp", "slow_cold_high")
    positive = amp.peak_vce2(committed_point, corner, amp.HELD_V)
    negative = amp.peak_vce2(committed_point, corner, -amp.HELD_V)
    assert (positive["device"], negative["device"]) == ("q2n", "q2p")
    assert positive["vce2_v"] == pytest.approx(negative["vce2_v"], abs=1e-4)


def test_base_dip_deepens_the_peak(committed_point):
    corner = kit.corner("rx_amp", "slow_cold_high")
    bare = amp.peak_vce2(committed_point, corner)
    loaded = amp.peak_vce2(committed_point, corner, wiring_ff=1000.0)
    assert 0 < loaded["dip_v"] < bare["dip_v"] < bare["swing_v"]
    assert bare["vce2_v"] == pytest.approx(bare["held_vce2_v"] + bare["dip_v"], abs=1e-12)


@pytest.mark.slow
def test_peak_vce2_against_the_opposite_bit(edge_peak_v, committed_point):
    hand = amp.peak_vce2(committed_point, kit.corner("rx_amp", "slow_cold_high"))
    assert hand["vce2_v"] == pytest.approx(edge_peak_v, abs=STACK_V)


@pytest.mark.slow
def test_whole_tail_bound_lies_above_the_opposite_bit(edge_peak_v, committed_point):
    hand = amp.peak_vce2(committed_point, kit.corner("rx_amp", "slow_cold_high"))
    assert hand["vce2_whole_tail_v"] >= edge_peak_v


@pytest.mark.slow
@pytest.mark.parametrize("name", [corner.name for corner in kit.corners("rx_amp")])
def test_whole_tail_bound_lies_above_the_edge_bench(edge_bench_v, committed_point, name):
    hand = amp.peak_vce2(committed_point, kit.corner("rx_amp", name))
    assert hand["vce2_whole_tail_v"] >= edge_bench_v[name]


# EDGE AFTER A SETTLED RUN
@pytest.mark.slow
@pytest.mark.parametrize("name", [
    "slow_cold_high", "tt", "fast_cold", "slow_cold",
    pytest.param("slow_hot", marks=pytest.mark.xfail(strict=True, reason="Q2P reads 65 mV above the bench at the "
                                                                        "400 mV baseline, and the bench's largest "
                                                                        "figure comes from the 350 mV baseline")),
])
def test_edge_vce_against_the_edge_bench(edge_bench_v, edge_hand, name):
    assert edge_hand[name]["vce_v"] == pytest.approx(edge_bench_v[name], abs=STACK_V)


# The optimiser's screen leaves the estimate out until it lies at or above the bench at every corner
BELOW_THE_BENCH = pytest.mark.xfail(strict=True, reason="the off Q1 reads 3 to 6 mV below the bench")


@pytest.mark.slow
@pytest.mark.parametrize("name", [
    "slow_hot",
    pytest.param("tt", marks=BELOW_THE_BENCH),
    pytest.param("fast_cold", marks=BELOW_THE_BENCH),
    pytest.param("slow_cold", marks=BELOW_THE_BENCH),
    pytest.param("slow_cold_high", marks=BELOW_THE_BENCH),
])
def test_edge_vce_lies_at_or_above_the_edge_bench(edge_bench_v, edge_hand, name):
    assert edge_hand[name]["vce_v"] >= edge_bench_v[name]


def test_edge_vce_picks_the_off_input_device_in_both_signs(committed_point):
    corner = kit.corner("rx_amp", "slow_cold_high")
    with amp.remembered():
        positive = amp._edge(committed_point, corner, 1, 0.0)
        negative = amp._edge(committed_point, corner, -1, 0.0)
    assert (positive["device"], negative["device"]) == ("q1n", "q1p")
    assert positive["vce_v"] == pytest.approx(negative["vce_v"], abs=1e-3)
    assert positive["vce_v"] == max(positive[f"vce_{name}_v"] for name in amp.STACK_JUNCTIONS)


@pytest.mark.parametrize("peaks", [{1: 1.2, -1: 1.1}, {1: 1.1, -1: 1.2}], ids=["plus_larger", "minus_larger"])
def test_edge_vce_takes_the_larger_sign_in_both_orders(monkeypatch, committed_point, peaks):
    monkeypatch.setattr(amp, "_edge", lambda point, corner, sign, wiring_ff: {"vce_v": peaks[sign], "sign": sign})
    found = amp.edge_vce(committed_point, kit.corner("rx_amp", "tt"))
    assert found == {"vce_v": 1.2, "sign": max(peaks, key=peaks.get)}


def test_edge_vce_wiring_lowers_the_peak(committed_point):
    corner = kit.corner("rx_amp", "slow_cold_high")
    with amp.remembered():
        bare = amp._edge(committed_point, corner, 1, 0.0)
        wired = amp._edge(committed_point, corner, 1, 100.0)
    assert wired["vce_v"] < bare["vce_v"]


def test_edge_vce_refuses_negative_wiring(committed_point):
    with pytest.raises(ValueError, match="wiring"):
        amp.edge_vce(committed_point, kit.corner("rx_amp", "tt"), wiring_ff=-1e-6)


def test_peak_vce2_refuses_negative_wiring(committed_point):
    corner = kit.corner("rx_amp", "tt")
    with pytest.raises(ValueError, match="wiring"):
        amp.peak_vce2(committed_point, corner, wiring_ff=-1e-6)


# TABLE ENDS
def test_collector_current_past_the_last_row_fails(tt):
    last = tables.npn(tt.hbt, tt.temp, 2, amp.TABLE_LAST_MA * 2 * (1 - 1e-9), 1.0)
    with pytest.raises(tables.TableError):
        amp.collector_ma(tt, 2, last["vbe_v"] + 1e-4, 1.0)


def test_collector_current_below_the_first_row_follows_the_ideal_law(tt):
    first_ma = amp.table_first_ma(tt, 2)
    first = tables.npn(tt.hbt, tt.temp, 2, first_ma, 1.0)
    decade_v = amp.NPN_NF * amp.thermal_v(tt) * math.log(10)
    assert amp.collector_ma(tt, 2, first["vbe_v"] - 1e-4, 1.0) < first_ma
    assert amp.collector_ma(tt, 2, first["vbe_v"] - decade_v, 1.0) == pytest.approx(first_ma / 10, rel=1e-6)
    assert amp.npn_at(tt, 2, first_ma / 10, 1.0)["vbe_v"] == pytest.approx(first["vbe_v"] - decade_v, abs=1e-9)


def test_collector_current_inverts_the_table(tt):
    row = tables.npn(tt.hbt, tt.temp, 3, 1.7, 0.9)
    assert amp.collector_ma(tt, 3, row["vbe_v"], 0.9) == pytest.approx(1.7, rel=1e-5)


def test_string_outside_the_table_fails(point, tt):
    point["rs3"]["l_um"] = 0.5
    point["rs1"]["l_um"] = 0.5
    point["rs2"]["l_um"] = 0.5
    with pytest.raises(tables.TableError, match="QD"):
        amp.stack(point, tt)


# MISSING AND GARBLED INPUT
@pytest.mark.parametrize("group", ("rs2", "q2", "mt"))
def test_point_without_a_group_fails(point, tt, group):
    del point[group]
    with pytest.raises(ValueError, match=rf"\[{group}\]"):
        amp.stack(point, tt)


@pytest.mark.parametrize("group, field, value", [("rl", "w_um", -1.0), ("rs1", "l_um", 0.0), ("mt", "w_um", -1.0),
                                                 ("mt", "w_um", 0.0)])
def test_non_positive_size_fails(point, tt, group, field, value):
    point[group][field] = value
    with pytest.raises(ValueError, match="positive"):
        amp.stack(point, tt)


@pytest.mark.parametrize("current_ma", (0.0, -1e-12))
def test_non_positive_collector_current_fails(tt, current_ma):
    with pytest.raises(ValueError, match="positive"):
        amp.npn_at(tt, 2, current_ma, 1.0)


def test_cascode_without_an_emitter_fails(point, tt):
    point["q2"]["nx"] = 0
    with pytest.raises(ValueError, match="emitter"):
        amp.stack(point, tt)


def test_unknown_corner_fails(point, tt):
    with pytest.raises(kit.KitError):
        kit.corner("rx_amp", "nokit")
    with pytest.raises(tables.TableError):
        amp.stack(point, dataclasses.replace(tt, hbt="nokit"))
