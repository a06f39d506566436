"""Rows 1 and 2 on the drawn stack extracted with resistance, beside the capacitance-only netlist, as a
Markdown table (docs/sparam-rc.md; make sparam-rc).

Every bench of make test simulates the drawn stack extracted with capacitance only (layout/units.py's
joined units); the whole circuit's transients can't carry the resistive mesh of Magic's extraction with
resistance. make sparam-rc runs the whole circuit's sparam bench twice at each corner, once with each
netlist (two `signoff sim` run folders), and this reads their figures: il_off_db, il_on_db and
phase_err_deg against rows 1 and 2. A run folder without its figures fails, never a pass.

    python3 tools/sparam_rc.py RC_OUT C_OUT [--corner tt,ss_hot] [--out FILE]
"""
import argparse
import os
import sys

from crossings import judge, read_block_run, write_report
from sweep_taper import SweepError

# (figure, limit, the specification's row), each a "max"
ROWS = [
    ("il_off_db", 2.0, "row 1, insertion loss at 1 GHz, stacks off (dB)"),
    ("il_on_db", 2.0, "row 1, insertion loss at 1 GHz, stacks on (dB)"),
    ("phase_err_deg", 10.0, "row 2, phase error from 180 deg, 0.9 to 1.1 GHz (deg)"),
]


def run_figures(out, corner):
    """The sparam figures of one `signoff sim ... sparam --out OUT` run at one corner."""
    return read_block_run(os.path.join(out, "spec", "sparam", corner))


def table(rc, c, corners):
    """rc, c: {corner: figures or an error string}. The table and its misses (a missed row, a figure
    not printed or a run with none)."""
    head = "| row | limit | " + " | ".join("%s, C only | %s, with R" % (k, k) for k in corners) + " |"
    out = [head, "|" + "---|" * (2 + 2 * len(corners))]
    misses = []
    for fig, limit, why in ROWS:
        cells = []
        for corner in corners:
            for label, runs in (("C only", c), ("with R", rc)):
                r = runs[corner]
                if isinstance(r, str):
                    cells.append("failed")
                    misses.append("%s at %s, %s: %s" % (fig, corner, label, r))
                elif fig not in r:
                    cells.append("not printed")
                    misses.append("%s at %s, %s: not printed" % (fig, corner, label))
                elif judge(r[fig], "max", limit):
                    cells.append("%.3f" % r[fig])
                else:
                    cells.append("**%.3f missed**" % r[fig])
                    misses.append("%s = %.3f at %s, %s (at most %g)" % (fig, r[fig], corner, label, limit))
        out.append("| %s | at most %g | " % (why, limit) + " | ".join(cells) + " |")
    return "\n".join(out), misses


def collect(out, corners):
    runs = {}
    for corner in corners:
        try:
            runs[corner] = run_figures(out, corner)
        except SweepError as e:
            runs[corner] = "no figures: %s" % e
    return runs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rc_out", help="signoff sim's --out folder of the run with resistance")
    ap.add_argument("c_out", help="signoff sim's --out folder of the capacitance-only run")
    ap.add_argument("--corner", default="tt,ss_hot")
    ap.add_argument("--out", default="docs/sparam-rc.md")
    a = ap.parse_args(argv)
    corners = [k for k in a.corner.split(",") if k]
    body, misses = table(collect(a.rc_out, corners), collect(a.c_out, corners), corners)
    write_report(a.out, "tools/sparam_rc.py (make sparam-rc)",
                 "Rows 1 and 2 on the drawn stack with its wiring resistance (extracted layout)",
                 "The whole circuit's sparam bench (`signoff sim signoff/lira.toml sparam`, nominal devices, no "
                 "mismatch samples) at each corner twice: with the drawn stack extracted with capacitance only "
                 "(layout/units.py's joined units, the netlist every bench of make test simulates) and with "
                 "Magic's extraction with resistance (signoff/stack.toml's netlist, each finger a device). The "
                 "other cells are simulated from their schematics. A miss is in bold.", body, misses)
    return 1 if any("no figures" in m or "not printed" in m for m in misses) else 0


if __name__ == "__main__":
    sys.exit(main())
