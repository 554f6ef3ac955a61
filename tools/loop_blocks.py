# ----------------------------------------------------------------------------
# loop_blocks.py    Tuning, filter and pump block runs for the loop model
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model.gainset import GainSetError, Tuning
from tools import calibration, measure, spicerun, tuning

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

F_REF = 160e6
PERIOD = 1.0 / F_REF
RATIO = 32

# A 10 ps step moved the pump gain by 0.2% and the offset by 0.03 ps against
# 4.9 ps at tt, and 20 ps lost 5% of the gain.
PULSE_STEP = 10e-12

# Filter fit
AC_FROM, AC_TO = 1e3, 2e9
FIT_TOLERANCE = 0.03

# Pulsed pump runs: the divided clock runs free from the TSPC, and the
# reference is placed level with it, then late and early by OFFSET. The
# first cycles of each group are dropped.
OFFSET = 40e-12
PULSE_PLAN = (0, 0, 1, 1, 1, -1, -1, -1)
PULSE_KEEP = {0: (1,), 1: (3, 4), -1: (6, 7)}
RELEASE = 1e-9                  # earliest PFD enable
CLOCK_EDGE = 40e-12
SOURCE_RESISTANCE = 100
DIVIDER_WIRE = "8f"             # div_clk wire in clockgen
EDGE_TOLERANCE = 1e-12

PUMP_BLOCKS = ["pfd", "opamp", "cp", "lpf", "bias"]
PULSE_BLOCKS = ["div16_tspc"] + PUMP_BLOCKS


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def bias_code():
    """QVCO bias code that the calibration leaves at this corner."""
    return calibration.codes(os.environ["SIGNOFF_CORNER"]).bias


def control_block(commands):
    return [".control", "set num_threads=1"] + commands + [".endc", ".end"]


def top_wires(node):
    """The top level's estimated wire loads on one of its nets."""
    text = (ROOT / "spice" / "pll.sp").read_text()
    pattern = re.compile(rf"^\s*(x\w+)\s+{node}\s+vss\s+(cparasitic\s+.*)$", re.M | re.I)
    return [f"{name}_top {node} 0 {rest}" for name, rest in pattern.findall(text)]


# ----------------------------------------------------------------------------
# Oscillator tuning and control-line charge
# ----------------------------------------------------------------------------

def tune(band, vdd):
    """Frequency and control-line capacitance of one band, from the corner's
    committed tuning table, which make fit rebuilds and CI holds equal."""
    try:
        return tuning.band_of(os.environ["SIGNOFF_CORNER"], band, vdd)
    except (tuning.TuningError, calibration.CodesError) as error:
        raise spicerun.BenchError(str(error)) from None


def lock_point(figures, target, vdd):
    """Lock voltage, local slope and control-line capacitance of one tuned band.

    figures is what tune() returns. The lock voltage must lie in the usable
    control range, 0.30 V from either rail.
    """
    try:
        tuning = Tuning(figures["band"], figures["control"], figures["freq"])
        level = tuning.control_at(target)
    except GainSetError as error:
        raise spicerun.BenchError(str(error)) from None
    if not 0.30 <= level <= vdd - 0.30:
        raise spicerun.BenchError(f"band {figures['band']} reaches {target / 1e9:.4f} GHz at "
                                  f"{level:.3f} V, outside 0.30 V to vdd - 0.30 V")
    c_level = measure._array(figures["c_level"], "c_level")
    c_var = measure._array(figures["c_var"], "c_var")
    if c_level.size != c_var.size or c_level.size < 2 or np.any(np.diff(c_level) <= 0):
        raise measure.MeasureError("control-line capacitance needs rising levels, one value each")
    return level, tuning.slope(level), float(np.interp(level, c_level, c_var))


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

def filter_values(vdd):
    """R1, C1, C2, R3 and the filter's own load on vctrl, from two .ac runs."""
    level = 0.5 * vdd
    lines = spicerun.head("model filter", PUMP_BLOCKS)
    lines += [".param drive_in=1 drive_ctl=0",
              "vsup vdd 0 {vdd}", "vp0 p0 0 0", "vp1 p1 0 0",
              f"vin  in    0 dc {level:.4f} ac {{drive_in}}",
              f"vctl vctrl 0 dc {level:.4f} ac {{drive_ctl}}",
              "xlpf 0 in vctrl p0 p1 vdd lpf"]
    lines += control_block([
        f"ac dec 20 {AC_FROM:.3g} {AC_TO:.3g}",
        "let yr = -real(i(vin))", "let yi = -imag(i(vin))",
        "wrdata input.txt yr yi",
        "alterparam drive_in=0", "alterparam drive_ctl=1", "reset",
        f"ac dec 20 {AC_FROM:.3g} {AC_TO:.3g}",
        "let yr = -real(i(vctl))", "let yi = -imag(i(vctl))",
        "wrdata control.txt yr yi"])
    folder, _, _ = spicerun.simulate("filter", lines)

    data = measure.read_wrdata(folder / "input.txt", ["yr", "yi"])
    f, real = data["yr"]
    y_in = real + 1j * data["yi"][1]
    data = measure.read_wrdata(folder / "control.txt", ["yr", "yi"])
    return fit_filter(f, y_in, data["yr"][1] + 1j * data["yi"][1])


def fit_filter(f, y_in, y_ctl):
    """R1 C1 C2 from the input admittance with vctrl held, R3 from vctrl."""
    f = np.asarray(f, dtype=float)
    y_in = np.asarray(y_in, dtype=complex)
    y_ctl = np.asarray(y_ctl, dtype=complex)
    if not (f.shape == y_in.shape == y_ctl.shape) or f.size < 10:
        raise spicerun.BenchError("filter sweeps differ in length or are too short")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y_in)) and np.all(np.isfinite(y_ctl))):
        raise spicerun.BenchError("filter sweeps hold NaN or infinite values")
    if np.any(np.diff(f) <= 0) or f[0] > 1e5 or f[-1] < 1e8:
        raise spicerun.BenchError("filter sweep must rise from below 100 kHz to above 100 MHz")
    if y_ctl.real[0] <= 0:
        raise spicerun.BenchError("no conductance from vctrl to the held input")
    omega = 2 * np.pi * f

    # R3 from the control side at the lowest frequency, its shunt load at 100 MHz
    r3 = 1.0 / y_ctl.real[0]
    near = int(np.argmin(np.abs(f - 100e6)))
    c_ctl = y_ctl.imag[near] / omega[near]
    branches = y_in - 1.0 / r3

    def model(params):
        r1, c1, c2 = np.exp(params)
        return 1j * omega * c2 + 1.0 / (r1 + 1.0 / (1j * omega * c1))

    def residual(params):
        error = (model(params) - branches) / np.abs(branches)
        return np.concatenate([error.real, error.imag])

    start = np.array([1.0 / branches.real[-1], branches.imag[0] / omega[0],
                      branches.imag[-1] / omega[-1]])
    if np.any(start <= 0):
        raise spicerun.BenchError("filter admittance has no R1 C1 C2 shape")
    fit = least_squares(residual, np.log(start), method="lm")
    worst = float(np.max(np.abs(model(fit.x) - branches) / np.abs(branches)))
    if not fit.success or worst > FIT_TOLERANCE:
        raise spicerun.BenchError(f"filter admittance departs {100 * worst:.1f}% from R1 C1 C2")
    r1, c1, c2 = np.exp(fit.x)
    return {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c_ctl": c_ctl, "fit_pct": 100 * worst}


# ----------------------------------------------------------------------------
# Static pump
# ----------------------------------------------------------------------------

def pump_supply(vdd):
    lines = ["vsup vdd 0 {vdd}", "ven_bias ben 0 {vdd}",
             "xbias vdd 0 ben vb0 vb1 vb2 vb ibias iref 0 bias"]
    lines += spicerun.code_sources("vb", bias_code(), 3)
    return lines


def pump_static(vdd):
    """Sink and source current against output level for all 16 codes."""
    low, high = 0.30, vdd - 0.30
    lines = spicerun.head("model pump static", PUMP_BLOCKS)
    lines += pump_supply(vdd)
    lines += [".param bit0=0 bit1=0 bit2=0 bit3=0 sink=0 source=0",
              "vicp0 icp0 0 {bit0*vdd}", "vicp1 icp1 0 {bit1*vdd}",
              "vicp2 icp2 0 {bit2*vdd}", "vicp3 icp3 0 {bit3*vdd}",
              "vup  up  0 {sink*vdd}", "vupb upb 0 {(1-sink)*vdd}",
              "vdn  dn  0 {source*vdd}", "vdnb dnb 0 {(1-source)*vdd}",
              f"vhold out 0 dc {0.5 * vdd:.4f} ac 1",
              "xcp vdd 0 up upb dn dnb out iref icp0 icp1 icp2 icp3 cp"]
    lines += [line.replace(" cpout ", " out ") for line in top_wires("cpout")]

    commands = []
    for code in range(16):
        bits = [(code >> k) & 1 for k in range(4)]
        commands += [f"alterparam bit{k}={bit}" for k, bit in enumerate(bits)]
        for state, (sink, source) in (("sink", (1, 0)), ("source", (0, 1))):
            commands += [f"alterparam sink={sink}", f"alterparam source={source}", "reset",
                         f"dc vhold {low:.4f} {high:.4f} 0.02",
                         "let current = i(vhold)",
                         f"wrdata {state}_{code}.txt current"]
    commands += ["alterparam sink=0", "alterparam source=0",
                 "alterparam bit0=0", "alterparam bit1=0", "alterparam bit2=0", "alterparam bit3=0",
                 "reset", "ac dec 10 10meg 100meg",
                 "let cout = -imag(i(vhold))/(2*pi*real(frequency))",
                 "wrdata output.txt cout"]
    lines += control_block(commands)
    folder, _, _ = spicerun.simulate("pump_static", lines)

    table = {}
    for code in range(16):
        sink = measure.read_wrdata(folder / f"sink_{code}.txt", ["current"])["current"]
        source = measure.read_wrdata(folder / f"source_{code}.txt", ["current"])["current"]
        # the sink draws from the holding source, the source feeds it
        table[code] = (sink[0], -sink[1], source[1])
    output = measure.read_wrdata(folder / "output.txt", ["cout"])["cout"][1]
    return table, float(np.mean(output))


def static_current(table, code, level):
    levels, sink, source = table[code]
    if not levels[0] <= level <= levels[-1]:
        raise spicerun.BenchError(f"lock level {level:.3f} V outside the pump sweep")
    return 0.5 * (np.interp(level, levels, sink) + np.interp(level, levels, source))


# ----------------------------------------------------------------------------
# Clocks at the PFD
# ----------------------------------------------------------------------------

def reference(trains):
    """Reference through a source resistance and a kit buffer.

    trains holds (start, count) pairs, count 0 for a train without end. The
    trains are in series and each is low outside its own pulses.
    """
    lines = []
    node = "0"
    for k, (start, count) in enumerate(trains):
        top = f"refsrc{k}"
        tail = f" {count}" if count else ""
        lines.append(f"vref{k} {top} {node} pulse(0 {{vdd}} {start:.6e} {CLOCK_EDGE:.1e} "
                     f"{CLOCK_EDGE:.1e} {PERIOD / 2 - CLOCK_EDGE:.6e} {PERIOD:.6e}{tail})")
        node = top
    lines += [f"rref {node} refin {SOURCE_RESISTANCE}",
              "vrefs vddr 0 {vdd}",
              "xrefbuf ref refin vddr 0 sg13g2_buf_1"]
    return lines


def divider():
    """Divided clock from a TSPC /16 driven at its input, as the C2C drives it.

    Its four state nodes start low, so that every run divides in one phase.
    """
    period = PERIOD * 2 / RATIO
    return [f"vdivsrc divsrc 0 pulse(0 {{vdd}} 0.2n {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} "
            f"{period / 2 - CLOCK_EDGE:.6e} {period:.6e})",
            f"rdiv divsrc divin {SOURCE_RESISTANCE}",
            "xdivp vdd 0 divin div div16_tspc",
            f"xcw_div div 0 cparasitic c={DIVIDER_WIRE}",
            ".ic v(xdivp.q1)=0 v(xdivp.q2)=0 v(xdivp.q3)=0 v(xdivp.q4)=0"]


def rising(waves, name, vdd):
    t, v = waves[name]
    return measure.crossings(t, v, vdd / 2, "rise")


def clock_timing(vdd):
    """First divided edge that the pulsed runs use, and the reference path's delay.

    The PFD is held in reset, so both clocks see its input load alone. The
    first edge lies half a period after the earliest enable, so that the PFD
    can be released between divided edges.
    """
    lines = spicerun.head("model clock timing", ["div16_tspc", "pfd"])
    lines += ["vsup vdd 0 {vdd}", "ven en 0 0"]
    lines += reference([(RELEASE, 2)])
    lines += divider()
    lines.append("xpfd vdd 0 ref div en up upb dn dnb pfd")
    stop = RELEASE + PERIOD / 2 + 2 * PERIOD
    lines += spicerun.transient(PULSE_STEP, stop, ["v(ref)", "v(div)"])
    waves = spicerun.run("clock_timing", lines, ["ref", "div"]).waves
    return divider_timing(rising(waves, "ref", vdd), rising(waves, "div", vdd))


def divider_timing(ref, div):
    """First divided edge half a period past the release, and the reference delay."""
    if ref.size < 1 or div.size < 2:
        raise spicerun.BenchError("the reference buffer or the divider did not switch")
    if abs(np.diff(div)[-1] - PERIOD) > EDGE_TOLERANCE:
        raise spicerun.BenchError(f"the divider's period is {np.diff(div)[-1] * 1e9:.4f} ns")
    later = div[div > RELEASE + PERIOD / 2]
    if later.size < 1:
        raise spicerun.BenchError("no divided edge after the release")
    return float(later[0]), float(ref[0] - RELEASE)


def pulse_trains(first, delay):
    """Reference trains that lead or trail the divided edges by the plan."""
    trains = []
    k = 0
    while k < len(PULSE_PLAN):
        sign = PULSE_PLAN[k]
        count = 1
        while k + count < len(PULSE_PLAN) and PULSE_PLAN[k + count] == sign:
            count += 1
        trains.append((first + k * PERIOD - sign * OFFSET - delay, count))
        k += count
    return trains


# ----------------------------------------------------------------------------
# Pulsed pump
# ----------------------------------------------------------------------------

def pump_pulsed(vdd, code, level, c_load, timing):
    """Signed charge per second of div lag, and the static offset.

    timing is the first divided edge and the reference delay from
    clock_timing(). The offset is div - ref at the PFD's inputs.
    """
    first, delay = timing
    lines = spicerun.head(f"model pump pulsed code {code}", PULSE_BLOCKS)
    lines += pump_supply(vdd)
    lines += spicerun.code_sources("icp", code, 4)
    lines += reference(pulse_trains(first, delay))
    lines += divider()
    release = first - PERIOD / 2
    lines += ["vp0 p0 0 0", "vp1 p1 0 0",
              f"ven en 0 pwl(0 0 {release:.4e} 0 {release + 50e-12:.4e} {{vdd}})",
              "xpfd vdd 0 ref div en up upb dn dnb pfd",
              "xcp vdd 0 up upb dn dnb cpout iref icp0 icp1 icp2 icp3 cp",
              "vq cpout fin 0",
              "xlpf 0 fin vctrl p0 p1 vdd lpf"]
    lines += top_wires("cpout") + top_wires("vctrl")

    # The varactors' measured control-line capacitance stands for the QVCO,
    # which would cost a minute a run and adds nothing else to the filter.
    lines.append(f"cvaractor vctrl 0 {c_load:.4e}")
    lines.append(f".ic v(cpout)={level:.4f} v(fin)={level:.4f} v(vctrl)={level:.4f} "
                 f"v(xlpf.zero)={level:.4f}")
    stop = first + len(PULSE_PLAN) * PERIOD
    lines += spicerun.transient(PULSE_STEP, stop, ["v(ref)", "v(div)", "i(vq)"])
    waves = spicerun.run(f"pump_c{code}", lines, ["ref", "div", "iq"]).waves
    t, current = waves["iq"]
    return pulse_gain(t, current, rising(waves, "ref", vdd), rising(waves, "div", vdd), first)


def pulse_gain(t, current, ref, div, first):
    """Signed charge per second of div lag, and the static offset.

    Each cycle's charge is taken over one reference period centred on its
    divided edge, so that the whole pulse and its reset fall inside. The
    lag of each kept cycle is div - ref as the PFD's inputs see it.
    """
    t, current = measure._waveform(t, current, "current")
    ref = np.asarray(ref, dtype=float)
    div = np.asarray(div, dtype=float)
    charges, lags = {}, {}
    for k in sorted(sum(PULSE_KEEP.values(), ())):
        centre = first + k * PERIOD
        if t[0] > centre - PERIOD / 2 or t[-1] < centre + PERIOD / 2:
            raise measure.MeasureError(f"pump run does not cover cycle {k}")
        near_div = div[np.abs(div - centre) < PERIOD / 4]
        near_ref = ref[np.abs(ref - centre) < PERIOD / 4]
        if near_div.size != 1 or near_ref.size != 1:
            raise measure.MeasureError(f"cycle {k} has {near_ref.size} reference and "
                                       f"{near_div.size} divided edges")
        lags[k] = near_div[0] - near_ref[0]
        inside = (t >= centre - PERIOD / 2) & (t <= centre + PERIOD / 2)
        charges[k] = np.trapezoid(current[inside], t[inside])
    mean = {sign: np.mean([charges[k] for k in keep]) for sign, keep in PULSE_KEEP.items()}
    lag = {sign: np.mean([lags[k] for k in keep]) for sign, keep in PULSE_KEEP.items()}
    if lag[1] - lag[-1] < OFFSET:
        raise measure.MeasureError(f"late and early cycles lie {1e12 * (lag[1] - lag[-1]):.1f} ps "
                                   "apart at the PFD")
    pump = (mean[1] - mean[-1]) / (lag[1] - lag[-1])
    if pump == 0:
        raise measure.MeasureError("the pump moved no charge for a phase offset")
    return pump, lag[0] - mean[0] / pump
