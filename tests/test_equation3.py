import math

import pytest

from fatcasc import kit, spice
from fatcasc.equations import boost

CASE = kit.ROOT / "tests" / "cases" / "equation3_pair.spice"
R_OHM = 200.0
C_F = 5e-12
FREQUENCIES = {"ratio_1mhz": 1e6, "ratio_10ghz": 10e9}  # far below 1/(4 pi RC) and far above 1/(2 pi RC)

# The base loading that equation (3) leaves out costs about 2 % at 1 MHz in this fixture, and a dropped 2 misses by
# 50 % at 10 GHz, so 5 % separates the two.
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def ratios(tmp_path_factory, tt):
    folder = tmp_path_factory.mktemp("equation3")
    return spice.run_printing(tt, spice.deck_body(CASE), [], list(FREQUENCIES), folder)


# AGAINST NGSPICE
@pytest.mark.slow
@pytest.mark.parametrize("name", FREQUENCIES)
def test_equation3_against_ngspice(ratios, name):
    expected = abs(boost.gm_eff_eq3(1.0, R_OHM, C_F, FREQUENCIES[name]))
    assert ratios[name] == pytest.approx(expected, rel=TOLERANCE)


# LIMITS
def test_low_frequency_limit_is_gm2():
    assert boost.gm_eff_eq3(0.04, R_OHM, C_F, 1.0) == pytest.approx(0.04, rel=1e-6)


def test_high_frequency_limit_is_twice_gm2():
    assert boost.gm_eff_eq3(0.04, R_OHM, C_F, 1e15) == pytest.approx(0.08, rel=1e-6)


def test_value_at_the_rc_corner():
    corner_hz = 1 / (2 * math.pi * R_OHM * C_F)
    assert boost.gm_eff_eq3(1.0, R_OHM, C_F, corner_hz) == pytest.approx((3 + 1j) / 2, rel=1e-12)


def test_scales_with_gm2():
    assert boost.gm_eff_eq3(0.08, R_OHM, C_F, 1e9) == pytest.approx(2 * boost.gm_eff_eq3(0.04, R_OHM, C_F, 1e9))


def test_smallest_positive_inputs_pass():
    assert math.isfinite(abs(boost.gm_eff_eq3(1e-12, 1e-12, 1e-30, 1e-12)))


# INPUT ERRORS
BAD = [0.0, -1.0, math.nan, math.inf, "200", None, True]


@pytest.mark.parametrize("name", ["gm2", "r_ohm", "c_f", "f_hz"])
@pytest.mark.parametrize("value", BAD, ids=repr)
def test_bad_input_raises(name, value):
    inputs = {"gm2": 0.04, "r_ohm": R_OHM, "c_f": C_F, "f_hz": 1e9, name: value}
    with pytest.raises(ValueError, match=name):
        boost.gm_eff_eq3(**inputs)
