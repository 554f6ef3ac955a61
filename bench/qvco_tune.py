#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# qvco_tune.py    QVCO bands, load stress and bias sensitivity
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import calibration, measure, spicerun  # noqa: E402

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

F_TARGET = 5.12e9
F_REF = 160e6
MAX_STEP = 4e-12
CTRL_LOW = 0.30                # usable control range, vdd less this at the top

# Five control steps in one band run. The first segment holds the start-up,
# each later one settles for 0.7 ns before its 1.2 ns window.
BAND_RUN = 11e-9
WINDOWS = [(1.8e-9, 3.0e-9), (3.8e-9, 5.0e-9), (5.8e-9, 7.0e-9),
           (7.8e-9, 9.0e-9), (9.8e-9, 11.0e-9)]
STEP_TIMES = [3.0e-9, 5.0e-9, 7.0e-9, 9.0e-9]

# Band 0 has the largest tank impedance and swing, so the other trim codes
# are checked there alone. The trim code itself is checked at every band.
STRESS_RUN = 3.5e-9
STRESS_FROM = 1.5e-9
STRESS_BAND = 0
TRIM_CODES = range(3, 8)       # every code that start + 3 can leave

# Sensitivity runs hold the control at the lock band's nearest step, and are
# measured in the window of the band runs' first step.
HELD_RUN = WINDOWS[0][1]

FREE_RUN = 6e-9
FREE_FROM = 2e-9
SUPPLY_STEP = 0.01

# The band, stress, free and small-signal runs are independent of each other,
# and so are the three held runs once the band runs have named the lock band,
# so each group goes this many ngspice runs (one thread each) at a time. The
# bench is among the last that the sign-off starts. At four runs at a time
# the qvco_start samples beside it took up to 2.2 times as long as before.
RUNS_AT_ONCE = 2

BLOCKS = ["qvco_core", "coil", "qvco", "div2_cml", "buf_c2c", "div_c2c", "div16_tspc",
          "bias", "clockgen"]
PHASES = ["i", "q", "ib", "qb"]
COILS = [f"l.xclock.xvco.xl{side}.lser#branch" for side in ("ip", "in", "qp", "qn")]


# ----------------------------------------------------------------------------
# Devices on the tank nodes: name, drain, gate, source, bulk
# ----------------------------------------------------------------------------

def tank_devices():
    core = "xclock.xvco.xcore"
    devices = []
    for side in ("ip", "in", "qp", "qn"):
        devices.append((f"core xm{side}", f"xclock.{side}", f"{core}.g{side}",
                        f"{core}.t{side}", "0"))
        devices.append((f"varactor xvs{side}", "vctrl", f"xclock.xvco.s{side}", "vctrl", "vctrl"))
        devices.append((f"varactor xvt{side}", "vctrl", f"{core}.t{side}", "vctrl", "vctrl"))

    # An off bank switch holds its plates at vdd with its gate at 0 V.
    for bit in range(3):
        for tank in ("i", "q"):
            devices.append((f"bank xsw{tank}{bit}", f"{core}.c{tank}p{bit}", f"band{bit}",
                            f"{core}.c{tank}n{bit}", "0"))

    for divider in ("xdiv2", "xdiv2q"):
        node = f"xclock.{divider}"
        devices += [(f"{divider} xmmc_t", f"{node}.msrc", f"{node}.ckp", f"{node}.mtail", "0"),
                    (f"{divider} xmmc_h", f"{node}.mhold", f"{node}.ckn", f"{node}.mtail", "0"),
                    (f"{divider} xmsc_t", f"{node}.ssrc", f"{node}.ckn", f"{node}.stail", "0"),
                    (f"{divider} xmsc_h", f"{node}.shold", f"{node}.ckp", f"{node}.stail", "0")]

    converters = [("xc2c", "d2p", "d2n"), ("xc2cq", "dq2p", "dq2n"),
                  ("xbuf_i", "ip", "in"), ("xbuf_q", "qp", "qn"),
                  ("xbuf_ib", "in", "ip"), ("xbuf_qb", "qn", "qp")]
    for converter, positive, negative in converters:
        node = f"xclock.{converter}"
        devices += [(f"{converter} xmin_p", f"{node}.lowp", f"xclock.{positive}", f"{node}.tail", "0"),
                    (f"{converter} xmin_n", f"{node}.lown", f"xclock.{negative}", f"{node}.tail", "0")]
    return devices


DEVICES = tank_devices()
NODES = sorted({node for device in DEVICES for node in device[1:] if node != "0"})
SIGNALS = NODES + COILS + ["vsup#branch", "vctl#branch"]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def clockgen_core_off():
    """clockgen.sp as written, with the QVCO's bias input tied to vss."""
    text = (ROOT / "spice" / "clockgen.sp").read_text()
    text, renamed = re.subn(r"^(\.subckt\s+)clockgen\b", r"\1clockgen_off", text, flags=re.M | re.I)
    text, tied = re.subn(r"^(xvco\s+(?:\S+\s+){7})vb\b", r"\1vss", text, flags=re.M | re.I)
    if renamed != 1 or tied != 1:
        raise spicerun.BenchError("clockgen.sp no longer has one subckt and one xvco line with vb")
    return text.splitlines()


def control_source(vdd, held=None, ac=False):
    if held is not None:
        return [f"vctl vctrl 0 dc {held:.4f}" + (" ac 1" if ac else "")]
    levels = [CTRL_LOW + k * (vdd - 2 * CTRL_LOW) / 4 for k in range(5)]
    points = [f"0 {levels[0]:.4f}"]
    for k, t_step in enumerate(STEP_TIMES):
        points += [f"{t_step:.2e} {levels[k]:.4f}", f"{t_step + 0.1e-9:.2e} {levels[k + 1]:.4f}"]
    return [f"vctl vctrl 0 dc {levels[0]:.4f} pwl({' '.join(points)})"]


def deck(title, band, code, vdd, control, core_on=True, supply_step=0.0):
    lines = spicerun.head(title, BLOCKS)

    lines.append(spicerun.SOURCE_STEPPING)
    if not core_on:
        lines += clockgen_core_off()
    supply = f"{{vdd + {supply_step}}}" if supply_step else "{vdd}"
    lines += [f"vsup vdd 0 {supply}", "vosc osc_en 0 {vdd}"]
    lines += spicerun.code_sources("band", band, 3)
    lines += spicerun.code_sources("vb", code, 3)
    lines += control
    cell = "clockgen" if core_on else "clockgen_off"
    lines.append("xclock vdd 0 osc_en band0 band1 band2 vb0 vb1 vb2 vctrl "
                 f"clk_i clk_q clk_ib clk_qb div_clk iref 0 {cell}")
    lines += [f"xff_{name} ff_{name} clk_{name} vdd vdd vdd 0 sg13g2_dfrbpq_1"
              for name in PHASES]

    # A balanced divider never toggles, so each gets a short pulse.
    lines += [f"ikickd{k} {node} 0 pulse(0 200u {0.2 + 0.1 * k:.1f}n 20p 20p 100p)"
              for k, node in enumerate(["xclock.d2p", "xclock.dq2p"])]
    return lines


def tank_kick():
    # Pulses across both tanks a quarter period apart start the QVCO within a
    # few cycles.
    return ["ikick xclock.ip xclock.in pulse(0 3m 10p 10p 10p 60p 1)",
            "ikickq xclock.qp xclock.qn pulse(0 3m 60p 10p 10p 60p 1)"]


def oscillate(name, band, code, vdd, t_stop, control=None, supply_step=0.0):
    lines = deck(f"qvco_tune {name}", band, code, vdd,
                 control or control_source(vdd), supply_step=supply_step)
    lines += tank_kick()
    lines += spicerun.transient(MAX_STEP, t_stop, SIGNALS)
    result = spicerun.run_stepped(name, lines, SIGNALS)
    t = result.waves[SIGNALS[0]][0]
    return t, {key: value[1] for key, value in result.waves.items()}, result


def small_signal(band, code, vdd):
    """Control-line capacitance and source impedance at mid control."""
    lines = deck("qvco_tune ac", band, code, vdd, control_source(vdd, vdd / 2, ac=True))
    lines += ["iprobe xclock.xvco.sip xclock.xvco.sin dc 0 ac 1",
              "cshort xclock.ip xclock.in 100p",
              "cshortq xclock.qp xclock.qn 100p",
              ".control", "set num_threads=1",
              "ac dec 50 1e7 8e9",
              "let cctl = real(-imag(vctl#branch)/(2*pi*frequency))",
              "let zsrc = mag(v(xclock.xvco.sip) - v(xclock.xvco.sin))",
              "wrdata waves.txt cctl zsrc",
              ".endc", ".end"]
    folder = Path(os.environ["SIGNOFF_DIR"]) / "ac"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or spicerun.FAILED.search((folder / "run.log").read_text()):
        raise spicerun.BenchError(f"ngspice failed in {folder}")
    return measure.read_wrdata(folder / "waves.txt", ["cctl", "zsrc"])


def free_run(vdd):
    """The divider with the core off, as the logic sees it below the start code."""
    lines = deck("qvco_tune free run", 7, 0, vdd, control_source(vdd, vdd / 2), core_on=False)
    waves = ["v(xclock.d2c)", "v(xclock.ip)", "v(xclock.in)"]
    lines += spicerun.transient(MAX_STEP, FREE_RUN, waves)
    result = spicerun.run_stepped("free", lines, ["d2c", "ip", "in"])
    return result


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def voltage(v, node):
    return 0.0 if node == "0" else v[node]


def stress(t, v, t_from):
    return measure.device_stress(t, v, DEVICES, t_from)


def merge(worst, found):
    return {pair: max(worst[pair], found[pair]) for pair in measure.STRESS_PAIRS}


def summary(worst):
    figures = measure.stress_figures(worst)
    return (f"{figures['stress_device']} {figures['stress_v']:.3f} V, "
            f"gate to bulk {figures['stress_gb_v']:.3f} V")


def core_current(t, v, window):
    inside = (t >= window[0]) & (t <= window[1])
    total = sum(v[coil] for coil in COILS)
    return float(np.mean(total[inside]))


def band_frequencies(t, v):
    diff = v["xclock.ip"] - v["xclock.in"]
    return np.array([measure.frequency(t, diff, 0.0, *window) for window in WINDOWS])


def quarter_lag(t, v, window, f):
    # degrees from an I rising edge to the next Q rising edge (90 when Q trails I)
    rise_i = measure.crossings(t, v["xclock.ip"] - v["xclock.in"], 0.0, "rise")
    rise_q = measure.crossings(t, v["xclock.qp"] - v["xclock.qn"], 0.0, "rise")
    rise_i = rise_i[(rise_i >= window[0]) & (rise_i <= window[1])]
    lags = [(rise_q[rise_q > e][0] - e) * f * 360 for e in rise_i if np.any(rise_q > e)]
    if not lags:
        raise measure.MeasureError("no I and Q edges in the window")
    return float(np.median(lags))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    trim = calibration.codes(corner).bias
    calibration.announce("qvco_tune", bias=trim)
    vctl = np.array([CTRL_LOW + k * (vdd - 2 * CTRL_LOW) / 4 for k in range(5)])
    figures = {}
    cpu = 0.0
    steps = 0

    # bands at the trim code
    freq = np.zeros((8, 5))
    current = np.zeros((8, 5))
    worst = {pair: (0.0, "") for pair in measure.STRESS_PAIRS}
    low = 1.0
    amp = np.zeros(8)
    lags, supply, charge = [], [], []
    stress_codes = [code for code in TRIM_CODES if code != trim]
    calls = [lambda band=band: oscillate(f"band{band}", band, trim, vdd, BAND_RUN)
             for band in range(8)]
    calls += [lambda code=code: oscillate(f"stress_c{code}", STRESS_BAND, code, vdd, STRESS_RUN,
                                          control_source(vdd, CTRL_LOW))
              for code in stress_codes]
    calls += [lambda: free_run(vdd), lambda: small_signal(7, trim, vdd)]
    done = spicerun.together(calls, RUNS_AT_ONCE)
    band_runs, stress_runs = done[:8], done[8:8 + len(stress_codes)]
    free_result, small = done[-2:]

    for band, (t, v, result) in enumerate(band_runs):
        cpu += result.seconds
        steps += result.steps
        freq[band] = band_frequencies(t, v)
        current[band] = [core_current(t, v, window) for window in WINDOWS]
        lags += [quarter_lag(t, v, window, f) for window, f in zip(WINDOWS, freq[band])]
        found = stress(t, v, WINDOWS[0][0])
        worst = merge(worst, found)
        print(f"code {trim} band {band}: worst {summary(found)}")
        keep = t >= WINDOWS[0][0]
        low = min(low, min(v[f"xclock.xvco.xcore.t{side}"][keep].min()
                           for side in ("ip", "in", "qp", "qn")))
        inside = t >= WINDOWS[2][0]
        amp[band] = np.ptp(v["xclock.ip"][inside]) / 2
        window = (t >= WINDOWS[0][0]) & (t <= WINDOWS[-1][1])
        supply.append(-np.trapezoid(v["vsup#branch"][window], t[window])
                      / (t[window][-1] - t[window][0]))
        # charge drawn by each control step, over its ramp and settling time
        for k, t_step in enumerate(STEP_TIMES):
            part = (t >= t_step) & (t <= t_step + 0.8e-9)
            moved = -np.trapezoid(v["vctl#branch"][part], t[part])
            charge.append(moved / (vctl[k + 1] - vctl[k]))

    # stress at the other codes that the trim can leave set
    for code, (t, v, result) in zip(stress_codes, stress_runs):
        cpu += result.seconds
        steps += result.steps
        found = stress(t, v, STRESS_FROM)
        worst = merge(worst, found)
        keep = t >= STRESS_FROM
        print(f"code {code} band {STRESS_BAND}: drain swing "
              f"{np.ptp(v['xclock.ip'][keep]) / 2:.3f} V peak, worst {summary(found)}")

    bands = [(freq[b].min(), freq[b].max()) for b in range(8)]
    figures["f_min_ghz"] = freq[7].min() / 1e9
    figures["f_max_ghz"] = freq[0].max() / 1e9
    figures["overlap_pct"] = measure.band_overlap_pct(bands)
    stressed = measure.stress_figures(worst)
    print(f"stress_v set by {stressed.pop('stress_device')}")
    figures.update(stressed)
    figures["trim_code"] = trim

    # local slopes, and the lock point of the band the search would pick
    slopes = np.array([measure.local_slope(vctl, freq[b]) for b in range(8)]) / 1e6
    pick = int(np.argmin(np.abs(freq[:, 2] - F_TARGET)))
    lock_v = None
    for b in range(8):
        f = freq[b]
        if f.min() <= F_TARGET <= f.max():
            order = np.argsort(f)
            v_at = float(np.interp(F_TARGET, f[order], vctl[order]))
            s_at = float(np.interp(v_at, vctl, slopes[b]))
            print(f"band {b} meets 5.12 GHz at vctrl {v_at:.3f} V, local slope {s_at:.0f} MHz/V")
            if b == pick:
                lock_v, figures["kvco_mhz_per_v"] = v_at, s_at
    if lock_v is None:
        figures["kvco_mhz_per_v"] = float(slopes[pick, 2])
    for b in range(8):
        for name, k in (("lo", 1), ("mid", 2), ("hi", 3)):
            figures[f"slope_b{b}_{name}_mhz_per_v"] = slopes[b, k]
    for b in range(8):
        figures[f"f_b{b}_ghz"] = freq[b, 2] / 1e9

    # varactor linearity: local slope against the half-range average near mid
    ratio_worst = 1.0
    for b in range(8):
        lower = (freq[b, 2] - freq[b, 0]) / (vctl[2] - vctl[0]) / 1e6
        upper = (freq[b, 4] - freq[b, 2]) / (vctl[4] - vctl[2]) / 1e6
        for k, average in ((1, lower), (2, lower), (2, upper), (3, upper)):
            ratio = slopes[b, k] / average
            if abs(ratio - 1) > abs(ratio_worst - 1):
                ratio_worst = ratio

    # bias current and supply sensitivity at the lock band, nearest step
    near = int(np.argmin(np.abs(vctl - (lock_v if lock_v is not None else vdd / 2))))
    neighbour = trim + 1 if trim < 7 else trim - 1
    held = {}
    plan = (("held_trim", trim, 0.0), ("held_code", neighbour, 0.0),
            ("held_supply", trim, SUPPLY_STEP))
    held_runs = spicerun.together([
        lambda name=name, code=code, supply_step=supply_step: oscillate(
            name, pick, code, vdd, HELD_RUN, control_source(vdd, vctl[near]), supply_step)
        for name, code, supply_step in plan], RUNS_AT_ONCE)
    for (name, _, _), (t, v, result) in zip(plan, held_runs):
        cpu += result.seconds
        steps += result.steps
        diff = v["xclock.ip"] - v["xclock.in"]
        held[name] = (measure.frequency(t, diff, 0.0, *WINDOWS[0]),
                      core_current(t, v, WINDOWS[0]))

    (f_trim, i_trim), (f_step, i_step) = held["held_trim"], held["held_code"]
    f_supply = held["held_supply"][0]
    elasticity = ((f_step - f_trim) / f_trim) / ((i_step - i_trim) / i_trim)
    figures["bias_sens_ppm_per_pct"] = elasticity * 1e4
    figures["bias_sens_mhz_per_pct"] = elasticity * 0.01 * f_trim / 1e6
    figures["supply_sens_mhz_per_10mv"] = (f_supply - f_trim) / 1e6 * 0.01 / SUPPLY_STEP
    print(f"sensitivity at band {pick}, vctrl {vctl[near]:.3f} V: code {trim} "
          f"{f_trim / 1e9:.5f} GHz at {1e3 * i_trim:.3f} mA, code {neighbour} "
          f"{f_step / 1e9:.5f} GHz at {1e3 * i_step:.3f} mA, vdd + {1e3 * SUPPLY_STEP:.0f} mV "
          f"{f_supply / 1e9:.5f} GHz")

    # core off: whatever the divider does, the logic counts the converter output
    result = free_result
    cpu += result.seconds
    steps += result.steps
    t, d2c = result.waves["d2c"]
    edges = measure.crossings(t[t >= FREE_FROM], d2c[t >= FREE_FROM], vdd / 2, "rise")
    f_half = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 3 else 0.0
    # count = (f_free / 32) x 1024 / f_ref, where f_free = 2 x the /2 output
    figures["div_free_count"] = 2 * f_half / 32 * 1024 / F_REF
    _, ip = result.waves["ip"]
    _, vin = result.waves["in"]
    tank_off = np.ptp((ip - vin)[t >= FREE_FROM]) / 2

    # small signal: control-line capacitance and the bottom-tank resonance
    cctl = small["cctl"][1][0]
    f_ac, z_src = small["zsrc"]
    below = f_ac < 0.9 * figures["f_min_ghz"] * 1e9
    top = int(np.argmax(z_src[below]))
    f_bottom = f_ac[below][top] if top < np.count_nonzero(below) - 1 else float("nan")

    figures["tune_steps"] = steps
    figures["tune_cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for pair, (peak, name) in worst.items():
        print(f"worst |V{pair}| {peak:.3f} V at {name}")
    print(f"varactor local slope over half-range average, worst {ratio_worst:.2f}")
    print(f"quadrature: Q trails I by {min(lags):.1f} to {max(lags):.1f} deg")
    print(f"drain swing at the trim code, band 0 {amp[0]:.3f} V, band 7 {amp[7]:.3f} V peak")
    print(f"lowest source node {low:.3f} V")
    print(f"core current at the trim code {1e3 * current.min():.2f} to {1e3 * current.max():.2f} mA, "
          f"supply {1e3 * min(supply):.2f} to {1e3 * max(supply):.2f} mA")
    print(f"tank with the core off: {1e3 * tank_off:.1f} mV peak differential")
    print(f"control line, small signal at mid control {1e15 * cctl:.0f} fF, "
          f"large signal {1e15 * min(charge):.0f} to {1e15 * max(charge):.0f} fF")
    if np.isnan(f_bottom):
        print("bottom tank: no source-impedance peak below 0.9 of the lowest output")
    else:
        print(f"bottom tank at {f_bottom / 1e9:.2f} GHz, "
              f"{f_bottom / (figures['f_min_ghz'] * 1e9):.2f} of the lowest output")
    if lock_v is not None:
        print(f"lock point at 5.12 GHz: band {pick}, vctrl {lock_v:.3f} V")


if __name__ == "__main__":
    spicerun.main(main)
