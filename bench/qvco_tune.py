# ----------------------------------------------------------------------------
# qvco_tune.py    figures of the QVCO tuning bench
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from tools import measure

RUN_DIR = os.environ.get("SIGNOFF_DIR", ".")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))

# PWL timing of the deck: (settled from, window end) for each control step
WINDOWS = [(1.8e-9, 3.0e-9), (3.8e-9, 5.0e-9), (5.8e-9, 7.0e-9),
           (7.8e-9, 9.0e-9), (9.8e-9, 11.0e-9)]
STEP_TIMES = [3.0e-9, 5.0e-9, 7.0e-9, 9.0e-9]
SIGNALS = ["ip", "in", "qp", "qn", "gip", "gin", "gqp", "gqn",
           "tip", "tin", "tqp", "tqn", "vctrl", "isup", "ictl"]
DEVICES = [("ip", "gip", "tip"), ("in", "gin", "tin"),
           ("qp", "gqp", "tqp"), ("qn", "gqn", "tqn")]
TARGET = 5.12e9
REF = 160e6


def path(name):
    return os.path.join(RUN_DIR, name)


def load(name):
    data = measure.read_wrdata(path(name), SIGNALS)
    t = data["ip"][0]
    return t, {key: value[1] for key, value in data.items()}


def stress(t, v, t_from):
    keep = t >= t_from
    peak = 0.0
    for drain, gate, source in DEVICES:
        d, g, s = v[drain][keep], v[gate][keep], v[source][keep]
        peak = max(peak, np.abs(g - s).max(), np.abs(g - d).max(), np.abs(d - s).max())
    return peak


def trough(t, v, t_from):
    keep = t >= t_from
    return min(v[s][keep].min() for _, _, s in DEVICES)


def amplitude(t, v, t_from):
    keep = t >= t_from
    return (v["ip"][keep].max() - v["ip"][keep].min()) / 2


def quarter_lag(t, v, t_from, t_to, f):
    # degrees from an I rising edge to the next Q rising edge (90 when Q trails I)
    rise_i = measure.crossings(t, v["ip"] - v["in"], 0.0, "rise")
    rise_q = measure.crossings(t, v["qp"] - v["qn"], 0.0, "rise")
    rise_i = rise_i[(rise_i >= t_from) & (rise_i <= t_to)]
    lags = [(rise_q[rise_q > e][0] - e) * f * 360 for e in rise_i if np.any(rise_q > e)]
    return float(np.median(lags))


def main():
    figures = {}
    vctl = np.array([0.30 + k * (VDD - 0.60) / 4 for k in range(5)])

    # bands at the trim code
    freq = np.zeros((8, 5))
    peak = 0.0
    low = 1.0
    amp = np.zeros(8)
    lags = []
    supply = []
    charge = []
    for band in range(8):
        t, v = load("qvco_tune_band%d%d%d.txt" % (band >> 2 & 1, band >> 1 & 1, band & 1))
        diff = v["ip"] - v["in"]
        for k, (t_from, t_to) in enumerate(WINDOWS):
            freq[band, k] = measure.frequency(t, diff, 0.0, t_from, t_to)
            lags.append(quarter_lag(t, v, t_from, t_to, freq[band, k]))
        peak = max(peak, stress(t, v, WINDOWS[0][0]))
        low = min(low, trough(t, v, WINDOWS[0][0]))
        amp[band] = amplitude(t, v, WINDOWS[2][0])
        window = (t >= WINDOWS[0][0]) & (t <= WINDOWS[-1][1])
        supply.append(-np.trapezoid(v["isup"][window], t[window]) / (t[window][-1] - t[window][0]))
        # charge drawn by each control step, over its ramp and settling time
        for k, t_step in enumerate(STEP_TIMES):
            part = (t >= t_step) & (t <= t_step + 0.8e-9)
            moved = -np.trapezoid(v["ictl"][part], t[part])
            charge.append(moved / (vctl[k + 1] - vctl[k]))

    # stress runs at codes 3 and 7
    for code in (3, 7):
        for bits in (0, 1):
            t, v = load("qvco_tune_code%d%d.txt" % (code, bits))
            peak = max(peak, stress(t, v, 1.5e-9))
            low = min(low, trough(t, v, 1.5e-9))
            print("code %d band %d: drain swing %.3f V peak, stress %.3f V"
                  % (code, 7 * bits, amplitude(t, v, 1.5e-9), stress(t, v, 1.5e-9)))

    bands = [(freq[b].min(), freq[b].max()) for b in range(8)]
    figures["f_min_ghz"] = freq[7].min() / 1e9
    figures["f_max_ghz"] = freq[0].max() / 1e9
    figures["overlap_pct"] = measure.band_overlap_pct(bands)
    figures["stress_v"] = peak

    # local slopes, and the lock point of the band the search would pick
    slopes = np.array([measure.local_slope(vctl, freq[b]) for b in range(8)]) / 1e6
    pick = int(np.argmin(np.abs(freq[:, 2] - TARGET)))
    lock_v = None
    for b in range(8):
        f = freq[b]
        if f.min() <= TARGET <= f.max():
            order = np.argsort(f)
            v_at = float(np.interp(TARGET, f[order], vctl[order]))
            s_at = float(np.interp(v_at, vctl, slopes[b]))
            print("band %d meets 5.12 GHz at vctrl %.3f V, local slope %.0f MHz/V" % (b, v_at, s_at))
            if b == pick:
                lock_v, figures["kvco_mhz_per_v"] = v_at, s_at
    if lock_v is None:
        figures["kvco_mhz_per_v"] = float(slopes[pick, 2])
    for b in range(8):
        for name, k in (("lo", 1), ("mid", 2), ("hi", 3)):
            figures["slope_b%d_%s_mhz_per_v" % (b, name)] = slopes[b, k]
    for b in range(8):
        figures["f_b%d_ghz" % b] = freq[b, 2] / 1e9

    # varactor linearity: local slope against the half-range average near mid
    worst = 1.0
    for b in range(8):
        lower = (freq[b, 2] - freq[b, 0]) / (vctl[2] - vctl[0]) / 1e6
        upper = (freq[b, 4] - freq[b, 2]) / (vctl[4] - vctl[2]) / 1e6
        for k, average in ((1, lower), (2, lower), (2, upper), (3, upper)):
            ratio = slopes[b, k] / average
            if abs(ratio - 1) > abs(worst - 1):
                worst = ratio
    print("varactor local slope over half-range average, worst %.2f" % worst)

    # core off: whatever the divider does, the logic counts the converter output
    free = measure.read_wrdata(path("qvco_tune_free.txt"), ["d2p", "d2n", "d2c", "ip"])
    t, d2c = free["d2c"]
    edges = measure.crossings(t[t >= 2e-9], d2c[t >= 2e-9], VDD / 2, "rise")
    f_half = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 3 else 0.0
    # count = (f_free / 32) x 1024 / f_ref, where f_free = 2 x the /2 output
    figures["div_free_count"] = 2 * f_half / 32 * 1024 / REF

    # small signal: control-line capacitance and the bottom-tank resonance
    small = measure.read_wrdata(path("qvco_tune_ac.txt"), ["cctl", "z"])
    cctl = small["cctl"][1][0]
    f_ac, z_src = small["z"]
    below = f_ac < 0.9 * figures["f_min_ghz"] * 1e9
    top = int(np.argmax(z_src[below]))
    f_bottom = f_ac[below][top] if top < np.count_nonzero(below) - 1 else float("nan")

    for name, value in figures.items():
        print("%s = %.4g" % (name, value))
    print("quadrature: Q trails I by %.1f to %.1f deg" % (min(lags), max(lags)))
    print("drain swing at the trim code, band 0 %.3f V, band 7 %.3f V peak" % (amp[0], amp[7]))
    print("lowest source node %.3f V" % low)
    print("QVCO supply current %.2f to %.2f mA" % (1e3 * min(supply), 1e3 * max(supply)))
    print("control line, small signal at mid control %.0f fF, large signal %.0f to %.0f fF"
          % (1e15 * cctl, 1e15 * min(charge), 1e15 * max(charge)))
    if np.isnan(f_bottom):
        print("bottom tank: no source-impedance peak below 0.9 of the lowest output")
    else:
        print("bottom tank at %.2f GHz, %.2f of the lowest output"
              % (f_bottom / 1e9, f_bottom / (figures["f_min_ghz"] * 1e9)))
    if lock_v is not None:
        print("lock point at 5.12 GHz: band %d, vctrl %.3f V" % (pick, lock_v))


if __name__ == "__main__":
    main()
