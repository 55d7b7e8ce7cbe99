"""Render a GDS to a small PNG with KLayout's own layer colours."""
import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 400

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(sys.argv[2], WIDTH, HEIGHT)
