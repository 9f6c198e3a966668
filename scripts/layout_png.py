import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1400           # pixels across both panes
ZOOM_UM = 3 * 36.46    # the left pane: the dummy and cells 0 and 1 (one pitch is 36.46 um)


def render(gds, lyp, box, width, hidden_layers=(235,)):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    for layer in view.each_layer():
        # labels and pins clutter a small picture; boundaries are not drawn
        info = layer.source_layer, layer.source_datatype
        if info[1] in (5, 16, 59) or info[0] in hidden_layers:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    height = max(1, int(round(width * box.height() / box.width())))
    view.zoom_box(box)
    return view.get_pixels_with_options(width, height, 0, 1, 0.0, box)


def main(gds, png):
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    layout = db.Layout()
    layout.read(gds)
    whole = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    end = db.DBox(whole.left, whole.bottom, whole.left + ZOOM_UM, whole.top)
    top = render(gds, lyp, whole, WIDTH)
    low = render(gds, lyp, end, WIDTH)
    gap = 8
    out = lay.PixelBuffer(WIDTH, top.height() + gap + low.height())
    out.fill(0xffffffff)
    for y in range(top.height()):
        for x in range(WIDTH):
            out.set_pixel(x, y, top.pixel(x, y))
    for y in range(low.height()):
        for x in range(WIDTH):
            out.set_pixel(x, top.height() + gap + y, low.pixel(x, y))
    out.write_png(png)
    print(f"layout_png: wrote {png} ({WIDTH} x {out.height()} px)")


if __name__ == "__main__":
    main(*sys.argv[1:3])
