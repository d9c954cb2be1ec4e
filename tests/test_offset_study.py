import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("offset_rx_amp", ROOT / "studies" / "offset_rx_amp.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

StudyError = study.StudyError


# KNOWN ANSWERS
# 1 to 5: mean 3, variance 10/4. The chi-square quantiles for 4 degrees of freedom at 2.5 % and 97.5 % are
# 0.4844 and 11.143 (any table), so the 95 % interval of sigma is sqrt(10/11.143) to sqrt(10/0.4844).
SAMPLES = [1.0, 2.0, 3.0, 4.0, 5.0]

# Made-up probe runs on the committed table's slope of -38.50 mV per unit of ln(area_n/area_p). A larger Q1P
# gives a positive offset.
AREA_SLOPE_MV = -38.50
AREA_RATIOS = [-0.2, -0.1, 0.05, 0.15, 0.3]


def probe_runs(ratios=AREA_RATIOS, slope=AREA_SLOPE_MV):
    return {seed: {"area_p": math.exp(-ratio / 2), "area_n": math.exp(ratio / 2), "offset_mv": slope * ratio + 0.4}
            for seed, ratio in enumerate(ratios, 1)}


def test_mean():
    assert study.mean(SAMPLES) == 3.0


def test_sigma_uses_n_minus_one():
    assert study.sigma(SAMPLES) == pytest.approx(math.sqrt(2.5))


def test_three_sigma():
    assert study.three_sigma(SAMPLES) == pytest.approx(4.7434, abs=1e-4)


def test_sigma_interval():
    low, high = study.sigma_interval(SAMPLES)
    assert low == pytest.approx(0.9473, abs=1e-4)
    assert high == pytest.approx(4.5435, abs=1e-4)


def test_sigma_interval_narrows_with_samples():
    wide = study.sigma_interval([-1.0, 1.0] * 5)
    narrow = study.sigma_interval([-1.0, 1.0] * 100)
    assert wide[0] < narrow[0] < narrow[1] < wide[1]


def test_variance_sum():
    assert study.variance_sum({"input_pair": 3.0, "resistors": 4.0}) == pytest.approx(5.0)


def test_line_fit():
    slope, correlation = study.line_fit([0.0, 1.0, 2.0, 3.0], [1.0, -1.0, -3.0, -5.0])
    assert slope == pytest.approx(-2.0)
    assert correlation == pytest.approx(-1.0)


def test_area_sensitivity():
    slope, correlation = study.area_sensitivity(probe_runs())
    assert slope == pytest.approx(AREA_SLOPE_MV)
    assert correlation == pytest.approx(-1.0)


def test_summary():
    runs = {seed: {"offset_mv": value, "icc_ma": 7.0 + value / 10} for seed, value in enumerate(SAMPLES, 1)}
    row = study.summary(runs)
    assert row["samples"] == 5
    assert row["mean_mv"] == 3.0
    assert row["three_sigma_mv"] == pytest.approx(4.7434, abs=1e-4)
    assert row["icc_mean_ma"] == pytest.approx(7.3)


# ORDER OF THE INPUTS
@pytest.mark.parametrize("values", [[2.0, -1.0, 5.0, 0.5], [5.0, 0.5, -1.0, 2.0]])
def test_span_either_order(values):
    assert study.span(values) == 6.0


@pytest.mark.parametrize("sigmas", [{"input_pair": 4.0, "resistors": 3.0}, {"resistors": 3.0, "input_pair": 4.0}])
def test_largest_either_order(sigmas):
    name, share = study.largest(sigmas)
    assert name == "input_pair"
    assert share == pytest.approx(16 / 25)


def test_sigma_interval_either_order():
    assert study.sigma_interval(SAMPLES) == pytest.approx(study.sigma_interval(SAMPLES[::-1]))


def test_area_sensitivity_either_order():
    runs = probe_runs()
    backwards = dict(reversed(list(runs.items())))
    assert study.area_sensitivity(backwards) == pytest.approx(study.area_sensitivity(runs))


def test_column_is_in_seed_order():
    runs = {3: {"offset_mv": 3.0}, 1: {"offset_mv": 1.0}, 2: {"offset_mv": 2.0}}
    assert study.column(runs, "offset_mv") == [1.0, 2.0, 3.0]


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("function", [study.mean, study.sigma, study.three_sigma, study.sigma_interval, study.span])
@pytest.mark.parametrize("values", [[], [1.0, math.nan], [1.0, math.inf], [1.0, "2.0"], [1.0, None]])
def test_bad_samples_raise(function, values):
    with pytest.raises(StudyError):
        function(values)


def test_one_sample_has_no_sigma():
    with pytest.raises(StudyError):
        study.sigma([1.0])


@pytest.mark.parametrize("sigmas", [{}, {"input_pair": math.nan}, {"input_pair": 0.0, "resistors": 0.0}])
def test_bad_parts_raise(sigmas):
    with pytest.raises(StudyError):
        study.largest(sigmas)


def test_variance_sum_of_nothing_raises():
    with pytest.raises(StudyError):
        study.variance_sum({})


@pytest.mark.parametrize("confidence", [0.0, 1.0, 95])
def test_bad_confidence_raises(confidence):
    with pytest.raises(StudyError):
        study.sigma_interval(SAMPLES, confidence)


@pytest.mark.parametrize("abscissae, ordinates", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0], [0.0, 1.0]),
    ([1.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, math.nan], [0.0, 1.0, 2.0]),
])
def test_bad_fit_raises(abscissae, ordinates):
    with pytest.raises(StudyError):
        study.line_fit(abscissae, ordinates)


@pytest.mark.parametrize("runs", [
    {},
    {1: {"offset_mv": 1.0, "icc_ma": 7.0}, 2: {"icc_ma": 7.0}},
    {1: {"offset_mv": 1.0, "icc_ma": 7.0}, 2: {"offset_mv": math.nan, "icc_ma": 7.0}},
    {1: {"offset_mv": 1.0}, 2: {"offset_mv": 2.0}},
])
def test_bad_runs_raise(runs):
    with pytest.raises(StudyError):
        study.summary(runs)


def probe_case(seeds, figure, value=None):
    """probe_runs with one figure left out (value None) or replaced in the given seeds."""
    runs = probe_runs()
    for seed in seeds:
        if value is None:
            del runs[seed][figure]
        else:
            runs[seed][figure] = value
    return runs


BAD_PROBE_RUNS = {
    "no_runs": {},
    "no_area_p": probe_case(range(1, 6), "area_p"),
    "offsets_short": probe_case([2], "offset_mv"),
    "areas_short": probe_case([3], "area_n"),
    "area_nan": probe_case([4], "area_n", math.nan),
    "offset_inf": probe_case([1], "offset_mv", math.inf),
    "area_text": probe_case([5], "area_p", "1.0"),
    "area_zero": probe_case([2], "area_n", 0.0),
    "area_negative": probe_case([3], "area_p", -1.0),
    "two_runs": probe_runs(AREA_RATIOS[:2]),
    "one_ratio": probe_runs([0.1, 0.1, 0.1]),
}


@pytest.mark.parametrize("case", BAD_PROBE_RUNS)
def test_bad_probe_runs_raise(case):
    with pytest.raises(StudyError):
        study.area_sensitivity(BAD_PROBE_RUNS[case])


# CELL VARIANTS
@pytest.fixture(scope="module")
def schematic():
    return (ROOT / "cells" / "rx_amp.spice").read_text()


def test_groups_cover_the_schematic(schematic):
    parts = study.groups(schematic)
    placed = [name for part in study.PARTS for name in parts[part]]
    assert sorted(placed) == sorted(study.instances(schematic))


def test_groups_catch_a_new_device(schematic):
    text = schematic.replace(".ends", "XQX OUTP VB2 XP VSS npn13G2 Nx=1 le=900n we=70n\n.ends")
    with pytest.raises(StudyError, match="XQX"):
        study.groups(text)


def test_freeze_leaves_only_the_varying_devices(schematic):
    text = study.freeze(schematic, study.INPUT_PAIR)
    for line in text.splitlines():
        if line.startswith("X"):
            assert line.endswith("mm_ok=0") == (line.split()[0] not in study.INPUT_PAIR)


def test_freeze_rejects_an_unknown_device(schematic):
    with pytest.raises(StudyError, match="XQ9"):
        study.freeze(schematic, ["XQ9"])


def test_unit_pair(schematic):
    text = study.unit_pair(schematic)
    units = study.unit_names(text, study.INPUT_PAIR)
    assert len(units) == 16
    cells = study.instances(text)
    assert not set(study.INPUT_PAIR) & set(cells)
    for unit in units:
        line = next(line for line in text.splitlines() if line.startswith(unit + " "))
        assert "Nx=1" in line.split() and cells[unit] == "npn13G2"
    assert "XP INP TAIL VSS" in next(line for line in text.splitlines() if line.startswith("XQ1P8 "))


# CSV
def test_table_first_line_and_blank_cells(tmp_path):
    path = tmp_path / "offset.csv"
    study.write_table(path, [{"configuration": "all", "samples": 30, "mean_mv": -0.0001, "sigma_mv": 5.1234}])
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by studies/offset_rx_amp.py; do not edit"
    assert lines[1].startswith("configuration,samples,mean_mv,sigma_mv,three_sigma_mv,sigma_low_mv,sigma_high_mv,")
    assert lines[2] == "all,30,0.000,5.123" + "," * (len(study.COLUMNS) - 4)


# PROBE
def test_probe_lines_go_inside_the_control_block():
    body = study.probed("op\nlet dc_gain = 2\n.endc\n")
    control = body[:body.index(".endc")]
    assert "print area_p area_n dc_gain" in control and "ac lin 1 1 1" in control and body.endswith(".endc\n")


def test_probe_needs_a_control_block():
    with pytest.raises(study.StudyError, match="no .endc"):
        study.probed("op\nprint icc_ma\n")
