import dataclasses

import pytest

from fatcasc import kit, spice, tables
from fatcasc.equations import mirror

DECK = kit.ROOT / "tests" / "cases" / "stack_op.sp"
CORNERS = ("tt", "fast_cold")
# MT's VDS sits 0.27 V (tt) and 0.37 V (fast_cold) above MR's, which is worth 3 % and 4 % of the tail, and the
# table's 10 um fingers stand for the 7 um fingers of MT and MR. A 3 % band leaves room for the fingers and
# catches MT taken at MR's VDS at fast_cold.
TAIL_REL = 0.03
REFERENCE_REL = 0.03


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory, schematic):
    body = spice.deck_body(DECK)
    runs = [(kit.corner("rx_amp", name), body, [schematic], None, {"held": 0.0}) for name in CORNERS]
    results = spice.run_all(runs, tmp_path_factory.mktemp("mirror"), CORNERS)
    return {name: result.figures for name, result in results.items()}


# AGAINST NGSPICE
@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_tail_within_3_percent(operating_points, committed_point, corner):
    figures = operating_points[corner]
    hand_ma = mirror.tail_ma(committed_point, kit.corner("rx_amp", corner), figures["tail_quiet"])
    assert hand_ma == pytest.approx(figures["mt_quiet"], rel=TAIL_REL)


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_reference_within_3_percent(operating_points, committed_point, corner):
    diode = mirror.point_reference(committed_point, kit.corner("rx_amp", corner))
    assert diode.current_ma == pytest.approx(operating_points[corner]["mr_quiet"], rel=REFERENCE_REL)
    assert diode.vgs_v == pytest.approx(operating_points[corner]["gref_quiet"], abs=0.01)


# FIGURE CODE
def test_reference_balances_the_resistor(tt):
    diode = mirror.reference(tt, 20e3, 14.0, 0.5)
    assert diode.current_ma == pytest.approx(mirror.drain_ma(tt, 14.0, 0.5, diode.vgs_v, diode.vgs_v), rel=1e-5)


def test_tail_scales_with_total_width(committed_point, tt):
    wide = {**committed_point, "mt": {**committed_point["mt"], "w_um": 2 * committed_point["mt"]["w_um"]}}
    assert mirror.tail_ma(wide, tt, 1.3) == pytest.approx(2 * mirror.tail_ma(committed_point, tt, 1.3), rel=1e-9)


@pytest.mark.parametrize("sizes", [(0.0, 14.0, 0.5), (20e3, 0.0, 0.5), (20e3, 14.0, -0.5), (-1.0, 14.0, 0.5)])
def test_non_positive_size_fails(tt, sizes):
    with pytest.raises(ValueError, match="positive"):
        mirror.reference(tt, *sizes)


def test_non_positive_tail_width_fails(point, tt):
    point["mt"]["w_um"] = 0.0
    with pytest.raises(ValueError, match="positive"):
        mirror.tail_ma(point, tt, 1.3)


def test_table_error_passes_through(committed_point, tt):
    with pytest.raises(tables.TableError):
        mirror.tail_ma(committed_point, dataclasses.replace(tt, process="nokit"), 1.3)
    with pytest.raises(tables.TableError):
        mirror.tail_ma(committed_point, tt, 9.0)
