import importlib.util
from pathlib import Path

import pytest

from fatcasc import spice
from fatcasc.equations import amp

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("self_heating_rx_amp", ROOT / "studies" / "self_heating_rx_amp.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

# BIAS OF THE SECOND SIMULATION
# The kit's five-terminal npn13G2_5t brings out the thermal node, whose voltage is the rise in K.
BIAS = {"vc": 2.1, "vb": 0.9, "nx": 3}
POWERS = {"p1_quiet_mw": 3.1, "p2_quiet_mw": 2.9, "p1_held_mw": 5.2, "p2_held_mw": 4.9}


@pytest.mark.slow
def test_rth_against_the_thermal_node(tmp_path, tt):
    lines = [f"Vc c 0 {BIAS['vc']}", f"Vb b 0 {BIAS['vb']}",
             f"Xq c b 0 0 t npn13G2_5t Nx={BIAS['nx']} le=900n we=70n",
             ".control", "op", "let rise_k = v(t)",
             f"let power_w = -i(vc)*{BIAS['vc']} - i(vb)*{BIAS['vb']}", "print rise_k power_w", ".endc"]
    figures = spice.run(tt, "\n".join(lines), [], tmp_path).figures
    assert figures["power_w"] > 5e-3
    assert amp.rth_k_per_w(BIAS["nx"]) * figures["power_w"] == pytest.approx(figures["rise_k"], rel=0.01)


def test_rth_needs_an_emitter():
    with pytest.raises(ValueError, match="at least one emitter"):
        amp.rth_k_per_w(0)


@pytest.mark.parametrize("q1, q2", [(8, 3), (3, 8)])
def test_each_device_takes_its_own_rth(point, q1, q2):
    point["q1"]["nx"], point["q2"]["nx"] = q1, q2
    rises = study.rises_k(point, POWERS)
    assert rises["p1_held_k"] == pytest.approx(5.2e-3 * amp.rth_k_per_w(q1))
    assert rises["p2_quiet_k"] == pytest.approx(2.9e-3 * amp.rth_k_per_w(q2))


def test_missing_power_raises(point):
    powers = {name: value for name, value in POWERS.items() if name != "p2_held_mw"}
    with pytest.raises(study.StudyError, match="p2_held_mw"):
        study.rises_k(point, powers)


def test_breakdown_needs_every_figure(monkeypatch, tt, tmp_path):
    printed = {"vce_max_v": 1.1, "vce_edge_v": 1.2, "veb_max_v": 0.9}  # the edge bench lacks veb_edge_v
    monkeypatch.setattr(study.spice, "run", lambda *arguments, **options: spice.Result(printed, "", tmp_path))
    with pytest.raises(spice.SpiceError, match="printed no veb_edge_v"):
        study.breakdown(tt, tmp_path)
