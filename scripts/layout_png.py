"""Writes doc/dac_core.png, a picture of the drawn core, from build/layout/dac_core.gds.

Run as: klayout -zz -r scripts/layout_png.py
"""

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "layout", "dac_core.gds"), 0)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "dac_core.png"), 900, 460)
