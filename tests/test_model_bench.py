# ----------------------------------------------------------------------------
# test_model_bench.py    Known-answer tests of the model bench's measurements
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tools.measure import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parent.parent / "bench" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.2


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
