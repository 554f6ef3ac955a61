# ----------------------------------------------------------------------------
# test_model_bench.py    Known-answer tests of the model bench's measurements
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tools.measure import MeasureError
from tools.spicerun import BenchError

SPEC = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parent.parent / "bench" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.2


# ----------------------------------------------------------------------------
# Filter fit
# ----------------------------------------------------------------------------

def admittances(r1=7.5e3, c1=40e-12, c2=0.3e-12, r3=250.0, c_ctl=5e-15):
    f = np.logspace(3, np.log10(2e9), 127)
    s = 2j * np.pi * f
    y_in = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / r3
    y_ctl = 1 / r3 + s * c_ctl
    return f, y_in, y_ctl


def test_filter_fit_recovers_values():
    found = bench.fit_filter(*admittances())
    assert found["r1"] == pytest.approx(7.5e3, rel=1e-4)
    assert found["c1"] == pytest.approx(40e-12, rel=1e-4)
    assert found["c2"] == pytest.approx(0.3e-12, rel=1e-4)
    assert found["r3"] == pytest.approx(250.0, rel=1e-6)
    assert found["c_ctl"] == pytest.approx(5e-15, rel=1e-4)


def test_filter_fit_half_r1():
    found = bench.fit_filter(*admittances(r1=3.75e3))
    assert found["r1"] == pytest.approx(3.75e3, rel=1e-4)


def test_filter_fit_wrong_shape_fails():
    f, y_in, y_ctl = admittances()
    # a second zero branch is no R1 C1 C2 network
    extra = 1 / (2e3 + 1 / (2j * np.pi * f * 5e-12))
    with pytest.raises(BenchError):
        bench.fit_filter(f, y_in + extra, y_ctl)


def test_filter_fit_garbled_fails():
    f, y_in, y_ctl = admittances()
    broken = y_in.copy()
    broken[40] = np.nan
    with pytest.raises(BenchError):
        bench.fit_filter(f, broken, y_ctl)
    with pytest.raises(BenchError):
        bench.fit_filter(f[:-1], y_in, y_ctl)
    with pytest.raises(BenchError):
        bench.fit_filter(f, y_in, -y_ctl)


# ----------------------------------------------------------------------------
# Tuning and control-line charge
# ----------------------------------------------------------------------------

def tuning_run(capacitance=2e-12, tau=0.3e-9, f_low=5.2e9, slope=-250e6):
    levels, windows, _, stop = bench.segments(VDD)
    t = np.arange(0, stop, 2e-12)
    target = np.full(t.size, levels[0])
    for k in range(1, len(levels)):
        step = bench.START + (k - 1) * bench.SEGMENT
        target[t >= step] = levels[k]

    # vctrl follows the held input through R3, and the charge is C dV/dt
    control = np.empty(t.size)
    control[0] = levels[0]
    for k in range(1, t.size):
        control[k] = control[k - 1] + (target[k] - control[k - 1]) * (1 - np.exp(-(t[k] - t[k - 1]) / tau))
    current = capacitance * np.gradient(control, t)
    frequency = f_low + slope * (control - levels[0])
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(t))))
    clock = 0.5 * VDD * (1 + np.sin(phase))
    return t, clock, control, current, windows, levels


def test_tuning_figures_known_answer():
    t, clock, control, current, windows, levels = tuning_run()
    found = bench.tuning_figures(t, clock, control, current, windows, VDD)
    assert found["control"] == pytest.approx(levels, abs=1e-3)
    assert found["freq"] == pytest.approx(5.2e9 - 250e6 * (np.array(levels) - levels[0]), rel=2e-4)
    assert found["c_var"] == pytest.approx(np.full(4, 2e-12), rel=0.01)


def test_tuning_figures_rising_slope():
    t, clock, control, current, windows, _ = tuning_run(slope=250e6)
    found = bench.tuning_figures(t, clock, control, current, windows, VDD)
    assert np.all(np.diff(found["freq"]) > 0)


def test_tuning_figures_garbled_fails():
    t, clock, control, current, windows, _ = tuning_run()
    with pytest.raises(MeasureError):
        bench.tuning_figures(t, clock, control, current[:-1], windows, VDD)
    broken = current.copy()
    broken[100] = np.inf
    with pytest.raises(MeasureError):
        bench.tuning_figures(t, clock, control, broken, windows, VDD)
    with pytest.raises(MeasureError):
        bench.tuning_figures(t, clock, np.full(t.size, 0.6), current, windows, VDD)
    with pytest.raises(MeasureError):
        bench.tuning_figures(t, np.zeros(t.size), control, current, windows, VDD)


# ----------------------------------------------------------------------------
# Pulsed pump
# ----------------------------------------------------------------------------

def pulse_run(current=-350e-6, offset=-7e-12, reset=200e-12):
    """Sink pulses for a reference lead, with a reset pulse of both branches."""
    period = 1 / bench.F_PULSE
    t = np.arange(0, bench.FIRST_EDGE + len(bench.PULSE_PLAN) * period, 1e-12)
    i = np.zeros(t.size)
    for k, sign in enumerate(bench.PULSE_PLAN):
        edge = bench.FIRST_EDGE + k * period
        lead = sign * bench.OFFSET - offset
        start, stop = sorted((edge, edge + lead))
        i[(t >= start) & (t < stop)] += current if lead > 0 else -current
        # equal and opposite during reset leave nothing
        i[(t >= stop) & (t < stop + reset)] += 1e-6
        i[(t >= stop + reset) & (t < stop + 2 * reset)] -= 1e-6
    return t, i


def test_pulse_gain_known_answer():
    pump, offset = bench.pulse_gain(*pulse_run())
    assert pump == pytest.approx(-350e-6, rel=0.01)
    assert offset == pytest.approx(-7e-12, abs=0.2e-12)


def test_pulse_gain_sign_follows_the_pump():
    pump, offset = bench.pulse_gain(*pulse_run(current=350e-6, offset=5e-12))
    assert pump == pytest.approx(350e-6, rel=0.01)
    assert offset == pytest.approx(5e-12, abs=0.2e-12)


def test_pulse_gain_short_run_fails():
    t, i = pulse_run()
    keep = t < bench.FIRST_EDGE + 3 / bench.F_PULSE
    with pytest.raises(MeasureError):
        bench.pulse_gain(t[keep], i[keep])
    with pytest.raises(MeasureError):
        bench.pulse_gain(t, np.zeros(t.size))


# ----------------------------------------------------------------------------
# Pump table
# ----------------------------------------------------------------------------

def test_static_current_mean_of_branches():
    levels = np.array([0.3, 0.6, 0.9])
    table = {8: (levels, np.array([420e-6, 430e-6, 434e-6]), np.array([436e-6, 434e-6, 425e-6]))}
    assert bench.static_current(table, 8, 0.6) == pytest.approx(432e-6)
    assert bench.static_current(table, 8, 0.45) == pytest.approx(0.5 * (425e-6 + 435e-6))
    with pytest.raises(BenchError):
        bench.static_current(table, 8, 0.95)
