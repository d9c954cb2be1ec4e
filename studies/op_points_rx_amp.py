import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Put this work tree ahead of any installed fatcasc, so a clone studies its own code.
sys.path.insert(0, str(ROOT))

from fatcasc import kit, spice  # noqa: E402
from fatcasc.netlist import rx_amp  # noqa: E402

COLUMNS = ("tail_ma", "vcc_vb2_v", "vbe2_v", "ic1_ma", "rl_ohm",
           "cbe1_ff", "cbc1_ff", "ccs1_ff", "cbe2_ff", "cbc2_ff", "ccs2_ff", "rb1_ohm")


def main():
    point = rx_amp.read(ROOT / "designs" / "rx_amp.toml")
    body = spice.deck_body(ROOT / "studies" / "op_points_rx_amp.sp")
    params = {"rl_w": f"{point['rl']['w_um']}u", "rl_l": f"{point['rl']['l_um']}u"}
    work = ROOT / "build" / "studies" / "op_points"
    print("corner".ljust(16) + "".join(name.rjust(11) for name in COLUMNS))
    for corner in kit.corners("rx_amp"):
        figures = spice.run(corner, body, [ROOT / "cells" / "rx_amp.spice"], work / corner.name, params=params).figures
        missing = [name for name in COLUMNS if name not in figures]
        if missing:
            sys.exit(f"op_points: {corner.name} printed no {', '.join(missing)}")
        print(corner.name.ljust(16) + "".join(f"{figures[name]:11.4g}" for name in COLUMNS))


if __name__ == "__main__":
    main()
