import pytest

from fatcasc import kit, spice
from fatcasc.equations import amp
from fatcasc.netlist import rx_amp

pytestmark = pytest.mark.slow

RESISTORS = ("rb", "rl", "rt", "rref", "rs1", "rs2", "rs3")
PROBE_V = 0.1  # small, to stay in the low-field part of the r3_cmc model


@pytest.fixture(scope="module")
def icc_ma(tmp_path_factory, committed_point, tt):
    folder = tmp_path_factory.mktemp("op_tt")
    cell = folder / "rx_amp.spice"
    cell.write_text(rx_amp.subcircuit(committed_point))
    return spice.run(tt, spice.deck_body(kit.ROOT / "benches" / "op.sp"), [cell], folder / "run").figures["icc_ma"]


@pytest.fixture(scope="module")
def rppd_ohm(tmp_path_factory, committed_point, tt):
    lines = []
    for name in RESISTORS:
        group = committed_point[name]
        lines += [f"V{name} top_{name} 0 {PROBE_V}",
                  f"X{name} top_{name} 0 0 rppd w={group['w_um']}u l={group['l_um']}u b=0 m=1"]
    lines += [".control", "op"]
    lines += [f"let r_{name} = -{PROBE_V}/i(v{name})" for name in RESISTORS]
    lines += ["print " + " ".join(f"r_{name}" for name in RESISTORS), ".endc"]
    figures = spice.run(tt, "\n".join(lines), [], tmp_path_factory.mktemp("rppd_tt")).figures
    return {name: figures[f"r_{name}"] for name in RESISTORS}


# SUPPLY CURRENT
def test_supply_current_hand_within_10_percent(icc_ma, committed_point, tt):
    assert amp.supply_current_ma(committed_point, vcc=tt.vdd) == pytest.approx(icc_ma, rel=0.10)


def test_supply_band_catches_doubled_tail(icc_ma, point, tt):
    point["mt"]["w_um"] *= 2
    assert amp.supply_current_ma(point, vcc=tt.vdd) != pytest.approx(icc_ma, rel=0.10)


# RPPD
@pytest.mark.parametrize("name", RESISTORS)
def test_rppd_hand_within_2_percent(rppd_ohm, committed_point, name):
    assert amp.rppd_ohm(**committed_point[name]) == pytest.approx(rppd_ohm[name], rel=0.02)
