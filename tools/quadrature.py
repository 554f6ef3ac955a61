# ----------------------------------------------------------------------------
# quadrature.py    Edge spacings, quadrature error and sense
# ----------------------------------------------------------------------------

import numpy as np

from tools import measure
from tools.measure import MeasureError

PHASES = ("i", "q", "ib", "qb")
SPACINGS = (("i", "q"), ("q", "ib"), ("ib", "qb"), ("qb", "i"))
MIN_CYCLES = 4


def _edges(edges, name):
    return measure._edges(edges, f"edges of {name}", 0)


def rising_edges(t, waves, level, t_from=None, t_to=None):
    """Rising crossings of level for each of the four phases."""
    missing = [name for name in PHASES if name not in waves]
    if missing:
        raise MeasureError(f"no waveform for {', '.join(missing)}")
    start = -np.inf if t_from is None else float(t_from)
    stop = np.inf if t_to is None else float(t_to)
    found = {}
    for name in PHASES:
        edges = measure.crossings(t, waves[name], level, "rise")
        found[name] = edges[(edges >= start) & (edges <= stop)]
    return found


# ----------------------------------------------------------------------------
# Phases and spacings
# ----------------------------------------------------------------------------

def phases(edges):
    """Mean phase of each output after the I edge before it, in degrees.

    Every edge of a phase between the first and last I edge is placed in its
    own I cycle, so a phase near 0 or 360 degrees is handled by the circular
    mean rather than by the window.
    """
    missing = [name for name in PHASES if name not in edges]
    if missing:
        raise MeasureError(f"no edges for {', '.join(missing)}")
    clock = _clock(edges["i"], "i")
    found = {"i": 0.0}
    for name in PHASES[1:]:
        found[name] = _lag(clock, edges[name], name, "i")
    return found


def _clock(edges, name):
    clock = _edges(edges, name)
    if clock.size < MIN_CYCLES + 1:
        raise MeasureError(f"{name} has {clock.size} edges, at least {MIN_CYCLES + 1} needed")
    return clock


def _lag(clock, edges, name, clock_name):
    """Circular mean phase (degrees) of the edges in the cycles of clock."""
    cycles = clock.size - 1
    other = _edges(edges, name)
    inside = other[(other >= clock[0]) & (other < clock[-1])]
    if abs(inside.size - cycles) > 1 or inside.size < MIN_CYCLES:
        raise MeasureError(f"{name} has {inside.size} edges in {cycles} cycles of {clock_name}")
    k = np.searchsorted(clock, inside, side="right") - 1
    share = (inside - clock[k]) / (clock[k + 1] - clock[k])
    angle = np.angle(np.mean(np.exp(2j * np.pi * share)))
    return float(np.degrees(angle) % 360.0)


def spacings(edges):
    """Degrees from each rising edge to the next in the order I, Q, Ib, Qb."""
    angle = phases(edges)
    return {f"{a}_{b}": float((angle[b] - angle[a]) % 360.0) for a, b in SPACINGS}


def quad_error_deg(spaced):
    """Largest deviation of the four spacings from 90 degrees."""
    names = [f"{a}_{b}" for a, b in SPACINGS]
    missing = [name for name in names if name not in spaced]
    if missing:
        raise MeasureError(f"no spacing for {', '.join(missing)}")
    values = [measure._finite(spaced[name], name) for name in names]
    return float(max(abs(value - 90.0) for value in values))


def wrong_sense(spaced):
    """1 when Q rises a quarter period before I, 0 when after."""
    if "i_q" not in spaced:
        raise MeasureError("no spacing for i_q")
    lag = measure._finite(spaced["i_q"], "i_q")
    if not 0.0 < lag < 360.0:
        raise MeasureError(f"i_q spacing {lag} lies outside 0 to 360 degrees")
    return int(lag > 180.0)


# ----------------------------------------------------------------------------
# Converter delay and duty cycle
# ----------------------------------------------------------------------------

def delays(tank_edges, output_edges):
    """Mean time (s) from each tank crossing to the next rising edge of its output.

    The delay is taken modulo one tank period, so a converter slower than a
    period reads short by whole periods.
    """
    found = {}
    for name in PHASES:
        if name not in tank_edges or name not in output_edges:
            raise MeasureError(f"no tank or output edges for {name}")
        clock = _clock(tank_edges[name], f"tank {name}")
        lag = _lag(clock, output_edges[name], name, f"tank {name}")
        found[name] = lag / 360.0 * float(np.mean(np.diff(clock)))
    return found


def duty_cycle(t, v, level, t_from=None, t_to=None):
    """Share of each cycle above level, averaged over the whole cycles in the window."""
    start = -np.inf if t_from is None else measure._finite(t_from, "t_from")
    stop = np.inf if t_to is None else measure._finite(t_to, "t_to")
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = _clock(rises[(rises >= start) & (rises <= stop)], "rising edges")

    # A runt pulse splits a cycle, so every period must lie near the median
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.25):
        raise MeasureError("rising edges are unevenly spaced, from a runt pulse or a gap")

    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        between = falls[(falls > first) & (falls < second)]
        if between.size != 1:
            raise MeasureError(f"{between.size} falling edges between rising edges at {first:.4e} s")
        shares.append((between[0] - first) / (second - first))
    return float(np.mean(shares))
