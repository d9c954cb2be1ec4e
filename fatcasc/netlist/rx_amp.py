"""Netlister for rx_amp, the gm-boosted npn13G2 cascode."""

from .. import design, kit

PORTS = ("VCC", "VSS", "INP", "INN", "OUTP", "OUTN")
SIGNAL_NETS = ("INP", "INN", "XP", "XN", "B2P", "B2N", "OUTP", "OUTN")
SKEWED = ("RLP", "CCP")

_NPN = [("nx", int, 1, 10)]
_RES = [("w_um", float, 0.5, 50.0), ("l_um", float, 0.5, 200.0)]
_CAP = [("w_um", float, 1.145, 100.0), ("l_um", float, 1.145, 100.0)]  # MIM.f: 1.30 um2 at least
_BANK = _CAP + [("count", int, 1, 64)]
_MOS = [("w_um", float, 0.3, 2000.0), ("l_um", float, 0.45, 10.0), ("ng", int, 1, 200)]

FIELDS = {
    "q1": _NPN,      # input pair Q1P, Q1N
    "q2": _NPN,      # cascode pair Q2P, Q2N
    "qd": _NPN,      # VB2-to-VCMS diode
    "qk": _NPN,      # tail catchers QKP, QKN
    "dq": _NPN,      # emitter-base clamps DQD, DQ2P, DQ2N, DQK
    "cc": _CAP,      # cross-coupling CCP, CCN
    "rb": _RES,      # VB2 to B2P, B2N
    "rl": _RES,      # loads
    "rt": _RES,      # 50 ohm terminations
    "rref": _RES,    # mirror reference feed
    "rs1": _RES,     # VCC to VB2
    "rs2": _RES,     # QD emitter to VCMS
    "rs3": _RES,     # VCMS to VSS
    "ri": _RES,      # VCMS to VCMI, the terminations' feed
    "rk1": _RES,     # VB2 to VK, the catchers' bases
    "rk2": _RES,     # VK to VSS
    "rf": _RES,      # XP and XN to TAIL, the floor current of the off cascode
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


def _clamp(name, cathode, anode, group):
    """An npn13G2 used as its base-collector diode: base and emitter on the anode, collector on the cathode."""
    return _npn(name, cathode, anode, anode, group)


def _rppd(name, one, two, group):
    return f"X{name} {one} {two} VSS {kit.RPPD} w={_um(group['w_um'])} l={_um(group['l_um'])} b=0 m=1"


def _cmim(name, top, bottom, group, count=1):
    return f"X{name} {top} {bottom} {kit.CMIM} w={_um(group['w_um'])} l={_um(group['l_um'])} m={count}"


def _hv_nmos(name, drain, gate, source, group):
    return (f"X{name} {drain} {gate} {source} VSS {kit.HV_NMOS} w={_um(group['w_um'])} l={_um(group['l_um'])} "
            f"ng={group['ng']} m=1")


def cards(point, coupling=True, tied=False, skew=None):
    """The device lines of rx_amp. coupling=False leaves out CCP and CCN (the C = 0 cell). tied=True also leaves
    out RBP and RBN and ties each base of Q2 to VB2: the same-size cell as a plain cascode with decoupled bases,
    which the boost study compares and which is no library cell. skew maps one of SKEWED to the fields that it
    takes instead of its group's, for the optimiser's supply-rejection runs."""
    if tied and coupling:
        raise ValueError("a cascode with its bases tied to VB2 has no coupling capacitors")
    skew = skew or {}
    unknown = sorted(set(skew) - set(SKEWED))
    if unknown:
        raise ValueError(f"only {', '.join(SKEWED)} can be skewed, not {', '.join(unknown)}")
    rlp = {**point["rl"], **skew.get("RLP", {})}
    ccp = {**point["cc"], **skew.get("CCP", {})}
    b2p, b2n = ("VB2", "VB2") if tied else ("B2P", "B2N")
    lines = [
        "* INPUT PAIR",
        _npn("Q1P", "XP", "INP", "TAIL", point["q1"]),
        _npn("Q1N", "XN", "INN", "TAIL", point["q1"]),
        "* CASCODE",
        _npn("Q2P", "OUTN", b2p, "XP", point["q2"]),
        _npn("Q2N", "OUTP", b2n, "XN", point["q2"]),
    ]
    if coupling:
        lines += [
            "* CROSS-COUPLING, TOP PLATE ON THE BASE",
            _cmim("CCP", "B2N", "XP", ccp),
            _cmim("CCN", "B2P", "XN", point["cc"]),
        ]
    if not tied:
        lines += [
            _rppd("RBP", "VB2", "B2P", point["rb"]),
            _rppd("RBN", "VB2", "B2N", point["rb"]),
        ]
    lines += [
        "* LOADS",
        _rppd("RLP", "VCC", "OUTP", rlp),
        _rppd("RLN", "VCC", "OUTN", point["rl"]),
        "* TAIL MIRROR",
        _hv_nmos("MT", "TAIL", "GREF", "VSS", point["mt"]),
        _hv_nmos("MR", "GREF", "GREF", "VSS", point["mr"]),
        _rppd("RREF", "VCC", "GREF", point["rref"]),
        "* BIAS STRING",
        _rppd("RS1", "VCC", "VB2", point["rs1"]),
        _npn("QD", "VB2", "VB2", "VDE", point["qd"]),
        _rppd("RS2", "VDE", "VCMS", point["rs2"]),
        _rppd("RS3", "VCMS", "VSS", point["rs3"]),
        _cmim("CB2", "VB2", "VCC", point["cb2"], point["cb2"]["count"]),
        "* TERMINATIONS, FED FROM THE STRING THROUGH RI",
        _rppd("RI", "VCMS", "VCMI", point["ri"]),
        _cmim("CCM", "VCMI", "VCC", point["ccm"], point["ccm"]["count"]),
        _rppd("RTP", "INP", "VCMI", point["rt"]),
        _rppd("RTN", "INN", "VCMI", point["rt"]),
        "* TAIL CATCHERS, WHICH HOLD THE TAIL WHILE THE INPUT COUPLINGS CHARGE",
        _npn("QKP", "XP", "VK", "TAIL", point["qk"]),
        _npn("QKN", "XN", "VK", "TAIL", point["qk"]),
        _rppd("RK1", "VB2", "VK", point["rk1"]),
        _rppd("RK2", "VK", "VSS", point["rk2"]),
        "* FLOOR RESISTORS, WHICH KEEP THE OFF CASCODE CONDUCTING THROUGH A LONG RUN",
        _rppd("RFP", "XP", "TAIL", point["rf"]),
        _rppd("RFN", "XN", "TAIL", point["rf"]),
        "* EMITTER-BASE CLAMPS FOR POWER-DOWN, BASE-COLLECTOR DIODES WITH THE EMITTER ON THE BASE",
        _clamp("DQD", "VB2", "VDE", point["dq"]),
        _clamp("DQ2P", b2p, "XP", point["dq"]),
        _clamp("DQ2N", b2n, "XN", point["dq"]),
        _clamp("DQK", "VK", "TAIL", point["dq"]),
    ]
    return lines


def subcircuit(point, name="rx_amp", coupling=True, wiring_ff=0.0, tied=False, skew=None):
    """The subcircuit text. wiring_ff adds a pre-layout allowance on every signal net, for sizing runs only."""
    body = cards(point, coupling, tied, skew)
    if wiring_ff:
        nets = [net for net in SIGNAL_NETS if not (tied and net in ("B2P", "B2N"))]
        body += ["* PRE-LAYOUT WIRING ALLOWANCE"]
        body += [f"Cwire_{net} {net} VSS {wiring_ff:g}f" for net in nets]
    return "\n".join([f".subckt {name} {' '.join(PORTS)}", *body, f".ends {name}", ""])
