"""Plot of test entry and the STEPs from one ron run: the logic pins, lira_core's control pins and pads B.

    python3 tools/plot_testmode.py RUN_FOLDER OUT.png [--vddl 1.2] [--vdd 3.3] [--title TEXT]

RUN_FOLDER holds ron_tm.txt (benches/ron.sp: v(chip) v(test) v(step) v(xl.hiz) v(xl.on_a) v(xl.on_b)
v(xl.tap_a) v(xl.tap_b) v(vss) v(ba) v(bb)); each pin is drawn against the chip's VSS. The HIZ order
that tools/ron.py prints from the same file is written on the plot.
"""
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ron  # noqa: E402
import wrdata  # noqa: E402

LOGIC = (("CHIP", "v(chip)"), ("TEST", "v(test)"), ("STEP", "v(step)"), ("HIZ", "v(xl.hiz)"),
         ("ON_A", "v(xl.on_a)"), ("ON_B", "v(xl.on_b)"), ("TAP_A", "v(xl.tap_a)"), ("TAP_B", "v(xl.tap_b)"))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder")
    ap.add_argument("out")
    ap.add_argument("--vddl", type=float, default=1.2)
    ap.add_argument("--vdd", type=float, default=3.3)
    ap.add_argument("--title", default="")
    a = ap.parse_args(argv)
    path = os.path.join(a.folder, "ron_tm.txt")
    data = wrdata.read(path)
    t = data.expect_scale("time")
    vss = data.real("v(vss)")
    figures = ron.test_mode(path, a.vddl)
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(8, 5), sharex=True, gridspec_kw={"height_ratios": [2.2, 1]})
    step = 1.5 * a.vddl
    for k, (label, name) in enumerate(LOGIC):
        base = (len(LOGIC) - 1 - k) * step
        ax1.plot(t * 1e9, data.real(name) - vss + base, lw=0.8)
        ax1.text(1.005, (base + 0.5 * a.vddl) / (len(LOGIC) * step), label, transform=ax1.transAxes,
                 va="center", fontsize=8)
    ax1.set_yticks([])
    ax1.set_ylim(-0.2 * a.vddl, len(LOGIC) * step)
    ax1.set_ylabel("logic pins, %.2f V each" % a.vddl, fontsize=8)
    ax1.set_title(a.title or "LIRA test mode through the sequencer (tt): entry, then STEP to A off and to B on",
                  fontsize=9)
    ax2.plot(t * 1e9, data.real("v(ba)") - vss, lw=0.8, label="BA")
    ax2.plot(t * 1e9, data.real("v(bb)") - vss, lw=0.8, label="BB")
    ax2.axhline(a.vdd, color="gray", lw=0.5, ls=":")
    ax2.axhline(0, color="gray", lw=0.5, ls=":")
    ax2.set_ylabel("pad B (V)")
    ax2.set_xlabel("time (ns)")
    ax2.legend(loc="center right", fontsize=8)
    ax2.text(0.01, 0.06, "HIZ's fall ahead of ON %.2f ns, ON to HIZ's rise %.2f ns (least over %d ON changes)"
             % (figures["hiz_lead_ns"], figures["hiz_after_on_ns"], figures["hiz_changes"]),
             transform=ax2.transAxes, fontsize=8)
    ax1.set_xlim(t[0] * 1e9, t[-1] * 1e9)
    fig.tight_layout()
    fig.savefig(a.out, dpi=100)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except wrdata.MeasureError as error:
        print(f"plot_testmode: {error}", file=sys.stderr)
        sys.exit(2)
