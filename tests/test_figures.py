import math

import numpy as np
import pytest

from fatcasc import figures
from fatcasc.figures import FigureError

DECADES = 10.0 ** np.arange(8, 16)  # 100 MHz to 1 PHz, one sample a decade
EXACT = 1e-12  # rounding only, for crossings placed on exact fractions of a decade


def one_pole_db(freq_hz, pole_hz):
    return -10 * np.log10(1 + (freq_hz / pole_hz) ** 2)


# BANDWIDTH
def test_one_pole_bandwidth_at_pole():
    freq = np.logspace(8, 11, 3001)

    # The -3 dB point of one pole lies 0.24 % below the pole, well inside 0.5 % but far from a factor of 2.
    assert figures.bandwidth_hz(freq, one_pole_db(freq, 25e9) + 12.0) == pytest.approx(25e9, rel=5e-3)


def test_crossing_interpolated_in_log_frequency():
    # Halfway in dB between 1 GHz and 10 GHz is 10^9.5 Hz, against 5.5 GHz on a linear axis.
    assert figures.bandwidth_hz([1e8, 1e9, 1e10], [10.0, 8.0, 6.0]) == pytest.approx(10 ** 9.5, rel=EXACT)


def test_fall_just_short_of_edge_raises():
    with pytest.raises(FigureError, match="never falls"):
        figures.bandwidth_hz(DECADES, np.linspace(0.0, -2.99, len(DECADES)))


def test_fall_just_past_edge_passes():
    gain = np.linspace(0.0, -3.01, len(DECADES))
    assert figures.bandwidth_hz(DECADES, gain) == pytest.approx(10 ** (8 + 7 * 3 / 3.01), rel=EXACT)


def test_first_fall_reported_after_dip():
    gain = [0.0, -1.0, -3.5, -1.0, 0.0, -1.0, -4.0, -6.0]
    assert figures.bandwidth_hz(DECADES, gain) == pytest.approx(10 ** 9.8, rel=EXACT)


def test_peaked_response_reports_fall_above_peak():
    gain = [0.0, 1.0, 2.0, 0.0, -2.0, -4.0, -6.0, -8.0]
    assert figures.bandwidth_hz(DECADES, gain) == pytest.approx(10 ** 12.5, rel=EXACT)


# PEAKING
def test_flat_response_has_no_peaking():
    assert figures.peaking_db(DECADES, np.full(len(DECADES), 12.0)) == 0.0


def test_falling_response_has_no_peaking():
    gain = 12.0 - 1e-5 * np.arange(len(DECADES))

    # The bench's max starts at 100 MHz and so includes the reference sample, which gives exactly zero here.
    assert figures.peaking_db(DECADES, gain) == 0.0


def test_peak_of_one_db():
    gain = [12.0, 12.5, 13.0, 12.0, 9.0, 5.0, 1.0, -3.0]
    assert figures.peaking_db(DECADES, gain) == pytest.approx(1.0, rel=EXACT)


def test_peaking_referred_to_first_sample_not_least():
    gain = [0.0, -2.0, 1.0, -5.0, -8.0, -11.0, -14.0, -17.0]
    assert figures.peaking_db(DECADES, gain) == pytest.approx(1.0, rel=EXACT)


# GARBLED RESPONSES
GOOD_FREQ = [1e8, 1e9, 1e10]
GOOD_GAIN = [10.0, 8.0, 6.0]
GARBLED = {
    "lengths_differ": (GOOD_FREQ, [10.0, 8.0]),
    "one_sample": ([1e8], [10.0]),
    "no_sample": ([], []),
    "nan_gain": (GOOD_FREQ, [10.0, math.nan, 6.0]),
    "inf_gain": (GOOD_FREQ, [10.0, 8.0, -math.inf]),
    "nan_frequency": ([1e8, math.nan, 1e10], GOOD_GAIN),
    "inf_frequency": ([1e8, 1e9, math.inf], GOOD_GAIN),
    "frequency_repeated": ([1e8, 1e9, 1e9], GOOD_GAIN),
    "frequency_falling": ([1e10, 1e9, 1e8], GOOD_GAIN),
    "frequency_zero": ([0.0, 1e9, 1e10], GOOD_GAIN),
    "frequency_negative": ([-1e8, 1e9, 1e10], GOOD_GAIN),
    "gain_text": (GOOD_FREQ, ["10", "8", "6"]),
    "gain_none": (GOOD_FREQ, [10.0, None, 6.0]),
    "gain_bool": (GOOD_FREQ, [True, False, False]),
    "gain_complex": (GOOD_FREQ, [10.0 + 0j, 8.0 + 1j, 6.0]),
    "gain_scalar": (GOOD_FREQ, 10.0),
    "gain_missing": (GOOD_FREQ, None),
    "frequency_two_d": ([[1e8, 1e9, 1e10]], GOOD_GAIN),
    "frequency_ragged": ([[1e8, 1e9], [1e10]], GOOD_GAIN),
}


@pytest.mark.parametrize("function", [figures.bandwidth_hz, figures.peaking_db], ids=["bandwidth", "peaking"])
@pytest.mark.parametrize("freq, gain", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_response_raises(function, freq, gain):
    with pytest.raises(FigureError):
        function(freq, gain)


def test_good_response_passes_both():
    assert figures.bandwidth_hz(GOOD_FREQ, GOOD_GAIN) > 0
    assert figures.peaking_db(GOOD_FREQ, GOOD_GAIN) == 0.0


# WORST CORNER
@pytest.mark.parametrize("values, sense, picked", [
    ({"a": 1, "b": 2}, "min", ("a", 1)),
    ({"a": 2, "b": 1}, "min", ("b", 1)),
    ({"a": 1, "b": 2}, "max", ("b", 2)),
    ({"a": 2, "b": 1}, "max", ("a", 2)),
], ids=["min_first", "min_second", "max_second", "max_first"])
def test_worst_picks_by_sense(values, sense, picked):
    assert figures.worst(values, sense) == picked


@pytest.mark.parametrize("sense", ["min", "max"])
def test_worst_tie_keeps_first_written(sense):
    assert figures.worst({"tt": 1.5, "slow_hot": 1.5, "fast_cold": 1.5}, sense) == ("tt", 1.5)


def test_worst_over_many_corners():
    values = {"tt": 28.8, "slow_hot": 24.1, "fast_cold": 31.0, "slow_cold": 25.3}
    assert figures.worst(values, "min") == ("slow_hot", 24.1)
    assert figures.worst(values, "max") == ("fast_cold", 31.0)


@pytest.mark.parametrize("values, sense", [
    ({}, "min"),
    ({"tt": math.nan}, "max"),
    ({"tt": 1.0, "slow_hot": math.inf}, "min"),
    ({"tt": 1.0, "slow_hot": -math.inf}, "max"),
    ({"tt": 1.0}, "mean"),
    ({"tt": 1.0}, "MIN"),
    ({"tt": 1.0}, None),
    ({"tt": "1.0"}, "min"),
    ({"tt": None}, "max"),
    ({"tt": True}, "max"),
    ({"tt": 1.0 + 0j}, "min"),
    ([("tt", 1.0)], "min"),
    (None, "min"),
], ids=["empty", "nan", "inf", "minus_inf", "unknown_sense", "sense_case", "sense_none", "text", "none", "bool",
        "complex", "pairs", "values_none"])
def test_worst_bad_input_raises(values, sense):
    with pytest.raises(FigureError):
        figures.worst(values, sense)
