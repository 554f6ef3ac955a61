# ----------------------------------------------------------------------------
# test_noise_estimate.py    Step check, closed loop and settings of the noise bench
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import jitter, noise
from tools.measure import MeasureError
from tools.spicerun import BenchError

SPEC = importlib.util.spec_from_file_location(
    "noise_bench", Path(__file__).resolve().parent.parent / "bench" / "noise.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

OFFSETS = noise.OFFSETS


def level(dbc_at_1mhz, slope_db=-20.0):
    """Linear L(f) falling slope_db a decade, at dbc_at_1mhz at 1 MHz."""
    return 10 ** ((dbc_at_1mhz + slope_db * np.log10(OFFSETS / 1e6)) / 10)


def paths(bias_dbc, reference_dbc=-200.0):
    return {"bias_path": level(bias_dbc), "varactor_reference": level(reference_dbc)}


# ----------------------------------------------------------------------------
# Varactor reference
# ----------------------------------------------------------------------------

def test_independent_nodes_known_answer():
    # 400 MHz/V over four nodes: 100 MHz/V each, four powers of 1e-15 V^2/Hz
    found = noise.independent_nodes(400e6, np.full(3, 1e-15))
    assert found == pytest.approx(np.full(3, 40.0), rel=1e-12)
    assert noise.independent_nodes(400e6, [1e-15], count=1)[0] == pytest.approx(160.0, rel=1e-12)


@pytest.mark.parametrize("density, count", [([1e-15, -1e-16], 4), ([np.nan], 4), ([1e-15], 0)])
def test_independent_nodes_garbled(density, count):
    with pytest.raises(MeasureError):
        noise.independent_nodes(400e6, density, count)


def run(frequency, level):
    t = np.arange(0.0, 30e-9, 2e-12)
    phase = 2 * np.pi * frequency * t
    return {"ip": (t, 0.3 * np.sin(phase)), "in": (t, -0.3 * np.sin(phase)),
            "rip": (t, np.full(t.size, level))}


@pytest.mark.parametrize("nominal, moved, expected", [
    ((5.00e9, 0.360), (5.01e9, 0.380), 500e6),
    ((5.01e9, 0.360), (5.00e9, 0.380), -500e6),
    ((5.00e9, 0.360), (5.02e9, 0.370), 2e9)])
def test_reference_sensitivity_known_slope_both_signs(nominal, moved, expected):
    found = noise.reference_sensitivity(run(*nominal), run(*moved))
    assert found == pytest.approx(expected, rel=0.02)


def test_reference_sensitivity_refuses_swapped_or_short_runs():
    with pytest.raises(MeasureError):
        noise.reference_sensitivity(run(5.01e9, 0.380), run(5.00e9, 0.360))
    short = {name: (t[t < 10e-9], v[t < 10e-9]) for name, (t, v) in run(5.0e9, 0.36).items()}
    with pytest.raises(MeasureError):
        noise.reference_sensitivity(short, run(5.01e9, 0.38))


# ----------------------------------------------------------------------------
# Step check
# ----------------------------------------------------------------------------

def test_step_check_keeps_a_converged_flicker():
    fast = {"core_thermal": level(-110.0), "core_flicker": level(-120.0, -30.0)}
    check = {"core_thermal": level(-110.4), "core_flicker": level(-120.6, -30.0)}
    found = noise.step_check(fast, check, paths(-113.0, -116.0))
    assert found["flicker_converged"]
    assert found["spread"]["core_thermal"] == pytest.approx(0.4, abs=1e-6)
    assert found["spread"]["core_flicker"] == pytest.approx(0.6, abs=1e-6)
    assert found["spread"]["bias_path"] == pytest.approx(0.0, abs=1e-9)
    assert found["spread"]["varactor_reference"] == pytest.approx(0.0, abs=1e-9)
    assert found["at_1mhz"]["varactor_reference"] == pytest.approx(-116.0, abs=1e-6)
    expected = 10 * np.log10(10 ** -11.0 + 10 ** -12.0 + 10 ** -11.3 + 10 ** -11.6)
    total = np.interp(6.0, np.log10(OFFSETS), found["total_dbc"])
    assert total == pytest.approx(expected, abs=1e-6)
    assert found["at_1mhz"]["total"] == pytest.approx(expected, abs=1e-6)
    assert found["worst_spread"] == pytest.approx(0.6, abs=1e-6)


def test_step_check_judges_only_contributors_near_the_total():
    # the filter lies 42 dB under the total, so its 9 dB leave the worst spread alone
    fast = {"core_thermal": level(-110.0), "core_flicker": level(-120.0, -30.0),
            "filter": level(-150.0)}
    check = {"core_thermal": level(-110.5), "core_flicker": level(-120.2, -30.0),
             "filter": level(-159.0)}
    found = noise.step_check(fast, check, paths(-113.0))
    assert found["spread"]["filter"] == pytest.approx(9.0, abs=1e-6)
    assert found["worst_spread"] == pytest.approx(0.5, abs=1e-6)
    # 38 dB under the total at the first step, so it is judged
    check["filter"] = level(-155.0)
    fast["filter"] = level(-146.0)
    assert noise.step_check(fast, check, paths(-113.0))["worst_spread"] == pytest.approx(9.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(-110.0, -113.0), (-113.0, -110.0)])
def test_step_check_worst_spread_leaves_out_a_dropped_flicker(first, second):
    fast = {"core_thermal": level(-110.0), "core_flicker": level(first, -30.0)}
    check = {"core_thermal": level(-110.3), "core_flicker": level(second, -30.0)}
    found = noise.step_check(fast, check, paths(-130.0))
    assert not found["flicker_converged"]
    # thermal 0.3 dB, and the total without flicker moves a little less
    assert found["worst_spread"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("first, second", [(-120.0, -123.0), (-123.0, -120.0)])
def test_step_check_drops_a_moving_flicker_either_way(first, second):
    fast = {"core_thermal": level(-110.0), "core_flicker": level(first, -30.0)}
    check = {"core_thermal": level(-110.0), "core_flicker": level(second, -30.0)}
    found = noise.step_check(fast, check, paths(-113.0))
    assert not found["flicker_converged"]
    assert found["spread"]["core_flicker"] == pytest.approx(first - second, abs=1e-6)
    expected = 10 * np.log10(10 ** -11.0 + 10 ** -11.3)
    total = np.interp(6.0, np.log10(OFFSETS), found["total_dbc"])
    assert total == pytest.approx(expected, abs=1e-6)
    # the contributor itself is still reported
    assert found["at_1mhz"]["core_flicker"] == pytest.approx(first, abs=1e-6)


def test_step_check_at_one_step_leaves_flicker_out():
    fast = {"core_thermal": level(-110.0), "core_flicker": level(-120.0, -30.0)}
    found = noise.step_check(fast, None, paths(-113.0))
    assert not found["flicker_converged"]
    assert found["spread"] == {} and found["check_1mhz"] == {}
    total = np.interp(6.0, np.log10(OFFSETS), found["total_dbc"])
    assert total == pytest.approx(10 * np.log10(10 ** -11.0 + 10 ** -11.3), abs=1e-6)
    assert found["at_1mhz"]["total"] == pytest.approx(
        10 * np.log10(10 ** -11.0 + 10 ** -12.0 + 10 ** -11.3), abs=1e-6)


def test_step_check_refuses_a_missing_or_unknown_path():
    fast = {"core_thermal": level(-110.0), "core_flicker": level(-120.0, -30.0)}
    with pytest.raises(MeasureError):
        noise.step_check(fast, None, {"bias_path": level(-113.0)})
    with pytest.raises(MeasureError):
        noise.step_check(fast, None, dict(paths(-113.0), supply=level(-120.0)))


def test_step_check_refuses_mismatched_or_missing_contributors():
    with pytest.raises(MeasureError):
        noise.step_check({"core_thermal": level(-110.0), "core_flicker": level(-120.0)},
                         {"core_thermal": level(-110.0)}, paths(-113.0))
    with pytest.raises(MeasureError):
        noise.step_check({"core_thermal": level(-110.0)}, {"core_thermal": level(-110.0)},
                         paths(-113.0))
    broken = level(-120.0)
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        noise.step_check({"core_thermal": level(-110.0), "core_flicker": broken},
                         {"core_thermal": level(-110.0), "core_flicker": level(-120.0)},
                         paths(-113.0))


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

FILTER = {"r1": 7.5e3, "c1": 40e-12, "c2": 0.3e-12, "r3": 250.0, "c_ctl": 5e-15}


def test_closed_loop_places_pump_output_and_varactors():
    model = bench.closed_loop(FILTER, 0.17e-12, 2.0e-12, -400e-6, -300e6)
    assert model.c2 == pytest.approx(0.47e-12)
    assert model.c3 == pytest.approx(2.005e-12)
    assert model.f_out == pytest.approx(5.12e9)
    with pytest.raises(Exception):
        bench.closed_loop(FILTER, 0.17e-12, 2.0e-12, 400e-6, -300e6)


def test_output_noise_sums_the_contributors():
    model = bench.closed_loop(FILTER, 0.17e-12, 2.0e-12, -400e-6, -300e6)
    found = {"offset_hz": OFFSETS, "qvco_dbc": 10 * np.log10(level(-100.0)),
             "pump_a2": np.full(OFFSETS.size, 1e-23),
             "reference_dbc": np.full(OFFSETS.size, -150.0)}
    parts, seconds = bench.output_noise(model, found)
    assert set(parts) == {"qvco", "pump", "reference", "total"}
    assert parts["total"] == pytest.approx(parts["qvco"] + parts["pump"] + parts["reference"])
    alone = jitter.integrate(OFFSETS, parts["qvco"], 5.12e9)
    assert seconds["qvco"] == pytest.approx(alone)
    assert seconds["total"] ** 2 == pytest.approx(
        sum(seconds[name] ** 2 for name in ("qvco", "pump", "reference")), rel=0.05)
    # far outside the loop the QVCO passes unchanged: L = -140 dBc/Hz at 100 MHz
    assert 10 * np.log10(parts["qvco"][-1] / 2) == pytest.approx(-140.0, abs=0.1)


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

def test_kick_steps_default_and_given(monkeypatch):
    monkeypatch.delenv("NOISE_STEPS", raising=False)
    assert bench.kick_steps() == (noise.PHASE_STEPS, noise.CHECK_STEPS)
    monkeypatch.setenv("NOISE_STEPS", "200,100")
    assert bench.kick_steps() == (200, 100)
    monkeypatch.setenv("NOISE_STEPS", "70")
    assert bench.kick_steps() == (70,)


@pytest.mark.parametrize("text", ["100,100", "100,x", "100,10", "100,50,25", ","])
def test_kick_steps_garbled(monkeypatch, text):
    monkeypatch.setenv("NOISE_STEPS", text)
    with pytest.raises(BenchError):
        bench.kick_steps()
