import math
from collections import Counter

import pytest

from fatcasc import kit, spice, tables
from fatcasc.equations import amp
from fatcasc.netlist import rx_amp
from fatcasc.studies import boost_sweep
from fatcasc.studies.boost_sweep import StudyError

DESIGN_FF = 38.3  # cc 5 um square at the typical corner
TENTH_FF = 3.83
WIDE_SIDE_UM = 2.7  # 11.36028 fF, a design value that needs more than 5 digits

# BANDS, SET BEFORE THE RUNS
# Same cell, same corner: the boost bench drives each cell through its own 50 ohm and 1 uF from one source, so its
# bandwidths must match ac.sp's to the measure's interpolation.
SAME_REL = 0.005
# amp.py against ngspice: the model leaves out quasi-saturation and the rppd's body capacitance and reads the node
# capacitances from the tables, as in test_amp_response.py. A factor of 2 in a time constant, or the coupling moved
# to its own side (about 15 GHz in amp.py at tt, against 28 GHz cross-coupled), lands far outside 20 %.
BANDWIDTH_REL = 0.20


def study(boosts, design_ff=DESIGN_FF, tenth_ff=TENTH_FF):
    """A made-up study table, with the given boost at the design value at each corner."""
    table = []
    for corner, boost in boosts.items():
        run = boost_sweep.Run(corner, "schematic", "rx_amp", "boost", design_ff, 5.0, ())
        table += [
            boost_sweep.row(run, "rx_amp", design_ff, 5.0, 20 + boost / 5, 12.5, boost, 27.5, 40.0, 31.25),
            boost_sweep.row(run, "rx_amp", tenth_ff, 1.546, 21.0, 12.5, 5.0, 21.5, 10.0, None),
            boost_sweep.row(run, "rx_amp_c0", 0.0, 0.0, 20.0, 12.5, None, 19.5, None, None),
            boost_sweep.row(run, "rx_amp_tied", 0.0, 0.0, 22.0, 12.75, None, None, None, 31.25),
        ]
    return table


# CAPACITANCE AND PLATE SIZE
@pytest.mark.parametrize("c_ff", [0.5, 3.83, 38.3, 153.2])
def test_side_for_ff_inverts_the_table(c_ff):
    side = boost_sweep.side_for_ff(c_ff)
    assert tables.cmim_ff("typ", side, side) == pytest.approx(c_ff, rel=1e-3)


@pytest.mark.parametrize("side_um, step", [(tables.CMIM_SIDE_UM[0], 0.999), (tables.CMIM_SIDE_UM[-1], 1.001)])
def test_side_for_ff_beyond_the_table_raises(side_um, step):
    with pytest.raises(StudyError, match="outside"):
        boost_sweep.side_for_ff(tables.cmim_ff("typ", side_um, side_um) * step)


@pytest.mark.parametrize("c_ff", [math.nan, math.inf, 0, -38.3, True, "38.3"])
def test_side_for_ff_refuses(c_ff):
    with pytest.raises(StudyError):
        boost_sweep.side_for_ff(c_ff)


def test_capacitances_span_and_order():
    values = boost_sweep.capacitances(DESIGN_FF)
    assert (values[0], values[-1]) == (0.5, pytest.approx(4 * DESIGN_FF))
    assert DESIGN_FF in values and DESIGN_FF / 10 in values
    assert all(low < high for low, high in zip(values, values[1:]))


@pytest.mark.parametrize("design_ff, raises", [(4.999, True), (5.001, False)])
def test_capacitances_tenth_at_the_least_value(design_ff, raises):
    if raises:
        with pytest.raises(StudyError, match="tenth"):
            boost_sweep.capacitances(design_ff)
    else:
        # The tenth, 0.5001 fF, is drawn on the same square as 0.5 fF and takes its place.
        assert boost_sweep.capacitances(design_ff)[0] == pytest.approx(design_ff / 10)


@pytest.mark.parametrize("points", [1, 0])
def test_capacitances_with_too_few_points_raises(points):
    with pytest.raises(StudyError, match="two points"):
        boost_sweep.capacitances(DESIGN_FF, points)


def test_swept_values_draw_different_squares():
    design = tables.cmim_ff("typ", WIDE_SIDE_UM, WIDE_SIDE_UM)
    sides = [boost_sweep.side_for_ff(value) for value in boost_sweep.capacitances(design)]
    assert len(set(sides)) == len(sides)


# BOOST AND DESIGN POINT
@pytest.mark.parametrize("bw_ghz, bw0_ghz, expected", [(30.0, 20.0, 50.0), (20.0, 25.0, -20.0)])
def test_boost_pct_both_ways(bw_ghz, bw0_ghz, expected):
    assert boost_sweep.boost_pct(bw_ghz, bw0_ghz) == pytest.approx(expected)


@pytest.mark.parametrize("bad", [0.0, -20.0, math.nan, "20", True])
def test_boost_pct_refuses(bad):
    for arguments in ((bad, 20.0), (20.0, bad)):
        with pytest.raises(StudyError):
            boost_sweep.boost_pct(*arguments)


def test_with_side_changes_only_cc(point):
    before = {group: dict(values) if isinstance(values, dict) else values for group, values in point.items()}
    changed = boost_sweep.with_side(point, 2.0)
    assert changed["cc"] == {"w_um": 2.0, "l_um": 2.0}
    assert {group: values for group, values in changed.items() if group != "cc"} == \
        {group: values for group, values in before.items() if group != "cc"}
    assert point == before


# SUMMARY AND REPORT
def test_pick_needs_exactly_one_row():
    table = study({"tt": 40.0})
    with pytest.raises(StudyError, match="0 rows"):
        boost_sweep.pick(table, "slow_hot", "schematic", "rx_amp_c0")
    with pytest.raises(StudyError, match="2 rows"):
        boost_sweep.pick(table, "tt", "schematic", "rx_amp")


@pytest.mark.parametrize("boosts, least", [({"tt": 40.0, "slow_hot": 20.0}, "slow_hot"),
                                           ({"tt": 20.0, "slow_hot": 40.0}, "tt")])
def test_least_boost_over_the_corners(boosts, least):
    lines = []
    found = boost_sweep.report(study(boosts), DESIGN_FF, lines.append)
    assert {corner: line["boost_pct"] for corner, line in found.items()} == boosts
    assert found["tt"]["lead_pct"] == pytest.approx(100 * ((20 + boosts["tt"] / 5) / 22 - 1))
    assert f"least boost on the schematic: {boosts[least]:.2f} % at {least}," in lines[-1]


@pytest.mark.parametrize("below, verdict", [(0.0, "reaches"), (0.01, "misses")])
def test_verdict_at_the_target(below, verdict):
    lines = []
    boost_sweep.report(study({"tt": boost_sweep.TARGET_PCT - below, "slow_hot": 40.0}), DESIGN_FF, lines.append)
    assert lines[-1].endswith(f"which {verdict} the row's {boost_sweep.TARGET_PCT:g} %")


# CSV
def test_csv_holds_the_generator_columns_and_c_in_full(tmp_path):
    design = tables.cmim_ff("typ", WIDE_SIDE_UM, WIDE_SIDE_UM)
    table = study({"tt": 40.0}, design, design / boost_sweep.TENTH)
    lines = boost_sweep.write_csv(table, tmp_path / "boost_study.csv").read_text().splitlines()
    assert lines[:2] == [boost_sweep.GENERATOR, ",".join(boost_sweep.COLUMNS)]
    rows = [dict(zip(boost_sweep.COLUMNS, line.split(","))) for line in lines[2:]]
    assert len(rows) == len(table)
    assert (float(rows[0]["c_ff"]), float(rows[1]["c_ff"])) == (design, design / boost_sweep.TENTH)
    assert rows[0]["icc_ma"] == "31.25"
    assert (rows[2]["boost_pct"], rows[2]["hand_boost_pct"], rows[2]["icc_ma"]) == ("", "", "")


# PLAN AND EXTRACTION
@pytest.mark.parametrize("extracted", [None, ("rx_amp.spice", "rx_amp_c0.spice")])
def test_plan_runs_per_corner(tmp_path, point, extracted):
    design = boost_sweep.design_value(point)
    runs = boost_sweep.plan(point, boost_sweep.CORNERS, [TENTH_FF, design], tmp_path, extracted)
    expected = {("schematic", "rx_amp", "boost"): 2, ("schematic", "rx_amp_tied", "ac"): 1,
                ("schematic", "rx_amp", "op"): 1, ("schematic", "rx_amp_tied", "op"): 1}
    if extracted:
        expected[("extracted", "rx_amp", "boost")] = 1
    for corner in boost_sweep.CORNERS:
        assert Counter((run.view, run.cell, run.bench) for run in runs if run.corner == corner) == expected
    assert len(runs) == len(boost_sweep.CORNERS) * sum(expected.values())


def test_extraction_without_signoff_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StudyError, match="signoff is not installed"):
        boost_sweep.extracted_netlists()


# AGAINST A SECOND SIMULATION
@pytest.fixture(scope="module")
def simulated(tmp_path_factory, committed_point, tt):
    """The study at tt on the design value and its tenth, and ac.sp on the committed and the uncoupled rx_amp."""
    folder = tmp_path_factory.mktemp("boost")
    design = boost_sweep.design_value(committed_point)
    runs = boost_sweep.plan(committed_point, ("tt",), [design, design / boost_sweep.TENTH], folder / "cells")
    found = boost_sweep.simulate(runs, folder / "runs", jobs=4)

    uncoupled = folder / "rx_amp_uncoupled.spice"
    uncoupled.write_text(rx_amp.subcircuit(committed_point, coupling=False))
    bench = spice.deck_body(kit.ROOT / "benches" / "ac.sp")
    cells = {"committed": kit.ROOT / "cells" / "rx_amp.spice", "uncoupled": uncoupled}
    references = spice.run_all([(tt, bench, [cell], None, None) for cell in cells.values()], folder / "ac",
                               list(cells), jobs=2)
    return {"found": found, "table": boost_sweep.rows(committed_point, found), "design": design,
            "ac": {name: result.figures for name, result in references.items()}}


@pytest.mark.slow
def test_design_bandwidth_is_the_ac_bench_on_the_committed_cell(simulated):
    row = boost_sweep.pick(simulated["table"], "tt", "schematic", "rx_amp", simulated["design"])
    assert row["bw_ghz"] == pytest.approx(simulated["ac"]["committed"]["bw_ghz"], rel=SAME_REL)


@pytest.mark.slow
def test_c0_bandwidth_is_the_ac_bench_on_rx_amp_without_coupling(simulated):
    reference = simulated["ac"]["uncoupled"]["bw_ghz"]
    boosts = [got for run, got in simulated["found"].items() if run.bench == "boost"]
    assert len(boosts) == 2
    assert [got["bw0_ghz"] for got in boosts] == [pytest.approx(reference, rel=SAME_REL)] * 2
    row = boost_sweep.pick(simulated["table"], "tt", "schematic", "rx_amp_c0")
    assert row["bw_ghz"] == pytest.approx(reference, rel=SAME_REL)


@pytest.mark.slow
@pytest.mark.parametrize("cell", ["rx_amp", "rx_amp_c0"])
def test_hand_bandwidth_against_ngspice(simulated, cell):
    c_ff = simulated["design"] if cell == "rx_amp" else None
    row = boost_sweep.pick(simulated["table"], "tt", "schematic", cell, c_ff)
    assert row["hand_bw_ghz"] == pytest.approx(row["bw_ghz"], rel=BANDWIDTH_REL)


@pytest.mark.slow
def test_band_rejects_same_side_coupling(simulated, committed_point, tt, monkeypatch):
    def same_side(matrix, node, other, admittance):
        matrix[node, node] += admittance
        matrix[node, other] -= admittance

    monkeypatch.setattr(amp, "_cross", same_side)
    wrong = boost_sweep.hand_bandwidth_ghz(committed_point, tt, simulated["design"])
    row = boost_sweep.pick(simulated["table"], "tt", "schematic", "rx_amp", simulated["design"])
    assert wrong != pytest.approx(row["bw_ghz"], rel=BANDWIDTH_REL)
