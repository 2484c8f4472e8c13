# plot: a PNG of a built layout with the kit's layer colours, for the documents
# usage: $PYTHON_EXE layout/plot.py build/layout/csa.gds doc/layout_csa.png
# Magic's pnm plot in this technology draws only the contacts, so KLayout renders the view.

import os
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1:3]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(target, 800, 800)
