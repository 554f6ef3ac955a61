#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    Block measurements and the linear loop model
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import gainset, jitter, loop as network  # noqa: E402
from tools import calibration, gain_table, loop_blocks as blocks, measure, spicerun  # noqa: E402

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

RATIO = 32
TARGETS = np.linspace(5.00e9, 5.20e9, 21)
FIRST_BANDS = (3, 4)

# Tuning runs: the control steps through the presets and two points between
# them, each held until the varactors' charge has settled through R3.
LEVELS = (gainset.PRESETS[0], 0.5 * (gainset.PRESETS[0] + gainset.PRESETS[1]), gainset.PRESETS[1],
          0.5 * (gainset.PRESETS[1] + gainset.PRESETS[2]), gainset.PRESETS[2])
STEPS_PER_CYCLE = 40
MAX_STEP = 1.0 / (5.12e9 * STEPS_PER_CYCLE)
START = 5.0e-9
SEGMENT = 3.0e-9
WINDOW = 1.5e-9
RAMP = 100e-12

CLOCK_BLOCKS = ["qvco_core", "coil", "qvco", "div2_cml", "buf_c2c", "div16_tspc",
                "bias", "lpf", "clockgen"]


# ----------------------------------------------------------------------------
# Oscillator tuning and control-line charge
# ----------------------------------------------------------------------------

def segments(vdd):
    """Control voltages and their windows."""
    levels = [share * vdd for share in LEVELS]
    ends = [START + k * SEGMENT for k in range(len(levels))]
    windows = [(end - WINDOW, end) for end in ends]
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        step = ends[k - 1]
        points += [(step, levels[k - 1]), (step + RAMP, levels[k])]
    points.append((ends[-1], levels[-1]))
    pwl = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    return levels, windows, f"pwl({pwl})", ends[-1]


def tuning_deck(band, vdd):
    levels, windows, control, stop = segments(vdd)
    lines = spicerun.head(f"model tuning band {band}", CLOCK_BLOCKS)
    lines += ["vsup vdd 0 {vdd}", "vload vddl 0 {vdd}", "vosc osc_en 0 {vdd}",
              "vp0 p0 0 0", "vp1 p1 0 0"]
    lines += spicerun.code_sources("band", band, 3)
    lines += spicerun.code_sources("vb", blocks.bias_code(), 3)
    for name in ["i", "q", "ib", "qb"]:
        lines.append(f"xff_{name} ff_{name} clk_{name} vddl vddl vddl 0 sg13g2_dfrbpq_1")

    # Control held through the filter, and the varactors' current sensed
    # behind it so that the filter's own capacitors stay out of the charge.
    lines += [f"vctl ctlin 0 {control}",
              "xlpf 0 ctlin ctlf p0 p1 vdd lpf",
              "vsense ctlf vctrl 0"]
    lines += blocks.top_wires("vctrl")
    lines.append("xclock vdd 0 osc_en band0 band1 band2 vb0 vb1 vb2 vctrl "
                 "clk_i clk_q clk_ib clk_qb div_clk iref clockgen")
    lines.append(f".ic v(xclock.ip)={vdd - 0.1:.3f} v(xclock.in)={vdd:.3f} "
                 f"v(xclock.qp)={vdd:.3f} v(xclock.qn)={vdd - 0.05:.3f}")
    lines += spicerun.transient(MAX_STEP, stop, ["v(clk_i)", "v(vctrl)", "i(vsense)"])
    return lines, levels, windows


def tune(band, vdd):
    """Frequency and control-line capacitance of one band."""
    lines, levels, windows = tuning_deck(band, vdd)
    waves = spicerun.run(f"tune_b{band}", lines, ["clk_i", "vctrl", "isense"]).waves
    t, clock = waves["clk_i"]
    figures = tuning_figures(t, clock, waves["vctrl"][1], waves["isense"][1], windows, vdd)
    figures["band"] = band
    return figures


def tuning_figures(t, clock, control, current, windows, vdd):
    """Frequency, mean vctrl and charge over voltage between windows."""
    t, clock = measure._waveform(t, clock, "clock")
    _, control = measure._waveform(t, control, "vctrl")
    _, current = measure._waveform(t, current, "current")
    if len(windows) < 3:
        raise measure.MeasureError(f"{len(windows)} windows, at least 3 needed")

    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    volts, freqs, charges = [], [], []
    for start, stop in windows:
        inside = (t >= start) & (t <= stop)
        freqs.append(measure.frequency(t, clock, vdd / 2, start, stop))
        span = t[inside][-1] - t[inside][0]
        volts.append(np.trapezoid(control[inside], t[inside]) / span)
        charges.append(np.trapezoid(charge[inside], t[inside]) / span)

    # Window means of charge and voltage, so that what is left of the
    # settling through R3 enters both alike.
    capacitance, between = [], []
    for k in range(1, len(windows)):
        moved = volts[k] - volts[k - 1]
        if abs(moved) < 1e-3:
            raise measure.MeasureError(f"vctrl moved {1e3 * moved:.2f} mV between windows")
        capacitance.append((charges[k] - charges[k - 1]) / moved)
        between.append(0.5 * (volts[k] + volts[k - 1]))
    return {"control": np.array(volts), "freq": np.array(freqs),
            "c_level": np.array(between), "c_var": np.array(capacitance)}


def survey(vdd):
    """Tune bands until every target's band and its rival are known.

    The rival is the next band on the target's side, which the search may
    prefer and the coverage check may fall back to.
    """
    tuned = spicerun.together([lambda band=band: tune(band, vdd) for band in FIRST_BANDS])
    seen = dict(zip(FIRST_BANDS, tuned))
    while True:
        tunings = [gainset.Tuning(b, s["control"], s["freq"]) for b, s in seen.items()]
        mid = {t.band: t.frequency(0.5 * vdd) for t in tunings}
        codes = sorted(mid)
        if any(mid[a] <= mid[b] for a, b in zip(codes, codes[1:])):
            raise spicerun.BenchError("band frequency does not fall with the band code")
        step = (mid[codes[0]] - mid[codes[-1]]) / (codes[-1] - codes[0])

        wanted = set()
        for target in TARGETS:
            nearest = min(mid, key=lambda band: abs(mid[band] - target))
            rival = nearest - 1 if target > mid[nearest] else nearest + 1
            guess = nearest + round((mid[nearest] - target) / step)
            wanted |= {band for band in (nearest, rival, guess) if 0 <= band <= 7}
        missing = sorted(wanted - set(seen))
        if not missing:
            return seen
        seen[missing[0]] = tune(missing[0], vdd)


# ----------------------------------------------------------------------------
# Lock points
# ----------------------------------------------------------------------------

def lock_points(seen, vdd):
    tunings = {b: gainset.Tuning(b, s["control"], s["freq"]) for b, s in seen.items()}
    points, uncovered = [], []
    for target in TARGETS:
        f_ref = target / RATIO
        try:
            band = gainset.search(list(tunings.values()), target, vdd)
        except gainset.CoverageError:
            uncovered.append(target)
            continue
        tuning = tunings[band]
        level = tuning.control_at(target)
        exact, readings = gainset.count_difference(tuning, target, f_ref, vdd)
        survey_c = seen[band]
        c_var = float(np.interp(level, survey_c["c_level"], survey_c["c_var"]))
        for difference in readings:
            points.append({"target": target, "f_ref": f_ref, "band": band, "level": level,
                           "kvco": tuning.slope(level), "c_var": c_var, "count": exact,
                           "difference": difference,
                           "code": gain_table.pump_code(difference)})
    if not points:
        raise spicerun.BenchError("no target is covered by any band")
    return points, uncovered


def evaluate(points, filter_, pump_table, c_out, pulsed):
    for point in points:
        static = blocks.static_current(pump_table, point["code"], point["level"])
        ratio = pulsed[point["code"]]["ratio"]
        point["static"] = static
        point["pump"] = static * ratio * np.sign(pulsed[point["code"]]["pump"])
        point["c3"] = point["c_var"] + filter_["c_ctl"]
        figures = {"r1": filter_["r1"], "c1": filter_["c1"], "c2": filter_["c2"] + c_out,
                   "r3": filter_["r3"], "c3": point["c3"], "pump": point["pump"],
                   "kvco": point["kvco"], "f_ref": point["f_ref"], "ratio": RATIO}
        model = network.Loop.from_figures(figures)
        point["loop"] = model
        point["bandwidth"] = network.bandwidth(model)
        point["margin"] = network.sampled_phase_margin(model)
        point["margin_continuous"] = network.phase_margin(model)
    return points


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def measure_blocks(vdd):
    filter_ = blocks.filter_values(vdd)
    seen = survey(vdd)
    points, uncovered = lock_points(seen, vdd)
    table, c_out = blocks.pump_static(vdd)
    timing = blocks.clock_timing(vdd)

    # pulsed pump at each code in use, at the middle of its lock levels
    codes = sorted({point["code"] for point in points})
    levels, loads = {}, {}
    for code in codes:
        mine = [point for point in points if point["code"] == code]
        levels[code] = float(np.median([point["level"] for point in mine]))
        loads[code] = float(np.median([point["c_var"] for point in mine]))
    runs = spicerun.together([
        lambda code=code: blocks.pump_pulsed(vdd, code, levels[code], loads[code], timing)
        for code in codes])

    pulsed = {}
    for code, (pump, offset) in zip(codes, runs):
        static = blocks.static_current(table, code, levels[code])
        pulsed[code] = {"pump": pump, "offset": offset, "level": levels[code],
                        "static": static, "ratio": abs(pump) / static}
    return filter_, seen, points, uncovered, table, c_out, pulsed


def report(filter_, seen, points, uncovered, c_out, pulsed):
    print(f"filter_r1_kohm = {filter_['r1'] / 1e3:.3f}")
    print(f"filter_c1_pf = {filter_['c1'] * 1e12:.3f}")
    print(f"filter_c2_pf = {filter_['c2'] * 1e12:.4f}")
    print(f"filter_r3_kohm = {filter_['r3'] / 1e3:.4f}")
    print(f"filter_vctrl_ff = {filter_['c_ctl'] * 1e15:.1f}")
    print(f"filter_fit_pct = {filter_['fit_pct']:.2f}")
    print(f"pump_output_ff = {c_out * 1e15:.1f}")
    for band in sorted(seen):
        data = seen[band]
        volts = " ".join(f"{v:.3f}" for v in data["control"])
        freqs = " ".join(f"{f / 1e9:.4f}" for f in data["freq"])
        caps = " ".join(f"{c * 1e15:.0f}" for c in data["c_var"])
        print(f"band {band}: vctrl {volts} V, f {freqs} GHz, varactors {caps} fF")
    for code, data in sorted(pulsed.items()):
        print(f"pump code {code} at {data['level']:.3f} V: static {data['static'] * 1e6:.1f} uA, "
              f"pulsed {data['pump'] * 1e6:.1f} uA (x{data['ratio']:.3f}), "
              f"static offset {data['offset'] * 1e12:.1f} ps")

    for band in sorted({point["band"] for point in points}):
        mine = [point for point in points if point["band"] == band]
        bw_low, bw_high, margin = gainset.extremes(mine)
        kvco = [point["kvco"] / 1e6 for point in mine]
        codes = sorted({point["code"] for point in mine})
        c3 = [point["c3"] * 1e15 for point in mine]
        print(f"band {band}: targets {min(p['target'] for p in mine) / 1e9:.3f} to "
              f"{max(p['target'] for p in mine) / 1e9:.3f} GHz, "
              f"vctrl {min(p['level'] for p in mine):.3f} to {max(p['level'] for p in mine):.3f} V, "
              f"kvco {min(kvco):.0f} to {max(kvco):.0f} MHz/V, codes {codes}, "
              f"C3 {min(c3):.0f} to {max(c3):.0f} fF, bandwidth {bw_low / 1e6:.2f} to "
              f"{bw_high / 1e6:.2f} MHz, margin {margin:.1f} deg")
        print(f"model_b{band}_bw_min_mhz = {bw_low / 1e6:.3f}")
        print(f"model_b{band}_bw_max_mhz = {bw_high / 1e6:.3f}")
        print(f"model_b{band}_pm_min_deg = {margin:.2f}")

    # A target that no band covers between its presets ends in cal_fail, so
    # it has no lock point. It is listed here and judged by no model row.
    for target in uncovered:
        print(f"uncovered: {target / 1e9:.3f} GHz lies outside the presets of its band and neighbour")
    print(f"model_uncovered_targets = {len(uncovered)}")

    bw_low, bw_high, margin = gainset.extremes(points)
    continuous = min(point["margin_continuous"] for point in points)
    print(f"pm_continuous_min_deg = {continuous:.2f}")
    print(f"bw_min_mhz = {bw_low / 1e6:.3f}")
    print(f"bw_max_mhz = {bw_high / 1e6:.3f}")
    print(f"pm_min_deg = {margin:.2f}")


def codes_figures(points):
    """The calibration file's codes, which the block runs use, beside the
    codes that this gain set leaves at 5.12 GHz."""
    codes = calibration.codes(os.environ["SIGNOFF_CORNER"])
    calibration.announce("model", bias=codes.bias, band=codes.band, pump=codes.pump)
    target = calibration.F_REF * RATIO
    mine = [point for point in points if abs(point["target"] - target) < 1e3]
    if not mine:
        print("model: no lock point at 5.12 GHz, so its gain set's codes are not printed")
        return
    exact = mine[0]["count"]
    band, code = mine[0]["band"], gain_table.pump_code(int(np.floor(exact + 0.5)))
    print(f"model: gain set at 5.12 GHz: band {band}, count difference {exact:.2f}, pump codes "
          f"{sorted({point['code'] for point in mine})}; file: band {codes.band}, pump {codes.pump}")
    print(f"model_gainset_band = {band}")
    print(f"model_gainset_pump_code = {code}")


def noise_figures(points, vdd):
    """Jitter at the highest-gain lock point, through the closed loop."""
    try:
        from model import noise
    except ImportError:
        noise = None
    if noise is None or not hasattr(noise, "sources"):
        print("jitter: model/noise.py offers no sources(), so jitter_ps and pn_1mhz_dbc are not printed")
        return

    point = max(points, key=lambda item: item["bandwidth"])
    found = noise.sources(vdd, os.environ["SIGNOFF_CORNER"], point["band"], point["level"],
                          point["code"])
    for key in ("offset_hz", "qvco_dbc", "pump_a2", "reference_dbc", "pn_1mhz_dbc"):
        if key not in found:
            raise spicerun.BenchError(f"noise sources give no {key}")

    offsets = found["offset_hz"]
    model = point["loop"]
    parts = jitter.output_noise(offsets, network.transfers(model, offsets), found["qvco_dbc"],
                                found["pump_a2"], found["reference_dbc"])
    total = sum(parts.values())
    for name, psd in parts.items():
        print(f"jitter from {name} {1e12 * jitter.integrate(offsets, psd, model.f_out):.3f} ps")
    print(f"jitter at band {point['band']}, {point['target'] / 1e9:.3f} GHz, vctrl "
          f"{point['level']:.3f} V, code {point['code']}, {point['bandwidth'] / 1e6:.2f} MHz")
    print(f"jitter_ps = {1e12 * jitter.integrate(offsets, total, model.f_out):.3f}")
    print(f"pn_1mhz_dbc = {found['pn_1mhz_dbc']:.1f}")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    filter_, seen, points, uncovered, table, c_out, pulsed = measure_blocks(vdd)
    points = evaluate(points, filter_, table, c_out, pulsed)
    report(filter_, seen, points, uncovered, c_out, pulsed)
    codes_figures(points)
    noise_figures(points, vdd)

    for name, seconds in sorted(spicerun.CPU.items()):
        print(f"cpu {name} {seconds:.0f} s")
    print(f"model_cpu_s = {sum(spicerun.CPU.values()):.0f}")


if __name__ == "__main__":
    spicerun.main(main)
