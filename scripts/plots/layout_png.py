# Layout pictures
#
# KLayout scripts only in Python or Ruby, so this one script of the project
# is Python. Run by make layout-pictures with the KLayout module's Python.

import os
import sys

import klayout.lay as lay

technology = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# draw each GDS named on the command line into doc/CELL.png
for gds in sys.argv[1:]:
    cell = os.path.splitext(os.path.basename(gds))[0]
    print(f"drawing {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(technology)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(os.path.join("doc", f"{cell}.png"), 640, 480)
