#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tuning.py    Band tuning curves, doc/img/tuning_curves.png
# ----------------------------------------------------------------------------
#   python3 tools/plot_tuning.py tb/fit doc/img/tuning_curves.png

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.picture import command, plt  # noqa: E402

from tools import tuning  # noqa: E402

CORNERS = ("tt", "ss", "ff")
RANGE_GHZ = (5.00, 5.20)
SIZE_IN = (7.5, 3.6)


def tables(folder):
    """The settled tuning table of every corner in folder."""
    return {corner: tuning.read(Path(folder) / f"tuning_{corner}.toml", corner)
            for corner in CORNERS}


def curves(table):
    """(band, vctrl in V, frequency in GHz) of every band of one table."""
    return [(band, table["bands"][band]["control"], table["bands"][band]["freq"] / 1e9)
            for band in sorted(table["bands"])]


def draw(found):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=SIZE_IN, sharey=True)
    colours = plt.get_cmap("viridis")
    for axis, corner in zip(axes, CORNERS):
        table = found[corner]
        for band, control, freq in curves(table):
            axis.plot(control, freq, marker="o", markersize=3, linewidth=1.2,
                      color=colours(band / (tuning.BANDS - 1)), label=f"band {band}")
        for k, edge in enumerate(RANGE_GHZ):
            axis.axhline(edge, color="red", linewidth=0.8, linestyle="--",
                         label="5.00, 5.20 GHz" if k == 0 else None)
        axis.set_title(f"{corner}, {table['vdd']:.2f} V, bias {table['bias']}", fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("frequency (GHz)")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="center right", fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0, 0.82, 1))
    return figure


def main(argv):
    command(argv, "plot_tuning.py", "TABLE_FOLDER", tables, draw, tuning.TuningError)


if __name__ == "__main__":
    main(sys.argv[1:])
