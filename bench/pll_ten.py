#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pll_ten.py    Ten reference cycles on transistors, started in lock
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import measure, pll_deck, spicerun, ten_run  # noqa: E402

CYCLES = 10
T_STOP = ten_run.T_RELEASE + (CYCLES + 0.5) * pll_deck.PERIOD


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if "SIGNOFF_LEAD_PS" not in os.environ:
        raise spicerun.BenchError("the run needs a reference lead (SIGNOFF_LEAD_PS)")
    lead = float(os.environ["SIGNOFF_LEAD_PS"]) * 1e-12
    if lead == 0:
        raise spicerun.BenchError("a lead of 0 ps gives no correction to judge")
    setting = pll_deck.Setting(corner, vdd)

    vectors = ["v(ref)", "v(div_clk)", "v(clk_i)", "v(vctrl)"]
    names = ["ref", "div_clk", "clk_i", "vctrl"]
    held = ten_run.locked_run(setting, lead, T_STOP, vectors, names)
    waves, kvco = held.waves, held.kvco

    t, ref = waves["ref"]
    _, div = waves["div_clk"]
    _, clock = waves["clk_i"]
    _, control = waves["vctrl"]
    if t[-1] < T_STOP * (1 - 1e-6):
        raise spicerun.BenchError(f"the run ended at {t[-1]:.4e} s, before {T_STOP:.4e} s")
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    first = pll_deck.first_error(ref_edges, div_edges, held.release, pll_deck.PERIOD)
    ref_edges = ref_edges[ref_edges > held.release]
    div_edges = div_edges[div_edges > held.release - 1e-9]
    if ref_edges.size < CYCLES:
        raise spicerun.BenchError(f"{ref_edges.size} reference edges after the release")

    # oscillator cycles in every divided-clock period that the run spans
    osc_edges = measure.crossings(t, clock, vdd / 2, "rise")
    spanned = div_edges[(div_edges >= osc_edges[0]) & (div_edges <= osc_edges[-1])]
    counts = measure.cycles_per_period(osc_edges, spanned)
    ratio = counts[np.argmax(np.abs(counts - pll_deck.RATIO))]

    # vctrl over the last reference cycle against the release
    at_release = float(np.interp(held.release, t, control))
    end = t >= ref_edges[CYCLES - 1]
    moved = float(control[end].mean()) - at_release
    right = measure.correction_sign_right(lead, moved, kvco)

    errors = measure.phase_errors(ref_edges[:CYCLES], div_edges)
    setting.announce("pll_ten")
    print(f"pll_ten_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"pll_ten_lock_v = {held.lock:.4f}")
    print(f"pll_ten_vctrl_moved_mv = {1e3 * moved:.2f}")
    print(f"pll_ten_release_ns = {1e9 * held.release:.3f}")
    print(f"pll_ten_first_error_ps = {1e12 * first:.1f}")
    print(f"pll_ten_last_error_ps = {1e12 * errors[-1]:.1f}")
    print(f"pll_ten_periods = {counts.size}")
    print(f"pll_ten_steps = {held.steps}")
    print(f"div_ratio = {ratio}")
    print(f"sign_right = {right}")
    print(f"pll_ten_cpu_s = {held.seconds:.0f}")


if __name__ == "__main__":
    spicerun.main(main)
