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

from model import gainset, loop as network  # noqa: E402
from tools import calibration, gain_table, loop_blocks as blocks, spicerun  # noqa: E402

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

RATIO = 32
TARGETS = np.linspace(5.00e9, 5.20e9, 21)


# ----------------------------------------------------------------------------
# Oscillator tuning
# ----------------------------------------------------------------------------

def survey(vdd):
    """Every band of the corner's tuning table."""
    seen = {band: blocks.tune(band, vdd) for band in range(8)}
    mid = [gainset.Tuning(band, s["control"], s["freq"]).frequency(0.5 * vdd)
           for band, s in sorted(seen.items())]
    if any(a <= b for a, b in zip(mid, mid[1:])):
        raise spicerun.BenchError("band frequency does not fall with the band code")
    return seen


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


def codes_figures(seen, points):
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
    tunings = [gainset.Tuning(b, s["control"], s["freq"]) for b, s in sorted(seen.items())]
    band, code = gainset.lock_codes(tunings, target, float(os.environ["SIGNOFF_VDD"]), calibration.F_REF)
    print(f"model: gain set at 5.12 GHz: band {band}, count difference {exact:.2f}, pump codes "
          f"{sorted({point['code'] for point in mine})}; file: band {codes.band}, pump {codes.pump}")
    print(f"model_gainset_band = {band}")
    print(f"model_gainset_pump_code = {code}")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    filter_, seen, points, uncovered, table, c_out, pulsed = measure_blocks(vdd)
    points = evaluate(points, filter_, table, c_out, pulsed)
    report(filter_, seen, points, uncovered, c_out, pulsed)
    codes_figures(seen, points)

    for name, seconds in sorted(spicerun.CPU.items()):
        print(f"cpu {name} {seconds:.0f} s")
    print(f"model_cpu_s = {sum(spicerun.CPU.values()):.0f}")


if __name__ == "__main__":
    spicerun.main(main)
