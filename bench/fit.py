#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit.py    QVCO fits and calibration codes from transistor runs
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import calibration, measure, qvco_search, spicerun  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CORNERS = ("tt", "ss", "ff")
PRESETS = ((calibration.PRESET_LOW, "low"), (calibration.PRESET_MID, "mid"),
           (calibration.PRESET_HIGH, "high"))

# One run for each band and preset, each from its own operating point with
# the preset held through the ladder and its switches. A band stepped inside
# a run upsets the gate bias for some ns, while a kicked start reaches its
# swing within 3 ns.
BAND_STOP = 4.5e-9
BAND_WINDOW = (3.0e-9, 4.5e-9)

# The start-up charge of the varactors lifts vctrl some mV off its tap, and
# it bleeds away over tens of ns. Each band's three points are therefore
# taken at their mean vctrl and carried to the taps on the parabola through
# them.
CARRY_LIMIT = 0.03

# The divided clock is counted itself, since the converter behind a still
# core swings only part of the supply and the TSPC stages may not follow it.
FREE_STOP = 16e-9
FREE_WINDOW = (2e-9, 16e-9)

WAVES = ["v(xclock.ip)", "v(xclock.in)", "v(vctrl)", "v(div_clk)"]
NAMES = ["ip", "in", "vctrl", "div_clk"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck(title, band, code, preset, vdd, t_stop, kicked=True):
    lines = qvco_search.head(title)
    lines += spicerun.code_sources("band", band, 3)
    lines += spicerun.code_sources("vb", code, 3)
    lines += qvco_search.product(vdd, preset=preset)

    # Without a kick the symmetric tanks and dividers stay at their operating point.
    if kicked:
        lines += qvco_search.kicks(True, vdd)
    lines += spicerun.transient(qvco_search.MAX_STEP, t_stop, WAVES)
    return lines


def divided_frequency(t, div, vdd):
    """Divider input frequency from the divided clock, zero when it stands."""
    inside = (t >= FREE_WINDOW[0]) & (t <= FREE_WINDOW[1])
    edges = measure.crossings(t[inside], div[inside], vdd / 2, "rise")
    if edges.size < 3:
        return 0.0
    return calibration.RATIO * (edges.size - 1) / (edges[-1] - edges[0])


def free_run(vdd):
    """Divider input frequency that the logic sees with the core still."""
    result = spicerun.run_stepped("free", deck("fit free", 7, 0, calibration.PRESET_MID, vdd,
                                               FREE_STOP, kicked=False), NAMES)
    print(f"fit_free_core_swing_v = {qvco_search.swing(result, FREE_WINDOW):.4f}")
    return divided_frequency(*result.waves["div_clk"], vdd), result.seconds


def band_point(band, code, preset, vdd):
    """Mean vctrl and frequency of one band at one preset."""
    result = spicerun.run_stepped(f"band{band}_p{preset}",
                                  deck("fit band", band, code, preset, vdd, BAND_STOP), NAMES)
    t, positive = result.waves["ip"]
    _, negative = result.waves["in"]
    _, control = result.waves["vctrl"]
    inside = (t >= BAND_WINDOW[0]) & (t <= BAND_WINDOW[1])
    level = float(np.trapezoid(control[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    frequency = measure.frequency(t, positive - negative, 0.0, *BAND_WINDOW)
    return level, frequency, result.seconds


def at_taps(levels, freqs, taps):
    """Frequencies at the taps from the parabola through three measured points."""
    levels = np.asarray(levels, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    taps = np.asarray(taps, dtype=float)
    if levels.shape != (3,) or freqs.shape != (3,) or taps.shape != (3,):
        raise measure.MeasureError("three levels, frequencies and taps are needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(freqs)) and np.all(np.isfinite(taps))):
        raise measure.MeasureError("levels, frequencies and taps must be finite")
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasureError(f"vctrl levels {levels} do not rise with the preset")
    moved = np.max(np.abs(levels - taps))
    if moved > CARRY_LIMIT:
        raise measure.MeasureError(f"vctrl sat {1e3 * moved:.1f} mV off its tap")
    return np.polyval(np.polyfit(levels, freqs, 2), taps)


def band_table(code, vdd):
    """Frequency of every band at the three taps, and the CPU time."""
    taps = [calibration.TAPS[preset - 1] * vdd for preset, _ in PRESETS]
    table = np.zeros((8, 3))
    cpu = 0.0

    # The fit runs before the sign-off, so its 24 runs go two at a time.
    runs = spicerun.together([lambda band=band, preset=preset: band_point(band, code, preset, vdd)
                              for band in range(8) for preset, _ in PRESETS])
    for band in range(8):
        points = runs[3 * band:3 * band + 3]
        cpu += sum(seconds for _, _, seconds in points)
        levels = [level for level, _, _ in points]
        table[band] = at_taps(levels, [f for _, f, _ in points], taps)
        print(f"fit band {band}: " + ", ".join(
            f"{f / 1e6:.2f} MHz at {1e3 * (level - tap):+.1f} mV off the {name} tap"
            for (level, f, _), tap, (_, name) in zip(points, taps, PRESETS)))
    return table, cpu


# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------

def write_fit(path, corner, start, free, table):
    index = CORNERS.index(corner)
    rule = "// " + "-" * 76
    lines = [rule,
             f"// qvco_fit_{corner}.svh    Generated by make fit (bench/fit.py), do not edit",
             rule,
             f"fit_start_code[{index}]  = {start};",
             f"fit_free_mhz[{index}]    = {free:.2f};"]
    for band in range(8):
        for k, value in enumerate(table[band]):
            lines.append(f"fit_band_mhz[{index}][{band}][{k}] = {value:.2f};")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in CORNERS:
        raise spicerun.BenchError(f"no fit slot for corner {corner}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    cpu = {}

    start, cpu["search"] = qvco_search.bias_search(vdd)
    code = calibration.trim(start)
    free, cpu["free"] = free_run(vdd)
    table, cpu["bands"] = band_table(code, vdd)

    # The codes come from the table as the logic bench reads it.
    free = round(free / 1e6, 2)
    table = np.round(table / 1e6, 2)
    try:
        codes = calibration.choose(corner, start, (table * 1e6).tolist())
    except calibration.CodesError as error:
        raise spicerun.BenchError(f"the logic's rules leave no codes: {error}") from None

    # outputs
    calibration.announce("fit", start=codes.start, bias=codes.bias, band=codes.band,
                         pump=codes.pump)
    print(f"fit_free_mhz = {free:.2f}")
    for band in range(8):
        for k, (_, name) in enumerate(PRESETS):
            print(f"fit_b{band}_{name}_mhz = {table[band, k]:.2f}")
    for name, seconds in cpu.items():
        print(f"fit_cpu_{name}_s = {seconds:.0f}")
    print(f"fit_cpu_s = {sum(cpu.values()):.0f}")

    folder = Path(os.environ["SIGNOFF_DIR"])
    write_fit(folder / f"qvco_fit_{corner}.svh", corner, start, free, table)
    (folder / f"codes_{corner}.toml").write_text(calibration.text(codes))


if __name__ == "__main__":
    spicerun.main(main)
