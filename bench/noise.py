#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py    QVCO phase noise and loop jitter at the calibrated codes
# ----------------------------------------------------------------------------

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import jitter, loop as network, noise  # noqa: E402
from model.noise_math import at_offset, isf_rms  # noqa: E402
from tools import calibration, loop_blocks as blocks, spectra, spicerun  # noqa: E402

F_REF = 160e6
RATIO = 32
F_TARGET = F_REF * RATIO


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

def kick_steps():
    """Steps a cycle of the kick runs: the estimate's, then its check's if any.

    NOISE_STEPS="200,100" sets both, NOISE_STEPS="100" runs no check.
    """
    text = os.environ.get("NOISE_STEPS", "")
    if not text:
        return noise.PHASE_STEPS, noise.CHECK_STEPS
    try:
        steps = tuple(int(item) for item in text.split(","))
    except ValueError:
        raise spicerun.BenchError(f"NOISE_STEPS={text!r} is not a list of integers") from None
    if len(steps) not in (1, 2) or min(steps) < 20 or len(set(steps)) != len(steps):
        raise spicerun.BenchError(f"NOISE_STEPS={text!r} needs one or two different counts "
                                  "of 20 or more")
    return steps


def codes(corner):
    try:
        return calibration.codes(corner)
    except calibration.CodesError as error:
        raise spicerun.BenchError(str(error)) from None


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def closed_loop(filter_, c_out, c_var, pump, kvco):
    return network.Loop(r1=filter_["r1"], c1=filter_["c1"], c2=filter_["c2"] + c_out,
                        r3=filter_["r3"], c3=c_var + filter_["c_ctl"], pump=pump, kvco=kvco,
                        f_ref=F_REF, ratio=RATIO)


def output_noise(model, found):
    """Output phase PSD of each contributor (rad^2/Hz) and its jitter (s)."""
    offsets = found["offset_hz"]
    parts = jitter.output_noise(offsets, network.transfers(model, offsets), found["qvco_dbc"],
                                found["pump_a2"], found["reference_dbc"])
    parts["total"] = sum(parts.values())
    seconds = {name: jitter.integrate(offsets, psd, model.f_out) for name, psd in parts.items()}
    return parts, seconds


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def write_spectra(path, corner, setting, found, parts):
    """The QVCO's L(f) by contributor and the output's by source, in dBc/Hz."""
    columns = {"qvco_total": found["qvco_dbc"]}
    columns.update({f"qvco_{name}": value for name, value in sorted(found["qvco_parts_dbc"].items())})
    columns.update({f"output_{name}": 10 * np.log10(np.maximum(psd / 2, 1e-30))
                    for name, psd in parts.items()})
    notes = [("corner", corner), ("band", setting.band), ("bias", setting.bias),
             ("pump", setting.pump), ("flicker_in_qvco_total", int(found["flicker_converged"]))]
    spectra.write(path, found["offset_hz"], columns, notes)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    started = time.monotonic()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    setting = codes(corner)
    steps = kick_steps()
    print(f"noise_bias_code = {setting.bias}")
    print(f"noise_band = {setting.band}")
    print(f"noise_pump_code = {setting.pump}")

    # block runs at the calibrated codes
    tuned, filter_, (table, c_out), timing = spicerun.together([
        lambda: blocks.tune(setting.band, vdd),
        lambda: blocks.filter_values(vdd),
        lambda: blocks.pump_static(vdd),
        lambda: blocks.clock_timing(vdd)])
    level, kvco, c_var = blocks.lock_point(tuned, F_TARGET, vdd)
    pump, offset = blocks.pump_pulsed(vdd, setting.pump, level, c_var, timing)
    static = blocks.static_current(table, setting.pump, level)
    model = closed_loop(filter_, c_out, c_var, pump, kvco)

    found = noise.sources(vdd, setting.bias, setting.band, level, setting.pump, steps)
    parts, seconds = output_noise(model, found)

    # lock point and loop
    volts = " ".join(f"{v:.3f}" for v in tuned["control"])
    freqs = " ".join(f"{f / 1e9:.4f}" for f in tuned["freq"])
    print(f"band {setting.band}: vctrl {volts} V, f {freqs} GHz")
    print(f"noise_vctrl_v = {level:.4f}")
    print(f"noise_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"noise_varactors_ff = {c_var * 1e15:.0f}")
    print(f"filter R1 {filter_['r1'] / 1e3:.3f} kOhm, C1 {filter_['c1'] * 1e12:.2f} pF, "
          f"C2 {filter_['c2'] * 1e12:.3f} + {c_out * 1e12:.3f} pF, R3 {filter_['r3']:.0f} Ohm, "
          f"fit {filter_['fit_pct']:.2f}%")
    print(f"pump code {setting.pump}: static {static * 1e6:.1f} uA, pulsed {pump * 1e6:.1f} uA, "
          f"static offset {offset * 1e12:.1f} ps")
    print(f"noise_bandwidth_mhz = {network.bandwidth(model) / 1e6:.3f}")
    print(f"noise_margin_deg = {network.sampled_phase_margin(model):.2f}")

    # QVCO sensitivities and ISF
    print(f"noise_f0_ghz = {found['f0_hz'] / 1e9:.4f}")
    print(f"noise_df_di_mhz_per_ma = {found['df_dibias_hz_per_a'] / 1e9:.2f}")
    print(f"noise_df_dvb_mhz_per_v = {found['df_dvb_hz_per_v'] / 1e6:.1f}")
    print(f"noise_df_dvref_mhz_per_v = {found['df_dvref_hz_per_v'] / 1e6:.1f}")
    print(f"noise_isf_tail_ns = {found['isf_tail_s'] * 1e9:.2f}")
    for count in found["steps"]:
        for kind, families in found["isf"][count].items():
            for family, coefficients in families.items():
                terms = " ".join(f"{value * 1e-12:+.3f}" for value in coefficients)
                print(f"isf {count} steps {kind} {family} (rad/pC, dc cos1 sin1 cos2 sin2): "
                      f"{terms}, rms {isf_rms(coefficients) * 1e-12:.3f}")
        print(f"noise_isf_residual_s{count}_mrad = {found['isf_residual_rad'][count] * 1e3:.4f}")

    # convergence in the time step
    if len(found["steps"]) == 2:
        first, second = found["steps"]
        check = found["check_1mhz_dbc"]
        for name, spread in sorted(found["spread_1mhz_db"].items()):
            at_first = found["total_1mhz_dbc"] if name == "total" else found["parts_1mhz_dbc"][name]
            print(f"{name} at 1 MHz: {at_first:.1f} dBc/Hz at {first} steps a cycle, "
                  f"{check[name]:.1f} at {second}, spread {spread:+.2f} dB")
        print(f"noise_step_spread_db = {found['worst_spread_db']:.2f}")
        print(f"noise_flicker_spread_db = {found['spread_1mhz_db']['core_flicker']:.2f}")
    if found["flicker_converged"]:
        print(f"core flicker lies within {noise.CONVERGED_DB:.0f} dB between the two steps and "
              "enters pn_1mhz_dbc and jitter_ps")
    elif len(found["steps"]) == 2:
        print(f"core flicker moved {found['spread_1mhz_db']['core_flicker']:+.2f} dB between the "
              "two steps, so it stays out of pn_1mhz_dbc and jitter_ps")
    else:
        print("core flicker stays out of pn_1mhz_dbc and jitter_ps, since a run at one step a cycle "
              "cannot show it converged (NOISE_STEPS)")
    print(f"noise_total_with_flicker_1mhz_dbc = {found['total_1mhz_dbc']:.1f}")
    print(f"noise_flicker_in_estimate = {int(found['flicker_converged'])}")

    # contributors at 1 MHz
    for name, value in sorted(found["parts_1mhz_dbc"].items()):
        print(f"noise_{name}_1mhz_dbc = {value:.1f}")
    print(f"largest contributor at 1 MHz: {found['largest_1mhz']}")
    print(f"noise_pn_1mhz_settled_dbc = {found['pn_1mhz_settled_dbc']:.1f}")
    print(f"noise_pump_on_time_ps = {found['pump_on_time_s'] * 1e12:.0f}")
    offsets = found["offset_hz"]
    for offset, label in [(1e4, "10khz"), (1e6, "1mhz")]:
        density = at_offset(offsets, np.log10(found["pump_a2"]), offset)
        print(f"noise_pump_{label}_a2_hz = {10 ** density:.3e}")

    # closed loop at the output
    for name, psd in parts.items():
        output = at_offset(offsets, 10 * np.log10(psd / 2), 1e6)
        print(f"noise_output_{name}_1mhz_dbc = {output:.1f}")
        print(f"noise_jitter_{name}_ps = {seconds[name] * 1e12:.3f}")

    write_spectra(Path(os.environ["SIGNOFF_DIR"]) / spectra.NAME, corner, setting, found, parts)

    # the same loop with hold low, for the record
    low = found["hold_low"]
    _, low_seconds = output_noise(model, dict(found, qvco_dbc=low["qvco_dbc"]))
    for name, value in sorted(low["parts_1mhz_dbc"].items()):
        print(f"noise_hold_low_{name}_1mhz_dbc = {value:.1f}")
    print(f"{'':<10}{'pn at 1 MHz':>16}{'jitter':>10}")
    print(f"{'hold high':<10}{found['pn_1mhz_dbc']:>12.1f} dBc{seconds['total'] * 1e12:>7.3f} ps")
    print(f"{'hold low':<10}{low['pn_1mhz_dbc']:>12.1f} dBc{low_seconds['total'] * 1e12:>7.3f} ps")
    print(f"noise_hold_low_pn_1mhz_dbc = {low['pn_1mhz_dbc']:.1f}")
    print(f"noise_hold_low_jitter_ps = {low_seconds['total'] * 1e12:.3f}")

    for name, count, cpu in found["runs"]:
        print(f"cpu {name}: {count} steps, {cpu:.0f} s")
    for name, cpu in sorted(spicerun.CPU.items()):
        if not name.startswith("noise_"):
            print(f"cpu {name}: {cpu:.0f} s")
    print(f"noise_cpu_s = {sum(spicerun.CPU.values()):.0f}")
    print(f"noise_wall_s = {time.monotonic() - started:.0f}")

    print(f"pn_1mhz_dbc = {found['pn_1mhz_dbc']:.1f}")
    print(f"jitter_ps = {seconds['total'] * 1e12:.3f}")


if __name__ == "__main__":
    spicerun.main(main)
