#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    Whole transistor loop settling from a phase step
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop as network  # noqa: E402
from tools import loop_blocks as blocks, measure, pll_deck, spicerun  # noqa: E402

PHASE_STEP = 50e-12            # reference ahead of the first divided edge
CYCLES = 20

# The row judges the last 20 reference cycles, so the run goes on 47 cycles
# past the release. With 32 the linear network alone still held 26 ps there,
# and with 41 the re-centred core's loop at ss, whose static offset of -23 ps
# makes the 50 ps step one of 73 ps, still moved 2.5 ps in the window
# (20.01 ppm, CI run of acbf656), where its last six cycles held within 0.1 ps.
RUN_CYCLES = 47

# The worst release starts a whole cycle off, so it runs 80 cycles longer.
WORST_CYCLES = 127

# A loop holds each of its last CYCLES divided edges within this share of a
# period of its reference edge once it has acquired.
ACQUIRED_SHARE = 0.1

# KLU took a closed run to 100 ns past the release at tt from 18.7 to 17.9 ms
# a step, with the same 30,530 time points and divided edges (loaded machine).
KLU = True


def with_klu(lines):
    """The deck with ngspice's KLU solver, which serves transients alone."""
    if ".control" not in lines:
        raise spicerun.BenchError("deck has no control block")
    at = lines.index(".control")
    return lines[:at] + [".options klu"] + lines[at:]


def model_blocks(setting, vctrl):
    """The model's block runs at this corner and lock point, one at a time."""
    vdd = setting.vdd
    kvco_local, c_var = pll_deck.local(setting, vctrl)
    filter_ = blocks.filter_values(vdd)
    _, c_out = blocks.pump_static(vdd)
    timing = blocks.clock_timing(vdd)
    pump, offset = blocks.pump_pulsed(vdd, setting.icp, vctrl, c_var, timing)
    return kvco_local, c_var, filter_, c_out, pump, offset


def worst_run(setting, vctrl):
    """The whole loop released at the worst phase, for acquisition alone."""
    vdd = setting.vdd
    vctrl, start, release, ref_delay = pll_deck.refine(setting, vctrl, PHASE_STEP, worst=True)
    waves = ["v(ref)", "v(div_clk)", "v(vctrl)"]
    t_stop = release + WORST_CYCLES * pll_deck.PERIOD
    lines = with_klu(pll_deck.loop_deck("loop_worst", setting, start, ref_delay, release,
                                        t_stop, waves))
    result = spicerun.run("loop_worst", lines, ["ref", "div_clk", "vctrl"])

    t, ref = result.waves["ref"]
    _, div = result.waves["div_clk"]
    _, control = result.waves["vctrl"]
    # the deck writes the stop time to four digits
    if t[-1] < t_stop - 1e-3 * pll_deck.PERIOD:
        raise spicerun.BenchError(f"the run ended at {t[-1]:.6e} s, before {t_stop:.6e} s")
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > release]
    div_edges = div_edges[div_edges > release]
    if div_edges.size < 2 or ref_edges.size < CYCLES + 1:
        raise spicerun.BenchError(f"{div_edges.size} divided and {ref_edges.size} reference "
                                  "edges after the release")

    lone = div_edges[0] - release
    if ref_edges[0] < div_edges[0]:
        raise spicerun.BenchError("a reference edge reaches the PFD before the first divided edge")
    errors = measure.phase_errors(ref_edges, div_edges)
    last = errors[-CYCLES:]
    acquired = bool(np.all(np.abs(last) <= ACQUIRED_SHARE * pll_deck.PERIOD))
    phase = measure.peak_phase_error_ps(ref_edges, div_edges, CYCLES)
    freq = measure.freq_error_ppm(div_edges, pll_deck.F_TARGET, CYCLES, pll_deck.RATIO)

    print(f"loop_band = {setting.band}")
    print(f"loop_vb_code = {setting.vb}")
    print(f"loop_pump_code = {setting.icp}")
    print(f"loop_vctrl_preset_v = {vctrl:.4f}")
    print(f"loop_first_divided_after_release_ps = {1e12 * lone:.0f}")
    print(f"loop_first_reference_after_release_ps = {1e12 * (ref_edges[0] - release):.0f}")
    print(f"loop_vctrl_range_v = {control[t > release].min():.3f} {control[t > release].max():.3f}")
    print(f"loop_divided_period_max_ns = {1e9 * np.diff(div_edges).max():.3f}")
    print("loop_error_ps: " + " ".join(f"{1e12 * e:.1f}" for e in errors))
    print(f"acquired = {int(acquired)}")
    print(f"phase_error_ps = {phase:.2f}")
    print(f"freq_error_ppm = {freq:.2f}")
    print(f"loop_steps = {result.steps}")
    print(f"loop_cpu_s = {result.seconds:.0f}")
    for name, seconds in sorted(spicerun.CPU.items()):
        print(f"cpu {name} {seconds:.0f} s")
    print(f"loop_bench_cpu_s = {sum(spicerun.CPU.values()):.0f}")


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    setting = pll_deck.Setting(corner, vdd)
    worst = sys.argv[1:] == ["worst"]
    if sys.argv[1:] and not worst:
        raise spicerun.BenchError(f"unknown arguments {sys.argv[1:]}")

    vctrl, kvco = pll_deck.preset(setting)
    if worst:
        worst_run(setting, vctrl)
        return
    vctrl, start, release, ref_delay = pll_deck.refine(setting, vctrl, PHASE_STEP)
    t_stop = release + RUN_CYCLES * pll_deck.PERIOD

    # The block runs need only the lock point, so they go beside the closed
    # run, which sets the bench's length.
    waves = ["v(ref)", "v(div_clk)", "v(vctrl)", "i(vsup)", "v(xpll.cpout)", "v(xpll.xlpf.zero)"]
    lines = pll_deck.loop_deck("loop", setting, start, ref_delay, release, t_stop, waves)
    if KLU:
        lines = with_klu(lines)
    names = ["ref", "div_clk", "vctrl", "isup", "cpout", "zero"]
    result, found = spicerun.together([lambda: spicerun.run("loop", lines, names),
                                       lambda: model_blocks(setting, vctrl)])
    kvco_local, c_var, filter_, c_out, pump, offset = found

    t, ref = result.waves["ref"]
    _, div = result.waves["div_clk"]
    _, isup = result.waves["isup"]
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    first = pll_deck.first_error(ref_edges, div_edges, release, pll_deck.PERIOD)
    ref_edges = ref_edges[ref_edges > release]
    div_edges = div_edges[div_edges > release - 1e-9]
    errors = measure.phase_errors(ref_edges, div_edges)
    while errors.size and abs(errors[-1]) > pll_deck.PERIOD / 2:
        errors = errors[:-1]

    # model from block runs at this corner and lock point
    model = network.Loop(r1=filter_["r1"], c1=filter_["c1"], c2=filter_["c2"] + c_out,
                         r3=filter_["r3"], c3=c_var + filter_["c_ctl"], pump=pump,
                         kvco=kvco_local, f_ref=pll_deck.F_REF, ratio=pll_deck.RATIO)
    times = ref_edges[:errors.size] - ref_edges[0]
    modelled = network.trajectory(model, errors[0] - offset, times) + 1e12 * offset
    agreement = measure.trajectory_error_pct(1e12 * errors, modelled, 1e12 * (errors[0] - offset))

    # For the record, the loop's own zero-charge point from the charge that
    # each cycle leaves on the filter, and the model's agreement with it.
    # The row is judged on the block run's offset above.
    _, cpout = result.waves["cpout"]
    _, zero = result.waves["zero"]
    _, control = result.waves["vctrl"]
    marks = ref_edges[:errors.size] - 1e-9
    charges = measure.cycle_charges(t, [(zero, filter_["c1"]), (cpout, filter_["c2"] + c_out),
                                        (control, c_var + filter_["c_ctl"])], marks)
    in_loop = 1e-12 * measure.zero_charge_offset(1e12 * errors[:-1], charges)
    shape = network.trajectory(model, errors[0] - in_loop, times) + 1e12 * in_loop
    shape_error = measure.trajectory_error_pct(1e12 * errors, shape, 1e12 * (errors[0] - in_loop))
    phase = measure.peak_phase_error_ps(ref_edges, div_edges, CYCLES)
    freq = measure.freq_error_ppm(div_edges, pll_deck.F_TARGET, CYCLES, pll_deck.RATIO)
    power = measure.average_power(t, -isup, vdd * (t * 0 + 1),
                                  ref_edges[-1 - CYCLES], ref_edges[-1])

    print(f"loop_band = {setting.band}")
    print(f"loop_vb_code = {setting.vb}")
    print(f"loop_pump_code = {setting.icp}")
    print(f"loop_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"loop_vctrl_preset_v = {vctrl:.4f}")
    print(f"loop_release_ns = {1e9 * release:.3f}")
    print(f"loop_first_error_ps = {1e12 * first:.1f}")
    print(f"loop_step_ps = {errors[0] * 1e12:.1f}")
    print("loop_error_ps: " + " ".join(f"{1e12 * e:.1f}" for e in errors))
    print("loop_model_ps: " + " ".join(f"{e:.1f}" for e in modelled))
    print(f"loop_model_kvco_mhz_per_v = {kvco_local / 1e6:.1f}")
    print(f"loop_model_c3_pf = {1e12 * (c_var + filter_['c_ctl']):.3f}")
    print(f"loop_model_pump_ua = {1e6 * pump:.1f}")
    print(f"loop_model_offset_ps = {1e12 * offset:.1f}")
    print(f"loop_own_offset_ps = {1e12 * in_loop:.1f}")
    print(f"loop_step_error_own_offset_pct = {shape_error:.1f}")
    print(f"model_bandwidth_mhz = {network.bandwidth(model) / 1e6:.3f}")
    print(f"phase_error_ps = {phase:.2f}")
    print(f"step_error_pct = {agreement:.1f}")
    print(f"freq_error_ppm = {freq:.2f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"loop_steps = {result.steps}")
    print(f"loop_cpu_s = {result.seconds:.0f}")
    print(f"loop_ms_per_step = {1e3 * result.seconds / result.steps:.2f}")
    print(f"loop_klu = {int(KLU)}")
    for name, seconds in sorted(spicerun.CPU.items()):
        print(f"cpu {name} {seconds:.0f} s")
    print(f"loop_bench_cpu_s = {sum(spicerun.CPU.values()):.0f}")


if __name__ == "__main__":
    spicerun.main(main)
