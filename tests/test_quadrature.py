# ----------------------------------------------------------------------------
# test_quadrature.py    Known-answer tests of the quadrature measurements
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tools import quadrature
from tools.measure import MeasureError

FREQUENCY = 5.12e9
PERIOD = 1 / FREQUENCY
CYCLES = 20


def ideal(shift=None, order=("i", "q", "ib", "qb")):
    """Edges of four phases a quarter period apart, some moved by degrees."""
    shift = shift or {}
    start = np.arange(CYCLES) * PERIOD + 1e-9
    return {name: start + (k / 4 + shift.get(name, 0.0) / 360) * PERIOD
            for k, name in enumerate(order)}


def sines(lead_q):
    """Sampled sine outputs, Q a quarter period after I or before it."""
    t = np.arange(0, CYCLES * PERIOD, PERIOD / 200)
    sign = -1 if lead_q else 1
    phase = {"i": 0.0, "q": sign * 90.0, "ib": 180.0, "qb": 180.0 + sign * 90.0}
    waves = {name: 0.6 + 0.5 * np.sin(2 * np.pi * FREQUENCY * t - np.radians(angle))
             for name, angle in phase.items()}
    return t, waves


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_phases():
    spaced = quadrature.spacings(ideal())
    for value in spaced.values():
        assert value == pytest.approx(90.0, abs=1e-6)
    assert quadrature.quad_error_deg(spaced) == pytest.approx(0.0, abs=1e-6)
    assert quadrature.wrong_sense(spaced) == 0


def test_late_q_edge():
    spaced = quadrature.spacings(ideal({"q": 3.0}))
    assert spaced["i_q"] == pytest.approx(93.0, abs=1e-6)
    assert spaced["q_ib"] == pytest.approx(87.0, abs=1e-6)
    assert spaced["ib_qb"] == pytest.approx(90.0, abs=1e-6)
    assert quadrature.quad_error_deg(spaced) == pytest.approx(3.0, abs=1e-6)


def test_early_ib_edge():
    spaced = quadrature.spacings(ideal({"ib": -2.0}))
    assert spaced["q_ib"] == pytest.approx(88.0, abs=1e-6)
    assert spaced["ib_qb"] == pytest.approx(92.0, abs=1e-6)
    assert quadrature.quad_error_deg(spaced) == pytest.approx(2.0, abs=1e-6)


def test_late_i_edge():
    # I is the reference of every phase, so moving it moves all three others
    spaced = quadrature.spacings(ideal({"i": 5.0}))
    assert spaced["i_q"] == pytest.approx(85.0, abs=1e-6)
    assert spaced["qb_i"] == pytest.approx(95.0, abs=1e-6)
    assert quadrature.quad_error_deg(spaced) == pytest.approx(5.0, abs=1e-6)


def test_worst_pick_both_orders():
    first = quadrature.spacings(ideal({"q": 4.0, "qb": -2.5}))
    second = quadrature.spacings(ideal({"q": 2.5, "qb": -4.0}))
    assert quadrature.quad_error_deg(first) == pytest.approx(4.0, abs=1e-6)
    assert quadrature.quad_error_deg(second) == pytest.approx(4.0, abs=1e-6)
    assert first["i_q"] == pytest.approx(94.0, abs=1e-6)
    assert second["qb_i"] == pytest.approx(94.0, abs=1e-6)


def test_worst_of_unequal_spacings():
    spaced = {"i_q": 91.0, "q_ib": 87.5, "ib_qb": 90.0, "qb_i": 91.5}
    assert quadrature.quad_error_deg(spaced) == pytest.approx(2.5)
    spaced = {"i_q": 87.5, "q_ib": 91.0, "ib_qb": 91.5, "qb_i": 90.0}
    assert quadrature.quad_error_deg(spaced) == pytest.approx(2.5)


def test_phase_near_wrap():
    # Qb edges that straddle the I edge average to 360 rather than 180
    edges = ideal({"qb": 90.0 + np.array([0.4, -0.4] * (CYCLES // 2))})
    angle = quadrature.phases(edges)["qb"]
    assert min(angle, 360.0 - angle) == pytest.approx(0.0, abs=0.5)


# ----------------------------------------------------------------------------
# Sense on sources of known sign
# ----------------------------------------------------------------------------

def test_sense_q_after_i():
    t, waves = sines(lead_q=False)
    spaced = quadrature.spacings(quadrature.rising_edges(t, waves, 0.6))
    assert spaced["i_q"] == pytest.approx(90.0, abs=0.1)
    assert quadrature.wrong_sense(spaced) == 0


def test_sense_q_before_i():
    t, waves = sines(lead_q=True)
    spaced = quadrature.spacings(quadrature.rising_edges(t, waves, 0.6))
    assert spaced["i_q"] == pytest.approx(270.0, abs=0.1)
    assert quadrature.wrong_sense(spaced) == 1
    assert quadrature.quad_error_deg(spaced) == pytest.approx(180.0, abs=0.1)


def test_sense_swapped_edges():
    spaced = quadrature.spacings(ideal(order=("i", "qb", "ib", "q")))
    assert spaced["i_q"] == pytest.approx(270.0, abs=1e-6)
    assert quadrature.wrong_sense(spaced) == 1


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_missing_phase():
    edges = ideal()
    del edges["qb"]
    with pytest.raises(MeasureError):
        quadrature.spacings(edges)


def test_missing_waveform():
    t, waves = sines(lead_q=False)
    del waves["ib"]
    with pytest.raises(MeasureError):
        quadrature.rising_edges(t, waves, 0.6)


def test_no_edges():
    edges = ideal()
    edges["q"] = np.array([])
    with pytest.raises(MeasureError):
        quadrature.spacings(edges)


def test_too_few_cycles():
    edges = {name: value[:3] for name, value in ideal().items()}
    with pytest.raises(MeasureError):
        quadrature.spacings(edges)


def test_wrong_frequency():
    edges = ideal()
    edges["q"] = edges["q"][0] + np.arange(2 * CYCLES) * PERIOD / 2
    with pytest.raises(MeasureError):
        quadrature.spacings(edges)


def test_garbled_edges():
    edges = ideal()
    edges["ib"] = edges["ib"].copy()
    edges["ib"][5] = np.nan
    with pytest.raises(MeasureError):
        quadrature.spacings(edges)
    edges = ideal()
    edges["i"] = edges["i"][::-1]
    with pytest.raises(MeasureError):
        quadrature.spacings(edges)
    with pytest.raises(MeasureError):
        quadrature.spacings({name: "late" for name in quadrature.PHASES})


def test_flat_waveform():
    t, waves = sines(lead_q=False)
    waves["q"] = np.full_like(t, 0.6 - 0.1)
    with pytest.raises(MeasureError):
        quadrature.spacings(quadrature.rising_edges(t, waves, 0.6))


def test_garbled_spacings():
    with pytest.raises(MeasureError):
        quadrature.quad_error_deg({"i_q": 90.0, "q_ib": 90.0, "ib_qb": 90.0})
    with pytest.raises(MeasureError):
        quadrature.quad_error_deg({"i_q": 90.0, "q_ib": float("nan"), "ib_qb": 90.0, "qb_i": 90.0})
    with pytest.raises(MeasureError):
        quadrature.wrong_sense({"i_q": "ninety"})
    with pytest.raises(MeasureError):
        quadrature.wrong_sense({"i_q": 400.0})


# ----------------------------------------------------------------------------
# Converter delay
# ----------------------------------------------------------------------------

def test_delays_known():
    tank = ideal()
    late = {"i": 40e-12, "q": 43e-12, "ib": 38e-12, "qb": 60e-12}
    outputs = {name: edges + late[name] for name, edges in tank.items()}
    found = quadrature.delays(tank, outputs)
    for name, value in late.items():
        assert found[name] == pytest.approx(value, abs=1e-15)


def test_delays_swapped_outputs():
    # Q output fed from the Qb tank reads half a period late
    tank = ideal()
    outputs = {name: edges + 40e-12 for name, edges in tank.items()}
    outputs["q"], outputs["qb"] = outputs["qb"], outputs["q"]
    found = quadrature.delays(tank, outputs)
    assert found["i"] == pytest.approx(40e-12, abs=1e-15)
    assert found["q"] == pytest.approx(40e-12 + PERIOD / 2, abs=1e-15)


def test_delays_missing_or_garbled():
    tank = ideal()
    outputs = {name: edges + 40e-12 for name, edges in tank.items()}
    del outputs["ib"]
    with pytest.raises(MeasureError):
        quadrature.delays(tank, outputs)
    outputs = {name: edges + 40e-12 for name, edges in tank.items()}
    outputs["q"] = outputs["q"][:2]
    with pytest.raises(MeasureError):
        quadrature.delays(tank, outputs)
    with pytest.raises(MeasureError):
        quadrature.delays({name: edges[:3] for name, edges in tank.items()}, outputs)


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------

def square(high_share):
    t = np.arange(0, CYCLES * PERIOD, PERIOD / 400)
    phase = (t / PERIOD) % 1.0
    return t, np.where(phase < high_share, 1.2, 0.0)


@pytest.mark.parametrize("high_share", [0.5, 0.42, 0.58])
def test_duty_cycle_known(high_share):
    t, v = square(high_share)
    assert quadrature.duty_cycle(t, v, 0.6) == pytest.approx(high_share, abs=0.005)


def test_duty_cycle_inverted_wave():
    t, v = square(0.4)
    assert quadrature.duty_cycle(t, 1.2 - v, 0.6) == pytest.approx(0.6, abs=0.005)


def test_duty_cycle_window():
    t, v = square(0.3)
    v = np.where(t < 10 * PERIOD, 1.2 - v, v)
    assert quadrature.duty_cycle(t, v, 0.6, 11 * PERIOD, 19 * PERIOD) == pytest.approx(0.3, abs=0.005)
    assert quadrature.duty_cycle(t, v, 0.6, 0, 9 * PERIOD) == pytest.approx(0.7, abs=0.005)


def test_duty_cycle_bad_input():
    t, v = square(0.5)
    with pytest.raises(MeasureError):
        quadrature.duty_cycle(t, np.full_like(t, 1.2), 0.6)
    with pytest.raises(MeasureError):
        quadrature.duty_cycle(t, v, 0.6, 0, 2 * PERIOD)
    with pytest.raises(MeasureError):
        quadrature.duty_cycle(t, v[:-5], 0.6)
    glitch = v.copy()
    glitch[(t > 5.7 * PERIOD) & (t < 5.72 * PERIOD)] = 1.2
    with pytest.raises(MeasureError):
        quadrature.duty_cycle(t, glitch, 0.6)


# ----------------------------------------------------------------------------
# Start run: bias tail and settling
# ----------------------------------------------------------------------------

SPEC = importlib.util.spec_from_file_location(
    "qvco_start", Path(__file__).resolve().parent.parent / "bench" / "qvco_start.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TAU = 9e-9


def bias_tail(distance, t_step=45e-9, tau=TAU):
    """vb closing on 0.7 V, distance (V) short of it at t_step."""
    t = np.linspace(0, 60e-9, 6001)
    return t, 0.7 - distance * np.exp(-(t - t_step) / tau)


@pytest.mark.parametrize("distance", [0.002, 0.006, -0.004])
def test_bias_residual_known(distance):
    t, vb = bias_tail(distance)
    assert bench.bias_residual(t, vb, 45e-9) == pytest.approx(abs(distance), rel=1e-3)


def test_bias_residual_slow_tail():
    # equal last moves, but the slower tail lies six times further off
    slow_distance = 0.002 * np.expm1(1.0) / np.expm1(0.25)
    fast_t, fast = bias_tail(0.002, tau=5e-9)
    slow_t, slow = bias_tail(slow_distance, tau=20e-9)
    fast_move = np.interp(45e-9, fast_t, fast) - np.interp(40e-9, fast_t, fast)
    slow_move = np.interp(45e-9, slow_t, slow) - np.interp(40e-9, slow_t, slow)
    assert slow_move == pytest.approx(fast_move, rel=1e-6)
    assert bench.bias_residual(fast_t, fast, 45e-9) == pytest.approx(0.002, rel=1e-3)
    assert bench.bias_residual(slow_t, slow, 45e-9) == pytest.approx(slow_distance, rel=1e-3)


def test_bias_residual_not_settling():
    t = np.linspace(0, 60e-9, 601)
    ramp = bench.bias_residual(t, 0.5 + 1e6 * t, 45e-9)
    assert ramp == pytest.approx(1e6 * bench.BIAS_TAU, rel=1e-6)
    assert ramp > bench.BIAS_SETTLED
    assert bench.bias_residual(t, np.full_like(t, 0.7), 45e-9) == 0.0


def test_bias_residual_turning_back():
    t = np.array([0.0, 35e-9, 40e-9, 45e-9, 60e-9])
    vb = np.array([0.0, 0.700, 0.703, 0.701, 0.701])
    assert bench.bias_residual(t, vb, 45e-9) == pytest.approx(0.002, rel=1e-6)


def test_bias_residual_bad_input():
    t, vb = bias_tail(0.002)
    with pytest.raises(MeasureError):
        bench.bias_residual(t, vb, 5e-9)
    with pytest.raises(MeasureError):
        bench.bias_residual(t, vb, 70e-9)
    with pytest.raises(MeasureError):
        bench.bias_residual(t, vb[:-1], 45e-9)
    broken = vb.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        bench.bias_residual(t, broken, 45e-9)


def start_waves(growth_end, final=0.8, q_shift=0.0, t_end=40e-9, tau=1e-9):
    """Tanks whose swing rises to final by growth_end and their buffer outputs.

    q_shift (deg per ns after 20 ns) moves Q's phase while the run goes on.
    """
    t = np.arange(0, t_end, PERIOD / 100)
    amplitude = final * (1 - np.exp(-np.maximum(t - 0.0, 0) / tau))
    amplitude = np.where(t < growth_end, amplitude * np.minimum(t / growth_end, 1), amplitude)
    drift = np.radians(q_shift * np.maximum(t - 20e-9, 0) * 1e9)
    i_phase = 2 * np.pi * FREQUENCY * t
    q_phase = i_phase - np.pi / 2 - drift
    tanks = {"i": amplitude * np.sin(i_phase), "q": amplitude * np.sin(q_phase)}
    outputs = {"i": 0.6 + 0.5 * np.sin(i_phase), "q": 0.6 + 0.5 * np.sin(q_phase),
               "ib": 0.6 - 0.5 * np.sin(i_phase), "qb": 0.6 - 0.5 * np.sin(q_phase)}
    return t, tanks, outputs


def test_settling_steady():
    t, tanks, outputs = start_waves(growth_end=10e-9)
    early, late, drift = bench.settling(t, tanks, outputs, 0.6, 40e-9)
    assert early == pytest.approx(0.8, rel=1e-3)
    assert late == pytest.approx(0.8, rel=1e-3)
    assert drift == pytest.approx(0.0, abs=0.01)
    assert bench.settled(early, late, drift)


def test_settling_still_growing():
    # the swing ramps up until 35 ns, and its peaks 10 ns before the end are 14% short
    t, tanks, outputs = start_waves(growth_end=35e-9)
    early, late, drift = bench.settling(t, tanks, outputs, 0.6, 40e-9)
    assert early == pytest.approx(0.8 * 30 / 35, rel=0.01)
    assert late == pytest.approx(0.8, rel=1e-3)
    assert not bench.settled(early, late, drift)
    assert not bench.settled(late, early, drift)


def test_settling_phase_drift():
    # Q slides 0.1 deg a ns, so the last span sits 0.5 deg from the one before
    t, tanks, outputs = start_waves(growth_end=10e-9, q_shift=0.1)
    early, late, drift = bench.settling(t, tanks, outputs, 0.6, 40e-9)
    assert drift == pytest.approx(0.5, abs=0.02)
    assert not bench.settled(early, late, drift)
    assert bench.settled(early, late, 0.04)


def test_settling_smaller_tank_counts():
    t, tanks, outputs = start_waves(growth_end=10e-9)
    tanks["q"] = np.where(t > 30e-9, 0.7 / 0.8, 1.0) * tanks["q"]
    early, late, _ = bench.settling(t, tanks, outputs, 0.6, 40e-9)
    assert late == pytest.approx(0.7, rel=1e-3)
    assert early == pytest.approx(0.8, rel=1e-3)


def test_settling_bad_input():
    t, tanks, outputs = start_waves(growth_end=10e-9)
    with pytest.raises(MeasureError):
        bench.settling(t, {"i": tanks["i"]}, outputs, 0.6, 40e-9)
    with pytest.raises(MeasureError):
        bench.settling(t, tanks, {name: outputs[name] for name in ("i", "q", "ib")}, 0.6, 40e-9)
    with pytest.raises(MeasureError):
        bench.settling(t, tanks, outputs, 0.6, 60e-9)
    flat = dict(outputs, q=np.full_like(t, 0.5))
    with pytest.raises(MeasureError):
        bench.settling(t, tanks, flat, 0.6, 40e-9)
    with pytest.raises(MeasureError):
        bench.settling(t, tanks, outputs, 0.6, float("nan"))


def test_sequence_times():
    bias, bands, t_cap = bench.sequence(2, 5, 1)
    first = bench.T_FIRST_STEP
    trim = first + 2 * bench.T_CODE + bench.T_START_HOLD
    assert [code for _, code in bias] == [0, 1, 2, 5]
    assert [time for time, _ in bias] == pytest.approx([0.0, first, first + bench.T_CODE, trim])
    assert bands == [(0.0, 7), (pytest.approx(trim), 1)]
    assert t_cap == pytest.approx(trim + bench.T_SETTLE)

    bias, bands, _ = bench.sequence(0, 3, 2)
    assert bias == [(0.0, 0), (pytest.approx(first + bench.T_START_HOLD), 3)]
