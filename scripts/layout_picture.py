import os
import sys

import klayout.lay as lay

# Writes a PNG of a GDS (the datasheet's layout plot), 1200 x 420 unless
# a width and height follow:
#   $PYTHON_EXE scripts/layout_picture.py build/layout/lna_core.gds doc/plots/lna_core_layout.png [WIDTH HEIGHT]
source, target = sys.argv[1:3]
width, height = (int(size) for size in sys.argv[3:5]) if len(sys.argv) > 4 else (1200, 420)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(target, width, height)
