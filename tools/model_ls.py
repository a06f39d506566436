"""The model's large-signal parameters from block runs of one side of lira_core: compression and edges.

The model (model/lira_model.sv) takes its off-state compression and its edges from two short
transients of side A of lira_core alone, never from the whole circuit it is held to:

1. The side. ip/lira_core.spice's side-A lines are copied into a subcircuit lira_side: the level
   shifters of ON_A, HIZ and TAP_A, lira_drv, lira_stack, lira_bias and lira_tap, Cc, and the pad and
   strap loads of RFA, LA, BA and of the four-wire pads. Each line must match exactly one line of
   lira_core (by its instance name) and none may touch a side-B port, or the command fails. The
   board's bond Lb (RF pad to the hybrid's port) and feed Lf (LA to BA) are benches/board.spice's
   board_ind with that file's lb and lf (tools/model.py's board_values). The port, the hybrid's end of Lb, is driven from a 50 ohm
   source; VDDH and VDDL are ideal sources, VSS is the ground (the model adds the chip's ground
   path, z_gnd, as its own impedance). The operating point starts from the commanded state, stacks off
   (benches/opstate.spice's nodesets of lira_core's side-A nodes, mapped to the same names: the
   side is instance Xc as lira_core is in the opstate bench), found by Newton from there alone
   (tools/servo.py's run_ngspice: gmin or source stepping fails the command), and checked against it.
2. Compression, stacks off. The incident wave at the port, a = v(src)/2, is stepped in available
   power at the port through COMP's plan, a step of NCYC carrier periods each (its top, 20 dBm, is a
   step above the 19 dBm that p1db's 22 dBm into RFIN gives at a hybrid port after its 3 dB split).
   The reflected wave is b = v(port) - a. Over the last NWIN periods of each step the one-bin DFT
   (tools/p1db.py's bin_amplitude) gives Gamma(A) = B / A, complex; comp_g = Gamma(A) / Gamma(A_0) at
   the smallest step, with A = 0 and g = 1 put in front: the model's table comp_a_v / comp_g.
3. Edges. A 1 GHz carrier of PORT_DBM available at the port (7 dBm: modulate's 10 dBm into RFIN
   after the hybrid's split), ON_A driven through 50 ohm by CODE at RATE with 0.1 ns edges, run
   twice with the carrier inverted. tools/modulate.py's analyse takes the half-difference of the
   reflected wave b and projects it on the line between the settled states (-1 off, +1 on); each
   edge's 10-90% time is its reading, and its delay is the pin's change (the ramp's 50% point) to
   the projection's 0 crossing. Each kind (on, off) takes the worse of its edges; an edge that did
   not finish is a failure. The reading is modulate's, with its one-period average in it (a step
   reads 0.8 of a period): the model's raised cosine takes it as its 10-90% time, so that its edge
   is the circuit's as modulate reads it (the first run at tt read 0.73 ns, under what a step reads,
   so no shorter edge can be recovered from the reading).

Figures: comp_g_top_db (|comp_g| at the top step, dB), comp_phase_top_deg, comp_1db_a_v (the incident
amplitude where |g| first falls 1 dB, or the top if it never does, with comp_1db_reached 0),
edge_on_ns, edge_off_ns, delay_on_ns, delay_off_ns, settled_amp_v. It writes the model's whole
parameter file at the corner, $SIGNOFF_DIR/lira_model.par: tools/model.py's small-signal block runs
(its functions) with these large-signal keys (parameter_file; tools/pn127.py and the model-vs-circuit
table use it).

The signoff command bench "model_ls" (signoff/lira.toml) runs it at any corner, in $SIGNOFF_DIR, with
the corner in $SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST; tools/pn127.py calls run() at tt.

    python3 tools/model_ls.py
"""

import argparse
import math
import os
import re
import sys

import numpy as np

import model
import modulate
import p1db
import servo
import wrdata
from wrdata import MeasureError

CORE = os.path.join("ip", "lira_core.spice")
BOARD = os.path.join("benches", "board.spice")
OPSTATE = os.path.join("benches", "opstate.spice")

# side A of lira_core, by instance name: level shifters, Cc, stack, driver, bias, tap, pad and strap loads
SIDE_A = ["XLonA", "XLhiz", "XLtpA", "XCcA", "XstA", "XdrA", "XbiA", "XtpA",
          "cw_pRFA", "cw_pLA", "cw_pBA", "cw_xA", "cw_pFO", "cw_pSP", "cw_pSN"]
SIDE_PORTS = ["RFA", "LA", "BA", "ON_A", "HIZ", "TAP_A", "FORCE", "SENSEP", "SENSEN", "VDDH", "VDDL", "VSS"]
SIDE_B = {"RFB", "LB", "BB", "ON_B", "TAP_B"}
# nodes whose operating point is checked against the commanded state (stacks off)
CHECKED = ["la", "ba", "xc.gga1", "xc.gga2", "xc.gga3", "xc.gra1", "xc.gra2", "xc.ona"]
CHECK_TOL = 0.05  # of vdd

F0 = 1e9
# available power at the port, dBm, a step each: small-signal, then 1 dB steps through the knee (the
# first run, 1 dB steps from -3 dBm at tt, moved |g| under 0.025 dB up to 14 dBm and 3.9 dB at 20)
COMP = {"plan": [-3.0, 3.0, 7.0, 10.0, 12.0, 13.0, 14.0, 15.0, 16.0, 17.0, 18.0, 19.0, 20.0], "ncyc": 10, "nwin": 5}
EDGE = {"port_dbm": 7.0, "code": "0011100", "rate": 100e6, "t_start": 10e-9, "ramp": 0.1e-9, "min_amp": 0.1}
ONSET = 2e-9  # the carrier rises over its first 2 ns (raised cosine), as modulate's


# ---------------------------------------------------------------- 1. the side

def _words(line):
    return line.split("$")[0].split(";")[0].split()


def side_subckt(core_text):
    """lira_side: lira_core's side-A lines as a subcircuit with SIDE_PORTS; raises unless each matches once."""
    lines = servo.logical_lines(core_text)
    first, last = servo.find_block(lines, "lira_core")
    block = lines[first:last + 1]
    head = _words(block[0])
    params = [w for w in head[2:] if "=" in w]
    picked = []
    for name in SIDE_A:
        found = [line for line in block[1:-1] if _words(line) and _words(line)[0].lower() == name.lower()]
        if len(found) != 1:
            raise MeasureError(f"{CORE}: {len(found)} lines of instance {name} in lira_core, need exactly one")
        nets = {w.upper() for w in _words(found[0])[1:] if "=" not in w}
        if nets & SIDE_B:
            raise MeasureError(f"{CORE}: {name} touches side B ({', '.join(sorted(nets & SIDE_B))})")
        picked.append(found[0].strip())
    return "\n".join([f"* side A of lira_core, copied by tools/model_ls.py (a bench's copy, never the product)",
                      " ".join([".subckt lira_side"] + SIDE_PORTS + params), *picked, ".ends lira_side"]) + "\n"


def side_nets(side_text):
    """Lower-case nets and instance names inside lira_side (for the nodesets' mapping)."""
    nets, insts = set(), set()
    for line in side_text.splitlines():
        words = _words(line)
        if not words or words[0].startswith((".", "*")):
            continue
        insts.add(words[0].lower())
        body = [w for w in words[1:] if "=" not in w]
        nets.update(w.lower() for w in (body[:-1] if words[0][0].lower() == "x" else body[:2]))
    return nets, insts


def nodesets(opstate_text, side_text):
    """The commanded state's nodesets for the nodes the side deck has: {node: expression}."""
    nets, insts = side_nets(side_text)
    top = {p.lower() for p in SIDE_PORTS}
    out = {}
    for node, expr in model.opstate_values(opstate_text).items():
        parts = node.split(".")
        keep = (len(parts) == 1 and node in top) or (
            parts[0] == "xc" and ((len(parts) == 2 and parts[1] in nets) or (len(parts) > 2 and parts[1] in insts)))
        if keep:
            out[node] = expr
    missing = [n for n in CHECKED if n not in out]
    if missing:
        raise MeasureError(f"{OPSTATE}: no commanded state for {', '.join(missing)}")
    return out


def evaluate(expr, vdd, vddl, op_on=0):
    """A nodeset's expression ({a*vdd+b*vddl+c+op_on*(...)}) at these supplies."""
    if not re.fullmatch(r"[0-9eE.+\-*/() a-z_]*", expr) or set(re.findall(r"[a-z_]+", expr)) - {"vdd", "vddl", "op_on", "e"}:
        raise MeasureError(f"{OPSTATE}: nodeset expression {expr!r} is not a supply share")
    return float(eval(expr, {"__builtins__": {}}, {"vdd": vdd, "vddl": vddl, "op_on": op_on}))


def check_op(found, expected, vdd):
    """Every checked node within CHECK_TOL * vdd of the commanded state, else MeasureError."""
    bad = [f"{n} {found[n]:.3f} V (commanded {expected[n]:.3f} V)" for n in expected
           if abs(found[n] - expected[n]) > CHECK_TOL * vdd]
    if bad:
        raise MeasureError("the operating point is not the commanded state (stacks off): " + "; ".join(bad))


# ---------------------------------------------------------------- 2. compression

def port_amplitude(dbm):
    """Incident wave's peak volts at a 50 ohm port for this available power."""
    return math.sqrt(2 * 50 * 10 ** (dbm / 10) * 1e-3)


def gammas(time, v_port, v_src, f0, t0, ncyc, nwin, count, path="data"):
    """(A, Gamma) per step: the one-bin incident a = v_src/2 and reflected b = v_port - a."""
    period = 1 / f0
    a_wave = np.asarray(v_src) / 2
    b_wave = np.asarray(v_port) - a_wave
    amps, gams = [], []
    for k in range(count):
        start = t0 + ((k + 1) * ncyc - nwin) * period
        a = p1db.bin_amplitude(time, a_wave, f0, start, nwin, path)
        b = p1db.bin_amplitude(time, b_wave, f0, start, nwin, path)
        if abs(a) == 0:
            raise MeasureError(f"{path}: no incident carrier in step {k}")
        amps.append(abs(a))
        gams.append(b / a)
    return np.array(amps), np.array(gams)


def compression_table(amps, gams):
    """(comp_a_v, comp_g): A = 0 and g = 1 first, then each step's Gamma over the smallest step's."""
    amps, gams = np.asarray(amps, float), np.asarray(gams, complex)
    if len(amps) < 3 or len(gams) != len(amps):
        raise MeasureError(f"{len(amps)} compression steps: at least 3 needed, one Gamma each")
    if np.any(np.diff(amps) <= 0) or amps[0] <= 0:
        raise MeasureError("the incident amplitude does not rise from step to step")
    if not np.all(np.isfinite(gams)) or gams[0] == 0:
        raise MeasureError("a step's Gamma is not finite, or the smallest step reflects nothing")
    return np.concatenate([[0.0], amps]), np.concatenate([[1.0 + 0j], gams / gams[0]])


def one_db_point(a_v, g):
    """(A where |g| first falls 1 dB, reached 0/1), interpolated in dB; the top if never."""
    mag = 20 * np.log10(np.abs(g))
    below = np.nonzero(mag <= -1.0)[0]
    if len(below) == 0:
        return float(a_v[-1]), 0
    k = int(below[0])
    frac = (mag[k - 1] + 1.0) / (mag[k - 1] - mag[k])
    return float(a_v[k - 1] + frac * (a_v[k] - a_v[k - 1])), 1


# ---------------------------------------------------------------- 3. edges

def half_crossing(times, s, after):
    """First time after `after` where s (rising from -1 to +1) crosses 0."""
    idx = np.nonzero((times[:-1] >= after) & (s[:-1] < 0) & (s[1:] >= 0))[0]
    if len(idx) == 0:
        return None
    j = idx[0]
    return times[j] + (0 - s[j]) / (s[j + 1] - s[j]) * (times[j + 1] - times[j])


def edges(time1, b1, time2, b2, code, t_start, rate, ramp, min_amp, f0=F0, paths=("run1", "run2")):
    """Each kind's worse edge: dict edge_on_s, edge_off_s, delay_on_s, delay_off_s, settled_amp_v.

    b1, b2: the reflected wave at the port in the run with the carrier and with it inverted. An
    incomplete edge, or one with no 50% crossing in its chip, is a MeasureError."""
    result = modulate.analyse(time1, b1, time2, b2, code, t_start, min_amp, rate, f0, paths)
    chips = [int(c) for c in code]
    chip = 1 / rate
    out = {"edge_on_s": [], "edge_off_s": [], "delay_on_s": [], "delay_off_s": []}
    for k, kind, ns, complete in result.edges:
        if not complete:
            raise MeasureError(f"the {'on' if kind == 'rise' else 'off'} edge at chip {k} did not finish in its chip")
        pin = t_start + k * chip + ramp / 2
        s = result.projection if kind == "rise" else -result.projection
        inside = result.time <= t_start + (k + 1) * chip
        t50 = half_crossing(result.time[inside], s[inside], t_start + (k - 1 + modulate.SETTLED) * chip)
        if t50 is None:
            raise MeasureError(f"the {'on' if kind == 'rise' else 'off'} edge at chip {k} has no 50% point in its chip")
        name = "on" if kind == "rise" else "off"
        out[f"edge_{name}_s"].append(ns * 1e-9)
        out[f"delay_{name}_s"].append(t50 - pin)
    if not out["edge_on_s"] or not out["edge_off_s"] or chips[0] != 0:
        raise MeasureError(f"code {code}: needs an on edge and an off edge, stacks off first")
    worst = {}
    for name in ("on", "off"):
        j = int(np.argmax(out[f"edge_{name}_s"]))
        worst[f"edge_{name}_s"] = out[f"edge_{name}_s"][j]
        worst[f"delay_{name}_s"] = max(out[f"delay_{name}_s"])
    worst["settled_amp_v"] = result.figures["settled_amp_v"]
    return worst


# ---------------------------------------------------------------- the runs

def deck(title, files, side, nodes, lb, lf, source, on_drive, control):
    lines = [title, *(f".include {f}" for f in files), side.rstrip(), ".param op_on=0",
             *(f".nodeset v({n})={{{e}}}" for n, e in sorted(nodes.items())),
             "* abstol as modulate's (nanoampere nodes in the taps and regulators)",
             ".options abstol=1e-10",
             source, "Rs src HA 50",
             f"Xba HA RFA board_ind l={lb}", f"Xfa LA BA board_ind l={lf}",
             "Vdh VDDH 0 {vdd}", "Vdl VDDL 0 {vddl}", "Vss VSS 0 0",
             on_drive, "Ronr onr ON_A 50", "Rhiz HIZ 0 50", "Rtpa TAP_A 0 50",
             "Rfo FORCE 0 10meg", "Rsp SENSEP 0 10meg", "Rsn SENSEN 0 10meg",
             "Xc RFA LA BA ON_A HIZ TAP_A FORCE SENSEP SENSEN VDDH VDDL VSS lira_side",
             ".save v(HA) v(src) " + " ".join(f"v({n})" for n in CHECKED),
             ".control", "set wr_singlescale", "set wr_vecnames",
             "op", "echo side_op " + " ".join(f"$&v({n})" for n in CHECKED),
             *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def onset(expr):
    return f"(time < {ONSET:g} ? 0.5*(1 - cos(3.14159265358979*time/{ONSET:g})) : 1)*{expr}"


def envelope(plan, step, rise=1e-12):
    """Venv: the source's open-circuit amplitude (twice the incident wave), a level per step of the plan."""
    points = []
    for k, dbm in enumerate(plan):
        level = 2 * port_amplitude(dbm)
        points += [f"{max(k * step, 0) + (rise if k else 0):.6g} {level:.6g}", f"{(k + 1) * step:.6g} {level:.6g}"]
    return "Venv env 0 PWL(" + " ".join(points) + ")"


def pin_pwl(code, rate, t_start, ramp, high="{vddl}"):
    """ON_A's drive: the code's chips from t_start, ramps of `ramp` at each change."""
    points = ["0 0"]
    level = 0
    for k, c in enumerate(code):
        c = int(c)
        if c != level:
            t = t_start + k / rate
            points += [f"{t:.6g} {high if level else 0}", f"{t + ramp:.6g} {high if c else 0}"]
            level = c
    return "Von onr 0 PWL(" + " ".join(points) + ")"


def read_op(log, vdd, vddl, nodes):
    found = re.findall(r"^side_op\s+(.*)$", log, re.MULTILINE)
    if not found:
        raise MeasureError("no operating point line in the run's log")
    try:
        values = [float(x) for x in found[0].split()]
    except ValueError:
        raise MeasureError(f"operating point line {found[0]!r} unread") from None
    if len(values) != len(CHECKED):
        raise MeasureError(f"operating point line {found[0]!r}: {len(values)} values, {len(CHECKED)} expected")
    check_op(dict(zip(CHECKED, values)), {n: evaluate(nodes[n], vdd, vddl) for n in CHECKED}, vdd)
    return dict(zip(CHECKED, values))


def run(folder, header, netlist, vdd, vddl, comp=None, edge=None):
    """Both block runs in folder; returns (figures, keys) with keys as the parameter file's."""
    comp = {**COMP, **(comp or {})}
    edge = {**EDGE, **(edge or {})}
    with open(header) as handle:
        init = servo.spiceinit(handle.read())
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init)
    with open(CORE) as handle:
        side = side_subckt(handle.read())
    with open(BOARD) as handle:
        lb, lf, _ = model.board_values(handle.read(), BOARD)
    with open(OPSTATE) as handle:
        nodes = nodesets(handle.read(), side)
    files = [header, netlist, os.path.abspath(BOARD)]
    hold_off = "Von onr 0 0"

    # compression: stepped available power at the port, stacks off
    plan = np.asarray(comp["plan"], float)
    if len(plan) < 3 or np.any(np.diff(plan) <= 0):
        raise MeasureError(f"compression plan {list(plan)}: at least 3 rising steps needed")
    period = 1 / F0
    step = comp["ncyc"] * period
    tstop = len(plan) * step
    text = deck("model_ls: side A off, stepped incident power at the port", files, side, nodes, lb, lf,
                envelope(plan, step) + "\nBrf src 0 V = " + onset(f"v(env)*sin(2*3.14159265358979*{F0:g}*time)"),
                hold_off,
                [f"tran 5p {tstop:g} 0 10p", "wrdata comp.txt v(HA) v(src)"])
    log = servo.run_ngspice(folder, "model_ls_comp", text, ["comp.txt"])
    read_op(log, vdd, vddl, nodes)
    data = wrdata.read(os.path.join(folder, "comp.txt"))
    time = data.expect_scale("time")
    amps, gams = gammas(time, data.real("v(ha)"), data.real("v(src)"), F0, 0.0, comp["ncyc"], comp["nwin"],
                        len(plan), data.path)
    expect = np.array([port_amplitude(p) for p in plan])
    if np.max(np.abs(amps / expect - 1)) > 0.01:
        raise MeasureError(f"{data.path}: the incident steps ({amps[0]:.4g} to {amps[-1]:.4g} V) are not the plan's "
                           f"({expect[0]:.4g} to {expect[-1]:.4g} V)")
    a_v, g = compression_table(amps, gams)
    with open(os.path.join(folder, "compression.txt"), "w") as handle:
        handle.write("port_dbm a_v gamma_re gamma_im g_db g_deg\n")
        for p, a, gm, gg in zip(plan, amps, gams, g[1:]):
            handle.write(f"{p:.2f} {a:.6e} {gm.real:.6e} {gm.imag:.6e} {20 * np.log10(abs(gg)):.6e} "
                         f"{np.degrees(np.angle(gg)):.6e}\n")
    a1db, reached = one_db_point(a_v, g)

    # edges: the code on ON_A, carrier and inverted carrier
    code = edge["code"]
    chip = 1 / edge["rate"]
    a_edge = port_amplitude(edge["port_dbm"])
    tstop = edge["t_start"] + len(code) * chip + 2e-9
    control = []
    for n, sign in ((1, 1), (2, -1)):
        control += [f"alterparam cph={sign}", "reset", f"tran 5p {tstop:g} 0 10p", f"wrdata edge_{n}.txt v(HA) v(src)"]
    text = deck("model_ls: side A, ON_A toggled on a carrier, run twice with the carrier inverted", files, side,
                nodes, lb, lf, f".param cph=1\nBrf src 0 V = " + onset(f"{2 * a_edge:.6g}*cph*sin(2*3.14159265358979*{F0:g}*time)"),
                pin_pwl(code, edge["rate"], edge["t_start"], edge["ramp"]), control)
    log = servo.run_ngspice(folder, "model_ls_edge", text, ["edge_1.txt", "edge_2.txt"])
    read_op(log, vdd, vddl, nodes)
    runs = []
    for n in (1, 2):
        d = wrdata.read(os.path.join(folder, f"edge_{n}.txt"))
        t = d.expect_scale("time")
        runs.append((t, d.real("v(ha)") - d.real("v(src)") / 2, d.path))
    e = edges(runs[0][0], runs[0][1], runs[1][0], runs[1][1], code, edge["t_start"], edge["rate"], edge["ramp"],
              edge["min_amp"], F0, (runs[0][2], runs[1][2]))
    edge_on, edge_off = e["edge_on_s"], e["edge_off_s"]

    keys = {"comp_a_v": a_v, "comp_g": g, "edge_on_s": edge_on, "edge_off_s": edge_off,
            "delay_on_s": e["delay_on_s"], "delay_off_s": e["delay_off_s"]}
    figures = {
        "comp_g_top_db": float(20 * np.log10(abs(g[-1]))),
        "comp_phase_top_deg": float(np.degrees(np.angle(g[-1]))),
        "comp_1db_a_v": a1db, "comp_1db_reached": reached,
        "edge_on_ns": edge_on * 1e9, "edge_off_ns": edge_off * 1e9,
        "delay_on_ns": e["delay_on_s"] * 1e9, "delay_off_ns": e["delay_off_s"] * 1e9,
        "settled_amp_v": e["settled_amp_v"],
    }
    return figures, keys


def signoff_env():
    folder, header, netlist = servo.command_env()
    try:
        vdd, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    except KeyError as error:
        raise MeasureError(f"needs SIGNOFF_VDD and SIGNOFF_VDDL (signoff's command bench): no {error}") from None
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_VDD or SIGNOFF_VDDL is not a number: {error}") from None
    return folder, header, netlist, vdd, vddl, corner


def parameter_file(folder, header, netlist, vdd, vddl, corner, generator="tools/model_ls.py (tools/model.py's "
                                                                            "and its own block runs)"):
    """$folder/lira_model.par at the corner: tools/model.py's small-signal block runs (its functions) and
    the large-signal ones above. Returns (path, large-signal figures, keys)."""
    folder, header, netlist = (os.path.abspath(p) for p in (folder, header, netlist))
    keys = model.small_signal_keys(folder, header, netlist)
    figures, large = run(folder, header, netlist, vdd, vddl)
    keys.update({k: np.atleast_1d(v) for k, v in large.items()})
    path = model.write_params(os.path.join(folder, "lira_model.par"), keys, corner, generator)
    return path, figures, keys


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    folder, header, netlist, vdd, vddl, corner = signoff_env()
    path, figures, keys = parameter_file(folder, header, netlist, vdd, vddl, corner)
    print(f"parameter file: {path}")
    return figures


if __name__ == "__main__":
    sys.exit(wrdata.run(main))
