"""Draws a GDS into a small PNG with the kit's layer colours (KLayout's Python module)."""
import os
import sys

import klayout.lay as lay

# Layers shown: wells, diffusion, poly, local interconnect, metal 1 to 3 and
# the vias between them. Implants and markers would hide the devices.
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "67/44", "68/20", "68/44",
         "69/20", "69/44", "70/20"}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                                       "tech", "sky130A.lyp"))
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and f"{info.layer}/{info.datatype}" in SHOWN
    view.max_hier()
    view.set_config("grid-visible", "false")
    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
