# ----------------------------------------------------------------------------
# ten_run.py    Held start and release of the whole PLL in one run
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

from tools import measure, pll_deck, spicerun

# ----------------------------------------------------------------------------
# Timeline
# ----------------------------------------------------------------------------

# The filter is held by a source until the release. The first two levels are
# the band probe's (vdd/2 -+ 50 mV, same windows), then the hold moves to the
# lock voltage and is corrected twice from the frequency held there, each time
# on the shape of the band's tabled curve (pll_deck.lock_on_band). A slope
# between the two held levels read the settling of the large first step
# instead: at tt, band 2, held 0.808 and 0.799 V, it read -103 against some
# -200 MHz/V, and the loop was released 310 ppm low.
# The oscillator's frequency still moves for some ns after each step of the
# hold, so each held frequency is carried linearly to the release by the change
# between its window's two halves.
T_LOW = pll_deck.PROBE_SPLIT
T_HIGH = pll_deck.PROBE_RUN
LOCK_WINDOW = (14.5e-9, 18.5e-9)
CHECK_WINDOW = (21.0e-9, 25.0e-9)
T_RELEASE = 26.5e-9

# The reference runs from the start, for the buffer's delay, and is low
# three quarters into its period when it is moved.
REF_START = (CHECK_WINDOW[1] - 0.75 * pll_deck.PERIOD) % pll_deck.PERIOD

# The switch connects the hold to the pump output and to C1, because C1 behind
# R1 would take some 300 ns to follow the hold alone. It opens at the release.
HOLD_MODEL = ".model hold_switch sw vt={vt:.3f} vh=0.1 ron=10 roff=1e12"




@dataclass
class Held:
    band: int
    kvco: float
    lock: float
    release: float
    waves: dict
    steps: int
    seconds: float


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def frequency_at(t, v, level, window, t_target):
    """Frequency over window, moved linearly to t_target by the change
    between the window's two halves."""
    start, stop = window
    middle = (start + stop) / 2
    f_first = measure.frequency(t, v, level, start, middle)
    f_second = measure.frequency(t, v, level, middle, stop)
    f_all = measure.frequency(t, v, level, start, stop)
    rate = (f_second - f_first) / ((stop - start) / 2)
    return f_all + rate * (t_target - middle)


def next_edge(edges, t_change, f_before, f_after, not_before):
    """First divided edge at or after not_before, when the oscillator moves
    from f_before to f_after at t_change."""
    if t_change >= not_before:
        raise spicerun.BenchError("the frequency change must come before the edge sought")
    if f_before <= 0 or f_after <= 0:
        raise spicerun.BenchError("frequencies must be positive")
    done = [edge for edge in edges if edge <= t_change]
    if not done:
        raise spicerun.BenchError("no divided edge before the frequency change")

    # the rest of the open period is finished at the new frequency
    cycles = pll_deck.RATIO - (t_change - done[-1]) * f_before
    if cycles <= 0:
        raise spicerun.BenchError("a divided edge is missing before the frequency change")
    edge = t_change + cycles / f_after
    period = pll_deck.RATIO / f_after
    while edge < not_before:
        edge += period
    return edge


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(setting, hold):
    """The whole PLL with the filter held at hold up to the release."""
    vdd = setting.vdd
    lines = spicerun.head("pll_ten", pll_deck.BLOCKS)
    lines += pll_deck.stimulus(setting, REF_START)
    lines.append(f"ven en 0 pwl(0 0 {T_RELEASE:.4e} 0 {T_RELEASE + 50e-12:.4e} {{vdd}})")
    # vb stays on the replica: lock, which moves it to the filter, comes later.
    lines.append("xpll vdd 0 ref en osc_en band0 band1 band2 vb0 vb1 vb2 "
                 "icp0 icp1 icp2 icp3 p0 p1 clk_i clk_q clk_ib clk_qb div_clk vctrl 0 pll")

    # hold
    lines.append(f"vhold hold 0 {hold:.5f}")
    lines.append(f"vgate gate 0 pwl(0 {{vdd}} {T_RELEASE:.4e} {{vdd}} "
                 f"{T_RELEASE + 50e-12:.4e} 0)")
    lines.append("shold_in   xpll.cpout     hold gate 0 hold_switch")
    lines.append("shold_zero xpll.xlpf.zero hold gate 0 hold_switch")
    lines.append(HOLD_MODEL.format(vt=vdd / 2))

    lines.append(f".ic v(vctrl)={hold:.5f} v(xpll.cpout)={hold:.5f} "
                 f"v(xpll.xlpf.zero)={hold:.5f}")
    lines.append(pll_deck.kick("xpll.xclock", vdd))
    lines.append(".end")
    return lines


# ----------------------------------------------------------------------------
# Interactive run
# ----------------------------------------------------------------------------

class Session(spicerun.PipeRun):
    """The whole PLL's run, advanced stop by stop to the transient's end."""

    def __init__(self, name, lines, t_end, vectors):
        super().__init__(name, lines)
        self.t_end = t_end
        self.vectors = vectors
        self.started = False

    def run_to(self, t_stop):
        """Advance to just past t_stop."""
        if not self.started:
            step = f"{pll_deck.MAX_STEP:.4e}"
            self.send(["set num_threads=1", "save " + " ".join(self.vectors)])
            start = [f"stop when time > {t_stop:.4e}",
                     f"tran {step} {self.t_end:.4e} 0 {step}"]
            self.started = True
        else:
            start = ["delete all", f"stop when time > {t_stop:.4e}", "resume"]
        self.send(start)

    def finish(self):
        """Run to the transient's end."""
        self.send(["delete all", "resume", "rusage all"])

    def waves(self, name, vectors, names):
        self.send([f"wrdata {name} " + " ".join(vectors)])
        return measure.read_wrdata(self.folder / name, names)

    def alter(self, commands):
        self.send(commands)

    def steps(self):
        found = re.findall(r"Transient timepoints\s*=\s*(\d+)",
                           (self.folder / "run.log").read_text())
        if not found:
            raise spicerun.BenchError(f"no transient step count in {self.folder / 'run.log'}")
        return int(found[-1])


# ----------------------------------------------------------------------------
# Held start, lock and release
# ----------------------------------------------------------------------------

def probe(session, setting):
    """Frequency and slope at vdd/2 -+ 50 mV, as pll_deck.probe measures them."""
    vdd = setting.vdd
    low, high = vdd / 2 - pll_deck.SLOPE_STEP / 2, vdd / 2 + pll_deck.SLOPE_STEP / 2
    session.run_to(T_LOW)
    session.alter([f"alter vhold dc = {high:.5f}"])
    session.run_to(T_HIGH)
    t, clock = session.waves("probe.txt", ["v(clk_i)"], ["clk_i"])["clk_i"]
    f_low = measure.frequency(t, clock, vdd / 2, *pll_deck.PROBE_WINDOWS[0])
    f_high = measure.frequency(t, clock, vdd / 2, *pll_deck.PROBE_WINDOWS[1])
    return (f_low + f_high) / 2, (f_high - f_low) / pll_deck.SLOPE_STEP


def locked_run(setting, lead, t_end, vectors, names):
    """Hold, lock and release at the calibrated codes, then run to t_end."""
    vdd = setting.vdd
    low = vdd / 2 - pll_deck.SLOPE_STEP / 2
    session = Session(f"ten_b{setting.band}", deck(setting, low), t_end, vectors)
    try:
        f_mid, kvco = probe(session, setting)
        lock, moment = release(session, setting, lead, f_mid)
        waves = session.waves("waves.txt", vectors, names)
    finally:
        session.close()
    return Held(setting.band, kvco, lock, moment, waves, session.steps(), session.seconds)


def release(session, setting, lead, f_mid):
    vdd = setting.vdd
    level = vdd / 2
    band = pll_deck.band_tuning(setting)

    # lock voltage from the probe, then from the first held level
    first = pll_deck.lock_on_band(band, level, f_mid, vdd)
    session.alter([f"alter vhold dc = {first:.5f}"])
    session.run_to(LOCK_WINDOW[1])
    t, clock = session.waves("held.txt", ["v(clk_i)"], ["clk_i"])["clk_i"]
    second = pll_deck.lock_on_band(band, first,
                                   frequency_at(t, clock, level, LOCK_WINDOW, T_RELEASE), vdd)

    # and once more from the second
    session.alter([f"alter vhold dc = {second:.5f}"])
    session.run_to(CHECK_WINDOW[1])
    waves = session.waves("check.txt", ["v(clk_i)", "v(div_clk)", "v(ref)"],
                          ["clk_i", "div_clk", "ref"])
    t, clock = waves["clk_i"]
    f_second = measure.frequency(t, clock, level, *CHECK_WINDOW)
    lock = pll_deck.lock_on_band(band, second,
                                 frequency_at(t, clock, level, CHECK_WINDOW, T_RELEASE), vdd)
    f_lock = f_second + band.frequency(lock) - band.frequency(second)

    # kit buffer delay from the pulse's start, on the second edge
    _, buffered = waves["ref"]
    delay = measure.crossings(t, buffered, vdd / 2, "rise")[1] - REF_START - pll_deck.PERIOD

    # The reference stays low from here to its first edge, lead ahead of the
    # first divided edge that the enabled PFD sees. A divided edge just after
    # the release moves the release and the hold's opening earlier.
    _, divided = waves["div_clk"]
    edges = measure.crossings(t, divided, vdd / 2, "rise")
    first_edge = next_edge(edges, t[-1], f_second, f_lock, T_RELEASE + pll_deck.ENABLE_RISE)
    period = pll_deck.RATIO / f_lock
    moment = pll_deck.guarded_release(first_edge, period, lead, T_RELEASE)
    start = pll_deck.placement(first_edge, period, lead, moment) - delay
    high = pll_deck.PERIOD / 2 - 40e-12
    rise = moment + pll_deck.ENABLE_RISE
    session.alter([f"alter vhold dc = {lock:.5f}",
                   f"alter @vrefsrc[pulse] = [ 0 {vdd:.4f} {start:.6e} 4e-11 4e-11 "
                   f"{high:.6e} {pll_deck.PERIOD:.6e} ]",
                   f"alter @ven[pwl] = [ 0 0 {moment:.6e} 0 {rise:.6e} {vdd:.4f} ]",
                   f"alter @vgate[pwl] = [ 0 {vdd:.4f} {moment:.6e} {vdd:.4f} {rise:.6e} 0 ]"])
    session.finish()
    print(f"pll_ten: held {first:.4f} V then {second:.4f} V, lock {lock:.4f} V, "
          f"release {1e9 * moment:.3f} ns")
    return lock, moment
