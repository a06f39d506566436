"""Bias edge sweep of lira_bias: VDDH droop, the carrier-independent pulse at RFOUT, edge time, chip
errors and power against the rate at which pad B swings (design review R6).

B's edges are made by the output pair turning on: B rises as the 8000u PMOS's gate pg falls through
xpgn, and falls as the 2000u NMOS's gate ng rises through xngp. Their widths (the make side of the
last gate drivers) set how fast each output device turns on, so B's slope. For each factor the sweep
copies the project into build/sweep/bias_<factor>_<corner>/, scales both widths (10 um fingers kept),
runs the modulate bench with `signoff sim` at each corner (with the drawn stack that `make layout`
built), and writes a Markdown table
(docs/bias-edge.md by default). A point whose run fails stays in the table as failed, with the reason.

    python3 tools/sweep_bias.py [--factors 8,4,2,1,0.5] [--corner tt] [--jobs 2] [--out FILE]
"""
import argparse
import concurrent.futures
import os
import re
import sys

from sweep_taper import SweepError, bench_figures, copy_project, edit_file, write_report

FIGURES = ["b_fall_ns", "b_rise_ns", "vddh_droop_v", "pulse_v", "edge_ns", "chip_errors", "power_mw"]
MAKE = {"xpgn": 40.0, "xngp": 150.0}  # the committed make-side widths (um) that factor 1 must find
FINGER = 10.0  # um


def scale_make(bias_text, factor):
    """lira_bias with xpgn's and xngp's w scaled by factor, rounded to whole 10 um fingers (at least
    one), ng to match; fails unless each device is there once with the committed width."""
    out = bias_text
    for name, width in MAKE.items():
        pat = re.compile(r"^(%s \S+ \S+ \S+ \S+ sg13_hv_[np]mos w=)(\S+?)u( l=\S+ ng=)(\d+)" % name, re.M)
        found = pat.findall(out)
        if len(found) != 1:
            raise SweepError("lira_bias has %d lines %s with w=...u l=... ng=..." % (len(found), name))
        if abs(float(found[0][1]) - width) > 1e-9:
            raise SweepError("%s is %su wide, the sweep expects %gu at factor 1" % (name, found[0][1], width))
        ng = max(1, int(round(width * factor / FINGER)))
        out = pat.sub(lambda m: "%s%gu%s%d" % (m.group(1), ng * FINGER, m.group(3), ng), out)
    return out


def run_point(root, factor, corner, reuse=False):
    work = os.path.join(root, "build", "sweep", "bias_%g_%s" % (factor, corner))
    row = {"factor": factor, "corner": corner}
    try:
        copy_project(root, work, reuse, layout=True)
    except SweepError as e:
        row["failed"] = str(e)
        return row
    edit_file(os.path.join(work, "ip", "lira_bias.spice"), lambda t: scale_make(t, factor))
    figs, why = bench_figures(root, work, "modulate", corner, reuse=reuse, schematic=False)
    if why:
        row["failed"] = why
        return row
    for n in FIGURES:
        if n not in figs:
            row["failed"] = "modulate printed no %s" % n
            return row
        row[n] = figs[n]
    return row


def table(rows):
    cols = ["factor"] + FIGURES
    out = ["| corner | " + " | ".join(cols) + " | result |", "|" + "---|" * (len(cols) + 2)]
    for r in rows:
        cells = ["%g" % r[c] if c in r else "" for c in cols]
        out.append("| %s | " % r["corner"] + " | ".join(cells) + " | " + r.get("failed", "ran") + " |")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--factors", default="8,4,2,1,0.5")
    ap.add_argument("--corner", default="tt", help="corners, with commas")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default="docs/bias-edge.md")
    ap.add_argument("--reuse", action="store_true")
    a = ap.parse_args(argv)
    root = os.getcwd()
    try:
        factors = [float(f) for f in a.factors.split(",") if f]
    except ValueError:
        ap.error("--factors: numbers with commas between them")
    work = [(f, c) for c in a.corner.split(",") if c for f in factors]
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as ex:
        rows = list(ex.map(lambda w: run_point(root, w[0], w[1], a.reuse), work))
    intro = ("Each point is the whole circuit with the make side of lira_bias's last gate drivers "
             "(xpgn, 40 um, and xngp, 150 um, at factor 1) scaled by the factor, run through the "
             "modulate bench with `signoff sim` and the drawn stack's extracted netlist (nominal devices, "
             "no mismatch samples). b_fall_ns and b_rise_ns are pad BA's first 10-90% fall and rise; "
             "vddh_droop_v the droop at the VDDH pin (row review_droop: at most 0.3 V); pulse_v the "
             "carrier-independent pulse at RFOUT; edge_ns, chip_errors and power_mw as the rows read "
             "them. Failed points stay in the table.")
    return write_report(a.out, "tools/sweep_bias.py (make sweep-bias)",
                        "Bias edge sweep of lira_bias (drawn stack, the other cells on the schematic)",
                        intro, table(rows), rows)


if __name__ == "__main__":
    sys.exit(main())
