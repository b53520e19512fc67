"""Picture of the core layout: klayout -zz -r scripts/layout_png.py [-rd input=GDS] [-rd output=PNG]"""
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

source = globals().get("input", os.path.join(ROOT, "build/layout/rds_core.gds"))
target = globals().get("output", os.path.join(ROOT, "doc/rds_core_layout.png"))

view = pya.LayoutView()
view.load_layout(source, True)
if os.path.exists(LAYERS):
    view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
# Wells, devices, metals and the MIM layer only
SHOWN = {(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.save_image_with_options(target, 1600, 420, 0, 2, 0, pya.DBox(), False)
print(f"{target}: {os.path.getsize(target)} bytes")
