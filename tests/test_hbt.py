import math

import pytest

from fatcasc import kit, spice, tables
from fatcasc.equations import hbt

CASE = kit.ROOT / "tests" / "cases" / "equation3_pair.spice"
NX = 2

# Table interpolation in log current and linear VCE, and the cpi pole at 1 GHz, are each well under 1 %. A dropped
# re (14 ohm of the 25 ohm in 1/gm_t) misses by more than 30 %.
TOLERANCE = 0.03

ROW = {"ic_ma": 3.5, "vce_v": 1.0, "vbe_v": 0.93, "vbe_core_v": 0.86, "ib_ua": 7.1, "beta": 493.0, "gm_ms": 88.0,
       "go_us": -6.9, "rpi_ohm": 4180.0, "cpi_ff": 24.3, "cmu_ff": 2.6, "ccs_ff": 2.1, "cbeo_ff": 0.41, "cbco_ff": 1.18,
       "rb_ohm": 36.0, "re_ohm": 13.9, "rc_ohm": 52.6, "ft_ghz": 200.0}


@pytest.fixture(scope="module")
def reference(tmp_path_factory, tt):
    folder = tmp_path_factory.mktemp("hbt")
    names = ["ic_ma", "vce_v", "gm2_1ghz_ms", "gm2_imag_1ghz_ms"]
    return spice.run_printing(tt, spice.deck_body(CASE), [], names, folder)


def device(**changes):
    return hbt.from_row(dict(ROW, **changes))


# AGAINST NGSPICE
@pytest.mark.slow
def test_terminal_gm_against_reference_pair(reference, tt):
    h = hbt.device(tt.hbt, tt.temp, NX, reference["ic_ma"], reference["vce_v"])
    assert hbt.terminal_gm(h) * 1e3 == pytest.approx(reference["gm2_1ghz_ms"], rel=TOLERANCE)


@pytest.mark.slow
def test_reference_gm2_is_nearly_real_at_1ghz(reference):
    # Guards the comparison above, which uses the real part only.
    assert abs(reference["gm2_imag_1ghz_ms"]) < 0.01 * reference["gm2_1ghz_ms"]


# ROW TO HYBRID
def test_row_is_converted_to_si():
    h = device()
    assert (h.gm, h.gpi, h.cpi, h.cmu, h.ft, h.ic) == pytest.approx((0.088, 1 / 4180, 24.3e-15, 2.6e-15, 2e11, 3.5e-3))
    assert (h.cbeo, h.cbco) == pytest.approx((0.41e-15, 1.18e-15))
    assert (h.rb, h.re, h.rc) == (36.0, 13.9, 52.6)


@pytest.mark.parametrize("key", ["gm_ms", "rpi_ohm", "cpi_ff", "rb_ohm", "re_ohm", "rc_ohm", "cbeo_ff", "cbco_ff"])
def test_row_missing_a_key_raises(key):
    row = dict(ROW)
    del row[key]
    with pytest.raises(ValueError, match=key):
        hbt.from_row(row)


@pytest.mark.parametrize("change", [{"rpi_ohm": 0.0}, {"rpi_ohm": -1.0}, {"gm_ms": 0.0}, {"cpi_ff": -0.1},
                                    {"re_ohm": math.nan}, {"rb_ohm": math.inf}, {"rc_ohm": -1.0},
                                    {"cbeo_ff": -0.1}, {"cbco_ff": math.nan}], ids=str)
def test_row_with_a_bad_value_raises(change):
    with pytest.raises(ValueError):
        device(**change)


# TERMINAL PAIR
def test_terminal_without_resistances_is_the_core():
    h = device(rb_ohm=0.0, re_ohm=0.0)
    gm_t, ypi_t = hbt.terminal(h, 1e9)
    assert ypi_t == pytest.approx(h.gpi + 2j * math.pi * 1e9 * (h.cpi + h.cbeo), rel=1e-12)
    assert gm_t == pytest.approx(h.gm, rel=1e-12)


def test_base_emitter_overlap_carries_no_collector_current():
    h = device()
    bare = device(cbeo_ff=0.0)
    gm_t, ypi_t = hbt.terminal(h, 1e10)
    assert gm_t == hbt.terminal(bare, 1e10)[0]
    assert ypi_t - hbt.terminal(bare, 1e10)[1] == pytest.approx(2j * math.pi * 1e10 * h.cbeo, rel=1e-9)


def test_terminal_gm_is_degenerated_by_re_and_rb():
    h = device()
    expected = h.gm / (1 + h.gm * h.re + (h.rb + h.re) * h.gpi)
    assert hbt.terminal_gm(h) == pytest.approx(expected, rel=1e-12)


def test_terminal_falls_with_frequency():
    h = device()
    assert abs(hbt.terminal(h, 1e11)[0]) < hbt.terminal_gm(h)


@pytest.mark.parametrize("f_hz", [-1.0, math.nan, math.inf, None], ids=repr)
def test_terminal_bad_frequency_raises(f_hz):
    with pytest.raises(ValueError, match="frequency"):
        hbt.terminal(device(), f_hz)


# LOOKUP PATH
@pytest.mark.parametrize("arguments", [(2, 0.0), (2, -3.5), (2, math.nan), (0, 3.5), (-2, 3.5), (math.nan, 3.5)],
                         ids=str)
def test_device_bad_current_or_nx_raises(arguments):
    nx, ic_ma = arguments
    with pytest.raises(ValueError):
        hbt.device("typ", 27.0, nx, ic_ma, 1.0)


def test_device_takes_the_table_row():
    h = hbt.device("wcs", 125.0, 4, 0.4, 1.3)
    row = tables.npn("wcs", 125.0, 4, 0.4, 1.3)
    assert (h.rc, h.cbeo, h.cbco) == (row["rc_ohm"], row["cbeo_ff"] * 1e-15, row["cbco_ff"] * 1e-15)


def test_device_off_the_table_raises_table_error():
    with pytest.raises(tables.TableError, match="Nx 5"):
        hbt.device("typ", 27.0, 5, 3.5, 1.0)
