# Magic's own plot has no layer colours for this kit, so a block is drawn with KLayout
# and the kit's layer properties. usage: $PYTHON_EXE scripts/plot_layout.py GDS PNG
import os
import struct
import sys
import zlib

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# 1200 pixels wide, as tall as the block's aspect asks, within 300 to 900
box = view.active_cellview().layout().top_cell().dbbox()
height = max(300, min(900, round(1200 * box.height() / box.width())))
view.save_image(png, 1200, height)

# name the script in the file, ahead of the image data
with open(png, "rb") as image:
    data = image.read()
text = b"Software\0scripts/plot_layout.py from " + os.path.basename(gds).encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
with open(png, "wb") as image:
    image.write(data[:33] + chunk + data[33:])
