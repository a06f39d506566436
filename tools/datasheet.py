"""Write docs/datasheet.md from its template (docs/datasheet.in.md) and one signoff run of signoff/lira.toml.

    python3 tools/datasheet.py RUN --commit REV --label TEXT [--config signoff/lira.toml]
                               [--template docs/datasheet.in.md] [--plots] [--out docs/datasheet.md]

RUN is the folder `signoff run signoff/lira.toml` leaves (build/signoff/lira/): spec/values.csv,
spec/table.md, report.json and the run folders spec/<bench>/<corner>/. The template is Markdown with
directives, each alone on its line or inline, between double braces:

    {{spec_table}}                    every row of the configuration: its limit, the worst value at each
                                      corner (values.csv), the row's margin, status and netlist
    {{figures BENCH NAMES [at=SUFFIX] [corners=A,B] [units=U,V] [scale=K,K]}}
                                      a table, one line a corner, of the figures NAMES (commas) that the
                                      bench printed in its run folders spec/BENCH/<corner>[_SUFFIX]/
    {{value BENCH FOLDER NAME [FORMAT]}}  one printed figure, inline
    {{ron_test}}                      the Ron test's expected readings per corner (ron's four-wire figures)
    {{slot BENCH NAME [TEXT]}}        a figure the benches do not print yet: its table when every corner's
                                      run folder prints it, else a line saying that the slot is empty
    {{image FILE TEXT}}               a picture in docs/: shown when it is there, else an empty slot named
    {{plot KEY}}                      one of the datasheet's curves (PLOTS below) with its caption
    {{include FILE}}                  a generated table in docs/ (its first line and title dropped)
    {{run}}, {{commit}}, {{verdict}}   the run's label, the commit, signoff's verdict

With --plots the curves that come from the run (S21, compression, the modulated output, the PN
spectrum) are drawn from its folders into docs/; without it the committed PNGs are used as made by
their make targets, whose titles name their runs. A missing run folder, file, column, corner or figure
fails: nothing is written then.
"""

import argparse
import csv
import itertools
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from wrdata import MeasureError  # noqa: E402

COLUMNS = ("row", "where", "value", "unit", "netlist")
EXTRACTED_MARK = "* lira_stack, extracted by the project"
FORCE_A = 10e-3  # the ron bench's forced current, 10 mA

# key: (file in docs/, make target, what it shows)
PLOTS = {
    "sparam": ("ds_sparam.png", "ds-sparam", "S21 magnitude and phase of both states against frequency, tt, "
               "ss_hot and ff_hot (sparam bench)"),
    "compression": ("ds_compression.png", "ds-compression", "gain against input power, stacks off, tt and "
                    "ss_hot at VDDH 3.0 V (p1db bench)"),
    "modulate": ("ds_modulate.png", "ds-modulate", "the modulated output through the 16-chip code at tt "
                 "(modulate bench, tools/plot_modulate.py)"),
    "pn127": ("ds_pn127.png", "ds-pn127", "the 127-chip PN spectrum on the model at tt (pn127 bench, "
              "tools/plot_pn127.py)"),
    "layout": ("lira_stack_layout.png", "layout-png", "the drawn stack, whole, with its devices, resistors "
               "and ports (layout/plot.py)"),
}
FROM_RUN = ("sparam", "compression", "modulate", "pn127")


# ---- the configuration and the run

def load_config(path, root=ROOT):
    """(corners [{name, vdd, temp, process}], rows {name: spec}) of a configuration and its includes."""
    def read(p):
        full = p if os.path.isabs(p) else os.path.join(root, p)
        try:
            with open(full, "rb") as handle:
                return tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"{full}: cannot read the configuration: {error}") from None
    corners, rows, seen = [], {}, set()

    def walk(p):
        # an included file's corners and rows come before the including file's (the locked
        # specification first, the project's own rows after)
        if p in seen:
            return
        seen.add(p)
        data = read(p)
        inc = data.get("include", [])
        for q in [inc] if isinstance(inc, str) else list(inc):
            walk(q)
        corners.extend(data.get("corner", []))
        for spec in data.get("spec", []):
            if spec["name"] in rows:
                raise MeasureError(f"{p}: row {spec['name']} given twice")
            rows[spec["name"]] = spec
    walk(path)
    if not corners or not rows:
        raise MeasureError(f"{path}: no corners or no rows")
    return corners, rows


def parse_where(where):
    """'tt' / 'tt vdd=3.0' / 'tt sample 4' / 'ss_hot rate=200000000.0' -> (corner, {param: float}, sample)."""
    words = where.split()
    if not words:
        raise MeasureError("values.csv: an empty 'where'")
    corner, at, sample = words[0], {}, None
    rest = words[1:]
    while rest:
        w = rest.pop(0)
        if w == "sample" and rest:
            sample = int(rest.pop(0))
        elif "=" in w:
            k, v = w.split("=", 1)
            try:
                at[k] = float(v)
            except ValueError:
                raise MeasureError(f"values.csv: {where!r}: {w} is not NAME=number") from None
        else:
            raise MeasureError(f"values.csv: {where!r}: cannot read {w!r}")
    return corner, at, sample


def read_values(run):
    """{row: [(corner, at, sample, value, unit, netlist)]} from RUN/spec/values.csv."""
    path = os.path.join(run, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [c for c in COLUMNS if c not in (reader.fieldnames or [])]
            if missing:
                raise MeasureError(f"{path}: no column {', '.join(missing)} (columns: {reader.fieldnames})")
            lines = list(reader)
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    out = {}
    for n, line in enumerate(lines, 2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: line {n}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {n}: value {line['value']} is not finite")
        corner, at, sample = parse_where(line["where"])
        out.setdefault(line["row"], []).append((corner, at, sample, value, line["unit"], line["netlist"]))
    if not out:
        raise MeasureError(f"{path}: no values")
    return out


def read_report(run):
    path = os.path.join(run, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    try:
        items = {i["name"]: i for i in report["checks"]["spec"]["items"]}
        return report["verdict"], items, report["checks"]["spec"].get("notes", [])
    except (KeyError, TypeError):
        raise MeasureError(f"{path}: no verdict or no spec check with items") from None


def expected_at(spec):
    """The set of 'at' combinations a row runs at each corner, as frozensets of (name, float)."""
    at = spec.get("at", {})
    keys = sorted(at)
    lists = [at[k] if isinstance(at[k], list) else [at[k]] for k in keys]
    return {frozenset(zip(keys, map(float, combo))) for combo in itertools.product(*lists)}


def check_row(name, spec, values, corner_names):
    """Every corner the row holds at has its values (each 'at' combination, the samples); the units agree."""
    want_corners = spec.get("corners", corner_names)
    unit = spec.get("unit", "")
    for corner, at, sample, value, u, netlist in values:
        if u != unit:
            raise MeasureError(f"values.csv: row {name} at {corner} has unit {u!r}, the configuration {unit!r}")
        if corner not in corner_names:
            raise MeasureError(f"values.csv: row {name}: unknown corner {corner}")
    if "samples" in spec:
        if not values:
            raise MeasureError(f"values.csv: row {name} has no sample")
        return
    combos = expected_at(spec)
    for corner in want_corners:
        got = {frozenset(at.items()) for c, at, s, v, u, n in values if c == corner}
        if not got:
            raise MeasureError(f"values.csv: row {name} has no value at corner {corner}")
        if got != combos:
            raise MeasureError(f"values.csv: row {name} at {corner}: values at {sorted(map(sorted, got))}, "
                               f"the configuration asks {sorted(map(sorted, combos))}")


def margin(spec, value):
    """How far a value lies inside its limit (negative: outside), or None for a row with no limit. A row
    with both limits takes the nearer."""
    found = []
    if "max" in spec:
        found.append(float(spec["max"]) - value)
    if "min" in spec:
        found.append(value - float(spec["min"]))
    return min(found) if found else None


def worst(spec, values):
    """The value with the least margin (for a row with no limit, the greatest)."""
    if margin(spec, 0.0) is None:
        return max(values, key=lambda v: v[3])
    return min(values, key=lambda v: margin(spec, v[3]))


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) or "no limit"


def limit_in_text(spec):
    """What signoff's item text says of the limit: '(at most 2)'."""
    return "(" + limit_text(spec) + ")" if limit_text(spec) != "no limit" else None


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100 or float(value).is_integer():
        return f"{value:.1f}".rstrip("0").rstrip(".")
    return f"{value:.4g}"


def at_text(at, sample):
    words = []
    for k, v in sorted(at.items()):
        if k == "rate":
            words.append(f"{v / 1e6:g} Mchip/s")
        elif k == "vdd":
            words.append(f"VDDH {v:.1f} V")
        else:
            words.append(f"{k} {number(v)}")
    if sample is not None:
        words.append(f"sample {sample}")
    return ", ".join(words)


def bench_netlist(run, bench):
    """'drawn stack (C only)' if every run folder of the bench simulated the extracted lira_stack, else
    'schematics'; a bench with no run folder or cells.spice fails."""
    base = os.path.join(run, "spec", bench)
    if not os.path.isdir(base):
        raise MeasureError(f"{base}: no such folder (the row's bench left no run folders)")
    kinds = set()
    for sub in sorted(os.listdir(base)):
        path = os.path.join(base, sub, "cells.spice")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise MeasureError(f"{path}: cannot read: {error}") from None
        kinds.add(EXTRACTED_MARK in text.splitlines())
    if not kinds:
        raise MeasureError(f"{base}: no run folder")
    if kinds == {True}:
        return "drawn stack (C only)"
    if kinds == {False}:
        return "schematics"
    return "mixed"


def spec_table(run, corners, rows, values, items):
    names = [c["name"] for c in corners]
    head = ("| row | limit | unit | " + " | ".join(names) + " | margin | status | netlist |")
    out = [head, "|---|---|---|" + "---:|" * len(names) + "---:|---|---|"]
    for name, spec in rows.items():
        vals = values.get(name, [])
        unit = spec.get("unit", "")
        stretch = " (stretch)" if spec.get("stretch") else ""
        about = spec.get("about", name).replace("|", "\\|")
        if not vals:
            item = items.get(name, {})
            why = item.get("pending") or item.get("text") or "no value in this run"
            out.append(f"| {about} (`{name}`){stretch} | {limit_text(spec)} | {unit} | "
                       + " | ".join("" for _ in names) + f" | | not measured: {why.split(';')[0]} | |")
            continue
        check_row(name, spec, vals, names)
        cells = []
        for corner in names:
            here = [v for v in vals if v[0] == corner]
            if not here:
                cells.append("")
                continue
            w = worst(spec, here)
            note = at_text(w[1], w[2])
            if "samples" in spec:
                note = f"worst of {len(here)} samples"
            elif len(here) > 1:
                note = f"at {note}"
            cells.append(number(w[3]) + (f" ({note})" if note else ""))
        w = worst(spec, vals)
        m = margin(spec, w[3])
        if m is None:
            mtext, status = "", "measured" + stretch
        else:
            mtext = f"{m:+.4g}"
            status = ("met" if m >= 0 else "**missed**") + stretch
            item = items.get(name)
            if item is not None and not spec.get("stretch"):
                if (item["status"] == "pass") != (m >= 0):
                    raise MeasureError(f"row {name}: signoff's item says {item['status']}, the values' margin "
                                       f"{m:+.4g}: the run and the configuration disagree")
                lim = limit_in_text(spec)
                if lim and lim not in item.get("text", ""):
                    raise MeasureError(f"row {name}: signoff's item text {item.get('text')!r} does not hold the "
                                       f"configuration's limit {lim}: the configuration is not the run's")
        bench = spec["figure"].split(".")[0]
        out.append(f"| {about} (`{name}`) | {limit_text(spec)} | {unit} | " + " | ".join(cells)
                   + f" | {mtext} | {status} | {bench_netlist(run, bench)} |")
    extra = sorted(set(values) - set(rows))
    if extra:
        raise MeasureError(f"values.csv: rows {', '.join(extra)} are not in the configuration")
    return "\n".join(out)


# ---- figures printed in the run folders

def printed(folder, name):
    """The last 'NAME = number' that the run printed (run.log, post.log, command.log); fails if none."""
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such run folder")
    # 'name = 1.17' (echo) or 'name   =  6.957e-01 from= ...' (meas)
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)(\s|$)")
    found = None
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                m = pattern.match(line)
                if m:
                    found = m.group(1)
    if found is None:
        raise MeasureError(f"{folder}: no line '{name} = number' in its logs")
    try:
        value = float(found)
    except ValueError:
        raise MeasureError(f"{folder}: {name} = {found} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{folder}: {name} = {found} is not finite")
    return value


def run_folder(run, bench, corner, at=None):
    return os.path.join(run, "spec", bench, corner + (f"_{at}" if at else ""))


def figures_table(run, corners, bench, names, at=None, units=None, scale=None):
    units = units or [""] * len(names)
    scale = scale or [1.0] * len(names)
    if len(units) != len(names) or len(scale) != len(names):
        raise MeasureError(f"figures {bench}: {len(names)} names, {len(units)} units, {len(scale)} scales")
    head = [f"{n} ({u})" if u else n for n, u in zip(names, units)]
    out = ["| corner | " + " | ".join(head) + " |", "|---|" + "---:|" * len(names)]
    for c in corners:
        folder = run_folder(run, bench, c, at)
        out.append(f"| {c} | " + " | ".join(number(printed(folder, n) * k) for n, k in zip(names, scale)) + " |")
    return "\n".join(out)


def ron_test(run, corners):
    """Ron: 10 mA into FORCE, SENSEP - SENSEN read. Expected reading = R_4wire x 10 mA per stack; the
    row 6 window of the reading: within 20 % of Re Z at 1 GHz x 10 mA."""
    out = ["| corner | stack A R_4wire (ohm) | expected SENSEP - SENSEN, A (mV) | stack B R_4wire (ohm) | "
           "expected, B (mV) | Re Z at 1 GHz, A / B (ohm) | row 6 window of the reading, A (mV) | "
           "FORCE pin at 10 mA, A / B (V) |", "|---|" + "---:|" * 7]
    for c in corners:
        f = run_folder(run, "ron", c)
        r4a, r4b = printed(f, "r4_a"), printed(f, "r4_b")
        za, zb = printed(f, "rez_a_ohm"), printed(f, "rez_b_ohm")
        fa, fb = printed(f, "force_a_v"), printed(f, "force_b_v")
        out.append(f"| {c} | {r4a:.4f} | {r4a * FORCE_A * 1e3:.2f} | {r4b:.4f} | {r4b * FORCE_A * 1e3:.2f} | "
                   f"{za:.4f} / {zb:.4f} | {0.8 * za * FORCE_A * 1e3:.2f} to {1.2 * za * FORCE_A * 1e3:.2f} | "
                   f"{fa:.3f} / {fb:.3f} |")
    return "\n".join(out)


def slot(run, corners, bench, name, text):
    """The figure's table if every corner's run folder printed it; the empty slot, said so, if none did.
    A missing run folder, or a figure printed at some corners only, fails."""
    have = []
    for c in corners:
        folder = run_folder(run, bench, c)
        if not os.path.isdir(folder):
            raise MeasureError(f"{folder}: no such run folder")
        try:
            printed(folder, name)
            have.append(c)
        except MeasureError:
            pass
    if not have:
        return (f"*Empty slot `{bench}.{name}`" + (f" ({text})" if text else "")
                + f": the {bench} bench of this run prints no {name}.*")
    if len(have) != len(corners):
        raise MeasureError(f"{bench}.{name} is printed at {', '.join(have)} only, not at every corner")
    return figures_table(run, corners, bench, [name])


def include(docs, name):
    path = os.path.join(docs, name)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    if not lines or "Generated by" not in lines[0]:
        raise MeasureError(f"{path}: its first line does not say it is generated")
    body = lines[1:]
    while body and (not body[0].strip() or body[0].startswith("# ")):
        body.pop(0)
    # its own headings go one level down
    return "\n".join(("#" + line) if line.startswith("## ") else line for line in body).rstrip()


# ---- plots

def draw_plots(run, docs, label):
    """The curves that come from the run, drawn from its folders into docs/ (a missing folder fails)."""
    spec = os.path.join(run, "spec")
    py = sys.executable
    tools = os.path.join(ROOT, "tools")
    text = f"signoff run {label}"
    jobs = [
        [py, os.path.join(tools, "plot_ds.py"), "sparam", spec, os.path.join(docs, PLOTS["sparam"][0]),
         "--corner", "tt,ss_hot,ff_hot", "--run", text],
        [py, os.path.join(tools, "plot_ds.py"), "compression", spec, os.path.join(docs, PLOTS["compression"][0]),
         "--corner", "tt,ss_hot", "--vdd", "3.0", "--run", text],
        [py, os.path.join(tools, "plot_modulate.py"), os.path.join(spec, "modulate", "tt"),
         os.path.join(docs, PLOTS["modulate"][0]),
         "--title", f"modulate at tt: 16-chip code, 10 dBm, 100 Mchip/s; {text}"],
        [py, os.path.join(tools, "plot_pn127.py"), os.path.join(spec, "pn127", "tt"),
         os.path.join(docs, PLOTS["pn127"][0]),
         "--title", f"PN127 at RFOUT, lira_model at tt (model, not transistors); {text}"],
    ]
    for job in jobs:
        done = subprocess.run(job, capture_output=True, text=True, cwd=ROOT)
        if done.returncode != 0:
            raise MeasureError(f"{shlex.join(job)} failed: {done.stderr.strip()}")


def plot(docs, key, from_run, label):
    if key not in PLOTS:
        raise MeasureError(f"no plot {key!r} (plots: {', '.join(PLOTS)})")
    name, target, what = PLOTS[key]
    path = os.path.join(docs, name)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such plot (make {target})")
    if from_run and key in FROM_RUN:
        made = f"drawn from this datasheet's run ({label}); `make {target}` makes it from a run of its own"
    else:
        made = f"made by `make {target}`, whose title names its run"
    return f"![{what}]({name})\n\n*Figure: {what}; {made}.*"


def image(docs, name, text):
    path = os.path.join(docs, name)
    if os.path.isfile(path):
        return f"![{text}]({name})\n\n*Figure: {text} ({name}).*"
    return f"*Empty slot: docs/{name}, {text}; not made yet.*"


# ---- the template

DIRECTIVE = re.compile(r"\{\{(.*?)\}\}")


def render(template, ctx):
    def one(match):
        words = match.group(1).split()
        if not words:
            raise MeasureError("an empty directive {{}}")
        kind, args = words[0], words[1:]
        opts = dict(a.split("=", 1) for a in args if "=" in a and not a.startswith("%"))
        pos = [a for a in args if not ("=" in a and not a.startswith("%"))]
        corners = opts["corners"].split(",") if "corners" in opts else ctx["corner_names"]
        if kind == "spec_table":
            return ctx["spec_table"]
        if kind in ("run", "commit", "verdict"):
            return ctx[kind]
        if kind == "figures":
            units = opts["units"].split(",") if "units" in opts else None
            scale = [float(k) for k in opts["scale"].split(",")] if "scale" in opts else None
            return figures_table(ctx["run_dir"], corners, pos[0], pos[1].split(","), opts.get("at"), units, scale)
        if kind == "value":
            bench, folder, name = pos[:3]
            fmt = pos[3] if len(pos) > 3 else None
            v = printed(os.path.join(ctx["run_dir"], "spec", bench, folder), name)
            return (fmt % v) if fmt else number(v)
        if kind == "ron_test":
            return ron_test(ctx["run_dir"], corners)
        if kind == "slot":
            return slot(ctx["run_dir"], corners, pos[0], pos[1], " ".join(pos[2:]))
        if kind == "image":
            return image(ctx["docs"], pos[0], " ".join(pos[1:]))
        if kind == "plot":
            return plot(ctx["docs"], pos[0], ctx["plots"], ctx["run"])
        if kind == "include":
            return include(ctx["docs"], pos[0])
        raise MeasureError(f"unknown directive {{{{{match.group(1)}}}}}")
    return DIRECTIVE.sub(one, template)


def generate(run, template_path, config, commit, label, docs, plots=False):
    if not os.path.isdir(run):
        raise MeasureError(f"{run}: no such run folder")
    for need in ("spec/table.md", "spec/values.csv", "report.json"):
        if not os.path.isfile(os.path.join(run, need)):
            raise MeasureError(f"{os.path.join(run, need)}: no such file (not a signoff run's folder)")
    corners, rows = load_config(config)
    values = read_values(run)
    verdict, items, notes = read_report(run)
    try:
        with open(template_path) as handle:
            template = handle.read()
    except OSError as error:
        raise MeasureError(f"{template_path}: cannot read: {error}") from None
    if plots:
        draw_plots(run, docs, label)
    ctx = {"run_dir": run, "corner_names": [c["name"] for c in corners], "docs": docs, "plots": plots,
           "run": label, "commit": commit, "verdict": verdict,
           "spec_table": spec_table(run, corners, rows, values, items)}
    head = (f"Generated by tools/datasheet.py from docs/datasheet.in.md and the signoff run {label} "
            f"(signoff run signoff/lira.toml at commit {commit}, verdict SIGNOFF {verdict}); do not edit.\n\n")
    return head + render(template, ctx)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="the signoff run folder of signoff/lira.toml (build/signoff/lira)")
    parser.add_argument("--commit", required=True, help="the commit the run was made at")
    parser.add_argument("--label", required=True, help="the run's name, e.g. 'CI at 257bddf'")
    parser.add_argument("--config", default="signoff/lira.toml")
    parser.add_argument("--template", default=os.path.join(ROOT, "docs", "datasheet.in.md"))
    parser.add_argument("--docs", default=os.path.join(ROOT, "docs"), help="where the plots are (docs/)")
    parser.add_argument("--plots", action="store_true", help="draw the run's curves into docs/ first")
    parser.add_argument("--out", default=os.path.join(ROOT, "docs", "datasheet.md"))
    args = parser.parse_args(argv)
    text = generate(args.run, args.template, args.config, args.commit, args.label, args.docs, args.plots)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"datasheet.py: {args.out} from {args.run} ({args.label}, commit {args.commit})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        sys.exit(2)
