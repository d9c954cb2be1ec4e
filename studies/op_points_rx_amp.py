import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Put this work tree ahead of any installed fatcasc, so a clone studies its own code.
sys.path.insert(0, str(ROOT))

from fatcasc import kit, spice  # noqa: E402
from fatcasc.netlist import rx_amp  # noqa: E402

SCHEMATIC = ROOT / "cells" / "rx_amp.spice"
DECK = ROOT / "studies" / "op_points_rx_amp.sp"
WORK = ROOT / "build" / "studies" / "op_points"
COLUMNS = ("tail_ma", "vcc_vb2_v", "vbe2_v", "vbe2_held_v", "ic1_ma", "rl_ohm",
           "cbe1_ff", "cbc1_ff", "ccs1_ff", "cbe2_ff", "cbc2_ff", "ccs2_ff", "rb1_ohm")


def corner_figures(corner, point, folder):
    """Figures of one operating point of the committed schematic. Every column must be printed."""
    params = {"rl_w": f"{point['rl']['w_um']}u", "rl_l": f"{point['rl']['l_um']}u"}
    return spice.run_printing(corner, spice.deck_body(DECK), [SCHEMATIC], COLUMNS, folder, params=params)


def main():
    point = rx_amp.read(ROOT / "designs" / "rx_amp.toml")
    print("corner".ljust(16) + "".join(name.rjust(13) for name in COLUMNS))
    for corner in kit.corners("rx_amp"):
        figures = corner_figures(corner, point, WORK / corner.name)
        print(corner.name.ljust(16) + "".join(f"{figures[name]:13.4g}" for name in COLUMNS))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, kit.KitError) as error:
        sys.exit(f"op_points: {error}")
