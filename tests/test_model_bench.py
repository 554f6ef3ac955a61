# ----------------------------------------------------------------------------
# test_model_bench.py    Known-answer tests of the tuning runs' figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tools import loop_blocks as blocks
from tools.measure import MeasureError
from tools.spicerun import BenchError

VDD = 1.2


# ----------------------------------------------------------------------------
# Tuning and control-line charge
# ----------------------------------------------------------------------------

def tuning_run(capacitance=2e-12, tau=0.3e-9, f_low=5.2e9, slope=-250e6):
    levels, windows, _, stop = blocks.segments(VDD)
    t = np.arange(0, stop, 2e-12)
    target = np.full(t.size, levels[0])
    for k in range(1, len(levels)):
        step = blocks.TUNING_START + (k - 1) * blocks.TUNING_SEGMENT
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
    found = blocks.tuning_figures(t, clock, control, current, windows, VDD)
    assert found["control"] == pytest.approx(levels, abs=1e-3)
    assert found["freq"] == pytest.approx(5.2e9 - 250e6 * (np.array(levels) - levels[0]), rel=2e-4)
    assert found["c_var"] == pytest.approx(np.full(4, 2e-12), rel=0.01)


def test_tuning_figures_rising_slope():
    t, clock, control, current, windows, _ = tuning_run(slope=250e6)
    found = blocks.tuning_figures(t, clock, control, current, windows, VDD)
    assert np.all(np.diff(found["freq"]) > 0)


def test_tuning_figures_garbled_fails():
    t, clock, control, current, windows, _ = tuning_run()
    with pytest.raises(MeasureError):
        blocks.tuning_figures(t, clock, control, current[:-1], windows, VDD)
    broken = current.copy()
    broken[100] = np.inf
    with pytest.raises(MeasureError):
        blocks.tuning_figures(t, clock, control, broken, windows, VDD)
    with pytest.raises(MeasureError):
        blocks.tuning_figures(t, clock, np.full(t.size, 0.6), current, windows, VDD)
    with pytest.raises(MeasureError):
        blocks.tuning_figures(t, np.zeros(t.size), control, current, windows, VDD)


# ----------------------------------------------------------------------------
# Lock point of a tuned band
# ----------------------------------------------------------------------------

def tuned(slope=-300e6, f_mid=5.15e9, control=(0.33, 0.465, 0.60, 0.735, 0.87)):
    control = np.array(control)
    return {"band": 2, "control": control, "freq": f_mid + slope * (control - 0.60),
            "c_level": 0.5 * (control[1:] + control[:-1]),
            "c_var": np.array([1.8e-12, 2.0e-12, 2.2e-12, 2.4e-12])}


def test_lock_point_known_answer():
    level, kvco, c_var = blocks.lock_point(tuned(), 5.12e9, VDD)
    assert level == pytest.approx(0.70, abs=1e-6)
    assert kvco == pytest.approx(-300e6, rel=1e-6)
    assert c_var == pytest.approx(2.2e-12 + (0.70 - 0.6675) / 0.135 * 0.2e-12, rel=1e-6)


def test_lock_point_rising_slope():
    level, kvco, _ = blocks.lock_point(tuned(slope=300e6), 5.12e9, VDD)
    assert level == pytest.approx(0.50, abs=1e-6)
    assert kvco == pytest.approx(300e6, rel=1e-6)


def test_lock_point_refuses_unreached_target_and_bad_input():
    with pytest.raises(BenchError):
        blocks.lock_point(tuned(f_mid=5.40e9), 5.12e9, VDD)
    # reached, but under 0.30 V
    wide = (0.20, 0.40, 0.60, 0.80, 1.00)
    with pytest.raises(BenchError):
        blocks.lock_point(tuned(f_mid=5.015e9, control=wide), 5.12e9, VDD)
    assert blocks.lock_point(tuned(f_mid=5.05e9, control=wide), 5.12e9, VDD)[0] == \
        pytest.approx(0.3667, abs=1e-3)
    garbled = tuned()
    garbled["c_var"] = garbled["c_var"][:-1]
    with pytest.raises(MeasureError):
        blocks.lock_point(garbled, 5.12e9, VDD)
    garbled = tuned()
    garbled["freq"] = garbled["freq"].astype(object)
    garbled["freq"][2] = "x"
    with pytest.raises(BenchError):
        blocks.lock_point(garbled, 5.12e9, VDD)
