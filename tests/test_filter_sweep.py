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


# ----------------------------------------------------------------------------
# Pump placement and corner values
# ----------------------------------------------------------------------------

from model import loop as network  # noqa: E402


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
@pytest.mark.parametrize("bandwidth", [3.5e6, 5.5e6])
def test_placed_pump_gives_its_bandwidth(name, bandwidth):
    corner = filter_sweep.CORNERS[name]
    pump = filter_sweep.placed_pump(corner, 4.5e3, 120e-12, bandwidth)
    loop = filter_sweep.loop_at(corner, 4.5e3, 120e-12, pump)
    assert network.bandwidth(loop) == pytest.approx(bandwidth, rel=1e-6)
    assert loop.pump < 0


def test_wider_bandwidth_needs_more_pump():
    corner = filter_sweep.CORNERS["tt"]
    low = filter_sweep.placed_pump(corner, 4.5e3, 120e-12, 3.5e6)
    high = filter_sweep.placed_pump(corner, 4.5e3, 120e-12, 5.5e6)
    assert 1.4 < high / low < 1.8


def test_corner_scales_the_kit_parts():
    slow = filter_sweep.loop_at(filter_sweep.CORNERS["ss"], 4.5e3, 120e-12, 1e-3)
    fast = filter_sweep.loop_at(filter_sweep.CORNERS["ff"], 4.5e3, 120e-12, 1e-3)
    assert slow.r1 == pytest.approx(4.5e3 * 1.121)
    assert slow.c1 == pytest.approx(120e-12 * 1.100)
    assert fast.r1 < 4.5e3 < slow.r1
    assert slow.r1 * slow.c1 == pytest.approx(1.23 * 4.5e3 * 120e-12, rel=0.01)


def test_higher_r1_needs_less_pump():
    corner = filter_sweep.CORNERS["ss"]
    assert filter_sweep.placed_pump(corner, 6e3, 120e-12, 4.5e6) < \
        filter_sweep.placed_pump(corner, 3e3, 120e-12, 4.5e6)


@pytest.mark.parametrize("bandwidth", [0.1e6, 40e6, float("nan")])
def test_unreachable_bandwidth_fails(bandwidth):
    with pytest.raises(LoopError):
        filter_sweep.placed_pump(filter_sweep.CORNERS["tt"], 4.5e3, 120e-12, bandwidth)


def test_figures_of_a_settled_loop():
    ppm, margin, pump = filter_sweep.figures(filter_sweep.CORNERS["tt"], 4.5e3, 120e-12, 4.5e6)
    assert 0 <= ppm < 20
    assert 60 < margin < 70
    assert 0.5e-3 < pump < 1.0e-3


# ----------------------------------------------------------------------------
# Built filter against the netlist
# ----------------------------------------------------------------------------

import re  # noqa: E402
from pathlib import Path  # noqa: E402

LPF = (Path(__file__).resolve().parent.parent / "spice" / "lpf.sp").read_text()
SHEET = 256.7           # rppd, ohm per um of length at w = 1 um
CONTACTS = 73.0         # rppd, both heads at w = 1 um
CMIM = 1.5e-15          # F per um2
EDGE = 40e-18           # F per um of edge


def test_built_r1_matches_the_netlist():
    width, length = map(float, re.search(r"^xr1\s.*\sw=([\d.]+)u\s+l=([\d.]+)u", LPF, re.M).groups())
    assert width == 1.0
    assert SHEET * length + CONTACTS == pytest.approx(filter_sweep.R1, rel=0.01)


def test_built_c1_matches_the_netlist():
    plates = re.findall(r"^xc1\w*\s+zero\s+vss\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", LPF, re.M)
    total = sum(CMIM * float(w) * float(l) + EDGE * 2 * (float(w) + float(l)) for w, l in plates)
    assert total == pytest.approx(filter_sweep.C1, rel=0.01)


def test_code_from_the_pulsed_current():
    corner = filter_sweep.CORNERS["ss"]
    assert filter_sweep.code_for(corner, corner.pulsed * corner.unit * 13) == pytest.approx(5.0)
    tt = filter_sweep.CORNERS["tt"]
    assert filter_sweep.code_for(corner, 1e-3) > filter_sweep.code_for(tt, 1e-3)
