# Draws a block's GDS into a PNG, for doc/BLOCK_layout.png (make layout-png).
import os
import sys

import klayout.lay as lay

# drawing layers shown, as (layer, datatype): nwell, diffusion, tap, poly, li, metal1 to metal4, capm
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(gds, png, width=1400):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
