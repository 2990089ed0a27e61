# ------------------------------------------------------------------------------
# kh_core_png.py  KLayout picture of the drawn core
# ------------------------------------------------------------------------------

import os
import pya

pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
layer_properties = os.path.join(pdk_root, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layer_properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

width = int(width)
box = view.active_cellview().cell.bbox()
height = int(round(width * box.height() / box.width()))
view.save_image(png, width, height)
