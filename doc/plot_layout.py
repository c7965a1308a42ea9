#!/usr/bin/env python3
# Quantizer layout picture
import os
import sys

import klayout.lay as lay

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")


def main(gds="build/gds/quantizer.gds", png="doc/quantizer_layout.png"):
    print(f"plot layout: {gds} -> {png}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(PDK, "libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # Hide the label layers, which only clutter a picture this small
    for layer in view.each_layer():
        if layer.source_datatype in (5, 16):
            layer.visible = False
    view.zoom_fit()

    # Size the picture to the cell so that no margin is wasted
    box = view.cellview(0).cell.dbbox()
    height = 900
    view.save_image(png, int(height * box.width() / box.height()) + 20, height)


if __name__ == "__main__":
    main(*sys.argv[1:])
