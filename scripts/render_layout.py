#!/usr/bin/env python3
# ==============================================================================
# render_layout.py
# PNG of a drawn cell from its GDS
# ==============================================================================

import os
import struct
import sys
import zlib

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def add_text(png, key, text):
    """Adds a tEXt chunk after the PNG header chunk."""
    with open(png, "rb") as handle:
        data = handle.read()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 4 + 4 + 13 + 4
    with open(png, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])


def render(gds, png, width=1400):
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
    add_text(png, "Source", f"rendered by scripts/render_layout.py from {os.path.basename(gds)}, "
                            "which layout/scan_core.tcl draws (make layout)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: render_layout.py CELL.gds CELL.png", file=sys.stderr)
        sys.exit(2)
    render(sys.argv[1], sys.argv[2])
