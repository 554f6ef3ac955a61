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
# Phase excursion
# ----------------------------------------------------------------------------

def test_phase_excursion_from_baseline():
    errors = [-10e-12] * 12 + [-9.5e-12, -9.0e-12, -9.6e-12, -10e-12]
    ref, div = edges_with_error(errors)
    t_edge = ref[11] + PERIOD / 2
    assert measure.changeover_phase_ps(ref, div, t_edge) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("late, early, expected", [(0.4e-12, -0.9e-12, -0.9), (0.9e-12, -0.4e-12, 0.9)])
def test_phase_excursion_keeps_the_larger_sign(late, early, expected):
    errors = [0.0] * 10 + [late, early, 0.0]
    ref, div = edges_with_error(errors)
    assert measure.changeover_phase_ps(ref, div, ref[9] + 1e-9) == pytest.approx(expected, abs=1e-6)


def test_phase_excursion_needs_edges_on_both_sides():
    ref, div = edges_with_error([0.0] * 12)
    with pytest.raises(MeasureError):
        measure.changeover_phase_ps(ref, div, ref[4] + 1e-9)
    with pytest.raises(MeasureError):
        measure.changeover_phase_ps(ref, div, ref[-1] + 1e-9)
    with pytest.raises(MeasureError):
        measure.changeover_phase_ps(ref, [float("nan")] * 12, ref[9] + 1e-9)


# ----------------------------------------------------------------------------
# Divided-period excursion
# ----------------------------------------------------------------------------

def test_period_excursion_in_ppm():
    periods = [PERIOD] * 10 + [PERIOD / (1 - 20e-6), PERIOD / (1 - 5e-6), PERIOD]
    div = np.cumsum(periods)
    # 20 ppm slower, so the frequency step is negative
    assert measure.changeover_period_ppm(div, div[9] + 1e-9) == pytest.approx(-20.0, rel=1e-6)


@pytest.mark.parametrize("first, second, expected", [(8e-6, -15e-6, -15.0), (15e-6, -8e-6, 15.0)])
def test_period_excursion_keeps_the_larger_sign(first, second, expected):
    periods = [PERIOD] * 10 + [PERIOD / (1 + first), PERIOD / (1 + second), PERIOD]
    div = np.cumsum(periods)
    assert measure.changeover_period_ppm(div, div[9] + 1e-9) == pytest.approx(expected, rel=1e-6)


def test_period_excursion_fails_on_garbled_edges():
    with pytest.raises(MeasureError):
        measure.changeover_period_ppm([3.0, 2.0, 1.0] * 5, 2.5)


# ----------------------------------------------------------------------------
# Step that the loop took out
# ----------------------------------------------------------------------------

def test_held_step_from_vctrl_shift():
    t = np.linspace(0, 100e-9, 1001)
    vctrl = np.where(t < 50e-9, 0.500, 0.5005)
    # vctrl up 0.5 mV at -200 MHz/V: the loop took out a +100 kHz step
    step = measure.held_step_ppm(t, vctrl, -200e6, 5.12e9, (30e-9, 45e-9), (80e-9, 100e-9))
    assert step == pytest.approx(1e6 * 100e3 / 5.12e9, rel=1e-6)
    flipped = measure.held_step_ppm(t, vctrl, 200e6, 5.12e9, (30e-9, 45e-9), (80e-9, 100e-9))
    assert flipped == pytest.approx(-step)


def test_held_step_fails_without_slope_or_data():
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasureError):
        measure.held_step_ppm(t, t * 0, 0.0, 5.12e9, (0, 40e-9), (60e-9, 100e-9))
    with pytest.raises(MeasureError):
        measure.held_step_ppm(t, t * 0, -2e8, 5.12e9, (0, 40e-9), (60e-9, 200e-9))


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
