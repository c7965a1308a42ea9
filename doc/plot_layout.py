#!/usr/bin/env python3
# Quantizer layout picture
import os
import sys

import klayout.db as db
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
    # Draw a 50 um scale bar below the cell
    box = view.cellview(0).cell.dbbox()
    bar = lay.Annotation()
    bar.p1 = db.DPoint(box.left + 5.0, box.bottom - 14.0)
    bar.p2 = db.DPoint(box.left + 55.0, box.bottom - 14.0)
    bar.style = lay.Annotation.StyleRuler
    bar.fmt = "50 um"
    view.insert_annotation(bar)
    view.set_config("ruler-color", "#ffffff")
    view.set_config("default-font-size", "4")
    view.set_config("grid-show-ruler", "false")
    view.zoom_box(db.DBox(box.left - 2.0, box.bottom - 20.0, box.right + 2.0, box.top + 2.0))

    # Size the picture to the cell and its scale bar
    height = 900
    view.save_image(png, int(height * (box.width() + 4.0) / (box.height() + 22.0)), height)


if __name__ == "__main__":
    main(*sys.argv[1:])
