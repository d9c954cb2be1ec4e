import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Put this work tree ahead of any installed fatcasc, so a clone studies its own code.
sys.path.insert(0, str(ROOT))

from fatcasc import kit, spice  # noqa: E402

WORK = ROOT / "build" / "studies" / "long_run"
FIRST_EDGE_NS = 1.0
EDGE_NS = 0.015
SAMPLES_NS = (1.5, 3, 10, 30, 100, 300, 1000, 2000)
BOLTZMANN_OVER_Q = 8.617333e-5
SETTLED_V = 1e-3

# Each junction as (figure, device, high node, low node), in the order of the benches
JUNCTIONS = [
    ("vce", "Q1P", "xdut.xp", "xdut.tail"), ("vce", "Q1N", "xdut.xn", "xdut.tail"),
    ("vce", "Q2P", "outn", "xdut.xp"), ("vce", "Q2N", "outp", "xdut.xn"),
    ("vce", "QD", "xdut.vb2", "xdut.vde"), ("vce", "DQ2P", "xdut.b2p", "xdut.xp"),
    ("vce", "DQ2N", "xdut.b2n", "xdut.xn"), ("vce", "DQK", "xdut.vk", "xdut.tail"),
    ("vcb", "Q1P", "xdut.xp", "inp"), ("vcb", "Q1N", "xdut.xn", "inn"),
    ("vcb", "Q2P", "outn", "xdut.b2p"), ("vcb", "Q2N", "outp", "xdut.b2n"),
    ("vcb", "QKP", "xdut.xp", "xdut.vk"), ("vcb", "QKN", "xdut.xn", "xdut.vk"),
    ("vcb", "QD", "xdut.vb2", "xdut.vde"), ("vcb", "DQ2P", "xdut.b2p", "xdut.xp"),
    ("vcb", "DQ2N", "xdut.b2n", "xdut.xn"), ("vcb", "DQK", "xdut.vk", "xdut.tail"),
    ("veb", "Q1P", "xdut.tail", "inp"), ("veb", "Q1N", "xdut.tail", "inn"),
    ("veb", "Q2P", "xdut.xp", "xdut.b2p"), ("veb", "Q2N", "xdut.xn", "xdut.b2n"),
    ("veb", "QD", "xdut.vde", "xdut.vb2"), ("veb", "QK", "xdut.tail", "xdut.vk"),
]
NPN_LINE = re.compile(r"^(x\S+\s.*\bnpn13g2\b.*)$", re.I | re.M)


class StudyError(Exception):
    pass


def off_side(sign):
    """The side whose input pair is off during the opposite run, which the source starts with -sign."""
    if sign not in (1, -1):
        raise StudyError(f"sign must be 1 or -1, not {sign}")
    return "p" if sign > 0 else "n"


def deck(sign, run_ns, coupling):
    """The deck body: the first long run as the operating point, the opposite run from 1 ns, then the return."""
    side = off_side(sign)
    back_ns = FIRST_EDGE_NS + run_ns
    level = 0.4 * sign
    lines = [
        "Vcc vcc 0 {vdd}",
        "Xdut vcc 0 inp inn outp outn rx_amp",
        "Clp outp 0 50f",
        "Cln outn 0 50f",
        f"Vd d 0 pwl(0 {level} {FIRST_EDGE_NS}n {level} {FIRST_EDGE_NS + EDGE_NS}n {-level} "
        f"{back_ns}n {-level} {back_ns + EDGE_NS}n {level})",
        "Bp sp 0 V = v(d)/2",
        "Bn sn 0 V = -v(d)/2",
        "Rsp sp sp1 50",
        "Rsn sn sn1 50",
        f"Cbp sp1 inp {coupling}",
        f"Cbn sn1 inn {coupling}",
        ".control",
        f"save all @q.xdut.xq2{side}.qnpn13g2[ic] @q.xdut.xq1{side}.qnpn13g2[ic] @q.xdut.xqk{side}.qnpn13g2[ic]",
        f"tran 1p {back_ns + 2}n 0 20p",
        "let pins = v(inp)-v(inn)",
        f"meas tran pins_before find pins at={back_ns}n",
        f"meas tran pins_after find pins at={back_ns + 0.5}n",
    ]
    for index, (figure, _, high, low) in enumerate(JUNCTIONS):
        lines += [f"let j{index} = v({high})-v({low})",
                  f"meas tran j{index}_{figure} max j{index} from={back_ns - 0.01}n"]
    for sample in SAMPLES_NS:
        if sample >= back_ns:
            continue
        tag = f"{sample:g}".replace(".", "p")
        lines += [f"meas tran x_{tag} find v(xdut.x{side}) at={sample}n",
                  f"meas tran q2_{tag} find @q.xdut.xq2{side}.qnpn13g2[ic] at={sample}n",
                  f"meas tran q1_{tag} find @q.xdut.xq1{side}.qnpn13g2[ic] at={sample}n",
                  f"meas tran qk_{tag} find @q.xdut.xqk{side}.qnpn13g2[ic] at={sample}n"]
    lines.append(".endc")
    return "\n".join(lines)


def worst(figures):
    """{figure: (value, device)} of the largest voltage of each kind at the return edge."""
    found = {}
    for index, (figure, device, _, _) in enumerate(JUNCTIONS):
        name = f"j{index}_{figure}"
        if name not in figures:
            raise StudyError(f"the run printed no {name} ({device})")
        value = figures[name]
        if figure not in found or value > found[figure][0]:
            found[figure] = (value, device)
    return found


def creep(figures, run_ns):
    """[(time in ns after the opposite edge, emitter node of the off side, collector currents in A)]."""
    rows = []
    for sample in SAMPLES_NS:
        if sample >= FIRST_EDGE_NS + run_ns:
            continue
        tag = f"{sample:g}".replace(".", "p")
        names = [f"{part}_{tag}" for part in ("x", "q2", "q1", "qk")]
        missing = [name for name in names if name not in figures]
        if missing:
            raise StudyError(f"the run printed no {', '.join(missing)}")
        rows.append((sample - FIRST_EDGE_NS, *(figures[name] for name in names)))
    if len(rows) < 2:
        raise StudyError("the opposite run is too short to show the creep")
    return rows


def slope_mv_per_decade(rows, start_ns, stop_ns):
    """Rise of the off emitter node per decade of time between the samples nearest start_ns and stop_ns."""
    if not 0 < start_ns < stop_ns:
        raise StudyError(f"no decade between {start_ns} and {stop_ns} ns")
    first = min(rows, key=lambda row: abs(math.log(row[0] / start_ns)))
    last = min(rows, key=lambda row: abs(math.log(row[0] / stop_ns)))
    if last[0] <= first[0]:
        raise StudyError(f"the samples near {start_ns} and {stop_ns} ns are the same or reversed")
    return 1e3 * (last[1] - first[1]) / math.log10(last[0] / first[0])


def charging_ff(rows):
    """[(mid time in ns, capacitance in fF or None)] of the off emitter node between samples: the net current
    into it (the off cascode's emitter current less the off pair's and catcher's collector currents) over its
    slope. The current is the geometric mean of the two samples, within about 5 % of the mean of a current that
    falls as 1/t over a factor of three in time. An interval where the node rises by less than SETTLED_V, or where
    those currents do not charge it (late in a long run, when the decaying pins turn the off pair on and other
    currents take over), has no figure."""
    found = []
    for early, late in zip(rows, rows[1:]):
        rise = late[1] - early[1]
        currents = [row[2] - row[3] - row[4] for row in (early, late)]
        middle = (early[0] + late[0]) / 2
        if rise < SETTLED_V or min(currents) <= 0:
            found.append((middle, None))
        else:
            found.append((middle, 1e15 * math.sqrt(currents[0] * currents[1]) * (late[0] - early[0]) * 1e-9 / rise))
    return found


def without_self_heating(text):
    """The netlist with selft=0 on every npn13G2 instance, which removes the thermal network."""
    changed, count = NPN_LINE.subn(lambda match: match[1] + " selft=0", text)
    if not count:
        raise StudyError("the netlist holds no npn13G2 instance")
    return changed


def bound_holds(long_runs, bench):
    """Whether the edge bench's figure of each kind lies at or above every long run's. long_runs is a list of
    worst() results and bench maps vce, vcb and veb to the bench's figure."""
    missing = [figure for figure in ("vce", "vcb", "veb") if figure not in bench]
    if missing or not long_runs:
        raise StudyError(f"nothing to compare: bench figures missing {missing} or no long run")
    return {figure: all(found[figure][0] <= bench[figure] for found in long_runs) for figure in bench}


def run(corner, netlist, sign, run_ns, coupling, folder):
    return spice.run(corner, deck(sign, run_ns, coupling), [netlist], folder).figures


def report(title, corner, figures, run_ns):
    thermal_mv = 1e3 * BOLTZMANN_OVER_Q * (corner.temp + 273.15) * math.log(10)
    print(f"\n{title}")
    print(f"pins {figures['pins_before'] * 1e3:.0f} mV before the return edge and "
          f"{figures['pins_after'] * 1e3:.0f} mV after it")
    print("after the opposite edge".ljust(24) + "off X".rjust(9) + "Q2 off".rjust(12) + "Q1 off".rjust(12)
          + "catcher".rjust(12))
    rows = creep(figures, run_ns)
    for time_ns, node, q2, q1, catcher in rows:
        print(f"{time_ns:10.1f} ns".ljust(24) + f"{node:9.4f}" + f"{q2:12.3e}" + f"{q1:12.3e}" + f"{catcher:12.3e}")
    if rows[-1][0] >= 100:
        print(f"rise per decade from 10 ns to {rows[-1][0]:.0f} ns: {slope_mv_per_decade(rows, 10, rows[-1][0]):.1f} mV, "
              f"against VT ln 10 = {thermal_mv:.1f} mV")
    print("capacitance charged, fF:", " ".join("none" if capacitance is None else f"{capacitance:.0f}"
                                                + f" ({time_ns:.0f} ns)" for time_ns, capacitance in charging_ff(rows)))
    found = worst(figures)
    for figure, (value, device) in found.items():
        print(f"largest {figure} at the return edge: {value:.3f} V ({device})")
    return found


def main():
    parser = argparse.ArgumentParser(description="rx_amp through a long opposite run and the return edge")
    parser.add_argument("--netlist", type=Path, default=ROOT / "cells" / "rx_amp.spice")
    parser.add_argument("--corner", default="slow_cold_high")
    parser.add_argument("--coupling", default="100n")
    parser.add_argument("--runs", default="700,2200", help="opposite runs in ns")
    parser.add_argument("--signs", default="1", help="1, -1 or 1,-1")
    parser.add_argument("--self-heating-off", action="store_true", help="also run with selft=0")
    arguments = parser.parse_args()

    corner = kit.corner("rx_amp", arguments.corner)
    netlists = [("", arguments.netlist)]
    if arguments.self_heating_off:
        cool = WORK / "without_self_heating.spice"
        cool.parent.mkdir(parents=True, exist_ok=True)
        cool.write_text(without_self_heating(arguments.netlist.read_text()))
        netlists.append((", selft=0", cool))
    print(f"{arguments.netlist} at {corner.name}, {arguments.coupling} couplings", flush=True)
    long_runs = []
    for run_ns in (float(text) for text in arguments.runs.split(",")):
        for sign in (int(text) for text in arguments.signs.split(",")):
            for label, netlist in netlists:
                folder = WORK / f"{corner.name}_{run_ns:g}_{sign}{label.replace(', selft=0', '_cool')}"
                figures = run(corner, netlist, sign, run_ns, arguments.coupling, folder)
                long_runs.append(report(f"opposite run {run_ns:g} ns, Q1{off_side(sign).upper()} off{label}", corner,
                                        figures, run_ns))

    names = ["vce_edge_v", "vcb_edge_v", "veb_edge_v"]
    printed = spice.run_printing(corner, spice.deck_body(ROOT / "benches" / "edge.sp"), [arguments.netlist], names,
                                 WORK / f"{corner.name}_edge_bench")
    bench = {name.split("_")[0]: printed[name] for name in names}
    holds = bound_holds(long_runs, bench)
    print("\nedge bench on the same netlist: " + ", ".join(f"{figure} {value:.3f} V" for figure, value in bench.items()))
    for figure, good in holds.items():
        print(f"{figure}: the bench {'lies at or above' if good else 'lies BELOW'} every long run")
    return 0 if all(holds.values()) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, spice.SpiceError, kit.KitError, OSError) as error:
        sys.exit(f"long_run: {error}")
