# ============================================================================
# layout_png.py         PNGs of the drawn block layouts
# ============================================================================
# Writes doc/BLOCK_layout.png from build/gds/BLOCK.gds (make gds first), with
# the kit's layer colours.
import os
import struct
import sys
import zlib

import klayout.lay as lay

BLOCKS = {"maira_tc": (900, 640), "maira_ti": (900, 380), "maira_cmfb": (700, 660),
          "maira_bias": (800, 650), "maira_dac": (1000, 130), "maira_ref": (900, 400)}
LYP = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def mark(png):
    """Adds a Description text chunk naming this generator after the header."""
    data = open(png, "rb").read()
    body = b"Description\0Made by make layout-png (doc/layout_png.py)"
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    header_end = 8 + 8 + 13 + 4
    with open(png, "wb") as out:
        out.write(data[:header_end] + chunk + data[header_end:])


for block, (width, height) in BLOCKS.items():
    gds = f"build/gds/{block}.gds"
    png = f"doc/{block}_layout.png"
    if not os.path.isfile(gds):
        sys.exit(f"layout_png.py: {gds} is missing, run make gds")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)
    mark(png)
    print(f"wrote {png}")
