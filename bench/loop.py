#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    Whole transistor loop settling from a phase step
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import measure, spicerun  # noqa: E402

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

F_REF = 160e6
RATIO = 32
F_TARGET = F_REF * RATIO
CYCLES = 20

ICP_CODE = 4
VB_CODE = 5
PHASE_STEP = 50e-12            # divided clock late at the first comparison
T_RELEASE = 12e-9              # PFD enable
T_STOP = 220e-9

# Trap at 40 steps a cycle shifts every oscillator run by the same 0.2%,
# which the probes see too, and keeps the run inside its CPU budget.
STEPS_PER_CYCLE = 40
MAX_STEP = 1.0 / (F_TARGET * STEPS_PER_CYCLE)

# Probes hold vctrl with a source, since the varactors' start-up charge
# moves a floating filter for some 20 ns.
PROBE_SPLIT = 12e-9
PROBE_RUN = 20e-9
PROBE_WINDOWS = [(5e-9, 12e-9), (14e-9, 20e-9)]
PHASE_RUN = 16e-9              # divided-clock phase before the release
SLOPE_STEP = 0.1
FIRST_BANDS = (3, 4)

BLOCKS = ["qvco_core", "coil", "qvco", "div2_cml", "buf_c2c", "div16_tspc",
          "pfd", "opamp", "cp", "lpf", "bias", "clockgen", "pll"]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def stimulus(band, ref_delay, vdd):
    """Supplies, preset codes, the reference and the serializer flops."""
    lines = ["vsup  vdd  0 {vdd}", "vload vddl 0 {vdd}", "vref  vddr 0 {vdd}"]
    lines += spicerun.code_sources("band", band, 3)
    lines += spicerun.code_sources("vb", VB_CODE, 3)
    lines += spicerun.code_sources("icp", ICP_CODE, 4)
    lines += ["vp0 p0 0 0", "vp1 p1 0 0", "vosc osc_en 0 {vdd}"]

    # reference through a source resistance and a kit buffer
    period = 1.0 / F_REF
    lines.append(f"vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} 40p 40p "
                 f"{period / 2 - 40e-12:.6e} {period:.6e})")
    lines.append("rref refsrc refbuf 100")
    lines.append("xrefbuf ref refbuf vddr 0 sg13g2_buf_1")

    for name in ["i", "q", "ib", "qb"]:
        lines.append(f"xff_{name} ff_{name} clk_{name} vddl vddl vddl 0 sg13g2_dfrbpq_1")
    return lines


def kick(instance, vdd):
    return (f".ic v({instance}.ip)={vdd - 0.1:.3f} v({instance}.in)={vdd:.3f} "
            f"v({instance}.qp)={vdd:.3f} v({instance}.qn)={vdd - 0.05:.3f}")


def clock_deck(title, band, control, t_stop, waves, vdd):
    """The oscillator side alone, its control voltage from a source."""
    lines = spicerun.head(title, BLOCKS)
    lines += stimulus(band, 0.0, vdd)
    lines.append(f"vctl vctrl 0 {control}")
    lines.append("xclock vdd 0 osc_en band0 band1 band2 vb0 vb1 vb2 vctrl "
                 "clk_i clk_q clk_ib clk_qb div_clk iref clockgen")
    lines.append(kick("xclock", vdd))
    lines += spicerun.transient(MAX_STEP, t_stop, waves)
    return lines


def loop_deck(band, vctrl, ref_delay, vdd):
    lines = spicerun.head("loop", BLOCKS)
    lines += stimulus(band, ref_delay, vdd)
    lines.append(f"ven en 0 pwl(0 0 {T_RELEASE:.4e} 0 {T_RELEASE + 50e-12:.4e} {{vdd}})")
    lines.append("xpll vdd 0 ref en osc_en band0 band1 band2 vb0 vb1 vb2 "
                 "icp0 icp1 icp2 icp3 p0 p1 clk_i clk_q clk_ib clk_qb div_clk vctrl pll")

    # preset filter state, and the same kick as the probes
    lines.append(f".ic v(vctrl)={vctrl:.4f} v(xpll.cpout)={vctrl:.4f} "
                 f"v(xpll.xlpf.zero)={vctrl:.4f}")
    lines.append(kick("xpll.xclock", vdd))
    lines += spicerun.transient(MAX_STEP, T_STOP, ["v(ref)", "v(div_clk)", "v(vctrl)", "i(vsup)"])
    return lines


# ----------------------------------------------------------------------------
# Preset search
# ----------------------------------------------------------------------------

def probe(band, vdd):
    """Frequency at two control voltages about mid, held by a source."""
    low, high = vdd / 2 - SLOPE_STEP / 2, vdd / 2 + SLOPE_STEP / 2
    control = (f"pwl(0 {low:.4f} {PROBE_SPLIT:.4e} {low:.4f} "
               f"{PROBE_SPLIT + 100e-12:.4e} {high:.4f})")
    lines = clock_deck("loop probe", band, control, PROBE_RUN, ["v(clk_i)"], vdd)
    t, v = spicerun.run(f"probe_b{band}", lines, ["clk_i"]).waves["clk_i"]
    f_low = measure.frequency(t, v, vdd / 2, *PROBE_WINDOWS[0])
    f_high = measure.frequency(t, v, vdd / 2, *PROBE_WINDOWS[1])
    return (f_low + f_high) / 2, (f_high - f_low) / SLOPE_STEP


def preset(vdd):
    # nearest band at the mid preset, from two probes and the bank's step
    seen = {band: probe(band, vdd) for band in FIRST_BANDS}
    low, high = (seen[band][0] for band in FIRST_BANDS)
    step = (low - high) / (FIRST_BANDS[1] - FIRST_BANDS[0])
    guess = min(max(FIRST_BANDS[0] + round((low - F_TARGET) / step), 0), 7)
    if guess not in seen:
        seen[guess] = probe(guess, vdd)
    band = min(seen, key=lambda b: abs(seen[b][0] - F_TARGET))

    f_mid, kvco = seen[band]
    vctrl = min(max(vdd / 2 + (F_TARGET - f_mid) / kvco, 0.30), vdd - 0.30)
    return band, vctrl, kvco


def reference_delay(band, vctrl, vdd):
    """Reference start that puts the first comparison PHASE_STEP early."""
    lines = clock_deck("loop phase", band, f"{vctrl:.4f}", PHASE_RUN,
                       ["v(div_clk)", "v(ref)"], vdd)
    waves = spicerun.run("phase", lines, ["div_clk", "ref"]).waves
    t, div = waves["div_clk"]
    edges = measure.crossings(t, div, vdd / 2, "rise")
    if edges.size < 1:
        raise spicerun.BenchError("no divided-clock edge before the release")

    # the kit buffer's delay from the pulse's start, on the second edge
    _, buffered = waves["ref"]
    period = 1.0 / F_REF
    delay = measure.crossings(t, buffered, vdd / 2, "rise")[1] - period

    first = edges[-1]
    while first < T_RELEASE + 1e-9:
        first += period
    return first - PHASE_STEP - delay


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    band, vctrl, kvco = preset(vdd)
    ref_delay = reference_delay(band, vctrl, vdd)

    lines = loop_deck(band, vctrl, ref_delay, vdd)
    result = spicerun.run("loop", lines, ["ref", "div_clk", "vctrl", "isup"])

    t, ref = result.waves["ref"]
    _, div = result.waves["div_clk"]
    _, isup = result.waves["isup"]
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > T_RELEASE]
    div_edges = div_edges[div_edges > T_RELEASE - 1e-9]

    step = measure.phase_errors(ref_edges[:1], div_edges)[0]
    phase = measure.peak_phase_error_ps(ref_edges, div_edges, CYCLES)
    freq = measure.freq_error_ppm(div_edges, F_TARGET, CYCLES, RATIO)
    power = measure.average_power(t, -isup, vdd * (t * 0 + 1),
                                  ref_edges[-1 - CYCLES], ref_edges[-1])

    print(f"loop_band = {band}")
    print(f"loop_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"loop_vctrl_preset_v = {vctrl:.4f}")
    print(f"loop_step_ps = {step * 1e12:.1f}")
    print(f"phase_error_ps = {phase:.2f}")
    print(f"freq_error_ppm = {freq:.2f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"loop_steps = {result.steps}")
    print(f"loop_cpu_s = {result.seconds:.0f}")
    print(f"loop_ms_per_step = {1e3 * result.seconds / result.steps:.2f}")


if __name__ == "__main__":
    spicerun.main(main)
