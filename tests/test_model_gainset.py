# ----------------------------------------------------------------------------
# test_model_gainset.py    Band search and gain set on known tunings
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import gainset
from model.gainset import GainSetError, Tuning
from tools import gain_table

VDD = 1.2
LEVELS = np.linspace(gainset.PRESETS[0], gainset.PRESETS[2], 5) * VDD


def band(code, f_mid, slope=-250e6):
    return Tuning(code, LEVELS, f_mid + slope * (LEVELS - 0.5 * VDD))


def test_linear_band():
    tuning = band(3, 5.10e9)
    assert tuning.frequency(0.6) == pytest.approx(5.10e9)
    assert tuning.slope(0.5) == pytest.approx(-250e6, rel=1e-9)
    assert tuning.control_at(5.12e9) == pytest.approx(0.6 - 0.08, abs=1e-6)
    with pytest.raises(GainSetError):
        tuning.control_at(5.30e9)


def test_curved_band_local_slope():
    # f = f0 - a (v - 0.6) - b (v - 0.6)^2 has slope -a - 2 b (v - 0.6)
    curved = Tuning(2, LEVELS, 5.2e9 - 200e6 * (LEVELS - 0.6) - 300e6 * (LEVELS - 0.6) ** 2)
    assert curved.slope(0.70) == pytest.approx(-260e6, rel=1e-6)
    assert curved.slope(0.50) == pytest.approx(-140e6, rel=1e-6)


def test_count_difference_known():
    # 250 MHz/V over 0.225 vdd is 67.5 MHz, 2.109 MHz divided, 54 counts in 4096 periods of 160 MHz
    assert gainset.PRESETS == (0.275, 0.50, 0.725)
    exact, readings = gainset.count_difference(band(3, 5.12e9), 5.13e9, 160e6, VDD)
    assert exact == pytest.approx(54.0)
    assert readings == [54]
    exact, readings = gainset.count_difference(band(3, 5.12e9, -260e6), 5.13e9, 160e6, VDD)
    assert exact == pytest.approx(56.16)
    assert readings == [56, 57]


def test_count_difference_takes_the_target_side():
    # a slope that flattens at high vctrl: the low-frequency side counts fewer
    curved = Tuning(2, LEVELS, 5.12e9 - 300e6 * (LEVELS - 0.6) + 400e6 * (LEVELS - 0.6) ** 2)
    above, _ = gainset.count_difference(curved, 5.13e9, 160e6, VDD)
    below, _ = gainset.count_difference(curved, 5.11e9, 160e6, VDD)
    assert above > below


def test_search_nearest_either_order():
    bands = [band(3, 5.16e9), band(4, 5.06e9)]
    assert gainset.search(bands, 5.12e9, VDD) == 3
    assert gainset.search(bands[::-1], 5.12e9, VDD) == 3
    assert gainset.search(bands, 5.10e9, VDD) == 4
    assert gainset.search(bands[::-1], 5.10e9, VDD) == 4


def test_search_takes_the_neighbour_when_uncovered():
    # band 3 is nearest to 5.110 GHz but its presets reach down to 5.1196 only
    narrow = band(3, 5.125e9, -20e6)
    wide = band(4, 5.09e9, -300e6)
    assert gainset.search([narrow, wide], 5.110e9, VDD) == 4
    assert gainset.search([wide, narrow], 5.110e9, VDD) == 4
    with pytest.raises(GainSetError):
        gainset.search([narrow], 5.110e9, VDD)


def test_positive_slope_gives_the_same_band():
    rising = [band(3, 5.16e9, 250e6), band(4, 5.06e9, 250e6)]
    assert gainset.search(rising, 5.12e9, VDD) == 3


def test_garbled_tuning_fails():
    with pytest.raises(GainSetError):
        Tuning(1, LEVELS, [5.1e9, 5.0e9, 5.2e9, 4.9e9, 4.8e9])
    with pytest.raises(GainSetError):
        Tuning(1, LEVELS[:2], [5.1e9, 5.0e9])
    with pytest.raises(GainSetError):
        Tuning(1, LEVELS, [5.1e9, np.nan, 5.0e9, 4.9e9, 4.8e9])
    with pytest.raises(GainSetError):
        Tuning(1, LEVELS[::-1], [5.1e9, 5.0e9, 4.95e9, 4.9e9, 4.8e9])
    with pytest.raises(GainSetError):
        gainset.search([], 5.12e9, VDD)


def test_pump_code_follows_the_difference():
    assert gain_table.pump_code(40) >= gain_table.pump_code(60)
