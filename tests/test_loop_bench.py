# ----------------------------------------------------------------------------
# test_loop_bench.py    Deck handling of the whole-loop bench
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from tools import spicerun

SPEC = importlib.util.spec_from_file_location(
    "loop_bench", Path(__file__).resolve().parent.parent / "bench" / "loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_klu_goes_before_the_control_block():
    lines = ["title", "r1 a 0 1"] + spicerun.transient(1e-12, 1e-9, ["v(a)"])
    changed = bench.with_klu(lines)
    assert changed.count(".options klu") == 1
    assert changed.index(".options klu") == changed.index(".control") - 1
    assert [line for line in changed if line != ".options klu"] == lines


def test_klu_needs_a_control_block():
    with pytest.raises(spicerun.BenchError):
        bench.with_klu(["title", "r1 a 0 1", ".end"])


def test_closed_run_covers_the_window():
    assert bench.RUN_CYCLES >= 47
    assert bench.WORST_CYCLES > bench.RUN_CYCLES
