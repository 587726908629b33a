"""PNG of the drawn column, lying on its side: klayout -zz -r scripts/layout_png.py -rd gds=... -rd png=..."""

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1800
HEIGHT = 200

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# column bottom to the left
cell_view = view.active_cellview()
cell_view.layout().top_cell().transform(pya.Trans(pya.Trans.R270))
view.zoom_fit()
if not view.save_image(png, WIDTH, HEIGHT):
    raise SystemExit("KLayout wrote no image to %s" % png)
