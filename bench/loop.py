#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    Whole transistor loop settling from a phase step
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import measure, pll_deck, spicerun  # noqa: E402

PHASE_STEP = 50e-12            # reference ahead of the first divided edge
CYCLES = 20

# The row judges the last 20 reference cycles, so the run goes on 41 cycles
# past the release. With 32 the linear network alone still held 26 ps there.
T_STOP = pll_deck.T_RELEASE + 41 * pll_deck.PERIOD


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    setting = pll_deck.Setting(corner, vdd)

    vctrl, kvco = pll_deck.preset(setting)
    vctrl, start, ref_delay = pll_deck.refine(setting, vctrl, kvco, PHASE_STEP)

    waves = ["v(ref)", "v(div_clk)", "v(vctrl)", "i(vsup)"]
    lines = pll_deck.loop_deck("loop", setting, start, ref_delay, True, T_STOP, waves)
    result = spicerun.run("loop", lines, ["ref", "div_clk", "vctrl", "isup"])

    t, ref = result.waves["ref"]
    _, div = result.waves["div_clk"]
    _, isup = result.waves["isup"]
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > pll_deck.T_RELEASE]
    div_edges = div_edges[div_edges > pll_deck.T_RELEASE - 1e-9]

    errors = measure.phase_errors(ref_edges, div_edges)
    phase = measure.peak_phase_error_ps(ref_edges, div_edges, CYCLES)
    freq = measure.freq_error_ppm(div_edges, pll_deck.F_TARGET, CYCLES, pll_deck.RATIO)
    power = measure.average_power(t, -isup, vdd * (t * 0 + 1),
                                  ref_edges[-1 - CYCLES], ref_edges[-1])

    print(f"loop_band = {setting.band}")
    print(f"loop_vb_code = {setting.vb}")
    print(f"loop_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"loop_vctrl_preset_v = {vctrl:.4f}")
    print(f"loop_step_ps = {errors[0] * 1e12:.1f}")
    print("loop_error_ps: " + " ".join(f"{1e12 * e:.1f}" for e in errors))
    print(f"phase_error_ps = {phase:.2f}")
    print(f"freq_error_ppm = {freq:.2f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"loop_steps = {result.steps}")
    print(f"loop_cpu_s = {result.seconds:.0f}")
    print(f"loop_ms_per_step = {1e3 * result.seconds / result.steps:.2f}")


if __name__ == "__main__":
    spicerun.main(main)
