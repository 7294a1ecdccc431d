"""PNG of a GDS cell with the kit's layer colours: picture.py GDS CELL PNG [WIDTH]."""

import os
import sys

import klayout.lay as lay

gds, cell, png = sys.argv[1:4]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 1600
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.load_layer_props(properties)
layout = view.active_cellview().layout()
view.active_cellview().cell = layout.cell(cell)
view.max_hier()
view.zoom_fit()
box = layout.cell(cell).dbbox()
height = max(1, round(width * box.height() / box.width()))
view.save_image(png, width, height)
