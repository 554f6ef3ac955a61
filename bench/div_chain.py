#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# div_chain.py    Divider chain against the top of every band
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import calibration, measure, pll_deck, spicerun  # noqa: E402

DECK = ROOT / "bench" / "div_chain.sp"
CHAIN_BLOCKS = ["div2_cml", "buf_c2c", "div_c2c", "div16_tspc", "bias"]

# Chirp on the chain alone, 4.8 to 7.8 GHz. At 25 MHz a ns an output
# period spans about 0.12 GHz near 6.5 GHz.
CHIRP_START = 4.8e9
CHIRP_RATE = 25e6 / 1e-9
CHIRP_SETTLE = 3e-9
CHIRP_RUN = 123e-9
CHIRP_STEP = 2e-12

# Band 0 at vctrl 0 V, the highest frequency of any band
TOP_BAND = 0
TOP_RUN = 30e-9
TOP_WINDOW = (10e-9, 30e-9)

# The chain's decks take a shunt of 1 Gohm on every node, in place of the
# benches' 1 Tohm: with the bias block, the /2s and the TSPCs in one deck
# the operating point failed at ss with fast passives, and 1.2 nA is
# nothing against the TSPC's nodes at 2.5 GHz.
SHUNT = ".option rshunt=1e9"

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
FIGURES = ["div_ratio", "div2_ma", "c2c_ma", "div16_ma", "buf_ma", "buf_duty_pct",
           "buf_delay_ps", "c2c_duty_pct", "div2_free_ghz", "free_count_mhz"]


def fixed_figures(vdd):
    """The deck's own figures at 5.12 GHz and with the core off."""
    lines = spicerun.head("div_chain fixed", CHAIN_BLOCKS) + [SHUNT]
    for line in DECK.read_text().splitlines()[1:]:
        if not line.lower().startswith(".include"):
            lines.append(line)
    _, _, log = spicerun.simulate("fixed", lines)
    found = dict(FIGURE.findall(log))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise spicerun.BenchError(f"the fixed run printed no {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in FIGURES}
    except ValueError:
        raise spicerun.BenchError("the fixed run printed a figure that is not a number") from None


def chirp_limit(vdd):
    """Highest input frequency that the chain divides by exactly 32."""
    lines = spicerun.head("div_chain chirp", CHAIN_BLOCKS) + [SHUNT]
    lines += ["vsup vdd 0 {vdd}", "vb0 vb0 0 0", "vb1 vb1 0 0", "vb2 vb2 0 0",
              "xbias vdd 0 vdd vb0 vb1 vb2 vb ibias iref 0 bias"]
    phase = f"2*pi*({CHIRP_START:.6e}*time+{0.5 * CHIRP_RATE:.6e}*time*time)"
    lines += [f"bosc_p srcp 0 v={{vdd}}+0.5*sin({phase})",
              f"bosc_n srcn 0 v={{vdd}}-0.5*sin({phase})",
              "rosc_p srcp inp 100", "rosc_n srcn inn 100",
              "xdiv vdd 0 inp inn divp divn ibias div2_cml",
              "xc2c vdd 0 divp divn clk ibias div_c2c",
              "xd16 vdd 0 clk dout div16_tspc",
              "xpfd pq pqn dout pqn vdd vdd 0 sg13g2_dfrbp_1",
              "ikick divp 0 pulse(0 200u 0.5n 20p 20p 100p)"]
    lines += spicerun.transient(CHIRP_STEP, CHIRP_RUN, ["v(dout)"])
    result = spicerun.run("chirp", lines, ["dout"])
    t, out = result.waves["dout"]
    edges = measure.crossings(t, out, vdd / 2, "rise")
    edges = edges[edges >= CHIRP_SETTLE]
    return measure.division_limit(edges, CHIRP_START, CHIRP_RATE, pll_deck.RATIO, CHIRP_RUN)


def top_of_bands(vdd):
    """Band 0 at vctrl 0 V through the whole clock generator, and the cycles
    that the divider chain counts in each of its periods there."""
    setting = pll_deck.Setting(os.environ["SIGNOFF_PROCESS"], vdd)
    setting.band = TOP_BAND
    lines = pll_deck.clock_deck("div_chain top", setting, "0", TOP_RUN, ["v(clk_i)", "v(div_clk)"])
    result = spicerun.run("top", lines, ["clk_i", "div_clk"])
    t, clock = result.waves["clk_i"]
    _, divided = result.waves["div_clk"]
    frequency = measure.frequency(t, clock, vdd / 2, *TOP_WINDOW)
    osc = measure.crossings(t, clock, vdd / 2, "rise")
    div = measure.crossings(t, divided, vdd / 2, "rise")
    div = div[(div >= TOP_WINDOW[0]) & (div <= osc[-1])]
    counts = measure.cycles_per_period(osc, div)
    return frequency, counts, setting.vb


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = fixed_figures(vdd)
    chirp = chirp_limit(vdd)
    top = top_of_bands(vdd)
    limit, held = chirp
    f_top, counts, code = top
    worst = counts[np.argmax(np.abs(counts - pll_deck.RATIO))]

    for name in FIGURES:
        print(f"{name} = {found[name]:g}")
    print(f"div_chain: chirp {CHIRP_START / 1e9:.1f} GHz up at {CHIRP_RATE * 1e-15:.0f} MHz/ns, "
          + ("divided by 32 to its end" if held else "first wrong period or last edge there"))
    print(f"div_chain: band {TOP_BAND} at vctrl 0 V, bias code {code}, "
          "divided periods: " + " ".join(str(count) for count in counts))
    print(f"chain_fmax_ghz = {limit / 1e9:.3f}")
    print(f"chain_fmax_reached_end = {int(held)}")
    print(f"band_top_ghz = {f_top / 1e9:.4f}")
    print(f"chain_margin_pct = {100 * (limit / f_top - 1):.1f}")
    print(f"top_div_ratio = {worst}")
    print(f"div_clk_top_mhz = {limit / pll_deck.RATIO / 1e6:.1f}")
    for name, seconds in sorted(spicerun.CPU.items()):
        print(f"cpu {name} {seconds:.0f} s")
    print(f"div_chain_cpu_s = {sum(spicerun.CPU.values()):.0f}")


if __name__ == "__main__":
    spicerun.main(main)
