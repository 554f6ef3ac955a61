# ----------------------------------------------------------------------------
# test_frozen.py    Known-answer tests of the frozen-code verdict
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

from tools import qvco_search
from tools.measure import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "qvco_start", Path(__file__).resolve().parent.parent / "bench" / "qvco_start.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TARGET = 5.12e9


def running(frequencies, levels=(0.30, 0.60, 0.90), swing=0.4):
    """Points of a running core whose divider agrees with its tank."""
    return [(level, frequency, frequency, swing) for level, frequency in zip(levels, frequencies)]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_lock_on_upper_segment():
    oscillating, lock = bench.frozen_verdict(running([5.30e9, 5.20e9, 5.00e9]), TARGET)
    assert oscillating
    assert lock == pytest.approx(0.72, abs=1e-9)


def test_lock_on_lower_segment():
    oscillating, lock = bench.frozen_verdict(running([5.20e9, 5.08e9, 5.00e9]), TARGET)
    assert oscillating
    assert lock == pytest.approx(0.50, abs=1e-9)


def test_target_above_range():
    oscillating, lock = bench.frozen_verdict(running([5.10e9, 5.05e9, 5.00e9]), TARGET)
    assert oscillating
    assert math.isnan(lock)


def test_target_below_range():
    oscillating, lock = bench.frozen_verdict(running([5.40e9, 5.30e9, 5.20e9]), TARGET)
    assert oscillating
    assert math.isnan(lock)


def test_rising_tuning_is_outside():
    oscillating, lock = bench.frozen_verdict(running([5.00e9, 5.20e9, 5.30e9]), TARGET)
    assert oscillating
    assert math.isnan(lock)


def test_band_edges():
    scale = 160e6 * 32 / 1024
    edges = qvco_search.band_edges({2: 1040.0, 3: 1020.0, 4: 1006.0}, 3)
    assert edges[2] == pytest.approx(1030.0 * scale)
    assert edges[4] == pytest.approx(1013.0 * scale)


def test_band_edges_one_neighbour():
    edges = qvco_search.band_edges({6: 1010.0, 7: 996.0}, 7)
    assert list(edges) == [6]


def test_band_edges_missing_band():
    with pytest.raises(MeasureError):
        qvco_search.band_edges({2: 1040.0, 4: 1006.0}, 3)


# ----------------------------------------------------------------------------
# A core that stops
# ----------------------------------------------------------------------------

# a divider at half rate, a small swing, and no tank crossings
@pytest.mark.parametrize("index, point", [
    (2, (0.90, 5.00e9, 2.50e9, 0.4)),
    (0, (0.30, 5.30e9, 5.30e9, 0.02)),
    (1, (0.60, float("nan"), 0.0, 0.001)),
])
def test_stopped_core(index, point):
    points = running([5.30e9, 5.20e9, 5.00e9])
    points[index] = point
    oscillating, lock = bench.frozen_verdict(points, TARGET)
    assert not oscillating
    assert math.isnan(lock)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_no_points():
    with pytest.raises(MeasureError):
        bench.frozen_verdict([], TARGET)


def test_falling_levels():
    with pytest.raises(MeasureError):
        bench.frozen_verdict(running([5.30e9, 5.20e9, 5.00e9], levels=(0.90, 0.60, 0.30)), TARGET)


def test_garbled_point():
    with pytest.raises(MeasureError):
        bench.frozen_verdict([(0.30, "5.3 GHz", 5.3e9, 0.4), (0.60, 5.2e9, 5.2e9, 0.4)], TARGET)
