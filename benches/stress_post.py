"""Collector current per emitter for the stress bench: each HBT's largest held-DC current over its Nx."""

import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*ic_(\w+)_ma\s*=\s*(\S+)\s*$", re.I)
HBT = re.compile(r"^x(\w+)\s.*\bnpn13G2\b", re.I)
EMITTERS = re.compile(r"\bNx\s*=\s*(\S+)", re.I)
WHOLE = re.compile(r"[0-9]+")
UNREAD_MA = -100.0


class PostError(Exception):
    pass


def currents(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise PostError(f"garbled current: {line.strip()}") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise PostError(f"current is not a number: {line.strip()}")
            # The bench starts every maximum at -1000 mA, so a device whose current was never read stays there.
            # Clamps and catchers that are off read about zero, which is a real current.
            if value <= UNREAD_MA:
                raise PostError(f"current was never read: {line.strip()}")
            found[match[1].lower()] = value
    if not found:
        raise PostError("the run printed no collector current")
    return found


def emitters(netlist):
    found = {}
    for line in netlist.splitlines():
        match = HBT.match(line.strip())
        if not match:
            continue
        name = match[1].lower()
        count = EMITTERS.search(line)
        if not count:
            raise PostError(f"x{name} has no Nx")
        if not WHOLE.fullmatch(count[1]):
            raise PostError(f"x{name} has Nx={count[1]}, which is not a whole number")
        if int(count[1]) < 1:
            raise PostError(f"x{name} has Nx={count[1]}, fewer than one emitter")
        found[name] = int(count[1])
    if not found:
        raise PostError("the schematic holds no npn13G2")
    return found


def per_emitter(log, netlist):
    """The largest collector current per emitter, in mA, and the device that carries it."""
    current, count = currents(log), emitters(netlist)
    if set(current) != set(count):
        missing = sorted(set(count) - set(current))
        extra = sorted(set(current) - set(count))
        raise PostError(f"currents and schematic disagree: no current for {missing}, no device for {extra}")
    worst = max(current, key=lambda name: current[name] / count[name])
    return current[worst] / count[worst], worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    schematic = Path(os.environ.get("STRESS_SCHEMATIC", "build/cells/rx_amp.spice"))
    try:
        log = (folder / "run.log").read_text()
        netlist = schematic.read_text()
        value, device = per_emitter(log, netlist)
    except (OSError, PostError) as error:
        print(f"stress_post: error: {error}", file=sys.stderr)
        return 1
    print(f"ic_per_nx_ma = {value:.6e}")
    print(f"* worst emitter current in x{device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
