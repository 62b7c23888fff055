# int1 layout picture
#
# Run from the project's root after layout/int1.py (make layout-picture).
# Writes doc/int1_layout.png from build/layout/int1.gds in the kit's layer colours, with a caption
# and a PNG text chunk that say that the picture is generated.

import os
import struct
import zlib

import pya

source = os.environ.get("INT1_GDS", "build/layout/int1.gds")
target = os.environ.get("INT1_PNG", "doc/int1_layout.png")
properties = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
caption = f"int1, generated from {source}"

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
layout = view.cellview(0).layout()
top = view.cellview(0).cell
box = top.bbox()

# Caption below the layout, in the view only
print(f"drawing {source}")
text_layer = layout.layer(50, 25)
top.shapes(text_layer).insert(pya.Text(caption, pya.Trans(box.left, box.bottom - 8000)))
view.add_missing_layers()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "6")
view.set_config("text-font", "0")
view.zoom_box(pya.DBox(box.left * 0.001 - 5, box.bottom * 0.001 - 15, box.right * 0.001 + 5, box.top * 0.001 + 5))

# Save a small picture
view.save_image(target, 640, 1000)

# Mark the file itself as generated
with open(target, "rb") as handle:
    data = handle.read()
text = b"Comment\x00" + caption.encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
with open(target, "wb") as handle:
    handle.write(data[:33] + chunk + data[33:])
print(f"wrote {target}")
