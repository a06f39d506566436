"""The logic bench: lira_seq's self-checking bench around the model, and its reset test, on the RTL and on
the flow's gate netlist (the architecture's Logic; design review P8).

The signoff command bench "logic" (signoff/lira.toml, its rows at tt) runs this in $SIGNOFF_DIR, with the
corner in $SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST:

    python3 tools/logic.py [--netlist build/seq/lira_seq.v] [--params FILE]

1. The model's parameter file at the corner, $SIGNOFF_DIR/lira_model.par, from block runs as tools/pn127.py
   makes it (tools/model_ls.py's parameter_file: tools/model.py's small-signal and tools/model_ls.py's
   large-signal block runs; nothing from the whole circuit). --params FILE takes a file made so before
   instead (for work on the bench alone; signoff never passes it).
2. benches/logic_tb.sv in Icarus 13 (iverilog -g2012), four runs: the top logic_tb (lira_seq into
   lira_model, self-checking) and the top reset_tb (the reset test), each on rtl/lira_seq.sv and on the
   flow's gate netlist (`make seq`: build/seq/lira_seq.v) with the kit's cell models
   ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/). The bench's comments list its checks.
3. The gate netlist's cells, and their transistors from the kit's SPICE file of the cells.

Figures: failures (logic_tb's failures on both netlists and reset_tb's outputs found high while RST_N was
low, on both), bench_failures_rtl, bench_failures_gates, reset_low_failures_rtl, reset_low_failures_gates;
unknown_outputs (reset_tb: outputs ever x or z once the inputs were driven, each counted once a run, both
runs together), unknown_outputs_rtl, unknown_outputs_gates; checks_rtl, checks_gates (checks made);
min_on_to_hiz_ns (the least time from a change of ON to HIZ's rise, both netlists); reset_rings (ON
changes the model counted with a pad B open in the instant RST_N went low, when every output falls at
once: printed, not a failure; zero-delay netlists order such an instant arbitrarily); gate_cells,
gate_transistors. A missing gate netlist, a compile error, a $fatal, a run that ends early or prints a
garbled result exits 2, never a count of 0.
"""

import argparse
import os
import re
import subprocess
import sys
import time

import wrdata
from wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB = os.path.join(ROOT, "benches", "logic_tb.sv")
MODEL = os.path.join(ROOT, "model", "lira_model.sv")
RTL = os.path.join(ROOT, "rtl", "lira_seq.sv")
GATES = os.path.join("build", "seq", "lira_seq.v")
CELLS = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell")

# Icarus 13 reads the kit's cell models with one note a specify path ('ifnone' on an edge path): timing
# that these zero-delay models do not use. Every other line of iverilog's output is shown.
IGNORED = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported\.$")


# ---------------------------------------------------------------- the bench's output

def _result(text, tag, keys, what):
    """The one 'TAG k=v ...' line of a run, with exactly `keys`; its end marker TAG_END after it."""
    lines = [line.strip() for line in text.splitlines()]
    found = [i for i, line in enumerate(lines) if line.split()[:1] == [f"{tag}_RESULT"]]
    if len(found) != 1:
        raise MeasureError(f"{what}: {len(found)} lines {tag}_RESULT, one expected (a run that ended early?)")
    if f"{tag}_END" not in lines[found[0] + 1:]:
        raise MeasureError(f"{what}: no {tag}_END after {tag}_RESULT: the run ended early")
    values = {}
    for word in lines[found[0]].split()[1:]:
        key, eq, value = word.partition("=")
        if not eq or key in values:
            raise MeasureError(f"{what}: garbled {tag}_RESULT line: {lines[found[0]]!r}")
        try:
            values[key] = float(value) if "." in value else int(value)
        except ValueError:
            raise MeasureError(f"{what}: garbled {tag}_RESULT line: {lines[found[0]]!r}") from None
    if set(values) != set(keys):
        raise MeasureError(f"{what}: {tag}_RESULT has {sorted(values)}, {sorted(keys)} expected")
    if any(v < 0 for v in values.values()):
        raise MeasureError(f"{what}: a negative count in {lines[found[0]]!r}")
    return values


def parse_logic(text, what="logic_tb"):
    """logic_tb's output: {checks, failures, min_on_to_hiz_ns, steps, reset_rings}. The FAIL lines must
    agree with the count (all printed up to the bench's 40); a run with no check or no served change
    is an error."""
    values = _result(text, "LOGIC", ("checks", "failures", "min_on_to_hiz_ns", "steps", "reset_rings"), what)
    printed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if printed != min(values["failures"], 40):
        raise MeasureError(f"{what}: {printed} FAIL lines for {values['failures']} failures")
    if values["checks"] == 0 or values["steps"] == 0:
        raise MeasureError(f"{what}: {values['checks']} checks and {values['steps']} changes served: the bench ran nothing")
    return values


def parse_reset(text, what="reset_tb"):
    """reset_tb's output: {unknown_outputs, low_failures, samples}; at most 5 outputs; no samples is an error."""
    values = _result(text, "RESET", ("unknown_outputs", "low_failures", "samples"), what)
    if values["unknown_outputs"] > 5:
        raise MeasureError(f"{what}: {values['unknown_outputs']} unknown outputs of 5")
    if values["samples"] == 0:
        raise MeasureError(f"{what}: no sample counted")
    return values


def combine(logic, reset):
    """The bench's figures from each netlist's parsed runs ({netlist: parse_logic}, {netlist: parse_reset}):
    the counts added over the netlists, each netlist's own under its name, the least ON-to-HIZ time."""
    if set(logic) != set(reset) or not logic:
        raise MeasureError(f"runs of {sorted(logic)} and reset runs of {sorted(reset)}: one of each per netlist")
    figures = {"failures": sum(logic[k]["failures"] + reset[k]["low_failures"] for k in logic),
               "unknown_outputs": sum(reset[k]["unknown_outputs"] for k in logic)}
    for k in logic:
        figures[f"bench_failures_{k}"] = logic[k]["failures"]
        figures[f"reset_low_failures_{k}"] = reset[k]["low_failures"]
        figures[f"unknown_outputs_{k}"] = reset[k]["unknown_outputs"]
        figures[f"checks_{k}"] = logic[k]["checks"]
    figures["min_on_to_hiz_ns"] = min(logic[k]["min_on_to_hiz_ns"] for k in logic)
    figures["reset_rings"] = sum(logic[k]["reset_rings"] for k in logic)
    return figures


# ---------------------------------------------------------------- the gate netlist's size

def cell_devices(spice_text):
    """{cell: transistors} from the kit's SPICE file of the cells (each sg13_lv/hv MOS line, times its m)."""
    devices, cell = {}, None
    for line in spice_text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise MeasureError(f"cell SPICE: .subckt {words[1]} inside {cell}")
            cell = words[1]
            devices[cell] = 0
        elif head == ".ends":
            cell = None
        elif cell is not None and head.startswith(("x", "m")):
            model = [w for w in words[1:] if "=" not in w]
            if model and re.fullmatch(r"sg13_(lv|hv)_(n|p)mos", model[-1].lower()):
                m = [w.split("=", 1)[1] for w in words if w.lower().startswith("m=")]
                try:
                    devices[cell] += int(float(m[0])) if m else 1
                except ValueError:
                    raise MeasureError(f"cell SPICE: {cell}: m is not a number: {line!r}") from None
    if cell is not None:
        raise MeasureError(f"cell SPICE: {cell} has no .ends")
    return devices


def netlist_cells(verilog_text):
    """{cell: instances} of the kit's cells (sg13g2_*) in a gate netlist."""
    counts = {}
    for name in re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", verilog_text, re.MULTILINE):
        counts[name] = counts.get(name, 0) + 1
    return counts


def size(verilog_text, spice_text):
    """(cells, transistors) of a gate netlist; a cell the SPICE file lacks, or no cell at all, is an error."""
    counts, devices = netlist_cells(verilog_text), cell_devices(spice_text)
    if not counts:
        raise MeasureError("the gate netlist has no sg13g2 cell")
    missing = sorted(set(counts) - set(devices))
    if missing:
        raise MeasureError(f"cells not in the kit's SPICE file: {', '.join(missing)}")
    return sum(counts.values()), sum(n * devices[c] for c, n in counts.items())


# ---------------------------------------------------------------- Icarus

def compile_run(folder, name, top, sources, defines=()):
    """iverilog -g2012 then vvp in folder; the run's output (also in NAME.log). A compile error, a
    non-zero exit or a $fatal is an error."""
    binary = os.path.join(folder, f"{name}.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", top, *[f"-D{d}" for d in defines], *sources],
                          capture_output=True, text=True)
    notes = [line for line in (done.stdout + done.stderr).splitlines() if line.strip() and not IGNORED.search(line)]
    if done.returncode != 0 or not os.path.exists(binary):
        raise MeasureError(f"iverilog {name}: exit {done.returncode}: " + "\n".join(notes)[:1500])
    if notes:
        print(f"iverilog {name}: " + "\n".join(notes)[:1500])
    sim = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    text = sim.stdout + sim.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(text)
    if sim.returncode != 0 or re.search(r"\bFATAL\b|\$fatal", text, re.IGNORECASE):
        raise MeasureError(f"vvp {name}: exit {sim.returncode}: {text.strip()[-1500:]}")
    return text


def cell_models(pdk_root):
    folder = os.path.join(pdk_root, *CELLS, "verilog")
    files = [os.path.join(folder, f) for f in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    spice = os.path.join(pdk_root, *CELLS, "spice", "sg13g2_stdcell.spice")
    for path in files + [spice]:
        if not os.path.isfile(path):
            raise MeasureError(f"no {path}: the kit's cell models")
    return files, spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=GATES, help="the flow's gate netlist (make seq)")
    parser.add_argument("--params", help="a parameter file made by the block runs before (work on the bench only)")
    parser.add_argument("--out", help="the run folder, without signoff ($SIGNOFF_DIR under signoff)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    gates = os.path.abspath(os.path.join(ROOT, args.netlist))
    if not os.path.isfile(gates):
        raise MeasureError(f"no gate netlist {args.netlist}: run `make seq` first")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set: no cell models")
    models, spice = cell_models(pdk_root)
    if args.params:
        folder = os.path.abspath(args.out or os.environ.get("SIGNOFF_DIR") or ".")
        params = os.path.abspath(args.params)
        if not os.path.isfile(params):
            raise MeasureError(f"no parameter file {args.params}")
        print(f"parameter file {params} (given)")
    else:
        import model_ls  # the block runs need ngspice and the kit; the functions above do not
        folder, header, netlist, vdd, vddl, corner = model_ls.signoff_env()
        params, ls_figures, _ = model_ls.parameter_file(folder, header, netlist, vdd, vddl, corner,
                                                        generator="tools/logic.py (tools/model.py's and "
                                                                  "tools/model_ls.py's block runs)")
        print(f"parameter file {params}: block runs at {corner} in {time.monotonic() - start:.0f} s")
    os.makedirs(folder, exist_ok=True)
    with open(gates) as handle:
        gate_text = handle.read()
    with open(spice) as handle:
        cells, transistors = size(gate_text, handle.read())
    define = [f'LIRA_MODEL_PARAMS="{params}"']
    netlists = {"rtl": [RTL], "gates": [gates, *models]}
    logic, reset = {}, {}
    for kind, sources in netlists.items():
        t0 = time.monotonic()
        logic[kind] = parse_logic(compile_run(folder, f"logic_{kind}", "logic_tb", [TB, MODEL, *sources], define),
                                  f"logic_tb on the {kind}")
        reset[kind] = parse_reset(compile_run(folder, f"reset_{kind}", "reset_tb", [TB, *sources]),
                                  f"reset_tb on the {kind}")
        print(f"{kind}: {logic[kind]['checks']} checks, {logic[kind]['steps']} changes served, "
              f"{reset[kind]['samples']} reset samples, {time.monotonic() - t0:.0f} s")
    figures = combine(logic, reset)
    figures["gate_cells"] = cells
    figures["gate_transistors"] = transistors
    print(f"logic: {time.monotonic() - start:.0f} s in all")
    return figures


if __name__ == "__main__":
    sys.exit(wrdata.run(main))
