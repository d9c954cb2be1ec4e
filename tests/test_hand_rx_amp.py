import pytest

from fatcasc import kit, spice
from fatcasc.equations import amp
from fatcasc.netlist import rx_amp

pytestmark = pytest.mark.slow

RESISTORS = ("rb", "rl", "rt", "rref", "rs1", "rs2", "rs3", "ri", "rk1", "rk2")
PROBE_V = 0.1  # small, to stay in the low-field part of the r3_cmc model

# BRANCH CURRENTS: PROBED DEVICE AND TOLERANCE
# At tt ngspice reads 0.3316, 6.825, 0.4399 and 0.1387 mA against 0.3314, 6.628, 0.4346 and 0.1442 mA by hand. In
# the reference a VGS of 1.062 V and an RREF 0.6 % below its hand value nearly cancel, and the band stays well below
# the 9 % that VBE in place of VGS adds. MT sits at 1.34 V of VDS against 1.06 V on MR, so the tail is 3 % above the
# mirror ratio. The string is probed in RS2, below the divider's tap on VB2, and reads 1 % high because it also
# feeds the base currents of Q1P and Q1N through RI. The divider reads 4 % below its hand value, which takes VB2
# at VCC rather than 0.17 V below it.
BRANCHES = {"reference": ("RREF", 0.03), "tail": ("MT", 0.06), "string": ("RS2", 0.08), "divider": ("RK2", 0.08)}


@pytest.fixture(scope="module")
def icc_ma(tmp_path_factory, committed_point, tt):
    folder = tmp_path_factory.mktemp("op_tt")
    cell = folder / "rx_amp.spice"
    cell.write_text(rx_amp.subcircuit(committed_point))
    return spice.run(tt, spice.deck_body(kit.ROOT / "benches" / "op.sp"), [cell], folder / "run").figures["icc_ma"]


def probed(text, device):
    """The subcircuit with the first node of X<device> fed through a zero-volt source V<device>."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] == f"X{device}":
            node, fields[1] = fields[1], f"{device}_PROBE"
            lines[index:index + 1] = [f"V{device} {node} {fields[1]} 0", " ".join(fields)]
            return "\n".join(lines) + "\n"
    raise ValueError(f"X{device} is not in the subcircuit")


@pytest.fixture(scope="module")
def branch_ma(tmp_path_factory, committed_point, tt):
    folder = tmp_path_factory.mktemp("branches_tt")
    text = rx_amp.subcircuit(committed_point)
    for device, _ in BRANCHES.values():
        text = probed(text, device)
    cell = folder / "rx_amp_probed.spice"
    cell.write_text(text)
    lines = ["Vcc vcc 0 {vdd}", "Xdut vcc 0 inp inn outp outn rx_amp", ".control", "op"]
    lines += [f"let {branch}_ma = i(v.xdut.v{device.lower()})*1e3" for branch, (device, _) in BRANCHES.items()]
    lines += ["print " + " ".join(f"{branch}_ma" for branch in BRANCHES), ".endc"]
    figures = spice.run(tt, "\n".join(lines), [cell], folder / "run").figures
    return {branch: figures[f"{branch}_ma"] for branch in BRANCHES}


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


def test_supply_current_is_the_sum_of_the_branches(committed_point, tt):
    branches = (amp.reference_ma(committed_point, vcc=tt.vdd) + amp.tail_ma(committed_point, vcc=tt.vdd)
                + amp.string_ma(committed_point, vcc=tt.vdd) + amp.divider_ma(committed_point, vcc=tt.vdd))
    assert amp.supply_current_ma(committed_point, vcc=tt.vdd) == pytest.approx(branches, rel=1e-12)


# BRANCH CURRENTS
@pytest.mark.parametrize("branch", BRANCHES)
def test_branch_hand_against_ngspice(branch_ma, committed_point, tt, branch):
    hand = getattr(amp, f"{branch}_ma")(committed_point, vcc=tt.vdd)
    assert hand == pytest.approx(branch_ma[branch], rel=BRANCHES[branch][1])


def test_reference_band_catches_vbe_for_vgs(branch_ma, committed_point, tt):
    hand = amp.reference_ma(committed_point, vcc=tt.vdd, vgs=amp.VBE_NPN)
    assert hand != pytest.approx(branch_ma["reference"], rel=BRANCHES["reference"][1])


def test_probe_needs_the_device(committed_point):
    with pytest.raises(ValueError, match="XRQ"):
        probed(rx_amp.subcircuit(committed_point), "RQ")


# RPPD
@pytest.mark.parametrize("name", RESISTORS)
def test_rppd_hand_within_2_percent(rppd_ohm, committed_point, name):
    assert amp.rppd_ohm(**committed_point[name]) == pytest.approx(rppd_ohm[name], rel=0.02)
