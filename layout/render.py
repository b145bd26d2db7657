# Renders doc/ring_layout.png from build/layout/ring.gds (run with $PYTHON_EXE); the PNG is generated

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/ring_layout.png"
WIDTH = int(sys.argv[3]) if len(sys.argv) > 3 else 900
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(WIDTH * box.height() / box.width())
view.save_image(PNG, WIDTH, height)
