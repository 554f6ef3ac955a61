#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# hold_loop.py    hold rising in the settled transistor loop
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import measure, pll_deck, spicerun  # noqa: E402

PHASE_STEP = 50e-12            # as the loop bench
SETTLE = 40                    # reference cycles from the release to hold
AFTER = 24                     # reference cycles after hold
WINDOW = 8                     # last reference cycles, for the new level
EDGE = 100e-12

WAVES = ["v(ref)", "v(div_clk)", "v(vctrl)", "v(xpll.xclock.vb)"]
NAMES = ["ref", "div_clk", "vctrl", "vb"]


def times(release):
    """Hold's rising edge and the end of the run."""
    t_hold = release + SETTLE * pll_deck.PERIOD
    return t_hold, t_hold + AFTER * pll_deck.PERIOD


def deck(setting, start, ref_delay, release, stepped):
    """The whole loop with hold rising after SETTLE cycles, or held low when not stepped."""
    t_hold, t_stop = times(release)
    lines = pll_deck.loop_deck("hold_loop", setting, start, ref_delay, release, t_stop, WAVES,
                               hold="hold")
    source = (f"vhold hold 0 pwl(0 0 {t_hold:.4e} 0 {t_hold + EDGE:.4e} {{vdd}})"
              if stepped else "vhold hold 0 0")
    at = lines.index(".control")
    return lines[:at] + [".options klu", source] + lines[at:]


def edges(waves, vdd, release):
    t, ref = waves["ref"]
    _, div = waves["div_clk"]
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    pll_deck.first_error(ref_edges, div_edges, release, pll_deck.PERIOD)
    return ref_edges[ref_edges > release], div_edges[div_edges > release - 1e-9]


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    setting = pll_deck.Setting(corner, vdd)

    vctrl, _ = pll_deck.preset(setting, "hold_loop")
    _, start, release, ref_delay = pll_deck.refine(setting, vctrl, PHASE_STEP)
    t_hold, t_stop = times(release)

    # Both runs take the same preset and reference, so their difference is
    # the change-over alone and the loop's own slow tail drops out.
    stepped, steady = spicerun.together([
        lambda: spicerun.run("hold_loop", deck(setting, start, ref_delay, release, True), NAMES),
        lambda: spicerun.run("hold_low", deck(setting, start, ref_delay, release, False), NAMES)])
    ref_edges, div_edges = edges(stepped.waves, vdd, release)
    base_ref, base_div = edges(steady.waves, vdd, release)

    # the settled loop ahead of hold, as the loop bench judges it
    settled = ref_edges[ref_edges < t_hold]
    settled_phase = measure.peak_phase_error_ps(settled, div_edges, 20)

    window = (t_stop - WINDOW * pll_deck.PERIOD, t_stop)
    t, control = stepped.waves["vctrl"]
    base_t, base_control = steady.waves["vctrl"]
    phase = measure.changeover_phase_ps(ref_edges, div_edges, base_ref, base_div, t_hold)
    period = measure.changeover_period_ppm(div_edges, base_div, t_hold)
    step = measure.held_step_ppm(t, control, base_t, base_control, kvco, pll_deck.F_TARGET,
                                 window)
    vb_shift = (measure.window_mean(*stepped.waves["vb"], *window)
                - measure.window_mean(*steady.waves["vb"], *window))
    vctrl_shift = (measure.window_mean(t, control, *window)
                   - measure.window_mean(base_t, base_control, *window))

    print(f"hold_loop_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"hold_loop_settled_phase_ps = {settled_phase:.2f}")
    print(f"hold_loop_vb_shift_mv = {1e3 * vb_shift:.3f}")
    print(f"hold_loop_vctrl_shift_mv = {1e3 * vctrl_shift:.3f}")
    print(f"hold_loop_phase_excursion_ps = {phase:.2f}")
    print(f"hold_loop_period_excursion_ppm = {period:.1f}")
    print(f"hold_loop_freq_step_ppm = {step:.1f}")
    print(f"hold_loop_steps = {stepped.steps}")
    for name, seconds in sorted(spicerun.CPU.items()):
        print(f"cpu {name} {seconds:.0f} s")
    print(f"hold_loop_cpu_s = {sum(spicerun.CPU.values()):.0f}")


if __name__ == "__main__":
    spicerun.main(main)
