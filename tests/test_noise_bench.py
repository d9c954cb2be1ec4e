import math

import pytest

import spice_values
from fatcasc import kit, spice

pytestmark = pytest.mark.slow

BENCH = kit.ROOT / "benches" / "noise.sp"
SOURCE_OHM = 50.0    # per side
REFERENCE_K = 290.0
LIMIT_DB = 7.0       # the input_noise row


def termination_ohm(nf_db, temp_c):
    """Termination per side that gives nf_db: a shunt resistor Rt adds (T/T0) Rs/Rt to the noise factor."""
    return SOURCE_OHM * (temp_c + 273.15) / REFERENCE_K / (10 ** (nf_db / 10) - 1)


def run(folder, corner, r_term, gain=1.0, noisy=1):
    return spice_values.bench_figures("noise", "noise_amp", folder, corner, r_term=r_term, gain=gain, noisy=noisy)


# MATCHED TERMINATION AT TWO TEMPERATURES
@pytest.mark.parametrize("corner_name", ["tt", "slow_hot"])
def test_matched_termination_adds_its_temperature_over_t0(tmp_path, corner_name):
    corner = kit.corner("rx_amp", corner_name)
    expected = 10 * math.log10(1 + (corner.temp + 273.15) / REFERENCE_K)
    figures = run(tmp_path, corner, SOURCE_OHM)
    assert figures["nf_db"] == pytest.approx(expected, abs=0.01)
    assert figures["nf_1ghz_db"] == pytest.approx(expected, abs=0.01)


# LIMIT
@pytest.mark.parametrize("target_db", [LIMIT_DB - 0.05, LIMIT_DB + 0.05])
def test_noise_figure_on_either_side_of_the_row(tmp_path, tt, target_db):
    figures = run(tmp_path, tt, termination_ohm(target_db, tt.temp))
    assert figures["nf_db"] == pytest.approx(target_db, abs=0.01)
    assert (figures["nf_db"] <= LIMIT_DB) == (target_db < LIMIT_DB)


# BROKEN INPUTS
def test_cell_without_gain_fails(tmp_path, tt):
    with pytest.raises(spice.SpiceError, match="out of range"):
        run(tmp_path, tt, SOURCE_OHM, gain=0.0)


def test_noiseless_cell_fails(tmp_path, tt):
    with pytest.raises(spice.SpiceError, match="out of range for db"):
        run(tmp_path, tt, SOURCE_OHM, noisy=0)


def test_missing_cell_fails(tmp_path, tt):
    with pytest.raises(spice.SpiceError, match="unknown subckt.*rx_amp"):
        spice.run(tt, spice.deck_body(BENCH), [], tmp_path)
