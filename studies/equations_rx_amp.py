import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Put this work tree ahead of any installed fatcasc, so a clone studies its own code.
sys.path.insert(0, str(ROOT))

from fatcasc import kit, spice  # noqa: E402
from fatcasc.equations import amp  # noqa: E402
from fatcasc.netlist import rx_amp  # noqa: E402

SCHEMATIC = ROOT / "cells" / "rx_amp.spice"
WORK = ROOT / "build" / "studies" / "equations"
BENCH_FIGURES = {"ac": ("gain_db", "bw_ghz", "peaking_db"), "op": ("icc_ma",)}
SEEDS = range(1, 31)  # signoff's mismatch samples of the psrr row


def simulated(corners):
    """Figures of the ac and op benches on the schematic at each corner, through one pool."""
    runs = {(corner.name, bench): (corner, spice.deck_body(ROOT / "benches" / f"{bench}.sp"), [SCHEMATIC], None, None)
            for corner in corners for bench in BENCH_FIGURES}
    results = spice.run_all(list(runs.values()), WORK, [f"{bench} at {name}" for name, bench in runs])
    found = {}
    for (name, bench), result in zip(runs, results.values()):
        figures = spice.need(result.figures, BENCH_FIGURES[bench], f"{bench} at {name}")
        found.setdefault(name, {}).update({figure: figures[figure] for figure in BENCH_FIGURES[bench]})
    return found


def rejection_and_noise(corners):
    """Least psrr_db of the 30 mismatch samples and nf_1ghz_db of the noise bench on the schematic at each corner."""
    psrr, noise = (spice.deck_body(ROOT / "benches" / f"{bench}.sp") for bench in ("psrr", "noise"))
    runs, labels = [], []
    for corner in corners:
        runs += [(corner, psrr, [SCHEMATIC], seed, None) for seed in SEEDS] + [(corner, noise, [SCHEMATIC], None, None)]
        labels += [f"psrr at {corner.name}, seed {seed}" for seed in SEEDS] + [f"noise at {corner.name}"]
    results = spice.run_all(runs, WORK / "rejection", labels)
    found = {}
    for corner in corners:
        least = min(spice.need(results[f"psrr at {corner.name}, seed {seed}"].figures, ["psrr_db"], "psrr")["psrr_db"]
                    for seed in SEEDS)
        noise_db = spice.need(results[f"noise at {corner.name}"].figures, ["nf_1ghz_db"], "noise")["nf_1ghz_db"]
        found[corner.name] = {"psrr_db": least, "nf_1ghz_db": noise_db}
    return found


def by_hand(point, corner):
    held = amp.stack(point, corner, amp.HELD_V)
    device, density = amp.ic_density_ma(point, corner)
    tau = amp.time_constants(point, corner)
    return {"gain_db": amp.gain_db(point, corner), "bw_ghz": amp.bandwidth_ghz(point, corner),
            "peaking_db": amp.peaking_db(point, corner), "icc_ma": amp.supply_current_at(point, corner),
            "tau_ps": " / ".join(f"{1e12 * tau[node]:.2f}" for node in ("input", "cascode_emitter", "output")),
            "density": f"{density:.2f} ({device.upper()})",
            "vce2_held_v": max(held["vce_q2p_v"], held["vce_q2n_v"])}


def main():
    point = rx_amp.read(ROOT / "designs" / "rx_amp.toml")
    corners = kit.corners("rx_amp")
    bench = simulated(corners)

    print("| corner | gain, hand / ngspice | bandwidth, hand / ngspice | peaking, hand / ngspice "
          "| supply current, hand / ngspice | time constants (input / emitter / output) "
          "| current per emitter, held | VCE2, held |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in corners:
        hand, sim = by_hand(point, corner), bench[corner.name]
        print(f"| {corner.name} | {hand['gain_db']:.2f} / {sim['gain_db']:.2f} dB "
              f"| {hand['bw_ghz']:.2f} / {sim['bw_ghz']:.2f} GHz "
              f"| {hand['peaking_db']:.3f} / {sim['peaking_db']:.3f} dB "
              f"| {hand['icc_ma']:.2f} / {sim['icc_ma']:.2f} mA | {hand['tau_ps']} ps "
              f"| {hand['density']} mA | {hand['vce2_held_v']:.3f} V |")

    rejection = rejection_and_noise(corners)
    print("\n| corner | PSRR, 3-sigma skew by hand / least of 30 samples | noise figure at 1 GHz, hand / ngspice |")
    print("|---|---|---|")
    for corner in corners:
        sign, hand = amp.psrr_db(point, corner)
        sim = rejection[corner.name]
        print(f"| {corner.name} | {hand:.2f} ({'+' if sign > 0 else '-'}) / {sim['psrr_db']:.2f} dB "
              f"| {amp.noise_figure_db(point, corner, 1e9):.2f} / {sim['nf_1ghz_db']:.2f} dB |")


if __name__ == "__main__":
    main()
