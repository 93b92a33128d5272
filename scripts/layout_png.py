#!/usr/bin/env python3
# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds)
box = layout.top_cell().dbbox()
height = 1000
width = int(height * box.width() / box.height())

# Draw with the kit's own layer colours, down to the generated devices
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_box(box.enlarged(2, 2))
view.save_image(png, width, height)
print(f"layout_png: wrote {png}, {width} x {height} pixels of {box.width():.1f} x {box.height():.1f} um")
