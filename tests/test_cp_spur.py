# ----------------------------------------------------------------------------
# test_cp_spur.py    Lock voltage of the spur bench's band probe
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "cp_spur", Path(__file__).resolve().parent.parent / "bench" / "cp_spur.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

GHZ = 1e9


def seen(low, mid, high):
    return {bench.LOW: low * GHZ, bench.MID: mid * GHZ, bench.HIGH: high * GHZ}


def test_target_below_mid_lies_towards_the_high_tap():
    # -259 MHz/V from 0.60 to 0.87 V
    assert bench.lock_level(seen(5.23, 5.15, 5.08), 1.2) == pytest.approx(0.7157, abs=1e-4)


def test_target_above_mid_lies_towards_the_low_tap():
    # -296 MHz/V from 0.33 to 0.60 V
    assert bench.lock_level(seen(5.18, 5.10, 5.03), 1.2) == pytest.approx(0.5325, abs=1e-4)


def test_lock_stays_inside_the_control_range():
    assert bench.lock_level(seen(5.50, 5.40, 5.30), 1.2) == pytest.approx(0.90)
    assert bench.lock_level(seen(4.90, 4.80, 4.70), 1.2) == pytest.approx(0.30)


@pytest.mark.parametrize("probe", [seen(5.08, 5.15, 5.23), {bench.MID: 5.15 * GHZ},
                                   seen(5.23, float("nan"), 5.08)])
def test_upward_slope_or_missing_preset_fails(probe):
    with pytest.raises(bench.BenchError):
        bench.lock_level(probe, 1.2)
