"""A small picture of the drawn stack (docs/lira_stack_layout.png) from its GDS, with KLayout.

Usage: python3 plot.py IN.gds OUT.png. Left: the whole stack (X strap at the top, devices 1 to 3
down to the S strap, R_g on the left, R_ds in their lanes on the right). Right: the top left corner
of device 1 (its gate trunk and R_g1, the first rows of ringed units under the X strap).
Layers: Activ, GatPoly, SalBlock (rppd), Metal1 to Metal5 and the port labels, the kit's colours.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (28, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (8, 25), (10, 25), (50, 25), (67, 25)}
H = 900


def view_of(src):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    view.load_layout(src, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
        it.next()
    return view


def main(src, dst):
    view = view_of(src)
    box = view.cellview(0).layout().top_cell().dbbox()
    wfull = max(120, int(H * box.width() / box.height()))
    view.zoom_box(box.enlarged(2, 2))
    full = view.get_pixels(wfull, H)
    zw = 40.0
    zoom = db.DBox(box.left, box.top - zw * H / 480, box.left + zw, box.top)
    view.zoom_box(zoom)
    part = view.get_pixels(480, H)
    out = lay.PixelBuffer(wfull + 8 + 480, H)
    out.fill(0xffffffff)
    for x in range(wfull):
        for y in range(H):
            out.set_pixel(x, y, full.pixel(x, y))
    for x in range(480):
        for y in range(H):
            out.set_pixel(wfull + 8 + x, y, part.pixel(x, y))
    out.write_png(dst)
    print(f"plot.py: {dst} ({os.path.getsize(dst)} bytes)")


if __name__ == "__main__":
    main(*sys.argv[1:3])
