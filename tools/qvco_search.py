# ----------------------------------------------------------------------------
# qvco_search.py    Bias search and band counts on the transistor QVCO
# ----------------------------------------------------------------------------

import numpy as np

from tools import calibration, measure, spicerun

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

F_REF = calibration.F_REF
RATIO = calibration.RATIO
WINDOW_EDGES = calibration.TARGET
MAX_STEP = 4e-12               # 50 steps a cycle at 5 GHz

# A core near its start code grows for some hundreds of ns from a small kick,
# where the logic's window is 6.4 us, so each code is judged in two parts: the
# swing must grow from a small kick, and the count is taken from a run that a
# large kick brings to its final swing within a few ns.
GROWTH_RUN = 12e-9
GROWTH_WINDOWS = ((4e-9, 6e-9), (10e-9, 12e-9))
SMALL_KICK = 0.02
COUNT_RUN = 12e-9
COUNT_WINDOW = (6e-9, 12e-9)
LARGE_KICK = 3e-3

BLOCKS = ["qvco_core", "coil", "qvco", "div2_cml", "buf_c2c", "div_c2c", "div16_tspc",
          "bias", "lpf", "clockgen"]
PHASES = ["i", "q", "ib", "qb"]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def head(title, vdd=None, temp=None):
    """Corner header, then the supply and temperature of a frozen-code run."""
    lines = spicerun.head(title, BLOCKS)
    lines.append(spicerun.SOURCE_STEPPING)

    # A later .param or .temp replaces the header's.
    if vdd is not None:
        lines.append(f".param vdd={vdd:.4f}")
    if temp is not None:
        lines.append(f".temp {temp}")
    return lines


def product(vdd, supply="{vdd}", enable="{vdd}", control=None, preset=calibration.PRESET_MID):
    """Clock generator, its filter and its flops.

    The filter is held at a preset through the ladder and its switches, or
    its input is driven by a source at control. The ladder would take some
    500 ns to charge C1, so the filter starts at the tap.
    """
    lines = [f"vsup vdd 0 {supply}", f"vosc osc_en 0 {enable}"]
    if control is None:
        tap = calibration.TAPS[preset - 1] * vdd
        lines += [f"vp{bit} p{bit} 0 {'{vdd}' if (preset >> bit) & 1 else '0'}"
                  for bit in range(2)]
        lines.append(f".ic v(fin)={tap:.4f} v(vctrl)={tap:.4f} v(xlpf.zero)={tap:.4f}")
    else:
        lines += ["vp0 p0 0 0", "vp1 p1 0 0", f"vctl fin 0 {control}"]
    # The clock generator comes first: the kit draws its mismatch in deck
    # order, so a device added to the filter leaves the QVCO's samples alone.
    # vb comes straight from the replica (hold low) while the codes are searched.
    lines += ["xclock vdd 0 osc_en band0 band1 band2 vb0 vb1 vb2 vctrl "
              "clk_i clk_q clk_ib clk_qb div_clk iref 0 clockgen",
              "xlpf 0 fin vctrl p0 p1 vdd lpf"]
    lines += [f"xff_{name} ff_{name} clk_{name} vdd vdd vdd 0 sg13g2_dfrbpq_1"
              for name in PHASES]
    return lines


def kicks(settled, vdd):
    # Both dividers get a kick, because a balanced divider never toggles.
    lines = [f"ikick{k} {node} 0 pulse(0 200u {0.2 + 0.1 * k:.1f}n 20p 20p 100p)"
             for k, node in enumerate(["xclock.d2p", "xclock.dq2p"])]
    if settled:
        lines += [f"ikicki xclock.ip xclock.in pulse(0 {LARGE_KICK} 10p 10p 10p 60p 1)",
                  f"ikickq xclock.qp xclock.qn pulse(0 {LARGE_KICK} 60p 10p 10p 60p 1)"]
    else:
        lines.append(f".ic v(xclock.ip)={vdd - SMALL_KICK:.4f} v(xclock.in)={vdd:.4f} "
                     f"v(xclock.qp)={vdd:.4f} v(xclock.qn)={vdd - SMALL_KICK / 2:.4f}")
    return lines


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def count(t, clock, vdd, window):
    """Count of one logic window from the converter output (the /2 clock)."""
    edges = measure.crossings(t, clock, vdd / 2, "rise")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if edges.size < 3:
        return 0.0
    f_half = (edges.size - 1) / (edges[-1] - edges[0])
    return calibration.count(2 * f_half)


def swing(result, window):
    t, positive = result.waves["ip"]
    _, negative = result.waves["in"]
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"empty window from {window[0]} to {window[1]}")
    return float(np.ptp((positive - negative)[inside]) / 2)


# ----------------------------------------------------------------------------
# Bias and band search
# ----------------------------------------------------------------------------

def search_run(name, code, band, vdd, settled, temp=None):
    lines = head(f"qvco_search {name}", vdd if temp is not None else None, temp)
    lines += spicerun.code_sources("band", band, 3)
    lines += spicerun.code_sources("vb", code, 3)
    lines += product(vdd)
    lines += kicks(settled, vdd)

    waves = ["v(xclock.ip)", "v(xclock.in)", "v(xclock.d2c)"]
    t_stop = COUNT_RUN if settled else GROWTH_RUN
    lines += spicerun.transient(MAX_STEP, t_stop, waves)
    return spicerun.run_stepped(name, lines, ["ip", "in", "d2c"])


def bias_search(vdd, temp=None, label="", at_once=1):
    """The logic's bias search at band 7, returning the start code and CPU time.

    With at_once 2 the growth runs of two neighbouring codes go side by
    side, and so do a code's two count runs. The code found is that of the
    search one code at a time.
    """
    cpu = 0.0
    for first in range(0, 8, at_once):
        pair = range(first, min(first + at_once, 8))
        growths = spicerun.together([
            lambda code=code: search_run(f"{label}growth_c{code}", code, 7, vdd, False, temp)
            for code in pair], at_once)
        for code, result in zip(pair, growths):
            cpu += result.seconds
            early, late = (swing(result, window) for window in GROWTH_WINDOWS)
            print(f"{label}code {code} band 7: differential swing {early:.4f} V at 5 ns, "
                  f"{late:.4f} V at 11 ns")
            if not calibration.grows(early, late):
                continue

            counts = {}
            runs = spicerun.together([
                lambda band=band: search_run(f"{label}count_c{code}_b{band}", code, band,
                                             vdd, True, temp)
                for band in (7, 0)], at_once)
            for band, result in zip((7, 0), runs):
                cpu += result.seconds
                t, clock = result.waves["d2c"]
                counts[band] = count(t, clock, vdd, COUNT_WINDOW)
                print(f"{label}code {code} band {band}: count {counts[band]:.0f}, "
                      f"differential swing {swing(result, COUNT_WINDOW):.3f} V")
            if calibration.started(counts[7], counts[0]):
                return code, cpu
    raise spicerun.BenchError(f"{label}no bias code starts the core at band 7")


def band_count(code, band, vdd, temp, label):
    """Mid-preset count of one band, and the CPU time of its run."""
    result = search_run(f"{label}band{band}", code, band, vdd, True, temp)
    t, clock = result.waves["d2c"]
    found = count(t, clock, vdd, COUNT_WINDOW)
    print(f"{label}band {band} at code {code}: count {found:.1f}")
    return found, result.seconds


def band_search(code, vdd, temp, label):
    """Band whose mid-preset count is nearest the target, by stepping from band 3.

    Returns the band, the counts of every band run and the CPU time.
    """
    counts = {}
    cpu = 0.0
    band = 3
    while 0 <= band <= 7 and band not in counts:
        counts[band], spent = band_count(code, band, vdd, temp, label)
        cpu += spent
        # higher bands add capacitance, so a count above the target wants a higher band
        band += 1 if counts[band] > WINDOW_EDGES else -1
    return min(counts, key=lambda b: abs(counts[b] - WINDOW_EDGES)), counts, cpu


def band_edges(counts, band):
    """Targets (Hz) at which the band search turns from band to each neighbour run."""
    if band not in counts:
        raise measure.MeasureError(f"no count for band {band}")
    scale = F_REF * RATIO / WINDOW_EDGES
    return {neighbour: (counts[band] + counts[neighbour]) / 2 * scale
            for neighbour in (band - 1, band + 1) if neighbour in counts}
