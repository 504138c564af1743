"""Renders a GDS with the kit's layer colours into a small PNG for the docs.

Usage: $PYTHON_EXE scripts/render_layout.py build/layout/tia_opamp.gds doc/tia_opamp-layout.png [pixels]
"""

import os
import sys

import klayout.lay as lay

# Layers shown, by GDS number: wells, diffusion, poly, the five thin metals, MIM, TopMetal1
SHOWN = {31, 1, 5, 8, 10, 30, 50, 67, 36, 126, 128}


def main(gds, png, pixels=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = layer.source_layer in SHOWN and layer.source_datatype == 0
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_fit()
    view.save_image(png, pixels, round(pixels * box.height() / box.width()))
    print(f"render_layout: wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(arg) for arg in sys.argv[3:4]))
