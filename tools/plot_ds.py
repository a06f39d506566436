"""The datasheet's curves from run folders: S21 of both states against frequency, and compression.

    python3 tools/plot_ds.py sparam SPEC_DIR OUT.png --corner tt,ss_hot,ff_hot --run TEXT
    python3 tools/plot_ds.py compression SPEC_DIR OUT.png --corner tt,ss_hot --vdd 3.0 --run TEXT

SPEC_DIR is the spec/ folder of a `signoff sim` or `signoff run` output (build/ds/sparam/spec, or
build/signoff/lira/spec): sparam reads <SPEC_DIR>/sparam/<corner>/sparam_on.txt and sparam_off.txt (the
bench's .ac files, 1 V incident, so S21 = v(rfout)); compression reads
<SPEC_DIR>/p1db/<corner>_vdd_<vdd>/p1db.txt (the stepped-power transient) and takes each step's gain
and P1dB by tools/p1db.py's functions. Every corner asked for must be there, or no plot is written. The
title names the run (--run) and what was simulated.
"""

import argparse
import os
import sys

import numpy as np

import p1db
import sparam
import wrdata
from wrdata import MeasureError

SOURCE = "schematics, drawn stack extracted with capacitance only"
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:green", "ss_cold": "tab:purple",
           "sf_cold": "tab:orange"}
PLAN = (0.0, 22.0, 1.0, 10, 5)  # the p1db bench's plan: 0 to 22 dBm in 1 dB steps of 10 periods, the last 5 read


def sparam_curves(spec_dir, corner):
    """(freq, S21 on, S21 off, figures) of one corner's sparam run; figures as tools/sparam.py's."""
    folder = os.path.join(spec_dir, "sparam", corner)
    on, off = os.path.join(folder, "sparam_on.txt"), os.path.join(folder, "sparam_off.txt")
    a, b = wrdata.read(on), wrdata.read(off)
    s_on, s_off = sparam.s21(a), sparam.s21(b)
    if len(a.scale) != len(b.scale) or np.any(np.abs(a.scale - b.scale) > 1e-6 * a.scale[-1]):
        raise MeasureError(f"{folder}: the on and off files have different frequencies")
    return a.scale, s_on, s_off, sparam.measure(on, off)


def compression_curve(spec_dir, corner, vdd):
    """(input power per step in dBm, gain per step in dB, (P1dB, compressed, small-signal gain))."""
    path = os.path.join(spec_dir, "p1db", f"{corner}_vdd_{float(vdd)!r}", "p1db.txt")
    data = wrdata.read(path)
    p0, p1_, pstep, ncyc, nwin = PLAN
    pin = p1db.step_plan(p0, p1_, pstep)
    out = p1db.step_amplitudes(data.expect_scale("time"), data.real("v(rfout)"), 1e9, 0.0, ncyc, nwin, len(pin),
                               data.path)
    gain = np.array([p1db.dbm(v) for v in out]) - pin
    return pin, gain, p1db.p1db(pin, gain)


def save_png(fig, out):
    """The figure as a PNG of 256 colours (a datasheet's plot stays well under 100 kB), or full colour
    where PIL is missing."""
    import io
    try:
        from PIL import Image
    except ImportError:
        fig.savefig(out, dpi=100)
        return
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=100)
    Image.open(buf).convert("RGB").quantize(colors=256, dither=Image.Dither.NONE).save(out, optimize=True)


def plot_sparam(spec_dir, corners, out, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    curves = {c: sparam_curves(spec_dir, c) for c in corners}
    fig = plt.figure(figsize=(8.0, 5.0), dpi=100)
    grid = fig.add_gridspec(2, 2, width_ratios=[1.15, 1], hspace=0.08, wspace=0.28)
    ax_m = fig.add_subplot(grid[0, 0])
    ax_p = fig.add_subplot(grid[1, 0], sharex=ax_m)
    ax_e = fig.add_subplot(grid[:, 1])
    for c, (f, s_on, s_off, fig_) in curves.items():
        g = f / 1e9
        col = COLOURS.get(c, None)
        ax_m.plot(g, 20 * np.log10(np.abs(s_off)), color=col, lw=1.2, label=f"{c} off")
        ax_m.plot(g, 20 * np.log10(np.abs(s_on)), color=col, lw=1.2, ls="--", label=f"{c} on")
        ax_p.plot(g, np.degrees(np.unwrap(np.angle(s_off))), color=col, lw=1.2)
        ax_p.plot(g, np.degrees(np.unwrap(np.angle(s_on))), color=col, lw=1.2, ls="--")
        err = np.degrees(np.angle(-s_on / s_off))
        ax_e.plot(g, err, color=col, lw=1.2,
                  label=f"{c}: IL off {fig_['il_off_db']:.2f}, on {fig_['il_on_db']:.2f} dB; "
                        f"phase err {fig_['phase_err_deg']:.2f} deg")
    for ax in (ax_m, ax_p, ax_e):
        ax.axvspan(0.9, 1.1, color="0.9", lw=0, zorder=0)
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
    ax_m.axhline(-2.0, color="k", lw=0.8, ls=":")
    ax_m.text(0.81, -1.97, "row 1: IL at most 2 dB at 1 GHz", fontsize=6, va="bottom")
    ax_m.set_ylabel("|S21| (dB)", fontsize=8)
    ax_m.legend(fontsize=6, ncol=3, loc="lower center")
    plt.setp(ax_m.get_xticklabels(), visible=False)
    ax_p.set_ylabel("phase of S21 (deg)", fontsize=8)
    ax_p.set_xlabel("frequency (GHz); off solid, on dashed", fontsize=8)
    for lim in (-10, 10):
        ax_e.axhline(lim, color="k", lw=0.8, ls=":")
    ax_e.set_ylim(-15, 15)
    ax_e.set_ylabel("phase(on) - phase(off) - 180 deg (deg)", fontsize=8)
    ax_e.text(0.79, 10.3, "row 2: within 10 deg over 0.9 to 1.1 GHz (shaded)", fontsize=6, va="bottom")
    ax_e.set_xlabel("frequency (GHz)", fontsize=8)
    ax_e.legend(fontsize=6, loc="lower center")
    fig.suptitle(f"S21 of both states, RFIN to RFOUT, 1 V incident ({SOURCE})\n{run}", fontsize=8)
    save_png(fig, out)
    return {f"{c}_phase_err_deg": v[3]["phase_err_deg"] for c, v in curves.items()}


def plot_compression(spec_dir, corners, vdd, out, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    curves = {c: compression_curve(spec_dir, c, vdd) for c in corners}
    fig, ax = plt.subplots(figsize=(8.0, 5.0), dpi=100)
    for c, (pin, gain, (point, compressed, gain_ss)) in curves.items():
        col = COLOURS.get(c, None)
        label = (f"{c}: P1dB {point:.2f} dBm" if compressed else f"{c}: not compressed by {point:.0f} dBm")
        ax.plot(pin, gain, "o-", ms=3, color=col, lw=1.2, label=label)
        ax.axhline(gain_ss - 1, color=col, lw=0.7, ls=":")
        if compressed:
            ax.axvline(point, color=col, lw=0.7, ls="--")
    ax.axvline(15, color="k", lw=0.8)
    ax.text(15.1, ax.get_ylim()[0], " row 3: at least 15 dBm", fontsize=7, va="bottom")
    ax.set_xlabel("available input power at RFIN (dBm)", fontsize=9)
    ax.set_ylabel("gain, stacks off (dB)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    ax.set_title(f"Compression, stacks off, gates held by the driver, VDDH {vdd:g} V ({SOURCE})\n"
                 f"gain per 1 dB step (p1db bench); dotted: 1 dB below the small-signal gain; dashed: P1dB\n{run}",
                 fontsize=8)
    fig.tight_layout()
    save_png(fig, out)
    return {f"{c}_p1db_dbm": v[2][0] for c, v in curves.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=["sparam", "compression"])
    parser.add_argument("spec_dir", help="the spec/ folder of a signoff sim or signoff run output")
    parser.add_argument("out", help="the PNG to write")
    parser.add_argument("--corner", required=True, help="corners, with commas")
    parser.add_argument("--vdd", type=float, default=3.0, help="compression: the p1db run's VDDH (3.0)")
    parser.add_argument("--run", required=True, help="the run that made the data, for the title")
    args = parser.parse_args(argv)
    corners = [c for c in args.corner.split(",") if c]
    if not corners:
        raise MeasureError("no corner asked for")
    if args.what == "sparam":
        return plot_sparam(args.spec_dir, corners, args.out, args.run)
    return plot_compression(args.spec_dir, corners, args.vdd, args.out, args.run)


if __name__ == "__main__":
    sys.exit(wrdata.run(main))
