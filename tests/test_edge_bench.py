import re

import pytest

import spice_values
from fatcasc import kit

pytestmark = pytest.mark.slow

CASE = kit.ROOT / "tests" / "cases" / "edge_amp.spice"
BENCH = kit.ROOT / "benches" / "edge.sp"
FIGURES = ("vce_edge_v", "vcb_edge_v", "veb_edge_v")
ECHO = re.compile(r"^baseline (\S+) V, sign (\S+): vce (\S+) vcb (\S+) veb (\S+)$", re.M)

# BENCH
PEAK = 0.4  # the step at the pins
LEVELS = (0, 0.1, 0.2, 0.3, 0.325, 0.35, 0.375, 0.4)
SIGNS = (1, -1)
VCE = [("xp", "tail"), ("xn", "tail"), ("outn", "xp"), ("outp", "xn"), ("vb2", "vde"), ("b2p", "xp"), ("b2n", "xn"),
       ("vk", "tail")]
VCB = [("xp", "inp"), ("xn", "inn"), ("outn", "b2p"), ("outp", "b2n"), ("xp", "vk"), ("xn", "vk"), ("vb2", "vde"),
       ("b2p", "xp"), ("b2n", "xn"), ("vk", "tail")]
VEB = [("tail", "inp"), ("tail", "inn"), ("xp", "b2p"), ("xn", "b2n"), ("vde", "vb2"), ("tail", "vk")]


def bench_cases(levels=LEVELS, signs=SIGNS, step=PEAK, direction=-1, from_zero=False):
    """(level, sign, held, end) of each run in the bench's order: the pins' difference held from the operating
    point, and where the step leaves it. The arguments give a bench with one mistake."""
    cases = []
    for sign in signs:
        for level in levels:
            held = 0 if from_zero else sign * level
            cases.append((level, sign, held, held + direction * sign * step))
    return cases


# STAND-IN
# In edge_amp the pins sit at 2 V +/- u/2. uh is u held from the operating point and ul is u 1.5 ns late. The P
# side answers a falling edge, fall = max(uh - u, 0), and the N side a rising one, rise = max(u - uh, 0), each
# scaled by its weight wp or wn. TAIL = 2.5 + (wp fall + wn rise)/2, XP = 3.4 + wp (uh - u - |uh - 0.375|),
# OUTN = XP + 1 + wp (2 uh - ul)/2, B2P = XP + 0.8 + lift (0.6 + wp (2 uh - ul)/2),
# VK = 2.2 - lift (1.2 + (wp fall + wn rise)/2 + |uh|/2), VB2 = 2.8 and VDE = 2, with the N side mirrored.
# So Q2 grows with the baseline and with the late step, Q1's collector-base junction peaks at a 375 mV baseline,
# and Q1's reverse emitter-base voltage grows with the step and falls with the baseline. With lift=1 the clamps
# DQ2 take over from Q2 and the catchers from Q1.
SETTINGS = {
    "p_leads": {"weight_p": 1.1, "weight_n": 1},
    "n_leads": {"weight_p": 1, "weight_n": 1.1},
    "p_lifted": {"weight_p": 1.1, "weight_n": 1, "lift": 1},
    "n_lifted": {"weight_p": 1, "weight_n": 1.1, "lift": 1},
}
LEAD = 1.1  # the leading side's weight
LEADING_SIGN = {"p_leads": 1, "n_leads": -1, "p_lifted": 1, "n_lifted": -1}

# Each figure with the baseline that sets it
PLAIN_FIGURES = {
    "vce_edge_v": (1 + LEAD * (0.4 + PEAK) / 2, 0.4),  # Q2 from the settled end, OUTN - XP after the late step
    "vcb_edge_v": (3.4 + LEAD * PEAK - (2 + (0.375 - PEAK) / 2), 0.375),  # Q1, XP - INP
    "veb_edge_v": (2.5 + LEAD * PEAK / 2 - (2 - PEAK / 2), 0),  # Q1 from 0 V, TAIL - INP with INP half a step low
}
LIFTED_FIGURES = {
    "vce_edge_v": (1.4 + LEAD * (0.4 + PEAK) / 2, 0.4),  # DQ2, B2P - XP
    "vcb_edge_v": (3.4 + LEAD * PEAK - (1 - LEAD * PEAK / 2 - 0.375 / 2), 0.375),  # the catcher, XP - VK
    "veb_edge_v": (2.5 + LEAD * PEAK / 2 - (1 - LEAD * PEAK / 2 - 0.4 / 2), 0.4),  # the catchers, TAIL - VK
}


def set_levels(setting):
    return LIFTED_FIGURES if SETTINGS[setting].get("lift") else PLAIN_FIGURES


def nets(u, held, late, weight_p, weight_n, lift=0):
    """Every net of edge_amp at the pins' difference u, its held baseline and its late copy."""
    fall, rise = max(held - u, 0), max(u - held, 0)
    net = {"inp": 2 + u / 2, "inn": 2 - u / 2, "vb2": 2.8, "vde": 2.0}
    net["tail"] = 2.5 + (weight_p * fall + weight_n * rise) / 2
    net["xp"] = 3.4 + weight_p * (held - u - abs(held - 0.375))
    net["xn"] = 3.4 + weight_n * (u - held - abs(held + 0.375))
    net["outn"] = net["xp"] + 1 + weight_p * (2 * held - late) / 2
    net["outp"] = net["xn"] + 1 + weight_n * (late - 2 * held) / 2
    net["b2p"] = net["xp"] + 0.8 + lift * (0.6 + weight_p * (2 * held - late) / 2)
    net["b2n"] = net["xn"] + 0.8 + lift * (0.6 + weight_n * (late - 2 * held) / 2)
    net["vk"] = 2.2 - lift * (1.2 + (weight_p * fall + weight_n * rise) / 2 + abs(held) / 2)
    return net


def hand_case(held, end, late=True, **setting):
    """The three figures of one run. Every net is linear in u and ul along the step and along its late copy, so
    each pair is greatest in the held state, after the step or after the late step."""
    states = [(held, held, held), (end, held, held)] + ([(end, held, end)] if late else [])
    found = [nets(*state, **setting) for state in states]
    return {name: max(net[high] - net[low] for net in found for high, low in pairs)
            for name, pairs in zip(FIGURES, (VCE, VCB, VEB))}


def hand_figures(cases, late=True, **setting):
    runs = [hand_case(held, end, late, **setting) for _, _, held, end in cases]
    return {name: max(run[name] for run in runs) for name in FIGURES}


# MISTAKES THAT THE STAND-IN SHOWS
MISTAKES = {
    "settled_end_left_out": {"levels": LEVELS[:-1]},
    "375_mv_left_out": {"levels": LEVELS[:-2] + LEVELS[-1:]},
    "0_mv_left_out": {"levels": LEVELS[1:]},
    "falling_edges_only": {"signs": (1,)},
    "rising_edges_only": {"signs": (-1,)},
    "step_300_mv": {"step": 0.3},
    "step_500_mv": {"step": 0.5},
    "step_towards_the_same_sign": {"direction": 1},
    "step_from_0_v": {"from_zero": True},
    "run_ends_before_the_late_step": {"late": False},
}


@pytest.fixture(scope="module")
def ran(tmp_path_factory, tt):
    return spice_values.stand_in_runs(tmp_path_factory, tt, BENCH, CASE, SETTINGS)


def echoed(log):
    return [(float(level), int(sign), {name: float(value) for name, value in zip(FIGURES, values)})
            for level, sign, *values in ECHO.findall(log)]


# HAND FIGURES
@pytest.mark.parametrize("setting", sorted(SETTINGS))
def test_hand_figures_are_the_set_levels(setting):
    figures = hand_figures(bench_cases(), **SETTINGS[setting])
    assert figures == {name: pytest.approx(value, abs=1e-9) for name, (value, _) in set_levels(setting).items()}


@pytest.mark.parametrize("setting", sorted(SETTINGS))
def test_hand_worst_comes_from_one_named_case(setting):
    """The named case leads each figure by at least 5 mV, so the figure tells which case the bench ran."""
    runs = {(level, sign): hand_case(held, end, **SETTINGS[setting]) for level, sign, held, end in bench_cases()}
    for name, (value, level) in set_levels(setting).items():
        others = [run[name] for case, run in runs.items() if case != (level, LEADING_SIGN[setting])]
        assert runs[level, LEADING_SIGN[setting]][name] == pytest.approx(value, abs=1e-9)
        assert max(others) < value - 0.005, name


@pytest.mark.parametrize("mistake", sorted(MISTAKES))
def test_bench_mistake_reads_another_figure(mistake):
    """Each mistake moves at least one figure by 5 mV or more in at least one setting."""
    arguments = dict(MISTAKES[mistake])
    late = arguments.pop("late", True)
    shifts = []
    for setting in SETTINGS.values():
        right = hand_figures(bench_cases(), **setting)
        wrong = hand_figures(bench_cases(**arguments), late, **setting)
        shifts += [abs(wrong[name] - right[name]) for name in FIGURES]
    assert max(shifts) > 0.005


# BENCH ON THE STAND-IN
def test_edge_prints_exactly_its_figures(ran):
    assert sorted(ran("p_leads").figures) == sorted(FIGURES)


@pytest.mark.parametrize("setting, name", [(setting, name) for setting in SETTINGS for name in FIGURES])
def test_edge_figure_on_set_levels(ran, setting, name):
    value, _ = set_levels(setting)[name]
    assert ran(setting).figures[name] == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("setting", sorted(SETTINGS))
def test_edge_echoes_every_case_on_set_levels(ran, setting):
    found = echoed(ran(setting).log)
    cases = bench_cases()
    assert [(level, sign) for level, sign, _ in found] == [(level, sign) for level, sign, _, _ in cases]
    for (level, sign, figures), (_, _, held, end) in zip(found, cases):
        hand = hand_case(held, end, **SETTINGS[setting])
        assert figures == {name: pytest.approx(hand[name], abs=1e-3) for name in FIGURES}, (level, sign)


# BROKEN INPUTS
@pytest.mark.parametrize("target, old, new, reason", [
    pytest.param("bench", "vecmax(v(xdut.tail)-v(xdut.vk))", "vecmax(v(xdut.tail)-v(xdut.vq))", "xdut.vq",
                 id="bench_node"),
    pytest.param("bench", "print vce_edge_v vcb_edge_v veb_edge_v", "print vce_edge_v vcb_edge_v veb_top_v",
                 "veb_top_v", id="printed_vector"),
    pytest.param("case", "BVK VK VSS V", "* BVK VK VSS V", "xdut.vk", id="stand_in_without_vk"),
    # ngspice reads an expression with a closing parenthesis too many without an error, so one is taken away.
    pytest.param("case", "abs(v(uh) - 0.375))\n", "abs(v(uh) - 0.375)\n", "fatal error in ngspice", id="garbled_line"),
])
def test_broken_edge_run_raises(tmp_path, tt, target, old, new, reason):
    assert reason in spice_values.broken_run_log(tmp_path, tt, BENCH, CASE, target, old, new)
