import math
import numbers


def group(point, name):
    """One device group of a design point."""
    if name not in point:
        raise ValueError(f"the design point has no group [{name}]")
    return point[name]


def positive(**values):
    for name, value in values.items():
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a finite positive number, not {value!r}")
