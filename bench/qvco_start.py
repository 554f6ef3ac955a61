#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# qvco_start.py    QVCO start-up sense, quadrature and bias search
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import calibration, measure, quadrature, spicerun  # noqa: E402
from tools.qvco_search import (MAX_STEP, PHASES, band_count, band_edges,  # noqa: E402
                               band_search, bias_search, count, head, kicks, product, swing)

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

F_REF = calibration.F_REF
RATIO = calibration.RATIO

# Start sequence: supply ramp with osc_en low, bias start-up at code 0, the
# codes up to the start code at band 7, then the trim code and the lock band.
# Each code is held for ns where the logic holds it for a 6.4 us window, and
# the swing must have settled over the measured cycles.
#
# The whole run keeps 4 ps steps. Longer steps damp this oscillator
# numerically: at 20 ps the core settled at a third of its swing, and
# breakpoints that held the steps to 8 ps still slowed its growth several times.
#
# vb charges about 4 pF of core gates and DAC drains from the code 0 current,
# so it settles some 60 ns after osc_en at ss. The core does not grow at the
# start code within any hold that a run can afford, so the hold is short and
# the swing grows at the trim code, settling within 60 ns at tt, ss and ff.
T_RAMP = 2e-9
T_ENABLE = 2.5e-9
T_FIRST_STEP = 75e-9
BIAS_SETTLED = 0.005           # largest move of vb over the 20 ns before the first step
T_CODE = 2e-9
T_START_HOLD = 5e-9
T_SETTLE = 80e-9
SETTLED = 0.02                 # largest change of swing between the last two spans
MEASURE_SPAN = 5e-9
LOGIC_EDGE = 50e-12

# Frozen codes: chosen at one end of the temperature range, run at the other
FROZEN_TEMPS = ((-40, 125), (125, -40))
FROZEN_STEP = 4e-9             # each control level held this long
FROZEN_SPAN = 1.5e-9           # and measured over its end
FROZEN_SWING = 0.05            # least differential swing of a running core
CTRL_LOW = 0.30


# ----------------------------------------------------------------------------
# Bias search
# ----------------------------------------------------------------------------

def search(vdd):
    start, cpu = bias_search(vdd)
    print(f"start_code = {start}")
    print(f"trim_code = {calibration.trim(start)}")
    print(f"search_cpu_s = {cpu:.0f}")


# ----------------------------------------------------------------------------
# Start from a supply ramp
# ----------------------------------------------------------------------------

def steps(levels):
    """PWL of logic levels [(time, level)] that rise with the supply ramp."""
    points = ["0 0", f"{T_RAMP:.4e} {levels[0][1]}"]
    held = levels[0][1]
    for time, level in levels[1:]:
        points += [f"{time:.4e} {held}", f"{time + LOGIC_EDGE:.4e} {level}"]
        held = level
    return f"pwl({' '.join(points)})"


def code_steps(name, timeline, width, vdd):
    """One source a bit, following [(time, code)]."""
    lines = []
    for k in range(width):
        levels = [(time, f"{vdd:.4f}" if (code >> k) & 1 else "0") for time, code in timeline]
        lines.append(f"v{name}{k} {name}{k} 0 {steps(levels)}")
    return lines


def sequence(start, trim, band):
    """Times of the start sequence, and the bias and band timelines."""
    bias = [(0.0, 0)]
    time = T_FIRST_STEP
    for code in range(1, start + 1):
        bias.append((time, code))
        time += T_CODE
    time += T_START_HOLD
    bias.append((time, trim))
    bands = [(0.0, 7), (time, band)]
    return bias, bands, time + T_SETTLE


def start_up(vdd, corner):
    codes = calibration.codes(corner)
    start, trim, band = codes.start, codes.bias, codes.band
    bias, bands, t_stop = sequence(start, trim, band)
    window = (t_stop - MEASURE_SPAN, t_stop)

    lines = head("qvco_start")
    lines += code_steps("vb", bias, 3, vdd)
    lines += code_steps("band", bands, 3, vdd)
    supply = f"pwl(0 0 {T_RAMP:.4e} {vdd:.4f})"
    enable = steps([(0.0, "0"), (T_ENABLE, f"{vdd:.4f}")])
    lines += product(vdd, supply, enable)

    tanks = ["ip", "in", "qp", "qn"]
    names = [f"clk_{name}" for name in PHASES] + tanks + ["vb"]
    waves = [f"v(clk_{name})" for name in PHASES] + \
        [f"v(xclock.{node})" for node in tanks + ["vb"]]
    lines += spicerun.transient(MAX_STEP, t_stop, waves)
    result = spicerun.run("start", lines, names)
    t = result.waves["clk_i"][0]

    # the bias must have settled before the first code step
    _, vb = result.waves["vb"]
    moved = abs(np.interp(T_FIRST_STEP, t, vb) - np.interp(T_FIRST_STEP - 20e-9, t, vb))
    if moved > BIAS_SETTLED:
        raise spicerun.BenchError(f"vb still moves by {1e3 * moved:.1f} mV before the first code step")

    outputs = {name: result.waves[f"clk_{name}"][1] for name in PHASES}
    output_edges = quadrature.rising_edges(t, outputs, vdd / 2, *window)
    spaced = quadrature.spacings(output_edges)

    differential = {"i": result.waves["ip"][1] - result.waves["in"][1],
                    "q": result.waves["qp"][1] - result.waves["qn"][1]}
    differential["ib"], differential["qb"] = -differential["i"], -differential["q"]
    tank_edges = quadrature.rising_edges(t, differential, 0.0, *window)
    tank_spaced = quadrature.spacings(tank_edges)
    delays = quadrature.delays(tank_edges, output_edges)
    duty = {name: quadrature.duty_cycle(t, outputs[name], vdd / 2, *window) for name in PHASES}
    frequency = measure.frequency(t, outputs["i"], vdd / 2, *window)
    held = (bias[-1][0] - MEASURE_SPAN, bias[-1][0])
    before = {name: differential[name][(t >= held[0]) & (t <= held[1])] for name in differential}
    start_swing = np.ptp(before["i"]) / 2
    early, late = (np.ptp(differential["i"][(t >= a) & (t <= a + MEASURE_SPAN)]) / 2
                   for a in (window[0] - 2 * MEASURE_SPAN, window[0]))

    print(f"start {start}, trim {trim}, band {band}, vb {np.interp(T_FIRST_STEP, t, vb):.3f} V "
          f"at the first step, trim applied at {1e9 * bias[-1][0]:.1f} ns, run to {1e9 * t_stop:.1f} ns")
    print(f"differential swing {start_swing:.3f} V at the end of the start code, "
          f"{early:.3f} V 10 ns before the measured cycles and {late:.3f} V over them")
    try:
        edges = quadrature.rising_edges(t, differential, 0.0, *held)
        print(f"tank I to Q at the end of the start code: {quadrature.spacings(edges)['i_q']:.1f} deg")
    except measure.MeasureError as error:
        print(f"tank I to Q at the end of the start code: not measured ({error})")
    print(f"quad_error_deg = {quadrature.quad_error_deg(spaced):.3f}")
    print(f"wrong_sense = {quadrature.wrong_sense(spaced)}")
    print(f"iq_spacing_deg = {spaced['i_q']:.3f}")
    print(f"qib_spacing_deg = {spaced['q_ib']:.3f}")
    print(f"ibqb_spacing_deg = {spaced['ib_qb']:.3f}")
    print(f"qbi_spacing_deg = {spaced['qb_i']:.3f}")
    print(f"tank_iq_spacing_deg = {tank_spaced['i_q']:.3f}")

    # Converter share of the error, from the tank crossing to each output
    for name in PHASES:
        print(f"qvco_start_delay_{name}_ps = {1e12 * delays[name]:.3f}")
    print(f"qvco_start_delay_skew_ps = {1e12 * (max(delays.values()) - min(delays.values())):.3f}")
    for name in PHASES:
        print(f"qvco_start_duty_{name}_pct = {100 * duty[name]:.2f}")
    print(f"start_freq_ghz = {frequency / 1e9:.4f}")
    print(f"start_swing_v = {late:.4f}")
    print(f"vb_off_mv = {1e3 * np.max(np.abs(vb[t <= T_ENABLE])):.3f}")
    print(f"start_steps = {result.steps}")
    print(f"start_cpu_s = {result.seconds:.0f}")
    if abs(late - early) > SETTLED * late:
        raise spicerun.BenchError(f"the swing still moves from {early:.3f} V to {late:.3f} V")


# ----------------------------------------------------------------------------
# Frozen codes
# ----------------------------------------------------------------------------

def frozen_run(name, band, code, vdd, temp):
    """Frequency at the ends and middle of the control range, from one run."""
    levels = [CTRL_LOW, vdd / 2, vdd - CTRL_LOW]
    points = [f"0 {levels[0]:.4f}"]
    for k in range(1, 3):
        points += [f"{k * FROZEN_STEP:.4e} {levels[k - 1]:.4f}",
                   f"{k * FROZEN_STEP + 0.1e-9:.4e} {levels[k]:.4f}"]
    lines = head(f"qvco_start {name}", vdd, temp)
    lines += spicerun.code_sources("band", band, 3)
    lines += spicerun.code_sources("vb", code, 3)
    lines += product(vdd, control=f"pwl({' '.join(points)})")
    lines += kicks(True, vdd)

    waves = ["v(xclock.ip)", "v(xclock.in)", "v(xclock.d2c)"]
    lines += spicerun.transient(MAX_STEP, 3 * FROZEN_STEP, waves)
    result = spicerun.run_stepped(name, lines, ["ip", "in", "d2c"])

    t, positive = result.waves["ip"]
    _, negative = result.waves["in"]
    _, clock = result.waves["d2c"]
    found = []
    for k in range(3):
        window = ((k + 1) * FROZEN_STEP - FROZEN_SPAN, (k + 1) * FROZEN_STEP)
        # A stopped core leaves too few crossings, and that is a result, not a crash
        try:
            tank = measure.frequency(t, positive - negative, 0.0, *window)
        except measure.MeasureError:
            tank = float("nan")
        counted = count(t, clock, vdd, window) * F_REF * RATIO / calibration.TARGET
        found.append((levels[k], tank, counted, swing(result, window)))
    return found, result.seconds


def frozen_verdict(points, target):
    """Whether the core runs at every level, and vctrl at the target (NaN outside).

    points holds (vctrl, tank frequency, divider frequency, swing) with vctrl
    rising. The tuning must fall with vctrl over the whole range.
    """
    if len(points) < 2:
        raise measure.MeasureError(f"{len(points)} control levels, at least 2 needed")
    try:
        levels, tank, counted, amplitude = (np.array(column, dtype=float) for column in zip(*points))
    except (TypeError, ValueError):
        raise measure.MeasureError(f"points are not numeric: {points!r}") from None
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("control levels must rise")

    # A free-running divider ripples the tank at twice its own rate, so the
    # divider agreeing with the tank needs the swing floor beside it.
    with np.errstate(invalid="ignore", divide="ignore"):
        agree = np.abs(counted / tank - 1) < 0.01
    oscillating = bool(np.all(np.isfinite(tank) & agree & (amplitude >= FROZEN_SWING)))
    falling = bool(np.all(np.diff(tank) < 0))
    if not (oscillating and falling and tank[-1] <= target <= tank[0]):
        return oscillating, float("nan")
    return oscillating, float(np.interp(target, tank[::-1], levels[::-1]))


def frozen(vdd):
    cpu = 0.0
    failures = 0
    edge_failures = 0
    target = F_REF * RATIO
    for chosen, used in FROZEN_TEMPS:
        label = f"v{vdd:.2f}_t{chosen}_"
        start, spent = bias_search(vdd, chosen, label)
        cpu += spent
        trim = calibration.trim(start)
        band, counts, spent = band_search(trim, vdd, chosen, label)
        cpu += spent

        # Both neighbours bound the targets that choose this band
        for neighbour in (band - 1, band + 1):
            if 0 <= neighbour <= 7 and neighbour not in counts:
                counts[neighbour], spent = band_count(trim, neighbour, vdd, chosen, label)
                cpu += spent

        points, spent = frozen_run(f"{label}run_t{used}", band, trim, vdd, used)
        cpu += spent
        oscillating, lock = frozen_verdict(points, target)
        inside = np.isfinite(lock)
        failures += int(not (oscillating and inside))

        case = f"vdd {vdd:.2f} V, chosen at {chosen} C, run at {used} C"
        print(f"{case}: start {start}, trim {trim}, band {band}")
        for level, f_tank, f_count, amplitude in points:
            print(f"  vctrl {level:.3f} V: {f_tank / 1e9:.4f} GHz, divider "
                  f"{f_count / 1e9:.4f} GHz, differential swing {amplitude:.3f} V")
        print(f"  {'oscillating' if oscillating else 'not oscillating'}, 5.12 GHz "
              + (f"at vctrl {lock:.3f} V" if inside else "outside the control range"))
        if inside:
            name = "cold_to_hot" if chosen < used else "hot_to_cold"
            print(f"frozen_{name}_vctrl_v = {lock:.3f}")

        # Targets at the ends of the band's share, from the same tuning run
        for neighbour, edge in sorted(band_edges(counts, band).items()):
            _, reached = frozen_verdict(points, edge)
            edge_failures += int(not (oscillating and np.isfinite(reached)))
            print(f"  {edge / 1e9:.4f} GHz, halfway to band {neighbour}: "
                  + (f"vctrl {reached:.3f} V" if np.isfinite(reached) else "outside the control range"))

    print(f"frozen_failures = {failures}")
    print(f"frozen_edge_failures = {edge_failures}")
    print(f"frozen_cpu_s = {cpu:.0f}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    mode = sys.argv[1] if len(sys.argv) > 1 else "start"
    if mode == "search":
        search(vdd)
    elif mode == "start":
        codes = calibration.codes(os.environ["SIGNOFF_CORNER"])
        calibration.announce("qvco_start", start=codes.start, bias=codes.bias, band=codes.band)
        start_up(vdd, os.environ["SIGNOFF_CORNER"])
    elif mode == "frozen":
        frozen(float(sys.argv[2]))
    else:
        raise spicerun.BenchError(f"unknown mode {mode}")


if __name__ == "__main__":
    spicerun.main(main)
