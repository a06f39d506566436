"""Stability of lira_drv's two off-level tap regulators: the loop gain of each, broken at its OTA's input gate.

The signoff command bench "servo" (signoff/lira.toml) runs this at each corner, in $SIGNOFF_DIR, with
the kit's corner in $SIGNOFF_HEADER and the cells (lira_drv's schematic, lira_stack's netlist) in
$SIGNOFF_NETLIST:

    python3 tools/servo.py [--rate 200e6]

1. Splice. lira_drv is copied out of $SIGNOFF_NETLIST as lira_drv_servo, with six more ports: for
   each tap k (1, 2) the filtered tap Fk, the OTA input gate Gk (the one MOS whose gate was Fk now
   has Gk) and the tap Tk (the drain of the one NMOS whose gate is the servo node Sk). Each of these
   matches must find exactly one line, or the command fails: the product carries no probe, and a
   lira_drv changed so that a loop can't be found is reported, never measured half.
2. Returned charge. A transient of the driver with its stack, IN alternating at the chip rate (continuous
   alternating chips, the most off-edges a code has), both loops closed: the charge that gates 1 and
   2 return into T1 and T2 in each off half-period (the current from the stack's gate ports into the
   driver between an off-edge and the next on-edge), over the last periods. Its mean current,
   Q * rate / 2, is the tap's load between edges.
3. Loop gain. Each loop is broken at Gk by Middlebrook's double injection (Tian's form): a 0 V source
   Vik from Fk to Gk and a current source Iik into Gk, both 0 at DC (the loop is closed at its
   operating point) and each given 1 in an .ac run of its own:
       Tv = -v(Fk) / v(Gk)                        (voltage injected)
       Ti = i(Vik) / (Iinj - i(Vik))              (current injected; i(Vik) flows from Gk to Fk)
       T  = (Tv Ti - 1) / (Tv + Ti + 2)
   T is exact for any loading at the break. The stack is held off (IN low), and the tap carries either
   no returned current (no edges) or the mean current of step 2, as a DC source into Tk.
4. Margins of T (negative feedback: T's phase near 0 at the lowest frequency, |T| > 1 there): the
   phase margin 180 + arg T at each |T| = 1 crossing, the least of them; the gain margin -|T| in dB
   at each -180 deg crossing of the phase.

Figures: pm_deg (the least phase margin of both loops and both loads), gm_db and ugf_mhz of that
case; per case pm_tK_idle_deg, pm_tK_edges_deg, ugf_tK_*_mhz; the returned charge q_tK_pc and current
i_tK_ma. A line without a figure names the worst case. Any simulation that fails, a splice that does
not match exactly once, a tap out of regulation at its operating point or a loop with no crossing
makes the command exit 2.
"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

import wrdata
from wrdata import MeasureError

SUBCKT = "lira_drv"
COPY = "lira_drv_servo"
PORTS = "IN INB GR1 GR2 GR3 GG1 GG2 GG3 VDDH VSS".split()
LOOPS = (1, 2)
MOS = re.compile(r"^sg13_(hv|lv)_(n|p)mos$", re.IGNORECASE)
# ngspice's log lines that void a run
FAILED = re.compile(r"^\s*(error|.*\berror:|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix"
                    r"|.*doanalyses|.*no such vector|.*cannot find|.*unknown subckt)", re.IGNORECASE)


# ---------------------------------------------------------------- 1. the splice

def logical_lines(text):
    """The netlist's lines with '+' continuations joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def find_block(lines, name):
    """(first, last) line index of the one '.subckt NAME' ... '.ends' block."""
    starts = [i for i, line in enumerate(lines)
              if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name]
    if len(starts) != 1:
        raise MeasureError(f"splice: {len(starts)} '.subckt {name}' lines in the netlist, need exactly one")
    first = starts[0]
    for last in range(first + 1, len(lines)):
        words = lines[last].split()
        if words and words[0].lower() == ".subckt":
            raise MeasureError(f"splice: '.subckt {name}' has a nested .subckt before its .ends")
        if words and words[0].lower() == ".ends":
            return first, last
    raise MeasureError(f"splice: '.subckt {name}' has no .ends")


def _mos(words):
    """(drain, gate, source, bulk, model) of a MOS instance line, or None."""
    if len(words) >= 6 and words[0][0].lower() in "xm" and MOS.match(words[5]):
        return words[1:6]
    return None


def _only(matches, what):
    if len(matches) != 1:
        raise MeasureError(f"splice: {len(matches)} lines {what}, need exactly one")
    return matches[0]


def splice(text):
    """lira_drv copied out of a netlist as lira_drv_servo, each loop opened at its OTA's input gate.

    Returns the copy's text. Raises MeasureError unless the header, each gate and each shunt
    match exactly one line."""
    lines = logical_lines(text)
    first, last = find_block(lines, SUBCKT)
    block = lines[first:last + 1]

    head = block[0].split()
    given = [w for w in head[2:] if "=" not in w]
    params = [w for w in head[2:] if "=" in w]
    if [p.upper() for p in given] != PORTS:
        raise MeasureError(f"splice: .subckt {SUBCKT} has ports {' '.join(given)}, expected {' '.join(PORTS)}")
    added = []
    for k in LOOPS:
        # the OTA's input device: the one MOS whose gate is the filtered tap Fk
        gates = [i for i, line in enumerate(block) if (m := _mos(line.split())) and m[1].upper() == f"F{k}"]
        i = _only(gates, f"with a MOS gate on F{k} (the OTA's input)")
        words = block[i].split()
        if not words[5].lower().endswith("pmos"):
            raise MeasureError(f"splice: the device on F{k} ({words[0]}) is not the PMOS pair's input")
        words[2] = f"G{k}"
        block[i] = " ".join(words) + f"   $ servo probe: gate opened from F{k}"
        # the shunt: the one NMOS with its gate on Sk; its drain is the tap
        shunts = [m for line in block if (m := _mos(line.split())) and m[1].upper() == f"S{k}"
                  and m[4].lower().endswith("nmos")]
        shunt = _only(shunts, f"with an NMOS gate on S{k} (the shunt)")
        if shunt[0].upper() != f"T{k}":
            raise MeasureError(f"splice: the shunt on S{k} drains {shunt[0]}, not T{k}")
        added += [f"F{k}", f"G{k}", f"T{k}"]
    block[0] = " ".join([".subckt", COPY] + given + added + params)
    block[-1] = f".ends {COPY}"
    return "\n".join([f"* {SUBCKT} copied by tools/servo.py, each loop opened at its OTA's input gate "
                      f"(a bench's copy, never the product)"] + block) + "\n"


# ---------------------------------------------------------------- 3, 4: the loop gain and its margins

def middlebrook(tv, ti):
    """Loop gain from the voltage- and current-injection ratios (Middlebrook's double injection)."""
    tv, ti = np.asarray(tv, complex), np.asarray(ti, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def voltage_ratio(v_from, v_gate):
    """Tv of the voltage-injected run: -v(Fk) / v(Gk)."""
    v_gate = np.asarray(v_gate, complex)
    if np.any(v_gate == 0):
        raise MeasureError("voltage injection: v(Gk) is zero: the probe reached nothing")
    return -np.asarray(v_from, complex) / v_gate


def current_ratio(i_probe, i_inj=1.0):
    """Ti of the current-injected run: i_probe = i(Vik), flowing from Gk through Vik into Fk (the
    return side's share, reversed); the rest of i_inj goes into the gate side."""
    i_probe = np.asarray(i_probe, complex)
    if np.any(i_inj - i_probe == 0):
        raise MeasureError("current injection: nothing flows into the gate side")
    return i_probe / (i_inj - i_probe)


def margins(freq, t):
    """Phase margin, its crossover and the gain margin of a negative-feedback loop gain T(f).

    Returns dict pm_deg (the least over the |T| = 1 crossings), ugf_hz (of that crossing),
    gm_db (the least over the -180 deg crossings, None when the phase never gets there in the
    sweep), gm_hz, and top_db (-|T| in dB at the sweep's top)."""
    freq = np.asarray(freq, float)
    t = np.asarray(t, complex)
    if len(freq) < 3 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("loop gain: the sweep needs at least 3 rising positive frequencies")
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise MeasureError("loop gain: not finite or zero somewhere in the sweep")
    mag = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain: phase {phase[0]:.1f} deg at {freq[0]:g} Hz, not near 0: not a "
                           f"negative-feedback loop (or the probe's sign is wrong)")
    if mag[0] <= 0:
        raise MeasureError(f"loop gain: |T| = {mag[0]:.1f} dB at {freq[0]:g} Hz: no loop gain to regulate")
    lf = np.log(freq)

    def cross(y, level):
        out = []
        for i in np.nonzero(np.diff(np.sign(y - level)) != 0)[0]:
            a = (level - y[i]) / (y[i + 1] - y[i])
            out.append((i, a, math.exp(lf[i] + a * (lf[i + 1] - lf[i]))))
        return out

    unity = [(180 + phase[i] + a * (phase[i + 1] - phase[i]), f) for i, a, f in cross(mag, 0.0)]
    if not unity:
        raise MeasureError(f"loop gain: |T| never falls to 1 up to {freq[-1]:g} Hz")
    pm, ugf = min(unity)
    gains = [(-(mag[i] + a * (mag[i + 1] - mag[i])), f) for i, a, f in cross(phase, -180.0)]
    gm, gm_hz = min(gains) if gains else (None, None)
    return {"pm_deg": pm, "ugf_hz": ugf, "gm_db": gm, "gm_hz": gm_hz, "top_db": -mag[-1]}


def worst(cases):
    """The case of least phase margin: cases is a dict name -> margins()."""
    if not cases:
        raise MeasureError("no loop measured")
    return min(cases.items(), key=lambda item: item[1]["pm_deg"])


# ---------------------------------------------------------------- 2: the returned charge

def off_half_charge(time, current, edges, half):
    """Charge leaving the stack's gate ports (current > 0 into the stack) in each off half-period:
    -integral of current over [edge, edge + half] for each off-edge time in edges."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    out = []
    for start in edges:
        stop = start + half
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"returned charge: window {start:g} to {stop:g} s outside the run "
                               f"({time[0]:g} to {time[-1]:g} s)")
        grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
        out.append(-np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(out)


def mean_over(time, value, start, stop):
    """The time average of value over [start, stop], which must lie within the run."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"mean: window {start:g} to {stop:g} s outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


# ---------------------------------------------------------------- the runs

OPSTATE = os.path.join("benches", "opstate.spice")
# the core's nets of driver A and stack A, as the bench's own nets
NETS = {"xc.gra1": ["gr1", "gr1d"], "xc.gra2": ["gr2", "gr2d"], "xc.gra3": ["gr3"],
        "xc.gga1": ["gg1", "gg1d"], "xc.gga2": ["gg2", "gg2d"], "xc.gga3": ["gg3"], "la": ["x"]}


def nodesets(text):
    """The bench's nodesets from the core's commanded state (benches/opstate.spice, stacks off):
    driver A's nodes as the copy's (its new ports Fk, Gk and Tk at the top), stack A's as Xs's."""
    out = [".param op_on=0"]
    for line in text.splitlines():
        m = re.match(r"^\.nodeset\s+v\(([^)]+)\)\s*=\s*(\{.*\})\s*$", line.strip(), re.IGNORECASE)
        if not m:
            continue
        node, value = m.group(1).lower(), m.group(2)
        names = []
        if node.startswith("xc.xdra."):
            inner = node[len("xc.xdra."):]
            if inner in ("f1", "f2", "t1", "t2"):
                names = [inner] + ([f"g{inner[1]}"] if inner[0] == "f" else [])
            else:
                names = [f"xd.{inner}"]
        elif node.startswith("xc.xsta."):
            names = [f"xs.{node[len('xc.xsta.'):]}"]
        elif node in NETS:
            names = NETS[node]
        out += [f".nodeset v({name})={value}" for name in names]
    need = ["t1", "t2", "f1", "f2", "xd.s1", "xd.s2", "gr1", "gg1"]
    missing = [n for n in need if not any(line.startswith(f".nodeset v({n})=") for line in out)]
    if missing:
        raise MeasureError(f"{OPSTATE}: no commanded state for {', '.join(missing)}")
    return out


def command_env():
    """(folder, header, netlist) of signoff's command bench: $SIGNOFF_DIR, $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST, made absolute; an error if one is missing."""
    try:
        names = [os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    except KeyError as error:
        raise MeasureError(f"needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST (signoff's command bench): "
                           f"no {error}") from None
    return tuple(os.path.abspath(name) for name in names)


def spiceinit(header):
    """ngspice's start-up lines for the kit that the corner header names (one thread, its OSDI models)."""
    libs = re.findall(r"^\.lib\s+(\S+)", header, re.MULTILINE)
    if not libs:
        raise MeasureError("the corner header names no model library")
    osdi = os.path.join(os.path.dirname(os.path.dirname(libs[0])), "osdi")
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    for name in models:
        if not os.path.isfile(os.path.join(osdi, name)):
            raise MeasureError(f"no {name} in {osdi}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
                     + [f"osdi {os.path.join(osdi, name)}" for name in models]) + "\n"


# ngspice's notes when Newton from the nodesets did not converge and it took a homotopy instead
SECOND_PATH = re.compile(r"^.*(gmin stepping|source stepping|gmin step|source step).*$", re.IGNORECASE | re.MULTILINE)


def one_path(log, name):
    """An operating point found by Newton from the nodesets alone: ngspice's gmin or source stepping
    is a second path, and a failure here."""
    found = SECOND_PATH.search(log)
    if found:
        raise MeasureError(f"{name}: the operating point took a second path ({found.group(0).strip()}): "
                           f"Newton from the commanded state did not converge")


def run_ngspice(folder, name, deck, outputs):
    """Run deck in folder as NAME.sp (log NAME.log); fail on a non-zero exit, an error line in the log,
    an operating point reached by gmin or source stepping, or a missing output."""
    for out in outputs:
        path = os.path.join(folder, out)
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, f"{name}.log")
    done = subprocess.run(["ngspice", "-b", "-o", log, f"{name}.sp"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = open(log, errors="replace").read() if os.path.exists(log) else ""
    bad = [line.strip() for line in (text + done.stdout + done.stderr).splitlines() if FAILED.match(line)]
    if done.returncode != 0 or bad:
        raise MeasureError(f"{name}.sp: ngspice {'exit ' + str(done.returncode) if done.returncode else ''} "
                           f"{'; '.join(bad[:3])} (see {log})")
    one_path(text, f"{name}.sp")
    for out in outputs:
        if not os.path.exists(os.path.join(folder, out)):
            raise MeasureError(f"{name}.sp wrote no {out} (see {log})")
    return text


def circuit(drive, i_ret=(0.0, 0.0)):
    """The driver copy with its stack off at X's bias, the probes and the returned currents."""
    lines = [
        "Vdh VDDH 0 {vdd}",
        *drive,
        "Xd IN INB gr1d gr2d gr3 gg1d gg2d gg3 VDDH 0 f1 g1 t1 f2 g2 t2 " + COPY,
        "* ammeters between the driver and the stack's gates 1 and 2",
        "Vr1 gr1d gr1 0", "Vg1 gg1d gg1 0", "Vr2 gr2d gr2 0", "Vg2 gg2d gg2 0",
        "Xs X 0 gr1 gr2 gr3 gg1 gg2 gg3 0 lira_stack",
        "* X held at VDDH as in the off state (blk_drv)",
        "Rx VDDH X 1k", "Cx X 0 2p",
    ]
    for k in LOOPS:
        lines += probe(k) + [f"Iret{k} 0 t{k} dc {i_ret[k - 1]:.6g}"]
    return lines


def probe(k, a=None, b=None):
    """Middlebrook's probe of loop k between a (the loop's return, Fk) and b (the gate, Gk), 0 at DC."""
    a, b = a or f"f{k}", b or f"g{k}"
    return [f"Vi{k} {b} {a} dc 0 ac 0", f"Ii{k} 0 {b} dc 0 ac 0"]


def ac_control(k, tag, sweep="dec 20 1 10g", a=None, b=None):
    """Control lines of loop k's two injected .ac runs, into TAG_K_v.txt and TAG_K_i.txt."""
    a, b = a or f"f{k}", b or f"g{k}"
    vecs = f"v({a}) v({b}) i(vi{k})"
    return [f"alter @vi{k}[acmag]=1", f"ac {sweep}", f"wrdata {tag}_{k}_v.txt {vecs}", f"alter @vi{k}[acmag]=0",
            f"alter @ii{k}[acmag]=1", f"ac {sweep}", f"wrdata {tag}_{k}_i.txt {vecs}", f"alter @ii{k}[acmag]=0"]


def read_loop(folder, tag, k, a=None, b=None):
    """(frequency, T) of loop k from the two runs that ac_control wrote."""
    a, b = a or f"f{k}", b or f"g{k}"
    dv = wrdata.read(os.path.join(folder, f"{tag}_{k}_v.txt"))
    di = wrdata.read(os.path.join(folder, f"{tag}_{k}_i.txt"))
    freq = dv.expect_scale("frequency")
    if len(di.expect_scale("frequency")) != len(freq) or np.any(di.scale != freq):
        raise MeasureError(f"{tag} loop {k}: the two injected runs have different sweeps")
    tv = voltage_ratio(dv.complex(f"v({a})"), dv.complex(f"v({b})"))
    ti = current_ratio(di.complex(f"i(vi{k})"))
    return freq, middlebrook(tv, ti)


def deck(title, files, lines, control):
    return "\n".join([title, *(f".include {f}" for f in files), *lines, ".control", "set wr_singlescale",
                      "set wr_vecnames", *control, ".endc", ".end"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rate", type=float, default=200e6, help="chip rate of the alternating chips (200e6)")
    parser.add_argument("--periods", type=int, default=80,
                        help="periods of the transient (80: at tt the charge per edge is then within 0.2%% of "
                             "its value after 100, as the servo brings the tap back onto its reference)")
    parser.add_argument("--last", type=int, default=5, help="periods averaged at its end (5)")
    args = parser.parse_args(argv)
    folder, header, netlist = command_env()
    if not 1 <= args.last < args.periods:
        raise MeasureError("--last must be at least 1 and under --periods")
    with open(header) as handle:
        init = spiceinit(handle.read())
    with open(netlist) as handle:
        copy = splice(handle.read())
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init)
    with open(os.path.join(folder, "servo_drv.spice"), "w") as handle:
        handle.write(copy)
    with open(OPSTATE) as handle:
        start = nodesets(handle.read())
    with open(os.path.join(folder, "servo_nodesets.spice"), "w") as handle:
        handle.write("\n".join(start) + "\n")
    files = [header, netlist, os.path.join(folder, "servo_drv.spice"), os.path.join(folder, "servo_nodesets.spice")]
    figures = {}

    # 2. the charge returned into each tap by continuous alternating chips
    chip = 1 / args.rate
    delay = 20e-9
    edge = 0.2e-9  # IN and INB as lira_ls gives them, rail to rail on VDDH
    tstop = delay + 2 * chip * args.periods + 1e-9
    drive = [f"Vin IN 0 PULSE(0 {{vdd}} {delay:g} {edge:g} {edge:g} {chip - edge:g} {2 * chip:g})",
             f"Vinb INB 0 PULSE({{vdd}} 0 {delay:g} {edge:g} {edge:g} {chip - edge:g} {2 * chip:g})"]
    lines = circuit(drive) + [".save i(vr1) i(vg1) i(vr2) i(vg2) v(t1) v(t2) v(xd.s1) v(xd.s2)"]
    run_ngspice(folder, "servo_tran", deck("servo: charge returned into the taps by alternating chips", files,
                                           lines, [f"tran 20p {tstop:g} 0 20p",
                                                   "wrdata servo_tran.txt i(vr1) i(vg1) i(vr2) i(vg2) v(t1) v(t2) v(xd.s1) v(xd.s2)"]),
                ["servo_tran.txt"])
    tr = wrdata.read(os.path.join(folder, "servo_tran.txt"))
    time = tr.expect_scale("time")
    offs = [delay + chip + 2 * chip * n for n in range(args.periods - args.last, args.periods)]
    i_ret = []
    for k in LOOPS:
        q = off_half_charge(time, tr.real(f"i(vr{k})") + tr.real(f"i(vg{k})"), offs, chip)
        if np.any(q <= 0):
            raise MeasureError(f"returned charge into T{k} not positive: {q}")
        figures[f"q_t{k}_pc"] = float(np.mean(q)) * 1e12
        i_ret.append(float(np.mean(q)) / (2 * chip))
        figures[f"i_t{k}_ma"] = i_ret[-1] * 1e3
    print(f"returned charge per off-edge, mean of the last {args.last} of {args.periods} periods at "
          f"{args.rate / 1e6:g} Mchip/s: T1 {figures['q_t1_pc']:.3g} pC, T2 {figures['q_t2_pc']:.3g} pC")
    # the regulators under that load: each servo node's mean over the same periods starts the loaded
    # case's operating point (the off state's nodesets have the shunts carrying no returned current)
    start_edges = []
    for line in start:
        for k in LOOPS:
            if line.startswith(f".nodeset v(xd.s{k})="):
                line = f".nodeset v(xd.s{k})={mean_over(time, tr.real(f'v(xd.s{k})'), offs[0] - chip, offs[-1] + chip):.6g}"
        start_edges.append(line)
    with open(os.path.join(folder, "servo_nodesets_edges.spice"), "w") as handle:
        handle.write("\n".join(start_edges) + "\n")

    # 3. each loop's gain at each load
    static = ["Vin IN 0 0", "Vinb INB 0 {vdd}"]
    cases = {}
    for load, currents in (("idle", (0.0, 0.0)), ("edges", tuple(i_ret))):
        control = ["op", "echo servo_op $&v(t1) $&v(xd.r1) $&v(t2) $&v(xd.r2) $&v(xd.s1) $&v(xd.s2)"]
        for k in LOOPS:
            control += ac_control(k, load)
        case_files = files if load == "idle" else files[:-1] + [os.path.join(folder, "servo_nodesets_edges.spice")]
        log = run_ngspice(folder, f"servo_{load}",
                          deck(f"servo: tap loops broken at the OTA input gates, {load}", case_files,
                               circuit(static, currents), control),
                          [f"{load}_{k}_{s}.txt" for k in LOOPS for s in "vi"])
        found = re.findall(r"^servo_op\s+(.*)$", log, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"servo_{load}.log: no operating point line")
        try:
            t1, r1, t2, r2, s1, s2 = (float(x) for x in found[0].split())
        except ValueError:
            raise MeasureError(f"servo_{load}.log: operating point line {found[0]!r} unread") from None
        print(f"operating point, {load}: T1 {t1:.4f} V (reference {r1:.4f}), T2 {t2:.4f} V (reference {r2:.4f}), "
              f"S1 {s1:.3f} V, S2 {s2:.3f} V")
        for k, (tap, ref) in enumerate(((t1, r1), (t2, r2)), 1):
            if abs(tap - ref) > 0.05:
                raise MeasureError(f"{load}: T{k} at {tap:.4f} V is {tap - ref:+.3f} V off its reference: "
                                   f"the loop is not in regulation at its operating point")
        for k in LOOPS:
            freq, t = read_loop(folder, load, k)
            m = margins(freq, t)
            cases[(k, load)] = m
            figures[f"pm_t{k}_{load}_deg"] = m["pm_deg"]
            figures[f"ugf_t{k}_{load}_mhz"] = m["ugf_hz"] / 1e6
            with open(os.path.join(folder, f"loop_t{k}_{load}.txt"), "w") as handle:
                handle.write("frequency mag_db phase_deg\n")
                for f, mag, ph in zip(freq, 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t)))):
                    handle.write(f"{f:.6e} {mag:.6e} {ph:.6e}\n")

    (k, load), m = worst(cases)
    figures["pm_deg"] = m["pm_deg"]
    figures["ugf_mhz"] = m["ugf_hz"] / 1e6
    what = "no edges" if load == "idle" else f"{i_ret[k - 1] * 1e3:.3g} mA returned ({args.rate / 1e6:g} Mchip/s)"
    if m["gm_db"] is not None:
        figures["gm_db"] = m["gm_db"]
        gm_text = f"gain margin at the -180 deg crossing, {m['gm_hz'] / 1e6:.4g} MHz"
    else:
        figures["gm_db"] = m["top_db"]
        gm_text = "the phase never reaches -180 deg up to 10 GHz: gm_db is -|T| at 10 GHz"
    print(f"least phase margin: loop T{k}, {what}; {gm_text}")
    return figures


if __name__ == "__main__":
    sys.exit(wrdata.run(main))
