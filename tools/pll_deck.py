# ----------------------------------------------------------------------------
# pll_deck.py    Whole-PLL decks, band probes and lock preset
# ----------------------------------------------------------------------------

import math

import numpy as np

from model.gainset import GainSetError, Tuning
from tools import calibration, measure, spicerun, tuning

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

F_REF = 160e6
PERIOD = 1.0 / F_REF
RATIO = 32
F_TARGET = F_REF * RATIO
T_RELEASE = 48e-9              # PFD enable
ENABLE_RISE = 50e-12           # en ramp, the PFD sees edges after it

# A divided edge that comes within this of the release leaves the reference
# too little room ahead of it, so the release moves this much earlier.
RELEASE_GUARD = 0.5e-9

# The worst release: a divided edge just after it, the reference lead ahead
# of the edge after that one.
WORST_GAP = 0.25e-9

# Trap at 40 steps a cycle shifts every oscillator run by the same 0.2%,
# which the probes see too, and keeps the runs inside their CPU budget.
STEPS_PER_CYCLE = 40
MAX_STEP = 1.0 / (F_TARGET * STEPS_PER_CYCLE)

# Probes hold the filter's input with a source, since the varactors' start-up
# charge moves a floating filter for some 20 ns.
PROBE_SPLIT = 8e-9
PROBE_RUN = 12e-9
PROBE_WINDOWS = [(5e-9, 8e-9), (9.5e-9, 12e-9)]
# The oscillator's frequency creeps up by about 370 ppm over the first 100 ns
# at a fixed vctrl (tt), most of it before 40 ns, so the loop is released late
# and the lock voltage is taken from the end of the open run.
PHASE_RUN = 56e-9
PHASE_WINDOW = (40e-9, 56e-9)
SLOPE_STEP = 0.1

BLOCKS = ["qvco_core", "coil", "qvco", "div2_cml", "buf_c2c", "div_c2c", "div16_tspc",
          "pfd", "opamp", "cp", "lpf", "bias", "clockgen", "pll"]


class Setting:
    """Codes and supply of one whole-PLL run, the codes from the calibration."""

    def __init__(self, corner, vdd):
        codes = calibration.codes(corner)
        self.corner = corner
        self.vdd = vdd
        self.band = codes.band
        self.vb = codes.bias
        self.icp = codes.pump

    def announce(self, bench):
        calibration.announce(bench, bias=self.vb, band=self.band, pump=self.icp)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def stimulus(setting, ref_delay):
    """Supplies, preset codes, the reference and the serializer flops."""
    lines = ["vsup  vdd  0 {vdd}", "vload vddl 0 {vdd}", "vref  vddr 0 {vdd}"]
    lines += spicerun.code_sources("band", setting.band, 3)
    lines += spicerun.code_sources("vb", setting.vb, 3)
    lines += spicerun.code_sources("icp", setting.icp, 4)
    lines += ["vp0 p0 0 0", "vp1 p1 0 0", "vosc osc_en 0 {vdd}"]

    # reference through a source resistance and a kit buffer
    lines.append(f"vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} 40p 40p "
                 f"{PERIOD / 2 - 40e-12:.6e} {PERIOD:.6e})")
    lines.append("rref refsrc refbuf 100")
    lines.append("xrefbuf ref refbuf vddr 0 sg13g2_buf_1")

    for name in ["i", "q", "ib", "qb"]:
        lines.append(f"xff_{name} ff_{name} clk_{name} vddl vddl vddl 0 sg13g2_dfrbpq_1")
    return lines


def kick(instance, vdd):
    return (f".ic v({instance}.ip)={vdd - 0.1:.3f} v({instance}.in)={vdd:.3f} "
            f"v({instance}.qp)={vdd:.3f} v({instance}.qn)={vdd - 0.05:.3f}")


def clock_deck(title, setting, control, t_stop, waves, hold="0"):
    """The oscillator side and the filter, its control voltage from a source.
    hold is clockgen's hold node, tied low unless a bench drives it."""
    lines = spicerun.head(title, BLOCKS)
    lines += stimulus(setting, 0.0)
    # The source drives the filter's input, so that vctrl keeps the filter's
    # impedance at the tank's frequencies, as it has in the loop.
    lines.append(f"vctl ctlin 0 {control}")
    lines.append("xlpf 0 ctlin vctrl p0 p1 vdd lpf")
    lines.append("xclock vdd 0 osc_en band0 band1 band2 vb0 vb1 vb2 vctrl "
                 f"clk_i clk_q clk_ib clk_qb div_clk iref {hold} clockgen")
    lines.append(kick("xclock", setting.vdd))
    lines += spicerun.transient(MAX_STEP, t_stop, waves)
    return lines


def loop_deck(title, setting, preset, ref_delay, release, t_stop, waves, hold="0"):
    """The whole PLL. preset gives the filter's start: (vctrl and C2, C1).
    release is the time at which en rises, or None to hold the PFD in reset.
    hold is pll's hold node, tied low unless a bench drives it."""
    lines = spicerun.head(title, BLOCKS)
    lines += stimulus(setting, ref_delay)
    if release is not None:
        lines.append(f"ven en 0 pwl(0 0 {release:.6e} 0 {release + ENABLE_RISE:.6e} {{vdd}})")
    else:
        lines.append("ven en 0 0")
    # vb stays on the replica unless the bench raises hold, as lock does.
    lines.append("xpll vdd 0 ref en osc_en band0 band1 band2 vb0 vb1 vb2 "
                 f"icp0 icp1 icp2 icp3 p0 p1 clk_i clk_q clk_ib clk_qb div_clk vctrl {hold} pll")

    small, large = preset
    lines.append(f".ic v(vctrl)={small:.5f} v(xpll.cpout)={small:.5f} "
                 f"v(xpll.xlpf.zero)={large:.5f}")
    lines.append(kick("xpll.xclock", setting.vdd))
    lines += spicerun.transient(MAX_STEP, t_stop, waves)
    return lines


# ----------------------------------------------------------------------------
# Release and reference placement
# ----------------------------------------------------------------------------

def first_seen(edge, period, release=T_RELEASE):
    """The first divided edge that the enabled PFD sees, from any edge of
    the same train."""
    if period <= 0:
        raise spicerun.BenchError(f"divided period {period:.4e} s is not positive")
    enabled = release + ENABLE_RISE
    return edge + math.ceil((enabled - edge) / period) * period


def guarded_release(edge, period, lead, release=T_RELEASE):
    """release, or earlier when the first divided edge after it would leave
    the reference less than RELEASE_GUARD after the enable."""
    first = first_seen(edge, period, release)
    return min(release, first - max(lead, 0.0) - RELEASE_GUARD - ENABLE_RISE)


def placement(edge, period, lead, release=T_RELEASE):
    """Reference edge at the PFD, lead ahead of the first divided edge that
    the enabled PFD sees. A reference that would come before the enable
    fails, since the PFD would miss it and start a cycle off."""
    first = first_seen(edge, period, release)
    reference = first - lead
    if reference < release + ENABLE_RISE:
        raise spicerun.BenchError(
            f"the first divided edge comes {1e12 * (first - release):.0f} ps after the release, "
            f"too early for a reference {1e12 * lead:.0f} ps ahead of it")
    return reference


def worst_placement(edge, period, lead, release=T_RELEASE):
    """Release and reference edge of the worst start: a divided edge
    WORST_GAP after the release, reaching the PFD alone, and the reference
    lead ahead of the next one."""
    first = first_seen(edge, period, release + WORST_GAP)
    return first - WORST_GAP, first + period - lead


def first_error(ref_edges, div_edges, release, period):
    """Error of the first divided edge after the release against the
    nearest reference edge that the enabled PFD sees (positive when the
    divided edge is late)."""
    enabled = release + ENABLE_RISE
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    ref = ref[ref >= enabled]
    div = div[div >= enabled]
    if div.size == 0:
        raise spicerun.BenchError("no divided edge after the release")
    edge = div[0]
    if ref.size:
        nearest = ref[np.argmin(np.abs(ref - edge))]
        if abs(edge - nearest) <= period / 2:
            return edge - nearest
    raise spicerun.BenchError(
        f"the first divided edge after the release ({1e9 * edge:.3f} ns) has no reference "
        "edge within half a period, so the run would start a cycle off")


# ----------------------------------------------------------------------------
# Preset search
# ----------------------------------------------------------------------------

def probe(setting):
    """Frequency at mid control and slope of the calibrated band, held by a source."""
    vdd = setting.vdd
    low, high = vdd / 2 - SLOPE_STEP / 2, vdd / 2 + SLOPE_STEP / 2
    control = (f"pwl(0 {low:.4f} {PROBE_SPLIT:.4e} {low:.4f} "
               f"{PROBE_SPLIT + 100e-12:.4e} {high:.4f})")
    lines = clock_deck("pll probe", setting, control, PROBE_RUN, ["v(clk_i)"])
    t, v = spicerun.run(f"probe_b{setting.band}", lines, ["clk_i"]).waves["clk_i"]
    f_low = measure.frequency(t, v, vdd / 2, *PROBE_WINDOWS[0])
    f_high = measure.frequency(t, v, vdd / 2, *PROBE_WINDOWS[1])
    return (f_low + f_high) / 2, (f_high - f_low) / SLOPE_STEP


def band_tuning(setting):
    """The calibrated band's tuning from the corner's committed table, which
    make fit rebuilds and CI holds equal. Its levels each settle for 22 ns."""
    try:
        figures = tuning.band_of(setting.corner, setting.band, setting.vdd)
        return Tuning(setting.band, figures["control"], figures["freq"])
    except (tuning.TuningError, calibration.CodesError, GainSetError) as error:
        raise spicerun.BenchError(str(error)) from None


def lock_on_band(band, level, f_level, vdd):
    """Control voltage at which the band reaches the target, given the
    frequency f_level seen at level: the tabled curve, moved to pass through
    that point. A whole-PLL run sits some 0.2% below the table (the trap
    steps of STEPS_PER_CYCLE), which moves the curve but barely bends it. The
    slope at one level can be far from the slope across the step (-154
    against some -215 MHz/V between vdd/2 and ff's lock point in the CI run
    of acbf656), and one step then leaves the loop hundreds of ppm off."""
    shift = f_level - band.frequency(level)
    try:
        lock = band.control_at(F_TARGET - shift)
    except GainSetError:
        raise spicerun.BenchError(f"band {band.band} moved by {shift / 1e6:.1f} MHz does not "
                                  f"reach {F_TARGET / 1e9:.4f} GHz inside its table") from None
    if not 0.30 <= lock <= vdd - 0.30:
        raise spicerun.BenchError(f"band {band.band} reaches the target at {lock:.3f} V, "
                                  "outside 0.30 V to vdd - 0.30 V")
    return lock


def preset(setting, bench="loop"):
    """Lock voltage and slope of the calibrated band, and the codes printed."""
    vdd = setting.vdd
    setting.announce(bench)
    f_mid, kvco = probe(setting)
    if kvco >= 0:
        raise spicerun.BenchError(f"band {setting.band} tunes upward ({kvco / 1e6:.0f} MHz/V)")
    return lock_on_band(band_tuning(setting), vdd / 2, f_mid, vdd), kvco


def refine(setting, vctrl, lead, worst=False):
    """Filter preset, release and reference start, from the loop held open.

    When the tanks start, the varactors hand charge to the small filter
    capacitors, which lifts vctrl by some 20 mV and then bleeds into C1 over
    tens of ns. The loop would see that as a frequency step. This run holds the
    PFD in reset to its end, so its filter voltages at the release show the
    charge that start-up moved. The closed run starts that much lower, so that
    vctrl and C1 meet at the lock voltage at the release. The run also gives
    the frequency for a last correction of the lock voltage, and the divided
    clock's phase. The reference reaches the PFD lead ahead of the first
    divided edge that the enabled PFD sees, or with worst, lead ahead of the
    edge after it.
    """
    vdd = setting.vdd
    waves = ["v(div_clk)", "v(ref)", "v(clk_i)", "v(vctrl)", "v(xpll.xlpf.zero)"]
    names = ["div_clk", "ref", "clk_i", "vctrl", "zero"]
    lines = loop_deck("pll open", setting, (vctrl, vctrl), 0.0, None, PHASE_RUN, waves)
    result = spicerun.run("open", lines, names).waves
    t, div = result["div_clk"]
    edges = measure.crossings(t, div, vdd / 2, "rise")
    if edges.size < 1:
        raise spicerun.BenchError("no divided-clock edge before the release")

    # lock voltage from the frequency at the mean vctrl of the window
    _, clock = result["clk_i"]
    _, control = result["vctrl"]
    _, zero = result["zero"]
    window = (t >= PHASE_WINDOW[0]) & (t <= PHASE_WINDOW[1])
    f_run = measure.frequency(t, clock, vdd / 2, *PHASE_WINDOW)
    v_run = float(control[window].mean())
    lock = lock_on_band(band_tuning(setting), v_run, f_run, vdd)

    # the closed run's oscillator runs at the target from the start to the
    # release, since lock_on_band moves the band onto it
    projected = edges[-1] * f_run / F_TARGET
    if worst:
        release, reference = worst_placement(projected, PERIOD, lead)
    else:
        release = guarded_release(projected, PERIOD, lead)
        reference = placement(projected, PERIOD, lead, release)

    # start-up charge at the release, taken off the preset
    at = np.searchsorted(t, release)
    start = (lock - (control[at] - vctrl), lock - (zero[at] - vctrl))

    # kit buffer delay from the pulse's start, on the second edge
    _, buffered = result["ref"]
    delay = measure.crossings(t, buffered, vdd / 2, "rise")[1] - PERIOD
    return lock, start, release, reference - delay


def local(setting, level, span=0.03):
    """Local slope and control-line capacitance of the QVCO at level.

    vctrl is driven straight from a source, stepped by span about level,
    and the charge that the source delivers over the step, less that of an
    equal window before it, gives the varactors' capacitance.
    """
    vdd = setting.vdd
    low, high = level - span / 2, level + span / 2
    lines = spicerun.head("pll local", BLOCKS)
    lines += stimulus(setting, 0.0)
    lines.append(f"vctl vctrl 0 pwl(0 {low:.5f} {PROBE_SPLIT:.4e} {low:.5f} "
                 f"{PROBE_SPLIT + 100e-12:.4e} {high:.5f})")
    lines.append("xclock vdd 0 osc_en band0 band1 band2 vb0 vb1 vb2 vctrl "
                 "clk_i clk_q clk_ib clk_qb div_clk iref 0 clockgen")
    lines.append(kick("xclock", vdd))
    lines += spicerun.transient(MAX_STEP, PROBE_RUN, ["v(clk_i)", "i(vctl)"])
    waves = spicerun.run("local", lines, ["clk_i", "ictl"]).waves
    t, clock = waves["clk_i"]
    _, current = waves["ictl"]
    f_low = measure.frequency(t, clock, vdd / 2, *PROBE_WINDOWS[0])
    f_high = measure.frequency(t, clock, vdd / 2, *PROBE_WINDOWS[1])
    window = PROBE_RUN - PROBE_SPLIT
    charge = measure.step_charge(t, -current, PROBE_SPLIT, window)
    return (f_high - f_low) / span, charge / span
