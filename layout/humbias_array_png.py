import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/humbias_array.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/humbias_array.png"
width = 700

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# The height follows the cell's aspect, so that one script draws the array and the start-up.
box = view.active_cellview().cell.dbbox()
view.save_image(png, width, round(width * box.height() / box.width()))
