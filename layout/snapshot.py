import sys

import pya

# Renders the core's GDS to a small PNG for the datasheet (run with klayout -zz).
# gds and png come in through -rd.
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 900)
