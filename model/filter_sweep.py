#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# filter_sweep.py    Loop filter and pump against the frequency window
# ----------------------------------------------------------------------------

import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop as network  # noqa: E402

# ----------------------------------------------------------------------------
# Figures of the loop bench at 5.12 GHz and of its block runs
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Corner:
    kvco: float          # local slope at the lock point, Hz/V
    c3: float            # varactors and the filter's own load on vctrl, F
    pulsed: float        # pump current under pulses over its static current
    unit: float          # static pump unit, A
    resistor: float      # rppd against tt, from bench model's filter fits
    capacitor: float     # cap_cmim against tt


CORNERS = {
    "tt": Corner(-314.2e6, 2.440e-12, 0.70, 72.0e-6, 1.000, 1.000),
    "ss": Corner(-229.5e6, 2.179e-12, 0.67, 56.5e-6, 1.121, 1.100),
    "ff": Corner(-327.8e6, 2.561e-12, 0.69, 91.4e-6, 0.893, 0.899),
}

# Filter as built at tt (lpf.sp), and the pump's output capacitance
R1 = 4.5e3
C1 = 120e-12
C2 = 0.36e-12
C_PUMP = 0.26e-12
R3 = 216.0

F_REF = 160e6
PERIOD = 1.0 / F_REF
STEP = 50e-12
CYCLES = 41                             # reference cycles after the release
WINDOW = 20                             # the row's last cycles
BANDWIDTH = 4.5e6                       # the gain set's aim

R1_VALUES = (3.5e3, 4.0e3, 4.5e3, 5.0e3, 5.5e3, 6.5e3, 7.5e3)
C1_UNITS = (5, 8, 10, 12, 13, 15, 16, 18)  # 8 pF cmim units
C1_UNIT = 8e-12
BANDWIDTHS = (3.5e6, 4.0e6, 4.5e6, 5.0e6, 5.5e6)
PM_FLOOR = 60.0
PPM_AIM = 12.0                          # the transistor loop drifted 1.37 times the model


# ----------------------------------------------------------------------------
# Window error
# ----------------------------------------------------------------------------

def window_ppm(errors_ps, window=WINDOW, period=PERIOD):
    """Frequency error (ppm) from the phase-error drift over the last window cycles."""
    errors = np.asarray(errors_ps, dtype=float)
    if errors.ndim != 1 or errors.size < window + 1:
        raise network.LoopError(f"{errors.size} phase errors, at least {window + 1} needed")
    if not np.all(np.isfinite(errors)):
        raise network.LoopError("phase errors hold NaN or infinite values")
    drift = 1e-12 * (errors[-1] - errors[-1 - window])
    return abs(drift) / (window * period) * 1e6


# ----------------------------------------------------------------------------
# One filter at one corner
# ----------------------------------------------------------------------------

def loop_at(corner, r1, c1, pump, c2=C2, c_pump=C_PUMP, r3=R3):
    """Loop at a corner for tt filter values, pump the pulsed current in A."""
    return network.Loop(r1=r1 * corner.resistor, c1=c1 * corner.capacitor,
                        c2=c2 * corner.capacitor + c_pump, r3=r3 * corner.resistor,
                        c3=corner.c3, pump=-abs(pump), kvco=corner.kvco, f_ref=F_REF)


def placed_pump(corner, r1, c1, bandwidth, **parts):
    """Pulsed pump current that puts the unity-gain frequency at bandwidth."""
    if not 0.5e6 <= bandwidth <= 0.1 * F_REF:
        raise network.LoopError(f"bandwidth {bandwidth:.3g} Hz outside 0.5 MHz to f_ref / 10")

    def excess(pump):
        return network.bandwidth(loop_at(corner, r1, c1, pump, **parts)) - bandwidth

    return brentq(excess, 2e-5, 1e-2, xtol=1e-9)


def figures(corner, r1, c1, bandwidth, **parts):
    """Window error (ppm), sampled margin (deg) and pulsed pump current (A)."""
    pump = placed_pump(corner, r1, c1, bandwidth, **parts)
    loop = loop_at(corner, r1, c1, pump, **parts)
    errors = network.trajectory(loop, STEP, np.arange(CYCLES) * PERIOD)
    return window_ppm(errors), network.sampled_phase_margin(loop), pump


def case(r1, c1, bandwidth):
    return {name: figures(corner, r1, c1, bandwidth) for name, corner in CORNERS.items()}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def code_for(corner, pump):
    """Pump code whose static current delivers pump under pulses, unclipped."""
    return pump / corner.pulsed / corner.unit - 8


def cells(result):
    return "   ".join(f"{ppm:5.1f} {margin:4.1f} {1e3 * pump:5.3f} {code_for(CORNERS[name], pump):5.1f}"
                       for name, (ppm, margin, pump) in result.items())


def main():
    header = "   ".join(f"{name}: ppm   pm   mA   code " for name in CORNERS)
    print(f"Filters at {BANDWIDTH / 1e6:.1f} MHz at every corner, ordered by the worst window "
          f"error, {PM_FLOOR:.0f} deg or more (pump current under pulses, and the code of the "
          "4-bit DAC that gives it)")
    print(f"R1 kOhm  C1 pF  worst   {header}")
    found = []
    for r1, units in itertools.product(R1_VALUES, C1_UNITS):
        result = case(r1, units * C1_UNIT, BANDWIDTH)
        if min(margin for _, margin, _ in result.values()) >= PM_FLOOR:
            found.append((max(ppm for ppm, _, _ in result.values()), r1, units, result))
    found.sort(key=lambda item: item[0])
    for worst, r1, units, result in found[:12]:
        print(f"{r1 / 1e3:6.2f}  {units * C1_UNIT * 1e12:5.0f}  {worst:5.1f}   {cells(result)}")

    print(f"\nAs built (R1 {R1 / 1e3:.2f} kOhm, C1 {C1 * 1e12:.0f} pF at tt), pump swept")
    print(f"bw MHz   worst   {header}")
    for bandwidth in BANDWIDTHS:
        result = case(R1, C1, bandwidth)
        worst = max(ppm for ppm, _, _ in result.values())
        print(f"{bandwidth / 1e6:5.1f}   {worst:5.1f}   {cells(result)}")

    built = case(R1, C1, BANDWIDTH)
    for name, (ppm, margin, pump) in built.items():
        print(f"filter_sweep_{name}_ppm = {ppm:.1f}")
        print(f"filter_sweep_{name}_pm_deg = {margin:.1f}")
        print(f"filter_sweep_{name}_pump_ua = {1e6 * pump:.0f}")
    worst = max(ppm for ppm, _, _ in built.values())
    print(f"filter_sweep_worst_ppm = {worst:.1f} (aim {PPM_AIM:.0f})")


if __name__ == "__main__":
    main()
