# ----------------------------------------------------------------------------
# test_model_bench.py    Lock point of a tuned band
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tools import loop_blocks as blocks
from tools.measure import MeasureError
from tools.spicerun import BenchError

VDD = 1.2


# ----------------------------------------------------------------------------
# Lock point of a tuned band
# ----------------------------------------------------------------------------

def tuned(slope=-300e6, f_mid=5.15e9, control=(0.33, 0.465, 0.60, 0.735, 0.87)):
    control = np.array(control)
    return {"band": 2, "control": control, "freq": f_mid + slope * (control - 0.60),
            "c_level": 0.5 * (control[1:] + control[:-1]),
            "c_var": np.array([1.8e-12, 2.0e-12, 2.2e-12, 2.4e-12])}


def test_lock_point_known_answer():
    level, kvco, c_var = blocks.lock_point(tuned(), 5.12e9, VDD)
    assert level == pytest.approx(0.70, abs=1e-6)
    assert kvco == pytest.approx(-300e6, rel=1e-6)
    assert c_var == pytest.approx(2.2e-12 + (0.70 - 0.6675) / 0.135 * 0.2e-12, rel=1e-6)


def test_lock_point_rising_slope():
    level, kvco, _ = blocks.lock_point(tuned(slope=300e6), 5.12e9, VDD)
    assert level == pytest.approx(0.50, abs=1e-6)
    assert kvco == pytest.approx(300e6, rel=1e-6)


def test_lock_point_refuses_unreached_target_and_bad_input():
    with pytest.raises(BenchError):
        blocks.lock_point(tuned(f_mid=5.40e9), 5.12e9, VDD)
    # reached, but under 0.30 V
    wide = (0.20, 0.40, 0.60, 0.80, 1.00)
    with pytest.raises(BenchError):
        blocks.lock_point(tuned(f_mid=5.015e9, control=wide), 5.12e9, VDD)
    assert blocks.lock_point(tuned(f_mid=5.05e9, control=wide), 5.12e9, VDD)[0] == \
        pytest.approx(0.3667, abs=1e-3)
    garbled = tuned()
    garbled["c_var"] = garbled["c_var"][:-1]
    with pytest.raises(MeasureError):
        blocks.lock_point(garbled, 5.12e9, VDD)
    garbled = tuned()
    garbled["freq"] = garbled["freq"].astype(object)
    garbled["freq"][2] = "x"
    with pytest.raises(BenchError):
        blocks.lock_point(garbled, 5.12e9, VDD)
