import re
from dataclasses import dataclass
from pathlib import Path

import pytest

import spice_values
from fatcasc.netlist import rx_amp

DATASHEET = Path(__file__).resolve().parent.parent / "doc" / "rx_amp.md"
KIT_DEVICES = {"npn13G2", "rppd", "cap_cmim", "sg13_hv_nmos"}

# DEVICE PLAN: NAME, KIT CELL, DESIGN GROUP
PLAN = {
    "Q1P": ("npn13G2", "q1"), "Q1N": ("npn13G2", "q1"),
    "Q2P": ("npn13G2", "q2"), "Q2N": ("npn13G2", "q2"),
    "QD": ("npn13G2", "qd"),
    "QKP": ("npn13G2", "qk"), "QKN": ("npn13G2", "qk"),
    "DQD": ("npn13G2", "dq"), "DQ2P": ("npn13G2", "dq"), "DQ2N": ("npn13G2", "dq"), "DQK": ("npn13G2", "dq"),
    "CCP": ("cap_cmim", "cc"), "CCN": ("cap_cmim", "cc"),
    "RBP": ("rppd", "rb"), "RBN": ("rppd", "rb"),
    "RLP": ("rppd", "rl"), "RLN": ("rppd", "rl"),
    "RTP": ("rppd", "rt"), "RTN": ("rppd", "rt"),
    "RREF": ("rppd", "rref"),
    "RS1": ("rppd", "rs1"), "RS2": ("rppd", "rs2"), "RS3": ("rppd", "rs3"),
    "RI": ("rppd", "ri"), "RK1": ("rppd", "rk1"), "RK2": ("rppd", "rk2"),
    "RFP": ("rppd", "rf"), "RFN": ("rppd", "rf"),
    "MT": ("sg13_hv_nmos", "mt"), "MR": ("sg13_hv_nmos", "mr"),
    "CB2": ("cap_cmim", "cb2"), "CCM": ("cap_cmim", "ccm"),
}


@dataclass
class Device:
    name: str
    nodes: list
    cell: str
    params: dict


def devices(lines):
    found = []
    for line in lines:
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        found.append(Device(words[0][1:], plain[:-1], plain[-1], params))
    return found


def by_name(point, coupling=True, tied=False):
    return {device.name: device for device in devices(rx_amp.cards(point, coupling, tied))}


def expected_sizes(point, name):
    cell, group = PLAN[name]
    entries = point[group]
    if cell == "npn13G2":
        return {"nx": entries["nx"]}
    sizes = {"w": entries["w_um"], "l": entries["l_um"]}
    if cell == "sg13_hv_nmos":
        sizes["ng"] = entries["ng"]
    if "count" in entries:
        sizes["m"] = entries["count"]
    return sizes


def drawn_sizes(device, keys):
    drawn = {}
    for key in keys:
        text = device.params[key]
        drawn[key] = int(text) if key in ("nx", "ng", "m") else spice_values.number(text) * 1e6
    return drawn


def connection_table(text):
    """{device: (kit cell, nodes)} from the datasheet's Connections table."""
    heading = "\n## Connections\n"
    if heading not in text:
        raise ValueError("the datasheet has no Connections section")
    section = text.split(heading, 1)[1].split("\n## ", 1)[0]
    rows = [line.strip() for line in section.splitlines() if line.strip().startswith("|")]
    table = {}
    for line in rows[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 3 or not all(cells) or cells[0] in table:
            raise ValueError(f"connection row not understood: {line}")
        table[cells[0]] = (cells[1], cells[2].split())
    if rows[:1] != ["| device | kit cell | nodes |"] or not table:
        raise ValueError("the Connections table has no header or no rows")
    return table


@pytest.fixture(scope="module")
def connections():
    return connection_table(DATASHEET.read_text())


# PORTS AND DEVICES
def test_ports_in_order(point):
    header = rx_amp.subcircuit(point).splitlines()[0].split()
    assert header == [".subckt", "rx_amp", "VCC", "VSS", "INP", "INN", "OUTP", "OUTN"]


def test_every_planned_device_once(point):
    names = [device.name for device in devices(rx_amp.cards(point))]
    assert sorted(names) == sorted(PLAN)


@pytest.mark.parametrize("name", sorted(PLAN))
def test_device_cell(point, name):
    assert by_name(point)[name].cell == PLAN[name][0]


@pytest.mark.parametrize("name", sorted(PLAN))
def test_device_sizes_follow_design(point, name):
    expected = expected_sizes(point, name)
    assert drawn_sizes(by_name(point)[name], expected) == pytest.approx(expected)


# WIRING AGAINST THE DATASHEET
def test_datasheet_lists_every_device_once(connections):
    assert sorted(connections) == sorted(PLAN)


@pytest.mark.parametrize("name", sorted(PLAN))
def test_device_nodes_follow_datasheet(point, connections, name):
    device = by_name(point)[name]
    assert (device.cell, device.nodes) == connections[name]


@pytest.mark.parametrize("text", [
    "# rx_amp\n\n## Ports\n",
    "## Connections\n\n| device | kit cell | nodes |\n|---|---|---|\n\n## Design point\n",
    "## Connections\n\n| device | kit cell | nodes |\n|---|---|---|\n| Q1P | npn13G2 |\n",
    "## Connections\n\n| device | kit cell | nodes |\n|---|---|---|\n| Q1P | npn13G2 | XP INP TAIL VSS |\n"
    "| Q1P | npn13G2 | XN INN TAIL VSS |\n",
    "## Connections\n\n| Q1P | npn13G2 | XP INP TAIL VSS |\n| Q1N | npn13G2 | XN INN TAIL VSS |\n"
    "| Q2P | npn13G2 | OUTN B2P XP VSS |\n",
], ids=["no_section", "no_rows", "short_row", "device_twice", "no_header"])
def test_garbled_connection_table_raises(text):
    with pytest.raises(ValueError):
        connection_table("\n" + text)


# CROSS-COUPLING
@pytest.mark.parametrize("cap, top, bottom, cascode, input_device", [
    ("CCP", "B2N", "XP", "Q2N", "Q1P"),
    ("CCN", "B2P", "XN", "Q2P", "Q1N"),
])
def test_coupling_goes_across_with_top_plate_on_base(point, cap, top, bottom, cascode, input_device):
    found = by_name(point)
    assert found[cap].nodes == [top, bottom] == [found[cascode].nodes[1], found[input_device].nodes[0]]


def test_coupling_off_drops_exactly_the_two_caps(point):
    coupled = [line for line in rx_amp.cards(point) if not line.startswith("*")]
    uncoupled = [line for line in rx_amp.cards(point, coupling=False) if not line.startswith("*")]
    assert uncoupled == [line for line in coupled if line.split()[0] not in ("XCCP", "XCCN")]


# CASCODE BASES TIED TO VB2
TIED_AWAY = ("CCP", "CCN", "RBP", "RBN")
TIED_TO_VB2 = {"Q2P": 1, "Q2N": 1, "DQ2P": 0, "DQ2N": 0}  # base of each cascode, cathode of each clamp


def test_tied_leaves_out_coupling_and_base_resistors(point):
    assert sorted(by_name(point, coupling=False, tied=True)) == sorted(set(PLAN) - set(TIED_AWAY))


@pytest.mark.parametrize("name, node", sorted(TIED_TO_VB2.items()))
def test_tied_puts_the_node_on_vb2(point, name, node):
    assert by_name(point, coupling=False, tied=True)[name].nodes[node] == "VB2"


def test_tied_changes_nothing_else(point):
    tied, uncoupled = by_name(point, coupling=False, tied=True), by_name(point, coupling=False)
    for name in set(tied) - set(TIED_TO_VB2):
        assert tied[name] == uncoupled[name]
    for name, node in TIED_TO_VB2.items():
        nodes = list(uncoupled[name].nodes)
        nodes[node] = "VB2"
        assert (tied[name].cell, tied[name].nodes, tied[name].params) == \
            (uncoupled[name].cell, nodes, uncoupled[name].params)
    assert not re.search(r"\bB2[PN]\b", rx_amp.subcircuit(point, coupling=False, tied=True))


def test_tied_with_coupling_raises(point):
    with pytest.raises(ValueError):
        rx_amp.cards(point, tied=True)
    with pytest.raises(ValueError):
        rx_amp.subcircuit(point, tied=True)


@pytest.mark.parametrize("tied", [False, True])
def test_wiring_allowance_skips_b2_when_tied(point, tied):
    text = rx_amp.subcircuit(point, coupling=False, wiring_ff=10.0, tied=tied)
    nets = [line.split()[1] for line in text.splitlines() if line.startswith("Cwire_")]
    left_out = ("B2P", "B2N") if tied else ()
    assert nets == [net for net in rx_amp.SIGNAL_NETS if net not in left_out]


# KIT DEVICES ONLY
def test_multiplier_only_on_kit_devices(point):
    multiplied = {device.cell for device in devices(rx_amp.subcircuit(point).splitlines()) if "m" in device.params}
    assert multiplied <= KIT_DEVICES


def test_no_ideal_elements(point):
    ideal = [line for line in rx_amp.subcircuit(point).splitlines() if line and line[0].upper() in "RCLVIEGB"]
    assert ideal == []
