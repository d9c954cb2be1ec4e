import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Put this work tree ahead of any installed fatcasc, so a clone studies its own code.
sys.path.insert(0, str(ROOT))

from fatcasc import kit, spice  # noqa: E402
from fatcasc.equations import amp  # noqa: E402
from fatcasc.netlist import rx_amp  # noqa: E402

SCHEMATIC = ROOT / "cells" / "rx_amp.spice"
DECK = ROOT / "studies" / "self_heating_rx_amp.sp"
WORK = ROOT / "build" / "studies" / "self_heating"
POWERS = ("p1_quiet_mw", "p2_quiet_mw", "p1_held_mw", "p2_held_mw")
COLD_AMBIENT = -56.0  # brings Q2 to about -40 C at the cold corners
BREAKDOWN = ("stress.vce_max_v", "edge.vce_edge_v", "edge.veb_edge_v", "power.vce_max_v", "power.veb_max_v")


class StudyError(Exception):
    pass


def rises_k(point, powers):
    """Junction temperature above ambient of Q1P and Q2P, from their dissipation in mW."""
    missing = [name for name in POWERS if name not in powers]
    if missing:
        raise StudyError(f"the run printed no {', '.join(missing)}")
    q1, q2 = amp.rth_k_per_w(point["q1"]["nx"]), amp.rth_k_per_w(point["q2"]["nx"])
    return {name.replace("_mw", "_k"): powers[name] * 1e-3 * (q1 if name.startswith("p1") else q2)
            for name in POWERS}


def breakdown(corner, folder):
    found = {}
    for bench in ("stress", "edge", "power"):
        names = [name.split(".", 1)[1] for name in BREAKDOWN if name.startswith(f"{bench}.")]
        figures = spice.run_printing(corner, spice.deck_body(ROOT / "benches" / f"{bench}.sp"), [SCHEMATIC], names,
                                     folder / bench)
        found.update({f"{bench}.{name}": figures[name] for name in names})
    return found


def main():
    point = rx_amp.read(ROOT / "designs" / "rx_amp.toml")
    columns = [name.replace("_mw", "_k") for name in POWERS]
    print("corner".ljust(16) + "".join(name.rjust(14) for name in columns))
    for corner in kit.corners("rx_amp"):
        powers = spice.run(corner, spice.deck_body(DECK), [SCHEMATIC], WORK / corner.name).figures
        rises = rises_k(point, powers)
        print(corner.name.ljust(16) + "".join(f"{rises[name]:14.2f}" for name in columns))

    print("\nbreakdown figures at the locked ambient and at", COLD_AMBIENT, "C")
    print("corner".ljust(16) + "ambient".rjust(9) + "".join(name.rjust(19) for name in BREAKDOWN))
    for name in ("slow_cold_high", "fast_cold"):
        locked = kit.corner("rx_amp", name)
        for corner in (locked, dataclasses.replace(locked, temp=COLD_AMBIENT)):
            found = breakdown(corner, WORK / f"{name}_{corner.temp:g}")
            print(name.ljust(16) + f"{corner.temp:9g}" + "".join(f"{found[key]:19.3f}" for key in BREAKDOWN))


if __name__ == "__main__":
    try:
        main()
    except (StudyError, spice.SpiceError, kit.KitError) as error:
        sys.exit(f"self_heating: {error}")
