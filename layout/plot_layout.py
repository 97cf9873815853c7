# draws the core's GDS as a small PNG with the kit's layer colours
# usage: $PYTHON_EXE layout/plot_layout.py build/layout/tatsu_core.gds doc/core_layout.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot_layout.py GDS PNG")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"no layout at {gds}")
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# wells, implants and markers hide the devices, so only wiring, poly and diffusion are shown
shown = {"nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "capm", "met4", "met5"}
for layer in view.each_layer():
    layer.visible = layer.name.split(".")[0] in shown and ".drawing" in layer.name
# the image keeps the cell's aspect, 900 pixels wide
box = view.active_cellview().cell.dbbox()
height = int(900 * box.height() / box.width()) + 20
view.save_image(png, 900, height)
print(f"wrote {png}")
