"""Renders the drawn core to a PNG with the kit's layer colours (run with $PYTHON_EXE)."""
import os
import struct
import sys
import zlib

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
height = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, int(height * box.width() / box.height()) + 1, height)

# name the generator in a tEXt chunk right after the header
chunk = b"Software\0scripts/layout_png.py"
text = struct.pack(">I", len(chunk)) + b"tEXt" + chunk + struct.pack(">I", zlib.crc32(b"tEXt" + chunk))
with open(png, "rb") as handle:
    data = handle.read()
header_end = 8 + 8 + 13 + 4
with open(png, "wb") as handle:
    handle.write(data[:header_end] + text + data[header_end:])
