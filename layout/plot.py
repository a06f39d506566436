"""A picture of the drawn stack (docs/lira_stack_layout.png) from its GDS, with KLayout and Matplotlib.

Usage: python3 plot.py IN.gds OUT.png [--title TEXT]. About 800 x 500 pixels, for the datasheet. Left:
the whole cell, X at the top, each device array (M1 to M3), gate resistor (R_g1..3) and drain-source
resistor (R_ds1..3) named beside it with a leader, and every port (X, S, GR1..GR3, GG1..GG3, VSS) at its
label. Right: the device arrays and gate resistors, closer. KLayout draws the layers (Activ, GatPoly,
SalBlock for the rppd bodies, Metal1, Metal4 for the gate trunks, TopMetal1, TopMetal2) in the kit's
colours as solid fills; Matplotlib adds the names, the ports and a scale in micrometres. The names are
taken from the GDS (the cells' names of the instances, the port labels), never typed in, and drawn into
the picture only, not into the GDS.
"""
import argparse
import io
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (28, 0), (8, 0), (50, 0), (126, 0), (134, 0)}
HOLLOW = {(8, 0), (126, 0), (134, 0)}  # metals over the arrays: outlines only, so the devices show
PORT_LAYERS = {(134, 25), (126, 25), (50, 25), (10, 25), (8, 25)}
NAMES = [(re.compile(r"lira_stack_u(\d)f?$"), "M{}"), (re.compile(r"lira_stack_rg(\d)$"), "R_g{}"),
         (re.compile(r"lira_stack_rd(\d)$"), "R_ds{}")]
PORTS = ["X", "S", "GR1", "GR2", "GR3", "GG1", "GG2", "GG3", "VSS"]
SCALE = 3  # KLayout pixels per picture pixel


def marks(layout):
    """({name: DBox} of the three devices and six resistors, {port: DPoint} of the port labels)."""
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
    ports = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if (info.layer, info.datatype) not in PORT_LAYERS:
            continue
        for shape in top.shapes(li).each():
            if shape.is_text() and shape.text_string in PORTS:
                ports[shape.text_string] = db.DPoint(shape.dtext.x, shape.dtext.y)
    if sorted(ports) != sorted(PORTS):
        sys.exit(f"plot.py: port labels {sorted(ports)}, not {sorted(PORTS)}")
    return boxes, ports


def view_of(src):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(src, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        key = (lp.source_layer, lp.source_datatype)
        lp.visible = key in SHOWN
        # solid or hollow: the kit's hatching is unreadable at this size and swells the PNG
        lp.dither_pattern = 1 if key in HOLLOW else 0
        lp.width = 1
        it.next()
    return view


def render(view, box, width, height):
    """The view of box as an RGB array of width x height (the box's aspect ratio)."""
    import matplotlib.image as mpimg
    view.zoom_box(box)
    png = view.get_pixels(width * SCALE, height * SCALE).to_png_data()
    return mpimg.imread(io.BytesIO(png), format="png")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("out")
    ap.add_argument("--title", default=None, help="the title (default: the GDS's path)")
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    view = view_of(a.gds)
    layout = view.cellview(0).layout()
    boxes, ports = marks(layout)
    cell = layout.top_cell().dbbox()
    devices = boxes["M1"] + boxes["M2"] + boxes["M3"]
    # the arrays with the X and S bars (about 10 um beyond their labels) and the gate resistors, with room
    # on the left for the gate ports' names
    array = (devices + boxes["R_g1"] + boxes["R_g2"] + boxes["R_g3"]
             + db.DBox(cell.left, ports["S"].y, cell.right, ports["X"].y)).enlarged(4, 14)
    array = db.DBox(array.left - 22, array.bottom, array.right, array.top)

    fig = plt.figure(figsize=(8.0, 5.0), dpi=100)
    h_in = 4.15  # the whole cell's panel height, inches
    w_full = h_in * cell.width() / cell.height()
    ax1 = fig.add_axes([0.085, 0.09, w_full / 8.0, h_in / 5.0])
    zw = 8.0 - 0.68 - w_full - 0.95
    zh = min(h_in, zw * array.height() / array.width())
    ax2 = fig.add_axes([1.0 - zw / 8.0 - 0.015, 0.09 + (h_in - zh) / 5.0, zw / 8.0, zh / 5.0])
    # keep the zoom's aspect: widen its box to the panel's shape
    panel_aspect = zw / zh
    if array.width() / array.height() < panel_aspect:
        grow = (array.height() * panel_aspect - array.width()) / 2
        array = db.DBox(array.left - grow, array.bottom, array.right + grow, array.top)
    else:
        grow = (array.width() / panel_aspect - array.height()) / 2
        array = db.DBox(array.left, array.bottom - grow, array.right, array.top + grow)

    for ax, box, w_in, h in ((ax1, cell, w_full, h_in), (ax2, array, zw, zh)):
        img = render(view, box, int(w_in * 100), int(h * 100))
        ax.imshow(img, extent=(box.left, box.right, box.bottom, box.top), interpolation="antialiased")
        ax.set_xlim(box.left, box.right)
        ax.set_ylim(box.bottom, box.top)
        ax.tick_params(labelsize=7)
    ax1.set_xlabel("um", fontsize=7)
    ax1.set_ylabel("um", fontsize=7)
    ax2.set_xlabel("um", fontsize=7)

    dark = dict(color="black", fontweight="bold")
    lead = dict(arrowstyle="-", color="black", lw=0.8)
    # whole cell: device names on their arrays; resistors and ports named outside with leaders
    for k in (1, 2, 3):
        b = boxes[f"M{k}"]
        ax1.text(b.center().x, b.center().y, f"M{k}", ha="center", va="center", fontsize=11,
                 bbox=dict(boxstyle="square,pad=0.1", fc="white", ec="none", alpha=0.8), **dark)
        rd = boxes[f"R_ds{k}"]
        ax1.annotate(f"R_ds{k}", xy=(rd.center().x, rd.bottom + 0.15 * rd.height()),
                     xytext=(cell.right + 12, rd.bottom + 0.15 * rd.height()), fontsize=9, va="center",
                     arrowprops=lead, annotation_clip=False, **dark)
    for name in ("X", "S"):
        p = ports[name]
        ax1.annotate(name, xy=(p.x, p.y), xytext=(cell.right + 12, p.y), fontsize=11, va="center",
                     arrowprops=lead, annotation_clip=False, **dark)
    ax1.annotate("R_g1..3, GR1..3, GG1..3\n(right)", xy=(cell.left, boxes["R_g2"].center().y),
                 xytext=(cell.left + 10, -200), fontsize=8, arrowprops=lead, **dark)
    ax1.set_title(f"whole cell, {cell.width():.1f} x {cell.height():.1f} um", fontsize=8)

    # zoom: devices, gate resistors and every port
    for k in (1, 2, 3):
        b = boxes[f"M{k}"]
        ax2.text(b.center().x, b.center().y, f"M{k}", ha="center", va="center", fontsize=14,
                 bbox=dict(boxstyle="square,pad=0.15", fc="white", ec="none", alpha=0.8), **dark)
        rg = boxes[f"R_g{k}"]
        ax2.text(rg.left - 1.5, rg.center().y, f"R_g{k}", rotation=90, ha="right", va="center", fontsize=8,
                 **dark)
    for name, p in ports.items():
        if name.startswith("GR"):
            at = (array.left + 1, p.y + 5)
        elif name.startswith("GG"):
            at = (p.x + 8, p.y - 7)
        elif name == "VSS":
            at = (p.x + 20, p.y - 14)
        else:
            at = (p.x + 8, p.y + 5)
        ax2.annotate(name, xy=(p.x, p.y), xytext=at, fontsize=9, color="#b00000", fontweight="bold",
                     arrowprops=dict(arrowstyle="-", color="#b00000", lw=0.8),
                     bbox=dict(boxstyle="square,pad=0.05", fc="white", ec="none", alpha=0.8))
    ax2.set_title("device arrays and gate resistors (ports in red, at their labels)", fontsize=8)
    fig.suptitle(a.title or f"lira_stack, drawn: {a.gds}", fontsize=8, y=0.985)
    # a palette of 128 colours: the arrays' fine pattern makes a full-colour PNG of this size about 170 kB
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=100)
    Image.open(buf).convert("RGB").quantize(colors=128, dither=Image.Dither.NONE).save(a.out, optimize=True)
    print(f"plot.py: {a.out} ({os.path.getsize(a.out)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
