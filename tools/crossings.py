"""Each block's bench at the crossings the specification's ranges allow, against the block budgets of the
architecture (Blocks, and Budgets at typical), as a Markdown table (docs/crossings.md by default).

The crossings are corners of signoff/crossings/crossings.toml beside the specification's five: slow and
cold at VDDH 3.6 V, fast and hot at 3.0 V, slow transistors with fast passives and fast transistors with
slow passives. The command runs `signoff sim` on the block benches at those corners (or reads the run
folders with --reuse), then judges each budget below. A figure a bench did not print, or a run that
gave none, is a failure in the table, never a pass.

    python3 tools/crossings.py [--corner x_ss_cold_3v6,...] [--jobs 4] [--reuse] [--out FILE]
"""
import argparse
import os
import subprocess
import sys

from sweep_taper import SweepError, first_error, parse_figures

CONFIG = "signoff/crossings/crossings.toml"
CORNERS = ["x_ss_cold_3v6", "x_ff_hot_3v0", "x_ss_bcs", "x_ff_wcs"]
OUT = os.path.join("build", "crossings")
# (bench, figure, "max" or "min", limit, the budget it holds)
BUDGETS = [
    ("blk_stack", "ron_dc_ohm", "max", 2.5, "lira_stack: Ron at most 2.5 ohm at the slow corners"),
    ("blk_stack", "stack_shunt_kohm", "min", 6.0, "row 1 budget: off-state shunt at X at least 6 kohm"),
    ("blk_drv", "gate_rise_ns", "max", 0.4, "lira_drv: gate edge 10-90% at most 0.4 ns"),
    ("blk_drv", "gate_fall_ns", "max", 0.4, "lira_drv: gate edge 10-90% at most 0.4 ns"),
    ("blk_drv", "tap1_shift_v", "max", 0.1, "lira_drv: off-level taps within 0.1 V (second review, case 3)"),
    ("blk_drv", "tap2_shift_v", "max", 0.1, "lira_drv: off-level taps within 0.1 V (second review, case 3)"),
    ("blk_bias", "bias_rez_b_ohm", "max", 1.0, "lira_bias: Re Z(B) at 1 GHz at most 1 ohm"),
    ("blk_bias", "bias_cb_pf", "min", 50.0, "lira_bias: Cb at least 50 pF"),
    ("blk_bias", "bias_rout_cb_ns", "max", 0.5, "lira_bias: R_out*Cb at most 0.5 ns"),
    ("blk_ls", "ls_delay_rise_ns", "max", 1.0, "lira_ls: delay at most 1 ns"),
    ("blk_ls", "ls_delay_fall_ns", "max", 1.0, "lira_ls: delay at most 1 ns"),
    ("blk_ls", "ls_wrong_states", "max", 0.0, "lira_ls: resolves to its input, and to OUT = 0 without VDDL"),
    ("blk_tap", "tap_r_force_ohm", "max", 100.0, "lira_tap: force path at most 100 ohm at 10 mA"),
    ("blk_tap", "tap_cx_off_pf", "max", 0.1, "lira_tap: off capacitance at X at most 0.1 pF"),
    ("blk_tap", "tap_leak_xpos_ua", "max", 1.0, "lira_tap: off, nothing conducting (about 1 uA)"),
    ("blk_tap", "tap_stress_v", "max", 3.6, "stress: every device's Vgs, Vgd, Vds within 3.6 V"),
]


def judge(value, sense, limit):
    return value <= limit if sense == "max" else value >= limit


# a run whose simulator says one of these gave figures from no solution: they are not read
STOPPED = ("could not be simulated", "Timestep too small", "op failed")


def read_block_run(folder):
    """Figures of one block bench's run folder: its run.log, and its post.log where the bench has a
    post step; a missing run.log, or one in which the simulator found no operating point or stopped
    on its time step, fails."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise SweepError("no run.log in %s" % folder)
    with open(path, errors="replace") as f:
        text = f.read()
    for line in text.splitlines():
        if any(s in line for s in STOPPED):
            raise SweepError("the simulator stopped: %s" % line.strip()[:120])
    post = os.path.join(folder, "post.log")
    if os.path.isfile(post):
        with open(post) as f:
            text += "\n" + f.read()
    return parse_figures(text, folder)


def collect(corners):
    """{(bench, corner): figures or an error string} from the run folders."""
    runs = {}
    for bench in sorted({b for b, *_ in BUDGETS}):
        for corner in corners:
            folder = os.path.join(OUT, bench, "spec", bench, corner)
            try:
                runs[(bench, corner)] = read_block_run(folder)
            except SweepError as e:
                runs[(bench, corner)] = "no figures: %s%s" % (e, first_error(os.path.join(folder, "run.log")))
    return runs


def table(runs, corners):
    head = "| block budget | figure | limit | " + " | ".join(corners) + " |"
    out = [head, "|" + "---|" * (3 + len(corners))]
    misses = []
    for bench, fig, sense, limit, why in BUDGETS:
        cells = []
        for corner in corners:
            r = runs[(bench, corner)]
            if isinstance(r, str):
                cells.append("failed")
                misses.append("%s %s at %s: %s" % (bench, fig, corner, r))
            elif fig not in r:
                cells.append("not printed")
                misses.append("%s printed no %s at %s" % (bench, fig, corner))
            elif judge(r[fig], sense, limit):
                cells.append("%.4g" % r[fig])
            else:
                cells.append("**%.4g missed**" % r[fig])
                misses.append("%s.%s = %.4g at %s (%s %g)" % (bench, fig, r[fig], corner,
                                                               "at most" if sense == "max" else "at least", limit))
        out.append("| %s | %s.%s | %s %g | " % (why, bench, fig, "<=" if sense == "max" else ">=", limit)
                   + " | ".join(cells) + " |")
    return "\n".join(out), misses


def write_report(path, generator, title, intro, body, misses):
    """A generated Markdown table with its first line naming its generator, and its misses listed
    under it; the table and the misses are printed too."""
    with open(path, "w") as f:
        f.write("<!-- Generated by %s; edit the generator, not this table. -->\n" % generator)
        f.write("# %s\n\n%s\n\n" % (title, intro))
        f.write(body + "\n\n")
        f.write("Misses: %s\n" % ("none" if not misses else ""))
        for m in misses:
            f.write("- %s\n" % m)
    print(body)
    for m in misses:
        print("miss: " + m)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=",".join(CORNERS))
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--reuse", action="store_true", help="read the run folders of an earlier run")
    ap.add_argument("--out", default="docs/crossings.md")
    a = ap.parse_args(argv)
    corners = [c for c in a.corner.split(",") if c]
    if not a.reuse:
        for bench in sorted({b for b, *_ in BUDGETS}):
            cmd = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(a.jobs),
                   "--samples", "0", "--out", os.path.join(OUT, bench)]
            proc = subprocess.run(cmd, capture_output=True, text=True)
            print(proc.stdout.strip().splitlines()[-1] if proc.stdout.strip() else proc.stderr.strip()[-300:])
    runs = collect(corners)
    body, misses = table(runs, corners)
    write_report(a.out, "tools/crossings.py (make crossings)", "Block budgets at the crossings (schematic)",
                 "Each block's bench (`signoff sim %s`, nominal devices, no mismatch samples) at the "
                 "crossings beside the specification's five corners: x_ss_cold_3v6 (slow, -40 C, VDDH 3.6 V), "
                 "x_ff_hot_3v0 (fast, 125 C, VDDH 3.0 V), x_ss_bcs (slow transistors, fast passives, 125 C, "
                 "3.0 V) and x_ff_wcs (fast transistors, slow passives, -40 C, 3.6 V), against the block "
                 "budgets of the architecture. A miss is in bold and goes on signoff/pending." % CONFIG,
                 body, misses)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
