#!/usr/bin/env python3
"""Picture of the routed sia_ctrl from the flow's GDS.

    $PYTHON_EXE flow/layout_png.py build/flow/sia_ctrl doc/img/sia_ctrl_layout.png
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 480
RESULTS = "results/asap7/sia_ctrl/base"
# GDS layers of M2 to M7, drawing datatype
METALS = {20, 30, 40, 50, 60, 70}


def main(run, out):
    gds = Path(run) / RESULTS / "6_final.gds"
    if not gds.is_file():
        sys.exit(f"error: {gds} is missing; run the flow first")
    layers = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout/asap7.lyp"

    view = lay.LayoutView()
    view.load_layout(str(gds))
    if layers.is_file():
        view.load_layer_props(str(layers))
    view.max_hier()

    # routing metals only, since M1 and the front-end layers of the cells hide the wires
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        properties.visible = properties.source_layer in METALS and properties.source_datatype == 0
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()


    box = view.box()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(str(out), WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
