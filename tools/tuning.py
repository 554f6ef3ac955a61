# ----------------------------------------------------------------------------
# tuning.py    Settled tuning table of the transistor QVCO
# ----------------------------------------------------------------------------

import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np

from tools import calibration, measure, spicerun
from tools.gain_table import TAPS

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tb" / "fit"
GENERATOR = "bench/fit.py"
BANDS = 8

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# The three presets and two points between them, as shares of vdd
LEVELS = (TAPS[0], 0.5 * (TAPS[0] + TAPS[1]), TAPS[1], 0.5 * (TAPS[1] + TAPS[2]), TAPS[2])
PRESET_LEVELS = (0, 2, 4)

# The slowest node inside a band run is the varactor reference (1.5 kOhm on
# 2.9 pF, 4.4 ns), so every level is held for five of its time constants.
# While it settles the run takes fixed 10 ps steps (trtol 1000), and each
# window is read at trtol 7.
SETTLE = 22e-9
WINDOW = 2e-9
RAMP = 100e-12
MAX_STEP = 10e-12
TRTOL_SETTLE = 1000
TRTOL_READ = 7

# The tails' ibias settles with 16 ns after the start-up kick, longer than
# a level, so one check run a corner holds the low preset of one band for
# five of those time constants. Its reading must lie within one count of
# the gain set's window (1.25 MHz) of the table's.
CHECK_RUN = 85e-9
CHECK_BAND = 3
CHECK_LIMIT = calibration.F_REF * calibration.RATIO / calibration.LONG_WINDOW

BLOCKS = ["qvco_core", "coil", "qvco", "div2_cml", "buf_c2c", "div_c2c", "div16_tspc",
          "bias", "lpf", "clockgen"]
WAVES = ["v(xclock.ip)", "v(xclock.in)", "v(vctrl)", "i(vsense)"]
NAMES = ["ip", "in", "vctrl", "isense"]


class TuningError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def top_wires(node):
    """The top level's estimated wire loads on one of its nets."""
    text = (ROOT / "spice" / "pll.sp").read_text()
    pattern = re.compile(rf"^\s*(x\w+)\s+{node}\s+vss\s+(cparasitic\s+.*)$", re.M | re.I)
    return [f"{name}_top {node} 0 {rest}" for name, rest in pattern.findall(text)]


def schedule(vdd, levels=LEVELS, settle=SETTLE):
    """Control levels, their read windows and the control's pwl."""
    volts = [share * vdd for share in levels]
    ends = [(k + 1) * (RAMP + settle + WINDOW) for k in range(len(volts))]
    windows = [(end - WINDOW, end) for end in ends]
    points = [(0.0, volts[0])]
    for k in range(1, len(volts)):
        points += [(ends[k - 1], volts[k - 1]), (ends[k - 1] + RAMP, volts[k])]
    points.append((ends[-1], volts[-1]))
    pwl = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    return volts, windows, f"pwl({pwl})"


def deck(title, band, code, vdd, control):
    """clockgen with its product loads, the control held through lpf.sp.

    The varactors' current is sensed behind the filter, so that the
    filter's own capacitors stay out of the charge.
    """
    lines = spicerun.head(title, BLOCKS)
    lines.append(spicerun.SOURCE_STEPPING)
    lines += ["vsup vdd 0 {vdd}", "vload vddl 0 {vdd}", "vosc osc_en 0 {vdd}",
              "vp0 p0 0 0", "vp1 p1 0 0"]
    lines += spicerun.code_sources("band", band, 3)
    lines += spicerun.code_sources("vb", code, 3)
    for name in ["i", "q", "ib", "qb"]:
        lines.append(f"xff_{name} ff_{name} clk_{name} vddl vddl vddl 0 sg13g2_dfrbpq_1")
    lines += [f"vctl ctlin 0 {control}",
              "xlpf 0 ctlin ctlf p0 p1 vdd lpf",
              "vsense ctlf vctrl 0"]
    lines += top_wires("vctrl")
    lines.append("xclock vdd 0 osc_en band0 band1 band2 vb0 vb1 vb2 vctrl "
                 "clk_i clk_q clk_ib clk_qb div_clk iref 0 clockgen")
    start = f".ic v(xclock.ip)={vdd - 0.1:.3f} v(xclock.in)={vdd:.3f} " \
            f"v(xclock.qp)={vdd:.3f} v(xclock.qn)={vdd - 0.05:.3f}"
    lines += [start, ".options klu", ".end"]
    return lines


def piped(name, lines, stops):
    """One transient in pipe mode, read at trtol 7 inside each window of stops.

    stops holds (start, end) windows in time order; the run ends at the
    last end. Where source stepping alone finds no operating point, the run
    is repeated once with ngspice's own steps, as spicerun.run_stepped does.
    """
    try:
        return piped_once(name, lines, stops)
    except spicerun.BenchError:
        log = Path(os.environ["SIGNOFF_DIR"]) / name / "run.log"
        failed = log.exists() and "could not be simulated" in log.read_text()
        if not failed or spicerun.SOURCE_STEPPING not in lines:
            raise
    print(f"{name}: source stepping failed, rerun with Newton and gmin stepping")
    first = spicerun.CPU[name]
    result = piped_once(f"{name}_op", [line for line in lines if line != spicerun.SOURCE_STEPPING], stops)
    result.seconds += first
    return result


def piped_once(name, lines, stops):
    run = spicerun.PipeRun(name, lines)
    step = f"{MAX_STEP:.4e}"
    stop_time = stops[-1][1]
    try:
        run.send(["set num_threads=1", "save " + " ".join(WAVES),
                  f"option trtol={TRTOL_SETTLE}",
                  f"stop when time > {stops[0][0]:.4e}",
                  f"tran {step} {stop_time:.4e} 0 {step}"])
        for k, (start, end) in enumerate(stops):
            if k > 0:
                run.send([f"option trtol={TRTOL_SETTLE}", "delete all",
                          f"stop when time > {start:.4e}", "resume"])
            commands = [f"option trtol={TRTOL_READ}", "delete all"]
            if k < len(stops) - 1:
                commands.append(f"stop when time > {end:.4e}")
            run.send(commands + ["resume"])
        usage = run.send(["wrdata waves.txt " + " ".join(WAVES), "rusage all"])
    finally:
        run.close()
    if run.process.returncode != 0:
        raise spicerun.BenchError(f"ngspice failed in {run.folder}")
    steps = re.findall(r"Transient timepoints\s*=\s*(\d+)", usage)
    if not steps:
        raise spicerun.BenchError(f"no transient step count in {run.folder / 'run.log'}")
    waves = measure.read_wrdata(run.folder / "waves.txt", NAMES)
    t = waves["ip"][0]
    if t[-1] < stop_time * (1 - 1e-6):
        raise spicerun.BenchError(f"{name} stopped at {t[-1] * 1e9:.2f} ns")
    return spicerun.Result(waves, int(steps[-1]), run.seconds)


def check_run(code, vdd):
    """Frequency of the check band held at the low preset, and the CPU time."""
    volts, _, _ = schedule(vdd)
    lines = deck("tuning check", CHECK_BAND, code, vdd, f"dc {volts[0]:.4f}")
    window = (CHECK_RUN - WINDOW, CHECK_RUN)
    result = piped("tuning_check", lines, [window])
    return measure.frequency(*tank(result.waves), 0.0, *window), result.seconds


def check(table_freq, check_freq):
    """Difference (Hz) of the check run from the table, failing above CHECK_LIMIT."""
    if not (_number(table_freq) and _number(check_freq) and table_freq > 0 and check_freq > 0):
        raise TuningError(f"check frequencies {table_freq!r} and {check_freq!r} are not positive")
    moved = check_freq - table_freq
    if abs(moved) > CHECK_LIMIT:
        raise TuningError(f"band {CHECK_BAND} reads {table_freq / 1e6:.3f} MHz at the low preset, "
                          f"{moved / 1e6:+.3f} MHz off the {CHECK_RUN * 1e9:.0f} ns check run")
    return moved


def band_run(band, code, vdd, levels=LEVELS, settle=SETTLE, label=""):
    """Frequency, mean vctrl and control-line capacitance of one band."""
    volts, windows, control = schedule(vdd, levels, settle)
    lines = deck(f"tuning band {band}", band, code, vdd, control)
    result = piped(f"{label}tuning_b{band}", lines, windows)
    waves = result.waves
    figures = figures_of(*tank(waves), waves["vctrl"][1], waves["isense"][1], windows)
    figures["band"] = band
    return figures, result.seconds


def tank(waves):
    """Time and the I tank's differential voltage.

    The tank's sine crosses zero with a steep, straight slope, so its
    crossings read the frequency with less noise than the buffer's edges.
    """
    t, positive = waves["ip"]
    return t, positive - waves["in"][1]


def figures_of(t, clock, control, current, windows, level=0.0):
    """Frequency (crossings of clock at level), mean vctrl and charge over
    voltage between windows."""
    t, clock = measure._waveform(t, clock, "clock")
    _, control = measure._waveform(t, control, "vctrl")
    _, current = measure._waveform(t, current, "current")
    if len(windows) < 3:
        raise measure.MeasureError(f"{len(windows)} windows, at least 3 needed")

    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    volts, freqs, charges = [], [], []
    for start, stop in windows:
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"no samples from {start:.3e} to {stop:.3e} s")
        freqs.append(measure.frequency(t, clock, level, start, stop))
        span = t[inside][-1] - t[inside][0]
        volts.append(np.trapezoid(control[inside], t[inside]) / span)
        charges.append(np.trapezoid(charge[inside], t[inside]) / span)

    capacitance, between = [], []
    for k in range(1, len(windows)):
        moved = volts[k] - volts[k - 1]
        if abs(moved) < 1e-3:
            raise measure.MeasureError(f"vctrl moved {1e3 * moved:.2f} mV between windows")
        capacitance.append((charges[k] - charges[k - 1]) / moved)
        between.append(0.5 * (volts[k] + volts[k - 1]))
    return {"control": np.array(volts), "freq": np.array(freqs),
            "c_level": np.array(between), "c_var": np.array(capacitance)}


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def header(corner):
    return f"tuning_{corner}.toml    Generated by make fit ({GENERATOR}), do not edit"


def text(corner, code, vdd, bands):
    """The table as written under tb/fit. bands maps band to figures_of()."""
    rule = "# " + "-" * 76
    lines = [rule, f"# {header(corner)}", rule,
             f'corner   = "{corner}"', f"bias     = {code}",
             f"vdd      = {vdd:.4f}"]

    def row(values, digits):
        return "[" + ", ".join(f"{value:.{digits}f}" for value in values) + "]"

    for band in sorted(bands):
        figures = bands[band]
        lines += ["", "[[band]]", f"band     = {band}",
                  f"vctrl_v  = {row(figures['control'], 5)}",
                  f"freq_mhz = {row(np.asarray(figures['freq']) / 1e6, 2)}",
                  f"c_at_v   = {row(figures['c_level'], 5)}",
                  f"c_var_ff = {row(np.asarray(figures['c_var']) * 1e15, 2)}"]
    return "\n".join(lines) + "\n"


def read(path, corner):
    """Table of one corner: bias code, vdd and band figures as figures_of() gives."""
    try:
        content = Path(path).read_text()
        data = tomllib.loads(content)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TuningError(f"cannot read the tuning table {path}: {error}") from None
    if not re.search(rf"^# {re.escape(header(corner))}$", content[:400], re.M):
        raise TuningError(f"{path} does not say that make fit wrote it for {corner}")
    if data.get("corner") != corner:
        raise TuningError(f"{path} holds corner {data.get('corner')!r}, not {corner!r}")
    code, vdd = data.get("bias"), data.get("vdd")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 7:
        raise TuningError(f"{path}: bias = {code!r} is not a code from 0 to 7")
    if not _number(vdd) or not 0.5 < vdd < 2.0:
        raise TuningError(f"{path}: vdd = {vdd!r} is not a supply")

    bands = {}
    for entry in data.get("band", []):
        band = entry.get("band")
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS or band in bands:
            raise TuningError(f"{path}: band {band!r} is not a new band code")
        arrays = {}
        for key, name, scale, size in (("vctrl_v", "control", 1.0, len(LEVELS)),
                                       ("freq_mhz", "freq", 1e6, len(LEVELS)),
                                       ("c_at_v", "c_level", 1.0, len(LEVELS) - 1),
                                       ("c_var_ff", "c_var", 1e-15, len(LEVELS) - 1)):
            values = entry.get(key)
            if not isinstance(values, list) or len(values) != size or not all(map(_number, values)):
                raise TuningError(f"{path}: band {band} {key} must be {size} numbers")
            arrays[name] = np.array(values, dtype=float) * scale
        if np.any(np.diff(arrays["control"]) <= 0) or np.any(arrays["freq"] <= 0):
            raise TuningError(f"{path}: band {band} needs rising vctrl and positive frequencies")
        if np.any(arrays["c_var"] <= 0):
            raise TuningError(f"{path}: band {band} has a control-line capacitance that is not positive")
        arrays["band"] = band
        bands[band] = arrays
    if sorted(bands) != list(range(BANDS)):
        raise TuningError(f"{path} holds bands {sorted(bands)}, not 0 to {BANDS - 1}")
    return {"corner": corner, "bias": code, "vdd": float(vdd), "bands": bands}


def table(corner):
    """The committed table of one corner, checked against the corner's codes and supply."""
    found = read(FOLDER / f"tuning_{corner}.toml", corner)
    trim = calibration.codes(corner).bias
    if found["bias"] != trim:
        raise TuningError(f"tuning_{corner}.toml was run at bias {found['bias']}, "
                          f"the codes give {trim}")
    return found


def band_of(corner, band, vdd):
    """One band's figures from the committed table of a corner, which must
    have been run at vdd."""
    found = table(corner)
    if abs(found["vdd"] - vdd) > 1e-4:
        raise TuningError(f"the tuning table was run at {found['vdd']:.4f} V, "
                          f"the bench at {vdd:.4f} V")
    return dict(found["bands"][band])


def presets(found):
    """Frequency (Hz) of every band at the low, mid and high preset."""
    return [[float(found["bands"][band]["freq"][k]) for k in PRESET_LEVELS]
            for band in range(BANDS)]


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
