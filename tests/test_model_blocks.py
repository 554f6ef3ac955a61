# ----------------------------------------------------------------------------
# test_model_blocks.py    Known-answer tests of the filter and pump runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tools import loop_blocks as blocks
from tools.measure import MeasureError
from tools.spicerun import BenchError

PERIOD = blocks.PERIOD
FIRST = 5e-9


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
    found = blocks.fit_filter(*admittances())
    assert found["r1"] == pytest.approx(7.5e3, rel=1e-4)
    assert found["c1"] == pytest.approx(40e-12, rel=1e-4)
    assert found["c2"] == pytest.approx(0.3e-12, rel=1e-4)
    assert found["r3"] == pytest.approx(250.0, rel=1e-6)
    assert found["c_ctl"] == pytest.approx(5e-15, rel=1e-4)


def test_filter_fit_half_r1():
    found = blocks.fit_filter(*admittances(r1=3.75e3))
    assert found["r1"] == pytest.approx(3.75e3, rel=1e-4)


def test_filter_fit_wrong_shape_fails():
    f, y_in, y_ctl = admittances()
    # a second zero branch is no R1 C1 C2 network
    extra = 1 / (2e3 + 1 / (2j * np.pi * f * 5e-12))
    with pytest.raises(BenchError):
        blocks.fit_filter(f, y_in + extra, y_ctl)


def test_filter_fit_garbled_fails():
    f, y_in, y_ctl = admittances()
    broken = y_in.copy()
    broken[40] = np.nan
    with pytest.raises(BenchError):
        blocks.fit_filter(f, broken, y_ctl)
    with pytest.raises(BenchError):
        blocks.fit_filter(f[:-1], y_in, y_ctl)
    with pytest.raises(BenchError):
        blocks.fit_filter(f, y_in, -y_ctl)


# ----------------------------------------------------------------------------
# Clock timing and reference trains
# ----------------------------------------------------------------------------

def test_divider_timing_picks_edge_after_half_period():
    div = 0.9e-9 + PERIOD * np.arange(3)
    first, delay = blocks.divider_timing(np.array([blocks.RELEASE + 85e-12]), div)
    assert first == pytest.approx(0.9e-9 + PERIOD)
    assert delay == pytest.approx(85e-12)


def test_divider_timing_early_edge_kept_when_late_enough():
    div = blocks.RELEASE + PERIOD / 2 + 0.2e-9 + PERIOD * np.arange(2)
    first, _ = blocks.divider_timing(np.array([blocks.RELEASE + 60e-12]), div)
    assert first == pytest.approx(div[0])


def test_divider_timing_garbled_fails():
    with pytest.raises(BenchError):
        blocks.divider_timing(np.array([]), 1e-9 + PERIOD * np.arange(3))
    with pytest.raises(BenchError):
        blocks.divider_timing(np.array([1.1e-9]), np.array([2e-9]))
    # a divider that skipped an input edge runs 1/16 long
    with pytest.raises(BenchError):
        blocks.divider_timing(np.array([1.1e-9]), 1e-9 + PERIOD * 17 / 16 * np.arange(3))


def test_pulse_trains_follow_plan():
    trains = blocks.pulse_trains(FIRST, 80e-12)
    assert [count for _, count in trains] == [2, 3, 3]
    lead = blocks.OFFSET
    assert trains[0][0] == pytest.approx(FIRST - 80e-12)
    # late cycles: the reference comes early, so div - ref is positive
    assert trains[1][0] == pytest.approx(FIRST + 2 * PERIOD - lead - 80e-12)
    assert trains[2][0] == pytest.approx(FIRST + 5 * PERIOD + lead - 80e-12)


# ----------------------------------------------------------------------------
# Pulsed pump
# ----------------------------------------------------------------------------

def pulse_run(current=-350e-6, offset=-7e-12, reset=200e-12, skew=0.0):
    """Sink pulses for a reference lead, with a reset pulse of both branches.

    skew moves every reference edge later, as a loaded input would.
    """
    t = np.arange(0, FIRST + len(blocks.PULSE_PLAN) * PERIOD, 1e-12)
    i = np.zeros(t.size)
    ref, div = [], []
    for k, sign in enumerate(blocks.PULSE_PLAN):
        edge = FIRST + k * PERIOD
        div.append(edge)
        ref.append(edge - sign * blocks.OFFSET + skew)
        lead = div[-1] - ref[-1] - offset
        start, stop = sorted((edge, edge - lead))
        i[(t >= start) & (t < stop)] += current if lead > 0 else -current
        # equal and opposite during reset leave nothing
        i[(t >= stop) & (t < stop + reset)] += 1e-6
        i[(t >= stop + reset) & (t < stop + 2 * reset)] -= 1e-6
    return t, i, np.array(ref), np.array(div)


def test_pulse_gain_known_answer():
    pump, offset = blocks.pulse_gain(*pulse_run(), FIRST)
    assert pump == pytest.approx(-350e-6, rel=0.01)
    assert offset == pytest.approx(-7e-12, abs=0.2e-12)


def test_pulse_gain_sign_follows_the_pump():
    pump, offset = blocks.pulse_gain(*pulse_run(current=350e-6, offset=5e-12), FIRST)
    assert pump == pytest.approx(350e-6, rel=0.01)
    assert offset == pytest.approx(5e-12, abs=0.2e-12)


def test_pulse_gain_reads_lags_at_the_pfd():
    # the zero stays put when the reference edges all arrive 6 ps late
    pump, offset = blocks.pulse_gain(*pulse_run(offset=-7e-12, skew=6e-12), FIRST)
    assert pump == pytest.approx(-350e-6, rel=0.01)
    assert offset == pytest.approx(-7e-12, abs=0.2e-12)


def test_pulse_gain_short_run_fails():
    t, i, ref, div = pulse_run()
    keep = t < FIRST + 3 * PERIOD
    with pytest.raises(MeasureError):
        blocks.pulse_gain(t[keep], i[keep], ref, div, FIRST)
    with pytest.raises(MeasureError):
        blocks.pulse_gain(t, np.zeros(t.size), ref, div, FIRST)


def test_pulse_gain_missing_or_equal_edges_fail():
    t, i, ref, div = pulse_run()
    with pytest.raises(MeasureError):
        blocks.pulse_gain(t, i, ref[:4], div, FIRST)
    # reference placed level in every cycle gives no lag to divide by
    with pytest.raises(MeasureError):
        blocks.pulse_gain(t, i, div.copy(), div, FIRST)


# ----------------------------------------------------------------------------
# Pump table
# ----------------------------------------------------------------------------

def test_static_current_mean_of_branches():
    levels = np.array([0.3, 0.6, 0.9])
    table = {8: (levels, np.array([420e-6, 430e-6, 434e-6]), np.array([436e-6, 434e-6, 425e-6]))}
    assert blocks.static_current(table, 8, 0.6) == pytest.approx(432e-6)
    assert blocks.static_current(table, 8, 0.45) == pytest.approx(0.5 * (425e-6 + 435e-6))
    with pytest.raises(BenchError):
        blocks.static_current(table, 8, 0.95)
