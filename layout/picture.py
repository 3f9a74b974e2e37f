# Drawn core picture

import os
import sys

import pya

CELLS = ["fe_cb", "fe_cfa", "fe_mirror_hg", "fe_mirror_lg"]
GAP = 15.0
OUTPUT = "doc/drawn_core.png"

# gather the drawn leaves side by side
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("drawn_core")
x = 0.0
for name in CELLS:
    path = f"build/gds/{name}.gds"
    if not os.path.exists(path):
        print(f"error: {path} is missing; run make layout first")
        sys.exit(1)
    source = pya.Layout()
    source.read(path)
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP

# render with the kit's layer colours
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "3")
view.set_config("default-text-size", "6")
layout.write("build/drawn_core.gds")
view.load_layout("build/drawn_core.gds", True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(OUTPUT, 1200, 420)
print(f"wrote {OUTPUT}")
