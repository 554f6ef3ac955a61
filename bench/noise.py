#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py    QVCO and pump noise estimate at one corner
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import noise  # noqa: E402
from model.noise_math import at_offset, isf_rms  # noqa: E402
from tools import spicerun  # noqa: E402

# Bands near 5.1 GHz at mid control. The model bench passes its own.
BANDS = {"tt": 4, "ss": 1, "ff": 4}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    band = int(os.environ.get("NOISE_BAND", BANDS.get(corner, 4)))
    vctrl = float(os.environ.get("NOISE_VCTRL", vdd / 2))
    found = noise.sources(vdd, corner, band, vctrl)

    print(f"noise_band = {band}")
    print(f"noise_vctrl_v = {vctrl:.3f}")
    print(f"bias code {found['bias_code']} from {found['bias_code_from']}")
    print(f"noise_bias_code = {found['bias_code']}")
    print(f"noise_f0_ghz = {found['f0_hz'] / 1e9:.4f}")
    print(f"noise_df_dibias_mhz_per_ma = {found['df_dibias_hz_per_a'] / 1e9:.2f}")
    print(f"noise_df_dvb_mhz_per_v = {found['df_dvb_hz_per_v'] / 1e6:.1f}")
    for kind, families in found["isf"].items():
        for family, coefficients in families.items():
            terms = " ".join(f"{value * 1e-12:+.3f}" for value in coefficients)
            print(f"isf {kind} {family} (rad/pC, dc cos1 sin1 cos2 sin2): {terms}, "
                  f"rms {isf_rms(coefficients) * 1e-12:.3f}")
    print(f"noise_isf_tail_ns = {found['isf_tail_s'] * 1e9:.2f}")
    print(f"noise_isf_residual_mrad = {found['isf_residual_rad'] * 1e3:.4f}")
    for name, value in sorted(found["parts_1mhz_dbc"].items()):
        print(f"noise_{name}_1mhz_dbc = {value:.1f}")
    print(f"largest contributor at 1 MHz: {found['largest_1mhz']}")
    print(f"noise_pn_1mhz_dbc = {found['pn_1mhz_dbc']:.1f}")
    print(f"noise_pn_1mhz_settled_dbc = {found['pn_1mhz_settled_dbc']:.1f}")
    print(f"noise_pump_on_time_ps = {found['pump_on_time_s'] * 1e12:.0f}")
    for offset, label in [(1e4, "10khz"), (1e6, "1mhz")]:
        level = at_offset(found["offset_hz"], np.log10(found["pump_a2"]), offset)
        print(f"noise_pump_{label}_a2_hz = {10 ** level:.3e}")
    for name, steps, seconds in found["runs"]:
        print(f"cpu {name}: {steps} steps, {seconds:.0f} s")
    print(f"noise_cpu_s = {sum(seconds for _, _, seconds in found['runs']):.0f}")


if __name__ == "__main__":
    spicerun.main(main)
