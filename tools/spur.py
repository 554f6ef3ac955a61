# ----------------------------------------------------------------------------
# spur.py    Control-line ripple, reference spur and zero-charge offset
# ----------------------------------------------------------------------------

import numpy as np

from tools.measure import MeasureError, _array, _cycles, _finite, _positive, _waveform

SAMPLES_PER_CYCLE = 8           # of the highest harmonic fitted


# ----------------------------------------------------------------------------
# Ripple harmonics
# ----------------------------------------------------------------------------

def _weights(t):
    """Trapezoid weights, so that a nonuniform time grid counts by duration."""
    step = np.diff(t)
    weights = np.zeros_like(t)
    weights[:-1] += step / 2
    weights[1:] += step / 2
    return weights


def harmonics(t, v, f_ref, t_from, cycles, count=3, fitted=10, trend=2):
    """Amplitudes of harmonics 1 to count of f_ref over whole periods.

    The ripple is fitted by weighted least squares together with a polynomial
    of degree trend, because a pump with a small net charge leaves a drift on
    the control line that would otherwise leak into the first harmonics.
    Harmonics up to fitted are taken in the fit and dropped from the answer.
    """
    t, v = _waveform(t, v)
    f_ref = _positive(f_ref, "f_ref")
    start = _finite(t_from, "t_from")
    cycles = _cycles(cycles)
    count = _cycles(count)
    fitted = _cycles(fitted)
    if fitted < count:
        raise MeasureError(f"fitted ({fitted}) must be at least count ({count})")
    if isinstance(trend, bool) or not isinstance(trend, (int, np.integer)) or not 0 <= trend <= 3:
        raise MeasureError(f"trend must be a polynomial degree of 0 to 3, not {trend!r}")

    period = 1.0 / f_ref
    stop = start + cycles * period
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start} to {stop} lies outside the data ({t[0]} to {t[-1]})")

    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, v)
    if np.max(np.diff(grid)) > period / (SAMPLES_PER_CYCLE * fitted):
        raise MeasureError(f"samples are too sparse for harmonic {fitted} of {f_ref:g} Hz")

    # basis: trend, then cosine and sine of every fitted harmonic
    x = (grid - start) / (stop - start) * 2 - 1
    columns = [x ** degree for degree in range(trend + 1)]
    phase = 2 * np.pi * f_ref * (grid - start)
    for k in range(1, fitted + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    basis = np.column_stack(columns)

    root = np.sqrt(_weights(grid))
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("the ripple fit is singular")

    pairs = solution[trend + 1:].reshape(fitted, 2)
    return np.hypot(pairs[:count, 0], pairs[:count, 1])


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def sideband_dbc(amplitude, kvco, f_ref, k):
    """Narrow-band FM sideband of a control ripple at harmonic k of f_ref.

    A ripple A cos(2 pi k f_ref t) moves the frequency by Kvco A, so the
    modulation index is Kvco A / (k f_ref) and each sideband is half of it.
    """
    amplitude = _positive(amplitude, "amplitude")
    kvco = _finite(kvco, "kvco")
    if kvco == 0:
        raise MeasureError("kvco is zero")
    f_ref = _positive(f_ref, "f_ref")
    k = _cycles(k)
    return float(20 * np.log10(abs(kvco) * amplitude / (2 * k * f_ref)))


def spur_dbc(amplitudes, kvco, f_ref):
    """Sideband of each harmonic (1, 2, ...) and the largest of them."""
    amplitudes = _array(amplitudes, "amplitudes")
    if amplitudes.size < 1:
        raise MeasureError("no harmonic amplitudes")
    each = [sideband_dbc(a, kvco, f_ref, k) for k, a in enumerate(amplitudes, start=1)]
    return each, max(each)


# ----------------------------------------------------------------------------
# Pump charge and the zero-charge offset
# ----------------------------------------------------------------------------

def cycle_charges(t, i, starts, period):
    """Charge of the current i over one period from each start time."""
    t, i = _waveform(t, i, "i")
    starts = _array(starts, "starts")
    period = _positive(period, "period")
    if starts.size < 1:
        raise MeasureError("no cycle start times")
    if starts.min() < t[0] or starts.max() + period > t[-1] * (1 + 1e-12):
        raise MeasureError("a cycle lies outside the data")

    charges = []
    for start in starts:
        stop = start + period
        inside = (t > start) & (t < stop)
        grid = np.concatenate(([start], t[inside], [stop]))
        current = np.interp(grid, t, i)
        charges.append(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid)))
    return np.array(charges)


def zero_charge_offset(offsets, charges, slope_sign=-1, reach=1.0):
    """Offset at which a straight line through (offset, charge) crosses zero.

    slope_sign is the sign that the pump must show. Here the reference
    leading (div - ref > 0) makes the pump sink, so charge falls with offset.
    The crossing may lie up to reach times the offsets' span beyond them.
    Returns the offset and the slope.
    """
    offsets = _array(offsets, "offsets")
    charges = _array(charges, "charges")
    if offsets.size != charges.size:
        raise MeasureError(f"{offsets.size} offsets but {charges.size} charges")
    if slope_sign not in (-1, 1):
        raise MeasureError(f"slope_sign must be -1 or 1, not {slope_sign!r}")
    span = np.ptp(offsets) if offsets.size else 0.0
    if offsets.size < 2 or span <= 0:
        raise MeasureError("at least two different offsets are needed")

    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope == 0 or np.sign(slope) != slope_sign:
        raise MeasureError(f"charge slope {slope:.4g} has the wrong sign")
    zero = -intercept / slope

    # a crossing far outside the measured offsets rests on the line alone
    reach = _positive(reach, "reach")
    if not offsets.min() - reach * span <= zero <= offsets.max() + reach * span:
        raise MeasureError(f"zero charge at {zero:.4g} lies far outside the offsets measured")
    return float(zero), float(slope)
