#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# qvco_start.py    QVCO start-up sense, quadrature and bias search
# ----------------------------------------------------------------------------

import os
import re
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
# Each code is held for ns where the logic holds it for a 6.4 us window.
#
# The run keeps 6 ps steps, about 32 a cycle. Against the former 4 ps run
# of 160 ns they moved no spacing by more than 0.07 deg in ten samples, but
# the start frequency reads 0.2 to 0.3% low.
# Much longer steps damp this oscillator numerically: at 20 ps the core
# settled at a third of its swing, and breakpoints that held the steps to 8 ps
# still slowed its growth several times.
#
# vb charges about 4 pF of core gates and DAC drains from the code 0 current
# and closes on its final value with a time constant of about 9 ns at ss, so
# its distance from that value at the first step is taken from the decay of
# its last two moves. The core does not grow at the start code within any hold
# that a run can afford, so the hold is short and the swing grows from the
# trim step. The run is stopped every few ns from then on and ends once the
# swing and the spacings have settled.
START_STEP = 6e-12
T_RAMP = 2e-9
T_ENABLE = 2.5e-9
T_FIRST_STEP = 55e-9
BIAS_SPAN = 5e-9               # each of the two moves of vb before the first step
BIAS_SETTLED = 0.005           # largest distance of vb from its final value there
BIAS_TAU = 20e-9               # above the slowest settling of vb after osc_en (bias_check)
T_CODE = 2e-9
T_START_HOLD = 5e-9
T_FIRST_CHECK = 25e-9          # after the trim step
T_CHECK = 2.5e-9
T_SETTLE = 80e-9               # longest run at the trim code
SETTLED = 0.02                 # largest change of swing between spans 10 ns apart
DRIFT = 0.05                   # largest change of a spacing (deg) between the last two spans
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
    """Bias and band timelines of the start sequence, the trim step and the
    latest end of the run."""
    bias = [(0.0, 0)]
    time = T_FIRST_STEP
    for code in range(1, start + 1):
        bias.append((time, code))
        time += T_CODE
    time += T_START_HOLD
    bias.append((time, trim))
    bands = [(0.0, 7), (time, band)]
    return bias, bands, time + T_SETTLE


def bias_residual(t, vb, t_step, span=BIAS_SPAN):
    """Distance (V) of vb from its final value at t_step.

    The moves over the two spans before t_step are taken as the tail of one
    exponential. A move that turns back reads as the distance itself. A tail
    that does not shrink, such as the core's ripple on a settled vb, is taken
    as the slowest settling of vb and reads its slope times BIAS_TAU.
    """
    t, vb = measure._waveform(t, vb, "vb")
    span = measure._finite(span, "span")
    t_step = measure._finite(t_step, "t_step")
    if span <= 0 or t_step - 2 * span < t[0] or t_step > t[-1]:
        raise measure.MeasureError(f"vb does not cover two spans of {span:.3e} s before {t_step:.3e} s")
    first, second = np.diff(np.interp([t_step - 2 * span, t_step - span, t_step], t, vb))
    if second == 0:
        return 0.0
    ratio = second / first if first != 0 else np.inf
    if ratio <= 0:
        return float(abs(second))
    if ratio >= 1:
        return float(abs(second) / span * BIAS_TAU)
    return float(abs(second) * ratio / (1 - ratio))


def half_swing(t, differential, t_from, t_to):
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no waveform from {t_from:.3e} to {t_to:.3e} s")
    return float(np.ptp(differential[inside]) / 2)


def settling(t, tanks, outputs, level, t_end, span=MEASURE_SPAN):
    """Swing 10 ns before the last span and over it, and the drift of the spacings.

    tanks holds the differential I and Q tank voltages, outputs the four
    buffer outputs. The swing is the smaller of I and Q in each span, and
    the drift is the largest change (deg) of a spacing from the span before
    the last to the last.
    """
    missing = [name for name in ("i", "q") if name not in tanks]
    if missing:
        raise measure.MeasureError(f"no tank waveform for {', '.join(missing)}")
    t_end = measure._finite(t_end, "t_end")
    early, late = (min(half_swing(*measure._waveform(t, tanks[name], name), start, start + span)
                       for name in ("i", "q"))
                   for start in (t_end - 3 * span, t_end - span))
    before, last = (quadrature.spacings(quadrature.rising_edges(t, outputs, level, start, start + span))
                    for start in (t_end - 2 * span, t_end - span))
    drift = max(abs((last[name] - before[name] + 180.0) % 360.0 - 180.0) for name in last)
    return early, late, float(drift)


def settled(early, late, drift):
    return late > 0 and abs(late - early) <= SETTLED * late and drift <= DRIFT


def start_run(name, lines, vectors, names, first_check, t_cap, judge):
    """Run the deck from 0 to first_check, then on by T_CHECK until
    judge(waves, t_end) holds or the run reaches t_cap.

    Returns the result and the time at which the run stopped.
    """
    run = spicerun.PipeRun(name, lines)
    step = f"{START_STEP:.4e}"
    try:
        run.send(["set num_threads=1", "save " + " ".join(vectors),
                  f"stop when time > {first_check:.4e}", f"tran {step} {t_cap:.4e} 0 {step}"])
        while True:
            run.send(["wrdata waves.txt " + " ".join(vectors)])
            waves = measure.read_wrdata(run.folder / "waves.txt", names)
            t_end = float(waves[names[0]][0][-1])
            if t_end >= t_cap * (1 - 1e-9) or judge(waves, t_end):
                break
            run.send(["delete all", f"stop when time > {t_end + T_CHECK:.4e}", "resume"])
        usage = run.send(["rusage all"])
    finally:
        run.close()
    if run.process.returncode != 0:
        raise spicerun.BenchError(f"ngspice failed in {run.folder}")
    steps = re.findall(r"Transient timepoints\s*=\s*(\d+)", usage)
    if not steps:
        raise spicerun.BenchError(f"no transient step count in {run.folder / 'run.log'}")
    return spicerun.Result(waves, int(steps[-1]), run.seconds), t_end


def start_up(vdd, corner):
    codes = calibration.codes(corner)
    start, trim, band = codes.start, codes.bias, codes.band
    bias, bands, t_cap = sequence(start, trim, band)
    t_trim = bias[-1][0]

    lines = head("qvco_start")
    lines += code_steps("vb", bias, 3, vdd)
    lines += code_steps("band", bands, 3, vdd)
    supply = f"pwl(0 0 {T_RAMP:.4e} {vdd:.4f})"
    enable = steps([(0.0, "0"), (T_ENABLE, f"{vdd:.4f}")])
    lines += product(vdd, supply, enable)
    lines += [".options klu", ".end"]

    tank_nodes = ["ip", "in", "qp", "qn"]
    names = [f"clk_{name}" for name in PHASES] + tank_nodes + ["vb"]
    vectors = [f"v(clk_{name})" for name in PHASES] + \
        [f"v(xclock.{node})" for node in tank_nodes + ["vb"]]

    def split(waves):
        t = waves["clk_i"][0]
        outputs = {name: waves[f"clk_{name}"][1] for name in PHASES}
        differential = {"i": waves["ip"][1] - waves["in"][1],
                        "q": waves["qp"][1] - waves["qn"][1]}
        return t, outputs, differential

    # a core that has not grown yet gives too few edges, which is not settled
    def judge(waves, t_end):
        t, outputs, differential = split(waves)
        try:
            return settled(*settling(t, differential, outputs, vdd / 2, t_end))
        except measure.MeasureError:
            return False

    result, t_end = start_run("start", lines, vectors, names, t_trim + T_FIRST_CHECK, t_cap, judge)
    t, outputs, differential = split(result.waves)
    window = (t_end - MEASURE_SPAN, t_end)

    # the bias must have settled before the first code step
    _, vb = result.waves["vb"]
    residual = bias_residual(t, vb, T_FIRST_STEP)
    if residual > BIAS_SETTLED:
        raise spicerun.BenchError(f"vb lies {1e3 * residual:.1f} mV from its final value at the first code step")

    output_edges = quadrature.rising_edges(t, outputs, vdd / 2, *window)
    spaced = quadrature.spacings(output_edges)

    differential["ib"], differential["qb"] = -differential["i"], -differential["q"]
    tank_edges = quadrature.rising_edges(t, differential, 0.0, *window)
    tank_spaced = quadrature.spacings(tank_edges)
    delays = quadrature.delays(tank_edges, output_edges)
    duty = {name: quadrature.duty_cycle(t, outputs[name], vdd / 2, *window) for name in PHASES}
    frequency = measure.frequency(t, outputs["i"], vdd / 2, *window)
    held = (t_trim - MEASURE_SPAN, t_trim)
    start_swing = half_swing(t, differential["i"], *held)
    early, late, drift = settling(t, differential, outputs, vdd / 2, t_end)

    print(f"start {start}, trim {trim}, band {band}, vb {np.interp(T_FIRST_STEP, t, vb):.3f} V "
          f"at the first step, {1e3 * residual:.2f} mV from its final value")
    print(f"trim applied at {1e9 * t_trim:.1f} ns, run to {1e9 * t_end:.1f} ns")
    print(f"differential swing {start_swing:.3f} V at the end of the start code, "
          f"{early:.3f} V 10 ns before the measured cycles and {late:.3f} V over them "
          f"(the smaller of I and Q), spacings {drift:.3f} deg from the span before")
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
    print(f"start_swing_v = {half_swing(t, differential['i'], *window):.4f}")
    print(f"start_settle_ns = {1e9 * (t_end - t_trim):.1f}")
    print(f"vb_off_mv = {1e3 * np.max(np.abs(vb[t <= T_ENABLE])):.3f}")
    print(f"start_steps = {result.steps}")
    print(f"start_cpu_s = {result.seconds:.0f}")
    if not settled(early, late, drift):
        raise spicerun.BenchError(f"the run did not settle by {1e9 * t_end:.1f} ns: swing "
                                  f"{early:.3f} V then {late:.3f} V, spacings {drift:.3f} deg apart")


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
