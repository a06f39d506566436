"""Taper sweep of lira_stack: P1dB, edge time and device 1's stress against the taper exponents.

For each (xds, xg) the sweep copies the project's ip/, benches/, tools/ and signoff/ into
build/sweep/<point>/, rewrites there lira_stack's resistor lengths (R_g,k = AG/k^xg, R_ds,k =
ADS/k^xds, the literals that the schematic and the drawing script read) and lira_core's xds (the
drivers' off levels), runs the p1db and modulate benches on the schematic (--schematic) at each
corner with `signoff sim`, and writes a Markdown table (docs/taper.md by default). A point whose run
fails is kept in the table as failed, with the reason; nothing is dropped.

    python3 tools/sweep_taper.py [--corner tt,ss_cold,...] [--jobs 3] [--out docs/taper.md]
"""
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

# xg moved P1dB by 0.003 dB between 0 and 1 at tt (the first sweep), so the points vary xds alone
POINTS = [(xds, 1.0) for xds in (0.0, -1.0, -2.0)]
AG, ADS, RSQ = 6e3, 30e3, 262.0  # lira_stack's R_g and R_ds scale (ohm) and rppd's ohm/sq
# the run folders read for each bench: p1db at both supplies (P1dB is worst at the low one, stress at
# the high one), modulate at the corner's own supply
FIGURES = {
    ("p1db", "3.0"): ["p1db_dbm", "stress15_vgd1_v", "stress_rf_max_v"],
    ("p1db", "3.6"): ["p1db_dbm", "stress15_vgd1_v", "stress_rf_max_v"],
    ("modulate", ""): ["edge_ns", "chip_errors", "power_mw"],
}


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


def set_core_xds(core_text, xds):
    """lira_core's .subckt line with its default xds replaced; fails if it is not there."""
    pat = re.compile(r"^(\.subckt lira_core .*?)\bxds=\S+", re.M)
    if not pat.search(core_text):
        raise SweepError("lira_core's .subckt line has no 'xds=...' default")
    return pat.sub(lambda m: "%sxds=%g" % (m.group(1), xds), core_text, count=1)


def set_stack_sizes(stack_text, xds, xg):
    """lira_stack with the lengths of XRG1..3 and XRD1..3 set to R_g,k = AG/k^xg and R_ds,k =
    ADS/k^xds at their own widths; fails unless each of the six lines is there once."""
    out = stack_text
    for k in (1, 2, 3):
        for name, scale, x in (("XRG", AG, xg), ("XRD", ADS, xds)):
            pat = re.compile(r"^(%s%d .*?\bw=)(\S+?)u( l=)\S+?u\b" % (name, k), re.M)
            found = pat.findall(out)
            if len(found) != 1:
                raise SweepError("lira_stack has %d lines %s%d with w=...u l=...u" % (len(found), name, k))
            w = float(found[0][1])
            length = w * scale / k ** x / RSQ
            out = pat.sub(lambda m: "%s%su%s%.2fu" % (m.group(1), m.group(2), m.group(3), length), out)
    return out


def copy_project(root, work, reuse=False, layout=False):
    """A copy of the project's ip/, benches/, tools/ and signoff/ in work (build/sweep/<point>/), the
    sequencer's gate netlist that `make seq` built (build/seq/, which the top cell lira includes in
    modulate, startup and ron), and with layout the drawn stack that `make layout` built
    (build/layout/); each must be there."""
    if not reuse:
        shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work, exist_ok=True)
    dirs = ["ip", "benches", "tools", "signoff", "build/seq"] + (["build/layout"] if layout else [])
    for d in dirs:
        if not os.path.isdir(os.path.join(root, d)):
            raise SweepError("no %s/ to copy (make seq builds build/seq/, make layout build/layout/)" % d)
        shutil.rmtree(os.path.join(work, d), ignore_errors=True)
        shutil.copytree(os.path.join(root, d), os.path.join(work, d))


def edit_file(path, edit):
    with open(path) as f:
        text = f.read()
    with open(path, "w") as f:
        f.write(edit(text))


def bench_figures(root, work, bench, corner, vdd="", reuse=False, schematic=True):
    """Run one bench at one corner (and driver supply vdd, if given) in the copy, on the schematic
    or, without schematic, on the drawn stack; (figures, None), or (None, why) naming the failure
    and the simulator's first error."""
    out = os.path.join("build", "%s_%s" % (bench, vdd or "nom"))
    folder = os.path.join(work, out, "spec", bench, corner + ("_vdd_" + vdd if vdd else ""))
    if not (reuse and os.path.isdir(folder)):
        cmd = ["signoff", "sim", "signoff/lira.toml", bench, "--corner", corner, "-j", "1",
               "--samples", "0", "--out", out] + (["--schematic"] if schematic else [])
        proc = subprocess.run(cmd + (["--at", "vdd=" + vdd] if vdd else []),
                              cwd=work, capture_output=True, text=True)
        with open(os.path.join(work, "signoff_%s_%s.log" % (bench, vdd or "nom")), "w") as f:
            f.write(proc.stdout + proc.stderr)
    try:
        return read_run(folder), None
    except SweepError as e:
        why = "%s: %s%s" % (bench, e, first_error(os.path.join(folder, "run.log")))
        return None, why.replace(root.rstrip("/") + "/", "")


def run_point(root, xds, xg, corner, reuse=False):
    work = os.path.join(root, "build", "sweep", "xds%+g_xg%+g_%s" % (xds, xg, corner))
    copy_project(root, work, reuse)
    edit_file(os.path.join(work, "ip", "lira_core.spice"), lambda t: set_core_xds(t, xds))
    edit_file(os.path.join(work, "ip", "lira_stack.spice"), lambda t: set_stack_sizes(t, xds, xg))
    row = {"xds": xds, "xg": xg, "corner": corner}
    for (bench, vdd), names in FIGURES.items():
        figs, why = bench_figures(root, work, bench, corner, vdd, reuse)
        if why:
            row.setdefault("failed", []).append(why)
            continue
        for n in names:
            if n not in figs:
                row.setdefault("failed", []).append("%s printed no %s" % (bench, n))
            else:
                row["%s@%s" % (n, vdd) if vdd else n] = figs[n]
    return row


def columns():
    return ["xds", "xg"] + ["%s@%s" % (n, vdd) if vdd else n for (_, vdd), names in FIGURES.items()
                            for n in names]


def table(rows):
    cols = columns()
    out = ["| corner | " + " | ".join(cols) + " | result |", "|" + "---|" * (len(cols) + 2)]
    for r in rows:
        cells = ["%g" % r[c] if c in r else "" for c in cols]
        out.append("| %s | " % r["corner"] + " | ".join(cells) + " | " + "; ".join(r.get("failed", ["ran"])) + " |")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt,ss_cold,ss_hot,sf_cold,ff_hot", help="corners, with commas")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--out", default="docs/taper.md")
    ap.add_argument("--reuse", action="store_true",
                    help="read a bench's run folder left by an earlier sweep instead of running it again")
    a = ap.parse_args(argv)
    root = os.getcwd()
    corners = [c for c in a.corner.split(",") if c]
    work = [(p, c) for c in corners for p in POINTS]
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as ex:
        rows = list(ex.map(lambda w: run_point(root, w[0][0], w[0][1], w[1], a.reuse), work))
    intro = ("Each point is the whole core with every stack at R_ds,k = 30k/k^xds and R_g,k = 6k/k^xg "
             "(the drivers' off levels follow xds), run through the p1db bench at VDDH 3.0 and 3.6 V "
             "(@3.0, @3.6) and the modulate bench at the corner's own supply, with `signoff sim "
             "--schematic` (nominal devices, no mismatch samples). stress15_vgd1_v is device 1's "
             "largest |Vgd| at the 15 dBm step; stress_rf_max_v the largest |Vgs|, |Vgd| or |Vds| of any "
             "device of both stacks and both taps there (the stress row: at most 3.6 V). Failed points "
             "stay in the table.")
    return write_report(a.out, "tools/sweep_taper.py (make sweep-taper)",
                        "Taper sweep of lira_stack (schematic, corners %s)" % ", ".join(corners),
                        intro, table(rows), rows)


def write_report(path, generator, title, intro, body, rows):
    """The sweep's Markdown file (its first line names its generator) and the table on stdout;
    exit status 1 if any point failed."""
    with open(path, "w") as f:
        f.write("<!-- Generated by %s; edit the generator, not this table. -->\n" % generator)
        f.write("# %s\n\n%s\n\n%s\n" % (title, intro, body))
    print(body)
    return 1 if any("failed" in r for r in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
