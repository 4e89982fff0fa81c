# KILAR layout plot

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

GDS_DIR = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/front_end_layout.png"
CELLS = ["envelope_detector", "lowpass", "averager", "comparator"]
SPACING = 10.0
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Place the drawn cells side by side, bottoms aligned
combined = db.Layout()
combined.dbu = 0.001
top = combined.create_cell("front_end_cells")
x = 0.0
for name in CELLS:
    path = os.path.join(GDS_DIR, f"{name}.gds")
    print(f"reading {path}")
    source = db.Layout()
    source.read(path)
    cell = combined.create_cell(name)
    cell.copy_tree(source.cell(name))
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + SPACING

# Draw them with the kit's layer colours
with tempfile.TemporaryDirectory() as folder:
    gds = os.path.join(folder, "front_end_cells.gds")
    combined.write(gds)
    view = lay.LayoutView()
    view.load_layout(gds)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()

    # Write a small image for the README
    view.save_image(PNG, 1000, 380)
print(f"wrote {PNG}")
