# ============================================================================
# plot_layout.py   PNG of a GDS with the kit's layer colours
# ============================================================================
# Run as: klayout -zz -r layout/plot_layout.py -rd gds=IN -rd png=OUT
import os
import sys

import pya

WIDTH = 1400

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
names = globals()
gds_path = names.get("gds", "")
png_path = names.get("png", "")
if not gds_path or not png_path:
    sys.exit("plot_layout.py: give -rd gds=IN -rd png=OUT")
if not os.path.isfile(gds_path):
    sys.exit(f"plot_layout.py: no GDS at {gds_path}")
layer_file = os.path.join(os.environ.get("PDK_ROOT", ""),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(layer_file):
    sys.exit(f"plot_layout.py: kit layer properties missing: {layer_file}")

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
view = pya.LayoutView()
view.load_layout(gds_path, True)
view.load_layer_props(layer_file)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
height = int(WIDTH * box.height() / box.width()) + 40
view.save_image(png_path, WIDTH, height)
if not os.path.isfile(png_path):
    sys.exit(f"plot_layout.py: KLayout wrote no {png_path}")
