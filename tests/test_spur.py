# ----------------------------------------------------------------------------
# test_spur.py    Known-answer tests of the ripple and spur measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tools import spur
from tools.measure import MeasureError

F_REF = 160e6
PERIOD = 1 / F_REF


def ripple(amplitudes, phases=None, drift=0.0, step=5e-12, cycles=5, offset=0.6):
    """A control line at offset volts with harmonics of F_REF and a drift."""
    t = np.arange(0, cycles * PERIOD + step / 2, step)
    phases = phases or [0.0] * len(amplitudes)
    v = offset + drift * t / t[-1]
    for k, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1):
        v = v + amplitude * np.cos(2 * np.pi * k * F_REF * t + phase)
    return t, v


# ----------------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------------

def test_harmonics_known_sine():
    t, v = ripple([2e-3])
    found = spur.harmonics(t, v, F_REF, PERIOD, 3)
    assert found[0] == pytest.approx(2e-3, rel=1e-3)
    assert found[1] < 1e-6 and found[2] < 1e-6


def test_harmonics_each_order():
    t, v = ripple([1e-3, 0.4e-3, 0.1e-3], phases=[0.3, -1.2, 2.0])
    found = spur.harmonics(t, v, F_REF, 0.5 * PERIOD, 4)
    assert found == pytest.approx([1e-3, 0.4e-3, 0.1e-3], rel=1e-3)


def test_harmonics_ignore_drift():
    t, v = ripple([1e-3], drift=20e-3)
    found = spur.harmonics(t, v, F_REF, PERIOD, 3)
    assert found[0] == pytest.approx(1e-3, rel=1e-3)


def test_harmonics_nonuniform_grid():
    t, v = ripple([1e-3, 0.5e-3], step=2e-12)
    rng = np.random.default_rng(3)
    keep = np.sort(np.concatenate(([0, t.size - 1], rng.choice(t.size, t.size // 3, replace=False))))
    found = spur.harmonics(t[np.unique(keep)], v[np.unique(keep)], F_REF, PERIOD, 3)
    assert found[:2] == pytest.approx([1e-3, 0.5e-3], rel=1e-2)


def test_harmonics_wrong_frequency_is_seen():
    # a ripple at twice the reference belongs to the second harmonic
    t, v = ripple([0.0, 1e-3])
    found = spur.harmonics(t, v, F_REF, PERIOD, 3)
    assert found[0] < 1e-6
    assert found[1] == pytest.approx(1e-3, rel=1e-3)


def test_harmonics_window_outside():
    t, v = ripple([1e-3])
    with pytest.raises(MeasureError):
        spur.harmonics(t, v, F_REF, 2 * PERIOD, 4)


def test_harmonics_sparse():
    t, v = ripple([1e-3], step=100e-12)
    with pytest.raises(MeasureError):
        spur.harmonics(t, v, F_REF, PERIOD, 3)


@pytest.mark.parametrize("bad", [float("nan"), None, "x"])
def test_harmonics_garbled(bad):
    t, v = ripple([1e-3])
    v = v.astype(object)
    v[10] = bad
    with pytest.raises(MeasureError):
        spur.harmonics(t, v, F_REF, PERIOD, 3)


def test_harmonics_missing():
    with pytest.raises(MeasureError):
        spur.harmonics([], [], F_REF, 0, 1)
    t, v = ripple([1e-3])
    with pytest.raises(MeasureError):
        spur.harmonics(t, v[:-1], F_REF, PERIOD, 3)
    with pytest.raises(MeasureError):
        spur.harmonics(t, v, F_REF, PERIOD, 0)


# ----------------------------------------------------------------------------
# Spur
# ----------------------------------------------------------------------------

def test_sideband_known_answer():
    # 1 mV at 250 MHz/V is 250 kHz of deviation, an index of 1/640 at 160 MHz
    assert spur.sideband_dbc(1e-3, -250e6, F_REF, 1) == pytest.approx(
        20 * np.log10(250e3 / (2 * 160e6)), abs=1e-9)
    assert spur.sideband_dbc(1e-3, -250e6, F_REF, 1) == pytest.approx(-62.144, abs=1e-3)


def test_sideband_factor_two():
    one = spur.sideband_dbc(1e-3, 250e6, F_REF, 1)
    assert spur.sideband_dbc(2e-3, 250e6, F_REF, 1) - one == pytest.approx(6.0206, abs=1e-3)
    assert spur.sideband_dbc(1e-3, 250e6, F_REF, 2) - one == pytest.approx(-6.0206, abs=1e-3)


def test_sideband_sign_of_kvco():
    assert spur.sideband_dbc(1e-3, -250e6, F_REF, 1) == spur.sideband_dbc(1e-3, 250e6, F_REF, 1)


@pytest.mark.parametrize("amplitude, kvco", [(0.0, 250e6), (-1e-3, 250e6), (1e-3, 0.0),
                                             (float("nan"), 250e6), ("1m", 250e6)])
def test_sideband_bad_input(amplitude, kvco):
    with pytest.raises(MeasureError):
        spur.sideband_dbc(amplitude, kvco, F_REF, 1)


def test_spur_worst_in_both_orders():
    each, worst = spur.spur_dbc([2e-3, 0.1e-3, 0.1e-3], -250e6, F_REF)
    assert worst == each[0]
    each, worst = spur.spur_dbc([0.1e-3, 0.1e-3, 2e-3], -250e6, F_REF)
    assert worst == each[2]
    assert each[2] == pytest.approx(spur.sideband_dbc(2e-3, 250e6, F_REF, 3))


def test_spur_missing():
    with pytest.raises(MeasureError):
        spur.spur_dbc([], -250e6, F_REF)


# ----------------------------------------------------------------------------
# Pump charge and zero-charge offset
# ----------------------------------------------------------------------------

def test_cycle_charges_known():
    t = np.linspace(0, 3 * PERIOD, 3001)
    current = np.where((t % PERIOD) < 100e-12, -400e-6, 0.0)
    charges = spur.cycle_charges(t, current, [0.5e-9, PERIOD + 0.5e-9], PERIOD)
    assert charges == pytest.approx([-40e-15, -40e-15], rel=0.05)


def test_cycle_charges_outside():
    t = np.linspace(0, 2 * PERIOD, 2001)
    with pytest.raises(MeasureError):
        spur.cycle_charges(t, t * 0, [1.5 * PERIOD], PERIOD)


def test_zero_charge_offset_known():
    offsets = np.array([10e-12, -30e-12])
    charges = -0.4e-3 * (offsets - (-6e-12))
    zero, slope = spur.zero_charge_offset(offsets, charges)
    assert zero == pytest.approx(-6e-12, abs=1e-16)
    assert slope == pytest.approx(-0.4e-3)


def test_zero_charge_offset_order():
    offsets = np.array([-30e-12, 10e-12, 10e-12, -30e-12])
    charges = -0.4e-3 * (offsets + 6e-12)
    zero, _ = spur.zero_charge_offset(offsets, charges)
    assert zero == pytest.approx(-6e-12, abs=1e-16)


def test_zero_charge_offset_swapped_sign():
    offsets = np.array([10e-12, -30e-12])
    charges = 0.4e-3 * (offsets + 6e-12)
    with pytest.raises(MeasureError):
        spur.zero_charge_offset(offsets, charges)
    zero, _ = spur.zero_charge_offset(offsets, charges, slope_sign=1)
    assert zero == pytest.approx(-6e-12, abs=1e-16)


def test_zero_charge_offset_factor_two():
    offsets = np.array([10e-12, -30e-12])
    zero, _ = spur.zero_charge_offset(offsets, -0.4e-3 * (offsets + 6e-12) - 2e-15)
    assert zero == pytest.approx(-11e-12, abs=1e-16)


@pytest.mark.parametrize("offsets, charges", [([10e-12], [1e-15]),
                                              ([10e-12, 10e-12], [1e-15, 2e-15]),
                                              ([10e-12, -30e-12], [1e-15]),
                                              ([10e-12, float("nan")], [1e-15, 2e-15]),
                                              ([10e-12, -30e-12], [-1e-15, -1e-15])])
def test_zero_charge_offset_bad_input(offsets, charges):
    with pytest.raises(MeasureError):
        spur.zero_charge_offset(offsets, charges)


def test_zero_charge_offset_far_outside():
    with pytest.raises(MeasureError):
        spur.zero_charge_offset([10e-12, 11e-12], [-4e-15, -4.4e-15])


def test_zero_charge_offset_reach():
    offsets = np.array([10e-12, -30e-12])
    charges = -0.4e-3 * (offsets + 450e-12)
    with pytest.raises(MeasureError):
        spur.zero_charge_offset(offsets, charges)
    zero, _ = spur.zero_charge_offset(offsets, charges, reach=20)
    assert zero == pytest.approx(-450e-12, abs=1e-16)
