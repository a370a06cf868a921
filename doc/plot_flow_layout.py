"""Generates doc/lna_ctrl_layout.png from the GDS of the routed lna_ctrl (make flow first).

Usage: $PYTHON_EXE doc/plot_flow_layout.py RUN/orfs/results/sky130hd/lna_ctrl/base/6_final.gds doc/lna_ctrl_layout.png
"""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "sky130hd.lyp")

# wells, diffusion, implants and the cells' outlines hide the routing at this size
HIDDEN = {"64/20", "64/5", "64/16", "65/20", "65/44", "93/44", "94/20", "95/20", "81/4", "235/4"}


def main(source, target, pixels=560):
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        if layer.source_layer >= 0 and f"{layer.source_layer}/{layer.source_datatype}" in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(target, pixels, pixels)


if __name__ == "__main__":
    main(*sys.argv[1:3])
