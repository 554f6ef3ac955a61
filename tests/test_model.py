# ----------------------------------------------------------------------------
# test_model.py    Known-answer tests of the loop model
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import gainset
from model import loop as network
from model.loop import Loop, LoopError

FIRST_CUT = {"r1": 7.5e3, "c1": 21.6e-12, "c2": 0.3e-12, "r3": 2e3, "c3": 0.75e-12,
             "pump": -373e-6, "kvco": -280e6, "f_ref": 160e6, "ratio": 32}


def first_cut(**changes):
    return Loop(**{**FIRST_CUT, **changes})


# ----------------------------------------------------------------------------
# Closed forms
# ----------------------------------------------------------------------------

def test_second_order_bandwidth_and_margin():
    # R1 in series with C1 alone: |L| = K sqrt(1 + (w R1 C1)^2) / (w^2 C1)
    r1, c1, icp, kvco = 10e3, 20e-12, 400e-6, -250e6
    loop = first_cut(r1=r1, c1=c1, c2=1e-20, r3=1e-6, c3=1e-20, pump=-icp, kvco=kvco)
    k = icp * abs(kvco) / 32
    square = (k ** 2 * r1 ** 2 * c1 ** 2 + math.sqrt(k ** 4 * r1 ** 4 * c1 ** 4 + 4 * c1 ** 2 * k ** 2)) \
        / (2 * c1 ** 2)
    omega = math.sqrt(square)
    assert network.bandwidth(loop) == pytest.approx(omega / (2 * math.pi), rel=1e-5)
    assert network.phase_margin(loop) == pytest.approx(math.degrees(math.atan(omega * r1 * c1)), abs=1e-3)


def test_third_order_against_nodal_analysis():
    loop = first_cut()
    f = 3.7e6
    s = 2j * math.pi * f
    # nodes zero, in, vctrl; unit current into in
    g1, g3 = 1 / loop.r1, 1 / loop.r3
    admittance = np.array([[g1 + s * loop.c1, -g1, 0],
                           [-g1, g1 + g3 + s * loop.c2, -g3],
                           [0, -g3, g3 + s * loop.c3]])
    v = np.linalg.solve(admittance, np.array([0, 1, 0]))
    expected = loop.pump * loop.kvco * v[2] / (32 * s)
    assert network.open_loop(loop, f) == pytest.approx(expected, rel=1e-9)


def test_first_cut_figures():
    # the first-cut loop of the architecture: 3.8 MHz and 63 deg
    loop = first_cut()
    assert network.bandwidth(loop) == pytest.approx(3.76e6, rel=0.01)
    assert network.phase_margin(loop) == pytest.approx(63.4, abs=0.3)


def test_sampled_loop_near_continuous():
    loop = first_cut()
    assert network.sampled_bandwidth(loop) == pytest.approx(network.bandwidth(loop), rel=0.01)
    assert network.sampled_phase_margin(loop) == pytest.approx(network.phase_margin(loop), abs=1.0)

    # at a fifth of its reference the loop loses about 23 deg to sampling
    slow = first_cut(f_ref=20e6)
    assert network.sampled_phase_margin(slow) < network.phase_margin(slow) - 15


def test_bandwidth_scales_with_pump():
    low = network.bandwidth(first_cut())
    high = network.bandwidth(first_cut(pump=-2 * 373e-6))
    assert 1.4 < high / low < 2.1


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

def test_step_response_settles():
    errors = network.step_response(first_cut(), 50e-12, 400)
    assert errors[0] == pytest.approx(50e-12)
    assert errors[1] < errors[0]
    assert abs(errors[-1]) < 0.01 * 50e-12


def test_step_response_against_continuous():
    # far above the loop, the sampled loop follows the continuous one
    from scipy import signal
    loop = first_cut(f_ref=1.6e9)
    period = 1 / loop.f_ref
    cycles = 800
    sampled = network.step_response(loop, 50e-12, cycles)

    a, b, c = network.state_space(loop)
    # average pump current and the divided clock's drift
    closed_a = np.zeros((4, 4))
    closed_a[:3, :3] = a
    closed_a[:3, 3] = b * loop.pump / period
    closed_a[3, :3] = -loop.kvco / loop.f_out * c
    t = np.arange(cycles + 1) * period
    system = signal.StateSpace(closed_a, np.zeros((4, 1)), np.array([[0, 0, 0, 1.0]]), 0)
    _, out, _ = signal.lsim(system, np.zeros(t.size), t, X0=[0, 0, 0, 50e-12])
    assert np.max(np.abs(sampled - out)) < 0.01 * 50e-12


def test_trajectory_in_ps_on_reference_edges():
    period = 1 / 160e6
    times = np.arange(0, 30) * period
    errors = network.trajectory(FIRST_CUT, 50e-12, times)
    assert errors[0] == pytest.approx(50.0)
    assert errors.size == 30
    with pytest.raises(LoopError):
        network.trajectory(FIRST_CUT, 50e-12, [0.5 * period])
    with pytest.raises(LoopError):
        network.trajectory(FIRST_CUT, 50e-12, [-period])


# ----------------------------------------------------------------------------
# Signs and inputs
# ----------------------------------------------------------------------------

def test_swapped_kvco_sign_rejected():
    with pytest.raises(LoopError):
        first_cut(kvco=280e6)
    with pytest.raises(LoopError):
        first_cut(pump=373e-6)


def test_both_signs_swapped_same_magnitude():
    both = first_cut(kvco=280e6, pump=373e-6)
    assert network.bandwidth(both) == pytest.approx(network.bandwidth(first_cut()), rel=1e-9)
    assert network.phase_margin(both) == pytest.approx(network.phase_margin(first_cut()), abs=1e-9)


@pytest.mark.parametrize("name", ["r1", "c1", "c2", "r3", "c3", "pump", "kvco", "f_ref"])
def test_missing_figure_fails(name):
    figures = {key: value for key, value in FIRST_CUT.items() if key != name}
    with pytest.raises(LoopError):
        Loop.from_figures(figures)


@pytest.mark.parametrize("value", ["abc", None, float("nan"), float("inf"), -7.5e3, 0.0])
def test_garbled_figure_fails(value):
    with pytest.raises(LoopError):
        Loop.from_figures({**FIRST_CUT, "r1": value})


@pytest.mark.parametrize("value", [32.5, float("nan"), "thirty-two", 0])
def test_garbled_ratio_fails(value):
    with pytest.raises(LoopError):
        Loop.from_figures({**FIRST_CUT, "ratio": value})


def test_no_crossing_fails():
    with pytest.raises(LoopError):
        network.bandwidth(first_cut(pump=-1e-12))


# ----------------------------------------------------------------------------
# Worst-case picks
# ----------------------------------------------------------------------------

def test_extremes_both_orders():
    narrow = {"bandwidth": 2.8e6, "margin": 61.0}
    wide = {"bandwidth": 5.1e6, "margin": 54.0}
    assert gainset.extremes([narrow, wide]) == (2.8e6, 5.1e6, 54.0)
    assert gainset.extremes([wide, narrow]) == (2.8e6, 5.1e6, 54.0)

    # the lowest margin need not sit at either bandwidth end
    middle = {"bandwidth": 3.9e6, "margin": 52.0}
    assert gainset.extremes([wide, middle, narrow]) == (2.8e6, 5.1e6, 52.0)
    assert gainset.extremes([narrow, middle, wide]) == (2.8e6, 5.1e6, 52.0)


def test_extremes_garbled_fails():
    with pytest.raises(gainset.GainSetError):
        gainset.extremes([])
    with pytest.raises(gainset.GainSetError):
        gainset.extremes([{"bandwidth": 3e6}])
    with pytest.raises(gainset.GainSetError):
        gainset.extremes([{"bandwidth": float("nan"), "margin": 60.0}])
