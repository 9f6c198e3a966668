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


def main(gds, png, zoom_um=ZOOM_UM):
    """The whole layout, and below it its left end zoom_um wide (none when zoom_um is 0)."""
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    layout = db.Layout()
    layout.read(gds)
    whole = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    panes = [render(gds, lyp, whole, WIDTH)]
    if zoom_um > 0:
        end = db.DBox(whole.left, whole.bottom, whole.left + zoom_um, whole.top)
        panes.append(render(gds, lyp, end, WIDTH))
    gap = 8
    out = lay.PixelBuffer(WIDTH, sum(pane.height() for pane in panes) + gap * (len(panes) - 1))
    out.fill(0xffffffff)
    top = 0
    for pane in panes:
        for y in range(pane.height()):
            for x in range(WIDTH):
                out.set_pixel(x, top + y, pane.pixel(x, y))
        top += pane.height() + gap
    out.write_png(png)
    print(f"layout_png: wrote {png} ({WIDTH} x {out.height()} px)")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py GDS PNG [ZOOM_UM]")
    main(sys.argv[1], sys.argv[2], *(float(arg) for arg in sys.argv[3:]))
