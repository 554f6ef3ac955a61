# ----------------------------------------------------------------------------
# test_release.py    Release and reference placement of the loop benches
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tools import pll_deck, spicerun

NS = 1e-9
PS = 1e-12
PERIOD = pll_deck.PERIOD
RELEASE = pll_deck.T_RELEASE


def train(first, count=6):
    """Divided edges from first on, one period apart."""
    return first + PERIOD * np.arange(count)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("after", [0.25 * NS, 1.01 * NS])
def test_reference_goes_against_a_divided_edge_just_after_the_release(after):
    # projected from an edge three periods later, as the open run gives it
    edge = RELEASE + after + 3 * PERIOD
    reference = pll_deck.placement(edge, PERIOD, 50 * PS)
    assert reference == pytest.approx(RELEASE + after - 50 * PS, abs=0.01 * PS)


def test_a_divided_edge_just_before_the_release_is_not_seen():
    edge = RELEASE - 0.2 * NS
    reference = pll_deck.placement(edge, PERIOD, 50 * PS)
    assert reference == pytest.approx(edge + PERIOD - 50 * PS, abs=0.01 * PS)


def test_a_late_reference_goes_behind_its_edge():
    edge = RELEASE + 0.6 * NS
    reference = pll_deck.placement(edge - 5 * PERIOD, PERIOD, -40 * PS)
    assert reference == pytest.approx(edge + 40 * PS, abs=0.01 * PS)


def test_a_reference_before_the_enable_fails():
    with pytest.raises(spicerun.BenchError, match="too early"):
        pll_deck.placement(RELEASE + 70 * PS, PERIOD, 50 * PS)


def test_the_guard_moves_the_release_before_a_close_edge():
    edge = RELEASE + 0.25 * NS
    release = pll_deck.guarded_release(edge, PERIOD, 50 * PS)
    assert release < RELEASE
    assert pll_deck.first_seen(edge, PERIOD, release) == pytest.approx(edge, abs=0.01 * PS)
    reference = pll_deck.placement(edge, PERIOD, 50 * PS, release)
    assert reference - release >= pll_deck.RELEASE_GUARD


def test_the_guard_keeps_a_release_with_room():
    edge = RELEASE + 3 * NS
    assert pll_deck.guarded_release(edge, PERIOD, 50 * PS) == RELEASE


def test_worst_start_leaves_the_first_edge_alone():
    edge = RELEASE + 2 * NS
    release, reference = pll_deck.worst_placement(edge, PERIOD, 50 * PS)
    assert edge - release == pytest.approx(pll_deck.WORST_GAP, abs=0.01 * PS)
    assert reference == pytest.approx(edge + PERIOD - 50 * PS, abs=0.01 * PS)


def test_a_period_that_is_not_positive_fails():
    with pytest.raises(spicerun.BenchError):
        pll_deck.placement(RELEASE + 1 * NS, 0.0, 50 * PS)


# ----------------------------------------------------------------------------
# First error in the closed run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("after", [0.25 * NS, 1.01 * NS])
def test_first_error_of_a_reference_ahead(after):
    divided = train(RELEASE + after)
    reference = divided - 50 * PS
    assert pll_deck.first_error(reference, divided, RELEASE, PERIOD) == pytest.approx(50 * PS)


def test_first_error_takes_its_sign_from_the_order():
    divided = train(RELEASE + 1 * NS)
    late = pll_deck.first_error(divided + 40 * PS, divided, RELEASE, PERIOD)
    early = pll_deck.first_error(divided - 40 * PS, divided, RELEASE, PERIOD)
    assert late == pytest.approx(-40 * PS)
    assert early == pytest.approx(40 * PS)


def test_a_reference_before_the_release_does_not_count():
    # the PFD is in reset for the reference edge at 0.1 ns before the release
    divided = train(RELEASE + 0.25 * NS)
    reference = np.concatenate([[RELEASE - 0.1 * NS], divided[1:] - 50 * PS])
    with pytest.raises(spicerun.BenchError, match="no reference edge within half a period"):
        pll_deck.first_error(reference, divided, RELEASE, PERIOD)


def test_a_first_divided_edge_with_no_reference_fails():
    # the reference placed against the second divided edge, as the former
    # placement did for edges within 1 ns of the release
    divided = train(RELEASE + 0.25 * NS)
    reference = divided[1:] - 50 * PS
    with pytest.raises(spicerun.BenchError, match="start a cycle off"):
        pll_deck.first_error(reference, divided, RELEASE, PERIOD)


def test_a_missing_reference_fails():
    with pytest.raises(spicerun.BenchError):
        pll_deck.first_error(np.array([]), train(RELEASE + 1 * NS), RELEASE, PERIOD)


def test_no_divided_edge_after_the_release_fails():
    with pytest.raises(spicerun.BenchError, match="no divided edge"):
        pll_deck.first_error(train(RELEASE + 1 * NS), train(RELEASE - 7 * PERIOD, 3),
                             RELEASE, PERIOD)
