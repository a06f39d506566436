"""Write docs/model-vs-circuit.md: the model's compression curve and edge against the whole circuit's.

For each corner it reads three run folders: model_cmp's (the model in Icarus, its parameters from
block runs at that corner; model_comp.txt, model_cmp_edge.txt, lira_model.par), p1db's (p1db.txt:
the whole circuit's stepped-power run) and modulate's (modulate_1.txt, modulate_2.txt: the whole
circuit's 16-chip code). Every figure is measured here from those files by the benches' own
functions (tools/p1db.py, tools/modulate.py, tools/model_cmp.py); nothing is typed in.

    python3 tools/model_vs_circuit.py --corner NAME MODEL_DIR P1DB_DIR MODULATE_DIR [--corner ...]
                                      --command "..." [--command ...] --out docs/model-vs-circuit.md
"""

import argparse
import os
import sys

import numpy as np

import model_cmp
import modulate
import p1db
from pn127 import commit
import wrdata
from wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F0 = 1e9
PLAN = np.arange(0, 23)  # p1db's plan: 0 to 22 dBm in 1 dB steps of 10 periods, the last 5 read
NCYC, NWIN = 10, 5
CODE, T_START, MIN_AMP, RATE = "0001001101011110", 20e-9, 0.25, 100e6


def circuit_compression(path):
    """(gain_db, phase_deg) per step of p1db.txt: S21 = one-bin v(rfout) over the incident wave (the
    source's sin of open-circuit amplitude 2 sqrt(2 * 50 * P), so incident sqrt(2 * 50 * P) at -90 deg)."""
    data = wrdata.read(path)
    time = data.expect_scale("time")
    out = data.real("v(rfout)")
    gains, phases = [], []
    for k, p in enumerate(PLAN):
        start = ((k + 1) * NCYC - NWIN) / F0
        b = p1db.bin_amplitude(time, out, F0, start, NWIN, data.path)
        a = np.sqrt(2 * 50 * 1e-3 * 10 ** (p / 10)) * -1j
        gains.append(20 * np.log10(abs(b / a)))
        phases.append(np.degrees(np.angle(b / a)))
    return np.array(gains), np.unwrap(np.radians(phases)) * 180 / np.pi


def model_compression(path):
    try:
        lines = [line for line in open(path).read().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    if not lines or lines[0].split() != ["p_dbm", "gain_db", "phase_deg"]:
        raise MeasureError(f"{path}: no header 'p_dbm gain_db phase_deg'")
    try:
        data = np.array([[float(w) for w in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a line is not numbers") from None
    if data.ndim != 2 or data.shape[1] != 3 or not np.array_equal(data[:, 0], PLAN):
        raise MeasureError(f"{path}: not the plan's steps, 0 to 22 dBm in 1 dB")
    return data[:, 1], np.unwrap(np.radians(data[:, 2])) * 180 / np.pi


def delays(result, pin_offset):
    """(worst on delay, worst off delay) in ns: each edge's pin change (the chip boundary plus
    pin_offset, the drive's 50% point) to the projection's 0 crossing (tools/model_ls.py's half_crossing)."""
    import model_ls
    found = {"rise": [], "fall": []}
    for k, kind, _, _ in result.edges:
        pin = T_START + k / RATE + pin_offset
        s = result.projection if kind == "rise" else -result.projection
        inside = result.time <= T_START + (k + 1) / RATE
        t50 = model_ls.half_crossing(result.time[inside], s[inside], T_START + (k - 1 + modulate.SETTLED) / RATE)
        if t50 is None:
            raise MeasureError(f"the {kind} edge at chip {k} has no 50% point in its chip")
        found[kind].append((t50 - pin) * 1e9)
    return max(found["rise"]), max(found["fall"])


def model_edges(folder):
    import model
    data = model_cmp.read_table(os.path.join(folder, "model_cmp_edge.txt"), ["t_s", "re", "im"])
    edge, complete = model_cmp.edge_of_envelope(data)
    if not complete:
        raise MeasureError(f"{folder}: the model's edges did not all finish in their chips")
    t = data[:, 0]
    v = np.real((data[:, 1] + 1j * data[:, 2]) * np.exp(2j * np.pi * F0 * t))
    edge["delay_on_ns"], edge["delay_off_ns"] = delays(modulate.analyse(t, v, t, -v, CODE, T_START, MIN_AMP, RATE, F0),
                                                       0.0)  # the bench's ON changes at the boundary
    keys = model.read_params(os.path.join(folder, "lira_model.par"))
    return edge, {k: float(keys[k][0]) * 1e9 for k in ("edge_on_s", "edge_off_s", "delay_on_s", "delay_off_s")}


def circuit_edges(folder):
    one, two = os.path.join(folder, "modulate_1.txt"), os.path.join(folder, "modulate_2.txt")
    edge = modulate.measure(one, two, CODE, T_START, MIN_AMP, RATE)
    a, b = wrdata.read(one), wrdata.read(two)
    result = modulate.analyse(a.expect_scale("time"), a.real("v(rfout)"), b.expect_scale("time"), b.real("v(rfout)"),
                              CODE, T_START, MIN_AMP, RATE, F0)
    edge["delay_on_ns"], edge["delay_off_ns"] = delays(result, 0.05e-9)  # modulate's 0.1 ns ramps
    return edge


def corner_figures(name, model_dir, p1db_dir, modulate_dir):
    mg, mph = model_compression(os.path.join(model_dir, "model_comp.txt"))
    cg, cph = circuit_compression(os.path.join(p1db_dir, "p1db.txt"))
    m_p1, m_c, m_ss = p1db.p1db(PLAN, mg)
    c_p1, c_c, c_ss = p1db.p1db(PLAN, cg)
    m_edge, m_par = model_edges(model_dir)
    c_edge = circuit_edges(modulate_dir)
    return {"name": name, "mg": mg, "cg": cg, "mph": mph - mph[:2].mean(), "cph": cph - cph[:2].mean(),
            "m_p1": (m_p1, m_c), "c_p1": (c_p1, c_c), "m_ss": m_ss, "c_ss": c_ss,
            "m_edge": m_edge, "m_par": m_par, "c_edge": c_edge, "dirs": (model_dir, p1db_dir, modulate_dir)}


def p1db_text(value):
    point, compressed = value
    return f"{point:.2f}" if compressed else f"above {point:.0f} (not compressed)"


def edge_text(figures, key):
    if key in figures:
        return f"{figures[key]:.3f}"
    if f"{key}_at_least" in figures:
        return f"at least {figures[key + '_at_least']:.3f} (unfinished)"
    return "not measured"


def render(corners, commands):
    out = ["Generated by tools/model_vs_circuit.py (make model-vs-circuit) from the runs named below; do not edit.",
           "", "# The model against the circuit: compression and edge", "",
           f"Runs, made by make model-vs-circuit in one go with the table, at commit {commit()}:", ""]
    out += [f"    {c}" for c in commands]
    out += ["", "Where each figure comes from:", "",
            "- model: lira_model (model/lira_model.sv) in Icarus (benches/model_cmp_tb.sv), its parameters "
            "from block runs at that corner alone: tools/model.py's small-signal block runs and tools/model_ls.py's "
            "large-signal runs of side A of lira_core (compression, edges); never from the whole circuit.",
            "- circuit: the whole lira_core on its board (benches/p1db.sp, benches/modulate.sp), the cells' "
            "schematics with the drawn stack extracted with capacitance only (build/layout/lira_stack_units.spice).",
            "- Each side measured by the same functions: the gain per step and P1dB by tools/p1db.py (S21 against "
            "the available power at RFIN, both stacks off, 0 to 22 dBm in 1 dB steps of 10 periods, the last 5 "
            "read); the edge by tools/modulate.py (16-chip code at 100 Mchip/s, 10 dBm, half-difference of the "
            "carrier and the inverted carrier, one-period average, projection, worst 10-90%). The model's carrier "
            "is rebuilt from its envelope every 10 ps; it has no carrier-independent part.",
            "- The model's edge parameters (edge_on, edge_off: its raised cosine's 10-90% time) are tools/model_ls.py's "
            "readings of one side's reflected wave by modulate's method, which has the one-period average in it; "
            "read again by modulate's method, the model's edge carries that average twice.",
            "- AM-PM: the phase of S21 at the step against the mean of the first two steps.",
            "", "Mismatches are recorded as measured, not tuned away.", ""]
    out += ["## Summary", "",
            "| figure | " + " | ".join(f"model {c['name']} | circuit {c['name']} | model - circuit" for c in corners) + " |",
            "|---|" + "---:|---:|---:|" * len(corners)]

    def row(label, fm, fc, diff=True, fmt="{:.3f}"):
        cells = []
        for c in corners:
            m, r = fm(c), fc(c)
            d = fmt.format(m - r) if diff and isinstance(m, float) and isinstance(r, float) else ""
            cells += [m if isinstance(m, str) else fmt.format(m), r if isinstance(r, str) else fmt.format(r), d]
        out.append(f"| {label} | " + " | ".join(cells) + " |")

    row("input P1dB, dBm", lambda c: p1db_text(c["m_p1"]) if not c["m_p1"][1] else float(c["m_p1"][0]),
        lambda c: p1db_text(c["c_p1"]) if not c["c_p1"][1] else float(c["c_p1"][0]), fmt="{:.2f}")
    row("small-signal S21, dB (first two steps)", lambda c: float(c["m_ss"]), lambda c: float(c["c_ss"]))
    row("S21 at 22 dBm, dB", lambda c: float(c["mg"][-1]), lambda c: float(c["cg"][-1]))
    row("AM-PM at 22 dBm, deg", lambda c: float(c["mph"][-1]), lambda c: float(c["cph"][-1]), fmt="{:.2f}")
    for key, label in (("edge_ns", "edge_ns, worst 10-90%, ns"), ("edge_rise_ns", "on edges (rise), worst, ns"),
                       ("edge_fall_ns", "off edges (fall), worst, ns")):
        row(label, lambda c, k=key: float(c["m_edge"][k]),
            lambda c, k=key: float(c["c_edge"][k]) if k in c["c_edge"] else edge_text(c["c_edge"], k))
    row("on delay, ON's change to the 50% point at RFOUT, worst, ns", lambda c: float(c["m_edge"]["delay_on_ns"]),
        lambda c: float(c["c_edge"]["delay_on_ns"]))
    row("off delay, likewise, ns", lambda c: float(c["m_edge"]["delay_off_ns"]),
        lambda c: float(c["c_edge"]["delay_off_ns"]))
    row("chips read wrong", lambda c: float(c["m_edge"]["chip_errors"]), lambda c: float(c["c_edge"]["chip_errors"]),
        fmt="{:.0f}")
    out += ["", "The model's large-signal parameters (from tools/model_ls.py's block runs at each corner: one side's "
            "reflected wave at its hybrid port, so its delays leave out the hybrid's):", "",
            "| corner | edge_on, ns | edge_off, ns | delay_on, ns | delay_off, ns |", "|---|---:|---:|---:|---:|"]
    for c in corners:
        p = c["m_par"]
        out.append(f"| {c['name']} | {p['edge_on_s']:.3f} | {p['edge_off_s']:.3f} | {p['delay_on_s']:.3f} | "
                   f"{p['delay_off_s']:.3f} |")
    out += ["", "## Compression curve: S21 (dB) against the available power at RFIN, stacks off", "",
            "| P, dBm | " + " | ".join(f"model {c['name']} | circuit {c['name']} | difference" for c in corners) + " |",
            "|---:|" + "---:|---:|---:|" * len(corners)]
    for k, p in enumerate(PLAN):
        cells = []
        for c in corners:
            cells += [f"{c['mg'][k]:.3f}", f"{c['cg'][k]:.3f}", f"{c['mg'][k] - c['cg'][k]:+.3f}"]
        out.append(f"| {p} | " + " | ".join(cells) + " |")
    out += ["", "## AM-PM: the phase of S21 (deg) against the first two steps", "",
            "| P, dBm | " + " | ".join(f"model {c['name']} | circuit {c['name']}" for c in corners) + " |",
            "|---:|" + "---:|---:|" * len(corners)]
    for k, p in enumerate(PLAN):
        cells = []
        for c in corners:
            cells += [f"{c['mph'][k]:.2f}", f"{c['cph'][k]:.2f}"]
        out.append(f"| {p} | " + " | ".join(cells) + " |")
    out += ["", "Run folders read: " + "; ".join(f"{c['name']}: " + ", ".join(os.path.relpath(d, ROOT) for d in c["dirs"])
                                                  for c in corners), ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", nargs=4, action="append", required=True,
                        metavar=("NAME", "MODEL_DIR", "P1DB_DIR", "MODULATE_DIR"))
    parser.add_argument("--command", action="append", required=True, help="a command that made the runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    corners = [corner_figures(*c) for c in args.corner]
    text = render(corners, args.command)
    with open(args.out, "w") as handle:
        handle.write(text)
    return {f"{c['name']}_edge_model_ns": float(c["m_edge"]["edge_ns"]) for c in corners}


if __name__ == "__main__":
    sys.exit(wrdata.run(main))
