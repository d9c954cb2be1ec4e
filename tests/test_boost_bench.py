import math

import pytest

import spice_values
from fatcasc import spice

pytestmark = pytest.mark.slow


# Load capacitances of rx_amp and rx_amp_c0 in boost_pair, so that each cell is the faster one in turn
ORDERS = {"boost_pair": (20e-15, 25e-15), "boost_swapped": (25e-15, 20e-15)}


def pole_ghz(case, cell):
    capacitance = ORDERS[case][cell == "rx_amp_c0"]
    return 1 / (2 * math.pi * spice_values.element("boost_pair", "RX", cell) * capacitance) / 1e9


def run(folder, corner, case, **params):
    return spice_values.bench_figures("boost", case, folder, corner, **params)


@pytest.fixture(scope="module")
def ran(tmp_path_factory, tt):
    found = {}

    def result(case):
        if case not in found:
            dut, baseline = ORDERS[case]
            found[case] = run(tmp_path_factory.mktemp(case), tt, "boost_pair", c_dut=dut, c_c0=baseline)
        return found[case]
    return result


# POLES AND BOOST
@pytest.mark.parametrize("case", ["boost_pair", "boost_swapped"])
def test_bandwidths_are_the_poles_within_2_percent(ran, case):
    figures = ran(case)
    assert figures["bw_ghz"] == pytest.approx(pole_ghz(case, "rx_amp"), rel=0.02)
    assert figures["bw0_ghz"] == pytest.approx(pole_ghz(case, "rx_amp_c0"), rel=0.02)


@pytest.mark.parametrize("case, sign", [("boost_pair", 1), ("boost_swapped", -1)])
def test_bw_gain_pct_is_the_pole_ratio_within_1_percent(ran, case, sign):
    expected = 100 * (pole_ghz(case, "rx_amp") / pole_ghz(case, "rx_amp_c0") - 1)
    assert math.copysign(1, expected) == sign
    assert ran(case)["bw_gain_pct"] == pytest.approx(expected, rel=0.01)


def test_each_gain_comes_from_its_own_cell(ran):
    figures = ran("boost_pair")
    assert figures["gain_db"] - figures["gain0_db"] == pytest.approx(20 * math.log10(4 / 2), abs=1e-3)


# BROKEN INPUTS
def test_c0_response_that_never_falls_raises(tmp_path, tt):
    with pytest.raises(spice.SpiceError, match="bw0_hz"):
        run(tmp_path, tt, "boost_flat")


def test_missing_c0_cell_raises(tmp_path, tt):
    with pytest.raises(spice.SpiceError, match="unknown subckt.*rx_amp_c0"):
        run(tmp_path, tt, "rc_amp")
