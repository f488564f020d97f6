# Converter layout picture
# Drawn by KLayout in batch mode (klayout -zz) from the GDS that layout/dtc.py writes, in the kit's colours.
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "gds", "dtc.gds")
png = os.path.join(root, "doc", "dtc_layout.png")
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# load the block with the kit's layer colours
print(f"dtc_png.py: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# write a small picture
view.save_image(png, 900, 560)
print(f"dtc_png.py: wrote {png}")
