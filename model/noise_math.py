# ----------------------------------------------------------------------------
# noise_math.py    Impulse sensitivity and phase-noise arithmetic
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
from scipy import optimize

from tools.measure import MeasureError


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _array(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name} must be one-dimensional with at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _positive(values, name, minimum=1):
    array = _array(values, name, minimum)
    if np.any(array <= 0):
        raise MeasureError(f"{name} must be positive")
    return array


# ----------------------------------------------------------------------------
# ngspice ASCII raw files
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of one real plot, as a list of (name, array) in file order.

    Names can repeat (PSP reports two flicker generators under one name), so
    the caller decides how to combine them.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    header = {}
    names = []
    for number, line in enumerate(lines):
        if line.startswith("Values:"):
            body = " ".join(lines[number + 1:]).split()
            break
        if line.startswith("\t") and "Variables" in header:
            fields = line.split()
            if len(fields) < 2:
                raise MeasureError(f"{path}: bad variable line {line!r}")
            names.append(fields[1])
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path} has no Values section")

    if header.get("Flags", "").split()[:1] != ["real"]:
        raise MeasureError(f"{path} is not a real plot")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} has no variable or point count") from None
    if count != len(names) or count < 1 or points < 1:
        raise MeasureError(f"{path} lists {len(names)} variables, header says {count}")
    if len(body) != points * (count + 1):
        raise MeasureError(f"{path} holds {len(body)} values, {points * (count + 1)} expected")

    try:
        table = np.array(body, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path} has a value that is not a number") from None
    if np.any(table[:, 0] != np.arange(points)):
        raise MeasureError(f"{path} has point indices out of order")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds NaN or infinite values")
    return [(name, values[:, k].copy()) for k, name in enumerate(names)]


def device_densities(vectors, prefix="onoise_"):
    """Squared density (unit^2/Hz) of each device total, and of its flicker part.

    A device total is a vector whose name other vectors extend with '_'.
    """
    names = [name for name, _ in vectors]
    totals, flicker = {}, {}
    for name, values in vectors:
        if not name.startswith(prefix) or name == prefix + "spectrum":
            continue
        is_total = any(other.startswith(name + "_") for other in names)
        if is_total:
            totals[name[len(prefix):]] = totals.get(name[len(prefix):], 0) + values ** 2
    for name, values in vectors:
        for device in totals:
            stem = prefix + device + "_"
            if name.startswith(stem) and name[len(stem):] in ("flicker", "1overf"):
                flicker[device] = flicker.get(device, 0) + values ** 2
    if not totals:
        raise MeasureError("no per-device noise vectors found")
    return totals, flicker


# ----------------------------------------------------------------------------
# Oscillator phase
# ----------------------------------------------------------------------------

def cycle_phase(edges, times):
    """Phase in radians, 0 at each rising edge, at each of times."""
    edges = _array(edges, "edges", 2)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in increasing order")
    times = _array(times, "times")
    if times.min() < edges[0] or times.max() >= edges[-1]:
        raise MeasureError("a time lies outside the measured cycles")
    k = np.searchsorted(edges, times, side="right") - 1
    return 2 * np.pi * (times - edges[k]) / (edges[k + 1] - edges[k])


def node_lag(t, base, node, edges):
    """Lag of node's fundamental behind base's, in radians (0 to 2 pi)."""
    t = _array(t, "t", 2)
    inside = (t >= edges[0]) & (t < edges[-1])
    if inside.sum() < 8:
        raise MeasureError("too few samples over the measured cycles")
    phase = cycle_phase(edges, t[inside])
    weight = np.gradient(t[inside])
    rotor = np.exp(-1j * phase) * weight
    first = np.sum(_array(base, "base")[inside] * rotor)
    second = np.sum(_array(node, "node")[inside] * rotor)
    if abs(first) == 0 or abs(second) == 0:
        raise MeasureError("a node has no fundamental")
    return float(np.mod(np.angle(first) - np.angle(second), 2 * np.pi))


def same_time_points(first, second):
    """Refuse a pair of runs that did not step on the same time points."""
    first = _array(first, "first run's time", 2)
    second = _array(second, "second run's time", 2)
    if first.size != second.size:
        raise MeasureError(f"the paired runs hold {first.size} and {second.size} time points")
    differ = np.flatnonzero(first != second)
    if differ.size:
        raise MeasureError(f"the paired runs part at time point {differ[0]} "
                           f"({first[differ[0]]:.6e} s)")


def step_period(period, steps, other):
    """Period that trap gives at other steps a cycle, from one run at steps.

    Trap resonates an LC at (2 / h) atan(w h / 2), which stretches the
    period by close to 1 + (w h)^2 / 12.
    """
    period = float(_positive([period], "period")[0])
    for count in (steps, other):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 4:
            raise MeasureError(f"steps a cycle must be an integer of 4 or more, not {count!r}")

    def stretch(count):
        angle = np.pi / count
        return angle / math.atan(angle)

    return period * stretch(other) / stretch(steps)


def edge_offsets(edges_ref, edges_kick, period):
    """Edge times of the run without kicks, and the kicked run's phase against them (rad)."""
    edges_ref = _array(edges_ref, "reference edges", 4)
    edges_kick = _array(edges_kick, "kicked edges", 4)
    period = float(_positive([period], "period")[0])
    if abs(edges_ref.size - edges_kick.size) > 1:
        raise MeasureError("the runs differ by more than one edge")
    count = min(edges_ref.size, edges_kick.size)
    offset = edges_kick[:count] - edges_ref[:count]
    if np.max(np.abs(offset)) > period / 4:
        raise MeasureError("the kicked run slipped by more than a quarter period")
    return edges_ref[:count], -2 * np.pi * offset / period


def kick_phase_shifts(edges_ref, edges_kick, kick_times, period, skip=2, tau=None):
    """Settled phase shift of each kick (rad, positive for an advance).

    The gate bias network holds part of a kick's charge and lets it go over
    some ns, so the phase keeps moving long after the next kick. The phase
    offset against the run without kicks is therefore fitted as a sum of
    kicks, each a step plus an exponential tail of one shared time constant,
    leaving out the first skip edges after every kick. The time constant is
    given, or sought from 2 to 60 cycles. Returns the settled shifts (step plus tail),
    the steps alone, the time constant and the rms residual (rad).
    """
    edges, phase = edge_offsets(edges_ref, edges_kick, period)
    kick_times = _array(kick_times, "kick times", 1)
    if np.any(np.diff(kick_times) <= 0):
        raise MeasureError("kick times are not in increasing order")
    if kick_times[0] <= edges[0] or kick_times[-1] >= edges[-1] - 3 * period:
        raise MeasureError("every kick must lie inside the edges, three cycles from the end")
    for start, stop in zip(kick_times, np.append(kick_times[1:], edges[-1] + period)):
        inside = np.flatnonzero((edges > start + skip * period) & (edges < stop))
        if inside.size < 1:
            raise MeasureError(f"no settled edge after the kick at {start:.4e} s")

    keep = np.ones(edges.size, dtype=bool)
    for start in kick_times:
        keep &= ~((edges > start) & (edges <= start + skip * period))
    t, y = edges[keep], phase[keep]
    since = t[:, None] - kick_times[None, :]
    after = since > 0

    def fit(tau):
        tails = np.where(after, 1 - np.exp(-np.clip(since, 0, None) / tau), 0.0)
        matrix = np.hstack([after.astype(float), tails])
        solution, *_ = np.linalg.lstsq(matrix, y, rcond=None)
        return float(np.sqrt(np.mean((matrix @ solution - y) ** 2))), solution

    # coarse grid, then a bounded search between the best point's neighbours
    if tau is None:
        grid = period * np.geomspace(2, 60, 25)
        residuals = [fit(value)[0] for value in grid]
        k = int(np.argmin(residuals))
        low, high = np.log(grid[max(k - 1, 0)]), np.log(grid[min(k + 1, grid.size - 1)])
        search = optimize.minimize_scalar(lambda log_tau: fit(np.exp(log_tau))[0],
                                          bounds=(low, high), method="bounded",
                                          options={"xatol": 1e-4})
        tau = float(np.exp(search.x))
    residual, solution = fit(tau)
    count = kick_times.size
    fast, slow = solution[:count], solution[count:]
    return fast + slow, fast, tau, residual


def step_response(edges, phase, start, period):
    """Final frequency change (Hz) and time constant (s) of a step applied at start.

    phase is the stepped run's phase against the run without the step (rad),
    fitted as 2 pi df (u - tau (1 - exp(-u / tau))) with u the time since the
    step. The time constant is sought from 2 to 200 cycles.
    """
    edges = _array(edges, "edges", 8)
    phase = _array(phase, "phase", 8)
    if edges.size != phase.size:
        raise MeasureError("edges and phase differ in length")
    since = edges - start
    if np.sum(since > 0) < 8 or since[-1] < 20 * period:
        raise MeasureError("too few cycles after the step")
    later = since > 0
    u = since[later]

    def fit(log_tau):
        tau = np.exp(log_tau)
        shape = 2 * np.pi * (u - tau * (1 - np.exp(-u / tau)))
        step = float(shape @ phase[later] / (shape @ shape))
        return float(np.sum((step * shape - phase[later]) ** 2)), step

    bounds = (np.log(2 * period), np.log(200 * period))
    grid = np.linspace(*bounds, 40)
    k = int(np.argmin([fit(value)[0] for value in grid]))
    search = optimize.minimize_scalar(lambda value: fit(value)[0],
                                      bounds=(grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)]),
                                      method="bounded", options={"xatol": 1e-4})
    return fit(search.x)[1], float(np.exp(search.x))


# ----------------------------------------------------------------------------
# Impulse sensitivity function
# ----------------------------------------------------------------------------

def fit_isf(phases, sensitivity, harmonics):
    """Fourier coefficients [dc, a1, b1, a2, b2 ...] of a sampled ISF.

    sensitivity(x) = dc + sum(a_n cos(n x) + b_n sin(n x)). The samples must
    leave no gap wider than 120 degrees, or the fit is refused.
    """
    phases = np.mod(_array(phases, "phases"), 2 * np.pi)
    sensitivity = _array(sensitivity, "sensitivity")
    if phases.size != sensitivity.size:
        raise MeasureError("phases and sensitivity differ in length")
    unknowns = 1 + 2 * harmonics
    if phases.size < unknowns + 1:
        raise MeasureError(f"{phases.size} kicks cannot fit {harmonics} harmonics")
    ordered = np.sort(phases)
    gaps = np.diff(np.append(ordered, ordered[0] + 2 * np.pi))
    if gaps.max() > 2 * np.pi / 3:
        raise MeasureError(f"the kicks leave a phase gap of {np.degrees(gaps.max()):.0f} deg")
    matrix = isf_basis(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, sensitivity, rcond=None)
    return coefficients


def isf_basis(phases, harmonics):
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.column_stack(columns)


def isf_value(coefficients, phases):
    coefficients = _array(coefficients, "coefficients")
    harmonics = (coefficients.size - 1) // 2
    return isf_basis(phases, harmonics) @ coefficients


def isf_rms(coefficients):
    coefficients = _array(coefficients, "coefficients")
    return math.sqrt(coefficients[0] ** 2 + np.sum(coefficients[1:] ** 2) / 2)


# ----------------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------------

def white_phase_noise(offsets, weighted_psd):
    """L(f) in dBc/Hz from white current noise weighted by the ISF.

    weighted_psd holds, for each instant of the cycle, the one-sided PSD of
    sum(h_n i_n), where h_n is a node's phase per charge (rad/C) and i_n the
    noise current into it (A). This is Hajimiri and Lee's
    L = Gamma_rms^2 i^2/df / (2 q_max^2 dw^2), with Gamma/q_max = h.
    """
    offsets = _positive(offsets, "offsets")
    weighted_psd = _array(weighted_psd, "weighted PSD")
    if np.any(weighted_psd < 0):
        raise MeasureError("a PSD is negative")
    mean = float(np.mean(weighted_psd))
    return mean / (2 * (2 * np.pi * offsets) ** 2)


def flicker_phase_noise(offsets, sensitivity, flicker_psd):
    """L(f) (linear, 1/Hz) from one device's flicker, upconverted by the ISF's dc term.

    sensitivity holds the device's h (rad/C) at each instant of the cycle, and
    flicker_psd the one-sided current PSD at each offset (rows) and instant
    (columns), so its square root is the noise-modulating function.
    """
    offsets = _positive(offsets, "offsets")
    sensitivity = _array(sensitivity, "sensitivity")
    flicker_psd = np.asarray(flicker_psd, dtype=float)
    if flicker_psd.shape != (offsets.size, sensitivity.size):
        raise MeasureError("flicker PSD must be offsets x instants")
    if not np.all(np.isfinite(flicker_psd)) or np.any(flicker_psd < 0):
        raise MeasureError("flicker PSD holds negative or non-finite values")
    effective = np.mean(sensitivity[None, :] * np.sqrt(flicker_psd), axis=1)
    return effective ** 2 / (2 * (2 * np.pi * offsets) ** 2)


def tail_rolloff(offsets, fast, settled, tau):
    """Contributors whose slow tail follows offsets through a first-order pole.

    fast and settled map names to linear L(f) at offsets from the fast steps
    and from the settled ISF. With real weights, |a + b H|^2 is
    |a|^2 + (|a + b|^2 - |a|^2) |H|^2 for H = 1 / (1 + j w tau).
    """
    offsets = _positive(offsets, "offsets")
    tau = float(_positive([tau], "tau")[0])
    if set(fast) != set(settled):
        raise MeasureError("fast and settled name different contributors")
    weight = 1 / (1 + (2 * np.pi * offsets * tau) ** 2)
    parts = {}
    for name in fast:
        low = _array(fast[name], f"fast {name}", offsets.size)
        high = _array(settled[name], f"settled {name}", offsets.size)
        if low.size != offsets.size or high.size != offsets.size:
            raise MeasureError(f"{name} does not match the offsets")
        parts[name] = low + (high - low) * weight
    return parts


def frequency_noise_phase_noise(offsets, frequency_psd):
    """L(f) (linear, 1/Hz) from a one-sided frequency-noise PSD in Hz^2/Hz."""
    offsets = _positive(offsets, "offsets")
    frequency_psd = _array(frequency_psd, "frequency PSD", offsets.size)
    if frequency_psd.size != offsets.size or np.any(frequency_psd < 0):
        raise MeasureError("frequency PSD must match the offsets and be non-negative")
    return frequency_psd / (2 * offsets ** 2)


def to_dbc(linear):
    linear = np.asarray(linear, dtype=float)
    if not np.all(np.isfinite(linear)) or np.any(linear <= 0):
        raise MeasureError("phase noise must be positive to be given in dBc/Hz")
    return 10 * np.log10(linear)


def at_offset(offsets, values_dbc, offset):
    """Value at one offset, interpolated in log frequency."""
    offsets = _positive(offsets, "offsets", 2)
    values_dbc = _array(values_dbc, "values", offsets.size)
    if values_dbc.size != offsets.size or np.any(np.diff(offsets) <= 0):
        raise MeasureError("offsets must increase and match the values")
    if not offsets[0] <= offset <= offsets[-1]:
        raise MeasureError(f"{offset} Hz lies outside the offsets")
    return float(np.interp(np.log10(offset), np.log10(offsets), values_dbc))


def log_interpolate(frequencies, psd, offsets):
    """PSD at offsets, interpolated in log-log, never extrapolated."""
    frequencies = _positive(frequencies, "frequencies", 2)
    psd = _positive(psd, "psd", frequencies.size)
    offsets = _positive(offsets, "offsets")
    if psd.size != frequencies.size or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must increase and match the PSD")
    if offsets.min() < frequencies[0] * (1 - 1e-9) or offsets.max() > frequencies[-1] * (1 + 1e-9):
        raise MeasureError("an offset lies outside the simulated frequencies")
    return 10 ** np.interp(np.log10(offsets), np.log10(frequencies), np.log10(psd))


def step_spread(first, second):
    """Each contributor's level at one step minus that at another (dB)."""
    if not first or set(first) != set(second):
        raise MeasureError("the two steps name different contributors")
    spread = {}
    for name in first:
        values = _array([first[name], second[name]], name)
        spread[name] = float(values[0] - values[1])
    return spread


def largest(parts):
    """Name of the largest contributor in a dict of linear values."""
    if not parts:
        raise MeasureError("no contributors")
    for name, value in parts.items():
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"{name} is not a valid contribution: {value}")
    return max(parts, key=parts.get)
