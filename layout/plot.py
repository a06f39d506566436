"""A small picture of the drawn stack (docs/lira_stack_layout.png) from its GDS, with KLayout.

Usage: python3 plot.py IN.gds OUT.png. Layers drawn: Activ, GatPoly, SalBlock (the rppd bodies),
Metal3, Metal4, Metal5 and the port labels; the kit's layer colours.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (28, 0), (30, 0), (50, 0), (67, 0),
         (8, 25), (10, 25), (50, 25), (67, 25)}


def main(src, dst):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "6")
    view.load_layout(src, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
        it.next()
    view.zoom_fit()
    view.save_image(dst, 420, 900)
    print(f"plot.py: {dst} ({os.path.getsize(dst)} bytes)")


if __name__ == "__main__":
    main(*sys.argv[1:3])
