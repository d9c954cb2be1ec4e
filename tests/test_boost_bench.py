import math
import re
from pathlib import Path

import pytest

from fatcasc import kit, spice

pytestmark = pytest.mark.slow

CASES = Path(__file__).resolve().parent / "cases"
BENCH = kit.ROOT / "benches" / "boost.sp"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.I)


def value(case, cell, element):
    """The value of one element inside one subcircuit of a stand-in, in SI units."""
    inside = False
    for line in (CASES / f"{case}.spice").read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0].lower() == element.lower():
            number, suffix = NUMBER.fullmatch(fields[-1]).groups()
            return float(number) * SCALE.get((suffix or "").lower(), 1.0)
    raise KeyError(f"{element} is not in {cell} of {case}")


def pole_ghz(case, cell):
    return 1 / (2 * math.pi * value(case, cell, "RX") * value(case, cell, "CX")) / 1e9


def run(folder, corner, case):
    return spice.run(corner, spice.deck_body(BENCH), [CASES / f"{case}.spice"], folder).figures


@pytest.fixture(scope="module")
def ran(tmp_path_factory, tt):
    found = {}

    def result(case):
        if case not in found:
            found[case] = run(tmp_path_factory.mktemp(case), tt, case)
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
