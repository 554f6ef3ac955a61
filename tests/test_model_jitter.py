# ----------------------------------------------------------------------------
# test_model_jitter.py    Jitter integration on known spectra
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import jitter, loop as network
from model.jitter import JitterError

F_OUT = 5.12e9
OFFSETS = np.logspace(3, 9, 241)


def test_flat_spectrum():
    # -100 dBc/Hz from 10 kHz to 100 MHz is 0.02 rad^2, 4.40 ps at 5.12 GHz
    unity = {"error": np.ones(OFFSETS.size)}
    psd = jitter.output_noise(OFFSETS, unity, np.full(OFFSETS.size, -100.0))["qvco"]
    expected = math.sqrt(2e-10 * (1e8 - 1e4)) / (2 * math.pi * F_OUT)
    assert jitter.integrate(OFFSETS, psd, F_OUT) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(4.396e-12, rel=1e-3)


def test_first_order_high_pass_on_one_over_f_squared():
    # a / f^2 through f^2 / (f^2 + fc^2) integrates to (a / fc) (atan(f2 / fc) - atan(f1 / fc))
    a, corner = 2e-10 * 1e12, 4e6
    vco_dbc = 10 * np.log10(a / OFFSETS ** 2 / 2)
    error = OFFSETS / (OFFSETS + 1j * corner) * 1j
    psd = jitter.output_noise(OFFSETS, {"error": error}, vco_dbc)["qvco"]
    variance = a / corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner))
    expected = math.sqrt(variance) / (2 * math.pi * F_OUT)
    assert jitter.integrate(OFFSETS, psd, F_OUT) == pytest.approx(expected, rel=2e-3)


def test_pump_noise_in_band():
    # far inside the loop, pump noise reaches the output as N 2 pi / Icp
    loop = network.Loop(r1=7.5e3, c1=21.6e-12, c2=0.3e-12, r3=2e3, c3=0.75e-12,
                        pump=-373e-6, kvco=-280e6, f_ref=160e6)
    offsets = np.array([1e4, 2e4])
    transfers = network.transfers(loop, offsets)
    parts = jitter.output_noise(offsets, transfers, np.array([-200.0, -200.0]),
                                pump_a2=np.array([1e-22, 1e-22]))
    expected = 1e-22 * (32 * 2 * math.pi / 373e-6) ** 2
    assert parts["pump"][0] == pytest.approx(expected, rel=0.01)


def test_band_not_covered_fails():
    with pytest.raises(JitterError):
        jitter.integrate(np.logspace(5, 9, 10), np.ones(10) * 1e-12, F_OUT)
    with pytest.raises(JitterError):
        jitter.integrate(np.logspace(3, 7, 10), np.ones(10) * 1e-12, F_OUT)


def test_garbled_spectrum_fails():
    psd = np.full(OFFSETS.size, 1e-12)
    psd[5] = np.nan
    with pytest.raises(JitterError):
        jitter.integrate(OFFSETS, psd, F_OUT)
    with pytest.raises(JitterError):
        jitter.integrate(OFFSETS[::-1], np.full(OFFSETS.size, 1e-12), F_OUT)
    with pytest.raises(JitterError):
        jitter.output_noise(OFFSETS, {"error": np.ones(OFFSETS.size)}, ["x"] * OFFSETS.size)
