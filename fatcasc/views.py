"""Pictures for the datasheets from a finished signoff run."""

import math
import re
from pathlib import Path

import numpy as np

from . import kit

SIGNOFF_RUN = kit.ROOT / "build" / "signoff" / "rx_amp"
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<seed>\d+)$")


class ViewError(Exception):
    pass


def row(block, name):
    found = kit.limits(block).get(name)
    if found is None:
        raise ViewError(f"{block} has no row {name}")
    return found


def read_curve(path):
    """(frequency, PSRR, CM PSR) of one psrr.txt, as wrdata writes it: frequency and value for each vector."""
    try:
        if not Path(path).read_text().strip():
            raise ValueError("empty")
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ViewError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 4:
        raise ViewError(f"{path}: {table.shape[1]} columns in {table.shape[0]} lines, not 4 columns in 2 or more")
    if not np.all(np.isfinite(table)):
        raise ViewError(f"{path} holds NaN or inf")
    if not np.array_equal(table[:, 0], table[:, 2]) or np.any(np.diff(table[:, 0]) <= 0):
        raise ViewError(f"{path}: the frequencies do not rise together in both vectors")
    return table[:, 0], table[:, 1], table[:, 3]


def psrr_curves(run=SIGNOFF_RUN, corner="tt", block="rx_amp"):
    """{seed: curve} of every mismatch sample of the psrr bench at a corner. Each seed that the row asks for must
    be there, and nothing else."""
    folder = Path(run) / "spec" / "psrr"
    if not folder.is_dir():
        raise ViewError(f"no psrr runs in {folder}; run signoff first")
    seeds = {}
    for path in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(path.name)
        if match and match["corner"] == corner:
            seeds[int(match["seed"])] = path / "psrr.txt"
    wanted = set(range(1, row(block, "psrr")["samples"] + 1))
    if set(seeds) != wanted:
        missing, extra = sorted(wanted - set(seeds)), sorted(set(seeds) - wanted)
        raise ViewError(f"{corner} samples in {folder}: missing {missing or 'none'}, unexpected {extra or 'none'}")
    return {seed: read_curve(path) for seed, path in sorted(seeds.items())}


def plot_psrr(curves, limit_db, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not curves:
        raise ViewError("no curves to draw")
    figure, axes = plt.subplots(figsize=(7.5, 4.5))
    least = math.inf
    for freq, psrr, _ in curves.values():
        axes.semilogx(freq, psrr, color="tab:blue", linewidth=0.8, alpha=0.6)
        least = min(least, float(psrr.min()))
    axes.axhline(limit_db, color="tab:red", linestyle="--", label=f"row psrr, {limit_db:g} dB")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title(f"{title}\nleast {least:.1f} dB", fontsize=10)
    axes.set_ylim(min(limit_db, least) - 10, None)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return Path(path)
