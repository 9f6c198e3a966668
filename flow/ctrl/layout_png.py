import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 600  # pixels


def main(gds, png):
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox().enlarged(0.5, 0.5)

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    for layer in view.each_layer():
        # Hide labels, pins and boundaries, which clutter a small picture
        if layer.source_datatype in (5, 16, 59) or layer.source_layer in (81, 235, 236):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    height = max(1, int(round(WIDTH * box.height() / box.width())))
    view.zoom_box(box)
    view.get_pixels_with_options(WIDTH, height, 0, 1, 0.0, box).write_png(png)
    print(f"layout_png: wrote {png} ({WIDTH} x {height} px)")


if __name__ == "__main__":
    main(*sys.argv[1:3])
