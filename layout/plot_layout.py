# KILAR layout plot

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lowpass.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/lowpass_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Load the cell with the kit's layer colours
print(f"plotting {GDS}")
view = lay.LayoutView()
view.load_layout(GDS)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()

# Write a small image for the README
view.save_image(PNG, 900, 440)
print(f"wrote {PNG}")
