# ----------------------------------------------------------------------------
# noise.py    QVCO, pump and bias noise from ngspice runs
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import numpy as np

from model import noise_math as nm
from tools import measure, spicerun
from tools.measure import MeasureError

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

OFFSETS = np.logspace(4, 8, 41)
F_REF = 160e6
REFERENCE_FLOOR_DBC = -150.0

BLOCKS = ["qvco_core", "coil", "qvco", "div2_cml", "buf_c2c", "div_c2c", "div16_tspc",
          "lpf", "bias", "clockgen"]
PUMP_BLOCKS = ["bias", "opamp", "cp", "pfd"]

# Paired runs step on a fixed grid: trtol far above its default keeps the
# truncation error from ever cutting the step, so a run and its reference
# share every time point and their difference carries no step noise.
FIXED_STEP = ".options trtol=1000"

# frequency runs
FREQ_STEPS = 40
FREQ_RUN = 26e-9
FREQ_WINDOW = (5e-9, 8e-9)
STEP_AT = 4e-9
BIAS_STEP = 0.05                 # of the contract DAC current, 100 uA x 1.25^code
REFERENCE_CURRENT = 0.2e-6       # into each varactor reference node, about 20 mV
REFERENCE_WINDOW = (14e-9, 26e-9)
REFERENCE_NODES = ["rip", "rin", "rqp", "rqn"]

# kick runs, at two steps a cycle, so that every run shows the estimate's
# convergence in the time step
PHASE_STEPS = 100
CHECK_STEPS = 50
KICKS = 24
KICK_START = 4e-9
KICK_CYCLES = 5                  # between kick slots
KICK_CHARGE = 4e-15
KICK_WIDTH = 10e-12
KICK_TAIL = 16                   # cycles after the last kick, for its tail
HARMONICS = 2
CONVERGED_DB = 1.0
SIGNIFICANT_DB = 40.0            # below the total, a contributor's spread is not judged

# cyclostationary noise
INSTANTS = 16
FLICKER_POINTS = "dec 2 1e4 1e8"
GAIN_SCALE = 1e-12               # CCVS gains in rad/pC keep the sum near 1 V/sqrt(Hz)

FAMILIES = {"drain":  ["ip", "in", "qp", "qn"],
            "source": ["sip", "sin", "sqp", "sqn"],
            "gate":   ["gip", "gin", "gqp", "gqn"]}
BYPASS = {"tip": "sip", "tin": "sin", "tqp": "sqp", "tqn": "sqn"}

# The core devices are split into instances xmipa to xmiph (qvco_core.sp).
CORE_DEVICE = r"xcore\.xm[iq][pn][a-h]?\."
I_POSITIVE = r"xcore\.xmip[a-h]?\."

CATEGORIES = [("core_thermal", CORE_DEVICE),
              ("coil_loss",    r"xvco\.xl"),
              ("tank_loss",    r"xcore\."),
              ("bias",         r"xbias\."),
              ("filter",       r"xlpf\.")]


def node_path(name, prefix="xclock."):
    if name in FAMILIES["drain"]:
        return f"{prefix}{name}"
    if name in FAMILIES["source"]:
        return f"{prefix}xvco.{name}"
    return f"{prefix}xvco.xcore.{name}"


def positive_device_flicker(parts, instant):
    """Flicker density of the I core's positive device, summed over its instances.

    The instances of one device are independent sources in parallel.
    """
    core = [np.asarray(density) for device, density in parts.items()
            if re.search(I_POSITIVE, device)]
    if not core:
        raise MeasureError(f"no flicker vector of the I core's positive device at instant {instant}")
    return np.sum(core, axis=0)


def category(device):
    for name, pattern in CATEGORIES:
        if re.search(pattern, device):
            return name
    return "other"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Runs:
    """ngspice runs of one call, with their CPU time."""

    def __init__(self, prefix):
        self.prefix = prefix
        self.record = []

    def transient(self, name, lines, names):
        result = spicerun.run(f"{self.prefix}_{name}", lines, names)
        self.record.append((name, result.steps, result.seconds))
        return result

    def analysis(self, name, lines):
        """A run without a transient; returns its folder."""
        for old in (Path(os.environ["SIGNOFF_DIR"]) / f"{self.prefix}_{name}").glob("*.raw"):
            old.unlink()
        folder, seconds, _ = spicerun.simulate(f"{self.prefix}_{name}", lines)
        self.record.append((name, 0, seconds))
        return folder


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def clock_lines(title, band, code, vctrl, hold):
    """The QVCO with its product loads, bias from the bias block. hold is
    "vdd" for vb through its filter (lock) or "0" for vb on the replica."""
    lines = spicerun.head(title, BLOCKS)
    lines += ["vsup  vdd  0 {vdd}", "vload vddl 0 {vdd}", "vosc osc_en 0 {vdd}"]
    lines += spicerun.code_sources("band", band, 3)
    lines += spicerun.code_sources("vb", code, 3)
    lines += ["vp0 p0 0 0", "vp1 p1 0 0"]

    # The source drives the filter's input, so that vctrl keeps the
    # filter's impedance at the tank's frequencies.
    lines.append(f"vctl ctlin 0 {vctrl:.5f}")
    lines.append("xlpf 0 ctlin vctrl p0 p1 vdd lpf")
    lines.append("xclock vdd 0 osc_en band0 band1 band2 vb0 vb1 vb2 vctrl "
                 f"clk_i clk_q clk_ib clk_qb div_clk iref {hold} clockgen")
    for name in ["i", "q", "ib", "qb"]:
        lines.append(f"xff_{name} ff_{name} clk_{name} vddl vddl vddl 0 sg13g2_dfrbpq_1")
    return lines


def core_lines(title, band, code, vctrl, hold="vdd"):
    """The QVCO and its bias alone, for analyses that force every tank node.

    The loads hang on forced nodes there, so they change nothing but add
    their latches to every operating point.
    """
    lines = spicerun.head(title, ["qvco_core", "coil", "qvco", "lpf", "bias"])
    lines += ["vsup  vdd  0 {vdd}", "vosc osc_en 0 {vdd}"]
    lines += spicerun.code_sources("band", band, 3)
    lines += spicerun.code_sources("vb", code, 3)
    lines += ["vp0 p0 0 0", "vp1 p1 0 0"]
    lines.append(f"vctl ctlin 0 {vctrl:.5f}")
    lines.append("xlpf 0 ctlin vctrl p0 p1 vdd lpf")
    lines.append(f"xbias vdd 0 osc_en vb0 vb1 vb2 vb ibias iref {hold} bias")
    lines.append("xvco vdd 0 ip in qp qn vctrl vb band0 band1 band2 qvco")
    return lines


def start(vdd):
    return (f".ic v(xclock.ip)={vdd - 0.1:.3f} v(xclock.in)={vdd:.3f} "
            f"v(xclock.qp)={vdd:.3f} v(xclock.qn)={vdd - 0.05:.3f}")


def frequency_deck(band, code, vctrl, vdd, step_current, reference_current=0.0):
    # hold low, so that the bias step reaches the gates within the run. Through
    # the filter's 4 pF it would be a ramp of 4 to 6 mV/ns at codes 5 to 7. Only vb's source
    # changes with hold, so df/dvb serves both modes.
    lines = clock_lines("noise bias sensitivity", band, code, vctrl, "0")
    lines.append(f"ibstep 0 xclock.vb pwl(0 0 {STEP_AT:.4e} 0 {STEP_AT + 10e-12:.4e} "
                 f"{step_current:.6e})")

    # A dc current into every varactor reference node moves its level from
    # the operating point on, since the node's RC is far longer than the run.
    lines += [f"iref_{node} 0 xclock.xvco.xcore.{node} dc {reference_current:.6e}"
              for node in REFERENCE_NODES]
    lines.append(start(vdd))
    lines.append(FIXED_STEP)
    max_step = 1.0 / (5.12e9 * FREQ_STEPS)
    lines += spicerun.transient(max_step, FREQ_RUN, ["v(xclock.ip)", "v(xclock.in)", "v(xclock.vb)",
                                                     "v(xclock.xvco.xcore.rip)"])
    return lines


def kick_plan(period):
    """Kick times and nodes: families in turn, each family's four nodes in turn.

    Each kick sits in its own slot of KICK_CYCLES cycles, placed so that a
    family's eight kicks, taken back by their node's nominal lag (a half or
    quarter period), fall on eight equally spaced phases of the cycle. Runs
    at other steps a cycle then kick at the same phases, given each its own
    period.
    """
    order = list(FAMILIES)
    lags = (0.0, 0.5, 0.25, 0.75)           # ip in qp qn, and alike in each family
    per_family = KICKS // len(order)
    plan = []
    for j in range(KICKS):
        family = order[j % len(order)]
        turn = j // len(order)
        share = (turn / per_family + (j % len(order)) / KICKS + lags[turn % 4]) % 1.0
        time = KICK_START + (KICK_CYCLES * j + share) * period
        plan.append((time, family, FAMILIES[family][turn % 4]))
    return plan


def kick_deck(band, code, vctrl, vdd, period, steps, scale, waves):
    # hold high, as in lock
    lines = clock_lines("noise kicks", band, code, vctrl, "vdd")
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    by_node = {}
    for time, _, node in kick_plan(period):
        by_node.setdefault(node, []).append(time)

    # The run without kicks keeps the same sources at zero, so that both runs
    # take the same breakpoints and time steps.
    lines.append(f".param kicks={scale}")
    for node, times in by_node.items():
        points = ["0 0"]
        for time in times:
            points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {{kicks*{peak:.6e}}}",
                       f"{time + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"ik_{node} 0 {node_path(node)} pwl({' '.join(points)})")
    lines.append(start(vdd))
    lines.append(FIXED_STEP)

    stop = KICK_START + (KICK_CYCLES * (KICKS - 1) + 1 + KICK_TAIL) * period
    lines += spicerun.transient(period / steps, stop, waves)
    return lines, stop


def forced_nodes():
    return [node for family in FAMILIES.values() for node in family] + list(BYPASS)


def cycle_noise_deck(band, code, vctrl, f0, levels, weights, hold):
    """Core nodes forced to each instant's voltages, then .noise.

    The weighted sum of the forcing currents is the ISF-weighted noise at the
    carrier. The probe is the drain current of the I core's positive device
    alone, for its flicker.
    """
    nodes = forced_nodes()
    lines = core_lines("noise cycle points", band, code, vctrl, hold)
    for node in nodes:
        lines.append(f"vf_{node} {node_path(node, '')} 0 dc {levels[0][node]:.6f}")
    previous = "0"
    for number, node in enumerate(nodes):
        out = "wsum" if number == len(nodes) - 1 else f"w{number}"
        lines.append(f"hw_{node} {out} {previous} vf_{node} {weights[0][node] * GAIN_SCALE:.6e}")
        previous = out
    lines += ["hprobe probe 0 vf_ip 1", "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]

    lines += [".control", "set num_threads=1", "set filetype=ascii"]
    for k, (level, weight) in enumerate(zip(levels, weights)):
        for node in nodes:
            lines.append(f"alter vf_{node} dc = {level[node]:.6f}")
            lines.append(f"alter hw_{node} gain = {weight[node] * GAIN_SCALE:.6e}")
        lines.append(f"noise v(wsum) vnin lin 1 {f0:.6e} {f0:.6e} 1")
        lines.append(f"write white_{k}.raw")
        lines.append(f"noise v(probe) vnin {FLICKER_POINTS} 1")
        lines.append("setplot previous")
        lines.append(f"write flicker_{k}.raw")
    lines += ["rusage all", ".endc", ".end"]
    return lines


def reference_noise_deck(band, code, vctrl):
    lines = core_lines("noise varactor reference", band, code, vctrl)
    lines += ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              f"noise v(xvco.xcore.{REFERENCE_NODES[0]}) vnin dec 10 "
              f"{OFFSETS[0]:.4e} {OFFSETS[-1]:.4e} 1",
              "setplot previous", "write reference.raw", "rusage all", ".endc", ".end"]
    return lines


def gate_noise_deck(band, code, vctrl, hold):
    lines = core_lines("noise gate bias", band, code, vctrl, hold)
    lines += ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              f"noise v({node_path('gip', '')}) vnin dec 10 {OFFSETS[0]:.4e} {OFFSETS[-1]:.4e} 1",
              "setplot previous", "write gate.raw", "rusage all", ".endc", ".end"]
    return lines


def pump_lines(title, code, pump_code, vctrl):
    lines = spicerun.head(title, PUMP_BLOCKS)
    lines += ["vsup vdd 0 {vdd}", "ven_bias osc_en 0 {vdd}"]
    lines += spicerun.code_sources("vb", code, 3)
    lines += spicerun.code_sources("icp", pump_code, 4)
    lines.append("xbias vdd 0 osc_en vb0 vb1 vb2 vb ibias iref 0 bias")

    # The pump output is held at the lock voltage, and its current is read
    # through the sense source.
    lines.append(f"vhold hold 0 {vctrl:.5f}")
    lines.append("vsense cpout hold 0")
    lines.append("xcp vdd 0 up upb dn dnb cpout iref icp0 icp1 icp2 icp3 cp")
    lines.append("xcw_cp cpout 0 cparasitic c=6f")
    return lines


def pump_on_deck(code, pump_code, vctrl):
    """PFD and pump in lock: ref and div from kit buffers at the same instant."""
    lines = pump_lines("noise pump on-time", code, pump_code, vctrl)
    period = 1.0 / F_REF
    lines += ["vclk vddc 0 {vdd}", "ven en 0 {vdd}"]
    for name in ["ref", "div"]:
        lines.append(f"v{name}src {name}src 0 pulse(0 {{vdd}} 1n 40p 40p "
                     f"{period / 2 - 40e-12:.6e} {period:.6e})")
        lines.append(f"r{name} {name}src {name}buf 100")
        lines.append(f"x{name}buf {name} {name}buf vddc 0 sg13g2_buf_1")
    lines.append("xpfd vdd 0 ref div en up upb dn dnb pfd")
    lines += spicerun.transient(5e-12, 1e-9 + 4 * period, ["v(up)", "v(dn)", "v(ref)"])
    return lines, period


def pump_noise_deck(code, pump_code, vctrl):
    """Both branches on, the state that the PFD holds for its reset time."""
    lines = pump_lines("noise pump", code, pump_code, vctrl)
    lines += ["vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0",
              "hsense pn 0 vsense 1", "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              f"noise v(pn) vnin dec 10 {OFFSETS[0]:.4e} {OFFSETS[-1]:.4e} 1",
              "setplot previous", "write pump.raw", "rusage all", ".endc", ".end"]
    return lines


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def differential_edges(waves, positive, negative):
    t, first = waves[positive]
    _, second = waves[negative]
    return t, measure.crossings(t, first - second, 0.0, "rise")


def bias_sensitivity(runs, band, code, vctrl, vdd):
    """df/dI and df/dvb from a bias step, and the gate network's time constant.

    The step enters vb 4 ns into the run, and the stepped run's phase against
    the run without it gives the final frequency change and the time constant
    with which the gates follow vb. The kicks' slow tails share it.
    """
    step = BIAS_STEP * 100e-6 * 1.25 ** code
    decks = [("freq_nominal", frequency_deck(band, code, vctrl, vdd, 0.0)),
             ("freq_step", frequency_deck(band, code, vctrl, vdd, step)),
             ("freq_reference", frequency_deck(band, code, vctrl, vdd, 0.0, REFERENCE_CURRENT))]
    nominal, stepped, referenced = spicerun.together([
        lambda name=name, lines=lines: runs.transient(name, lines, ["ip", "in", "vb", "rip"]).waves
        for name, lines in decks])
    nm.same_time_points(nominal["ip"][0], stepped["ip"][0])

    t, edges_nominal = differential_edges(nominal, "ip", "in")
    _, edges_step = differential_edges(stepped, "ip", "in")
    period = 1.0 / measure.frequency(t, nominal["ip"][1] - nominal["in"][1], 0.0, *FREQ_WINDOW)
    edges, phase = nm.edge_offsets(edges_nominal[edges_nominal > STEP_AT / 2],
                                   edges_step[edges_step > STEP_AT / 2], period)
    frequency_step, tau = nm.step_response(edges, phase, STEP_AT, period)

    late = t >= FREQ_RUN - 4e-9
    vb_step = float(np.mean(stepped["vb"][1][late]) - np.mean(nominal["vb"][1][late]))
    if vb_step <= 0:
        raise MeasureError("the bias step did not raise vb")
    return {"f_hz": 1.0 / period, "step_a": step, "tail_s": tau,
            "df_di_hz_per_a": frequency_step / step,
            "df_dvb_hz_per_v": frequency_step / vb_step,
            "df_dvref_hz_per_v": reference_sensitivity(nominal, referenced)}


def reference_sensitivity(nominal, referenced, window=REFERENCE_WINDOW):
    """df/dv of the four varactor reference nodes moved together, in Hz/V.

    Each run's frequency and reference level are taken over the same window,
    where the start-up has settled, and the difference of the two runs gives
    the slope.
    """
    found = []
    for waves in (nominal, referenced):
        t = waves["ip"][0]
        inside = (t >= window[0]) & (t <= window[1])
        if not np.any(inside):
            raise MeasureError("the reference run does not reach its window")
        frequency = measure.frequency(t, waves["ip"][1] - waves["in"][1], 0.0, *window)
        found.append((frequency, float(np.mean(waves["rip"][1][inside]))))
    (f_nominal, v_nominal), (f_moved, v_moved) = found
    if v_moved - v_nominal <= 1e-4:
        raise MeasureError("the reference current did not raise the varactor reference")
    return (f_moved - f_nominal) / (v_moved - v_nominal)


def independent_nodes(sensitivity, density, count=len(REFERENCE_NODES)):
    """Frequency noise of count nodes with equal, independent noise density.

    sensitivity is df/dv with all nodes moved together, so by symmetry each
    node carries sensitivity / count, and their powers add.
    """
    if count < 1:
        raise MeasureError(f"no nodes to add ({count})")
    density = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("a noise density is negative or not finite")
    return count * (sensitivity / count) ** 2 * density


def kick_runs(runs, steps, band, code, vctrl, vdd, period):
    """The reference and kicked runs at one step, as calls for spicerun.together."""
    nodes = forced_nodes()
    waves = [f"v({node_path(node)})" for node in nodes]
    reference, _ = kick_deck(band, code, vctrl, vdd, period, steps, 0, waves)
    kicked, _ = kick_deck(band, code, vctrl, vdd, period, steps, 1, waves[:2])
    return [lambda: runs.transient(f"kick_reference_s{steps}", reference, nodes).waves,
            lambda: runs.transient(f"kick_run_s{steps}", kicked, nodes[:2]).waves]


def impulse_sensitivity(reference, kicked, period, tail):
    """ISF of each node family from a kicked run against its reference."""
    t, edges_ref = differential_edges(reference, "ip", "in")
    nm.same_time_points(t, kicked["ip"][0])
    _, edges_kick = differential_edges(kicked, "ip", "in")
    edges_ref = edges_ref[edges_ref > KICK_START / 2]
    edges_kick = edges_kick[edges_kick > KICK_START / 2]
    plan = kick_plan(period)
    times = np.array([time for time, _, _ in plan])
    settled, fast, tau, residual = nm.kick_phase_shifts(edges_ref, edges_kick, times, period,
                                                        tau=tail)
    phases = nm.cycle_phase(edges_ref, times)

    # lag of every node behind its family's first node, over the last cycles
    last = edges_ref[-12:]
    lags = {}
    for family, members in FAMILIES.items():
        for node in members:
            lags[node] = nm.node_lag(t, reference[members[0]][1], reference[node][1], last)
    for node, source in BYPASS.items():
        lags[node] = lags[source]

    isf = {"fast": {}, "settled": {}}
    for family in FAMILIES:
        mine = [j for j, (_, name, _) in enumerate(plan) if name == family]
        folded = [phases[j] - lags[plan[j][2]] for j in mine]
        isf["fast"][family] = nm.fit_isf(folded, fast[mine] / KICK_CHARGE, HARMONICS)
        isf["settled"][family] = nm.fit_isf(folded, settled[mine] / KICK_CHARGE, HARMONICS)
    fit = {"tail_s": tau, "residual_rad": residual,
           "f0_hz": 1.0 / float(np.mean(np.diff(last))),
           "kicks": [(plan[j][2], float(phases[j]), float(fast[j]), float(settled[j]))
                     for j in range(len(plan))]}
    return isf, lags, edges_ref, fit


def node_weights(isf, lags, phase):
    weights = {}
    for family, members in FAMILIES.items():
        for node in members:
            weights[node] = float(nm.isf_value(isf[family], [phase - lags[node]])[0])
    for node, source in BYPASS.items():
        weights[node] = weights[source]
    return weights


def cycle_noise(runs, name, band, code, vctrl, f0, isf, lags, reference, edges, hold="vdd"):
    first, last = edges[-2], edges[-1]
    nodes = forced_nodes()
    t = reference[nodes[0]][0]
    levels, weights = [], []
    for k in range(INSTANTS):
        time = first + (last - first) * k / INSTANTS
        levels.append({node: float(np.interp(time, t, reference[node][1])) for node in nodes})
        weights.append(node_weights(isf, lags, 2 * np.pi * k / INSTANTS))

    folder = runs.analysis(name, cycle_noise_deck(band, code, vctrl, f0, levels, weights, hold))
    white = {}
    flicker, frequencies = [], None
    for k in range(INSTANTS):
        totals, _ = nm.device_densities(nm.read_raw(folder / f"white_{k}.raw"))
        for device, density in totals.items():
            white.setdefault(category(device), np.zeros(INSTANTS))[k] += \
                float(density[0]) / GAIN_SCALE ** 2

        vectors = nm.read_raw(folder / f"flicker_{k}.raw")
        _, parts = nm.device_densities(vectors)
        flicker.append(positive_device_flicker(parts, k))
        frequencies = dict(vectors)["frequency"]

    # The device's current leaves the drain and enters the bypass node, which
    # carries the source node's ISF.
    device = np.array([w["ip"] - w["tip"] for w in weights])

    # A device that is off at an instant has no flicker, and the floor keeps
    # the log interpolation finite.
    flicker_psd = np.column_stack([nm.log_interpolate(frequencies, np.maximum(psd, 1e-40), OFFSETS)
                                   for psd in flicker])
    # four equal devices, independent
    core_flicker = 4 * nm.flicker_phase_noise(OFFSETS, device, flicker_psd)
    parts = {part: nm.white_phase_noise(OFFSETS, psd) for part, psd in white.items()
             if np.any(psd > 0)}
    parts["core_flicker"] = core_flicker
    return parts


def gate_bias_noise(runs, band, code, vctrl, sensitivity, hold="vdd"):
    """Frequency noise (Hz^2/Hz) from vb and the gate resistors, at offsets.

    vb is common to the four gates, while each gate resistor moves one gate,
    which by symmetry carries a quarter of the measured sensitivity.
    """
    name = "gate_noise" if hold == "vdd" else "gate_noise_hold_low"
    folder = runs.analysis(name, gate_noise_deck(band, code, vctrl, hold))
    vectors = nm.read_raw(folder / "gate.raw")
    totals, _ = nm.device_densities(vectors)
    frequencies = dict(vectors)["frequency"]
    common = sum((d for name, d in totals.items() if ".xbias." in name), np.zeros(frequencies.size))
    own = sum((d for name, d in totals.items() if re.search(r"xcore\.xrgip\.", name)),
              np.zeros(frequencies.size))
    if not np.any(common > 0) or not np.any(own > 0):
        raise MeasureError("the gate noise run lacks the bias block or the gate resistor")
    return sensitivity ** 2 * nm.log_interpolate(frequencies, common + own / 4, OFFSETS)


def reference_noise(runs, band, code, vctrl, sensitivity):
    """Frequency noise (Hz^2/Hz) from the varactor reference dividers, at offsets."""
    folder = runs.analysis("reference_noise", reference_noise_deck(band, code, vctrl))
    vectors = nm.read_raw(folder / "reference.raw")
    totals, _ = nm.device_densities(vectors)
    frequencies = dict(vectors)["frequency"]
    own = sum((d for name, d in totals.items() if re.search(r"xcore\.xr[hl]ip\.", name)),
              np.zeros(frequencies.size))
    if not np.any(own > 0):
        raise MeasureError("the reference noise run lacks the divider resistors")
    return independent_nodes(sensitivity, nm.log_interpolate(frequencies, own, OFFSETS))


def pump_noise(runs, code, pump_code, vctrl, vdd):
    lines, period = pump_on_deck(code, pump_code, vctrl)
    waves = runs.transient("pump_on", lines, ["up", "dn", "ref"]).waves
    t, up = waves["up"]
    _, dn = waves["dn"]
    both = ((up > vdd / 2) & (dn > vdd / 2)).astype(float)
    window = t >= t[-1] - 2 * period
    on_time = float(np.trapezoid(both[window], t[window])) / 2
    if on_time <= 0:
        raise MeasureError("the PFD never turned both branches on in lock")

    folder = runs.analysis("pump_noise", pump_noise_deck(code, pump_code, vctrl))
    vectors = dict(nm.read_raw(folder / "pump.raw"))
    if "onoise_spectrum" not in vectors:
        raise MeasureError("the pump noise run has no output spectrum")
    on_psd = nm.log_interpolate(vectors["frequency"], vectors["onoise_spectrum"] ** 2, OFFSETS)
    return on_time, on_psd


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def qvco_parts(fast, paths):
    """QVCO contributors, linear and in dBc/Hz at the offsets, and at 1 MHz.

    paths maps the low-frequency paths (bias_path, varactor_reference) to
    their linear L(f), common to every step.
    """
    if set(paths) != {"bias_path", "varactor_reference"}:
        raise MeasureError(f"the low-frequency paths are {sorted(paths)}")
    parts = dict(fast, **paths)
    parts_dbc = {name: nm.to_dbc(np.maximum(value, 1e-30)) for name, value in parts.items()}
    at_1mhz = {name: nm.at_offset(OFFSETS, value, 1e6) for name, value in parts_dbc.items()}
    at_1mhz["total"] = nm.at_offset(OFFSETS, nm.to_dbc(sum(parts.values())), 1e6)
    return parts, parts_dbc, at_1mhz


def step_check(fast, check, paths):
    """The estimate from the first step's contributors, judged against the second's.

    fast and check map contributors to linear L(f) at OFFSETS from the kick
    runs at two steps a cycle (check None for a run at one step), and
    paths (bias_path, varactor_reference) are common to both. The core flicker rides on the ISF's dc
    term, the part most sensitive to the step, and it enters the total only
    when the two steps put it within CONVERGED_DB of each other at 1 MHz.
    """
    parts, parts_dbc, at_1mhz = qvco_parts(fast, paths)
    if "core_flicker" not in parts:
        raise MeasureError("no core flicker contributor")
    check_1mhz, spread, converged, worst = {}, {}, False, None
    if check is not None:
        check_parts, _, check_1mhz = qvco_parts(check, paths)
        spread = nm.step_spread(at_1mhz, check_1mhz)
        converged = abs(spread["core_flicker"]) <= CONVERGED_DB
    kept = [name for name in parts if converged or name != "core_flicker"]
    total_dbc = nm.to_dbc(sum(parts[name] for name in kept))

    # The worst spread covers what the estimate holds. A contributor far
    # below the total moves nothing, and its ISF-weighted sum cancels to a
    # level that no step resolves, so it is not judged.
    if check is not None:
        estimate = nm.at_offset(OFFSETS, total_dbc, 1e6)
        checked = nm.at_offset(OFFSETS, nm.to_dbc(sum(check_parts[name] for name in kept)), 1e6)
        judged = [name for name in kept if at_1mhz[name] >= estimate - SIGNIFICANT_DB]
        worst = max([abs(estimate - checked)] + [abs(spread[name]) for name in judged])
    return {"parts": parts, "parts_dbc": parts_dbc, "at_1mhz": at_1mhz, "check_1mhz": check_1mhz,
            "spread": spread, "worst_spread": worst, "flicker_converged": converged,
            "total_dbc": total_dbc}


def hold_low_estimate(fast, paths, flicker):
    """Free-running L(f) with hold low, from the contributors of that mode.

    fast maps the carrier contributors to linear L(f) at OFFSETS, paths the
    low-frequency ones. The core flicker enters only when the estimate with
    hold high took it (flicker true), so that both totals hold the same parts.
    """
    parts, parts_dbc, at_1mhz = qvco_parts(fast, paths)
    kept = [name for name in parts if flicker or name != "core_flicker"]
    total_dbc = nm.to_dbc(sum(parts[name] for name in kept))
    return {"qvco_dbc": total_dbc,
            "pn_1mhz_dbc": nm.at_offset(OFFSETS, total_dbc, 1e6),
            "parts_1mhz_dbc": {name: at_1mhz[name] for name in kept}}


def sources(vdd, code, band, vctrl, pump_code, steps=(PHASE_STEPS, CHECK_STEPS)):
    """Noise sources of the loop at one operating point, estimated from ngspice runs.

    Call from a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST and
    SIGNOFF_DIR set). vdd in V, code the QVCO bias code 0 to 7, band the
    bank code 0 to 7, vctrl the control voltage in V, pump_code the 4-bit
    pump code, steps the steps a cycle of the kick runs: the first gives the
    estimate and a second, if given, its check. Runs go two at a time
    (spicerun.together), each on one ngspice thread.

    ngspice has no periodic noise analysis and its devices are silent in a
    transient, so every figure is an estimate from the simulated impulse
    sensitivity (charge kicks in one transient against a run without them,
    on the same time points) and from .noise at forced points of the cycle,
    after Hajimiri and Lee, "A general theory of phase noise in electrical
    oscillators".

    Returns a dict:
      offset_hz          offsets, 10 kHz to 100 MHz (array)
      qvco_dbc           free-running QVCO L(f), dBc/Hz (array), without
                         core_flicker unless flicker_converged
      qvco_parts_dbc     L(f) of each contributor, dBc/Hz (dict of arrays):
                         core_thermal and core_flicker (the four core
                         devices), tank_loss (gate and source resistors,
                         varactors, bank), coil_loss, bias (the bias block's
                         noise at the carrier), filter, bias_path (vb
                         and gate-resistor noise through df/dvb) and
                         varactor_reference (the varactor reference
                         dividers' noise through df/dvref)
      pn_1mhz_dbc        qvco_dbc at 1 MHz
      parts_1mhz_dbc     each contributor at 1 MHz, dBc/Hz
      largest_1mhz       name of the largest contributor at 1 MHz
      check_1mhz_dbc     each contributor and "total" (with core_flicker) at
                         1 MHz from the kick runs at the second step, or {}
      total_1mhz_dbc     the total with core_flicker at the first step
      spread_1mhz_db     first step minus second, each contributor and
                         total, or {}
      worst_spread_db    largest |spread| of the estimate's total and of the
                         contributors in it within SIGNIFICANT_DB of that
                         total, or None
      flicker_converged  core_flicker within CONVERGED_DB between the steps,
                         false with one step
      pump_a2            pump output noise current in lock, A^2/Hz (array)
      pump_on_a2         the same with both branches on, A^2/Hz (array)
      pump_on_time_s     time with both branches on per reference cycle
      pump_duty          that time times the 160 MHz reference
      reference_dbc      assumed reference floor at the reference, dBc/Hz
                         (array of -150), not simulated
      f0_hz              oscillation frequency of the kick runs
      df_dibias_hz_per_a frequency sensitivity to the bias DAC current
      df_dvb_hz_per_v    frequency sensitivity to vb
      df_dvref_hz_per_v  frequency sensitivity to the four varactor
                         reference nodes moved together
      settled_dbc        L(f) with the settled ISF (fast step plus the gate
                         network's tail, rolled off above 1 / (2 pi tau)),
                         for the record, dBc/Hz (array)
      pn_1mhz_settled_dbc  the same at 1 MHz
      isf                Fourier coefficients [dc, cos1, sin1, cos2, sin2] of
                         each node family (drain, source, gate), rad/C, under
                         "fast" and "settled", at each step (dict by step)
      isf_tail_s         time constant of the kicks' slow tail, from the
                         bias step
      isf_residual_rad   rms residual of the kick fit, at each step
      kicks              (node, phase rad, fast and settled shift rad) of
                         each kick at the first step
      hold_low           the estimate with hold low (vb on the replica):
                         qvco_dbc, pn_1mhz_dbc and parts_1mhz_dbc, on the
                         ISF of the kicks with hold high
      runs               (name, transient steps, CPU seconds) of each run,
                         by name, since some runs go side by side

    Every figure but hold_low is that of the lock (hold high). The bias
    step runs with hold low, and its df/dvb serves both modes.
    """
    steps = tuple(steps)
    if len(steps) not in (1, 2) or len(set(steps)) != len(steps):
        raise MeasureError(f"one step a cycle, or two different ones, are needed, not {steps}")
    runs = Runs(f"noise_b{band}")

    # Trap stretches the period by a share that follows the step, so each
    # kick run gets its own to kick at the planned phases.
    bias = bias_sensitivity(runs, band, code, vctrl, vdd)
    periods = {count: nm.step_period(1.0 / bias["f_hz"], FREQ_STEPS, count) for count in steps}
    calls = [call for count in steps
             for call in kick_runs(runs, count, band, code, vctrl, vdd, periods[count])]
    waves = spicerun.together(calls)

    found = {}
    for k, count in enumerate(steps):
        reference, kicked = waves[2 * k], waves[2 * k + 1]
        isf, lags, edges, fit = impulse_sensitivity(reference, kicked, periods[count],
                                                    bias["tail_s"])
        found[count] = {"isf": isf, "lags": lags, "edges": edges, "fit": fit,
                        "reference": reference}

    # The estimate takes the kicks' fast steps. The settled ISF adds each
    # kick's slow tail through the gate bias network and is kept for the
    # record, rolled off above 1 / (2 pi tau), because its gate part repeats
    # the bias path that the bias step measures directly.
    calls = []
    for count in steps:
        run = found[count]
        for kind in ("fast", "settled"):
            calls.append(lambda run=run, kind=kind, count=count: cycle_noise(
                runs, f"cycle_noise_{kind}_s{count}", band, code, vctrl, run["fit"]["f0_hz"],
                run["isf"][kind], run["lags"], run["reference"], run["edges"]))
    calls.append(lambda: gate_bias_noise(runs, band, code, vctrl, bias["df_dvb_hz_per_v"]))
    calls.append(lambda: reference_noise(runs, band, code, vctrl, bias["df_dvref_hz_per_v"]))
    calls.append(lambda: pump_noise(runs, code, pump_code, vctrl, vdd))

    # The hold-low estimate reruns the analyses that see vb's source, on the
    # ISF of the kicks with hold high, since a second pair of kick runs
    # would double the bench's cost.
    first = found[steps[0]]
    calls.append(lambda: cycle_noise(
        runs, f"cycle_noise_fast_hold_low_s{steps[0]}", band, code, vctrl, first["fit"]["f0_hz"],
        first["isf"]["fast"], first["lags"], first["reference"], first["edges"], hold="0"))
    calls.append(lambda: gate_bias_noise(runs, band, code, vctrl, bias["df_dvb_hz_per_v"],
                                         hold="0"))
    results = spicerun.together(calls)
    low_fast, low_gate = results[-2:]
    results = results[:-2]
    for k, count in enumerate(steps):
        found[count]["fast"], found[count]["settled"] = results[2 * k], results[2 * k + 1]
    frequency_psd, reference_psd, (on_time, on_psd) = results[-3:]
    paths = {"bias_path": nm.frequency_noise_phase_noise(OFFSETS, frequency_psd),
             "varactor_reference": nm.frequency_noise_phase_noise(OFFSETS, reference_psd)}

    # convergence in the time step, contributor by contributor
    main = found[steps[0]]
    check = found[steps[1]]["fast"] if len(steps) == 2 else None
    estimate = step_check(main["fast"], check, paths)
    total_dbc = estimate["total_dbc"]
    rolled = nm.tail_rolloff(OFFSETS, main["fast"], main["settled"], bias["tail_s"])
    if not estimate["flicker_converged"]:
        rolled.pop("core_flicker")
    settled_dbc = nm.to_dbc(sum(rolled.values()) + sum(paths.values()))
    at_1mhz = {name: value for name, value in estimate["at_1mhz"].items() if name != "total"}
    low_paths = dict(paths, bias_path=nm.frequency_noise_phase_noise(OFFSETS, low_gate))
    low = hold_low_estimate(low_fast, low_paths, estimate["flicker_converged"])

    return {"offset_hz": OFFSETS.copy(),
            "qvco_dbc": total_dbc,
            "qvco_parts_dbc": estimate["parts_dbc"],
            "pn_1mhz_dbc": nm.at_offset(OFFSETS, total_dbc, 1e6),
            "settled_dbc": settled_dbc,
            "pn_1mhz_settled_dbc": nm.at_offset(OFFSETS, settled_dbc, 1e6),
            "parts_1mhz_dbc": at_1mhz,
            "largest_1mhz": nm.largest({name: 10 ** (value / 10) for name, value in at_1mhz.items()}),
            "check_1mhz_dbc": estimate["check_1mhz"],
            "total_1mhz_dbc": estimate["at_1mhz"]["total"],
            "spread_1mhz_db": estimate["spread"],
            "worst_spread_db": estimate["worst_spread"],
            "flicker_converged": estimate["flicker_converged"],
            "steps": steps,
            "pump_a2": on_psd * on_time * F_REF,
            "pump_on_a2": on_psd,
            "pump_on_time_s": on_time,
            "pump_duty": on_time * F_REF,
            "reference_dbc": np.full(OFFSETS.size, REFERENCE_FLOOR_DBC),
            "f0_hz": main["fit"]["f0_hz"],
            "df_dibias_hz_per_a": bias["df_di_hz_per_a"],
            "df_dvb_hz_per_v": bias["df_dvb_hz_per_v"],
            "df_dvref_hz_per_v": bias["df_dvref_hz_per_v"],
            "isf": {count: found[count]["isf"] for count in steps},
            "isf_tail_s": main["fit"]["tail_s"],
            "isf_residual_rad": {count: found[count]["fit"]["residual_rad"] for count in steps},
            "kicks": main["fit"]["kicks"],
            "hold_low": low,
            "runs": sorted(runs.record)}
