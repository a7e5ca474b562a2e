"""VCO band bank layout picture."""

import os
import sys

import pya

WIDTH_PX = 900

# run as: klayout -zz -r layout/plot_vco_bank.py -rd source=GDS -rd target=PNG
try:
    source_path = source
    target_path = target
except NameError:
    sys.exit("plot_vco_bank: give -rd source=GDS -rd target=PNG")
if not os.path.isfile(source_path):
    sys.exit(f"plot_vco_bank: {source_path} not found")
layer_props = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(source_path, True)
if os.path.isfile(layer_props):
    view.load_layer_props(layer_props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.box()
height_px = int(WIDTH_PX * box.height() / box.width())
view.save_image(target_path, WIDTH_PX, height_px)
print(f"plot_vco_bank: {target_path} written ({WIDTH_PX} x {height_px} px)")
