# ----------------------------------------------------------------------------
# loop.py    Linear loop model of the charge-pump PLL
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq


class LoopError(Exception):
    pass


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Loop:
    """One lock point, in SI units.

    pump is the signed current that the pump delivers into the filter while
    the reference leads the divided clock (negative here, since UP sinks).
    kvco is the signed local tuning slope in Hz/V. c2 includes everything on
    the pump node and c3 everything on the control line.
    """
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    pump: float
    kvco: float
    f_ref: float
    ratio: int = 32

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise LoopError(f"{item.name} is not a number: {value!r}")
            if not math.isfinite(value):
                raise LoopError(f"{item.name} is not finite: {value}")
        for name in ("r1", "c1", "c2", "r3", "c3", "f_ref", "ratio"):
            if getattr(self, name) <= 0:
                raise LoopError(f"{name} must be positive, not {getattr(self, name)}")
        if self.ratio != int(self.ratio):
            raise LoopError(f"ratio must be an integer, not {self.ratio}")
        object.__setattr__(self, "ratio", int(self.ratio))
        if self.pump == 0 or self.kvco == 0:
            raise LoopError("pump current and tuning slope must both be non-zero")

        # A reference lead must raise the oscillator's frequency.
        if self.pump * self.kvco < 0:
            raise LoopError(f"pump {self.pump:.3g} A and kvco {self.kvco:.3g} Hz/V "
                            "close a positive feedback loop")

    @classmethod
    def from_figures(cls, figures):
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name != "ratio" and name not in figures]
        if missing:
            raise LoopError(f"loop figures missing: {', '.join(missing)}")
        values = {}
        for name in names:
            if name not in figures:
                continue
            try:
                values[name] = float(figures[name])
            except (TypeError, ValueError):
                raise LoopError(f"{name} is not a number: {figures[name]!r}") from None
        return cls(**values)

    @property
    def gain(self):
        """|Icp x Kvco| in A Hz/V."""
        return abs(self.pump * self.kvco)

    @property
    def f_out(self):
        return self.ratio * self.f_ref


# ----------------------------------------------------------------------------
# Filter network
# ----------------------------------------------------------------------------

def impedance(loop, s):
    """Transimpedance from the pump current to vctrl, full third-order network."""
    s = np.asarray(s, dtype=complex)
    zero_branch = 1.0 / (loop.r1 + 1.0 / (s * loop.c1))
    output_branch = 1.0 / (loop.r3 + 1.0 / (s * loop.c3))
    z_in = 1.0 / (s * loop.c2 + zero_branch + output_branch)
    return z_in / (1.0 + s * loop.r3 * loop.c3)


def state_space(loop):
    """States v(zero), v(in), v(vctrl), driven by the pump current into in."""
    g1, g3 = 1.0 / loop.r1, 1.0 / loop.r3
    a = np.array([[-g1 / loop.c1, g1 / loop.c1, 0.0],
                  [g1 / loop.c2, -(g1 + g3) / loop.c2, g3 / loop.c2],
                  [0.0, g3 / loop.c3, -g3 / loop.c3]])
    b = np.array([0.0, 1.0 / loop.c2, 0.0])
    c = np.array([0.0, 0.0, 1.0])
    return a, b, c


# ----------------------------------------------------------------------------
# Continuous open loop
# ----------------------------------------------------------------------------

def open_loop(loop, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return loop.pump * loop.kvco * impedance(loop, s) / (loop.ratio * s)


def _unity(function, loop):
    low, high = 1e3, 0.5 * loop.f_ref

    def excess(log_f):
        return math.log10(abs(function(loop, 10.0 ** log_f)))

    if excess(math.log10(low)) <= 0 or excess(math.log10(high)) >= 0:
        raise LoopError(f"no unity-gain crossing between {low:.3g} and {high:.3g} Hz")
    return 10.0 ** brentq(excess, math.log10(low), math.log10(high), xtol=1e-9)


def bandwidth(loop):
    """Open-loop unity-gain frequency in Hz."""
    return _unity(open_loop, loop)


def phase_margin(loop):
    return float(np.degrees(np.angle(-open_loop(loop, bandwidth(loop)))))


# ----------------------------------------------------------------------------
# Sampled loop
# ----------------------------------------------------------------------------

def _sampled_filter(loop):
    """Transition over one reference period and its time integral."""
    a, b, c = state_space(loop)
    period = 1.0 / loop.f_ref
    block = np.zeros((6, 6))
    block[:3, :3] = a * period
    block[:3, 3:] = np.eye(3) * period
    both = expm(block)
    return both[:3, :3], both[:3, 3:], b, c


def sampled_open_loop(loop, f):
    """Open loop with the pump's charge taken at each reference edge.

    t_div - t_ref at edge k+1 moves by -(kvco / f_out) times the integral of
    vctrl over the cycle, and each edge injects pump x (t_div - t_ref).
    """
    transition, integral, b, c = _sampled_filter(loop)
    f = np.atleast_1d(np.asarray(f, dtype=float))
    result = np.empty(f.size, dtype=complex)
    for k, frequency in enumerate(f):
        z = np.exp(2j * np.pi * frequency / loop.f_ref)
        response = c @ integral @ np.linalg.solve(np.eye(3) - transition / z, b)
        result[k] = loop.pump * loop.kvco / loop.f_out * response / (z - 1.0)
    return result if result.size > 1 else result[0]


def sampled_bandwidth(loop):
    return _unity(sampled_open_loop, loop)


def sampled_phase_margin(loop):
    return float(np.degrees(np.angle(-sampled_open_loop(loop, sampled_bandwidth(loop)))))


# ----------------------------------------------------------------------------
# Phase step
# ----------------------------------------------------------------------------

def step_response(loop, step, cycles):
    """t_div - t_ref at the reference edges 0 to cycles, in s.

    The step is the error at edge 0 with the filter at rest. Each pump pulse
    is taken as a charge at its edge, which holds while the error stays far
    below the reference period.
    """
    transition, integral, b, c = _sampled_filter(loop)
    state = np.zeros(3)
    errors = np.empty(cycles + 1)
    errors[0] = step
    for k in range(cycles):
        state = state + b * loop.pump * errors[k]
        errors[k + 1] = errors[k] - loop.kvco / loop.f_out * (c @ integral @ state)
        state = transition @ state
    return errors


def trajectory(figures, step, times):
    """Phase-error trajectory in ps at the given times after the step.

    figures holds the Loop fields (a dict or a Loop), step is the error at
    the first comparison in s, and each time (s from that comparison) must
    fall on a reference edge within a quarter period. The error is taken
    relative to the loop's final offset.
    """
    loop = figures if isinstance(figures, Loop) else Loop.from_figures(figures)
    try:
        step = float(step)
        times = np.asarray(times, dtype=float)
    except (TypeError, ValueError):
        raise LoopError("step and times must be numbers") from None
    if not math.isfinite(step) or times.ndim != 1 or not np.all(np.isfinite(times)):
        raise LoopError("step and times must be finite, times one-dimensional")

    period = 1.0 / loop.f_ref
    edges = np.rint(times / period)
    if np.any(edges < 0) or np.any(np.abs(times - edges * period) > 0.25 * period):
        raise LoopError("every time must fall on a reference edge after the step")
    errors = step_response(loop, step, int(edges.max()) if edges.size else 0)
    return 1e12 * errors[edges.astype(int)]


# ----------------------------------------------------------------------------
# Closed loop for noise
# ----------------------------------------------------------------------------

def transfers(loop, f):
    """Continuous closed-loop responses at offsets f.

    error: free-running QVCO phase to the output (high pass).
    pump: pump noise current (A) to output phase (rad).
    reference: reference phase to output phase.
    """
    gain = open_loop(loop, f)
    closed = gain / (1.0 + gain)
    return {"error": 1.0 / (1.0 + gain),
            "pump": loop.ratio * closed * 2.0 * np.pi / abs(loop.pump),
            "reference": loop.ratio * closed}
