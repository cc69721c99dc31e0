# =============================================================================
# plot.py -- picture of the drawn driver for the datasheet
# =============================================================================
# Runs under a Python that has the klayout module (the kit's tools' Python):
#   $PYTHON_EXE layout/plot.py build/layout/tx_driver.gds doc/tx_driver_layout.png

import os
import sys

import klayout.lay as lay

LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, png, width=480):
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(index).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(0.5, 0.5))
    height = int(width * (box.height() + 1.0) / (box.width() + 1.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
