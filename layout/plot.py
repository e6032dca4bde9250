# --------------------------------------------------------------------------------------
# plot.py                     PNG of the drawn lean_ea layout
# --------------------------------------------------------------------------------------
# klayout -zz -rd gds=build/layout/lean_ea.gds -rd png=doc/plots/lean_ea_layout.png -r layout/plot.py
import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1200, 720)
