"""PNG of a built layout, drawn with the PDK's layer colours."""

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout.py CELL.gds PICTURE.png")
gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.isfile(gds):
    sys.exit(f"layout: {gds} is missing, run make layout first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1000
view.save_image(png, width, int(width * box.height() / box.width()) + 20)
print(f"layout: wrote {png}")
