import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/column.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "layout/column.png"
colours = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
if os.path.exists(colours):
    view.load_layer_props(colours)
view.max_hier()

# The column is tall and narrow, so the picture keeps its shape.
box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
view.zoom_box(box)
height = 1000
width = int(height * box.width() / box.height())
view.save_image(png, width, height)
print(f"wrote {png}: {width} x {height} pixels")
