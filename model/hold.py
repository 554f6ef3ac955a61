# ----------------------------------------------------------------------------
# hold.py    Return of the vb filter after hold rises
# ----------------------------------------------------------------------------

import math
import sys

import numpy as np


class HoldError(Exception):
    pass


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise HoldError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise HoldError(f"{name} must be positive and finite, not {value}")
    return value


def time_constant(r, c):
    return _positive(r, "r") * _positive(c, "c")


def filter_return(t, step, r, c):
    """What is left at times t (s after hold rises) of a step that the
    change-over puts between vb and the replica. vf returns to the replica
    through the filter's R, so the step decays with R C."""
    tau = time_constant(r, c)
    try:
        step = float(step)
        t = np.asarray(t, dtype=float)
    except (TypeError, ValueError):
        raise HoldError("times and step must be numbers") from None
    if not math.isfinite(step) or not np.all(np.isfinite(t)):
        raise HoldError("times and step must be finite")
    return np.where(t < 0, 0.0, step * np.exp(-np.maximum(t, 0.0) / tau))


def return_time(r, c, fraction):
    """Time for the change-over's step to fall to fraction of itself."""
    fraction = _positive(fraction, "fraction")
    if fraction >= 1:
        raise HoldError(f"fraction must lie below 1, not {fraction}")
    return time_constant(r, c) * math.log(1.0 / fraction)


# ----------------------------------------------------------------------------
# Table of the corners
# ----------------------------------------------------------------------------

def main(step_ppm):
    from tools import vb_filter

    names = {("typ", 27): "tt", ("wcs", 125): "ss", ("bcs", -40): "ff",
             ("wcs", -40): "ss cold", ("bcs", 125): "ff hot"}
    print(f"{'corner':<9}{'R':>10}{'C':>9}{'tau':>9}{'to 1 ppm':>11}")
    for corner, temp in vb_filter.CASES:
        r, c = vb_filter.values(corner, temp)
        back = return_time(r, c, 1.0 / abs(step_ppm)) if abs(step_ppm) > 1 else 0.0
        print(f"{names[(corner, temp)]:<9}{r / 1e6:>7.3f} MO{c * 1e12:>6.3f} pF"
              f"{time_constant(r, c) * 1e6:>6.2f} us{back * 1e6:>8.1f} us")


if __name__ == "__main__":
    main(float(sys.argv[1]) if len(sys.argv) > 1 else 20.0)
