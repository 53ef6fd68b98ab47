# Layout plot

import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: plot.py GDS CELL PNG")
gds, cell, png = sys.argv[1:]

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech/sky130A.lyp")
layout = view.cellview(0).layout()
top = layout.cell(cell)
if top is None:
    sys.exit(f"plot.py: {gds} holds no cell {cell}")
view.select_cell(top.cell_index(), 0)
view.max_hier()
view.zoom_fit()

# Write a small image for the documents
view.set_config("background-color", "#ffffff")
view.save_image(png, 900, 700)
print(f"plot.py: wrote {png} of {cell}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
