# ----------------------------------------------------------------------------
# test_pll_settle.py    Known-answer tests of the settling trend
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tools import measure
from tools.measure import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "pll_settle", Path(__file__).resolve().parent.parent / "bench" / "pll_settle.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 6.25e-9
PS = 1e-12


def edges(peaks_ps, cycles=20, start=2.5e-9):
    """Reference and divided edges whose windows of cycles edges peak at
    peaks_ps, the peak placed mid-window with alternating sign."""
    errors = []
    for number, peak in enumerate(peaks_ps):
        window = np.full(cycles, 0.25 * peak)
        window[cycles // 2] = peak if number % 2 == 0 else -peak
        errors.append(window)
    errors = np.concatenate(errors) * PS
    ref = start + PERIOD * np.arange(errors.size)
    return ref, ref + errors


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("peaks", [[50.0, 40.0, 30.0, 20.0, 10.0, 5.0],
                                   [5.0, 10.0, 20.0, 30.0, 40.0, 50.0],
                                   [12.0, 31.0, 7.0, 44.0, 18.0, 25.0]])
def test_trend_reads_each_window_oldest_first(peaks):
    ref, div = edges(peaks)
    assert bench.settling_trend(ref, div, 20, 6) == pytest.approx(peaks, abs=1e-6)


def test_trend_counts_back_from_the_last_edge():
    ref, div = edges([90.0, 60.0, 30.0, 15.0])
    assert bench.settling_trend(ref, div, 20, 2) == pytest.approx([30.0, 15.0], abs=1e-6)


def test_trend_ends_with_the_figure_of_the_run():
    ref, div = edges([33.0, 21.0, 14.0])
    trend = bench.settling_trend(ref, div, 20, 3)
    assert trend[-1] == pytest.approx(measure.peak_phase_error_ps(ref, div, 20), abs=1e-9)


def test_trend_reads_early_and_late_divided_edges_alike():
    ref, div = edges([24.0, 12.0])
    late = bench.settling_trend(ref, div, 20, 2)
    early = bench.settling_trend(ref, 2 * ref - div, 20, 2)
    assert late == pytest.approx([24.0, 12.0], abs=1e-6)
    assert early == pytest.approx(late, abs=1e-6)


def test_trend_drops_an_unpaired_last_reference_edge():
    ref, div = edges([40.0, 20.0])
    extra = np.append(ref, ref[-1] + PERIOD)
    assert bench.settling_trend(extra, div, 20, 2) == pytest.approx([40.0, 20.0], abs=1e-6)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_trend_needs_every_window():
    ref, div = edges([40.0, 20.0])
    with pytest.raises(MeasureError):
        bench.settling_trend(ref, div, 20, 3)


@pytest.mark.parametrize("windows", [0, -1, 2.0, True])
def test_trend_refuses_a_bad_window_count(windows):
    ref, div = edges([40.0, 20.0])
    with pytest.raises(MeasureError):
        bench.settling_trend(ref, div, 20, windows)


def test_trend_refuses_garbled_edges():
    ref, div = edges([40.0, 20.0])
    with pytest.raises(MeasureError):
        bench.settling_trend(ref, np.append(div[:-1], np.nan), 20, 2)
    with pytest.raises(MeasureError):
        bench.settling_trend(ref[::-1], div, 20, 2)
    with pytest.raises(MeasureError):
        bench.settling_trend(["a", "b"], div, 20, 1)
    with pytest.raises(MeasureError):
        bench.settling_trend([], div, 20, 1)
