# ----------------------------------------------------------------------------
# test_noise.py    Known-answer tests of the noise estimate
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from model import noise_math as nm
from tools import measure
from tools.measure import MeasureError

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23

F0 = 5e9
PERIOD = 1 / F0
CAPACITANCE = 1e-12
AMPLITUDE = 0.5
Q_MAX = CAPACITANCE * AMPLITUDE


# ----------------------------------------------------------------------------
# Ideal LC oscillator with charge kicks
# ----------------------------------------------------------------------------

def lc_waveform(kick_times, charge, stop, steps=200):
    """Lossless LC tank voltage A cos(w t + theta), kicked by charge on C.

    A kick adds charge / C to the voltage and leaves the coil current alone,
    so the new amplitude and phase follow exactly from the state before it.
    """
    t = np.arange(0, stop, PERIOD / steps)
    v = np.empty_like(t)
    omega = 2 * np.pi * F0
    amplitude, theta, last = AMPLITUDE, 0.0, 0.0
    for kick in list(kick_times) + [np.inf]:
        span = (t >= last) & (t < kick)
        v[span] = amplitude * np.cos(omega * t[span] + theta)
        if np.isinf(kick):
            break
        phase = omega * kick + theta
        cosine = amplitude * np.cos(phase) + charge / CAPACITANCE
        sine = amplitude * np.sin(phase)
        amplitude = np.hypot(cosine, sine)
        theta = np.arctan2(sine, cosine) - omega * kick
        last = kick
    return t, v


def rising_edges(t, v):
    return measure.crossings(t, v, 0.0, "rise")


def lc_kicks(count=14, spacing=4.382):
    return 2e-9 + PERIOD * spacing * np.arange(count)


def lc_shifts(charge=0.005 * Q_MAX):
    kicks = lc_kicks()
    stop = kicks[-1] + 6 * PERIOD
    t, reference = lc_waveform([], charge, stop)
    _, kicked = lc_waveform(kicks, charge, stop)
    edges_ref = rising_edges(t, reference)
    edges_kick = rising_edges(t, kicked)
    shifts = nm.kick_phase_shifts(edges_ref, edges_kick, kicks, PERIOD)[0]
    phases = nm.cycle_phase(edges_ref, kicks)
    return phases, shifts / charge, edges_ref, edges_kick, kicks


def test_lc_isf_is_cosine_from_the_rising_edge():
    # Gamma = -sin(w t) for A cos(w t), and the rising edge sits at w t = 3 pi / 2
    phases, sensitivity, *_ = lc_shifts()
    coefficients = nm.fit_isf(phases, sensitivity, 2)
    assert coefficients[1] * Q_MAX == pytest.approx(1.0, rel=0.02)
    assert abs(coefficients[2] * Q_MAX) < 0.02
    assert abs(coefficients[0] * Q_MAX) < 0.02
    assert np.all(np.abs(coefficients[3:] * Q_MAX) < 0.02)
    assert nm.isf_rms(coefficients) * Q_MAX == pytest.approx(np.sqrt(0.5), rel=0.02)


def test_lc_isf_sign_follows_the_runs():
    phases, _, edges_ref, edges_kick, kicks = lc_shifts()
    swapped = nm.kick_phase_shifts(edges_kick, edges_ref, kicks, PERIOD)[0]
    coefficients = nm.fit_isf(phases, swapped / (0.005 * Q_MAX), 1)
    assert coefficients[1] * Q_MAX == pytest.approx(-1.0, rel=0.03)


def test_lc_isf_scales_with_charge():
    # a kick of twice the charge, read as the same charge, doubles the ISF
    kicks = lc_kicks()
    stop = kicks[-1] + 6 * PERIOD
    charge = 0.005 * Q_MAX
    t, reference = lc_waveform([], 2 * charge, stop)
    _, kicked = lc_waveform(kicks, 2 * charge, stop)
    shifts = nm.kick_phase_shifts(rising_edges(t, reference), rising_edges(t, kicked),
                                  kicks, PERIOD)[0]
    phases = nm.cycle_phase(rising_edges(t, reference), kicks)
    coefficients = nm.fit_isf(phases, shifts / charge, 1)
    assert coefficients[1] * Q_MAX == pytest.approx(2.0, rel=0.03)


def test_slow_tail_is_added_to_the_settled_shift():
    # steps and tails of known size with a 20-cycle time constant
    edges = PERIOD * np.arange(200.0)
    kicks = PERIOD * (10.3 + 4.382 * np.arange(24))
    rng = np.random.default_rng(1)
    steps = rng.uniform(-5e-3, 5e-3, kicks.size)
    tails = rng.uniform(-3e-3, 3e-3, kicks.size)
    tau = 20 * PERIOD
    since = edges[:, None] - kicks[None, :]
    phase = np.where(since > 0, steps + tails * (1 - np.exp(-np.clip(since, 0, None) / tau)), 0)
    kicked = edges - phase.sum(axis=1) * PERIOD / (2 * np.pi)
    settled, fast, found_tau, residual = nm.kick_phase_shifts(edges, kicked, kicks, PERIOD)
    assert settled == pytest.approx(steps + tails, abs=2e-5)
    assert fast == pytest.approx(steps, abs=2e-5)
    assert found_tau == pytest.approx(tau, rel=0.1)
    assert residual < 1e-5


def test_step_response_known_answer():
    edges = PERIOD * np.arange(120.0)
    since = np.clip(edges - 10 * PERIOD, 0, None)
    tau = 30 * PERIOD
    phase = 2 * np.pi * 3e6 * (since - tau * (1 - np.exp(-since / tau)))
    step, found = nm.step_response(edges, phase, 10 * PERIOD, PERIOD)
    assert step == pytest.approx(3e6, rel=1e-3)
    assert found == pytest.approx(tau, rel=1e-2)
    step, _ = nm.step_response(edges, -phase, 10 * PERIOD, PERIOD)
    assert step == pytest.approx(-3e6, rel=1e-3)
    with pytest.raises(MeasureError):
        nm.step_response(edges[:15], phase[:15], 10 * PERIOD, PERIOD)


def test_node_lag_known_answer():
    t = np.arange(0, 20 * PERIOD, PERIOD / 200)
    base = np.sin(2 * np.pi * F0 * t)
    late = np.sin(2 * np.pi * F0 * t - np.pi / 2)
    edges = rising_edges(t, base)
    assert nm.node_lag(t, base, late, edges) == pytest.approx(np.pi / 2, abs=0.01)
    assert nm.node_lag(t, late, base, edges) == pytest.approx(3 * np.pi / 2, abs=0.01)


# ----------------------------------------------------------------------------
# Phase-noise arithmetic
# ----------------------------------------------------------------------------

def test_white_noise_into_lc_tank_matches_closed_form():
    # L = kT / (R C^2 V^2 dw^2), the tank resistor as the only source
    resistance, kelvin = 500.0, 300.0
    current_psd = 4 * BOLTZMANN * kelvin / resistance
    phases = 2 * np.pi * np.arange(16) / 16
    weighted = (np.cos(phases) / Q_MAX) ** 2 * current_psd
    found = nm.white_phase_noise([1e6], weighted)[0]

    closed = BOLTZMANN * kelvin / (resistance * CAPACITANCE ** 2 * AMPLITUDE ** 2
                                      * (2 * np.pi * 1e6) ** 2)
    assert found == pytest.approx(closed, rel=1e-6)
    assert 10 * np.log10(found) == pytest.approx(-120.76, abs=0.02)

    # the same as (kT / 2P) (f0 / (Q df))^2 with P = V^2 / 2R and Q = w0 R C
    power = AMPLITUDE ** 2 / (2 * resistance)
    quality = 2 * np.pi * F0 * resistance * CAPACITANCE
    leeson = BOLTZMANN * kelvin / (2 * power) * (F0 / (quality * 1e6)) ** 2
    assert found == pytest.approx(leeson, rel=1e-6)


def test_white_noise_falls_20_db_a_decade():
    found = nm.white_phase_noise([1e5, 1e6], [1e-20, 3e-20])
    assert 10 * np.log10(found[0] / found[1]) == pytest.approx(20.0, abs=1e-9)


def test_flicker_upconverts_through_dc_term_only():
    offsets = np.array([1e4, 1e5, 1e6])
    phases = 2 * np.pi * np.arange(16) / 16
    psd = np.outer(1e-18 / offsets, np.ones(16))
    constant = nm.flicker_phase_noise(offsets, np.full(16, 2e12), psd)
    expected = (2e12) ** 2 * 1e-18 / offsets / (2 * (2 * np.pi * offsets) ** 2)
    assert constant == pytest.approx(expected, rel=1e-9)
    assert 10 * np.log10(constant[0] / constant[1]) == pytest.approx(30.0, abs=1e-9)
    cosine = nm.flicker_phase_noise(offsets, 2e12 * np.cos(phases), psd)
    assert np.all(cosine < 1e-12 * constant)


def test_tail_rolloff_moves_between_levels():
    offsets = np.array([1e3, 1 / (2 * np.pi * 10e-9), 1e11])
    parts = nm.tail_rolloff(offsets, {"core": np.ones(3)}, {"core": 5 * np.ones(3)}, 10e-9)
    assert parts["core"] == pytest.approx([5.0, 3.0, 1.0], rel=1e-5)
    swapped = nm.tail_rolloff(offsets, {"core": 5 * np.ones(3)}, {"core": np.ones(3)}, 10e-9)
    assert swapped["core"] == pytest.approx([1.0, 3.0, 5.0], rel=1e-5)
    with pytest.raises(MeasureError):
        nm.tail_rolloff(offsets, {"core": np.ones(3)}, {"coil": np.ones(3)}, 10e-9)
    with pytest.raises(MeasureError):
        nm.tail_rolloff(offsets, {"core": np.ones(2)}, {"core": np.ones(2)}, 10e-9)


def test_frequency_noise_known_answer():
    found = nm.frequency_noise_phase_noise([1e6], [1e2])
    assert found[0] == pytest.approx(1e2 / 2e12)


def test_at_offset_interpolates_in_log_frequency():
    assert nm.at_offset([1e5, 1e7], [-90.0, -130.0], 1e6) == pytest.approx(-110.0)


def test_largest_either_order():
    assert nm.largest({"core": 2.0, "coil": 1.0}) == "core"
    assert nm.largest({"coil": 1.0, "core": 2.0}) == "core"
    assert nm.largest({"core": 1.0, "coil": 2.0}) == "coil"


# ----------------------------------------------------------------------------
# ngspice noise files
# ----------------------------------------------------------------------------

def test_device_densities_sum_squares_and_flicker():
    vectors = nm.read_raw(CASES / "noise_devices.txt")
    totals, flicker = nm.device_densities(vectors)
    assert set(totals) == {"n.xm1.nmos", "r1"}
    assert totals["n.xm1.nmos"] == pytest.approx([25e-24, 4e-24])
    assert flicker["n.xm1.nmos"] == pytest.approx([25e-24, 0.25e-24])
    assert "r1" not in flicker
    assert dict(vectors)["frequency"] == pytest.approx([1e4, 1e6])


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_raw_missing(tmp_path):
    with pytest.raises(MeasureError):
        nm.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("old, new", [
    ("\t1.2166e-11\n", "\tnan\n"),
    ("\t1.2166e-11\n", "\tError: no such vector\n"),
    ("\t1.2166e-11\n", ""),
    ("No. Points: 2", "No. Points: 3"),
    ("Flags: real", "Flags: complex"),
    ("Values:\n", "")])
def test_raw_garbled(tmp_path, old, new):
    text = (CASES / "noise_devices.txt").read_text()
    assert old in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasureError):
        nm.read_raw(path)


def test_device_densities_without_devices():
    with pytest.raises(MeasureError):
        nm.device_densities([("frequency", np.ones(2)), ("onoise_spectrum", np.ones(2))])


def test_kick_shifts_refuse_bad_runs():
    _, _, edges_ref, edges_kick, kicks = lc_shifts()
    bad = edges_kick.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        nm.kick_phase_shifts(edges_ref, bad, kicks, PERIOD)
    with pytest.raises(MeasureError):
        nm.kick_phase_shifts(edges_ref, edges_kick + PERIOD / 2, kicks, PERIOD)
    with pytest.raises(MeasureError):
        nm.kick_phase_shifts(edges_ref[:3], edges_kick[:3], kicks, PERIOD)
    with pytest.raises(MeasureError):
        nm.kick_phase_shifts(edges_ref, edges_kick, kicks[::-1], PERIOD)
    with pytest.raises(MeasureError):
        nm.kick_phase_shifts(edges_ref, edges_kick[:-5], kicks, PERIOD)


def test_fit_refuses_gaps_and_too_few_kicks():
    with pytest.raises(MeasureError):
        nm.fit_isf(np.linspace(0, np.pi, 12), np.ones(12), 2)
    with pytest.raises(MeasureError):
        nm.fit_isf(np.linspace(0, 2 * np.pi, 4, endpoint=False), np.ones(4), 2)
    with pytest.raises(MeasureError):
        nm.fit_isf(np.linspace(0, 2 * np.pi, 8, endpoint=False), np.ones(7), 1)


def test_cycle_phase_refuses_times_outside():
    with pytest.raises(MeasureError):
        nm.cycle_phase([0.0, 1.0, 2.0], [2.5])


@pytest.mark.parametrize("call", [
    lambda: nm.white_phase_noise([1e6], [-1e-20]),
    lambda: nm.white_phase_noise([0.0], [1e-20]),
    lambda: nm.flicker_phase_noise([1e6], [1.0, 2.0], np.ones((1, 3))),
    lambda: nm.frequency_noise_phase_noise([1e6, 1e7], [1.0]),
    lambda: nm.at_offset([1e5, 1e7], [-90.0, -130.0], 1e8),
    lambda: nm.log_interpolate([1e4, 1e6], [1e-20, 1e-21], [1e7]),
    lambda: nm.to_dbc([0.0]),
    lambda: nm.largest({}),
    lambda: nm.largest({"core": float("nan")})])
def test_arithmetic_refuses_bad_input(call):
    with pytest.raises(MeasureError):
        call()


# ----------------------------------------------------------------------------
# Paired runs and convergence in the time step
# ----------------------------------------------------------------------------

def test_same_time_points_accepts_one_grid():
    t = np.arange(0, 1e-9, 1e-12)
    nm.same_time_points(t, t.copy())


@pytest.mark.parametrize("change", [
    lambda t: t[:-1],
    lambda t: np.where(np.arange(t.size) == 40, t + 1e-15, t),
    lambda t: np.where(np.arange(t.size) == 40, np.nan, t)])
def test_same_time_points_refuses_other_grids(change):
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        nm.same_time_points(t, change(t.copy()))
    with pytest.raises(MeasureError):
        nm.same_time_points(change(t.copy()), t)


def test_step_spread_known_answer_both_orders():
    first = {"core_thermal": -110.0, "core_flicker": -120.0}
    second = {"core_thermal": -110.5, "core_flicker": -117.0}
    assert nm.step_spread(first, second) == pytest.approx({"core_thermal": 0.5, "core_flicker": -3.0})
    assert nm.step_spread(second, first) == pytest.approx({"core_thermal": -0.5, "core_flicker": 3.0})


@pytest.mark.parametrize("first, second", [
    ({"core_thermal": -110.0}, {"core_flicker": -110.0}),
    ({}, {}),
    ({"core_thermal": float("nan")}, {"core_thermal": -110.0}),
    ({"core_thermal": "x"}, {"core_thermal": -110.0})])
def test_step_spread_refuses_bad_input(first, second):
    with pytest.raises(MeasureError):
        nm.step_spread(first, second)


def trap_period(steps, omega=2 * np.pi * F0, cycles=40):
    """Period of an ideal LC integrated by the trapezoidal rule at steps a cycle."""
    h = 2 * np.pi / omega / steps
    update = np.linalg.solve(np.eye(2) - h / 2 * np.array([[0, 1], [-omega ** 2, 0]]),
                             np.eye(2) + h / 2 * np.array([[0, 1], [-omega ** 2, 0]]))
    state = np.array([0.0, 1.0])
    values = [state[0]]
    for _ in range(cycles * steps):
        state = update @ state
        values.append(state[0])
    t = h * np.arange(len(values))
    edges = rising_edges(t, np.array(values))
    return float(np.mean(np.diff(edges)))


def test_step_period_follows_trap():
    at_40, at_100, at_200 = (trap_period(steps) for steps in (40, 100, 200))
    assert at_40 / PERIOD - 1 == pytest.approx(2.05e-3, rel=0.02)
    assert nm.step_period(at_40, 40, 100) == pytest.approx(at_100, rel=2e-6)
    assert nm.step_period(at_40, 40, 200) == pytest.approx(at_200, rel=2e-6)
    assert nm.step_period(at_200, 200, 40) == pytest.approx(at_40, rel=2e-6)


@pytest.mark.parametrize("period, steps, other", [
    (0.0, 40, 100), (float("nan"), 40, 100), (PERIOD, 2, 100), (PERIOD, 40, 100.5), (PERIOD, True, 100)])
def test_step_period_refuses_bad_input(period, steps, other):
    with pytest.raises(MeasureError):
        nm.step_period(period, steps, other)
