#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock.py    Whole-loop lock transient, doc/img/lock_transient.png
# ----------------------------------------------------------------------------
#   python3 tools/plot_lock.py build/signoff/eurus_quadra/spec/loop/tt/loop \
#       doc/img/lock_transient.png

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.picture import command, plt  # noqa: E402
import numpy as np  # noqa: E402

from tools import measure  # noqa: E402
from tools.pll_deck import PERIOD  # noqa: E402

DECK = "run.sp"
REFERENCE = "v(ref)"
DIVIDED = "v(div_clk)"
CONTROL = "v(vctrl)"

# bench/loop.py pairs divided edges from 1 ns before the release
DIVIDED_LEAD = 1e-9

SIZE_IN = (6.0, 4.5)


class LockError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def _text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LockError(f"cannot read the {what} {path}: {error}") from None


def _header(folder, deck):
    """Text of the header that the deck includes, where the supply is set.

    signoff writes the header beside the run folder, so a folder copied
    elsewhere with its parent still finds it there.
    """
    for written in re.findall(r"^\.include\s+(\S+)", deck, re.M | re.I):
        if Path(written).name != "header.spice":
            continue
        for path in (Path(written), folder.parent / "header.spice"):
            if path.is_file():
                return _text(path, "header")
        raise LockError(f"the header {written} of {folder / DECK} is missing")
    raise LockError(f"{folder / DECK} includes no header.spice")


def deck(folder):
    """Waves file, its vectors, release time, supply, corner and temperature."""
    folder = Path(folder)
    text = _text(folder / DECK, "deck")

    written = re.search(r"^wrdata\s+(\S+)\s+(.+)$", text, re.M)
    if not written:
        raise LockError(f"{folder / DECK} writes no waves (no wrdata line)")
    vectors = written.group(2).split()
    for vector in (REFERENCE, DIVIDED, CONTROL):
        if vector not in vectors:
            raise LockError(f"{folder / DECK} writes no {vector} column")

    release = re.search(r"^ven\s+en\s+0\s+pwl\(\s*0\s+0\s+(\S+)\s+0\s", text, re.M | re.I)
    if not release:
        raise LockError(f"{folder / DECK} has no enable pwl, so no release time")

    header = _header(folder, text)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M | re.I)
    corner = re.search(r"cornerMOSlv\.lib\s+mos_(\w+)", header, re.I)
    temperature = re.search(r"^\.temp\s+(\S+)", header, re.M | re.I)
    if not (vdd and corner and temperature):
        raise LockError(f"the header of {folder / DECK} sets no vdd, MOS corner or temperature")
    try:
        return {"waves": folder / written.group(1), "vectors": vectors,
                "release": float(release.group(1)), "vdd": float(vdd.group(1)),
                "corner": corner.group(1), "temperature": float(temperature.group(1))}
    except ValueError as error:
        raise LockError(f"{folder / DECK}: {error}") from None


def cycle_errors(ref_edges, div_edges, release):
    """Reference edges after the release and the divided edge's error at
    each, positive when the divided edge is late, paired as bench/loop.py
    pairs them."""
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    ref = ref[ref > release]
    div = div[div > release - DIVIDED_LEAD]
    if ref.size == 0 or div.size == 0:
        raise LockError(f"{ref.size} reference and {div.size} divided edges after the release")
    errors = measure.phase_errors(ref, div)
    while errors.size and abs(errors[-1]) > PERIOD / 2:
        errors = errors[:-1]
    if errors.size == 0:
        raise LockError("no divided edge lies within half a period of a reference edge")
    return ref[:errors.size], errors


def transient(folder):
    """The closed run: time and vctrl after the release, and each cycle's error."""
    found = deck(folder)
    try:
        waves = measure.read_wrdata(found["waves"], found["vectors"])
        t, ref = waves[REFERENCE]
        div, control = waves[DIVIDED][1], waves[CONTROL][1]
        level = found["vdd"] / 2
        ref_edges = measure.crossings(t, ref, level, "rise")
        div_edges = measure.crossings(t, div, level, "rise")
        edges, errors = cycle_errors(ref_edges, div_edges, found["release"])
    except measure.MeasureError as error:
        raise LockError(str(error)) from None
    after = t >= found["release"]
    return dict(found, t=t[after], vctrl=control[after], edges=edges, errors=errors)


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def draw(run):
    release = run["release"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True)
    upper.plot(1e9 * (run["edges"] - release), 1e12 * run["errors"], marker="o",
               markersize=3, linewidth=0.8)
    upper.axhline(0, color="grey", linewidth=0.6)
    upper.set_ylabel("divided - reference (ps)")
    upper.set_title(f"Whole loop after the release, {run['corner']}, {run['vdd']:.2f} V, "
                    f"{run['temperature']:.0f} C", fontsize=9)
    lower.plot(1e9 * (run["t"] - release), run["vctrl"], linewidth=0.6)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time after the release (ns)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout()
    return figure


def main(argv):
    command(argv, "plot_lock.py", "RUN_FOLDER", transient, draw, LockError)


if __name__ == "__main__":
    main(sys.argv[1:])
