import os
import sys

import klayout.lay as lay

LAYOUT = "build/layout/disloc_core.gds"
PICTURE = "doc/layout.png"
WIDTH = 480  # pixels across


def main():
    layout = sys.argv[1] if len(sys.argv) > 1 else LAYOUT
    picture = sys.argv[2] if len(sys.argv) > 2 else PICTURE
    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Implant and marker layers hide the strips, so only wells, diffusion, poly and the wiring stay on.
    shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown

    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(picture, WIDTH, height)


if __name__ == "__main__":
    main()
