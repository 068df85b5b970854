"""Draws doc/plots/out_stage_layout.png from the GDS that Magic writes (build/layout/out_stage.gds)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(
    os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# drawing layers shown: Activ, GatPoly, Metal1 to Metal5, TopMetal1, PolyRes
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (128, 0)}


def main(gds, png, width=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    cell_view = view.active_cellview()
    layout = cell_view.layout()
    cell_view.cell = layout.cell("out_stage")
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    box = cell_view.cell.dbbox()
    view.zoom_box(box.enlarged(2.0, 2.0))
    height = int(width * (box.height() + 4.0) / (box.width() + 4.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/out_stage.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/plots/out_stage_layout.png")
