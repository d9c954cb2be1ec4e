"""Netlister for rx_amp, the gm-boosted npn13G2 cascode."""

from .. import design, kit

PORTS = ("VCC", "VSS", "INP", "INN", "OUTP", "OUTN")
SIGNAL_NETS = ("INP", "INN", "XP", "XN", "B2P", "B2N", "OUTP", "OUTN")

_NPN = [("nx", int, 1, 10)]
_RES = [("w_um", float, 0.5, 50.0), ("l_um", float, 0.5, 200.0)]
_CAP = [("w_um", float, 1.14, 100.0), ("l_um", float, 1.14, 100.0)]
_BANK = _CAP + [("count", int, 1, 64)]
_MOS = [("w_um", float, 0.3, 2000.0), ("l_um", float, 0.45, 10.0), ("ng", int, 1, 200)]

FIELDS = {
    "q1": _NPN,      # input pair Q1P, Q1N
    "q2": _NPN,      # cascode pair Q2P, Q2N
    "qd": _NPN,      # VB2-to-VCMI diode
    "cc": _CAP,      # cross-coupling CCP, CCN
    "rb": _RES,      # VB2 to B2P, B2N
    "rl": _RES,      # loads
    "rt": _RES,      # 50 ohm terminations
    "rref": _RES,    # mirror reference feed
    "rs1": _RES,     # VCC to VB2
    "rs2": _RES,     # QD emitter to VCMI
    "rs3": _RES,     # VCMI to VSS
    "mt": _MOS,      # tail
    "mr": _MOS,      # reference diode
    "cb2": _BANK,    # VB2 decoupling to VCC
    "ccm": _BANK,    # VCMI decoupling to VCC
}


def read(path):
    return design.load(path, FIELDS, "rx_amp")


def _um(value):
    return f"{value:g}u"


def _npn(name, collector, base, emitter, group):
    return f"X{name} {collector} {base} {emitter} VSS {kit.NPN} Nx={group['nx']} le={kit.NPN_LE} we={kit.NPN_WE}"


def _rppd(name, one, two, group):
    return f"X{name} {one} {two} VSS {kit.RPPD} w={_um(group['w_um'])} l={_um(group['l_um'])} b=0 m=1"


def _cmim(name, top, bottom, group, count=1):
    return f"X{name} {top} {bottom} {kit.CMIM} w={_um(group['w_um'])} l={_um(group['l_um'])} m={count}"


def _hv_nmos(name, drain, gate, source, group):
    return (f"X{name} {drain} {gate} {source} VSS {kit.HV_NMOS} w={_um(group['w_um'])} l={_um(group['l_um'])} "
            f"ng={group['ng']} m=1")


def cards(point, coupling=True):
    """The device lines of rx_amp. coupling=False leaves out CCP and CCN (the C = 0 cell)."""
    lines = [
        "* INPUT PAIR",
        _npn("Q1P", "XP", "INP", "TAIL", point["q1"]),
        _npn("Q1N", "XN", "INN", "TAIL", point["q1"]),
        "* CASCODE",
        _npn("Q2P", "OUTN", "B2P", "XP", point["q2"]),
        _npn("Q2N", "OUTP", "B2N", "XN", point["q2"]),
    ]
    if coupling:
        lines += [
            "* CROSS-COUPLING, TOP PLATE ON THE BASE",
            _cmim("CCP", "B2N", "XP", point["cc"]),
            _cmim("CCN", "B2P", "XN", point["cc"]),
        ]
    lines += [
        _rppd("RBP", "VB2", "B2P", point["rb"]),
        _rppd("RBN", "VB2", "B2N", point["rb"]),
        "* LOADS",
        _rppd("RLP", "VCC", "OUTP", point["rl"]),
        _rppd("RLN", "VCC", "OUTN", point["rl"]),
        "* TAIL MIRROR",
        _hv_nmos("MT", "TAIL", "GREF", "VSS", point["mt"]),
        _hv_nmos("MR", "GREF", "GREF", "VSS", point["mr"]),
        _rppd("RREF", "VCC", "GREF", point["rref"]),
        "* BIAS STRING",
        _rppd("RS1", "VCC", "VB2", point["rs1"]),
        _npn("QD", "VB2", "VB2", "VDE", point["qd"]),
        _rppd("RS2", "VDE", "VCMI", point["rs2"]),
        _rppd("RS3", "VCMI", "VSS", point["rs3"]),
        _cmim("CB2", "VB2", "VCC", point["cb2"], point["cb2"]["count"]),
        _cmim("CCM", "VCMI", "VCC", point["ccm"], point["ccm"]["count"]),
        "* TERMINATIONS",
        _rppd("RTP", "INP", "VCMI", point["rt"]),
        _rppd("RTN", "INN", "VCMI", point["rt"]),
    ]
    return lines


def subcircuit(point, name="rx_amp", coupling=True, wiring_ff=0.0):
    """The subcircuit text. wiring_ff adds a pre-layout allowance on every signal net, for sizing runs only."""
    body = cards(point, coupling)
    if wiring_ff:
        body += ["* PRE-LAYOUT WIRING ALLOWANCE"]
        body += [f"Cwire_{net} {net} VSS {wiring_ff:g}f" for net in SIGNAL_NETS]
    return "\n".join([f".subckt {name} {' '.join(PORTS)}", *body, f".ends {name}", ""])
