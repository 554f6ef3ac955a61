# ----------------------------------------------------------------------------
# test_measure.py    Known-answer tests of the bench measurements
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from tools import measure
from tools.measure import MeasureError

CASES = Path(__file__).parent / "cases"
NAMES = ["out", "supply"]


def sine(frequency, stop, step=1e-12):
    t = np.arange(0, stop, step)
    return t, np.sin(2 * np.pi * frequency * t)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def test_read_wrdata_columns():
    data = measure.read_wrdata(CASES / "wrdata_valid.txt", NAMES)
    t, out = data["out"]
    assert t[1] == pytest.approx(0.125e-9)
    assert out.max() == pytest.approx(1.0)
    assert np.all(data["supply"][1] == 1.2)
    assert measure.frequency(t, out, 0.5) == pytest.approx(1e9, rel=1e-6)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", NAMES)


def test_read_wrdata_empty(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, NAMES)


def test_read_wrdata_text(tmp_path):
    path = tmp_path / "text.txt"
    lines = (CASES / "wrdata_valid.txt").read_text().splitlines()
    path.write_text("\n".join(lines[:5] + ["Error: no such vector v(out)"] + lines[5:]))
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, NAMES)


def test_read_wrdata_column_count():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_valid.txt", NAMES + ["extra"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_truncated.txt", NAMES)


def test_read_wrdata_nan(tmp_path):
    path = tmp_path / "nan.txt"
    lines = (CASES / "wrdata_valid.txt").read_text().splitlines()
    lines[7] = " 8.75000000e-10  nan  8.75000000e-10  1.20000000e+00 "
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, NAMES)


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def test_crossings_square_wave():
    # 1 ns period, 30% high, 20 ps edges
    corners = np.array([0.0, 0.02, 0.30, 0.32])
    t = np.concatenate([corners + k for k in range(3)]) * 1e-9
    v = np.tile([0.0, 1.2, 1.2, 0.0], 3)
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    assert rises == pytest.approx(np.array([0.01, 1.01, 2.01]) * 1e-9, abs=1e-16)
    assert falls == pytest.approx(np.array([0.31, 1.31, 2.31]) * 1e-9, abs=1e-16)


def test_crossings_unknown_edge():
    t, v = sine(1e9, 3e-9)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.0, "rising")


def test_frequency_window():
    # 1 GHz up to 10 ns, then 2 GHz
    t = np.arange(0, 20e-9, 1e-12)
    phase = np.where(t < 10e-9, 1e9 * t, 10 + 2e9 * (t - 10e-9))
    v = 0.3 + 0.4 * np.sin(2 * np.pi * phase)
    assert measure.frequency(t, v, 0.3, t_to=9.9e-9) == pytest.approx(1e9, rel=1e-5)
    assert measure.frequency(t, v, 0.3, t_from=10.1e-9) == pytest.approx(2e9, rel=1e-5)


def test_frequency_too_few_crossings():
    t, v = sine(1e9, 5e-9)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0, 0.5e-9, 2.4e-9)


def test_frequency_empty_window():
    t, v = sine(1e9, 5e-9)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0, t_from=6e-9)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0, 3e-9, 2e-9)


def test_local_slope_signed():
    x = np.array([0.30, 0.35, 0.50, 0.62, 0.80, 0.84])
    f = 5.3e9 - 280e6 * x - 40e6 * x**2
    expected = -280e6 - 80e6 * x
    assert measure.local_slope(x, f) == pytest.approx(expected, rel=1e-9)
    assert measure.local_slope(x[::-1], f[::-1]) == pytest.approx(expected[::-1], rel=1e-9)


def test_local_slope_unsorted():
    with pytest.raises(MeasureError):
        measure.local_slope([0.3, 0.5, 0.4], [1.0, 2.0, 3.0])


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

REF_PERIOD = 6.25e-9


def ref_edges(count):
    return 1e-9 + REF_PERIOD * np.arange(count)


@pytest.mark.parametrize("offset", [20e-12, -20e-12])
def test_phase_errors_lead_and_lag(offset):
    ref = ref_edges(10)
    errors = measure.phase_errors(ref, ref + offset)
    assert errors == pytest.approx(np.full(10, offset), abs=1e-16)


@pytest.mark.parametrize("early_at, late_at, early, late", [
    (12, 25, -50e-12, 35e-12),
    (25, 12, -50e-12, 35e-12),
    (12, 25, -35e-12, 50e-12),
    (25, 12, -35e-12, 50e-12),
])
def test_peak_phase_error_worst(early_at, late_at, early, late):
    ref = ref_edges(30)
    offsets = np.where(np.arange(30) % 2, 5e-12, -5e-12)
    offsets[5] = 200e-12
    offsets[early_at] = early
    offsets[late_at] = late
    assert measure.peak_phase_error_ps(ref, ref + offsets, 20) == pytest.approx(50.0, abs=1e-3)


def test_peak_phase_error_run_ends_before_div_edge():
    ref = ref_edges(25)
    div = (ref + 20e-12)[:-1]
    assert measure.peak_phase_error_ps(ref, div, 20) == pytest.approx(20.0, abs=1e-3)


def test_peak_phase_error_too_few_edges():
    ref = ref_edges(10)
    with pytest.raises(MeasureError):
        measure.peak_phase_error_ps(ref, ref, 20)


def test_freq_error_ppm_divided_clock():
    f_oscillator = 5.12e9 * (1 - 50e-6)
    settling = np.cumsum(np.full(10, 33 / f_oscillator))
    locked = settling[-1] + np.cumsum(np.full(25, 32 / f_oscillator))
    edges = np.concatenate([settling, locked])
    assert measure.freq_error_ppm(edges, 5.12e9, 20, 32) == pytest.approx(50.0, rel=1e-6)
    assert measure.freq_error_ppm(edges, 160e6, 20) == pytest.approx(50.0, rel=1e-6)


def test_freq_error_ppm_too_few_edges():
    with pytest.raises(MeasureError):
        measure.freq_error_ppm(ref_edges(20), 160e6, 20)


def test_window_mean_weighs_uneven_steps():
    # 1 V for 1 ns then 3 V for 3 ns on uneven points: 2.5 V over 0 to 4 ns
    t = np.array([0, 0.5, 1, 1, 4]) * 1e-9
    v = np.array([1, 1, 1, 3, 3.0])
    assert measure.window_mean(t, v, 0, 4e-9) == pytest.approx(2.5, rel=1e-9)
    assert measure.window_mean(t, v, 2e-9, 4e-9) == pytest.approx(3.0, rel=1e-9)


def test_window_mean_of_a_sine_over_whole_periods():
    t, v = sine(1e9, 10e-9)
    assert measure.window_mean(t, 0.8 + v, 1e-9, 9e-9) == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("start, stop", [(3e-9, 3e-9), (3e-9, 5e-9), (-1e-9, 2e-9)])
def test_window_mean_refuses_a_bad_window(start, stop):
    t = np.array([0, 1, 2, 4]) * 1e-9
    with pytest.raises(MeasureError):
        measure.window_mean(t, np.ones(4), start, stop)


def test_window_mean_refuses_a_garbled_waveform():
    t = np.array([0, 1, 2, 4]) * 1e-9
    with pytest.raises(MeasureError):
        measure.window_mean(t, np.array([1, np.nan, 1, 1]), 0, 4e-9)


@pytest.mark.parametrize("first, second", [(-49e-3, 30e-3), (30e-3, -49e-3),
                                           (49e-3, -30e-3), (-30e-3, 49e-3)])
def test_peak_deviation_keeps_the_larger_sign_in_either_order(first, second):
    t = np.arange(6) * 1e-9
    v = 0.8 + np.array([0, first, 0, second, 0, 0])
    expected = first if abs(first) > abs(second) else second
    assert measure.peak_deviation(t, v, 0.8, 0, 5e-9) == pytest.approx(expected, rel=1e-9)


def test_peak_deviation_ignores_points_outside_the_window():
    t = np.arange(6) * 1e-9
    v = np.array([0, 0.1, 0, 0, 0, 0.5])
    assert measure.peak_deviation(t, v, 0.0, 0, 4e-9) == pytest.approx(0.1)


def test_peak_deviation_refuses_an_empty_window():
    t = np.arange(6) * 1e-9
    with pytest.raises(MeasureError):
        measure.peak_deviation(t, np.zeros(6), 0.0, 2.2e-9, 2.8e-9)


def test_average_power_time_weighted():
    t = np.array([0.0, 1.0, 1.5, 4.0]) * 1e-9
    i = np.array([10e-3, 10e-3, 20e-3, 20e-3])
    v = np.full(4, 1.2)
    assert measure.average_power(t, i, v, 0.5e-9, 3e-9) == pytest.approx(20.4e-3, rel=1e-9)


def test_average_power_reversed_current():
    t = np.array([0.0, 1.0, 1.5, 4.0]) * 1e-9
    with pytest.raises(MeasureError):
        measure.average_power(t, np.full(4, -10e-3), np.full(4, 1.2), 0.5e-9, 3e-9)


def test_average_power_empty_window():
    t = np.array([0.0, 1.0, 1.5, 4.0]) * 1e-9
    i, v = np.full(4, 10e-3), np.full(4, 1.2)
    with pytest.raises(MeasureError):
        measure.average_power(t, i, v, 3e-9, 3e-9)
    with pytest.raises(MeasureError):
        measure.average_power(t, i, v, 3e-9, 5e-9)


# ----------------------------------------------------------------------------
# Tuning bands
# ----------------------------------------------------------------------------

def bands(edges):
    return [(4.75e9 + 1e7 * low, 4.75e9 + 1e7 * high) for low, high in edges]


@pytest.mark.parametrize("edges", [
    [(0, 10), (8, 18), (14, 24)],
    [(0, 10), (6, 16), (14, 24)],
])
def test_band_overlap_smallest_pair(edges):
    assert measure.band_overlap_pct(bands(edges)) == pytest.approx(25.0)
    assert measure.band_overlap_pct(bands(edges)[::-1]) == pytest.approx(25.0)


def test_band_overlap_gap():
    assert measure.band_overlap_pct(bands([(0, 10), (12, 22)])) == pytest.approx(-100 * 2 / 12)


def test_band_overlap_garbled():
    for garbled in ([(4.8e9, 4.9e9)], [(4.9e9, 4.8e9), (5.0e9, 5.1e9)], [(4.8e9, 4.9e9, 5.0e9)]):
        with pytest.raises(MeasureError):
            measure.band_overlap_pct(garbled)


# ----------------------------------------------------------------------------
# Ten-cycle run
# ----------------------------------------------------------------------------

def test_cycles_per_period_counts():
    osc = np.arange(0, 200) * 0.2e-9 + 0.05e-9
    div = np.array([1.0, 7.4, 13.8]) * 1e-9
    assert list(measure.cycles_per_period(osc, div)) == [32, 32]


def test_cycles_per_period_catches_slip():
    osc = np.arange(0, 200) * 0.2e-9 + 0.05e-9
    div = np.array([1.0, 7.2, 13.8]) * 1e-9
    assert list(measure.cycles_per_period(osc, div)) == [31, 33]


def test_cycles_per_period_short_span():
    osc = np.arange(0, 20) * 0.2e-9
    with pytest.raises(MeasureError):
        measure.cycles_per_period(osc, [1e-9, 7.4e-9])


def test_cycles_per_period_garbled():
    with pytest.raises(MeasureError):
        measure.cycles_per_period([0, 1e-9, float("nan")], [0.5e-9, 0.7e-9])


@pytest.mark.parametrize("lead, moved, kvco, right", [
    (40e-12, -2e-3, -250e6, 1),
    (40e-12, 2e-3, -250e6, 0),
    (-40e-12, 2e-3, -250e6, 1),
    (-40e-12, -2e-3, -250e6, 0),
    (40e-12, 2e-3, 250e6, 1),
])
def test_correction_sign(lead, moved, kvco, right):
    assert measure.correction_sign_right(lead, moved, kvco) == right


def test_correction_sign_needs_lead():
    with pytest.raises(MeasureError):
        measure.correction_sign_right(0, 1e-3, -250e6)
    with pytest.raises(MeasureError):
        measure.correction_sign_right("x", 1e-3, -250e6)


# ----------------------------------------------------------------------------
# Loop against model
# ----------------------------------------------------------------------------

def test_step_charge_of_a_capacitor():
    t = np.linspace(0, 20e-9, 20001)
    v = np.where(t < 10e-9, 0.5, 0.53)
    i = 2e-12 * np.gradient(v, t) + 1e-6        # 2 pF and a 1 uA leak
    assert measure.step_charge(t, i, 10e-9, 4e-9) == pytest.approx(2e-12 * 0.03, rel=1e-3)


def test_step_charge_sign():
    t = np.linspace(0, 20e-9, 20001)
    v = np.where(t < 10e-9, 0.53, 0.5)
    i = 2e-12 * np.gradient(v, t)
    assert measure.step_charge(t, i, 10e-9, 4e-9) == pytest.approx(-6e-14, rel=1e-3)


def test_step_charge_outside():
    t = np.linspace(0, 20e-9, 201)
    with pytest.raises(MeasureError):
        measure.step_charge(t, t * 0, 18e-9, 4e-9)


def test_trajectory_error_both_orders():
    measured = np.array([50.0, 30.0, 10.0, 0.0])
    modelled = np.array([50.0, 25.0, 10.0, 2.0])
    assert measure.trajectory_error_pct(measured, modelled, 50.0) == pytest.approx(10.0)
    assert measure.trajectory_error_pct(modelled, measured, 50.0) == pytest.approx(10.0)
    assert measure.trajectory_error_pct(measured, modelled, -25.0) == pytest.approx(20.0)


def test_trajectory_error_garbled():
    with pytest.raises(MeasureError):
        measure.trajectory_error_pct([1.0, 2.0], [1.0], 1.0)
    with pytest.raises(MeasureError):
        measure.trajectory_error_pct([1.0, float("nan")], [1.0, 2.0], 1.0)
    with pytest.raises(MeasureError):
        measure.trajectory_error_pct([1.0, 2.0], [1.0, 2.0], 0.0)


def test_cycle_charges_two_nodes():
    t = np.linspace(0, 10e-9, 1001)
    v1 = 0.5 + 1e6 * t                          # 1 mV/ns
    v2 = 0.6 - 2e6 * t
    times = np.array([1e-9, 3e-9, 7e-9])
    q = measure.cycle_charges(t, [(v1, 40e-12), (v2, 2e-12)], times)
    assert q == pytest.approx([40e-12 * 2e-3 - 2e-12 * 4e-3, 40e-12 * 4e-3 - 2e-12 * 8e-3])


def test_cycle_charges_outside():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.cycle_charges(t, [(t * 0, 1e-12)], [1e-9, 12e-9])


@pytest.mark.parametrize("offset", [-9.0, 7.5])
def test_zero_charge_offset(offset):
    errors = np.array([50.0, 30.0, 10.0, -5.0, -15.0, -20.0])
    charges = -0.37 * (errors - offset)
    assert measure.zero_charge_offset(errors, charges) == pytest.approx(offset)
    assert measure.zero_charge_offset(errors[::-1], charges[::-1]) == pytest.approx(offset)


def test_zero_charge_offset_flat():
    with pytest.raises(MeasureError):
        measure.zero_charge_offset([1.0] * 6, [0.0, 1, 2, 3, 4, 5])
    with pytest.raises(MeasureError):
        measure.zero_charge_offset([1.0, 2.0], [0.0, 1.0])


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------

def stress_case(gate_peak, drain_peak):
    """One device whose gate swings against the bulk, one whose drain swings against its gate."""
    t = np.linspace(0, 2e-9, 401)
    swing = np.sin(2 * np.pi * 5e9 * t)
    voltages = {"g1": 0.6 + gate_peak * swing, "d1": 0.6 + gate_peak * swing,
                "s1": 0.6 + gate_peak * swing, "b1": np.zeros_like(t),
                "d2": 0.6 + drain_peak * swing, "g2": np.full_like(t, 0.6),
                "s2": np.full_like(t, 0.6)}
    devices = [("first", "d1", "g1", "s1", "b1"), ("second", "d2", "g2", "s2", "0")]
    return t, voltages, devices


def test_gate_to_bulk_peak_leaves_stress_v_alone():
    t, voltages, devices = stress_case(1.4, 0.5)
    figures = measure.stress_figures(measure.device_stress(t, voltages, devices, 0.0))
    assert figures["stress_gb_v"] == pytest.approx(2.0, abs=0.01)
    assert figures["stress_v"] == pytest.approx(0.5, abs=0.01)
    assert figures["stress_device"] == "second gd"


def test_gate_to_drain_peak_moves_stress_v_in_either_device_order():
    t, voltages, devices = stress_case(0.2, 1.8)
    for order in (devices, devices[::-1]):
        worst = measure.device_stress(t, voltages, order, 0.0)
        figures = measure.stress_figures(worst)
        assert figures["stress_v"] == pytest.approx(1.8, abs=0.01)
        assert figures["stress_device"] in ("second gd", "second ds")
        assert figures["stress_junction_v"] == pytest.approx(2.4, abs=0.01)


def test_stress_window_drops_the_start():
    t, voltages, devices = stress_case(0.2, 0.5)
    voltages["d2"] = voltages["d2"].copy()
    voltages["d2"][t < 0.5e-9] += 3.0
    early = measure.stress_figures(measure.device_stress(t, voltages, devices, 0.0))
    late = measure.stress_figures(measure.device_stress(t, voltages, devices, 0.5e-9))
    assert early["stress_v"] > 3.0
    assert late["stress_v"] == pytest.approx(0.5, abs=0.01)


def test_stress_refuses_missing_or_garbled_input():
    t, voltages, devices = stress_case(0.2, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.device_stress(t, voltages, devices + [("third", "d3", "g2", "s2", "0")], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.device_stress(t, voltages, [("short", "d2", "g2", "s2")], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.device_stress(t, voltages, [], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.device_stress(t, voltages, devices, 5e-9)
    broken = dict(voltages, g2=voltages["g2"][:-1])
    with pytest.raises(measure.MeasureError):
        measure.device_stress(t, broken, devices, 0.0)
    noisy = dict(voltages, d2=np.where(t > 1e-9, np.nan, voltages["d2"]))
    with pytest.raises(measure.MeasureError):
        measure.device_stress(t, noisy, devices, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.stress_figures({"gs": (1.0, "x")})


# ----------------------------------------------------------------------------
# Division limit on a chirp
# ----------------------------------------------------------------------------

CHIRP_START = 5.0e9
CHIRP_RATE = 25e6 / 1e-9         # 25 MHz a ns
CHIRP_END = 120e-9


def chirp_edges(ratios, t_first=2e-9):
    """Output edges of a chain that divides the chirp by each ratio in turn."""
    edges = [t_first]
    phase = measure.chirp_cycles(t_first, CHIRP_START, CHIRP_RATE)
    for ratio in ratios:
        phase += ratio
        # invert the chirp's phase for the edge time
        a, b = 0.5 * CHIRP_RATE, CHIRP_START
        edges.append((-b + np.sqrt(b * b + 4 * a * phase)) / (2 * a))
    return np.array(edges)


def test_division_limit_of_a_chain_that_divides_throughout():
    edges = chirp_edges([32] * 30)
    edges = edges[edges <= CHIRP_END]
    limit, held = measure.division_limit(edges, CHIRP_START, CHIRP_RATE, 32, CHIRP_END)
    assert held
    assert limit == pytest.approx(CHIRP_START + CHIRP_RATE * edges[-1])


def test_division_limit_at_the_first_wrong_period():
    edges = chirp_edges([32] * 8 + [48] + [32] * 3)
    limit, held = measure.division_limit(edges, CHIRP_START, CHIRP_RATE, 32, CHIRP_END)
    assert not held
    assert limit == pytest.approx(CHIRP_START + CHIRP_RATE * edges[8])
    # a chain that slips a cycle the other way is caught as well
    short = chirp_edges([32] * 8 + [31] + [32] * 3)
    assert measure.division_limit(short, CHIRP_START, CHIRP_RATE, 32, CHIRP_END)[0] == \
        pytest.approx(CHIRP_START + CHIRP_RATE * short[8])


def test_division_limit_of_an_output_that_stops():
    edges = chirp_edges([32] * 6)
    limit, held = measure.division_limit(edges, CHIRP_START, CHIRP_RATE, 32, CHIRP_END)
    assert not held
    assert limit == pytest.approx(CHIRP_START + CHIRP_RATE * edges[-1])


def test_division_limit_sees_a_ratio_of_16():
    # a chain that divides by 16 fails at once, not at the sweep's end
    with pytest.raises(MeasureError, match="first output period"):
        measure.division_limit(chirp_edges([16] * 20), CHIRP_START, CHIRP_RATE, 32, CHIRP_END)


@pytest.mark.parametrize("edges", [[], [3e-9], [5e-9, 4e-9], [1e-9, float("nan")]])
def test_division_limit_refuses_bad_edges(edges):
    with pytest.raises(MeasureError):
        measure.division_limit(edges, CHIRP_START, CHIRP_RATE, 32, CHIRP_END)


def test_division_limit_refuses_a_falling_chirp():
    with pytest.raises(MeasureError):
        measure.division_limit(chirp_edges([32] * 4), CHIRP_START, -CHIRP_RATE, 32, CHIRP_END)
