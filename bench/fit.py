#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit.py    QVCO and divider fits for the logic bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import gain_table, measure, spicerun  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CORNERS = ("tt", "ss", "ff")
PRESETS = tuple(zip(("low", "mid", "high"), gain_table.TAPS))
MARGIN = 3

# Trap at 40 steps a cycle of the 5.12 GHz output, as in the loop bench.
MAX_STEP = 1.0 / (5.12e9 * 40)

# Band runs hold each preset tap for 2.6 ns, the first one after the kick.
BAND_STOP = 8.4e-9
BAND_STEPS = (3.2e-9, 5.8e-9)
BAND_WINDOWS = ((1.8e-9, 3.2e-9), (4.4e-9, 5.8e-9), (7.0e-9, 8.4e-9))

# After the kick the swing falls for about 2 ns and then settles. A core below
# its start code keeps falling, so the swing at the end must stay above a floor
# and within 10% of the swing 5 ns earlier.
START_STOP = 16e-9
START_EARLY = (8e-9, 11e-9)
START_LATE = (13e-9, 16e-9)
START_SWING = 0.15
START_HOLD = 0.9

# The divided clock is counted itself, since the converter behind a still
# core swings only part of the supply and the TSPC stages may not follow it.
FREE_STOP = 16e-9
FREE_WINDOW = (2e-9, 16e-9)

BLOCKS = ["qvco_core", "coil", "qvco", "div2_cml", "buf_c2c", "div16_tspc",
          "bias", "clockgen"]
WAVES = ["v(xclock.ip)", "v(xclock.in)", "v(div_clk)"]
NAMES = ["ip", "in", "div_clk"]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(title, band, code, control, kick, vdd, t_stop):
    """Bias, QVCO, both dividers and the four loaded buffers of clockgen."""
    lines = spicerun.head(title, BLOCKS)
    lines += ["vsup vdd 0 {vdd}", "vosc osc_en 0 {vdd}"]
    lines += spicerun.code_sources("band", band, 3)
    lines += spicerun.code_sources("vb", code, 3)
    lines.append(f"vctl vctrl 0 {control}")
    lines.append("xclock vdd 0 osc_en band0 band1 band2 vb0 vb1 vb2 vctrl "
                 "clk_i clk_q clk_ib clk_qb div_clk iref clockgen")
    for name in ["i", "q", "ib", "qb"]:
        lines.append(f"xff_{name} ff_{name} clk_{name} vdd vdd vdd 0 sg13g2_dfrbpq_1")

    # Without the kick the symmetric tanks stay at their operating point.
    if kick:
        lines.append(f".ic v(xclock.ip)={vdd - 0.1:.3f} v(xclock.in)={vdd:.3f} "
                     f"v(xclock.qp)={vdd:.3f} v(xclock.qn)={vdd - 0.05:.3f}")
    lines += spicerun.transient(MAX_STEP, t_stop, WAVES)
    return lines


def preset_control(vdd):
    taps = [fraction * vdd for _, fraction in PRESETS]
    points = [(0.0, taps[0])]
    for step, tap_before, tap_after in zip(BAND_STEPS, taps, taps[1:]):
        points += [(step, tap_before), (step + 100e-12, tap_after)]
    return "pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in points) + ")"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def swing(result, t_from, t_to):
    t, ip = result.waves["ip"]
    _, inn = result.waves["in"]
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 2:
        raise spicerun.BenchError(f"empty window from {t_from} to {t_to}")
    diff = ip[inside] - inn[inside]
    return float(diff.max() - diff.min()) / 2


def started(early, late):
    return late > START_SWING and late > START_HOLD * early


def divided_frequency(t, div, vdd):
    """Divider input frequency from the divided clock, zero when it stands."""
    inside = (t >= FREE_WINDOW[0]) & (t <= FREE_WINDOW[1])
    edges = measure.crossings(t[inside], div[inside], vdd / 2, "rise")
    if edges.size < 3:
        return 0.0
    return 32 * (edges.size - 1) / (edges[-1] - edges[0])


def start_code(vdd, log):
    """Lowest bias code at which the core keeps running at band 7, mid tap."""
    for code in range(8):
        result = spicerun.run(f"start_c{code}", deck("fit start", 7, code, f"{0.5 * vdd:.4f}",
                                                     True, vdd, START_STOP), NAMES)
        log.append(result)
        early = swing(result, *START_EARLY)
        late = swing(result, *START_LATE)
        print(f"fit_start_swing_c{code}_v = {late:.4f}")
        print(f"fit_start_hold_c{code} = {late / early:.3f}")
        if started(early, late):
            return code
    return 8


def free_run(vdd, log):
    """Divider input frequency that the logic sees with the core still."""
    result = spicerun.run("free", deck("fit free", 7, 0, f"{0.5 * vdd:.4f}", False, vdd,
                                       FREE_STOP), NAMES)
    log.append(result)
    print(f"fit_free_core_swing_v = {swing(result, *FREE_WINDOW):.4f}")
    return divided_frequency(*result.waves["div_clk"], vdd)


def bands(code, vdd, log):
    table = np.zeros((8, len(PRESETS)))
    for band in range(8):
        result = spicerun.run(f"band{band}", deck("fit band", band, code, preset_control(vdd),
                                                  True, vdd, BAND_STOP), NAMES)
        log.append(result)
        t, ip = result.waves["ip"]
        _, inn = result.waves["in"]
        for k, window in enumerate(BAND_WINDOWS):
            table[band, k] = measure.frequency(t, ip - inn, 0.0, *window)
    return table


# ----------------------------------------------------------------------------
# Generated file
# ----------------------------------------------------------------------------

def write_fit(path, corner, start, free, table):
    index = CORNERS.index(corner)
    rule = "// " + "-" * 76
    lines = [rule,
             f"// qvco_fit_{corner}.svh    Generated by make fit (bench/fit.py), do not edit",
             rule,
             f"fit_start_code[{index}]  = {start};",
             f"fit_free_mhz[{index}]    = {free};"]
    for band in range(8):
        for k, value in enumerate(table[band]):
            lines.append(f"fit_band_mhz[{index}][{band}][{k}] = {int(value)};")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in CORNERS:
        raise spicerun.BenchError(f"no fit slot for corner {corner}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = []

    start = start_code(vdd, log)
    if start > 7:
        raise spicerun.BenchError("the core starts at no bias code at band 7")
    free = round(free_run(vdd, log) / 1e6)
    code = min(start + MARGIN, 7)
    table = np.rint(bands(code, vdd, log) / 1e6)

    # outputs
    print(f"fit_start_code = {start}")
    print(f"fit_bias_code = {code}")
    print(f"fit_free_mhz = {free}")
    for band in range(8):
        for k, (name, _) in enumerate(PRESETS):
            print(f"fit_b{band}_{name}_mhz = {int(table[band, k])}")
    steps = sum(result.steps for result in log)
    seconds = sum(result.seconds for result in log)
    print(f"fit_steps = {steps}")
    print(f"fit_cpu_s = {seconds:.0f}")

    write_fit(Path(os.environ["SIGNOFF_DIR"]) / f"qvco_fit_{corner}.svh", corner, start,
              free, table)


if __name__ == "__main__":
    spicerun.main(main)
