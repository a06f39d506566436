"""Plot of one modulate run: RFOUT of run 1 and the projection on the line between the settled states.

    python3 tools/plot_modulate.py RUN_FOLDER OUT.png [--code 0001001101011110] [--t-start 20e-9] [--rate 100e6]
"""
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modulate  # noqa: E402
import wrdata  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder")
    ap.add_argument("out")
    ap.add_argument("--code", default="0001001101011110")
    ap.add_argument("--t-start", type=float, default=20e-9)
    ap.add_argument("--rate", type=float, default=100e6)
    ap.add_argument("--min-amp", type=float, default=0.25)
    ap.add_argument("--title", default="")
    a = ap.parse_args(argv)
    one = wrdata.read(os.path.join(a.folder, "modulate_1.txt"))
    two = wrdata.read(os.path.join(a.folder, "modulate_2.txt"))
    t1, v1 = one.expect_scale("time"), one.real("v(rfout)")
    r = modulate.analyse(t1, v1, two.expect_scale("time"), two.real("v(rfout)"), a.code, a.t_start, a.min_amp, a.rate)
    chips = modulate.parse_code(a.code)
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    ax1.plot(t1 * 1e9, v1, lw=0.4, color="tab:blue")
    ax1.set_ylabel("v(RFOUT), run 1 (V)")
    ax1.set_title(a.title or "LIRA modulate: 16-chip code, 10 dBm, %g Mchip/s" % (a.rate / 1e6))
    ax2.plot(r.time * 1e9, r.projection, color="tab:red", label="projection")
    tc = a.t_start + np.arange(len(chips) + 1) / a.rate
    ax2.step(tc * 1e9, [2 * c - 1 for c in chips] + [2 * chips[-1] - 1], where="post", color="gray",
             lw=0.8, label="chip code")
    for lv in (-0.8, 0.8):
        ax2.axhline(lv, color="gray", lw=0.5, ls=":")
    ax2.set_ylabel("projection")
    ax2.set_xlabel("time (ns)")
    ax2.legend(loc="lower right", fontsize=8)
    f = r.figures
    edge = ("edge %.2f ns" if f["edge_complete"] else "edge at least %.2f ns (one did not finish)") % f["edge_ns"]
    ax2.text(0.01, 0.04, "%s, chip errors %d, pulse %.2f V" % (edge, f["chip_errors"], f["pulse_v"]),
             transform=ax2.transAxes, fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
