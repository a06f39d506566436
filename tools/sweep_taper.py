"""Taper sweep of lira_stack: P1dB, edge time and device 1's stress against the taper exponents.

For each (xds, xg) the sweep copies the project's ip/, benches/, tools/ and signoff/ into
build/sweep/<point>/, sets lira_core's default xds and xg there, runs the p1db and modulate
benches at one corner with `signoff sim`, and writes a Markdown table (docs/taper.md by default).
A point whose run fails is kept in the table as failed, with the reason; nothing is dropped.

    python3 tools/sweep_taper.py [--corner tt] [--jobs 3] [--out docs/taper.md]
"""
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

POINTS = [(xds, xg) for xds in (0.0, -1.0, -2.0) for xg in (1.0, 0.0)]
FIGURES = {
    "p1db": ["p1db_dbm", "p1db_compressed", "stress15_vds1_v", "stress15_vgs1_v", "stress15_vgd1_v",
             "stress15_max_v", "rf_share1", "dc_share1"],
    "modulate": ["edge_ns", "chip_errors", "power_mw"],
}
# the run folder read for each bench: p1db at the low supply (where its row is worst), modulate nominal
RUNS = {"p1db": "{corner}_vdd_3.0", "modulate": "{corner}"}


class SweepError(Exception):
    pass


def parse_figures(text, where):
    """Figures printed as 'name = value' lines (the deck's echo and the post script). A line of that
    shape whose value is not a number fails; so does a name printed twice with different values."""
    figures = {}
    for line in text.splitlines():
        m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)", line.strip())
        if not m:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise SweepError("figure %s in %s is not a number: %r" % (m.group(1), where, m.group(2)))
        if m.group(1) in figures and figures[m.group(1)] != v:
            raise SweepError("figure %s printed twice in %s with different values" % (m.group(1), where))
        figures[m.group(1)] = v
    return figures


def read_run(folder):
    """Figures of one run folder of `signoff sim`: its run.log and post.log; fails if either is missing."""
    text = ""
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise SweepError("no %s in %s" % (name, folder))
        with open(path) as f:
            text += f.read() + "\n"
    return parse_figures(text, folder)


def first_error(path):
    """The simulator's first error line in a run log, to name why a run gave no figures."""
    if not os.path.isfile(path):
        return ""
    with open(path, errors="replace") as f:
        for line in f:
            if "too small" in line or line.startswith("Error"):
                return "; ngspice: " + line.strip().replace("|", "/")[:160]
    return ""


def set_core_params(core_text, xds, xg):
    """lira_core's .subckt line with its default xds and xg replaced; fails if they are not there."""
    pat = re.compile(r"^(\.subckt lira_core .*?)\bxds=\S+ xg=\S+$", re.M)
    if not pat.search(core_text):
        raise SweepError("lira_core's .subckt line has no 'xds=... xg=...' defaults")
    return pat.sub(lambda m: "%sxds=%g xg=%g" % (m.group(1), xds, xg), core_text, count=1)


def run_point(root, xds, xg, corner, reuse=False):
    name = "xds%+g_xg%+g" % (xds, xg)
    work = os.path.join(root, "build", "sweep", name)
    if not reuse:
        shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work, exist_ok=True)
    for d in ("ip", "benches", "tools", "signoff"):
        shutil.rmtree(os.path.join(work, d), ignore_errors=True)
        shutil.copytree(os.path.join(root, d), os.path.join(work, d))
    core = os.path.join(work, "ip", "lira_core.spice")
    with open(core) as f:
        text = f.read()
    with open(core, "w") as f:
        f.write(set_core_params(text, xds, xg))
    row = {"xds": xds, "xg": xg}
    for bench, names in FIGURES.items():
        folder = os.path.join(work, "build", "signoff", "lira.sim.%s" % bench, "spec", bench,
                              RUNS[bench].format(corner=corner))
        if not (reuse and os.path.isdir(folder)):
            proc = subprocess.run(["signoff", "sim", "signoff/lira.toml", bench, "--corner", corner,
                                   "-j", "1", "--samples", "0"],
                                  cwd=work, capture_output=True, text=True)
            with open(os.path.join(work, "signoff_%s.log" % bench), "w") as f:
                f.write(proc.stdout + proc.stderr)
        try:
            figs = read_run(folder)
        except SweepError as e:
            why = "%s: %s%s" % (bench, e, first_error(os.path.join(folder, "run.log")))
            row["failed"] = why.replace(root.rstrip("/") + "/", "")
            return row
        for n in names:
            if n not in figs:
                row["failed"] = "%s printed no %s" % (bench, n)
                return row
            row[n] = figs[n]
    return row


def table(rows, corner):
    cols = ["xds", "xg"] + [n for names in FIGURES.values() for n in names]
    out = ["| " + " | ".join(cols) + " | result |", "|" + "---|" * (len(cols) + 1)]
    for r in rows:
        cells = ["%g" % r[c] if c in r else "" for c in cols]
        out.append("| " + " | ".join(cells) + " | " + r.get("failed", "ran") + " |")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--out", default="docs/taper.md")
    ap.add_argument("--reuse", action="store_true",
                    help="read a bench's run folder left by an earlier sweep instead of running it again")
    a = ap.parse_args(argv)
    root = os.getcwd()
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as ex:
        rows = list(ex.map(lambda p: run_point(root, p[0], p[1], a.corner, a.reuse), POINTS))
    body = table(rows, a.corner)
    with open(a.out, "w") as f:
        f.write("<!-- Generated by tools/sweep_taper.py (make sweep-taper); edit the generator, not this table. -->\n")
        f.write("# Taper sweep of lira_stack (schematic, corner %s)\n\n" % a.corner)
        f.write("Each point is the whole core with every stack at R_ds,k = ads/k^xds and R_g,k = ag/k^xg "
                "(the drivers' off levels follow xds), run through the p1db and modulate benches with "
                "`signoff sim` at %s (nominal devices, no mismatch samples). Stress figures are device 1's largest |Vds|, |Vgs|, |Vgd| at the "
                "15 dBm step, and the largest of any device; rf_share1 and dc_share1 are device 1's share "
                "of X's swing and of VDDH. Failed points stay in the table.\n\n" % a.corner)
        f.write(body + "\n")
    print(body)
    return 1 if any("failed" in r for r in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
