import math
import numbers
import operator
from collections.abc import Mapping

import numpy as np

EDGE_DB = 3.0  # fall below the first sample that marks the band edge

# Strict comparisons, so a tie keeps the corner written first.
BEATS = {"min": operator.lt, "max": operator.gt}


class FigureError(Exception):
    pass


# RESPONSE CHECKS
def _response(freq_hz, gain_db):
    """Frequency and gain as float arrays, once they hold a response that a figure can be read from."""
    arrays = []
    for name, values in (("frequency", freq_hz), ("gain", gain_db)):
        try:
            array = np.asarray(values)
        except (TypeError, ValueError) as error:
            raise FigureError(f"{name} is not an array of numbers ({error})") from None
        if array.ndim != 1 or array.dtype.kind not in "iuf":
            raise FigureError(f"{name} must be a flat sequence of real numbers, not {array.ndim}-D of {array.dtype}")
        arrays.append(array.astype(float))
    freq, gain = arrays

    if len(freq) != len(gain):
        raise FigureError(f"{len(freq)} frequencies against {len(gain)} gains")
    if len(freq) < 2:
        raise FigureError(f"a response needs at least 2 samples, not {len(freq)}")
    for name, array in (("frequency", freq), ("gain", gain)):
        broken = np.flatnonzero(~np.isfinite(array))
        if broken.size:
            raise FigureError(f"{name} holds NaN or inf at sample {int(broken[0])}")
    if freq[0] <= 0:
        raise FigureError(f"frequency must be positive, not {freq[0]:g} Hz")
    stalled = np.flatnonzero(np.diff(freq) <= 0)
    if stalled.size:
        raise FigureError(f"frequency must rise strictly, and sample {int(stalled[0]) + 1} does not")
    return freq, gain


# FIGURES OF A RESPONSE
def bandwidth_hz(freq_hz, gain_db):
    """First frequency above the first sample where the gain falls EDGE_DB below the gain there."""
    freq, gain = _response(freq_hz, gain_db)
    edge = gain[0] - EDGE_DB
    below = np.flatnonzero(gain[1:] <= edge)
    if not below.size:
        raise FigureError(f"the gain never falls {EDGE_DB:g} dB below {gain[0]:.6g} dB up to {freq[-1]:.6g} Hz")

    # Crossing by linear interpolation in log frequency
    upper = int(below[0]) + 1
    lower = upper - 1
    fraction = (gain[lower] - edge) / (gain[lower] - gain[upper])
    log_lower, log_upper = np.log10(freq[lower]), np.log10(freq[upper])
    return float(10 ** (log_lower + fraction * (log_upper - log_lower)))


def peaking_db(freq_hz, gain_db):
    """Largest gain from the first sample on, minus the gain at the first sample, as the ac bench measures it."""
    freq, gain = _response(freq_hz, gain_db)
    return float(gain.max() - gain[0])


# WORST CORNER
def worst(values, sense):
    """(name, value) of the least figure for sense "min" or the greatest for "max"."""
    if not isinstance(sense, str) or sense not in BEATS:
        raise FigureError(f"sense must be 'min' or 'max', not {sense!r}")
    if not isinstance(values, Mapping):
        raise FigureError(f"figures must come as a mapping of corner to value, not {type(values).__name__}")
    if not values:
        raise FigureError("no figures to pick from")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise FigureError(f"{name} has no finite figure: {value!r}")

    names = list(values)
    picked = names[0]
    for name in names[1:]:
        if BEATS[sense](values[name], values[picked]):
            picked = name
    return picked, values[picked]
