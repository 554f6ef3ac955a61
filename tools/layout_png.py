#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py    Picture of the drawn QVCO core for the datasheet
# ----------------------------------------------------------------------------
# Run by $PYTHON_EXE, which has the klayout module:
#   $PYTHON_EXE tools/layout_png.py build/layout/qvco_core.gds doc/img/qvco_core_layout.png

import os
import sys

import klayout.lay as lay

SIZE = 640


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}; run make layout first")
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
