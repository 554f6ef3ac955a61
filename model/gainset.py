# ----------------------------------------------------------------------------
# gainset.py    Band search, coverage check and gain set
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from tools.gain_table import TAPS, pump_code


class GainSetError(Exception):
    pass


class CoverageError(GainSetError):
    """Neither the nearest band nor its neighbour covers the target."""


RATIO = 32
PRESETS = TAPS
GAIN_PERIODS = 4096
REACH = 0.02


# ----------------------------------------------------------------------------
# Measured tuning of one band
# ----------------------------------------------------------------------------

@dataclass
class Tuning:
    band: int
    control: np.ndarray
    freq: np.ndarray

    def __post_init__(self):
        try:
            self.control = np.asarray(self.control, dtype=float)
            self.freq = np.asarray(self.freq, dtype=float)
        except (TypeError, ValueError):
            raise GainSetError(f"band {self.band}: tuning is not numeric") from None
        if self.control.ndim != 1 or self.control.shape != self.freq.shape or self.control.size < 3:
            raise GainSetError(f"band {self.band}: need at least 3 (vctrl, f) points")
        if not (np.all(np.isfinite(self.control)) and np.all(np.isfinite(self.freq))):
            raise GainSetError(f"band {self.band}: tuning holds NaN or infinite values")
        if np.any(np.diff(self.control) <= 0):
            raise GainSetError(f"band {self.band}: vctrl must rise through the sweep")
        steps = np.diff(self.freq)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise GainSetError(f"band {self.band}: frequency is not monotonic in vctrl")
        self.spline = CubicSpline(self.control, self.freq)

    def frequency(self, v):
        return float(self.spline(v))

    def slope(self, v):
        """Signed local slope in Hz/V."""
        return float(self.spline(v, 1))

    def control_at(self, f):
        """vctrl at which the band reaches f, within 20 mV of the sweep.

        The sweep's end points are window means, which can sit a few mV
        inside the presets that the coverage check judges.
        """
        low, high = self.control[0] - REACH, self.control[-1] + REACH
        if (self.frequency(low) - f) * (self.frequency(high) - f) > 0:
            raise GainSetError(f"band {self.band} does not reach {f / 1e9:.4f} GHz")
        return brentq(lambda v: self.frequency(v) - f, low, high, xtol=1e-7)


# ----------------------------------------------------------------------------
# Calibration steps
# ----------------------------------------------------------------------------

def search(tunings, target, vdd):
    """Band that the search and coverage check leave for a target."""
    if not tunings:
        raise GainSetError("no band measured")
    bands = {tuning.band: tuning for tuning in tunings}
    mid = {band: tuning.frequency(PRESETS[1] * vdd) for band, tuning in bands.items()}
    chosen = min(mid, key=lambda band: (abs(mid[band] - target), band))

    # neighbour towards the target when the chosen band does not cover it
    order = sorted(mid, key=lambda band: mid[band])
    for band in (chosen, _neighbour(order, mid, chosen, target)):
        if band is not None and covers(bands[band], target, vdd):
            return band
    raise CoverageError(f"no measured band covers {target / 1e9:.4f} GHz between its presets")


def _neighbour(order, mid, chosen, target):
    place = order.index(chosen)
    place += 1 if target > mid[chosen] else -1
    return order[place] if 0 <= place < len(order) else None


def covers(tuning, target, vdd):
    low = tuning.frequency(PRESETS[0] * vdd)
    high = tuning.frequency(PRESETS[2] * vdd)
    return min(low, high) <= target <= max(low, high)


def count_difference(tuning, target, f_ref, vdd):
    """Mid preset against the preset on the target's side, 4096 periods.

    Returns the exact difference and the two integers that two counters
    can read for it.
    """
    f_mid = tuning.frequency(PRESETS[1] * vdd)
    sides = [tuning.frequency(share * vdd) for share in (PRESETS[0], PRESETS[2])]
    side = max(sides) if target >= f_mid else min(sides)
    exact = abs(f_mid - side) / RATIO * GAIN_PERIODS / f_ref
    return exact, sorted({math.floor(exact), math.ceil(exact)})


def lock_codes(tunings, target, vdd, f_ref=None):
    """Band and pump code that the gain set leaves for a target.

    The pump code is that of the counters' difference rounded to the
    nearest integer, as the logic takes it.
    """
    f_ref = target / RATIO if f_ref is None else f_ref
    band = search(tunings, target, vdd)
    tuning = next(tuning for tuning in tunings if tuning.band == band)
    exact, _ = count_difference(tuning, target, f_ref, vdd)
    return band, pump_code(math.floor(exact + 0.5))


# ----------------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------------

def extremes(points):
    """Lowest and highest bandwidth and lowest margin over lock points."""
    if not points:
        raise GainSetError("no lock point to judge")
    for point in points:
        for key in ("bandwidth", "margin"):
            if key not in point or not math.isfinite(float(point[key])):
                raise GainSetError(f"lock point without a finite {key}: {point!r}")
    return (min(point["bandwidth"] for point in points),
            max(point["bandwidth"] for point in points),
            min(point["margin"] for point in points))
