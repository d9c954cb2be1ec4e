import pytest

from fatcasc import spice


# ORDINARY LINES
@pytest.mark.parametrize("line, name, value", [
    ("gain_db             =  1.204120e+01", "gain_db", 12.0412),
    ("gain_top            =  1.329054e+01 at=  1.122018e+10", "gain_top", 13.29054),
    ("vcb_min_v = -3.316650000e-01", "vcb_min_v", -0.331665),
    ("peaking_db = 0.0000000000e+00", "peaking_db", 0.0),
    ("Icc_mA = 7.5909525472", "icc_ma", 7.5909525472),
])
def test_ordinary_line_parses(line, name, value):
    assert spice.figures(line) == {name: pytest.approx(value)}


def test_log_chatter_is_skipped():
    log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "No. of Data Rows : 301\n"
           "Note: Simulation executed from .control section\n"
           "bw_ghz = 2.876281e+01\n")
    assert spice.figures(log) == {"bw_ghz": pytest.approx(28.76281)}


# FAILED MEASURES
@pytest.mark.parametrize("line", [
    " meas ac bw_hz when gain=9.041200e+00 fall=1 failed!",
    "Error: measure  bw_hz  when(WHEN) : out of interval",
])
def test_failed_measure_raises(line):
    with pytest.raises(spice.SpiceError, match="bw_hz"):
        spice.figures("gain_db = 1.2e+01\n" + line)


# VALUES THAT ARE NOT NUMBERS
@pytest.mark.parametrize("text", [
    "nan",
    "NaN",
    "inf",
    "-inf",
    "-nan",
])
def test_non_finite_value_raises(text):
    with pytest.raises(spice.SpiceError):
        spice.figures(f"gd_ripple_ps = {text}")


@pytest.mark.parametrize("text", [
    "1.2.3",
    "1,5",
    "12.5x",
    "3.1e",
])
def test_garbled_value_raises(text):
    with pytest.raises(spice.SpiceError):
        spice.figures(f"gain_db = {text}")
