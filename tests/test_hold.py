# ----------------------------------------------------------------------------
# test_hold.py    Change-over measurements, filter return and vb filter
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from model import hold, noise
from tools import measure, vb_filter
from tools.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 6.25e-9


def edges_with_error(errors):
    """Reference edges and divided edges that sit errors (s) after them."""
    ref = PERIOD * np.arange(1, len(errors) + 1)
    return ref, ref + np.asarray(errors)


# ----------------------------------------------------------------------------
# Phase excursion against the run without the change-over
# ----------------------------------------------------------------------------

# Both runs drift alike, as a loop's slow tail does, so only the difference
# is the change-over's.
DRIFT = [-12e-12 + 0.02e-12 * k for k in range(16)]


def test_phase_excursion_against_the_steady_run():
    moved = DRIFT[:10] + [DRIFT[10] + 0.5e-12, DRIFT[11] + 1.0e-12] + DRIFT[12:]
    ref, div = edges_with_error(moved)
    base_ref, base_div = edges_with_error(DRIFT)
    excursion = measure.changeover_phase_ps(ref, div, base_ref, base_div, ref[9] + 1e-9)
    assert excursion == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("late, early, expected", [(0.4e-12, -0.9e-12, -0.9), (0.9e-12, -0.4e-12, 0.9)])
def test_phase_excursion_keeps_the_larger_sign(late, early, expected):
    moved = DRIFT[:10] + [DRIFT[10] + late, DRIFT[11] + early] + DRIFT[12:]
    ref, div = edges_with_error(moved)
    base_ref, base_div = edges_with_error(DRIFT)
    excursion = measure.changeover_phase_ps(ref, div, base_ref, base_div, ref[9] + 1e-9)
    assert excursion == pytest.approx(expected, abs=1e-6)


def test_phase_excursion_fails_on_missing_or_unlike_runs():
    ref, div = edges_with_error(DRIFT)
    with pytest.raises(MeasureError):
        measure.changeover_phase_ps(ref, div, ref, div, ref[-1] + 1e-9)
    with pytest.raises(MeasureError):
        measure.changeover_phase_ps(ref, div, ref + 5e-12, div, ref[9] + 1e-9)
    with pytest.raises(MeasureError):
        measure.changeover_phase_ps(ref, [float("nan")] * 16, ref, div, ref[9] + 1e-9)


# ----------------------------------------------------------------------------
# Divided-frequency excursion
# ----------------------------------------------------------------------------

def divided(shifts):
    """Divided edges with the period of each cycle after the tenth slowed
    by the given shares (a 20e-6 share is a 20 ppm lower frequency)."""
    periods = [PERIOD] * 10 + [PERIOD / (1 - share) for share in shifts]
    return np.cumsum(periods)


def test_period_excursion_in_ppm():
    div = divided([20e-6, 5e-6, 0.0])
    base = divided([0.0, 0.0, 0.0])
    assert measure.changeover_period_ppm(div, base, div[9] + 1e-9) == pytest.approx(-20.0, rel=1e-6)


@pytest.mark.parametrize("first, second, expected", [(-8e-6, 15e-6, -15.0), (-15e-6, 8e-6, 15.0)])
def test_period_excursion_keeps_the_larger_sign(first, second, expected):
    div = divided([first, second, 0.0])
    base = divided([0.0, 0.0, 0.0])
    assert measure.changeover_period_ppm(div, base, div[9] + 1e-9) == pytest.approx(expected, rel=1e-3)


def test_period_excursion_fails_on_garbled_edges():
    base = divided([0.0, 0.0, 0.0])
    with pytest.raises(MeasureError):
        measure.changeover_period_ppm(base[::-1], base, base[9] + 1e-9)
    with pytest.raises(MeasureError):
        measure.changeover_period_ppm(base, base, base[0] - 1e-9)


# ----------------------------------------------------------------------------
# Step that the loop took out
# ----------------------------------------------------------------------------

def test_held_step_from_vctrl_difference():
    t = np.linspace(0, 100e-9, 1001)
    base = 0.5 + 1e-3 * t / 100e-9
    moved = base + np.where(t < 50e-9, 0.0, 0.5e-3)
    # vctrl 0.5 mV higher at -200 MHz/V: the loop took out a +100 kHz step
    step = measure.held_step_ppm(t, moved, t, base, -200e6, 5.12e9, (80e-9, 100e-9))
    assert step == pytest.approx(1e6 * 100e3 / 5.12e9, rel=1e-6)
    flipped = measure.held_step_ppm(t, base, t, moved, -200e6, 5.12e9, (80e-9, 100e-9))
    assert flipped == pytest.approx(-step)


def test_held_step_fails_without_slope_or_data():
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasureError):
        measure.held_step_ppm(t, t * 0, t, t * 0, 0.0, 5.12e9, (60e-9, 100e-9))
    with pytest.raises(MeasureError):
        measure.held_step_ppm(t, t * 0, t, t * 0, -2e8, 5.12e9, (60e-9, 200e-9))
    with pytest.raises(MeasureError):
        measure.held_step_ppm(t, t[:5], t, t * 0, -2e8, 5.12e9, (60e-9, 100e-9))


# ----------------------------------------------------------------------------
# Filter return
# ----------------------------------------------------------------------------

def test_filter_return_known_answer():
    r, c = 2e6, 4e-12
    left = hold.filter_return([-1e-6, 0.0, 8e-6, 16e-6], -20.0, r, c)
    assert left == pytest.approx([0.0, -20.0, -20.0 / np.e, -20.0 / np.e ** 2])
    assert hold.return_time(r, c, 0.5) == pytest.approx(8e-6 * np.log(2))


@pytest.mark.parametrize("r, c, fraction", [(0, 4e-12, 0.1), (2e6, -1e-12, 0.1), (2e6, 4e-12, 1.5),
                                            ("two", 4e-12, 0.1), (2e6, float("nan"), 0.1)])
def test_filter_return_refuses_bad_values(r, c, fraction):
    with pytest.raises(hold.HoldError):
        hold.return_time(r, c, fraction)


# ----------------------------------------------------------------------------
# Noise estimate with hold low
# ----------------------------------------------------------------------------

def flat(dbc):
    return np.full(noise.OFFSETS.size, 10 ** (dbc / 10))


def test_hold_low_estimate_sums_its_parts():
    fast = {"core_thermal": flat(-120.0), "core_flicker": flat(-120.0)}
    paths = {"bias_path": flat(-120.0), "varactor_reference": flat(-130.0)}
    without = noise.hold_low_estimate(fast, paths, False)
    with_flicker = noise.hold_low_estimate(fast, paths, True)
    expected = 10 * np.log10(2e-12 + 1e-13)
    assert without["pn_1mhz_dbc"] == pytest.approx(expected, abs=1e-6)
    assert with_flicker["pn_1mhz_dbc"] == pytest.approx(10 * np.log10(3e-12 + 1e-13), abs=1e-6)
    assert "core_flicker" not in without["parts_1mhz_dbc"]


def test_hold_low_estimate_needs_both_paths():
    fast = {"core_thermal": flat(-120.0), "core_flicker": flat(-130.0)}
    with pytest.raises(MeasureError):
        noise.hold_low_estimate(fast, {"bias_path": flat(-120.0)}, False)


# ----------------------------------------------------------------------------
# vb filter and the logic bench's settling window
# ----------------------------------------------------------------------------

def test_filter_elements_read_from_bias():
    resistor, capacitor = vb_filter.elements((ROOT / "spice" / "bias.sp").read_text())
    assert "rhigh" not in resistor and "l=" in resistor
    assert "w=" in capacitor


def test_filter_elements_fail_when_missing():
    text = (ROOT / "spice" / "bias.sp").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("xcf"))
    with pytest.raises(vb_filter.FilterError):
        vb_filter.elements(without)


def test_logic_bench_waits_five_time_constants_at_the_slowest_case():
    tau, corner, temp = vb_filter.slowest()
    assert (corner, temp) == ("wcs", -40)
    bench = (ROOT / "tb" / "quadra_tb.sv").read_text()
    found = re.findall(r"localparam real VB_SETTLE = ([0-9.e+]+);", bench)
    assert len(found) == 1
    window = float(found[0]) * 1e-12
    assert 5 * tau <= window <= 5.05 * tau


def test_filter_values_refuse_an_unknown_corner():
    with pytest.raises(vb_filter.FilterError):
        vb_filter.values("slow", 27)
