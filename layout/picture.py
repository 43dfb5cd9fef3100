"""Writes a small PNG of each drawn cell: picture.py LAYOUT_DIR OUT_DIR."""
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

source, target = sys.argv[1], sys.argv[2]
for name in ("lbuf", "cp"):
    view = lay.LayoutView()
    view.load_layout(os.path.join(source, name + ".gds"))
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    # implants and marker layers hide the devices at this size
    for layer in view.each_layer():
        if layer.source_layer in (7, 14, 28, 44, 111, 189):
            layer.visible = False
    view.save_image(os.path.join(target, f"layout_{name}.png"), 900, 700)
