#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_tune.py    End bands of the drawn core
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import qvco_tune  # noqa: E402
from tools import calibration, measure, spicerun  # noqa: E402

F_LOW = 5.00e9
F_HIGH = 5.20e9

# The frequency falls as vctrl rises, so the top of band 0 lies at the
# bottom of the control range and the bottom of band 7 at its top.
ENDS = [("top", 0, "low"), ("bottom", 7, "high")]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    trim = calibration.codes(corner).bias
    calibration.announce("core_tune", bias=trim)
    held = {"low": qvco_tune.CTRL_LOW, "high": vdd - qvco_tune.CTRL_LOW}
    window = qvco_tune.WINDOWS[0]

    found = {}
    cpu = 0.0
    for end, band, side in ENDS:
        t, v, result = qvco_tune.oscillate(f"band{band}_{side}", band, trim, vdd, qvco_tune.HELD_RUN,
                                           qvco_tune.control_source(vdd, held[side]))
        cpu += result.seconds
        diff = v["xclock.ip"] - v["xclock.in"]
        found[end] = measure.frequency(t, diff, 0.0, *window)
        print(f"band {band} at vctrl {held[side]:.3f} V: {found[end] / 1e9:.4f} GHz, "
              f"{result.steps} steps, {result.seconds:.0f} CPU s")

    if found["top"] <= found["bottom"]:
        raise spicerun.BenchError(f"band 0 at {found['top'] / 1e9:.4f} GHz lies under band 7 "
                                  f"at {found['bottom'] / 1e9:.4f} GHz")
    figures = {"f_max_ghz": found["top"] / 1e9,
               "f_min_ghz": found["bottom"] / 1e9,
               "cover_margin_mhz": min(F_LOW - found["bottom"], found["top"] - F_HIGH) / 1e6,
               "core_tune_cpu_s": cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    spicerun.main(main)
