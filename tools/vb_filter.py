# ----------------------------------------------------------------------------
# vb_filter.py    R and C of bias.sp's vb filter at kit corners
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BIAS = ROOT / "spice" / "bias.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# The corners and the crossings of the ranges: res and cap corner, temperature.
CASES = [("typ", 27), ("wcs", 125), ("bcs", -40), ("wcs", -40), ("bcs", 125)]

ELEMENT = {"resistor": re.compile(r"^xrf\s+\S+\s+\S+\s+\S+\s+rhigh\s+([^$\n]*)", re.M),
           "capacitor": re.compile(r"^xcf\s+\S+\s+\S+\s+cap_cmim\s+([^$\n]*)", re.M)}
FIGURE = re.compile(r"^(resistance|capacitance)\s*=\s*(\S+)", re.M)


class FilterError(Exception):
    pass


def elements(text):
    """Instance parameters of the filter's resistor and capacitor."""
    found = {}
    for name, pattern in ELEMENT.items():
        matches = pattern.findall(text)
        if len(matches) != 1:
            raise FilterError(f"{len(matches)} filter {name}s in bias.sp, one expected")
        found[name] = matches[0].strip()
    return found["resistor"], found["capacitor"]


def deck(text, corner, temp):
    resistor, capacitor = elements(text)
    return ["vb filter R and C",
            f".lib cornerRES.lib res_{corner}",
            f".lib cornerCAP.lib cap_{corner}",
            f".temp {temp}",
            "vr a 0 dc 1",
            f"xrf a 0 0 rhigh {resistor}",
            "vc c 0 dc 0 ac 1",
            f"xcf c 0 cap_cmim {capacitor}",
            ".control", "set num_threads=1",
            "op", "let resistance = -1 / i(vr)", "print resistance",
            "ac lin 1 1e5 1e5", "let capacitance = imag(-i(vc)) / (2 * pi * 1e5)",
            "print capacitance", ".endc", ".end"]


def values(corner, temp, text=None):
    """R in Ohm (at 1 V) and C in F of the filter at one corner."""
    if corner not in ("typ", "wcs", "bcs"):
        raise FilterError(f"no kit corner {corner!r}")
    text = BIAS.read_text() if text is None else text
    lines = deck(text, corner, temp)
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text(
            (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text())
        (Path(folder) / "rc.sp").write_text("\n".join(lines) + "\n")
        run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True,
                             text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    found = {name: float(value) for name, value in FIGURE.findall(run.stdout)}
    if run.returncode != 0 or set(found) != {"resistance", "capacitance"}:
        raise FilterError(f"ngspice gave no filter values at {corner}, {temp} C")
    if found["resistance"] <= 0 or found["capacitance"] <= 0:
        raise FilterError(f"filter values {found} at {corner}, {temp} C")
    return found["resistance"], found["capacitance"]


def slowest(text=None):
    """(time constant in s, corner, temperature) of the slowest case."""
    taus = []
    for corner, temp in CASES:
        r, c = values(corner, temp, text)
        taus.append((r * c, corner, temp))
    return max(taus)
