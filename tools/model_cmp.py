"""The model's compression curve and edge as the whole-circuit benches read them, at one corner.

The signoff command bench "model_cmp" (signoff/lira.toml; no row reads it, `make model-vs-circuit`
runs it at tt and ss_hot) runs this in $SIGNOFF_DIR:

    python3 tools/model_cmp.py

1. The model's parameter file at the corner from block runs alone (tools/model_ls.py's
   parameter_file: tools/model.py's small-signal block runs and the large-signal ones).
2. The model in Icarus (benches/model_cmp_tb.sv): S21 with both stacks off against the available
   power at RFIN, 0 to 22 dBm in 1 dB steps, as p1db's plan; and modulate's 16-chip code at 100
   Mchip/s with 10 dBm into RFIN, RFOUT's envelope every 10 ps.
3. The compression curve through tools/p1db.py's p1db (gain per step, P1dB at 1 dB under the first
   two steps' mean), written as $SIGNOFF_DIR/model_comp.txt ("p_dbm gain_db phase_deg"); the edge
   through tools/modulate.py's analyse on the carrier rebuilt from the envelope, Re(x(t) e^(j w t)),
   100 points a period (the model has no carrier-independent part: run 2 is run 1 inverted).

Figures: p1db_dbm, p1db_compressed, gain_ss_db, gain_top_db (at the top step), edge_ns, edge_rise_ns,
edge_fall_ns, edge_complete, chip_errors, and the model's parameters edge_on_ns, edge_off_ns.
"""

import os
import subprocess
import sys

import numpy as np

import modulate
import p1db
import wrdata
from wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "lira_model.sv")
TB = os.path.join(ROOT, "benches", "model_cmp_tb.sv")
CODE, T_START, RATE, F0 = "0001001101011110", 20e-9, 100e6, 1e9
P0, P1 = 0, 22


def read_table(path, header):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    if not lines or lines[0].split() != header:
        raise MeasureError(f"{path}: no header '{' '.join(header)}'")
    try:
        data = np.array([[float(w) for w in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasureError(f"{path}: a line is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 3 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: not a table of {len(header)} finite columns")
    return data


def compression(data):
    """(p_dbm, gain_db, phase_deg) of S21 = RFOUT / incident per step; the plan must be P0 to P1 in 1 dB."""
    p = data[:, 0]
    if not np.array_equal(p, np.arange(P0, P1 + 1)):
        raise MeasureError(f"the compression steps are {p[0]:g} to {p[-1]:g} dBm in {len(p)}, not {P0} to {P1} in 1 dB")
    a = data[:, 1] + 1j * data[:, 2]
    b = data[:, 3] + 1j * data[:, 4]
    if np.any(a == 0) or np.any(b == 0):
        raise MeasureError("a step has no incident wave or no output")
    s21 = b / a
    return p, 20 * np.log10(np.abs(s21)), np.degrees(np.angle(s21))


def edge_of_envelope(data):
    """modulate's analyse on the carrier rebuilt from the envelope samples (t, re, im)."""
    t = data[:, 0]
    v = np.real((data[:, 1] + 1j * data[:, 2]) * np.exp(2j * np.pi * F0 * t))
    result = modulate.analyse(t, v, t, -v, CODE, T_START, 0.25, RATE, F0, ("model run", "model run inverted"))
    return result.figures, all(e[3] for e in result.edges)


def main(argv=None):
    import model_ls
    folder, header, netlist, vdd, vddl, corner = model_ls.signoff_env()
    params, ls, keys = model_ls.parameter_file(folder, header, netlist, vdd, vddl, corner,
                                               generator="tools/model_cmp.py (tools/model.py's and "
                                                         "tools/model_ls.py's block runs)")
    binary = os.path.join(folder, "model_cmp_tb.vvp")
    comp_file, edge_file = os.path.join(folder, "model_cmp_comp.txt"), os.path.join(folder, "model_cmp_edge.txt")
    for path in (comp_file, edge_file):
        if os.path.exists(path):
            os.remove(path)
    done = subprocess.run(["iverilog", "-g2012", "-o", binary, f"-DLIRA_MODEL_PARAMS=\"{params}\"", "-s",
                           "model_cmp_tb", TB, MODEL], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog: {done.stderr.strip()[:800]}")
    sim = subprocess.run(["vvp", "-n", binary, f"+comp={comp_file}", f"+edge={edge_file}"], cwd=folder,
                         capture_output=True, text=True)
    text = sim.stdout + sim.stderr
    with open(os.path.join(folder, "model_cmp_tb.log"), "w") as handle:
        handle.write(text)
    if sim.returncode != 0 or "FATAL" in text.upper() or "ERROR" in text.upper():
        raise MeasureError(f"vvp model_cmp_tb: exit {sim.returncode}: {text.strip()[-800:]}")

    p, gain, phase = compression(read_table(comp_file, ["p_dbm", "a_re", "a_im", "b_re", "b_im"]))
    point, compressed, gain_ss = p1db.p1db(p, gain)
    with open(os.path.join(folder, "model_comp.txt"), "w") as handle:
        handle.write(f"# lira_model at {corner}, both stacks off, S21 against the available power at RFIN\n")
        handle.write("p_dbm gain_db phase_deg\n")
        for row in zip(p, gain, phase):
            handle.write(f"{row[0]:.1f} {row[1]:.6f} {row[2]:.6f}\n")
    figures = {"p1db_dbm": point, "p1db_compressed": compressed, "gain_ss_db": gain_ss, "gain_top_db": float(gain[-1])}
    edge, complete = edge_of_envelope(read_table(edge_file, ["t_s", "re", "im"]))
    if not complete:
        raise MeasureError(f"the model's edges did not all finish in their chips (edge_ns at least {edge['edge_ns']:.4g})")
    figures.update({k: edge[k] for k in ("edge_ns", "edge_rise_ns", "edge_fall_ns", "chip_errors", "settled_amp_v")})
    figures["edge_on_ns"] = float(keys["edge_on_s"][0]) * 1e9
    figures["edge_off_ns"] = float(keys["edge_off_s"][0]) * 1e9
    return figures


if __name__ == "__main__":
    sys.exit(wrdata.run(main))
