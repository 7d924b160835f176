#!/usr/bin/env python3
"""Picture of the drawn PTAT core for the documents."""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "ptat_core.gds")
PNG = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "ptat_core_layout.png")
COLOURS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS)
view.load_layer_props(COLOURS)
view.max_hier()

# device names and marker layers inside the kit's cells only clutter the picture
hidden = {(63, 0), (51, 0), (40, 0), (26, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
view.zoom_fit()
view.save_image(PNG, 600, 620)
