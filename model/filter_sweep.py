#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# filter_sweep.py    Loop filter against the loop bench's frequency window
# ----------------------------------------------------------------------------

import itertools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop as network  # noqa: E402

# ----------------------------------------------------------------------------
# Figures of the loop bench (clean-clone CI run of 4a0388e, schematic)
# ----------------------------------------------------------------------------

R1 = 7500.0
C1 = 39.92e-12
C2 = 0.3211e-12 + 0.1738e-12            # filter C2 and the pump's output
R3 = 215.9
CORNERS = {                             # pump (A), local Kvco (Hz/V), C3 (F)
    "tt": (-356.2e-6, -314.3e6, 2.440e-12),
    "ss": (-267.0e-6, -229.5e6, 2.179e-12),
    "ff": (-452.9e-6, -327.9e6, 2.561e-12),
}

F_REF = 160e6
PERIOD = 1.0 / F_REF
STEP = 50e-12
CYCLES = 41                             # reference cycles after the release
WINDOW = 20                             # the row's last cycles

R1_SCALES = np.linspace(0.8, 1.2, 5)
C1_SCALES = (1.0, 1.5, 2.0, 3.0, 4.0, 6.0)
C2_SCALES = (0.3, 0.5, 0.75, 1.0)
PM_FLOOR = 50.0


def window_ppm(errors_ps, window=WINDOW, period=PERIOD):
    """Frequency error (ppm) from the phase-error drift over the last window cycles."""
    errors = np.asarray(errors_ps, dtype=float)
    if errors.ndim != 1 or errors.size < window + 1:
        raise network.LoopError(f"{errors.size} phase errors, at least {window + 1} needed")
    if not np.all(np.isfinite(errors)):
        raise network.LoopError("phase errors hold NaN or infinite values")
    drift = 1e-12 * (errors[-1] - errors[-1 - window])
    return abs(drift) / (window * period) * 1e6


def case(r1_scale, c1_scale, c2_scale):
    figures = []
    for pump, kvco, c3 in CORNERS.values():
        loop = network.Loop(r1=R1 * r1_scale, c1=C1 * c1_scale, c2=C2 * c2_scale, r3=R3,
                            c3=c3, pump=pump, kvco=kvco, f_ref=F_REF)
        errors = network.trajectory(loop, STEP, np.arange(CYCLES) * PERIOD)
        figures.append((window_ppm(errors), network.phase_margin(loop),
                        network.bandwidth(loop) / 1e6))
    return figures


def main():
    found = []
    for scales in itertools.product(R1_SCALES, C1_SCALES, C2_SCALES):
        figures = case(*scales)
        if min(margin for _, margin, _ in figures) >= PM_FLOOR:
            found.append((max(ppm for ppm, _, _ in figures), scales, figures))
    found.sort(key=lambda item: item[0])

    print(f"{len(found)} of {len(R1_SCALES) * len(C1_SCALES) * len(C2_SCALES)} filters "
          f"keep {PM_FLOOR:.0f} deg at tt, ss and ff")
    print("worst_ppm  R1   C1   C2    " + "   ".join(f"{name}: ppm pm bw" for name in CORNERS))
    for worst, (r1, c1, c2), figures in found[:10]:
        cells = "   ".join(f"{ppm:5.1f} {margin:4.1f} {bw:4.2f}" for ppm, margin, bw in figures)
        print(f"{worst:8.1f}  {r1:4.2f} {c1:4.1f} {c2:4.2f}  {cells}")
    print(f"filter_sweep_best_worst_ppm = {found[0][0]:.1f}" if found else "no filter keeps the margin")


if __name__ == "__main__":
    main()
