"""The model bench: lira_model's parameters from block runs at the corner, the model against the transistors.

The signoff command bench "model" (signoff/lira.toml) runs this at each corner, in $SIGNOFF_DIR, with
the kit's corner in $SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST:

    python3 tools/model.py

1. Block runs, small-signal only (design review P7), one deck (model_blocks.sp), .ac 0.8 to 1.2 GHz in
   81 points, each block driven by a 1 A AC current (Z = v) or a 1 V AC source (Z = -1 / i):
   - one stack with its driver and level shifter (ON) and the tap at X, as benches/blk_stack.sp wires
     them, X held at its DC (VDDH off, 0 V on) through an ideal choke: z_x_off, z_x_on, z_x_off_tap,
     z_x_on_tap (tap enabled; FORCE, SENSEP, SENSEN open, held through 10 Mohm, with their pad loads);
   - lira_bias, its inputs at VDDH level through 50 ohm as blk_bias drives them: Z(B) driven high
     (z_b_off), driven low (z_b_on), open (HIZ and TAP) with B held at VDDH (z_b_open_off) and at 0 V
     (z_b_open_on) through an ideal choke;
   - the passives as lira_core and the board have them: Cc and the pad loads from ip/lira_core.spice's
     side-A lines (XCcA; cw_pRFA; cw_pLA with cw_xA; cw_pBA; the tester pads cw_pFO, cw_pSP, cw_pSN in
     the stack runs), Lb and Lf from benches/board.spice's `.subckt board` line, each element
     instantiated from the line it matches (exactly one, or the command fails);
   - the chip's ground to the board's (z_gnd, common to both sides): the ground bond (board Xgnd) beside
     the VDDH bond (Xvh) through lira_core's XCdh and the VDDL bond (Xvl) through XCdl. The ground bond
     alone left the on state's loss 0.12 dB under the transistors' at ss_cold and ss_hot: VDDL's 20 pF
     with its 1 nH bond resonates near 1.1 GHz and carries part of the ground current;
   - board_hybrid alone, its four ports at 50 ohm: S_ij = v(port i) when port j is driven by a 2 V
     source through 50 ohm (1 V incident), less the incident wave at i = j.
   Every operating point starts from the commanded state (the stack's and driver's nodes from
   benches/opstate.spice, the enabled tap's and lira_bias's driven or open state from their logic), is
   found by Newton from there alone (gmin or source stepping fails the command) and is checked
   against the command.
2. The parameter file $SIGNOFF_DIR/lira_model.par, the large-signal keys at count 0.
3. The model in Icarus (benches/model_tb.sv): S21 at 21 frequencies, 0.9 to 1.1 GHz, each state held.
4. The whole circuit: benches/sparam.sp itself (its includes made absolute, the header and netlist
   added), measured by tools/sparam.py's functions.

Figures: il_err_db (the worse state's |IL_model - IL_transistors| at 1 GHz), il_off_db, il_on_db,
phase_err_deg (the model's), il_off_tr_db, il_on_tr_db, phase_err_tr_deg (the transistors'),
il_off_err_db, il_on_err_db. Any run that fails (an ngspice error line, an operating point off its
command, a missing output, Icarus' compile or run error, a $fatal) makes the command exit 2.
"""

import os
import re
import subprocess
import sys

import numpy as np

import opstate
import sparam
import wrdata
from servo import SECOND_PATH, command_env, logical_lines, one_path, run_ngspice, spiceinit  # noqa: F401 (one path: servo.run_ngspice checks it too)
from wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = os.path.join(ROOT, "ip", "lira_core.spice")
BOARD = os.path.join(ROOT, "benches", "board.spice")
OPSTATE = os.path.join(ROOT, "benches", "opstate.spice")
SPARAM = os.path.join(ROOT, "benches", "sparam.sp")
MODEL = os.path.join(ROOT, "model", "lira_model.sv")
TB = os.path.join(ROOT, "benches", "model_tb.sv")

SWEEP = (0.8e9, 1.2e9, 81)            # the .ac grid of the parameters, as sparam's
TB_FREQ = 0.9e9 + 10e6 * np.arange(21)  # model_tb.sv's frequencies
Z0 = 50.0
REAL_KEYS = ["z0", "freq_hz", "edge_on_s", "edge_off_s", "delay_on_s", "delay_off_s", "comp_a_v"]
Z_KEYS = ["z_x_off", "z_x_on", "z_x_off_tap", "z_x_on_tap", "z_b_off", "z_b_on", "z_b_open_off", "z_b_open_on",
          "z_cc", "z_pad_rf", "z_pad_x", "z_pad_b", "z_lb", "z_lf", "z_gnd"]
S_KEYS = [f"s{i}{j}" for i in range(1, 5) for j in range(1, 5)]
COMP_KEYS = ["comp_g"]
ALL_KEYS = REAL_KEYS + Z_KEYS + S_KEYS + COMP_KEYS


# ---------------------------------------------------------------- netlist lines, read, never typed in

def only_line(text, name, path="netlist"):
    """The words of the one line whose first word is NAME (any case); an error unless exactly one."""
    found = [line.split() for line in logical_lines(text) if line.split() and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines named {name}, need exactly one")
    return found[0]


def two_terminal(words, a, b, name=None):
    """A two-terminal element line (R, C, L or a two-port X instance) between new nodes a and b."""
    if len(words) < 4:
        raise MeasureError(f"element line {' '.join(words)!r}: too short for two nodes and a value or model")
    return " ".join([name or words[0], a, b] + words[3:])


def param_of(words, key, path="netlist"):
    """The value of KEY=VALUE among a line's words; an error unless exactly one."""
    found = [w.split("=", 1)[1] for w in words if "=" in w and w.split("=", 1)[0].lower() == key.lower()]
    if len(found) != 1 or not found[0]:
        raise MeasureError(f"{path}: {' '.join(words[:2])}: {len(found)} values of {key}, need exactly one")
    return found[0]


def board_values(text, path="board.spice"):
    """(lb, lf) from board.spice's `.subckt board` line, and its bond lines Xgnd (VSS to 0), Xvh (VDDH_S to
    VDDH) and Xvl (VDDL_S to VDDL), each checked to join those nodes through board_ind."""
    heads = [line.split() for line in logical_lines(text)
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == "board"]
    if len(heads) != 1:
        raise MeasureError(f"{path}: {len(heads)} '.subckt board' lines, need exactly one")
    bonds = {}
    for name, nodes in (("Xgnd", ["vss", "0"]), ("Xvh", ["vddh_s", "vddh"]), ("Xvl", ["vddl_s", "vddl"])):
        words = only_line(text, name, path)
        if [w.lower() for w in words[1:4]] != nodes + ["board_ind"]:
            raise MeasureError(f"{path}: {name} is {' '.join(words)!r}, not board_ind from {nodes[0]} to {nodes[1]}")
        bonds[name] = words
    return param_of(heads[0], "lb", path), param_of(heads[0], "lf", path), bonds


def decoupling(text, path="lira_core.spice"):
    """lira_core's supply decoupling lines XCdh (VDDH to VSS) and XCdl (VDDL to VSS)."""
    out = {}
    for name, nodes in (("XCdh", ["vddh", "vss"]), ("XCdl", ["vddl", "vss"])):
        words = only_line(text, name, path)
        if [w.lower() for w in words[1:3]] != nodes:
            raise MeasureError(f"{path}: {name} is {' '.join(words)!r}, not from {nodes[0]} to {nodes[1]}")
        out[name] = words
    return out


# ---------------------------------------------------------------- the commanded state

NODESET = re.compile(r"^\.nodeset\s+v\(([^)]+)\)\s*=\s*\{(.*)\}\s*$", re.IGNORECASE)


def opstate_values(text):
    """node -> expression (with op_on) of benches/opstate.spice."""
    out = {}
    for line in text.splitlines():
        m = NODESET.match(line.strip())
        if m:
            out[m.group(1).lower()] = m.group(2)
    if not out:
        raise MeasureError(f"{OPSTATE}: no nodesets")
    return out


def at_state(expr, on):
    """An opstate expression with op_on given: op_on is a parameter of the whole deck there, so each
    block instance gets its own state by substitution."""
    return re.sub(r"\bop_on\b", f"({on})", expr)


# stack A's side of lira_core, as the block bench's own names: prefix in the core -> prefix in the bench
# (side A's level shifter, driver and stack as tools/opstate.py names them for blk_drv, and the tap)
STACK_MAP = list(opstate.SIDE_A_INSTANCES.items()) + [("xc.xtpa.", "xt.")]
STACK_NETS = opstate.SIDE_A_NETS
STACK_NEED = ["xd.s1", "xd.t1", "xs.n1", "xl.en", "gg1", "gg3"]


def tap_enabled(on):
    """The enabled tap's commanded state (ip/lira_tap.spice, its header's logic), X at its DC (VDDH off,
    0 V on): EN high pulls VB to VSS, so the 500 kohm chains run from 0 V to A1 = X; stage 1 is on (GN1 at
    VDDH, GP1 at 0 V), stage 2 too (GN2 at EN, GP2 at ENB); the pins FORCE and SENSEP follow X, SENSEN
    S; WX = max(VDDH, X) = VDDH. The clamp nodes (MDF, MDS, MP) are left to Newton."""
    x = f"vdd*(1-{on})"
    out = {"vb": "0", "a1f": x, "a1s": x, "gn1f": "vdd", "gn1s": "vdd", "gp1": "0", "pdm": "0", "wx": "vdd",
           "gn2f": "vdd", "gn2s": "vdd", "gsn": "vdd", "gp2f": "0", "gp2s": "0", "xcbt.1": x}
    for k in range(1, 5):
        out[f"bf{k}"] = out[f"bs{k}"] = f"{k / 5:g}*{x}"
    return {f"xt.{name}": expr for name, expr in out.items()} | {"f": x, "sp": x, "sn": "0"}


def stack_nodesets(values, inst, on, tap):
    """Nodesets of one stack block instance from the core's commanded state (stacks off or on, normal
    mode); with the tap enabled, the tap's own from its command (tap_enabled)."""
    out = {}
    for node, expr in values.items():
        name = None
        for core, bench in STACK_MAP:
            if node.startswith(core):
                name = None if (bench == "xt." and tap) else bench + node[len(core):]
        if node in STACK_NETS:
            name = STACK_NETS[node]
        if name:
            out[name] = at_state(expr, on)
    if tap:
        out.update(tap_enabled(on))
    missing = [n for n in STACK_NEED + ["la"] if n not in out and n not in values]
    if missing:
        raise MeasureError(f"{OPSTATE}: no commanded state for {', '.join(missing)} of the stack block")
    # X is the block's port: the bench's node {inst}x
    return ([f".nodeset v({inst}x)={{{at_state(values['la'], on)}}}"]
            + [f".nodeset v({inst}.{name})={{{expr}}}" for name, expr in out.items()])


# lira_bias's chain (ip/lira_bias.spice, its header's logic): open is the pull-up side as when on
# (pg high, PMOS off) and the pull-down side as when off (ng low, NMOS off), openb low
BIAS_PSIDE = ("pn", "p1", "pg", "pgl", "pgh")
BIAS_NSIDE = ("nn", "n1", "n2", "ng", "s3", "s4", "ngl")


def bias_nodesets(values, inst, on, open_):
    """Nodesets of one lira_bias instance: driven (the core's commanded state at op_on = on) or open
    (B held at VDDH when off, 0 V when on). Its NAND stacks' inner nodes (x1 to x5) are left to
    Newton, as blk_bias does."""
    out = {}
    for node, expr in values.items():
        if not node.startswith("xc.xbia."):
            continue
        inner = node[len("xc.xbia."):]
        if re.fullmatch(r"x\d+", inner):
            continue
        if not open_:
            out[inner] = at_state(expr, on)
        elif inner in BIAS_PSIDE:
            out[inner] = at_state(expr, 1)
        elif inner in BIAS_NSIDE:
            out[inner] = at_state(expr, 0)
        elif inner == "openb":
            out[inner] = "0"
        elif re.fullmatch(r"xcb\d+\.1", inner):
            out[inner] = f"vdd*(1-{on})"
    missing = [n for n in BIAS_PSIDE + BIAS_NSIDE + ("openb",) if n not in out] + (["ba"] if "ba" not in values else [])
    if missing:
        raise MeasureError(f"{OPSTATE}: no commanded state for lira_bias's {', '.join(missing)}")
    # B is the block's port: the bench's node {inst}b
    b = f"vdd*(1-{on})" if open_ else at_state(values["ba"], on)
    return [f".nodeset v({inst}b)={{{b}}}"] + [f".nodeset v({inst}.x.{name})={{{expr}}}" for name, expr in out.items()]


# ---------------------------------------------------------------- 1. the block deck

STACKS = {"z_x_off": (0, 0), "z_x_on": (1, 0), "z_x_off_tap": (0, 1), "z_x_on_tap": (1, 1)}
BIASES = {"z_b_off": (0, 0), "z_b_on": (1, 0), "z_b_open_off": (0, 1), "z_b_open_on": (1, 1)}
# each operating point against its command: (echo name, node, on means above 0.9 VDDH (1) or below 0.1 (0))
CHECK_FRACTION = (0.1, 0.9)


def stack_checks(inst, on, tap):
    """(what, node, want high) of one stack block: X and the gates as opstate.ctl checks the core, the
    tap's sense gate (EN through its resistor) as the command."""
    return [(f"{inst} X", f"v({inst}x)", not on), (f"{inst} gate 3", f"v({inst}.gg3)", bool(on)),
            (f"{inst} tap enable", f"v({inst}.xt.gsn)", bool(tap))]


def bias_checks(inst, on, open_):
    """pg high = pull-up off, ng high = pull-down on; B itself when driven."""
    out = [(f"{inst} pg", f"v({inst}.x.pg)", bool(on or open_)), (f"{inst} ng", f"v({inst}.x.ng)", bool(on and not open_))]
    if not open_:
        out.append((f"{inst} B", f"v({inst}b)", not on))
    return out


def blocks_deck(core_text, board_text, opstate_text, header, netlist):
    """The block runs' deck and its checks."""
    values = opstate_values(opstate_text)
    lb, lf, bonds = board_values(board_text, BOARD)
    supply = decoupling(core_text, CORE)
    pads = {name: only_line(core_text, name, CORE) for name in
            ("XCcA", "cw_pRFA", "cw_pLA", "cw_xA", "cw_pBA", "cw_pFO", "cw_pSP", "cw_pSN")}
    lines = ["model blocks: lira_model's small-signal parameters from block runs (tools/model.py)",
             f".include {header}", f".include {netlist}", f".include {BOARD}",
             "* Newton from the commanded state gets 500 iterations, not ngspice's 100: with eight blocks in one",
             "* deck under the planted fault tap_width (a tap 100 times wider) the 100 ran out at ss_cold and ngspice",
             "* went to gmin stepping (each block alone did not); more iterations on the same path, never stepping",
             ".option itl1=500",
             "* one stack with its driver, level shifter and tap at X, as blk_stack wires them",
             ".subckt stackblk X VDDH VDDL st_on=0 st_tap=0",
             "Vin chip 0 {st_on*vddl}", "Rin chip IN 50",
             "XL IN on onb VDDL VDDH 0 lira_ls",
             "Xd on onb gr1 gr2 gr3 gg1 gg2 gg3 VDDH 0 lira_drv",
             "Xs X 0 gr1 gr2 gr3 gg1 gg2 gg3 0 lira_stack",
             "Xt X 0 f sp sn ten tenb VDDH 0 lira_tap",
             "* the tester pins open, held through 10 Mohm, with their pads as lira_core has them",
             "Rf f 0 10meg", "Rsp sp 0 10meg", "Rsn sn 0 10meg",
             two_terminal(pads["cw_pFO"], "f", "0"), two_terminal(pads["cw_pSP"], "sp", "0"),
             two_terminal(pads["cw_pSN"], "sn", "0"),
             "Vten ten0 0 {st_tap*vdd}", "Rten ten0 ten 50", "Vtenb tenb0 0 {vdd*(1-st_tap)}", "Rtenb tenb0 tenb 50",
             "* X's DC as in the core (VDDH off, 0 V on) through an ideal choke",
             "Vb xb 0 {vdd*(1-st_on)}", "Lch xb xl 1", "Rch xl X 1k",
             ".ends stackblk",
             "* lira_bias, its inputs at VDDH level through 50 ohm as blk_bias drives them",
             ".subckt biasblk B VDDH st_on=0 st_open=0",
             "Von on0 0 {vdd*st_on}", "Ron on0 ON 50", "Vonb onb0 0 {vdd*(1-st_on)}", "Ronb onb0 ONB 50",
             "Vhz hz0 0 {vdd*st_open}", "Rhz hz0 HIZ 50", "Vhzb hzb0 0 {vdd*(1-st_open)}", "Rhzb hzb0 HIZB 50",
             "Rtp hz0 TAP 50", "Rtpb hzb0 TAPB 50",
             "x ON ONB HIZ HIZB TAP TAPB B VDDH 0 lira_bias",
             ".ends biasblk",
             "Vdh VDDH 0 {vdd}", "Vdl VDDL 0 {vddl}"]
    checks, vectors = [], []
    for key, (on, tap) in STACKS.items():
        inst = f"x{key}"
        lines += [f"X{key} {inst}x VDDH VDDL stackblk st_on={on} st_tap={tap}", f"I{key} 0 {inst}x dc 0 ac 1"]
        lines += stack_nodesets(values, inst, on, tap)
        checks += stack_checks(inst, on, tap)
        vectors.append((key, f"v({inst}x)", 1))
    for key, (on, open_) in BIASES.items():
        inst = f"x{key}"
        lines += [f"X{key} {inst}b VDDH biasblk st_on={on} st_open={open_}", f"I{key} 0 {inst}b dc 0 ac 1"]
        if open_:
            lines += [f"* open: B held at {'0 V' if on else 'VDDH'} through an ideal choke",
                      f"Vh{key} {inst}h 0 {{vdd*(1-{on})}}", f"Lh{key} {inst}h {inst}l 1", f"Rh{key} {inst}l {inst}b 1k"]
        lines += bias_nodesets(values, inst, on, open_)
        checks += bias_checks(inst, on, open_)
        vectors.append((key, f"v({inst}b)", 1))
    # the passives, each from its line, driven by a 1 V AC source: Z = -1 / i
    passives = {"z_cc": [two_terminal(pads["XCcA"], "ncc", "0")],
                "z_pad_rf": [two_terminal(pads["cw_pRFA"], "nprf", "0")],
                "z_pad_x": [two_terminal(pads["cw_pLA"], "npx", "0"), two_terminal(pads["cw_xA"], "npx", "0")],
                "z_pad_b": [two_terminal(pads["cw_pBA"], "npb", "0")],
                "z_lb": [f"Xlb nlb 0 board_ind l={lb}"],
                "z_lf": [f"Xlf nlf 0 board_ind l={lf}"],
                # the chip's ground to the board's: the ground bond, and beside it each supply's bond
                # through its on-chip decoupling (VDDL's 20 pF and 1 nH resonate near 1.1 GHz)
                "z_gnd": [two_terminal(bonds["Xgnd"], "ngnd", "0"),
                          two_terminal(bonds["Xvh"], "0", "nvh"), two_terminal(supply["XCdh"], "nvh", "ngnd"),
                          two_terminal(bonds["Xvl"], "0", "nvl"), two_terminal(supply["XCdl"], "nvl", "ngnd")]}
    lines.append("* the passives, each as the line it comes from")
    for key, elements in passives.items():
        node = elements[0].split()[1]
        lines += elements + [f"V{key} {node} 0 dc 0 ac 1"]
        vectors.append((key, f"i(v{key})", -1))
    lines.append("* board_hybrid alone, port j driven (2 V through 50 ohm), every port at 50 ohm")
    for j in range(1, 5):
        ports = [f"h{j}p{i}" for i in range(1, 5)]
        lines.append(f"Xh{j} {' '.join(ports)} board_hybrid")
        for i in range(1, 5):
            if i == j:
                lines += [f"Vh{j} h{j}s 0 dc 0 ac 2", f"Rh{j}{i} h{j}s h{j}p{i} 50"]
            else:
                lines.append(f"Rh{j}{i} h{j}p{i} 0 50")
        for i in range(1, 5):
            vectors.append((f"s{i}{j}", f"v(h{j}p{i})", 0))
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    control += [f"echo \"opcheck {what.replace(' ', '_')} $&{node} {int(high)}\"" for what, node, high in checks]
    control += [f"ac lin {SWEEP[2]} {SWEEP[0]:g} {SWEEP[1]:g}",
                "wrdata model_blocks.txt " + " ".join(vec for _, vec, _ in vectors), ".endc", ".end"]
    return "\n".join(lines + control) + "\n", vectors


def check_op(log, vdd):
    """Every 'opcheck WHAT V HIGH' line of the log: V above 0.9 VDDH when HIGH, else under 0.1 VDDH."""
    found = re.findall(r"^opcheck\s+(\S+)\s+(\S+)\s+([01])\s*$", log, re.MULTILINE)
    if not found:
        raise MeasureError("model_blocks: no operating point checks in the log")
    bad = []
    for what, value, high in found:
        try:
            v = float(value)
        except ValueError:
            raise MeasureError(f"model_blocks: operating point of {what}: {value!r} is not a number") from None
        if (high == "1" and v < CHECK_FRACTION[1] * vdd) or (high == "0" and v > CHECK_FRACTION[0] * vdd):
            bad.append(f"{what.replace('_', ' ')} at {v:.4g} V")
    if bad:
        raise MeasureError(f"model_blocks: operating point not the commanded state: {'; '.join(bad)}")
    return len(found)


def block_keys(data, vectors):
    """The parameter file's small-signal keys from the block deck's wrdata (complex columns)."""
    freq = data.expect_scale("frequency")
    keys = {"z0": np.array([Z0]), "freq_hz": freq}
    for key, vec, kind in vectors:
        v = data.complex(vec)
        if kind == 1:
            keys[key] = v
        elif kind == -1:
            if np.any(v == 0):
                raise MeasureError(f"{data.path}: {vec} is zero: no current into {key}'s element")
            keys[key] = -1 / v
        else:
            i, j = int(key[1]), int(key[2])
            keys[key] = v - 1 if i == j else v
    for key in ("edge_on_s", "edge_off_s", "delay_on_s", "delay_off_s", "comp_a_v", "comp_g"):
        keys[key] = np.array([])
    return keys


# ---------------------------------------------------------------- 2. the parameter file

def write_params(path, keys, corner, generator="tools/model.py"):
    """The parameter file: every key of ALL_KEYS, reals as N values, complex as N pairs."""
    missing = [k for k in ALL_KEYS if k not in keys]
    if missing:
        raise MeasureError(f"parameter file: no {', '.join(missing)}")
    lines = [f"# Generated by {generator} from block runs at corner {corner}; do not edit."]
    for key in ALL_KEYS:
        v = np.atleast_1d(np.asarray(keys[key]))
        if not np.all(np.isfinite(v)):
            raise MeasureError(f"parameter file: {key} is not finite")
        if key in REAL_KEYS:
            words = [f"{x:.12g}" for x in np.real(v)]
        else:
            words = [f"{x:.12g}" for z in v.astype(complex) for x in (z.real, z.imag)]
        lines.append(" ".join([key, str(len(v))] + words))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def read_params(path):
    """The parameter file back: key -> real or complex array (the model's reader is the SV one; this
    one serves the reference below and the tests)."""
    keys = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            key = words[0]
            if key not in ALL_KEYS:
                raise MeasureError(f"{path} line {number}: unknown key {key}")
            if key in keys:
                raise MeasureError(f"{path} line {number}: {key} given twice")
            try:
                n = int(words[1])
                v = [float(w) for w in words[2:]]
            except (IndexError, ValueError):
                raise MeasureError(f"{path} line {number}: garbled") from None
            want = n if key in REAL_KEYS else 2 * n
            if n < 0 or len(v) != want:
                raise MeasureError(f"{path} line {number}: {key}: count {n} needs {want} values, has {len(v)}")
            keys[key] = np.array(v) if key in REAL_KEYS else np.array(v[0::2]) + 1j * np.array(v[1::2])
    missing = [k for k in ALL_KEYS if k not in keys]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return keys


def par(a, b):
    return a * b / (a + b)


def reference_s21(keys, f, on):
    """S21 of both sides held in one state, as lira_model composes it (linear, TAP and HIZ low): the
    model's equations in numpy, to check the model's solve against."""
    fz = keys["freq_hz"]
    if not fz[0] <= f <= fz[-1]:
        raise MeasureError(f"{f:g} Hz outside the parameters' {fz[0]:g} to {fz[-1]:g} Hz")
    k = {key: np.interp(f, fz, keys[key].real) + 1j * np.interp(f, fz, keys[key].imag) for key in Z_KEYS + S_KEYS}
    z0 = keys["z0"][0]
    zx = k["z_x_on"] if on else k["z_x_off"]
    zb = k["z_b_on"] if on else k["z_b_off"]
    z_X = par(par(zx, k["z_pad_x"]), k["z_lf"] + par(k["z_pad_b"], zb))
    z_s = k["z_lb"] + par(k["z_pad_rf"], k["z_cc"] + z_X)
    zl = np.array([[z_s + k["z_gnd"], k["z_gnd"]], [k["z_gnd"], z_s + k["z_gnd"]]])
    gl = (zl - z0 * np.eye(2)) @ np.linalg.inv(zl + z0 * np.eye(2))
    s = np.array([[k[f"s{i}{j}"] for j in range(1, 5)] for i in range(1, 5)])
    spp, sp1 = s[1:3, 1:3], s[1:3, 0]
    bp = np.linalg.solve(np.eye(2) - spp @ gl, sp1)
    return s[3, 0] + s[3, 1:3] @ (gl @ bp)


# ---------------------------------------------------------------- 3. the model in Icarus

def run_model(folder, params):
    """Compile and run benches/model_tb.sv against the parameter file; {0: S21 off, 1: S21 on} at TB_FREQ."""
    out = os.path.join(folder, "model_s21.txt")
    if os.path.exists(out):
        os.remove(out)
    binary = os.path.join(folder, "model_tb.vvp")
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", binary, f"-DLIRA_MODEL_PARAMS=\"{params}\"",
                               f"-Pmodel_tb.OUT=\"{out}\"", MODEL, TB], capture_output=True, text=True)
    if compile_.returncode != 0:
        raise MeasureError(f"iverilog: exit {compile_.returncode}: {(compile_.stderr + compile_.stdout).strip()[:500]}")
    done = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    with open(os.path.join(folder, "model_tb.log"), "w") as handle:
        handle.write(text)
    if done.returncode != 0 or re.search(r"\bfatal\b|\berror\b", text, re.IGNORECASE):
        raise MeasureError(f"vvp model_tb: exit {done.returncode}: {text.strip()[-500:]}")
    return read_model_s21(out)


def read_model_s21(path):
    """model_tb.sv's file: a header, then 'state freq_hz re im' lines; both states at every TB_FREQ."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    out = {0: {}, 1: {}}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            state, f, re_, im_ = int(words[0]), float(words[1]), float(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise MeasureError(f"{path} line {number}: garbled: {line!r}") from None
        if len(words) != 4 or state not in out or not all(np.isfinite([f, re_, im_])):
            raise MeasureError(f"{path} line {number}: garbled: {line!r}")
        if f in out[state]:
            raise MeasureError(f"{path} line {number}: state {state} at {f:g} Hz twice")
        out[state][f] = re_ + 1j * im_
    result = {}
    for state in (0, 1):
        freq = np.array(sorted(out[state]))
        if len(freq) != len(TB_FREQ) or np.any(np.abs(freq - TB_FREQ) > 1.0):
            raise MeasureError(f"{path}: state {state} has {len(freq)} frequencies, not model_tb's {len(TB_FREQ)}")
        result[state] = (freq, np.array([out[state][f] for f in freq]))
    return result


# ---------------------------------------------------------------- 4. the whole circuit

def sparam_deck(text, root, header, netlist):
    """benches/sparam.sp as a deck that runs anywhere: its includes and sourced files made absolute,
    the corner header and the cells' netlist included after the title."""
    lines = text.splitlines()
    if not lines:
        raise MeasureError(f"{SPARAM}: empty")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    made = 0
    for line in lines[1:]:
        m = re.match(r"^(\s*)(\.include|source)\s+(\S+)\s*$", line, re.IGNORECASE)
        if m and not os.path.isabs(m.group(3)):
            path = os.path.join(root, m.group(3))
            if not os.path.isfile(path):
                raise MeasureError(f"{SPARAM}: {m.group(2)} {m.group(3)}: no such file")
            line = f"{m.group(1)}{m.group(2)} {path}"
            made += 1
        out.append(line)
    if made == 0:
        raise MeasureError(f"{SPARAM}: no include made absolute")
    return "\n".join(out) + "\n"


def figures(model, tr_on, tr_off):
    """The bench's figures from the model's S21 {0: (f, s), 1: (f, s)} and the transistors' on and off
    (f, s) from the sparam deck."""
    fig = {}
    f_off, s_off = model[0]
    f_on, s_on = model[1]
    fig["il_off_db"] = sparam.il_db(f_off, s_off, path="model, off")
    fig["il_on_db"] = sparam.il_db(f_on, s_on, path="model, on")
    fig["phase_err_deg"] = sparam.phase_err_deg(f_on, s_on, f_off, s_off, paths=("model, on", "model, off"))
    fig["il_off_tr_db"] = sparam.il_db(tr_off[0], tr_off[1], path="transistors, off")
    fig["il_on_tr_db"] = sparam.il_db(tr_on[0], tr_on[1], path="transistors, on")
    fig["phase_err_tr_deg"] = sparam.phase_err_deg(tr_on[0], tr_on[1], tr_off[0], tr_off[1],
                                                   paths=("transistors, on", "transistors, off"))
    fig["il_off_err_db"] = abs(fig["il_off_db"] - fig["il_off_tr_db"])
    fig["il_on_err_db"] = abs(fig["il_on_db"] - fig["il_on_tr_db"])
    fig["il_err_db"] = max(fig["il_off_err_db"], fig["il_on_err_db"])
    return {k: fig[k] for k in ("il_err_db", "il_off_db", "il_on_db", "phase_err_deg", "il_off_tr_db",
                                "il_on_tr_db", "phase_err_tr_deg", "il_off_err_db", "il_on_err_db")}


def corner_vdd(header):
    """VDDH of the corner, from the header's '.param vdd=' line."""
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", header, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"the corner header has {len(found)} '.param vdd=' lines, need one")
    return float(found[0])


def small_signal_keys(folder, header, netlist):
    """The small-signal block runs at the corner (step 1): writes folder's .spiceinit, runs the block
    deck, holds its operating point to the command (one path: run_ngspice fails on gmin or source
    stepping) and returns the parameter file's small-signal keys. tools/model_ls.py calls it too."""
    texts = {}
    for path in (header, CORE, BOARD, OPSTATE):
        with open(path) as handle:
            texts[path] = handle.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(texts[header]))
    deck, vectors = blocks_deck(texts[CORE], texts[BOARD], texts[OPSTATE], header, netlist)
    log = run_ngspice(folder, "model_blocks", deck, ["model_blocks.txt"])
    count = check_op(log, corner_vdd(texts[header]))
    print(f"block runs: {count} operating point checks held")
    return block_keys(wrdata.read(os.path.join(folder, "model_blocks.txt")), vectors)


def main(argv=None):
    if argv:
        raise MeasureError(f"no arguments taken ({' '.join(argv)})")
    folder, header, netlist = command_env()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    with open(SPARAM) as handle:
        sparam_text = handle.read()

    # 1. the block runs
    keys = small_signal_keys(folder, header, netlist)

    # 2. the parameter file
    params = write_params(os.path.join(folder, "lira_model.par"), keys, corner)

    # 3. the model
    model = run_model(folder, params)

    # 4. the whole circuit
    log = run_ngspice(folder, "sparam", sparam_deck(sparam_text, ROOT, header, netlist),
                      ["sparam_on.txt", "sparam_off.txt"])
    on, off = wrdata.read(os.path.join(folder, "sparam_on.txt")), wrdata.read(os.path.join(folder, "sparam_off.txt"))
    tr_on, tr_off = (on.scale, sparam.s21(on)), (off.scale, sparam.s21(off))
    return figures(model, tr_on, tr_off)


if __name__ == "__main__":
    sys.exit(wrdata.run(main))
