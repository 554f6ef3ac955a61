# ----------------------------------------------------------------------------
# test_ten_run.py    Lock voltage, divided edges and the held ngspice run
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from tools import measure, pll_deck, spicerun, ten_run

GHZ = 1e9
NS = 1e-9
CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Frequency at the release
# ----------------------------------------------------------------------------

def chirp(rate):
    t = np.arange(0, 19 * NS, 1e-12)
    phase = pll_deck.F_TARGET * t + 0.5 * rate * t ** 2
    return t, np.sin(2 * np.pi * phase)


@pytest.mark.parametrize("rate", [2e14, -2e14, 0.0])
def test_frequency_is_carried_to_the_release(rate):
    t, v = chirp(rate)
    f = ten_run.frequency_at(t, v, 0.0, (14.5 * NS, 18.5 * NS), 20 * NS)
    assert f == pytest.approx(pll_deck.F_TARGET + rate * 20 * NS, abs=20e3)


def test_frequency_outside_the_data_fails():
    t, v = chirp(0.0)
    with pytest.raises(measure.MeasureError):
        ten_run.frequency_at(t, v, 0.0, (18 * NS, 22 * NS), 23 * NS)


# ----------------------------------------------------------------------------
# Divided edge after a frequency change
# ----------------------------------------------------------------------------

def test_edge_at_a_steady_frequency():
    edges = [1.0 * NS, 7.25 * NS]
    edge = ten_run.next_edge(edges, 10 * NS, pll_deck.F_TARGET, pll_deck.F_TARGET, 21 * NS)
    assert edge == pytest.approx(26.0 * NS, abs=1e-15)


def test_edge_after_a_step_up():
    f_before, f_after = pll_deck.F_TARGET, 1.01 * pll_deck.F_TARGET
    edge = ten_run.next_edge([1.0 * NS, 7.25 * NS], 10 * NS, f_before, f_after, 21 * NS)
    cycles = 32 - 2.75 * NS * f_before
    expected = 10 * NS + cycles / f_after + 2 * 32 / f_after
    assert edge == pytest.approx(expected, abs=1e-15)

    swapped = ten_run.next_edge([1.0 * NS, 7.25 * NS], 10 * NS, f_after, f_before, 21 * NS)
    assert abs(swapped - edge) > 0.1e-12


@pytest.mark.parametrize("edges, t_change, not_before", [
    ([], 10 * NS, 21 * NS),                    # no edge before the change
    ([11 * NS], 10 * NS, 21 * NS),             # only later edges
    ([1.0 * NS], 10 * NS, 21 * NS),            # an edge was missed
    ([7.25 * NS], 22 * NS, 21 * NS),           # change after the edge sought
])
def test_edge_refuses_bad_input(edges, t_change, not_before):
    with pytest.raises(spicerun.BenchError):
        ten_run.next_edge(edges, t_change, pll_deck.F_TARGET, pll_deck.F_TARGET, not_before)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_holds_both_filter_nodes_until_the_release(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", CASES / "qvco_core_stub.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))

    lines = ten_run.deck(pll_deck.Setting("tt", 1.2), 0.65)
    text = "\n".join(lines)
    assert "shold_in   xpll.cpout     hold gate 0 hold_switch" in lines
    assert "shold_zero xpll.xlpf.zero hold gate 0 hold_switch" in lines
    assert f"pwl(0 {{vdd}} {ten_run.T_RELEASE:.4e} {{vdd}} " in text
    assert f"pwl(0 0 {ten_run.T_RELEASE:.4e} 0 " in text
    assert "vhold hold 0 0.65000" in lines
    assert lines[-1] == ".end" and ".control" not in text


def test_reference_is_low_when_it_is_moved():
    phase = (ten_run.LOCK_WINDOW[1] - ten_run.REF_START) % pll_deck.PERIOD
    assert pll_deck.PERIOD / 2 + 0.5 * NS < phase < pll_deck.PERIOD - 0.5 * NS
    assert ten_run.LOCK_WINDOW[1] < ten_run.T_RELEASE - 1 * NS


# ----------------------------------------------------------------------------
# Interactive run
# ----------------------------------------------------------------------------

RC_DECK = ["rc test",
           "vp a 0 pulse(0 1 0 40p 40p 3n 6.25n)",
           "r1 a b 100",
           "c1 b 0 10f",
           "vh h 0 0.3",
           "r2 h c 1k",
           "c2 c 0 1p",
           ".end"]


@pytest.fixture
def folder(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_session_stops_alters_and_resumes(folder):
    session = ten_run.Session("rc", RC_DECK, 30 * NS, ["v(a)", "v(c)"])
    try:
        session.run_to(5 * NS)
        session.alter(["alter vh dc = 0.7",
                       "alter @vp[pulse] = [ 0 1 9.1e-09 4e-11 4e-11 3e-9 6.25e-09 ]"])
        session.finish()
        t, c = session.waves("w.txt", ["v(c)"], ["c"])["c"]
        _, a = session.waves("a.txt", ["v(a)"], ["a"])["a"]
    finally:
        session.close()

    assert t[-1] == pytest.approx(30 * NS)
    assert np.interp(4.9 * NS, t, c) == pytest.approx(0.3, abs=1e-3)
    assert np.interp(29 * NS, t, c) == pytest.approx(0.7, abs=1e-3)
    rises = t[1:][(a[:-1] < 0.5) & (a[1:] >= 0.5)]
    assert rises[rises > 5 * NS][0] == pytest.approx(9.12 * NS, abs=0.02 * NS)
    assert session.steps() > 0
    assert (folder / "rc" / "commands.txt").read_text().count("resume") == 1
    assert session.seconds is not None and session.seconds >= 0
    assert spicerun.CPU["rc"] == session.seconds


def test_session_fails_on_a_broken_deck(folder):
    broken = RC_DECK[:-1] + ["m1 b a 0 0 nokit_nmos w=1u l=1u", ".end"]
    session = ten_run.Session("broken", broken, 30 * NS, ["v(a)"])
    try:
        with pytest.raises(spicerun.BenchError):
            session.run_to(5 * NS)
            session.finish()
    finally:
        session.close()


def test_session_without_steps_fails(folder):
    session = ten_run.Session("idle", RC_DECK, 30 * NS, ["v(a)"])
    session.close()
    with pytest.raises(spicerun.BenchError):
        session.steps()
