# int1 layout picture
#
# Run from the project's root after layout/int1.py:
#   klayout -zz -r layout/snapshot.py
# Writes doc/int1_layout.png from build/layout/int1.gds with the kit's layer colours.

import os

import pya

source = os.environ.get("INT1_GDS", "build/layout/int1.gds")
target = os.environ.get("INT1_PNG", "doc/int1_layout.png")
properties = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Save a small picture
view.save_image(target, 900, 1300)
print(f"layout picture written to {target} (generated from {source})")
