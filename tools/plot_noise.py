#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_noise.py    Phase noise by source, doc/img/phase_noise.png
# ----------------------------------------------------------------------------
#   python3 tools/plot_noise.py build/sim/noise/noise-tt/spec/noise/tt \
#       doc/img/phase_noise.png

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.picture import command, plt  # noqa: E402

from model.noise import F_REF, REFERENCE_FLOOR_DBC  # noqa: E402
from tools import spectra  # noqa: E402

QVCO = "qvco_"
OUTPUT = "output_"
TOTAL = "total"
FLICKER = "core_flicker"
NOTES = ("corner", "band", "flicker_in_qvco_total")

# The reference's noise is an assumed floor, not a simulated one
LABELS = {"reference": f"reference (assumed {REFERENCE_FLOOR_DBC:.0f} dBc/Hz "
                        f"at {F_REF / 1e6:.0f} MHz)"}

# Contributors below this never show on the datasheet's scale
FLOOR_DBC = -200.0

SIZE_IN = (8.0, 4.0)


def sources(folder):
    """QVCO and output spectra (dBc/Hz by source), offsets and notes of a noise run."""
    offsets, columns, notes = spectra.read(Path(folder) / spectra.NAME)
    groups = {}
    for prefix in (QVCO, OUTPUT):
        group = {name[len(prefix):]: value for name, value in columns.items()
                 if name.startswith(prefix)}
        if TOTAL not in group or len(group) < 2:
            raise spectra.SpectraError(f"{folder}/{spectra.NAME} has no {prefix}{TOTAL} "
                                       "and sources beside it")
        groups[prefix] = group
    missing = [key for key in NOTES if key not in notes]
    if missing:
        raise spectra.SpectraError(f"{folder}/{spectra.NAME} does not give {', '.join(missing)}")
    if notes["flicker_in_qvco_total"] not in ("0", "1"):
        raise spectra.SpectraError(f"{folder}/{spectra.NAME}: flicker_in_qvco_total is "
                                   f"{notes['flicker_in_qvco_total']!r}, not 0 or 1")
    return offsets, groups[QVCO], groups[OUTPUT], notes


def _panel(axis, offsets, group, title, flicker_kept=True):
    for name in sorted(group, key=lambda name: (name == TOTAL, name)):
        values = group[name]
        if name != TOTAL and values.max() < FLOOR_DBC:
            continue
        label = LABELS.get(name, name.replace("_", " "))
        style = {"color": "black", "linewidth": 1.8} if name == TOTAL else {"linewidth": 1.0}
        if name == FLICKER and not flicker_kept:
            label += " (not in total)"
            style["linestyle"] = "--"
        axis.semilogx(offsets, values, label=label, **style)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel("offset (Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7, frameon=False, loc="lower left")


def draw(offsets, qvco, output, notes):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN, sharey=True)
    _panel(left, offsets, qvco, "free-running QVCO", notes["flicker_in_qvco_total"] == "1")
    _panel(right, offsets, output, "output, closed loop")
    left.set_ylabel("L(f) (dBc/Hz)")
    low = min(min(values.min() for values in group.values() if values.max() >= FLOOR_DBC)
              for group in (qvco, output))
    high = max(max(values.max() for values in group.values()) for group in (qvco, output))
    left.set_ylim(max(low, FLOOR_DBC) - 5, high + 5)
    figure.suptitle(f"Estimate from simulated sensitivities and device noise, "
                    f"{notes['corner']}, band {notes['band']}", fontsize=9)
    figure.tight_layout()
    return figure


def main(argv):
    command(argv, "plot_noise.py", "RUN_FOLDER", sources, lambda found: draw(*found), spectra.SpectraError)


if __name__ == "__main__":
    main(sys.argv[1:])
