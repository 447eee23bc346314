# ------------------------------------------------------------------------------
# loupe_trim_image.py
# Picture of the drawn trim core for the documents
# ------------------------------------------------------------------------------

import os
import struct
import subprocess
import sys
import zlib

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/loupe_trim.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/loupe_trim_layout.png"

# ---------------------------------------------------------------- render
# Wells, implants and the markers are hidden, so the devices and wires show.

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
shown = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.max_hier()
view.zoom_fit()
view.save_image(target, 1000, 640)

# ---------------------------------------------------------------- provenance
# A tEXt chunk after the header names the command and commit that made it.

commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                        text=True).stdout.strip() or "unknown"
text = ("Comment\0Made by make layout-image from %s, written by layout/loupe_trim.py "
        "at commit %s" % (source, commit)).encode("latin-1")
chunk = struct.pack(">I", len(text)) + b"tEXt" + text
chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xffffffff)
with open(target, "rb") as image:
    data = image.read()
header_end = 8 + 25
with open(target, "wb") as image:
    image.write(data[:header_end] + chunk + data[header_end:])
