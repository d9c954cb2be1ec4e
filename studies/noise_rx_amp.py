import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Put this work tree ahead of any installed fatcasc, so a clone studies its own code.
sys.path.insert(0, str(ROOT))

from fatcasc import kit, spice  # noqa: E402
from fatcasc.equations import amp  # noqa: E402
from fatcasc.netlist import rx_amp  # noqa: E402

SCHEMATIC = ROOT / "cells" / "rx_amp.spice"
BENCH = ROOT / "benches" / "noise.sp"
WORK = ROOT / "build" / "studies" / "noise"
BAND_HZ = (1e9, 2e9)
CORNERS = ("tt", "slow_hot")

# The noise bench's circuit with ngspice's summary over one band: input-referred V^2 of each device and part
SUMMARY = f"""
.control
set sqrnoise
noise v(outp,outn) vs lin 2 {BAND_HZ[0]:g} {BAND_HZ[1]:g} 1
setplot noise2
print all
.endc
"""
TOTAL = re.compile(r"^inoise_total_\w\.xdut\.(\w+)\.(\w+?)(?:_(\w[\w ]*?))? = (\S+)$")

# Device groups of the table, and the parts of Q1 shown apart
GROUPS = {"termination": ("xrtp", "xrtn"), "input pair": ("xq1p", "xq1n"), "loads": ("xrlp", "xrln"),
          "cascode": ("xq2p", "xq2n"), "cascode bases": ("xrbp", "xrbn")}
Q1_PARTS = {"base resistances": ("rb", "rbi", "rbp"), "emitter resistance": ("re",), "collector shot": ("ic",),
            "base shot": ("ib",)}


class StudyError(Exception):
    pass


def contributions(log):
    """{device: total} and {(device, part): value} of the summary, in V^2 referred to the source. An npn13G2
    instance holds more than one element (the VBIC transistor and its substrate and thermal resistors)."""
    totals, parts = {}, {}
    for line in log.splitlines():
        match = TOTAL.match(line.strip())
        if not match:
            continue
        device, _, part, value = match.groups()
        if part is None:
            totals[device] = totals.get(device, 0.0) + float(value)
        else:
            parts[(device, part.split()[0].lower())] = float(value)
    missing = [device for devices in GROUPS.values() for device in devices if device not in totals]
    missing += [f"{device} {kind}" for device in GROUPS["input pair"] for kinds in Q1_PARTS.values()
                for kind in kinds if (device, kind) not in parts]
    if missing:
        raise StudyError(f"the noise summary has no {', '.join(missing)}")
    return totals, parts


def main():
    point = rx_amp.read(ROOT / "designs" / "rx_amp.toml")
    body = spice.deck_body(BENCH)
    body = body[:body.index(".control")] + SUMMARY
    reference = 4 * amp.BOLTZMANN * amp.REFERENCE_K * 2 * amp.SYSTEM_OHM * (BAND_HZ[1] - BAND_HZ[0])
    for name in CORNERS:
        corner = kit.corner("rx_amp", name)
        totals, parts = contributions(spice.run(corner, body, [SCHEMATIC], WORK / name).log)
        factor = 1 + sum(totals.values()) / reference
        print(f"\n{name}: noise factor {factor:.3f}, {10 * math.log10(factor):.2f} dB from "
              f"{BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz (equation at 1 GHz "
              f"{amp.noise_figure_db(point, corner, BAND_HZ[0]):.2f} dB)")
        print("  source, the reference".ljust(34) + "1.000")
        shown = set()
        for label, devices in GROUPS.items():
            print(f"  {label}".ljust(34) + f"{sum(totals[device] for device in devices) / reference:.3f}")
            shown.update(devices)
            if label == "input pair":
                for part, kinds in Q1_PARTS.items():
                    value = sum(parts[(device, kind)] for device in devices for kind in kinds)
                    print(f"    {part}".ljust(34) + f"{value / reference:.3f}")
        rest = sum(value for device, value in totals.items() if device not in shown)
        print("  everything else".ljust(34) + f"{rest / reference:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, spice.SpiceError, kit.KitError) as error:
        sys.exit(f"noise: {error}")
