"""A picture of the drawn stack (docs/lira_stack_layout.png) from its GDS, with KLayout.

Usage: python3 plot.py IN.gds OUT.png. Left: the whole cell, each device array (M1 to M3, X at
the top), gate resistor (R_g1..3, left) and drain-source resistor (R_ds1..3, right lanes) marked
with its name, and the port labels. Right: the top left corner (R_g1, GG1's trunk, the first
ringed units under the X bar, the TopMetal2 fingers). Layers: Activ, GatPoly, SalBlock (rppd),
Metal1, Metal4 (gate trunks), TopMetal1, TopMetal2 and the port labels, in the kit's colours; the
names are drawn into the picture only, not into the GDS.
"""
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (28, 0), (8, 0), (50, 0), (126, 0), (134, 0),
         (8, 25), (10, 25), (50, 25), (126, 25), (134, 25)}
NAMES = [(re.compile(r"lira_stack_u(\d)f?$"), "M{}"), (re.compile(r"lira_stack_rg(\d)$"), "R_g{}"),
         (re.compile(r"lira_stack_rd(\d)$"), "R_ds{}")]
NAME_LAYER = (1000, 0)  # the names, drawn as polygons in black
H = 900


def mark(layout):
    """Each device's and resistor's name at the centre of its instances, on NAME_LAYER."""
    top = layout.top_cell()
    boxes = {}
    for inst in top.each_inst():
        name = layout.cell(inst.cell_index).name
        for rx, fmt in NAMES:
            m = rx.match(name)
            if m:
                key = fmt.format(m.group(1))
                boxes[key] = boxes.get(key, db.DBox()) + inst.dbbox()
    if len(boxes) != 9:
        sys.exit(f"plot.py: found {sorted(boxes)}, not three devices and six resistors")
    li = layout.layer(*NAME_LAYER)
    gen = db.TextGenerator.default_generator()
    xr = max(b.right for k, b in boxes.items() if k.startswith("R_ds")) + 1.0
    for key, b in boxes.items():
        c = b.center()
        # a device's name in its array; a resistor's along its body, R_g's left of it, R_ds's
        # right of the lanes
        big = key.startswith("M")
        glyphs = gen.text(key, layout.dbu, 16.0 if big else 5.0)
        g = glyphs.bbox()
        if big:
            t = db.Trans(db.Vector(int(c.x / layout.dbu) - g.center().x, int(c.y / layout.dbu) - g.center().y))
        else:
            x = (b.left - 0.5) if key.startswith("R_g") else xr + g.height() * layout.dbu
            t = db.Trans(db.Trans.R90, db.Vector(int(x / layout.dbu), int(c.y / layout.dbu) - g.center().x))
        top.shapes(li).insert(glyphs.transformed(t))


def view_of(src):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", "4")
    view.load_layout(src, True)
    mark(view.cellview(0).layout())
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    names = lay.LayerPropertiesNode()
    names.source = "%d/%d" % NAME_LAYER
    names.fill_color = names.frame_color = 0x000000
    names.dither_pattern = 0
    view.insert_layer(view.end_layers(), names)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN | {NAME_LAYER}
        it.next()
    return view


def main(src, dst):
    view = view_of(src)
    box = view.cellview(0).layout().top_cell().dbbox()
    wfull = max(120, int(H * box.width() / box.height()))
    view.zoom_box(box.enlarged(2, 2))
    full = view.get_pixels(wfull, H)
    zw = 60.0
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
