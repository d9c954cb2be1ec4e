import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from fatcasc import cli, kit, spice, tables

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN_V_PER_K = 8.617333262e-5
SLEEP = shutil.which("sleep")  # before a fixture empties PATH


def curve(kind, *group):
    return tables.read(tables.DATA / tables.KINDS[kind].file, kind)[tuple(float(part) if not isinstance(part, str)
                                                                          else part for part in group)]


def assert_between(low, high, got, weight, logarithmic=False):
    """got lies between low and high, and nearer the one that the weight favours."""
    if logarithmic:
        low, high, got = math.log(low), math.log(high), math.log(got)
    assert min(low, high) - 1e-12 * abs(low) <= got <= max(low, high) + 1e-12 * abs(high)
    near, far = (low, high) if weight < 0.5 else (high, low)
    assert abs(got - near) <= abs(got - far)


@pytest.fixture
def fresh_cache():
    tables._table.cache_clear()
    yield
    tables._table.cache_clear()


# ENDS OF THE NPN AXES
@pytest.mark.parametrize("nx", tables.NX)
def test_npn_current_ends(nx):
    tables.npn("typ", 27, nx, 3.0 * nx, 1.0)
    tables.npn("typ", 27, nx, 1e-6 * nx, 1.0)
    with pytest.raises(tables.TableError, match="outside the table"):
        tables.npn("typ", 27, nx, 3.0 * nx * 1.001, 1.0)
    with pytest.raises(tables.TableError, match="outside the table"):
        tables.npn("typ", 27, nx, 1e-6 * nx / 1.001, 1.0)


@pytest.mark.parametrize("temp_c, first_ma", [(-40, 1e-9), (27, 1e-6), (125, 1e-6)])
def test_npn_first_current_by_temperature(temp_c, first_ma):
    assert tables.npn_first_ma("wcs", temp_c, 3) == pytest.approx(3 * first_ma, rel=1e-6)
    tables.npn("wcs", temp_c, 3, 3 * first_ma, 1.0)
    with pytest.raises(tables.TableError, match="outside the table"):
        tables.npn("wcs", temp_c, 3, 3 * first_ma / 1.001, 1.0)


@pytest.mark.parametrize("corner, temp_c, nx", [("tt", 27, 2), ("typ", 26, 2), ("typ", 27, 5)])
def test_npn_first_current_unknown_choice(corner, temp_c, nx):
    with pytest.raises(tables.TableError, match="corner|not in the table"):
        tables.npn_first_ma(corner, temp_c, nx)


def test_npn_vce_ends():
    tables.npn("wcs", -40, 2, 1.0, 0.4)
    tables.npn("wcs", -40, 2, 1.0, 1.6)
    for vce in (0.399, 1.601):
        with pytest.raises(tables.TableError, match="VCE"):
            tables.npn("wcs", -40, 2, 1.0, vce)


@pytest.mark.parametrize("corner, temp_c, nx", [("tt", 27, 2), ("typ", 26, 2), ("typ", 27, 5), ("typ", 27, 2.5)])
def test_npn_unknown_choice(corner, temp_c, nx):
    with pytest.raises(tables.TableError, match="corner|not in the table"):
        tables.npn(corner, temp_c, nx, 1.0, 1.0)


@pytest.mark.parametrize("ic_ma, vce_v", [(float("nan"), 1.0), (1.0, float("nan")), (-1.0, 1.0), ("1m", 1.0)])
def test_npn_garbled_query(ic_ma, vce_v):
    with pytest.raises(tables.TableError):
        tables.npn("typ", 27, 2, ic_ma, vce_v)


# ENDS OF THE MOS AXES
@pytest.mark.parametrize("device, l_um, vds_v", [(kit.HV_NMOS, 0.5, 1.0), (kit.LV_NMOS, 0.2, 0.6)])
def test_mos_gm_id_ends(device, l_um, vds_v):
    axis, _ = curve(device, "tt", 27, l_um, vds_v)
    for gm_id in (axis[0], axis[-1]):
        tables.mos(device, "tt", 27, l_um, vds_v, gm_id)
    for gm_id in (axis[0] / 1.001, axis[-1] * 1.001):
        with pytest.raises(tables.TableError, match="gm/ID"):
            tables.mos(device, "tt", 27, l_um, vds_v, gm_id)


@pytest.mark.parametrize("device", tables.MOS_DEVICES)
def test_mos_vds_and_l_ends(device):
    lengths, drains = tables.MOS_DEVICES[device]["l_um"], tables.MOS_DEVICES[device]["vds_v"]
    for l_um in (lengths[0], lengths[-1]):
        for vds_v in (drains[0], drains[-1]):
            tables.mos(device, "ss", 125, l_um, vds_v, 5.0)
    for l_um in (lengths[0] / 1.001, lengths[-1] * 1.001):
        with pytest.raises(tables.TableError, match="L "):
            tables.mos(device, "ss", 125, l_um, drains[1], 5.0)
    for vds_v in (drains[0] / 1.001, drains[-1] * 1.001):
        with pytest.raises(tables.TableError, match="VDS"):
            tables.mos(device, "ss", 125, lengths[1], vds_v, 5.0)


def test_mos_vgs_ends():
    _, columns = curve(kit.HV_NMOS, "ff", -40, 1.0, 1.5)
    gate = columns["vgs_v"]
    for vgs in (gate.min(), gate.max()):
        tables.mos_at_vgs(kit.HV_NMOS, "ff", -40, 1.0, 1.5, vgs)
    for vgs in (gate.min() - 1e-3, gate.max() + 1e-3):
        with pytest.raises(tables.TableError, match="VGS"):
            tables.mos_at_vgs(kit.HV_NMOS, "ff", -40, 1.0, 1.5, vgs)


@pytest.mark.parametrize("device, corner, temp_c", [("sg13_hv_pmos", "tt", 27), (kit.HV_NMOS, "typ", 27),
                                                    (kit.LV_NMOS, "tt", 0)])
def test_mos_unknown_choice(device, corner, temp_c):
    with pytest.raises(tables.TableError):
        tables.mos(device, corner, temp_c, 0.5, 0.6, 10.0)


# ENDS OF THE PASSIVE AXES
def test_rppd_ends():
    tables.rppd_ohm("bcs", 125, 2, 0.5)
    tables.rppd_ohm("bcs", 125, 2, 32)
    for l_um in (0.5 / 1.001, 32 * 1.001):
        with pytest.raises(tables.TableError, match="length"):
            tables.rppd_ohm("bcs", 125, 2, l_um)
    for corner, temp_c, w_um in (("tt", 125, 2), ("bcs", 100, 2), ("bcs", 125, 3)):
        with pytest.raises(tables.TableError):
            tables.rppd_ohm(corner, temp_c, w_um, 4)


def test_cmim_ends():
    tables.cmim_ff("wcs", 0.5, 0.5)
    tables.cmim_ff("wcs", 30, 30)
    for side in (0.5 / 1.001, 30 * 1.001):
        with pytest.raises(tables.TableError, match="outside"):
            tables.cmim_ff("wcs", side, side)
    with pytest.raises(tables.TableError, match="square"):
        tables.cmim_ff("wcs", 10, 20)
    with pytest.raises(tables.TableError, match="corner"):
        tables.cmim_ff("tt", 10, 10)


# GRID POINTS
def test_npn_grid_point_is_the_row():
    axis, columns = curve("npn", "bcs", -40, 6, 1.3)
    row = tables.npn("bcs", -40, 6, axis[17], 1.3)
    assert row["ic_ma"] == axis[17] and row["vce_v"] == 1.3
    for name, values in columns.items():
        assert row[name] == values[17], name


def test_mos_grid_point_is_the_row():
    axis, columns = curve(kit.LV_NMOS, "sf", 27, 0.5, 0.9)
    row = tables.mos(kit.LV_NMOS, "sf", 27, 0.5, 0.9, axis[6])
    assert row["gm_id"] == axis[6]
    for name, values in columns.items():
        assert row[name] == values[6], name
    row = tables.mos_at_vgs(kit.LV_NMOS, "sf", 27, 0.5, 0.9, columns["vgs_v"][6])
    assert row["gm_id"] == axis[6] and row["id_ua_per_um"] == columns["id_ua_per_um"][6]


def test_passive_grid_points_are_the_rows():
    axis, columns = curve("rppd", "wcs", -40, 4)
    assert tables.rppd_ohm("wcs", -40, 4, axis[3]) == columns["r_ohm"][3]
    axis, columns = curve("cmim", "bcs")
    assert tables.cmim_ff("bcs", axis[2], axis[2]) == columns["c_ff"][2]


# BETWEEN GRID POINTS, BOTH NEIGHBOURS
@pytest.mark.parametrize("weight", [0.25, 0.75])
def test_npn_between_currents(weight):
    axis, columns = curve("npn", "typ", 27, 2, 1.0)
    current = math.exp(math.log(axis[21]) * (1 - weight) + math.log(axis[22]) * weight)
    row = tables.npn("typ", 27, 2, current, 1.0)
    for name, values in columns.items():
        assert_between(values[21], values[22], row[name], weight, name in tables.KINDS["npn"].logarithmic)


@pytest.mark.parametrize("weight", [0.25, 0.75])
def test_npn_between_vce(weight):
    low_axis, low = curve("npn", "wcs", 125, 3, 0.7)
    _, high = curve("npn", "wcs", 125, 3, 1.0)
    row = tables.npn("wcs", 125, 3, low_axis[19], 0.7 + 0.3 * weight)
    for name in low:
        assert_between(low[name][19], high[name][19], row[name], weight, name in tables.KINDS["npn"].logarithmic)


@pytest.mark.parametrize("weight", [0.25, 0.75])
def test_mos_between_gm_id(weight):
    axis, columns = curve(kit.HV_NMOS, "fs", 125, 2.0, 2.5)
    row = tables.mos(kit.HV_NMOS, "fs", 125, 2.0, 2.5, axis[10] + (axis[11] - axis[10]) * weight)
    for name, values in columns.items():
        assert_between(values[10], values[11], row[name], weight, name in tables.MOS_LOGARITHMIC)


@pytest.mark.parametrize("weight", [0.25, 0.75])
def test_mos_between_vds_and_l(weight):
    def at_ten(l_um, vds_v):
        axis, columns = curve(kit.HV_NMOS, "tt", 27, l_um, vds_v)
        index = int(np.flatnonzero(axis == 10.0)[0])
        return {name: values[index] for name, values in columns.items()}

    length = math.exp(math.log(0.5) * (1 - weight) + math.log(1.0) * weight)
    row = tables.mos(kit.HV_NMOS, "tt", 27, length, 1.0, 10.0)
    short, long = at_ten(0.5, 1.0), at_ten(1.0, 1.0)
    for name in short:
        assert_between(short[name], long[name], row[name], weight, name in tables.MOS_LOGARITHMIC)

    row = tables.mos(kit.HV_NMOS, "tt", 27, 0.5, 0.5 + 0.5 * weight, 10.0)
    low, high = at_ten(0.5, 0.5), at_ten(0.5, 1.0)
    for name in low:
        assert_between(low[name], high[name], row[name], weight, name in tables.MOS_LOGARITHMIC)


@pytest.mark.parametrize("weight", [0.25, 0.75])
def test_mos_between_vgs(weight):
    axis, columns = curve(kit.LV_NMOS, "ss", -40, 0.13, 1.2)
    gate = columns["vgs_v"]
    row = tables.mos_at_vgs(kit.LV_NMOS, "ss", -40, 0.13, 1.2, gate[8] + (gate[7] - gate[8]) * weight)
    assert_between(axis[8], axis[7], row["gm_id"], weight)
    for name in ("id_ua_per_um", "gds_us_per_um", "cgg_ff_per_um", "ft_ghz"):
        assert_between(columns[name][8], columns[name][7], row[name], weight, name in tables.MOS_LOGARITHMIC)


@pytest.mark.parametrize("weight", [0.25, 0.75])
def test_passives_between(weight):
    _, columns = curve("rppd", "typ", 27, 1)
    assert_between(columns["r_ohm"][1], columns["r_ohm"][2], tables.rppd_ohm("typ", 27, 1, 1 + weight), weight)
    axis, columns = curve("cmim", "typ")
    ten, twenty = list(axis).index(10.0), list(axis).index(20.0)
    assert twenty == ten + 1
    side = math.sqrt(100 + 300 * weight)
    assert_between(columns["c_ff"][ten], columns["c_ff"][twenty], tables.cmim_ff("typ", side, side), weight)


# GARBLED AND MISSING INPUT
def test_excerpt_reads():
    axis, columns = tables.read(CASES / "tables_rppd_excerpt.csv", "rppd")[("typ", 27.0, 1.0)]
    assert list(axis) == [0.5, 1.0, 2.0] and columns["r_ohm"][1] == 326.919


@pytest.mark.parametrize("name, message", [
    ("tables_absent.csv", "No such file"),
    ("tables_no_generator.csv", "generator"),
    ("tables_other_generator.csv", "generator"),
    ("tables_missing_column.csv", "no column r_ohm"),
    ("tables_not_a_number.csv", "not a number"),
    ("tables_nan.csv", "r_ohm is nan"),
    ("tables_inf.csv", "r_ohm is inf"),
    ("tables_short_row.csv", "4 fields for 5 columns"),
    ("tables_repeated_point.csv", "l_um repeats"),
])
def test_garbled_file_raises(name, message):
    with pytest.raises(tables.TableError, match=message):
        tables.read(CASES / name, "rppd")


def test_lookup_reads_through_the_loader(monkeypatch, tmp_path, fresh_cache):
    shutil.copy(CASES / "tables_nan.csv", tmp_path / "rppd.csv")
    monkeypatch.setattr(tables, "DATA", tmp_path)
    with pytest.raises(tables.TableError, match="r_ohm is nan"):
        tables.rppd_ohm("typ", 27, 1, 1)
    with pytest.raises(tables.TableError, match="cap_cmim.csv"):
        tables.cmim_ff("typ", 10, 10)


def test_tables_load_once(fresh_cache):
    tables.rppd_ohm("typ", 27, 1, 3)
    tables.rppd_ohm("wcs", 125, 8, 20)
    assert tables._table.cache_info().misses == 1


# COMMITTED TABLES
def test_committed_tables_are_complete():
    npn = tables.read(tables.DATA / "npn13g2.csv", "npn")
    assert len(npn) == len(tables.HBT_CORNERS) * len(tables.TEMPS_C) * len(tables.NX) * len(tables.VCE_V)
    for (_, temp_c, nx, _), (axis, _) in npn.items():
        grid = tables._grid_ma(temp_c)
        assert len(axis) == len(grid) and axis[0] == pytest.approx(grid[0] * nx) and axis[-1] == 3.0 * nx
    for device, setup in tables.MOS_DEVICES.items():
        curves = tables.read(tables.DATA / tables.KINDS[device].file, device)
        assert len(curves) == len(tables.MOS_CORNERS) * len(tables.TEMPS_C) * len(setup["l_um"]) * len(setup["vds_v"])
        for axis, _ in curves.values():
            assert axis[-1] <= tables.GM_ID_TOP and np.allclose(np.diff(axis), tables.GM_ID_STEP)
    assert len(tables.read(tables.DATA / "rppd.csv", "rppd")) == 3 * 3 * len(tables.RPPD_W_UM)
    assert len(tables.read(tables.DATA / "cap_cmim.csv", "cmim")) == 3


@pytest.mark.parametrize("kind", [
    pytest.param(kind, marks=pytest.mark.xfail(strict=True, reason="the cold curves down to 1 pA per emitter make "
                                               "npn13g2.csv 1.69 MB")) if kind == "npn" else kind
    for kind in sorted(tables.KINDS)])
def test_committed_table_is_small(kind):
    assert (tables.DATA / tables.KINDS[kind].file).stat().st_size < 1_500_000


# HAND FIGURES
def test_gm_at_low_current_is_ic_over_vt():
    row = tables.npn("typ", 27, 2, 0.01, 1.0)
    thermal_v = BOLTZMANN_V_PER_K * (27 + 273.15)
    # nf = 1.018 in the model card puts gm 1.8 % below Ic/VT, so 5 % passes that and fails a factor of 2.
    assert row["gm_ms"] == pytest.approx(0.01 / thermal_v, rel=0.05)


def test_terminal_ft_against_core():
    row = tables.npn("typ", 27, 2, 2 * 10 ** -0.25, 1.0)  # 0.562 mA per emitter, a grid point
    core_hz = row["gm_ms"] * 1e-3 / (2 * math.pi * (row["cpi_ff"] + row["cmu_ff"]) * 1e-15)
    # At the terminals re, rcx and rci each charge Cmu, which adds (re + rc) Cmu to the transit time. 10 % covers
    # what this leaves out: the split of Cmu across rbx, the quasi-saturation of rci and the extrapolation of |h21|.
    resistance = row["re_ohm"] + row["rc_ohm"]
    expected_hz = core_hz / (1 + 2 * math.pi * core_hz * resistance * row["cmu_ff"] * 1e-15)
    assert row["ft_ghz"] * 1e9 < core_hz
    assert row["ft_ghz"] * 1e9 == pytest.approx(expected_hz, rel=0.10)


def test_collector_resistance_at_the_card_point():
    # At 1 nA the device does not warm, so rc is the card's rcx + rci at Nx 4 and 27 C (13 + 12.9 ohm).
    row = tables.npn("typ", 27, 4, 4e-6, 1.0)
    assert row["rc_ohm"] == pytest.approx(25.9, rel=1e-4)


# SECOND SIMULATION
# The table's deck lowers gmin, whose junction shunts would otherwise carry as much as the device at a few pA
NPN_DECK = """* npn13G2 second look
Vc c 0 dc {vce}
Vb b 0 dc 0.8
X1 c b 0 0 npn13G2 Nx={nx} le=900n we=70n
.option gmin=1e-15
.control
save i(vc) @q.x1.qnpn13g2[gm]
dc vb {low} {high} 0.1m
let ic = -i(vc)
let gm = @q.x1.qnpn13g2[gm]
set wr_singlescale
wrdata second.txt ic gm
.endc
"""

MOS_DECK = """* MOS second look
Vd d 0 dc {vds}
Vg g 0 dc {vgs}
X1 d g 0 0 {device} w=10u l={length}u ng=1 m=1
.control
op
let id_a = @n.x1.n{device}[ids]
let gm_s = @n.x1.n{device}[gm]
let gds_s = @n.x1.n{device}[gds]
let cgg_f = @n.x1.n{device}[cgg]
print id_a gm_s gds_s cgg_f
.endc
"""


def cold_row_ma(nx, vce_v):
    """The third row of the wcs curve at -40 C, about 3.2 pA per emitter."""
    axis, _ = curve("npn", "wcs", -40, nx, vce_v)
    return float(axis[2])


@pytest.mark.slow
@pytest.mark.parametrize("temp_c, nx, vce, ic_ma", [
    pytest.param(125, 4, 1.3, 0.4, id="hot_0.1_ma_per_emitter"),
    pytest.param(-40, 8, 1.0, cold_row_ma(8, 1.0), id="cold_3_pa_per_emitter"),
])
def test_npn_row_against_second_simulation(tmp_path, temp_c, nx, vce, ic_ma):
    row = tables.npn("wcs", temp_c, nx, ic_ma, vce)
    corner = kit.Corner("second", "tt", "wcs", "typ", "typ", 3.3, temp_c)
    deck = NPN_DECK.format(vce=vce, nx=nx, low=round(row["vbe_v"] - 0.01, 4), high=round(row["vbe_v"] + 0.01, 4))
    spice.run(corner, deck, [], tmp_path)
    vbe, current, gm = np.loadtxt(tmp_path / "second.txt").T
    found = np.interp(math.log(ic_ma * 1e-3), np.log(current), vbe)
    # A wrong corner section or temperature moves VBE by tens of mV, and 1 mV is 4 % of current at 125 C and 5 %
    # at -40 C.
    assert abs(found - row["vbe_v"]) < 1e-3
    # The table holds its current to 0.5 % and gm follows the current, so 2 % leaves room for that and
    # still fails a wrong temperature, which moves gm by a quarter.
    assert np.interp(found, vbe, gm) * 1e3 == pytest.approx(row["gm_ms"], rel=0.02)


CARD_DECK = """* npn13G2 card values
Vc c 0 dc {vce}
Vb b 0 dc {vbe}
X1 c b 0 0 npn13G2 Nx={nx} le=900n we=70n
.option rshunt=1e15
.nodeset v(x1.t)=0
.control
op
let ic_a = -i(vc)
let rise_k = v(x1.t)
print ic_a rise_k
let ib_a = -i(vb)
let cpi_f = @q.x1.qnpn13g2[cbe] + @q.x1.qnpn13g2[cbex]
let cmu_f = @q.x1.qnpn13g2[cbc] + @q.x1.qnpn13g2[cbcx] + @q.x1.qnpn13g2[cbep]
let ccs_f = @q.x1.qnpn13g2[cbcp]
let rpi_ohm = 1/@q.x1.qnpn13g2[gpi]
let rbi_ohm = 1/@q.x1.qnpn13g2[gx]
print ib_a cpi_f cmu_f ccs_f rpi_ohm rbi_ohm
showmod q.x1.qnpn13g2
.endc
"""
CARD = ("tnom", "rcx", "xrcx", "rci", "xrci", "cbeo", "cbco", "rbx", "xrbx", "re", "xre")


@pytest.mark.slow
def test_npn_card_columns_against_second_simulation(tmp_path):
    nx, ic_ma, vce = 4, 0.4, 1.3
    row = tables.npn("wcs", 125, nx, ic_ma, vce)
    corner = kit.Corner("second", "tt", "wcs", "typ", "typ", 3.3, 125)
    result = spice.run(corner, CARD_DECK.format(vce=vce, vbe=row["vbe_v"], nx=nx), [], tmp_path)
    card = {}
    for line in result.log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in CARD:
            card[words[0]] = float(words[1])
    assert sorted(card) == sorted(CARD), "showmod printed no " + ", ".join(set(CARD) - set(card))
    assert result.figures["ic_a"] * 1e3 == pytest.approx(ic_ma, rel=0.02)

    # rcx and rci follow (T/TNOM)^x at the ambient plus the rise. 1 % holds the rise of a rerun and fails the
    # wcs rcx factor of 1.21, a resistance left at TNOM and a factor of 2.
    ratio = (125 + result.figures["rise_k"] + 273.15) / (card["tnom"] + 273.15)
    resistance = card["rcx"] * ratio ** card["xrcx"] + card["rci"] * ratio ** card["xrci"]
    assert row["rc_ohm"] == pytest.approx(resistance, rel=0.01)
    assert row["cbeo_ff"] == pytest.approx(card["cbeo"] * 1e15, rel=1e-4)
    assert row["cbco_ff"] == pytest.approx(card["cbco"] * 1e15, rel=1e-4)

    # Core values and base resistance at the same point. The table holds its current to 0.5 %, and 2 % still fails
    # a capacitance taken from the wrong junction or a resistance left at TNOM (rbx rises 29 % at 125 C).
    figures = result.figures
    assert row["ib_ua"] == pytest.approx(figures["ib_a"] * 1e6, rel=0.02)
    assert row["beta"] == pytest.approx(figures["ic_a"] / figures["ib_a"], rel=0.02)
    for name in ("cpi", "cmu", "ccs"):
        assert row[f"{name}_ff"] == pytest.approx(figures[f"{name}_f"] * 1e15, rel=0.02)
    assert row["rpi_ohm"] == pytest.approx(figures["rpi_ohm"], rel=0.02)
    assert row["rb_ohm"] == pytest.approx(card["rbx"] * ratio ** card["xrbx"] + figures["rbi_ohm"], rel=0.02)
    assert row["re_ohm"] == pytest.approx(card["re"] * ratio ** card["xre"], rel=0.02)


@pytest.mark.slow
@pytest.mark.parametrize("device, corner_name, temp_c, length, vds, gm_id", [
    (kit.HV_NMOS, "ss", 125, 1.0, 2.0, 8.0),
    (kit.LV_NMOS, "ff", -40, 0.2, 0.6, 12.0),
])
def test_mos_row_against_second_simulation(tmp_path, device, corner_name, temp_c, length, vds, gm_id):
    row = tables.mos(device, corner_name, temp_c, length, vds, gm_id)
    corner = kit.Corner("second", corner_name, "typ", "typ", "typ", 3.3, temp_c)
    deck = MOS_DECK.format(device=device, vds=vds, vgs=row["vgs_v"], length=length)
    figures = spice.run_printing(corner, deck, [], ["id_a", "gm_s", "gds_s", "cgg_f"], tmp_path)
    # The table interpolates VGS and log ID on 2 mV steps, which stays well inside 2 %, while a wrong corner,
    # temperature or width moves ID by far more.
    assert figures["id_a"] * 1e6 / 10.0 == pytest.approx(row["id_ua_per_um"], rel=0.02)
    assert figures["gm_s"] * 1e6 / 10.0 == pytest.approx(row["gm_id"] * row["id_ua_per_um"], rel=0.02)
    assert figures["gds_s"] * 1e6 / 10.0 == pytest.approx(row["gds_us_per_um"], rel=0.02)
    assert figures["cgg_f"] * 1e15 / 10.0 == pytest.approx(row["cgg_ff_per_um"], rel=0.02)


# PASSIVES BY HAND
def test_rppd_against_hand_value():
    # RREF of rx_amp: 260 ohm per square over w + 6 nm and two 35 ohm um heads (resistors_mod.lib at typ). The
    # hand value is held to ngspice within 2 % in tests/test_hand_rx_amp.py, and a factor of 2 misses by far.
    hand_ohm = 260.0 * 26.0 / 1.006 + 2 * 35.0
    assert tables.rppd_ohm("typ", 27, 1.0, 26.0) == pytest.approx(hand_ohm, rel=0.03)


def test_cmim_against_hand_value():
    # 1.5 fF per um2 of area and 0.04 fF per um of edge (capacitors_mod.lib at typ)
    hand_ff = 1.5 * 10.0 * 10.0 + 0.04 * 4 * 10.0
    assert tables.cmim_ff("typ", 10.0, 10.0) == pytest.approx(hand_ff, rel=0.01)


# GENERATOR FAILURES
@pytest.fixture
def small_rppd(monkeypatch, tmp_path):
    for name in ("benches", "data", "runs"):
        (tmp_path / name).mkdir()
    monkeypatch.setattr(tables, "BENCHES", tmp_path / "benches")
    monkeypatch.setattr(tables, "DATA", tmp_path / "data")
    monkeypatch.setattr(tables, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(tables, "RES_CORNERS", ("typ",))
    monkeypatch.setattr(tables, "TEMPS_C", (27.0,))
    monkeypatch.setattr(tables, "RPPD_W_UM", (1.0,))
    monkeypatch.setattr(tables, "RPPD_L_UM", (1.0, 2.0))
    (tmp_path / "data" / "rppd.csv").write_text("previous table\n")
    return tmp_path


@pytest.mark.slow
@pytest.mark.parametrize("control, message", [
    ("op\necho nothing", "the run printed no r_ohm"),
    ("op\necho r_ohm = nan", "r_ohm is nan"),
    ("op\nlet r_ohm = -0.1/i(vmissing)\nprint r_ohm", "ngspice failed"),
])
def test_failed_run_names_the_point_and_writes_nothing(small_rppd, control, message):
    deck = "* broken rppd bench\n.param w_um=1 l_um=1\nVa a 0 dc 0.1\n"
    deck += "X1 a 0 0 rppd w={w_um*1e-6} l={l_um*1e-6} b=0 m=1\n.control\n" + control + "\n.endc\n.end\n"
    (small_rppd / "benches" / "rppd.sp").write_text(deck)
    with pytest.raises(tables.TableError, match=f"rppd at typ, 27 C, w 1 um, l 1 um: .*{message}"):
        tables.make_rppd()
    assert (small_rppd / "data" / "rppd.csv").read_text() == "previous table\n"
    assert not list((small_rppd / "data").glob("*.tmp"))


@pytest.mark.slow
def test_small_rppd_table_is_written_whole(small_rppd, fresh_cache):
    shutil.copy(kit.ROOT / "benches" / "tables" / "rppd.sp", small_rppd / "benches")
    tables.make_rppd(jobs=1)
    lines = (small_rppd / "data" / "rppd.csv").read_text().splitlines()
    assert lines[0] == tables.GENERATOR and lines[1] == "corner,temp_c,w_um,l_um,r_ohm" and len(lines) == 4
    assert tables.rppd_ohm("typ", 27, 1, 1) == float(lines[2].split(",")[-1])


# POOL SIZE
@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\necho \"worker = $PPID\"\n{SLEEP} 0.2\n")
    path.chmod(0o755)


@pytest.mark.parametrize("jobs, most", [(1, 1), (2, 2), (None, len(spice.os.sched_getaffinity(0))),
                                        (1000, len(spice.os.sched_getaffinity(0)))])
def test_pool_follows_jobs(fake_ngspice, tmp_path, tt, jobs, most):
    runs = [(tt, ".control\n.endc", [], None, None)] * 6
    results = spice.run_many(runs, tmp_path / "runs", jobs=jobs)
    workers = {result.figures["worker"] for result in results}
    assert 1 <= len(workers) <= most
    if jobs == 1:
        assert len(workers) == 1


def test_pool_refuses_no_workers(tmp_path, tt):
    with pytest.raises(spice.SpiceError, match="at least 1"):
        spice.run_many([(tt, "", [], None, None)], tmp_path, jobs=0)


# COMMAND LINE
@pytest.mark.parametrize("arguments", [["tables", "--jobs", "0"], ["tables", "--only", "pnp"]])
def test_cli_rejects_bad_arguments(arguments):
    with pytest.raises(SystemExit) as exit:
        cli.main(arguments)
    assert exit.value.code == 2


def test_cli_reports_a_table_error(monkeypatch, capsys):
    def fail(only=None, jobs=None):
        raise tables.TableError("npn13G2 at wcs, -40 C, Nx 1, VCE 0.4 V: the run printed no ft_3")
    monkeypatch.setattr(tables, "generate", fail)
    assert cli.main(["tables", "--only", "npn", "--jobs", "2"]) == 2
    assert "Nx 1, VCE 0.4 V" in capsys.readouterr().err
