import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
layout = db.Layout()
layout.read(gds)
box = layout.top_cell().bbox()
width = 640
view.save_image(png, width, round(width * box.height() / box.width()))
print("wrote %s (%d bytes)" % (png, os.path.getsize(png)))
