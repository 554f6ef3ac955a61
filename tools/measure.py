# ----------------------------------------------------------------------------
# measure.py    Waveform measurements for the benches
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _waveform(t, v, name="v"):
    t = _array(t, "t")
    v = _array(v, name)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} points but {name} has {v.size}")
    if t.size < 2:
        raise MeasureError(f"waveform has {t.size} points, at least 2 needed")
    if np.any(np.diff(t) < 0):
        raise MeasureError("t is not in increasing order")
    return t, v


def _edges(edges, name, minimum):
    edges = _array(edges, name)
    if edges.size < minimum:
        raise MeasureError(f"{name} has {edges.size} edges, at least {minimum} needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} is not in strictly increasing order")
    return edges


def _cycles(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError(f"cycles must be a positive integer, not {cycles!r}")
    return int(cycles)


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, not {value}")
    return value


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"vector names must be given once each: {names}")
    columns = 2 * len(names)

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number} has {len(fields)} columns, {columns} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric: {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} rows, at least 2 needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinite values")

    # every vector repeats the time column
    t = data[:, 0]
    if np.any(data[:, 0::2] != t[:, None]):
        raise MeasureError(f"{path} has time columns that differ")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path} has time out of order")

    return {name: (t.copy(), data[:, 2 * k + 1].copy()) for k, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    t, v = _waveform(t, v)
    level = _finite(level, "level")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        found = (before < level) & (after >= level)
    elif edge == "fall":
        found = (before > level) & (after <= level)
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    k = np.flatnonzero(found)
    share = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + share * (t[k + 1] - t[k])


def frequency(t, v, level, t_from=None, t_to=None):
    t, v = _waveform(t, v)
    start = t[0] if t_from is None else _finite(t_from, "t_from")
    stop = t[-1] if t_to is None else _finite(t_to, "t_to")
    if stop <= start:
        raise MeasureError(f"empty window from {start} to {stop}")

    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"empty window from {start} to {stop}")

    edges = crossings(t[inside], v[inside], level, "rise")
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings of {level} in the window, at least 3 needed")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def local_slope(x, f):
    x = _array(x, "x")
    f = _array(f, "f")
    if x.size != f.size or x.size < 2:
        raise MeasureError(f"x and f need the same length of at least 2, not {x.size} and {f.size}")
    step = np.diff(x)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("x must be strictly monotonic")
    return np.gradient(f, x, edge_order=2 if x.size > 2 else 1)


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

def phase_errors(ref_edges, div_edges):
    ref = _edges(ref_edges, "ref_edges", 1)
    div = _edges(div_edges, "div_edges", 1)

    after = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    before = np.clip(after - 1, 0, div.size - 1)
    late = div[after] - ref
    early = div[before] - ref
    return np.where(np.abs(late) <= np.abs(early), late, early)


def peak_phase_error_ps(ref_edges, div_edges, cycles=20):
    cycles = _cycles(cycles)
    ref = _edges(ref_edges, "ref_edges", 2)
    div = _edges(div_edges, "div_edges", 1)
    errors = phase_errors(ref, div)

    # A run can stop between a reference edge and its late divided edge.
    # Such trailing edges pair with the previous divided edge, so drop them.
    half_period = 0.5 * np.median(np.diff(ref))
    keep = ref.size
    while keep > 0 and ref[keep - 1] > div[-1] and abs(errors[keep - 1]) > half_period:
        keep -= 1

    if keep < cycles:
        raise MeasureError(f"{keep} paired reference edges, {cycles} needed")
    return float(1e12 * np.max(np.abs(errors[keep - cycles:keep])))


def cycles_per_period(osc_edges, div_edges):
    """Oscillator edges in each period between consecutive divided edges."""
    osc = _edges(osc_edges, "osc_edges", 2)
    div = _edges(div_edges, "div_edges", 2)
    if osc[0] > div[0] or osc[-1] < div[-1]:
        raise MeasureError("the oscillator edges do not span the divided periods")
    starts = np.searchsorted(osc, div)
    return np.diff(starts)


def chirp_cycles(t, f_start, rate):
    """Cycles of a linear chirp f_start + rate * t from time 0 up to t."""
    t = np.asarray(t, dtype=float)
    return f_start * t + 0.5 * rate * t * t


def division_limit(out_edges, f_start, rate, ratio, t_end):
    """Highest input frequency of a linear chirp up to which every output
    period holds exactly ratio input cycles, and whether the division held
    to the chirp's end at t_end.

    The limit is the chirp's frequency at the start of the first wrong
    period, or at the last output edge when the output stops early.
    """
    edges = _edges(out_edges, "out_edges", 2)
    f_start = _finite(f_start, "f_start")
    rate = _finite(rate, "rate")
    ratio = _finite(ratio, "ratio")
    t_end = _finite(t_end, "t_end")
    if f_start <= 0 or rate <= 0 or ratio <= 0:
        raise MeasureError("the chirp's start, rate and the ratio must be positive")
    if edges[-1] > t_end:
        raise MeasureError(f"an output edge at {edges[-1]:.4e} s lies past the chirp's end")

    cycles = np.diff(chirp_cycles(edges, f_start, rate))
    wrong = np.abs(cycles - ratio) >= 0.5
    if wrong[0]:
        raise MeasureError(f"the first output period holds {cycles[0]:.2f} input cycles, "
                           f"not {ratio:.0f}")
    if wrong.any():
        return f_start + rate * edges[np.argmax(wrong)], False
    f_end = f_start + rate * t_end
    held = t_end - edges[-1] <= 1.5 * ratio / f_end
    return f_start + rate * edges[-1], bool(held)


def correction_sign_right(lead, moved, kvco):
    """1 when the control voltage moved so as to cancel a reference lead.

    A reference that leads (lead > 0) wants a higher frequency, which is a
    control move of the sign of the tuning slope.
    """
    lead = _finite(lead, "lead")
    moved = _finite(moved, "moved")
    kvco = _finite(kvco, "kvco")
    if lead == 0 or kvco == 0:
        raise MeasureError("lead and kvco must be non-zero")
    return int(moved * kvco * lead > 0)


def step_charge(t, i, t_step, window):
    """Charge over window after t_step, less that over window before it."""
    t, i = _waveform(t, i, "i")
    t_step = _finite(t_step, "t_step")
    window = _positive(window, "window")
    if t_step - window < t[0] or t_step + window > t[-1]:
        raise MeasureError("the windows about the step lie outside the data")

    def charge(start, stop):
        inside = (t > start) & (t < stop)
        grid = np.concatenate(([start], t[inside], [stop]))
        current = np.interp(grid, t, i)
        return np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid))

    return float(charge(t_step, t_step + window) - charge(t_step - window, t_step))


def cycle_charges(t, nodes, times):
    """Charge stored between consecutive times on capacitors at nodes.

    nodes holds (voltage waveform, capacitance) pairs on the time base t.
    """
    times = _edges(times, "times", 2)
    total = np.zeros(times.size - 1)
    for v, capacitance in nodes:
        t_checked, v = _waveform(t, v)
        capacitance = _positive(capacitance, "capacitance")
        if times[0] < t_checked[0] or times[-1] > t_checked[-1]:
            raise MeasureError("the times lie outside the data")
        total += capacitance * np.diff(np.interp(times, t_checked, v))
    return total


def zero_charge_offset(errors, charges):
    """Phase error at which a straight-line fit of charge against error is zero."""
    errors = _array(errors, "errors")
    charges = _array(charges, "charges")
    if errors.size != charges.size or errors.size < 5:
        raise MeasureError("errors and charges need the same length of at least 5")
    if np.ptp(errors) == 0:
        raise MeasureError("the errors do not vary, so no slope can be fitted")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope == 0:
        raise MeasureError("the charge does not follow the error")
    return float(-intercept / slope)


def trajectory_error_pct(measured, modelled, step):
    """Largest difference of two phase-error trajectories, % of the step."""
    measured = _array(measured, "measured")
    modelled = _array(modelled, "modelled")
    step = _finite(step, "step")
    if measured.size != modelled.size or measured.size < 2:
        raise MeasureError("the trajectories need the same length of at least 2")
    if step == 0:
        raise MeasureError("the step must be non-zero")
    return float(100 * np.max(np.abs(measured - modelled)) / abs(step))


def freq_error_ppm(edges, f_target, cycles=20, ratio=1):
    cycles = _cycles(cycles)
    edges = _edges(edges, "edges", cycles + 1)
    f_target = _positive(f_target, "f_target")
    ratio = _positive(ratio, "ratio")

    period = (edges[-1] - edges[-1 - cycles]) / cycles
    f = ratio / period
    return float(abs(f - f_target) / f_target * 1e6)


def window_mean(t, v, t_from, t_to):
    """Time-weighted mean of v over [t_from, t_to], trapezoidal between the
    time points, so uneven steps weigh by their length."""
    t, v = _waveform(t, v, "v")
    start = _finite(t_from, "t_from")
    stop = _finite(t_to, "t_to")
    if stop <= start:
        raise MeasureError(f"empty window from {start} to {stop}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the data ({t[0]} to {t[-1]})")

    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(area / (stop - start))


def peak_deviation(t, v, reference, t_from, t_to):
    """The signed sample of v - reference with the largest magnitude inside
    [t_from, t_to]."""
    t, v = _waveform(t, v, "v")
    reference = _finite(reference, "reference")
    inside = (t >= _finite(t_from, "t_from")) & (t <= _finite(t_to, "t_to"))
    if not np.any(inside):
        raise MeasureError(f"no time point from {t_from} to {t_to}")
    deviation = v[inside] - reference
    return float(deviation[np.argmax(np.abs(deviation))])


def average_power(t, i, v, t_from, t_to):
    t, i = _waveform(t, i, "i")
    t, v = _waveform(t, v, "v")
    mean = window_mean(t, i * v, t_from, t_to)

    # Supplies only deliver power here, so a negative mean is a reversed current.
    if mean <= 0:
        raise MeasureError(f"mean power {mean} W is not positive, check the current sign")
    return mean


# ----------------------------------------------------------------------------
# Tuning bands
# ----------------------------------------------------------------------------

def band_overlap_pct(bands):
    try:
        bands = np.array([[_finite(low, "f_lo"), _finite(high, "f_hi")] for low, high in bands])
    except (TypeError, ValueError):
        raise MeasureError("bands must be (f_lo, f_hi) pairs") from None
    if len(bands) < 2:
        raise MeasureError(f"{len(bands)} bands, at least 2 needed")
    if np.any(bands[:, 0] >= bands[:, 1]):
        raise MeasureError("every band needs f_lo below f_hi")

    centre = bands.mean(axis=1)
    bands = bands[np.argsort(centre)]
    centre = np.sort(centre)

    step = np.diff(centre)
    if np.any(step <= 0):
        raise MeasureError("two bands share a centre")
    overlap = bands[:-1, 1] - bands[1:, 0]
    return float(np.min(100 * overlap / step))


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------
# Terminals are drain, gate, source, bulk. The oxide sees at most the larger
# of |Vgs| and |Vgd|, and the row names |Vds| beside them. Gate to bulk and the
# junctions are kept apart, for the record.

STRESS_PAIRS = {"gs": (1, 2), "gd": (1, 0), "ds": (0, 2), "gb": (1, 3), "db": (0, 3), "sb": (2, 3)}
OXIDE_PAIRS = ("gs", "gd", "ds")


def device_stress(t, voltages, devices, t_from):
    """Peak |V| of every terminal pair over the devices, from t_from on.

    devices holds (name, drain, gate, source, bulk) with node names of
    voltages, and "0" for ground. Returns {pair: (peak, device)}.
    """
    t = _array(t, "t")
    if not devices:
        raise MeasureError("no devices to judge")
    keep = t >= _finite(t_from, "t_from")
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than 2 points from {t_from} s on")
    cache = {}

    def wave(node):
        if node == "0":
            return np.zeros(np.count_nonzero(keep))
        if node not in cache:
            if node not in voltages:
                raise MeasureError(f"no waveform for node {node}")
            cache[node] = _waveform(t, voltages[node], node)[1][keep]
        return cache[node]

    worst = {pair: (0.0, "") for pair in STRESS_PAIRS}
    for name, *nodes in devices:
        if len(nodes) != 4:
            raise MeasureError(f"device {name} needs drain, gate, source and bulk")
        terminals = [wave(node) for node in nodes]
        for pair, (a, b) in STRESS_PAIRS.items():
            peak = float(np.abs(terminals[a] - terminals[b]).max())
            if peak > worst[pair][0]:
                worst[pair] = (peak, name)
    return worst


def stress_figures(worst):
    """stress_v from |Vgs|, |Vgd| and |Vds| alone, the bulk pairs apart."""
    missing = [pair for pair in STRESS_PAIRS if pair not in worst]
    if missing:
        raise MeasureError(f"no peak for {', '.join(missing)}")
    oxide = max(OXIDE_PAIRS, key=lambda pair: worst[pair][0])
    return {"stress_v": worst[oxide][0],
            "stress_device": f"{worst[oxide][1]} {oxide}",
            "stress_gb_v": worst["gb"][0],
            "stress_junction_v": max(worst["db"][0], worst["sb"][0])}


# ----------------------------------------------------------------------------
# Change-over of hold in the locked loop
# ----------------------------------------------------------------------------

# Each figure compares the run with the change-over against a run without
# it on the same reference, so that the loop's own slow tail drops out.

def _after(edges, t_edge, name):
    behind = edges[edges >= t_edge]
    if behind.size < 2:
        raise MeasureError(f"{name} has {behind.size} edges after the change-over, "
                           "at least 2 needed")
    return behind


def _signed_peak(values):
    return float(values[np.argmax(np.abs(values))])


def changeover_phase_ps(ref_edges, div_edges, base_ref_edges, base_div_edges, t_edge):
    """Largest difference after t_edge between the phase errors of the run
    with the change-over and those of the run without it, in ps, sign kept."""
    ref = _edges(ref_edges, "ref_edges", 1)
    base_ref = _edges(base_ref_edges, "base_ref_edges", 1)
    t_edge = _finite(t_edge, "t_edge")
    ref = _after(ref, t_edge, "ref_edges")
    base_ref = _after(base_ref, t_edge, "base_ref_edges")
    count = min(ref.size, base_ref.size)
    if np.max(np.abs(ref[:count] - base_ref[:count])) > 1e-12:
        raise MeasureError("the two runs' reference edges differ by more than 1 ps")

    moved = phase_errors(ref[:count], _edges(div_edges, "div_edges", 1))
    base = phase_errors(base_ref[:count], _edges(base_div_edges, "base_div_edges", 1))
    return 1e12 * _signed_peak(moved - base)


def changeover_period_ppm(div_edges, base_div_edges, t_edge):
    """Largest relative difference of the divided frequency after t_edge
    between the run with the change-over and the run without it, in ppm."""
    t_edge = _finite(t_edge, "t_edge")
    found = []
    for edges, name in ((div_edges, "div_edges"), (base_div_edges, "base_div_edges")):
        edges = _edges(edges, name, 2)
        ahead = edges[edges < t_edge]
        if ahead.size < 1:
            raise MeasureError(f"{name} has no edge before the change-over")
        found.append(np.diff(np.concatenate([ahead[-1:], _after(edges, t_edge, name)])))
    count = min(found[0].size, found[1].size)
    return 1e6 * _signed_peak(found[1][:count] / found[0][:count] - 1.0)


def held_step_ppm(t, vctrl, base_t, base_vctrl, kvco, f, window):
    """The oscillator's own frequency step that the loop took out, from the
    difference of vctrl between the runs with and without the change-over
    over window (from, to) and the slope kvco in Hz/V, in ppm of f."""
    kvco = _finite(kvco, "kvco")
    if kvco == 0.0:
        raise MeasureError("kvco is zero")
    f = _positive(f, "f")
    shift = window_mean(t, vctrl, *window) - window_mean(base_t, base_vctrl, *window)
    return float(-1e6 * kvco * shift / f)
