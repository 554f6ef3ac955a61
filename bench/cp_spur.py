#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cp_spur.py    Reference spur of the PFD, pump and filter in lock
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import calibration, measure, spicerun, spur  # noqa: E402
from tools.loop_blocks import divider, reference  # noqa: E402

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

F_REF = 160e6
PERIOD = 1.0 / F_REF
RATIO = 32
F_TARGET = F_REF * RATIO
LOW, MID, HIGH = calibration.TAPS       # preset ladder taps as shares of vdd
PRESETS = (MID, LOW, HIGH)
CTRL_LOW = 0.30

# QVCO probes at 40 steps a cycle. The first level holds the start-up.
PROBE_STEP = 1.0 / (F_TARGET * 40)
PROBE_FIRST = 7e-9
PROBE_LEVEL = 3.5e-9
PROBE_WINDOW = 2.5e-9
PROBE_DELTA = 0.03                      # lock voltage -+ this for the local slope

SPUR_STEP = 20e-12
T_RELEASE = 3e-9
OFFSETS = (10e-12, -30e-12)             # div - ref of the two search segments
SEGMENT = 3                             # cycles a segment, the first is dropped
RIPPLE_CYCLES = 6
CHARGE_LEAD = 1e-9                      # charge windows open this long before ref
HELD_TOLERANCE = 3e-12
ATTEMPTS = 5
REACH = 75                              # a fault can move the zero up to half a period away

SPUR_BLOCKS = ["div16_tspc", "pfd", "opamp", "cp", "lpf", "bias"]
BLOCKS = ["qvco_core", "coil", "qvco", "div2_cml", "buf_c2c", "div_c2c", "div16_tspc",
          "pfd", "opamp", "cp", "lpf", "bias", "clockgen"]

BenchError = spicerun.BenchError


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def supplies(band, trim):
    lines = ["vsup  vdd  0 {vdd}", "vload vddl 0 {vdd}", "vrefs vddr 0 {vdd}",
             "vosc  osc_en 0 {vdd}", "vp0 p0 0 0", "vp1 p1 0 0"]
    lines += spicerun.code_sources("band", band, 3)
    lines += spicerun.code_sources("vb", trim, 3)
    return lines


def oscillator(vdd):
    """QVCO with its product loads, bias and feedback divider."""
    lines = ["xclock vdd 0 osc_en band0 band1 band2 vb0 vb1 vb2 vctrl "
             "clk_i clk_q clk_ib clk_qb div_clk iref 0 clockgen",
             "xcw_ctl vctrl 0 cparasitic c=10f"]
    lines += [f"xff_{name} ff_{name} clk_{name} vddl vddl vddl 0 sg13g2_dfrbpq_1"
              for name in ["i", "q", "ib", "qb"]]
    lines.append(f".ic v(xclock.ip)={vdd - 0.1:.3f} v(xclock.in)={vdd:.3f} "
                 f"v(xclock.qp)={vdd:.3f} v(xclock.qn)={vdd - 0.05:.3f}")
    return lines


def pump(code):
    lines = spicerun.code_sources("icp", code, 4)
    lines += ["xpfd vdd 0 ref div en up upb dn dnb pfd",
              "xcp vdd 0 up upb dn dnb cpout iref icp0 icp1 icp2 icp3 cp",
              "xcw_cp cpout 0 cparasitic c=6f",
              "vq cpout filter 0",
              "xlpf 0 filter vctrl p0 p1 vdd lpf"]
    return lines


def rising(waves, name, vdd):
    t, v = waves[name]
    return measure.crossings(t, v, vdd / 2, "rise")


# ----------------------------------------------------------------------------
# QVCO probe
# ----------------------------------------------------------------------------
# A source drives the filter's input, so vctrl sees the filter's impedance,
# and a meter in the control line gives the charge that the varactors take.

def probe(name, band, trim, levels, vdd):
    points = [(0.0, levels[0])]
    split = PROBE_FIRST
    for level in levels[1:]:
        points += [(split, points[-1][1]), (split + 100e-12, level)]
        split += PROBE_LEVEL
    control = " ".join(f"{t:.4e} {v:.5f}" for t, v in points)

    lines = spicerun.head(f"cp_spur probe {name}", BLOCKS)
    lines += supplies(band, trim)
    lines += [f"vctl ctlin 0 pwl({control})",
              "xlpf 0 ctlin filter p0 p1 vdd lpf",
              "vmeter filter vctrl 0"]
    lines += oscillator(vdd)
    lines += spicerun.transient(PROBE_STEP, split, ["v(clk_i)", "i(vmeter)"])
    result = spicerun.run(name, lines, ["clk_i", "meter"])

    t, clock = result.waves["clk_i"]
    ends = [PROBE_FIRST + k * PROBE_LEVEL for k in range(len(levels))]
    freqs = [measure.frequency(t, clock, vdd / 2, end - PROBE_WINDOW, end) for end in ends]
    return np.array(freqs), result


def lock_level(seen, vdd):
    """Lock voltage, linear from mid towards the tap on the target's side.

    seen maps each preset share to its frequency.
    """
    if any(not np.isfinite(seen.get(share, np.nan)) for share in PRESETS):
        raise BenchError(f"the band probe lacks a preset: {seen!r}")

    # Kvco is negative, so a target above the mid frequency lies towards the low tap
    side = LOW if F_TARGET > seen[MID] else HIGH
    slope = (seen[side] - seen[MID]) / ((side - MID) * vdd)
    if slope >= 0:
        raise BenchError(f"the band tunes upward ({slope / 1e6:.0f} MHz/V)")
    lock = MID * vdd + (F_TARGET - seen[MID]) / slope
    return min(max(lock, CTRL_LOW), vdd - CTRL_LOW)


def lock_estimate(band, trim, vdd):
    """Lock voltage of the calibrated band and the CPU time of its probe."""
    freqs, result = probe(f"probe_band{band}", band, trim, [share * vdd for share in PRESETS], vdd)
    seen = dict(zip(PRESETS, freqs))
    print(f"cp_spur: band {band}: " + ", ".join(
        f"{seen[share] / 1e9:.5f} GHz at {share * vdd:.3f} V" for share in sorted(PRESETS)))
    return lock_level(seen, vdd), result.seconds


def local_gain(band, trim, lock, vdd):
    """Local Kvco and control-line capacitance at the lock voltage."""
    low, high = lock - PROBE_DELTA, lock + PROBE_DELTA
    freqs, result = probe("probe_lock", band, trim, [low, high], vdd)
    kvco = (freqs[1] - freqs[0]) / (high - low)
    if kvco >= 0:
        raise BenchError(f"band {band} tunes upward at {lock:.3f} V ({kvco / 1e6:.0f} MHz/V)")
    lock_fine = (low + high) / 2 + (F_TARGET - freqs.mean()) / kvco

    # charge through the meter across the step, positive into the varactors
    t, meter = result.waves["meter"]
    step = spur.cycle_charges(t, meter, [PROBE_FIRST - 0.2e-9], PROBE_LEVEL + 0.2e-9)[0]
    return kvco, lock_fine, step / (high - low), result.seconds


# ----------------------------------------------------------------------------
# Spur runs
# ----------------------------------------------------------------------------

def edge_run(vdd):
    """Divided-clock edges and the reference path's delay, PFD held in reset."""
    lines = spicerun.head("cp_spur edges", ["div16_tspc", "pfd"])
    lines += ["vsup vdd 0 {vdd}", "ven en 0 0"]
    lines += reference([(1e-9, 0)])
    lines += divider()
    lines += ["xpfd vdd 0 ref div en up upb dn dnb pfd"]
    stop = T_RELEASE + 2 * PERIOD
    lines += spicerun.transient(SPUR_STEP, stop, ["v(ref)", "v(div)"])
    result = spicerun.run("edges", lines, ["ref", "div"])
    ref = rising(result.waves, "ref", vdd)
    div = rising(result.waves, "div", vdd)
    if ref.size < 1 or div.size < 2:
        raise BenchError("the reference buffer or the divider did not switch")
    if abs(np.diff(div)[-1] - PERIOD) > 1e-12:
        raise BenchError(f"the divider's period is {np.diff(div)[-1] * 1e9:.4f} ns")
    first = div[div > T_RELEASE + 0.5e-9][0]
    return first, ref[0] - 1e-9, result.seconds


def spur_run(name, trim, code, lock, cap, first, delay, segments, vdd):
    """PFD, pump and filter in lock, reference in segments of fixed offset.

    segments holds (offset, cycles) pairs, and the last train runs on.
    """
    trains = []
    cycle = 0
    for offset, cycles in segments:
        trains.append((first + cycle * PERIOD - offset - delay, cycles))
        cycle += cycles
    trains[-1] = (trains[-1][0], 0)

    # a late reference moves the last cycle's window out by its lag
    stop = first + cycle * PERIOD + max(0.0, -min(offset for offset, _ in segments)) - 0.5e-9

    lines = spicerun.head(f"cp_spur {name}", SPUR_BLOCKS)
    lines += ["vsup  vdd  0 {vdd}", "vosc  osc_en 0 {vdd}",
              "vp0 p0 0 0", "vp1 p1 0 0"]
    lines += spicerun.code_sources("vb", trim, 3)
    lines.append(f"ven en 0 pwl(0 0 {T_RELEASE:.4e} 0 {T_RELEASE + 50e-12:.4e} {{vdd}})")
    lines += reference(trains)
    lines += divider()
    lines.append("xbias vdd 0 osc_en vb0 vb1 vb2 vb ibias iref 0 bias")
    lines += pump(code)

    # The running QVCO's own control-line capacitance at the lock voltage,
    # from the lock probe, loads the filter in its place.
    lines += [f"cvaractors vctrl 0 {cap:.4e}",
              "xcw_ctl vctrl 0 cparasitic c=10f"]
    lines.append(f".ic v(vctrl)={lock:.5f} v(cpout)={lock:.5f} v(filter)={lock:.5f} "
                 f"v(xlpf.zero)={lock:.5f}")
    lines += spicerun.transient(SPUR_STEP, stop, ["v(ref)", "v(div)", "v(vctrl)", "i(vq)"])
    return spicerun.run(name, lines, ["ref", "div", "vctrl", "charge"])


def offsets_and_charges(result, vdd, keep):
    """div - ref and pump charge of each reference cycle listed in keep."""
    ref = rising(result.waves, "ref", vdd)
    div = rising(result.waves, "div", vdd)
    ref = ref[ref > T_RELEASE]
    offsets = measure.phase_errors(ref, div)
    t, current = result.waves["charge"]
    keep = list(keep)
    if max(keep) >= ref.size:
        raise BenchError(f"{ref.size} reference edges after the release, {max(keep) + 1} needed")
    starts = ref[keep] - CHARGE_LEAD
    return offsets[keep], spur.cycle_charges(t, current, starts, PERIOD), ref


def nearest_zero(groups):
    """Zero-charge offset from the two runs of least charge.

    Far from lock the pump leaves its linear range, so runs that missed by
    much are dropped once closer ones exist.
    """
    ranked = sorted(groups, key=lambda group: abs(np.mean(group[1])))[:2]
    offsets = np.concatenate([group[0] for group in ranked])
    charges = np.concatenate([group[1] for group in ranked])
    return spur.zero_charge_offset(offsets, charges, reach=REACH)


def spur_in_lock(trim, code, lock, cap, kvco, vdd, cpu):
    """Zero-charge offset, then the ripple and spur there."""
    first, delay, cpu["edges"] = edge_run(vdd)
    search = spur_run("search", trim, code, lock, cap, first, delay,
                      [(OFFSETS[0], SEGMENT), (OFFSETS[1], SEGMENT)], vdd)
    cpu["search"] = search.seconds
    keep = list(range(1, SEGMENT)) + list(range(SEGMENT + 1, 2 * SEGMENT))
    offsets, charges, _ = offsets_and_charges(search, vdd, keep)
    for offset, charge in zip(offsets, charges):
        print(f"cp_spur: offset {offset * 1e12:7.2f} ps, charge {charge * 1e15:8.3f} fC")
    groups = [(offsets[:SEGMENT - 1], charges[:SEGMENT - 1]),
              (offsets[SEGMENT - 1:], charges[SEGMENT - 1:])]
    zero, slope = nearest_zero(groups)

    # The running PFD loads the two clocks a little more than the held one in
    # the edge run, so the requested offsets are corrected by what it moved.
    shift = np.mean(offsets - np.repeat(OFFSETS, SEGMENT - 1))

    # ripple at that offset, retried while the held charge says it is off
    for attempt in range(1, ATTEMPTS + 1):
        name = "ripple" if attempt == 1 else f"ripple{attempt}"
        ripple_run = spur_run(name, trim, code, lock, cap, first, delay,
                              [(zero - shift, RIPPLE_CYCLES + 1)], vdd)
        cpu[name] = ripple_run.seconds
        held, residual, ref = offsets_and_charges(ripple_run, vdd, range(1, RIPPLE_CYCLES + 1))
        groups.append((held, residual))
        zero, slope = nearest_zero(groups)
        print(f"cp_spur: held at {np.mean(held) * 1e12:.2f} ps, charge "
              f"{np.mean(residual) * 1e15:.3f} fC a cycle, zero charge at {zero * 1e12:.2f} ps")
        if abs(np.mean(held) - zero) <= HELD_TOLERANCE:
            break
    else:
        raise BenchError(f"the reference could not be held within {HELD_TOLERANCE * 1e12:.0f} ps "
                         "of the zero-charge offset")

    t, vctrl = ripple_run.waves["vctrl"]
    amplitudes = spur.harmonics(t, vctrl, F_REF, ref[1] - CHARGE_LEAD, RIPPLE_CYCLES)
    each, worst = spur.spur_dbc(amplitudes, kvco, F_REF)
    return zero, slope, held, residual, amplitudes, each, worst


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes = calibration.codes(corner)
    trim, band, code = codes.bias, codes.band, codes.pump
    cpu = {}

    # QVCO at the calibrated band and bias, probed for the lock point alone
    lock, cpu["probe_band"] = lock_estimate(band, trim, vdd)
    kvco, lock, cap, cpu["probe_lock"] = local_gain(band, trim, lock, vdd)
    print(f"cp_spur: band {band}, pump code {code}, lock at {lock:.4f} V")

    zero, slope, held, residual, amplitudes, each, worst = spur_in_lock(trim, code, lock, cap, kvco, vdd, cpu)

    calibration.announce("cp_spur", bias=trim, band=band, pump=code)
    print(f"cp_spur_vctrl_lock_v = {lock:.4f}")
    print(f"cp_spur_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"cp_spur_ctrl_cap_pf = {cap * 1e12:.3f}")
    print(f"cp_spur_charge_slope_fc_per_ps = {slope * 1e3:.4f}")
    print(f"static_offset_ps = {zero * 1e12:.2f}")
    print(f"cp_spur_held_offset_ps = {np.mean(held) * 1e12:.2f}")
    print(f"cp_spur_held_charge_fc = {np.mean(residual) * 1e15:.3f}")
    for k, (amplitude, sideband) in enumerate(zip(amplitudes, each), start=1):
        print(f"cp_spur_ripple_k{k}_mv = {amplitude * 1e3:.4f}")
        print(f"cp_spur_k{k}_dbc = {sideband:.2f}")
    print(f"spur_dbc = {worst:.2f}")
    for name, seconds in cpu.items():
        print(f"cp_spur_cpu_{name}_s = {seconds:.0f}")
    print(f"cp_spur_cpu_s = {sum(cpu.values()):.0f}")


if __name__ == "__main__":
    spicerun.main(main)
