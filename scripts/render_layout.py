#!/usr/bin/env python3
# ==============================================================================
# render_layout.py
# PNG of a drawn cell from its GDS
# ==============================================================================

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: render_layout.py CELL.gds CELL.png", file=sys.stderr)
        sys.exit(2)
    render(sys.argv[1], sys.argv[2])
