import math

import pytest

import spice_values
from fatcasc import kit, spice

pytestmark = pytest.mark.slow

BENCH = kit.ROOT / "benches" / "psrr.sp"
GAIN = 2.0               # the stand-in's differential gain as the ac bench defines it
HIGH_PASS_HZ = 100e6     # 1/(2 pi RHP CHP)
BAND_HZ = (1e6, 1e9)
LIMIT_DB = 30.0          # the psrr and cm_psr rows


def supply_dm(k_dm, k_hf, f_hz):
    ratio = 1j * f_hz / HIGH_PASS_HZ
    return abs(k_dm + k_hf * ratio / (1 + ratio))


def least_db(k_dm, k_hf):
    return min(20 * math.log10(GAIN / supply_dm(k_dm, k_hf, f_hz)) for f_hz in BAND_HZ)


def gain_ratio(db):
    return GAIN / 10 ** (db / 20)


def run(folder, tt, k_dm, k_cm=0.01, k_hf=0.0):
    return spice_values.bench_figures("psrr", "psrr_amp", folder, tt, k_dm=k_dm, k_cm=k_cm, k_hf=k_hf)


# LIMITS
@pytest.mark.parametrize("target_db", [LIMIT_DB - 0.1, LIMIT_DB + 0.1])
def test_psrr_on_either_side_of_the_row(tmp_path, tt, target_db):
    figures = run(tmp_path, tt, gain_ratio(target_db))
    assert figures["psrr_db"] == pytest.approx(target_db, abs=0.01)
    assert (figures["psrr_db"] >= LIMIT_DB) == (target_db > LIMIT_DB)


@pytest.mark.parametrize("target_db", [LIMIT_DB - 0.1, LIMIT_DB + 0.1])
def test_cm_psr_on_either_side_of_the_row(tmp_path, tt, target_db):
    figures = run(tmp_path, tt, 1e-3, k_cm=gain_ratio(target_db))
    assert figures["cm_psr_db"] == pytest.approx(target_db, abs=0.01)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(GAIN / 1e-3), abs=0.01)


# LEAST OVER THE BAND, AT EITHER END
@pytest.mark.parametrize("k_dm, k_hf", [(0.02, -0.018), (0.002, 0.03)], ids=["low_end", "high_end"])
def test_psrr_is_the_least_over_the_band(tmp_path, tt, k_dm, k_hf):
    ends = [20 * math.log10(GAIN / supply_dm(k_dm, k_hf, f_hz)) for f_hz in BAND_HZ]
    assert abs(ends[0] - ends[1]) > 10
    assert run(tmp_path, tt, k_dm, k_hf=k_hf)["psrr_db"] == pytest.approx(least_db(k_dm, k_hf), abs=0.02)


# BROKEN INPUTS
def test_symmetric_cell_fails_plainly(tmp_path, tt):
    with pytest.raises(spice.SpiceError, match="out of range for db"):
        run(tmp_path, tt, 0.0)


def test_missing_cell_fails(tmp_path, tt):
    with pytest.raises(spice.SpiceError, match="unknown subckt.*rx_amp"):
        spice.run(tt, spice.deck_body(BENCH), [], tmp_path)
