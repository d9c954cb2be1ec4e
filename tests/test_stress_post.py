import importlib.util
import re

import pytest

from fatcasc import kit, spice
from fatcasc.netlist import rx_amp


def load_post():
    spec = importlib.util.spec_from_file_location("stress_post", kit.ROOT / "benches" / "stress_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


# Catchers and clamps are off at held DC and read about zero.
OFF = {"qkp": 1.4e-3, "qkn": 1.4e-3, "dqd": 0.0, "dq2p": -2e-12, "dq2n": 3e-12, "dqk": 0.0}


def stress_log(q1p, q1n, q2p, q2n, qd, **others):
    figures = {"q1p": q1p, "q1n": q1n, "q2p": q2p, "q2n": q2n, "qd": qd} | OFF | others
    lines = ["vce_max_v = 1.1392200000e+00", "vcb_max_v = 3.7638400000e-01"]
    lines += [f"ic_{name}_ma = {value:.10e}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def schematic(point, q1, q2):
    point["q1"]["nx"], point["q2"]["nx"] = q1, q2
    return rx_amp.subcircuit(point)


def run_main(monkeypatch, tmp_path, log, netlist):
    for name, text in (("run.log", log), ("rx_amp.spice", netlist)):
        if text is not None:
            (tmp_path / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("STRESS_SCHEMATIC", str(tmp_path / "rx_amp.spice"))
    return post.main()


# WORST PICK
# Nx differs between the pairs, so the device with the largest current is never the worst per emitter.
@pytest.mark.parametrize("q1, q2, currents, device, worst", [
    (2, 6, (5.0, 4.0, 9.0, 8.0, 0.4), "q1p", 2.5),
    (8, 3, (6.6, 6.4, 6.2, 6.0, 0.4), "q2p", 6.2 / 3),
    (8, 3, (6.4, 6.6, 6.0, 6.2, 0.4), "q2n", 6.2 / 3),
    (2, 6, (4.0, 5.0, 8.0, 9.0, 0.4), "q1n", 2.5),
])
def test_worst_pick(point, q1, q2, currents, device, worst):
    value, found = post.per_emitter(stress_log(*currents), schematic(point, q1, q2))
    assert (found, value) == (device, pytest.approx(worst))


def test_figure_just_past_limit_is_printed(monkeypatch, tmp_path, capsys, point):
    log = stress_log(6.6, 6.4, 10.5003, 6.0, 0.4)
    code = run_main(monkeypatch, tmp_path, log, schematic(point, 8, 3))
    assert (code, spice.figures(capsys.readouterr().out)) == (0, {"ic_per_nx_ma": pytest.approx(3.5001)})


# BAD RUNS
GOOD = stress_log(6.6, 6.4, 6.2, 6.0, 0.4)
NO_HBT = ".subckt rx_amp VCC VSS INP INN OUTP OUTN\nXRLP VCC OUTP VSS rppd w=8u l=1.6u b=0 m=1\n.ends rx_amp\n"

BAD_RUNS = {
    "missing_current": (GOOD.replace("ic_qd_ma", "ic_qd_v"), (8, 3), r"no current for \['qd'\]"),
    "extra_current": (GOOD + "ic_q3p_ma = 1.0e+00\n", (8, 3), r"no device for \['q3p'\]"),
    "empty_log": ("", (8, 3), "no collector current"),
    "garbled_number": (GOOD.replace("6.2000000000e+00", "6.2.0e+00"), (8, 3), "garbled current: ic_q2p_ma"),
    "nan": (GOOD.replace("6.2000000000e+00", "nan"), (8, 3), "not a number: ic_q2p_ma"),
    "negative_nan": (GOOD.replace("6.2000000000e+00", "-nan"), (8, 3), "not a number: ic_q2p_ma"),
    "all_currents_unread": (stress_log(-1000, -1000, -1000, -1000, -1000), (8, 3), "never read: ic_q1p_ma"),
    "one_current_unread": (stress_log(6.6, 6.4, 6.2, 6.0, -1000), (8, 3), "never read: ic_qd_ma"),
    "clamp_unread": (stress_log(6.6, 6.4, 6.2, 6.0, 0.4, dq2n=-1000), (8, 3), "never read: ic_dq2n_ma"),
    "just_past_unread": (stress_log(6.6, 6.4, -100.0, 6.0, 0.4), (8, 3), "never read: ic_q2p_ma"),
    "no_npn13G2": (GOOD, None, "no npn13G2"),
    "nx_suffix": (GOOD, ("8x", 3), "xq1p has Nx=8x, which is not a whole number"),
    "nx_fraction": (GOOD, (8, 3.5), "xq2p has Nx=3.5, which is not a whole number"),
    "nx_zero": (GOOD, (8, 0), "xq2p has Nx=0, fewer than one emitter"),
    "nx_missing": (GOOD, (8, None), "xq2p has no Nx"),
}


def bad_schematic(point, counts):
    if counts is None:
        return NO_HBT
    text = schematic(point, *counts)
    return text.replace(" Nx=None", "")


@pytest.mark.parametrize("case", sorted(BAD_RUNS))
def test_bad_run_raises(point, case):
    log, counts, message = BAD_RUNS[case]
    with pytest.raises(post.PostError, match=message):
        post.per_emitter(log, bad_schematic(point, counts))


@pytest.mark.parametrize("case", sorted(BAD_RUNS))
def test_bad_run_prints_no_figure(monkeypatch, tmp_path, capsys, point, case):
    log, counts, message = BAD_RUNS[case]
    code = run_main(monkeypatch, tmp_path, log, bad_schematic(point, counts))
    printed = capsys.readouterr()
    assert (code, "ic_per_nx_ma" in printed.out) == (1, False)
    assert re.search(rf"stress_post: error: .*{message}", printed.err)


def test_off_devices_near_zero_are_read(point):
    log = stress_log(6.6, 6.4, 6.2, 6.0, 0.4, dqk=-99.9e-9, qkp=0.0)
    assert post.per_emitter(log, schematic(point, 8, 3)) == (pytest.approx(6.2 / 3), "q2p")


def test_current_just_inside_unread_is_read(point):
    log = stress_log(6.6, 6.4, 6.2, 6.0, 0.4, dqk=-99.9)
    assert post.currents(log)["dqk"] == pytest.approx(-99.9)


# MISSING FILES
@pytest.mark.parametrize("missing", ["run.log", "rx_amp.spice"])
def test_missing_file_prints_no_figure(monkeypatch, tmp_path, capsys, point, missing):
    log = None if missing == "run.log" else GOOD
    netlist = None if missing == "rx_amp.spice" else schematic(point, 8, 3)
    code = run_main(monkeypatch, tmp_path, log, netlist)
    printed = capsys.readouterr()
    assert (code, printed.out) == (1, "")
    assert re.search(rf"stress_post: error: .*{re.escape(missing)}", printed.err)
