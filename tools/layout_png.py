# ============================================================================
# layout_png.py            datasheet picture of one layout
# ============================================================================
"""Renders the GDS named by $GDS into the PNG named by $PNG with the kit's layer colours.

Run by `make layout-png` for the drawn cells and by `make logic-png` for the
routed logic, under `klayout -zz -r`. The PNGs in doc/ are made by this
script and are not edited by hand.
"""

import os

import pya

WIDTH, HEIGHT = 900, 500
MARGIN = 0.05

gds = os.environ["GDS"]
png = os.environ["PNG"]
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(colours)
view.max_hier()

# fit with a margin, and keep labels legible
box = view.cellview(0).layout().top_cell().dbbox()
view.zoom_box(box.enlarged(box.width() * MARGIN, box.height() * MARGIN))
view.set_config("text-visible", "true")
view.set_config("background-color", "#ffffff")
view.save_image(png, WIDTH, HEIGHT)
