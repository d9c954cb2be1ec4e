import math
import os
import socket
import subprocess
import sys

import optuna
import pytest

from fatcasc import cli, kit, optimise, spice
from fatcasc.equations import amp
from fatcasc.netlist import rx_amp

CASES = kit.ROOT / "tests" / "cases"
ROWS = optimise.rows(optimise.BLOCKS["rx_amp"].configuration)
BY_NAME = {row.name: row for row in ROWS}
CI_CORNERS = ["tt", "slow_hot"]
CI_TRIALS = 4
# The skewed figure in ngspice against the equation: the band of each part alone in tests/test_amp_psrr_noise.py,
# 2 dB, a factor of 1.26 in the supply gain
PSRR_DB = 2.0


def quiet(*_):
    pass


# LEAST MARGIN
def test_margin_is_normalised_to_the_limit():
    assert optimise.margin(12.0, BY_NAME["gain"]) == pytest.approx(0.2)
    assert optimise.margin(1.33, BY_NAME["vce"]) == pytest.approx(0.05)


@pytest.mark.parametrize("name", sorted(BY_NAME))
def test_just_past_each_limit_is_a_miss(name):
    row = BY_NAME[name]
    step = 1e-6 * abs(row.limit)
    past, inside = (row.limit - step, row.limit + step) if row.sense == "min" else (row.limit + step, row.limit - step)
    assert optimise.margin(past, row) < 0
    assert optimise.margin(inside, row) > 0


@pytest.mark.parametrize("order", [0, 1], ids=["gain_first", "vce_first"])
def test_least_margin_in_both_orders(order):
    entries = [(("gain", "tt"), 11.0), (("vce", "slow_cold_high"), 1.35)]
    values = dict(entries if order == 0 else entries[::-1])
    least, name, corner = optimise.least_margin(values, BY_NAME)
    assert (name, corner) == ("vce", "slow_cold_high")
    assert least == pytest.approx(0.05 / 1.4)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, True, "1.2"], ids=["nan", "inf", "none", "bool", "text"])
def test_broken_figure_fails_the_trial(value):
    with pytest.raises(optimise.TrialFailed, match="no finite figure"):
        optimise.least_margin({("gain", "tt"): 12.0, ("vce", "tt"): value}, BY_NAME)


def test_no_figures_fail_the_trial():
    with pytest.raises(optimise.TrialFailed, match="no figures"):
        optimise.least_margin({}, BY_NAME)


def test_a_missed_row_scores_below_every_met_one():
    dearest = {"supply_current": 1.0, "area": 1.0, "coupling": 1.0}
    cheapest = {"supply_current": 0.0, "area": 0.0, "coupling": 0.0}
    assert optimise.score(-1e-6, cheapest) < optimise.score(0.0, dearest)
    assert optimise.score(0.05, dearest) < optimise.score(0.05, cheapest)
    assert optimise.score(0.02, cheapest) < optimise.score(0.03, dearest)


# SEARCH SPACE
def test_space_holds_the_committed_point(committed_point):
    variables = optimise.load_space(optimise.BLOCKS["rx_amp"].space, rx_amp.FIELDS)
    values = optimise.values_of(committed_point, variables)
    assert values is not None
    assert optimise.point_of(committed_point, variables, values) == committed_point


@pytest.mark.parametrize("case, message", [
    pytest.param("space_rl_past_bound", "outside 0.5 to 200.0 of rl.l_um", id="rl_past_bound"),
    pytest.param("space_low_above_high", "not below high", id="low_above_high"),
    pytest.param("space_bound_text", "is not a finite number", id="bound_text"),
    pytest.param("space_coupling_below_floor", "below the 21 fF", id="coupling_below_floor"),
    pytest.param("space_nx_off_table", "leaves the tables", id="nx_off_table"),
    pytest.param("space_step_uneven", "does not divide", id="step_uneven"),
])
def test_garbled_space_fails_and_writes_nothing(monkeypatch, tmp_path, case, message):
    entry = optimise.BLOCKS["rx_amp"]
    monkeypatch.setitem(optimise.BLOCKS, "rx_amp", optimise.Block(entry.name, entry.netlister, CASES / f"{case}.toml",
                                                                  entry.configuration, entry.design))
    output = tmp_path / "size"
    with pytest.raises(optimise.SizeError, match=message):
        optimise.size("rx_amp", 1, 1, output=output, say=quiet)
    assert not output.exists()


@pytest.mark.parametrize("url", ["nokit://nowhere/study", "sqlite:////nonexistent/folder/study.db"],
                         ids=["unknown_dialect", "missing_folder"])
def test_unopened_storage_fails_and_writes_nothing(tmp_path, capsys, url):
    output = tmp_path / "size"
    status = cli.main(["size", "rx_amp", "--trials", "1", "--seed", "1", "--storage", url, "--output", str(output)])
    assert status == 2
    assert f"the storage {url} cannot be opened" in capsys.readouterr().err
    assert not output.exists()


# SCREEN
def test_screen_prunes_a_single_emitter_cascode_for_current_per_emitter(point):
    point["q2"]["nx"] = 1
    _, pruned = optimise.screen(point, kit.corners("rx_amp"), BY_NAME)
    assert pruned is not None
    assert pruned[1] == "ic_density"
    assert pruned[0] < -optimise.SCREEN_MARGIN


def test_screen_passes_the_committed_point(committed_point):
    screened, pruned = optimise.screen(committed_point, kit.corners("rx_amp"), BY_NAME)
    assert pruned is None
    assert {corner for _, corner in screened} == {corner.name for corner in kit.corners("rx_amp")}


def test_screen_prunes_the_edge_row_on_the_whole_tail_bound(monkeypatch, committed_point):
    def unused(*arguments, **options):
        raise AssertionError("the screen asked for amp.edge_vce")

    monkeypatch.setattr(amp, "edge_vce", unused)
    corners = kit.corners("rx_amp")
    screened, pruned = optimise.screen(committed_point, corners, BY_NAME)
    assert pruned is None
    for corner in corners:
        bound = amp.peak_vce2(committed_point, corner)["vce2_whole_tail_v"]
        assert screened["vce_edge", corner.name] == bound


# POOL
def pool_sizes(cpus, jobs):
    code = f"from fatcasc import spice; print(spice.Pool().size, spice.Pool({jobs}).size)"
    done = subprocess.run(["taskset", "-c", cpus, sys.executable, "-c", code], cwd=kit.ROOT, capture_output=True,
                          text=True, check=True)
    return tuple(int(word) for word in done.stdout.split())


@pytest.mark.skipif(len(os.sched_getaffinity(0)) < 2, reason="needs two CPUs to narrow the affinity set")
def test_pool_follows_the_affinity_set_and_jobs():
    first, second = sorted(os.sched_getaffinity(0))[:2]
    assert pool_sizes(f"{first}", 4) == (1, 1)
    assert pool_sizes(f"{first},{second}", 1) == (2, 1)
    assert pool_sizes(f"{first},{second}", 8) == (2, 2)


@pytest.mark.parametrize("jobs", [0, -1, True, 1.5])
def test_pool_refuses_a_broken_job_count(jobs):
    with pytest.raises(spice.SpiceError, match="jobs"):
        spice.Pool(jobs)


# RESUME
def cheap_evaluate(trial, base, variables, *_):
    values = {variable.name: optimise.suggest(trial, variable) for variable in variables}
    trial.set_user_attr("margin", 0.0)
    trial.set_user_attr("worst", "none")
    return values["rl_l_um"] - values["rb_l_um"], "stand-in"


def params_seen(study):
    return [tuple(sorted(trial.params.items())) for trial in study.get_trials(deepcopy=False) if trial.params]


def test_resumed_study_ends_at_the_count_and_repeats_nothing(monkeypatch, tmp_path):
    monkeypatch.setattr(optimise, "evaluate", cheap_evaluate)
    optimise.size("rx_amp", 4, 7, output=tmp_path, say=quiet)
    lines = []
    study = optimise.size("rx_amp", 12, 7, output=tmp_path, say=lines.append)
    trials = study.get_trials(deepcopy=False)
    assert len(trials) == 12
    assert len(set(params_seen(study))) == 12
    assert lines[0].startswith("resumed study rx_amp at trial 4 of 12")
    assert study.user_attrs["resumes"] == [{"at_trial": 4, "sampler_seed": optimise.sampler_seed(7, 4),
                                            "marked_failed": []}]


def test_resume_fails_a_trial_left_running_by_a_stopped_process(monkeypatch, tmp_path):
    monkeypatch.setattr(optimise, "evaluate", cheap_evaluate)
    study = optimise.size("rx_amp", 2, 3, output=tmp_path, say=quiet)
    stopped = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    left = study.ask()
    left.set_user_attr("host", socket.gethostname())
    left.set_user_attr("pid", int(stopped.stdout))
    study = optimise.size("rx_amp", 5, 3, output=tmp_path, say=quiet)
    trials = study.get_trials(deepcopy=False)
    assert len(trials) == 5
    assert trials[2].state == optuna.trial.TrialState.FAIL
    assert trials[2].user_attrs["reason"] == optimise.STALE_REASON
    assert study.user_attrs["resumes"][0]["marked_failed"] == [2]


def test_resume_with_another_seed_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(optimise, "evaluate", cheap_evaluate)
    optimise.size("rx_amp", 1, 3, output=tmp_path, say=quiet)
    with pytest.raises(optimise.SizeError, match="with seed 3"):
        optimise.size("rx_amp", 2, 4, output=tmp_path, say=quiet)


# STUDIES IN NGSPICE
@pytest.mark.slow
def test_short_study_completes_a_trial(tmp_path):
    lines = []
    study = optimise.size("rx_amp", CI_TRIALS, 1, corner_names=CI_CORNERS, output=tmp_path, say=lines.append)
    states = [trial.state for trial in study.get_trials(deepcopy=False)]
    assert len(states) == CI_TRIALS
    assert optuna.trial.TrialState.COMPLETE in states
    assert len(lines) == CI_TRIALS + 1
    result = optimise.write_results(study, "rx_amp", tmp_path, say=quiet)
    point = rx_amp.read(result)
    assert result.read_text().startswith("# generated by fatcasc size rx_amp")
    assert point["cell"] == "rx_amp"
    assert (tmp_path / "rx_amp_trials.csv").read_text().count("\n") == CI_TRIALS + 1


@pytest.mark.slow
@pytest.mark.parametrize("deck, message", [("op_garbled", "op at tt: ngspice failed"),
                                           ("op_silent", "op at tt printed no icc_ma")], ids=["garbled", "silent"])
def test_failed_bench_fails_the_trial(tmp_path, deck, message):
    study = optimise.size("rx_amp", 1, 1, corner_names=["tt"], output=tmp_path, say=quiet,
                          decks={"op": CASES / f"{deck}.sp"})
    trial = study.get_trials(deepcopy=False)[0]
    assert trial.state == optuna.trial.TrialState.FAIL
    assert trial.value is None
    assert message in trial.user_attrs["reason"]
    with pytest.raises(optimise.SizeError, match="no completed trial"):
        optimise.best_trial(study)


def test_write_refuses_a_best_trial_that_misses_a_row(monkeypatch, tmp_path, committed_point):
    def missing(trial, base, variables, *_):
        for variable in variables:
            optimise.suggest(trial, variable)
        trial.set_user_attr("margin", -0.01)
        trial.set_user_attr("worst", "bandwidth at slow_hot")
        return -0.01, "stand-in"

    monkeypatch.setattr(optimise, "evaluate", missing)
    design = tmp_path / "rx_amp.toml"
    design.write_text((kit.ROOT / "designs" / "rx_amp.toml").read_text())
    entry = optimise.BLOCKS["rx_amp"]
    monkeypatch.setitem(optimise.BLOCKS, "rx_amp", optimise.Block(entry.name, entry.netlister, entry.space,
                                                                  entry.configuration, design))
    before = design.read_text()
    study = optimise.size("rx_amp", 1, 1, output=tmp_path / "size", say=quiet)
    with pytest.raises(optimise.SizeError, match="misses bandwidth at slow_hot"):
        optimise.write_results(study, "rx_amp", tmp_path / "size", write=True, say=quiet)
    assert design.read_text() == before
    assert rx_amp.read(tmp_path / "size" / "rx_amp.toml") == committed_point


# SKEWED SUPPLY REJECTION
def test_skewed_parts_move_each_part_by_its_sigmas(committed_point):
    parts, area = amp.skewed_parts(committed_point, -1, 3.0)
    load, coupling = committed_point["rl"], committed_point["cc"]
    moved = amp.rppd_ohm(load["w_um"], parts["RLP"]["l_um"]) / amp.rppd_ohm(load["w_um"], load["l_um"]) - 1
    assert moved == pytest.approx(-3 * amp.rppd_sigma(load["w_um"], load["l_um"]), rel=1e-4)
    assert parts["CCP"]["w_um"] / coupling["w_um"] - 1 == pytest.approx(-3 * amp.cmim_sigma(5.0, 5.0), rel=1e-4)
    assert area == pytest.approx(0.7)


@pytest.mark.slow
def test_recheck_psrr_against_the_skewed_equation(tmp_path, committed_point, tt):
    with spice.Pool(2) as pool:
        found = optimise.recheck(committed_point, [tt], [BY_NAME["psrr"]], pool, tmp_path,
                                 optimise.BLOCKS["rx_amp"].configuration, rx_amp)
    _, hand = amp.psrr_db(committed_point, tt)
    assert found["psrr", "tt"] == pytest.approx(hand, abs=PSRR_DB)


def test_skew_changes_only_rlp_and_ccp(committed_point):
    parts, _ = amp.skewed_parts(committed_point, 1, 3.0)
    plain = rx_amp.subcircuit(committed_point).splitlines()
    skewed = rx_amp.subcircuit(committed_point, skew=parts).splitlines()
    changed = [line.split()[0] for line, other in zip(plain, skewed) if line != other]
    assert changed == ["XCCP", "XRLP"]
    with pytest.raises(ValueError, match="can be skewed"):
        rx_amp.subcircuit(committed_point, skew={"RLN": {"l_um": 1.7}})


def test_q1p_area_needs_a_control_block():
    body = "Vcc vcc 0 3.3\n.control\nop\n.endc"
    assert optimise.q1p_area(body, 1.3).splitlines()[2] == "alter @q.xdut.xq1p.qnpn13g2[area] = 1.3"
    with pytest.raises(optimise.TrialFailed, match="no .control block"):
        optimise.q1p_area(body.replace(".control\n", ""), 1.3)
