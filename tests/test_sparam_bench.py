import math

import numpy as np
import pytest

import spice_values
from fatcasc import kit, spice

pytestmark = pytest.mark.slow

BENCH = kit.ROOT / "benches" / "sparam.sp"
SYSTEM_OHM = 100.0   # differential
BAND_HZ = (100e6, 20e9)
LIMIT_DB = -10.0     # the s11 row
SHORT_F = 1.0        # c_series that leaves r_in alone in the band


def reflection_db(r_in, c_series, c_shunt, f_hz):
    """Differential reflection of the stand-in: each pin is r_in + 1/(s c_series) to VSS, across c_shunt."""
    s = 2j * math.pi * f_hz
    branch = r_in + 1 / (s * c_series) + 0j
    pin = 1 / (1 / branch + s * c_shunt)
    differential = 2 * pin
    return 20 * math.log10(abs((differential - SYSTEM_OHM) / (differential + SYSTEM_OHM)))


def resistance_for(s11_db):
    gamma = 10 ** (s11_db / 20)
    return SYSTEM_OHM / 2 * (1 + gamma) / (1 - gamma)


def run(folder, tt, r_in, c_series=SHORT_F, c_shunt=0.0):
    return spice_values.bench_figures("sparam", "s11_amp", folder, tt, r_in=r_in, c_series=c_series, c_shunt=c_shunt)


# LIMIT
@pytest.mark.parametrize("target_db", [LIMIT_DB - 0.05, LIMIT_DB + 0.05])
def test_reflection_on_either_side_of_the_row(tmp_path, tt, target_db):
    figures = run(tmp_path, tt, resistance_for(target_db))
    assert figures["s11_db"] == pytest.approx(target_db, abs=0.01)
    assert (figures["s11_db"] <= LIMIT_DB) == (target_db < LIMIT_DB)


def test_resistor_below_the_system_reflects_the_same(tmp_path, tt):
    r_in = SYSTEM_OHM ** 2 / 4 / resistance_for(-12.0)
    assert run(tmp_path, tt, r_in)["s11_db"] == pytest.approx(-12.0, abs=0.01)


# LARGEST OVER THE BAND, AT EITHER END
@pytest.mark.parametrize("c_series, c_shunt", [(100e-12, 0.0), (SHORT_F, 100e-15)], ids=["low_end", "high_end"])
def test_s11_is_the_largest_over_the_band(tmp_path, tt, c_series, c_shunt):
    ends = [reflection_db(50.0, c_series, c_shunt, f_hz) for f_hz in BAND_HZ]
    assert abs(ends[0] - ends[1]) > 10
    sweep = [reflection_db(50.0, c_series, c_shunt, f_hz) for f_hz in np.logspace(8, math.log10(20e9), 231)]
    assert run(tmp_path, tt, 50.0, c_series, c_shunt)["s11_db"] == pytest.approx(max(sweep), abs=0.02)


# MATCH
def test_perfect_match_reads_far_below_the_row(tmp_path, tt):
    assert run(tmp_path, tt, SYSTEM_OHM / 2)["s11_db"] < LIMIT_DB - 60


# BROKEN INPUTS
def test_missing_cell_fails(tmp_path, tt):
    with pytest.raises(spice.SpiceError, match="unknown subckt.*rx_amp"):
        spice.run(tt, spice.deck_body(BENCH), [], tmp_path)
