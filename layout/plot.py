#!/usr/bin/env python3
"""PNG views of the drawn leaves"""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def plot(gds, png, width=800, height=600):
    """Render the top cell of gds into png with the kit's layer colours."""
    if not os.path.exists(gds):
        raise SystemExit(f"{gds}: no such file")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"{png}: generated from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py LAYOUT.gds VIEW.png")
    plot(sys.argv[1], sys.argv[2])
