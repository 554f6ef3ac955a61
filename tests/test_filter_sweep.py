# ----------------------------------------------------------------------------
# test_filter_sweep.py    Frequency window of the loop filter sweep
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import filter_sweep
from model.loop import LoopError


def test_linear_drift_gives_its_frequency():
    # 2.5 ps over 20 cycles of 6.25 ns is 20 ppm
    errors = np.concatenate((np.full(10, 7.0), 7.0 - 0.125 * np.arange(1, 22)))
    assert filter_sweep.window_ppm(errors) == pytest.approx(20.0, rel=1e-9)


def test_only_the_last_window_counts():
    settled = np.concatenate((np.linspace(50.0, 0.0, 20), np.zeros(21)))
    assert filter_sweep.window_ppm(settled) == pytest.approx(0.0, abs=1e-9)
    assert filter_sweep.window_ppm(settled[::-1][:-1]) > 100.0


def test_sign_of_the_drift_does_not_matter():
    rising = np.linspace(0.0, 5.0, 41)
    assert filter_sweep.window_ppm(rising) == pytest.approx(filter_sweep.window_ppm(-rising))


@pytest.mark.parametrize("errors", [np.zeros(20), [0.0] * 30 + [np.nan] * 11, np.zeros((41, 2))])
def test_short_or_garbled_errors_fail(errors):
    with pytest.raises(LoopError):
        filter_sweep.window_ppm(errors)
