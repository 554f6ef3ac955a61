#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pll_settle.py    Loop settling with the Verilog-A QVCO model
# ----------------------------------------------------------------------------

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import calibration, measure, pll_deck, spicerun  # noqa: E402

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

F_REF = 160e6
RATIO = 32
F_TARGET = F_REF * RATIO

# The transistor QVCO needs 50 steps a cycle, since trap damps the class-C core
# at coarse steps. The Verilog-A model runs at 25: one step then covers 0.25 rad
# of its state, inside the 0.35 rad fine window, so no step can jump the
# crossing that the divider samples.
PROBE_STEP = 1.0 / (F_TARGET * 50)
MODEL_STEP = 1.0 / (F_TARGET * 25)

CTRL_LOW = 0.30                         # usable control range, vdd less this at the top
CTRL_CAP = 2.0e-12                      # varactor load on vctrl, qvco_tune's .ac run

REF_LEAD = 105e-12                      # reference edge ahead of the divided clock's
REF_EDGE = 40e-12
REF_RESISTANCE = 100
T_RELEASE = 2e-9
T_STOP = 900e-9
CYCLES = 20
TREND_WINDOWS = 6

PROBE_SPLIT = 16e-9                     # transistor QVCO, first control voltage until here
PROBE_RUN = 22e-9
PROBE_WINDOWS = [(11e-9, 16e-9), (18e-9, 22e-9)]
PROBE_OFFSET = 0.1                      # control voltages mid -+ this
MODEL_RUN = 20e-9
TRIM_PPM = 5.0
TRIM_PASSES = 3
BUFFER_RUN = 1.5e-9

BenchError = spicerun.BenchError
CLOCK_BLOCKS = ["qvco_core", "coil", "qvco", "div2_cml", "buf_c2c", "div_c2c", "div16_tspc", "bias", "clockgen"]
LOOP_BLOCKS = ["bias", "pfd", "opamp", "cp", "lpf"]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def code_sources(codes):
    return (spicerun.code_sources("icp", codes.pump, 4)
            + spicerun.code_sources("vb", codes.bias, 3))


def control(t_stop, waves, step=MODEL_STEP):
    return spicerun.transient(step, t_stop, waves)


def run(name, lines, names):
    result = spicerun.run(name, lines, names)
    return result.waves, result.steps, result.seconds


def rising(data, name, level):
    t, v = data[name]
    return measure.crossings(t, v, level, "rise")


def settling_trend(ref_edges, div_edges, cycles, windows):
    """Peak phase error in ps of each of the last windows of cycles reference
    edges, oldest first; the last entry is the figure of the run."""
    cycles = measure._cycles(cycles)
    ref = measure._edges(ref_edges, "ref_edges", 2)
    div = measure._edges(div_edges, "div_edges", 1)
    if isinstance(windows, bool) or not isinstance(windows, int) or windows < 1:
        raise measure.MeasureError(f"windows must be a positive integer, not {windows!r}")

    # reference edges past the last divided edge by over half a period are unpaired
    half_period = 0.5 * np.median(np.diff(ref))
    ref = ref[ref <= div[-1] + half_period]
    if ref.size < cycles * windows:
        raise measure.MeasureError(f"{ref.size} paired reference edges, "
                                   f"{cycles * windows} needed for the trend")
    ends = [ref.size - k * cycles for k in range(windows - 1, -1, -1)]
    return [measure.peak_phase_error_ps(ref[:end], div, cycles) for end in ends]


# ----------------------------------------------------------------------------
# Transistor QVCO
# ----------------------------------------------------------------------------
# The oscillator side of the top level runs with vctrl forced, so the QVCO
# carries its product loads. One run holds both control voltages, because the
# core's bias takes about 12 ns to settle from power-up.

def probe(codes, low, high, vdd):
    lines = spicerun.head("pll_settle probe", CLOCK_BLOCKS)

    lines += ["vsup vdd 0 {vdd}", "vload vddl 0 {vdd}", "vosc osc_en 0 {vdd}",
              f"vctl vctrl 0 pwl(0 {low:.4f} {PROBE_SPLIT:.4e} {low:.4f} "
              f"{PROBE_SPLIT + 200e-12:.4e} {high:.4f})"]
    lines += spicerun.code_sources("band", codes.band, 3)
    lines += spicerun.code_sources("vb", codes.bias, 3)

    # The tanks and both dividers are symmetric, so one short current pulse
    # each leaves the balanced state.
    lines += [f"ikick{k} {node} 0 pulse(0 200u {0.2 + 0.1 * k:.1f}n 20p 20p 100p)"
              for k, node in enumerate(["xclock.ip", "xclock.d2p", "xclock.dq2p"])]

    lines.append("xclock vdd 0 osc_en band0 band1 band2 vb0 vb1 vb2 vctrl "
                 "clk_i clk_q clk_ib clk_qb div_clk iref 0 clockgen")
    lines += [f"xff_{name} ff_{name} clk_{name} vddl vddl vddl 0 sg13g2_dfrbpq_1"
              for name in ["i", "q", "ib", "qb"]]
    lines += control(PROBE_RUN, ["v(clk_i)"], PROBE_STEP)
    data, steps, wall = run(f"probe_band{codes.band}", lines, ["clk_i"])
    t, v = data["clk_i"]
    f_low, f_high = (measure.frequency(t, v, vdd / 2, *window) for window in PROBE_WINDOWS)
    return f_low, f_high, steps, wall


def fit_qvco(codes, vdd):
    """Linear model of the calibrated band about mid control, and its lock voltage."""
    mid = vdd / 2
    low, high = mid - PROBE_OFFSET, mid + PROBE_OFFSET
    f_low, f_high, steps, wall = probe(codes, low, high, vdd)
    kvco = (f_high - f_low) / (high - low)
    print(f"pll_settle: band {codes.band}, {f_low / 1e9:.5f} GHz at {low:.3f} V, "
          f"{f_high / 1e9:.5f} GHz at {high:.3f} V ({wall:.0f} s, {steps} steps)")
    if kvco >= 0:
        raise BenchError(f"band {codes.band} tunes upward ({kvco / 1e6:.0f} MHz/V)")
    f0 = (f_low + f_high) / 2
    lock = mid + (F_TARGET - f0) / kvco
    if not CTRL_LOW <= lock <= vdd - CTRL_LOW:
        raise BenchError(f"band {codes.band} reaches {F_TARGET / 1e9:.2f} GHz at {lock:.3f} V, "
                         "outside the control range")
    return f0, kvco, mid, lock


# ----------------------------------------------------------------------------
# Model QVCO, divider and reference
# ----------------------------------------------------------------------------

def model_lines(f0, kvco, v0):
    return ["nvco vdd 0 ip in qp qn vctrl fine qvco_model",
            f".model qvco_model qvco_va f0={f0:.6e} kvco={kvco:.6e} v0={v0:.6f} "
            f"cctrl={CTRL_CAP:.3e} amp=0.4 rout=300"]


def divider_lines(vdd):
    # Five toggle stages ripple to /32. Every XSPICE delay is set, because the
    # default of 1 ns would shift the divided edge by nanoseconds. In the cycle
    # before the divided clock rises, fine asks the model for short steps at the
    # crossing that the first stage samples. The divided clock reaches the PFD
    # through the same kit buffer as the reference, since the flops' clock delay
    # depends on the edge rate (18 ps between 30 and 100 ps edges).
    lines = ["aosc [%vd(ip in)] [clk0] osc_bridge",
             ".model osc_bridge adc_bridge (in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)",
             "aone one one_source",
             ".model one_source d_pullup (load=0)"]
    for k in range(1, 6):
        clock = "clk0" if k == 1 else f"q{k - 1}b"
        lines.append(f"atff{k} one {clock} NULL NULL q{k} q{k}b toggle")
    lines += [".model toggle d_tff (clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 "
              "ic=0 rise_delay=1e-12 fall_delay=1e-12)",
              "aarm [q1 q2 q3 q4 q5b] armed all_high",
              ".model all_high d_and (rise_delay=1e-12 fall_delay=1e-12 input_load=0)",
              "afine [armed] [fine] fine_bridge",
              ".model fine_bridge dac_bridge (out_low=0 out_high=1 out_undef=0.5 "
              "t_rise=10e-12 t_fall=10e-12)",
              "adiv [q5] [divout] div_bridge",
              "xdivbuf div divout vdd 0 sg13g2_buf_2",
              "xcw_div div 0 cparasitic c=8f",
              f".model div_bridge dac_bridge (out_low=0 out_high={vdd:.4f} "
              f"out_undef={vdd / 2:.4f} t_rise=30e-12 t_fall=30e-12)"]
    return lines


def model_run(name, f0, kvco, v0, vctrl, vdd):
    lines = spicerun.head("pll_settle model", [])
    lines += ["vsup vdd 0 {vdd}", f"vctl vctrl 0 {vctrl:.6f}"]
    lines += model_lines(f0, kvco, v0)
    lines += divider_lines(vdd)
    lines += control(MODEL_RUN, ["v(ip)", "v(in)", "v(div)"])
    data, _, _ = run(name, lines, ["ip", "in", "div"])
    t, vp = data["ip"]
    _, vn = data["in"]
    return measure.frequency(t, vp - vn, 0.0, MODEL_RUN / 4, MODEL_RUN), rising(data, "div", vdd / 2)


def reference_lines(delay):
    """The reference as a clipped sine whose rising edge crosses vdd/2 where a
    pulse starting at delay would, with the pulse's 10-90% time. A pulse's
    corner is a breakpoint, and one that falls within a step of a divider
    event stops ngspice (timestep too small at a reference edge, ss, in the
    CI run of acbf656); the sine has none. It is held low until a quarter
    period before its first edge, where it is already low, so no edge comes
    before delay."""
    period = 1.0 / F_REF
    middle = delay + REF_EDGE / 2
    sharpness = 2 * np.arctanh(0.8) / (2 * np.pi * F_REF * 0.8 * REF_EDGE)
    start = middle - period / 4
    return [f"brefsrc refsrc 0 v=(time > {start:.6e}) ? "
            f"{{vdd}}/2*(1+tanh({sharpness:.3f}*sin({2 * np.pi * F_REF:.6e}*(time-{middle:.6e})))) : 0",
            f"rref refsrc refin {REF_RESISTANCE}",
            "xrefbuf ref refin vddr 0 sg13g2_buf_2",
            "xcw_ref ref 0 cparasitic c=8f"]


def buffer_delay(vdd):
    lines = spicerun.head("pll_settle reference", ["pfd"])
    lines += ["vsup vdd 0 {vdd}", "vrefs vddr 0 {vdd}", "ven en 0 0", "vdiv div 0 0"]
    lines += reference_lines(0.5e-9)
    lines += ["xpfd vdd 0 ref div en up upb dn dnb pfd"]
    lines += control(BUFFER_RUN, ["v(ref)"], PROBE_STEP)
    data, _, _ = run("reference", lines, ["ref"])
    edges = rising(data, "ref", vdd / 2)
    if edges.size < 1:
        raise BenchError("the reference buffer did not switch")
    return edges[0] - 0.5e-9


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def loop(codes, f0, kvco, v0, vlock, ref_delay, release, vdd):
    lines = spicerun.head("pll_settle loop", LOOP_BLOCKS)
    lines += ["vsup vdd 0 {vdd}", "vrefs vddr 0 {vdd}", "vosc osc_en 0 {vdd}",
              "vp0 p0 0 0", "vp1 p1 0 0",
              f"ven en 0 pwl(0 0 {release:.6e} 0 {release + pll_deck.ENABLE_RISE:.6e} {{vdd}})"]
    lines += code_sources(codes)

    lines.append("xbias vdd 0 osc_en vb0 vb1 vb2 vb ibias iref 0 bias")
    lines += model_lines(f0, kvco, v0)
    lines += divider_lines(vdd)
    lines += reference_lines(ref_delay)

    lines += ["xpfd vdd 0 ref div en up upb dn dnb pfd",
              "xcp vdd 0 up upb dn dnb cpout iref icp0 icp1 icp2 icp3 cp",
              "xlpf 0 cpout vctrl p0 p1 vdd lpf",
              "xcw_cp cpout 0 cparasitic c=6f",
              "xcw_ctl vctrl 0 cparasitic c=10f"]

    # filter preset at the lock voltage
    lines.append(f".ic v(vctrl)={vlock:.5f} v(cpout)={vlock:.5f} v(xlpf.zero)={vlock:.5f}")
    lines += control(T_STOP, ["v(ref)", "v(div)", "v(vctrl)"])
    return run("loop", lines, ["ref", "div", "vctrl"])


def main():
    codes = calibration.codes(os.environ["SIGNOFF_CORNER"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    start = time.time()

    f0, kvco, v0, vlock = fit_qvco(codes, vdd)
    print(f"pll_settle: model f0 {f0 / 1e9:.5f} GHz at {v0:.3f} V, kvco {kvco / 1e6:.1f} MHz/V, "
          f"lock at {vlock:.4f} V")

    # Trap at 25 steps a cycle lowers the model's frequency by about 0.55%, and
    # the loss grows with f0, so f0 is raised until the lock voltage gives the
    # target. A single pass leaves about 45 ppm.
    f_model, div_edges = model_run("model", f0, kvco, v0, vlock, vdd)
    for trim in range(1, TRIM_PASSES + 1):
        f0 += F_TARGET * (F_TARGET / f_model - 1)
        f_model, div_edges = model_run(f"model_trim{trim}", f0, kvco, v0, vlock, vdd)
        print(f"pll_settle: model f0 trimmed to {f0 / 1e9:.5f} GHz, "
              f"{1e6 * (f_model / F_TARGET - 1):.1f} ppm at the lock voltage")
        if abs(f_model / F_TARGET - 1) <= TRIM_PPM * 1e-6:
            break
    else:
        raise BenchError(f"the model stays {1e6 * (f_model / F_TARGET - 1):.0f} ppm "
                         f"off after {TRIM_PASSES} trims")

    # reference placed ahead of the first divided edge after the release
    period = 1.0 / F_REF
    near = div_edges[np.argmin(np.abs(div_edges - T_RELEASE))]
    release = pll_deck.guarded_release(near, period, REF_LEAD, T_RELEASE)

    # The model run leaves the divider's buffer without the PFD's clock pin,
    # so the first pair lands about 5 ps beyond REF_LEAD.
    ref_delay = pll_deck.placement(near, period, REF_LEAD, release) - buffer_delay(vdd)

    data, steps, wall = loop(codes, f0, kvco, v0, vlock, ref_delay, release, vdd)
    ref_edges = rising(data, "ref", vdd / 2)
    div_edges = rising(data, "div", vdd / 2)
    first = pll_deck.first_error(ref_edges, div_edges, release, period)
    ref_edges = ref_edges[ref_edges > release]
    div_edges = div_edges[div_edges > release]
    if not 100e-12 <= first <= 200e-12:
        raise BenchError(f"the first edge pair is {first * 1e12:.0f} ps apart, not 100 to 200 ps")
    phase = measure.peak_phase_error_ps(ref_edges, div_edges, CYCLES)
    freq = measure.freq_error_ppm(div_edges, F_TARGET, CYCLES, RATIO)
    trend = settling_trend(ref_edges, div_edges, CYCLES, TREND_WINDOWS)
    _, vctrl = data["vctrl"]
    print(f"pll_settle: divided clock {first * 1e12:.0f} ps after the first reference edge, "
          f"vctrl ends at {vctrl[-1]:.4f} V")
    print(f"pll_settle: peak phase error of the last {TREND_WINDOWS} windows of {CYCLES} cycles "
          + " ".join(f"{peak:.2f}" for peak in trend) + " ps")
    print(f"pll_settle: loop {wall:.0f} s for {steps} steps ({1e3 * wall / steps:.2f} ms a step), "
          f"ngspice {sum(spicerun.CPU.values()):.0f} s in all, bench {time.time() - start:.0f} s")
    calibration.announce("pll_settle", bias=codes.bias, band=codes.band, pump=codes.pump)
    print(f"phase_error_ps = {phase:.2f}")
    print(f"freq_error_ppm = {freq:.2f}")


if __name__ == "__main__":
    spicerun.main(main)
