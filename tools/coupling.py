# ----------------------------------------------------------------------------
# coupling.py    Coupling ratio sizing, netlist copies and sweep table
# ----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

from tools.core_reduce import ReduceError, number

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# The kit's cmim model at cap_typ: cap_carea over the area and CJSW over the
# perimeter, both in um since the model scales w and l by 1e-6.
AREA = 1.5e-15                 # F/um^2
PERIMETER = 40e-18             # F/um
GRID = 0.005                   # um, the layout grid

CELL = "qvco_core"
COUPLING = ("xcqip", "xcqin", "xcqqp", "xcqqn")
ENHANCEMENT = ("xccip", "xccin", "xccqp", "xccqn")
Q_LOAD_COILS = ("xlqp", "xlqn")

# The Q core's two load coils 2% larger lower its load-tank resonance by 1%
COIL_FACTOR = 1.02

RECORD = "coupling_point.json"
BENCHES = ("start", "noise")


class CouplingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def cmim(width, length):
    """Capacitance (F) of a cap_cmim of width and length in um."""
    return AREA * width * length + PERIMETER * 2 * (width + length)


def square_side(capacitance):
    """Side (um) of the square cap_cmim of a capacitance (F), on the layout grid."""
    if not (isinstance(capacitance, (int, float)) and math.isfinite(capacitance) and capacitance > 0):
        raise CouplingError(f"capacitance {capacitance!r} is not a positive number")
    perimeter = 4 * PERIMETER
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * AREA * capacitance)) / (2 * AREA)
    return round(side / GRID) * GRID


def ratio(cq, cc):
    """m = Cq / (Cq + Cc)."""
    return cq / (cq + cc)


def coupling_capacitance(m, cc):
    """Cq (F) that gives the coupling ratio m beside Cc (F)."""
    if not (isinstance(m, (int, float)) and math.isfinite(m) and 0 < m < 1):
        raise CouplingError(f"coupling ratio {m!r} must lie between 0 and 1")
    return cc * m / (1 - m)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def _body(text, cell):
    """Start and end line indices of a .subckt body."""
    lines = text.splitlines()
    start = [k for k, line in enumerate(lines)
             if re.match(rf"\s*\.subckt\s+{cell}\s", line, re.I)]
    if len(start) != 1:
        raise CouplingError(f"the netlist holds {len(start)} .subckt {cell}, one needed")
    for k in range(start[0] + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[k], re.I):
            return lines, start[0] + 1, k
    raise CouplingError(f".subckt {cell} has no .ends")


def _instance(lines, first, last, name, model):
    """Index of the one line of an instance and its w and l in um."""
    found = [k for k in range(first, last)
             if lines[k].split() and lines[k].split()[0].lower() == name]
    if len(found) != 1:
        raise CouplingError(f"{len(found)} lines of {name} in .subckt {CELL}, one needed")
    k = found[0]
    if k + 1 < len(lines) and lines[k + 1].lstrip().startswith("+"):
        raise CouplingError(f"{name} is continued on the next line")
    card = lines[k].split("$")[0].split()
    plain = [word for word in card if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in card if "=" in word)
    if len(plain) != 4 or plain[3].lower() != model:
        raise CouplingError(f"{name} is not a two-terminal {model}: {lines[k].strip()}")
    try:
        size = tuple(number(values[key]) * 1e6 for key in ("w", "l"))
    except (KeyError, ReduceError):
        raise CouplingError(f"{name} lacks a readable w and l: {lines[k].strip()}") from None
    if min(size) <= 0:
        raise CouplingError(f"{name} has no positive size: {lines[k].strip()}")
    return k, size


def _resized(line, changes):
    card, dollar, comment = line.partition("$")
    for key, value in changes.items():
        card, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={value}", card, flags=re.I)
        if count != 1:
            raise CouplingError(f"{count} values of {key} in {line.strip()}")
    return card + dollar + comment


def enhancement_capacitance(text):
    """Cc (F) of the core, which every xcc instance must share."""
    lines, first, last = _body(text, CELL)
    sizes = {name: _instance(lines, first, last, name, "cap_cmim")[1] for name in ENHANCEMENT}
    if len(set(sizes.values())) != 1:
        raise CouplingError(f"the gm-enhancement capacitors differ: {sizes}")
    return cmim(*sizes[ENHANCEMENT[0]])


def resize_coupling(text, side):
    """The netlist with the four coupling capacitors drawn as squares of side um.

    Only their w and l change. Every other line, the wiring capacitance
    included, is kept as it is.
    """
    if not (isinstance(side, (int, float)) and math.isfinite(side) and side > 0):
        raise CouplingError(f"side {side!r} is not a positive number")
    lines, first, last = _body(text, CELL)
    value = f"{side:.3f}u"
    for name in COUPLING:
        k, _ = _instance(lines, first, last, name, "cap_cmim")
        lines[k] = _resized(lines[k], {"w": value, "l": value})
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def enlarge_coils(text, factor=COIL_FACTOR, cell="qvco", names=Q_LOAD_COILS):
    """The qvco subcircuit with the named coils' inductance times factor."""
    lines, first, last = _body(text, cell)
    for name in names:
        found = [k for k in range(first, last)
                 if lines[k].split() and lines[k].split()[0].lower() == name]
        if len(found) != 1:
            raise CouplingError(f"{len(found)} lines of {name} in .subckt {cell}, one needed")
        k = found[0]
        match = re.search(r"(?<=\s)l=(\S+)", lines[k].split("$")[0], re.I)
        if not match:
            raise CouplingError(f"{name} has no inductance: {lines[k].strip()}")
        try:
            henry = number(match.group(1))
        except ReduceError:
            raise CouplingError(f"{name} has no readable inductance: {lines[k].strip()}") from None
        lines[k] = _resized(lines[k], {"l": f"{henry * factor * 1e9:.4f}n"})
    return "\n".join(lines[first - 1:last + 1]) + "\n"


def point_netlist(cells, qvco, m, factor=COIL_FACTOR):
    """Cells of one sweep point, and the sizes that it holds.

    cells is the signed-off netlist with the extracted core, qvco the text of
    spice/qvco.sp. The qvco subcircuit with its Q load coils scaled is
    appended, so that a bench takes it in place of the project's own.
    """
    cc = enhancement_capacitance(cells)
    side = square_side(coupling_capacitance(m, cc))
    cq = cmim(side, side)
    text = resize_coupling(cells, side)
    text += "\n* qvco with the Q core's load coils scaled by %.4f\n" % factor
    text += enlarge_coils(qvco, factor)
    sizing = {"m": m, "side_um": side, "cq_ff": cq * 1e15, "cc_ff": cc * 1e15,
              "m_drawn": ratio(cq, cc), "coil_factor": factor}
    return text, sizing


# ----------------------------------------------------------------------------
# Figures and records
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(text):
    """Every "name = number" line of a bench's output; later lines win."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def write_record(folder, record):
    missing = {"bench", "m", "failure", "figures", "cpu_s"} - set(record)
    if missing:
        raise CouplingError(f"a record lacks {', '.join(sorted(missing))}")
    if record["bench"] not in BENCHES:
        raise CouplingError(f"unknown bench {record['bench']!r}")
    path = Path(folder) / RECORD
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return path


def read_records(folder):
    """{(bench, m): record} of every record under folder."""
    found = {}
    for path in sorted(Path(folder).rglob(RECORD)):
        try:
            record = json.loads(path.read_text())
            key = (record["bench"], round(float(record["m"]), 6))
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise CouplingError(f"{path} is no sweep record: {error}") from None
        if key in found:
            raise CouplingError(f"two records of {key[0]} at m = {key[1]}")
        found[key] = dict(record, path=str(path))
    return found


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# heading, bench, figure, format
COLUMNS = [
    ("Cq (fF)",                  None,    "cq_ff",                             "{:.1f}"),
    ("quad. error (deg)",        "start", "quad_error_deg",                    "{:.3f}"),
    ("tank I-Q (deg)",           "start", "tank_iq_spacing_deg",               "{:.2f}"),
    ("buffer skew (ps)",         "start", "qvco_start_delay_skew_ps",          "{:.2f}"),
    ("wrong sense",              "start", "wrong_sense",                       "{:.0f}"),
    ("start f (GHz)",            "start", "start_freq_ghz",                    "{:.4f}"),
    ("noise f0 (GHz)",           "noise", "noise_f0_ghz",                      "{:.4f}"),
    ("pn 1 MHz (dBc/Hz)",        "noise", "pn_1mhz_dbc",                       "{:.1f}"),
    ("flicker in pn",            "noise", "noise_flicker_in_estimate",         "{:.0f}"),
    ("pn with flicker (dBc/Hz)", "noise", "noise_total_with_flicker_1mhz_dbc", "{:.1f}"),
    ("step spread (dB)",         "noise", "noise_step_spread_db",              "{:.2f}"),
    ("jitter (ps)",              "noise", "jitter_ps",                         "{:.3f}"),
]


SPACINGS = ("iq", "qib", "ibqb", "qbi")


def status(records, m):
    """Failure text of one point, or "ok"."""
    problems = []
    for bench in BENCHES:
        record = records.get((bench, round(m, 6)))
        if record is None:
            problems.append(f"{bench}: no record, the run ended before writing one (see its log)")
        elif record["failure"]:
            problems.append(f"{bench}: {record['failure']}")
    start = records.get(("start", round(m, 6)))
    if start and start["figures"].get("wrong_sense") == 1:
        problems.append("start: wrong sense, Q rises before I")
    return "; ".join(problems) or "ok"


def table(records, points):
    """Markdown lines of the sweep, one row for every point, failed or not."""
    head = ["m", "Cq side (um)"] + [column[0] for column in COLUMNS] + ["CPU (s)", "status"]
    head.insert(head.index("quad. error (deg)") + 1, "I-Q / Q-Ib / Ib-Qb / Qb-I (deg)")
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for m in sorted(points):
        key = round(m, 6)
        sizing = next((records[(bench, key)].get("sizing") for bench in BENCHES
                       if (bench, key) in records and records[(bench, key)].get("sizing")), {})
        cells = [f"{m:.2f}", f"{sizing['side_um']:.3f}" if "side_um" in sizing else "-"]
        start = records.get(("start", key), {}).get("figures", {})
        for _, bench, name, form in COLUMNS:
            if bench is None:
                value = sizing.get(name)
            else:
                value = records.get((bench, key), {}).get("figures", {}).get(name)
            cells.append(form.format(value) if value is not None else "-")
            if name == "quad_error_deg":
                spaced = [start.get(f"{pair}_spacing_deg") for pair in SPACINGS]
                cells.append(" / ".join(f"{angle:.2f}" for angle in spaced)
                             if None not in spaced else "-")
        cpu = [records[(bench, key)]["cpu_s"] for bench in BENCHES if (bench, key) in records]
        cells.append(f"{sum(cpu):.0f}" if cpu else "-")
        cells.append(status(records, m).replace("|", "/"))
        lines.append("| " + " | ".join(cells) + " |")
    return lines
