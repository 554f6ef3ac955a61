# ----------------------------------------------------------------------------
# jitter.py    Output phase noise and integrated jitter
# ----------------------------------------------------------------------------

import numpy as np

LOW = 1e4
HIGH = 1e8


class JitterError(Exception):
    pass


def _spectrum(offsets, values, name):
    try:
        offsets = np.asarray(offsets, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{name} is not numeric") from None
    if offsets.ndim != 1 or offsets.shape != values.shape or offsets.size < 2:
        raise JitterError(f"{name} needs matching one-dimensional offsets and values")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(values))):
        raise JitterError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise JitterError(f"{name} offsets must be positive and rising")
    return offsets, values


def output_noise(offsets, transfers, vco_dbc, pump_a2=None, reference_dbc=None):
    """One-sided output phase PSD (rad^2/Hz) of each contributor.

    vco_dbc is the free-running QVCO's L(f) in dBc/Hz, pump_a2 the pump's
    output noise current in A^2/Hz and reference_dbc the reference's L(f),
    all at offsets (Hz). transfers holds the loop's responses at the same
    offsets: error (QVCO to output), pump (A to rad) and reference.
    """
    offsets, vco = _spectrum(offsets, vco_dbc, "vco_dbc")
    parts = {"qvco": 2.0 * 10.0 ** (vco / 10.0) * np.abs(transfers["error"]) ** 2}
    if pump_a2 is not None:
        _, pump = _spectrum(offsets, pump_a2, "pump_a2")
        if np.any(pump < 0):
            raise JitterError("pump noise must not be negative")
        parts["pump"] = pump * np.abs(transfers["pump"]) ** 2
    if reference_dbc is not None:
        _, reference = _spectrum(offsets, reference_dbc, "reference_dbc")
        parts["reference"] = 2.0 * 10.0 ** (reference / 10.0) * np.abs(transfers["reference"]) ** 2
    for name, psd in parts.items():
        if psd.shape != offsets.shape:
            raise JitterError(f"transfer for {name} does not match the offsets")
    return parts


def integrate(offsets, psd, f_out, low=LOW, high=HIGH):
    """RMS jitter (s) of a one-sided phase PSD integrated from low to high.

    The PSD is interpolated in log-log between the given offsets, so it
    must cover the whole band and be positive.
    """
    offsets, psd = _spectrum(offsets, psd, "psd")
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise JitterError(f"offsets {offsets[0]:.3g} to {offsets[-1]:.3g} Hz "
                          f"do not cover {low:.3g} to {high:.3g} Hz")
    if np.any(psd <= 0):
        raise JitterError("phase PSD must be positive")

    grid = np.logspace(np.log10(low), np.log10(high), 4001)
    values = 10.0 ** np.interp(np.log10(grid), np.log10(offsets), np.log10(psd))
    variance = np.trapezoid(values * grid, np.log(grid))
    return float(np.sqrt(variance) / (2.0 * np.pi * f_out))
