#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vb_changeover.py    The QVCO's bias moved from the replica to its filter
# ----------------------------------------------------------------------------
#
# Once the loop is locked, hold rises and vb leaves the replica's node for
# the 20 kHz filter's. The two sit at the same voltage, so what moves the
# oscillator is the charge that the transmission gates leave on vb and on the
# filter capacitor. The bench runs the QVCO with its product loads and the
# bias block at the corner's codes, the filter's input held at vdd/2, twice on
# the same time points: once with hold rising at T_STEP and once with hold
# low throughout, since the free-running frequency still creeps at these
# times. It prints the settled steps of vb and of the frequency between the
# two runs, and vb's largest excursion just after the edge.

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import measure, pll_deck, spicerun  # noqa: E402

T_STEP = 40e-9
T_STOP = 64e-9
EDGE = 100e-12
BEFORE = (32e-9, 40e-9)        # the last 8 ns before the edge
AFTER = (48e-9, 64e-9)         # from 8 ns after it, past the switches' settling
KICK = (T_STEP, T_STEP + 2e-9)

WAVES = ["v(clk_i)", "v(xclock.vb)", "v(xclock.xbias.vr)", "v(xclock.xbias.vf)"]
NAMES = ["clk_i", "vb", "vr", "vf"]


def deck(setting, stepped):
    """clock_deck with hold driven, rising at T_STEP when stepped."""
    vdd = setting.vdd
    lines = pll_deck.clock_deck("vb_changeover", setting, f"{vdd / 2:.4f}", T_STOP, WAVES,
                                hold="hold")
    source = (f"vhold hold 0 pwl(0 0 {T_STEP:.4e} 0 {T_STEP + EDGE:.4e} {{vdd}})"
              if stepped else "vhold hold 0 0")
    at = lines.index(".control")
    return lines[:at] + [source] + lines[at:]


def figures(waves, vdd):
    t, clock = waves["clk_i"]
    _, vb = waves["vb"]
    before = measure.window_mean(t, vb, *BEFORE)
    return {"f_before": measure.frequency(t, clock, vdd / 2, *BEFORE),
            "f_after": measure.frequency(t, clock, vdd / 2, *AFTER),
            "vb_before": before,
            "vb_after": measure.window_mean(t, vb, *AFTER),
            "vb_kick": measure.peak_deviation(t, vb, before, *KICK),
            "vf_after": measure.window_mean(t, waves["vf"][1], *AFTER),
            "vr_after": measure.window_mean(t, waves["vr"][1], *AFTER)}


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    setting = pll_deck.Setting(corner, vdd)

    stepped, steady = spicerun.together([
        lambda: spicerun.run("stepped", deck(setting, True), NAMES),
        lambda: spicerun.run("steady", deck(setting, False), NAMES)])
    step = figures(stepped.waves, vdd)
    base = figures(steady.waves, vdd)

    # the steady run's own creep between the windows is taken out
    vb_step = (step["vb_after"] - step["vb_before"]) - (base["vb_after"] - base["vb_before"])
    f_step = step["f_after"] - base["f_after"]

    setting.announce("vb_changeover")
    print(f"vb_changeover_vb_mv = {1e3 * step['vb_before']:.2f}")
    print(f"vb_changeover_vb_step_mv = {1e3 * vb_step:.3f}")
    print(f"vb_changeover_vb_kick_mv = {1e3 * step['vb_kick']:.1f}")
    print(f"vb_changeover_vf_minus_vr_mv = {1e3 * (step['vf_after'] - step['vr_after']):.3f}")
    print(f"vb_changeover_f_ghz = {base['f_after'] / 1e9:.6f}")
    print(f"vb_changeover_f_step_ppm = {1e6 * f_step / base['f_after']:.1f}")
    print(f"vb_changeover_cpu_s = {stepped.seconds + steady.seconds:.0f}")


if __name__ == "__main__":
    spicerun.main(main)
