import importlib.util
import math
from pathlib import Path

import pytest

from fatcasc import spice
from fatcasc.equations import amp

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("op_points_rx_amp", ROOT / "studies" / "op_points_rx_amp.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

pytestmark = pytest.mark.slow

# HAND BANDS AT TT
# ngspice reads a tail of 6.813 mA against 6.628 mA by hand, because MT sits at a higher VDS than MR. VCC - VB2
# reads 0.163 V against 0.160 V by hand, from the string and the catchers' divider, because the base currents of
# both pairs also flow in RS1. VBE2 at the terminals reads 0.884 V, 8 mV above the hand figure, and the inner
# [vbe] of 0.852 V would be 24 mV below.
VT_V = 0.02585  # kT/q at 27 C
VBE_NPN_MA = 0.4  # per emitter, where amp.VBE_NPN holds
TAIL_BAND = 0.06
VCC_VB2_BAND = 0.08
RL_BAND = 0.02
VBE2_BAND_V = 0.015


@pytest.fixture(scope="module")
def figures(tmp_path_factory, committed_point, tt):
    return study.corner_figures(tt, committed_point, tmp_path_factory.mktemp("op_points_tt"))


def test_tail_against_the_mirror(figures, committed_point, tt):
    assert figures["tail_ma"] == pytest.approx(amp.tail_ma(committed_point, vcc=tt.vdd), rel=TAIL_BAND)


def test_vcc_minus_vb2_is_the_drop_on_rs1(figures, committed_point, tt):
    carried = amp.string_ma(committed_point, vcc=tt.vdd) + amp.divider_ma(committed_point, vcc=tt.vdd)
    hand = amp.rppd_ohm(**committed_point["rs1"]) * carried * 1e-3
    assert figures["vcc_vb2_v"] == pytest.approx(hand, rel=VCC_VB2_BAND)


def test_rl_against_hand(figures, committed_point):
    assert figures["rl_ohm"] == pytest.approx(amp.rppd_ohm(**committed_point["rl"]), rel=RL_BAND)


def test_ic1_is_half_the_tail(figures):
    assert figures["ic1_ma"] == pytest.approx(figures["tail_ma"] / 2, rel=1e-3)


def test_vbe2_at_the_terminals(figures, committed_point, tt):
    per_emitter_ma = amp.tail_ma(committed_point, vcc=tt.vdd) / 2 / committed_point["q2"]["nx"]
    hand = amp.VBE_NPN + VT_V * math.log(per_emitter_ma / VBE_NPN_MA)
    assert figures["vbe2_v"] == pytest.approx(hand, abs=VBE2_BAND_V)


def test_missing_column_raises(monkeypatch, committed_point, tt, tmp_path):
    printed = {name: 1.0 for name in study.COLUMNS if name != "vbe2_v"}
    monkeypatch.setattr(study.spice, "run", lambda *arguments, **options: spice.Result(printed, "", tmp_path))
    with pytest.raises(spice.SpiceError, match="printed no vbe2_v"):
        study.corner_figures(tt, committed_point, tmp_path)
