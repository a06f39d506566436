"""Device stress from a transient: the largest |Vgs|, |Vgd|, |Vds| of every MOS inside the named cells.

The netlist is walked from its top level down: every instance of one of --cells (lira_stack,
lira_tap), at any depth, contributes each MOS it holds (a call of the kit's sg13_hv_nmos,
sg13_hv_pmos, sg13_lv_nmos or sg13_lv_pmos, ports d g s b, or an M line), with its terminals named
as ngspice names them (xc.xsta.n1: instance path, dots, lower case; a port takes its parent's net).

Two commands:

    python3 tools/stress.py save --lib ip/lira_core.spice --lib ip/lira_stack.spice ... \
        --top xc:lira_core [--cells lira_stack,lira_tap] [--out FILE]
  writes the .save lines a bench needs for those nodes; the top instance's nets are its
  subcircuit's port names (every whole-circuit bench joins lira_core by its port names).
  `make opstate` writes it; benches/stress_save.spice is the committed copy, which signoff's
  rebuilt check compares.

    python3 tools/stress.py measure DATA --deck run.sp [--cells ...] --from T0 --to T1 [--prefix P]
  reads the deck as simulated (run.sp and the relative files it includes, such as cells.spice;
  the kit's absolute includes are not read) and a wrdata file of node voltages (DATA, the deck's
  `wrdata FILE all`), and prints over [T0, T1]:
    P_max_v      the largest |Vgs|, |Vgd| or |Vds| of any device
    P_CELL_v     the same over the devices of each cell (P_lira_stack_v, P_lira_tap_v)
    P_vb_max_v   the largest |Vdb| or |Vsb| (the junctions), printed beside
  and names the worst device. A node that a device needs and DATA lacks, a cell with no device, an
  empty window or an unreadable file is an error (exit 2).
"""

import argparse
import os
import re
import sys

import numpy as np

import wrdata
from wrdata import MeasureError

MOS_SUBCKT = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$")


def logical_lines(path, root=None, follow=True, seen=None):
    """The file's lines with '+' continuations joined, comments and blanks dropped, lower case.
    With follow, a relative .include is read in place (from the file's folder, else root)."""
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        raise MeasureError(f"{path}: included twice in one chain")
    try:
        with open(path, errors="replace") as f:
            raw = f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"{path}: cannot read: {e}") from None
    out = []
    for line in raw:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        s = s.split(" $ ")[0].split(";")[0].strip() if not s.startswith(".") else s
        if s.startswith("+"):
            if not out:
                raise MeasureError(f"{path}: a continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
            continue
        out.append(s)
    result = []
    for s in out:
        low = s.lower()
        if follow and low.startswith(".include"):
            name = s.split(None, 1)[1].strip().strip("'\"") if len(s.split()) > 1 else ""
            if not name:
                raise MeasureError(f"{path}: .include without a file")
            if os.path.isabs(name):
                continue  # the kit's files hold models, not the design's instances
            here = os.path.join(os.path.dirname(path), name)
            there = os.path.join(root, name) if root else None
            target = here if os.path.isfile(here) else there if there and os.path.isfile(there) else None
            if target is None:
                raise MeasureError(f"{path}: included file {name} not found")
            result.extend(logical_lines(target, root, follow, seen | {real}))
            continue
        result.append(low)
    return result


def parse(lines):
    """Subcircuits {name: (ports, body lines)} and the top level's lines."""
    subckts = {}
    top = []
    current = None
    control = False
    for s in lines:
        words = s.split()
        if words[0] == ".control":
            control = True
            continue
        if words[0] == ".endc":
            control = False
            continue
        if control:
            continue
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"nested .subckt {words[1] if len(words) > 1 else ''}")
            if len(words) < 2:
                raise MeasureError(".subckt without a name")
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            current = (words[1], ports, [])
            continue
        if words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        (current[2] if current is not None else top).append(s)
    if current is not None:
        raise MeasureError(f".subckt {current[0]} has no .ends")
    return subckts, top


def instance(line):
    """(name, nodes, subckt) of an X line; the subcircuit is the last word before the parameters."""
    words = line.replace("=", " = ").split()
    # rejoin name = value pairs so that a parameter never counts as a node
    plain = []
    i = 0
    while i < len(words):
        if i + 1 < len(words) and words[i + 1] == "=":
            break
        plain.append(words[i])
        i += 1
    if len(plain) < 2:
        raise MeasureError(f"instance without a subcircuit: {line}")
    return plain[0], plain[1:-1], plain[-1]


def devices(subckts, top_lines, cells):
    """Every MOS inside an instance of one of cells: (path, cell, {d, g, s, b: node name})."""
    found = []

    def net(path, mapping, node):
        if node in ("0", "gnd"):
            return "0"
        if node in mapping:
            return mapping[node]
        return f"{path}.{node}" if path else node

    def walk(lines, path, mapping, cell, depth):
        if depth > 20:
            raise MeasureError(f"hierarchy deeper than 20 levels at {path}")
        for s in lines:
            kind = s[0]
            if kind == "x":
                name, nodes, sub = instance(s)
                here = f"{path}.{name}" if path else name
                terms = [net(path, mapping, n) for n in nodes]
                if MOS_SUBCKT.match(sub):
                    if cell is not None:
                        if len(terms) != 4:
                            raise MeasureError(f"{here}: {sub} with {len(terms)} nodes, 4 expected")
                        found.append((here, cell, dict(zip("dgsb", terms))))
                    continue
                if sub not in subckts:
                    continue  # a kit element (rppd, cap_cmim, ...) or an off-core model
                ports, body = subckts[sub]
                if len(ports) != len(terms):
                    raise MeasureError(f"{here}: {len(terms)} nodes for {sub}'s {len(ports)} ports")
                inner = cell if cell is not None else (sub if sub in cells else None)
                walk(body, here, dict(zip(ports, terms)), inner, depth + 1)
            elif kind == "m" and cell is not None:
                words = s.split()
                if len(words) < 6:
                    raise MeasureError(f"MOS line with too few words: {s}")
                here = f"{path}.{words[0]}" if path else words[0]
                found.append((here, cell, dict(zip("dgsb", [net(path, mapping, n) for n in words[1:5]]))))

    walk(top_lines, "", {}, None, 0)
    missing = [c for c in cells if not any(cell == c for _, cell, _ in found)]
    if missing:
        raise MeasureError(f"no MOS found in any instance of {', '.join(missing)}")
    return found


def save_lines(found):
    nodes = sorted({n for _, _, t in found for n in t.values() if n != "0"})
    out = []
    line = ".save"
    for n in nodes:
        word = f" v({n})"
        if len(line) + len(word) > 100:
            out.append(line)
            line = ".save"
        line += word
    out.append(line)
    return out


def measure(data, found, t0, t1, prefix):
    time = data.expect_scale("time")
    inside = (time >= t0) & (time <= t1)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{data.path}: fewer than two points from {t0:g} to {t1:g} s")

    def volts(node):
        if node == "0":
            return np.zeros(np.count_nonzero(inside))
        # `wrdata FILE all` names a node's column by the node alone; a listed vector by v(node)
        name = node if data.has(node) and not data.has(f"v({node})") else f"v({node})"
        if not data.has(name):
            raise MeasureError(f"{data.path}: no column for node {node} (the bench must save it)")
        return data.real(name)[inside]

    figures = {}
    worst = (-1.0, "", "")
    vb = 0.0
    cells = []
    for path, cell, t in found:
        v = {k: volts(n) for k, n in t.items()}
        pairs = {"vgs": v["g"] - v["s"], "vgd": v["g"] - v["d"], "vds": v["d"] - v["s"]}
        for what, x in pairs.items():
            peak = float(np.max(np.abs(x)))
            if peak > worst[0]:
                worst = (peak, path, what)
            key = f"{prefix}_{cell}_v"
            figures[key] = max(figures.get(key, 0.0), peak)
        vb = max(vb, float(np.max(np.abs(v["d"] - v["b"]))), float(np.max(np.abs(v["s"] - v["b"]))))
        if cell not in cells:
            cells.append(cell)
    result = {f"{prefix}_max_v": worst[0]}
    result.update({f"{prefix}_{c}_v": figures[f"{prefix}_{c}_v"] for c in cells})
    result[f"{prefix}_vb_max_v"] = vb
    return result, worst


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="command", required=True)
    s = sub.add_parser("save")
    s.add_argument("--lib", action="append", required=True)
    s.add_argument("--top", required=True, help="INSTANCE:SUBCKT, joined by the subcircuit's port names")
    s.add_argument("--cells", default="lira_stack,lira_tap")
    s.add_argument("--out")
    m = sub.add_parser("measure")
    m.add_argument("data")
    m.add_argument("--deck", required=True)
    m.add_argument("--cells", default="lira_stack,lira_tap")
    m.add_argument("--from", dest="t0", type=float, required=True)
    m.add_argument("--to", dest="t1", type=float, required=True)
    m.add_argument("--prefix", default="stress")
    m.add_argument("--dir", default=None, help="folder of relative file names (default $SIGNOFF_DIR, else .)")
    a = ap.parse_args(argv)
    cells = [c.strip().lower() for c in a.cells.split(",") if c.strip()]
    try:
        if a.command == "save":
            lines = []
            for lib in a.lib:
                lines += logical_lines(lib, follow=False)
            subckts, _ = parse(lines)
            if ":" not in a.top:
                raise MeasureError(f"--top {a.top!r}: INSTANCE:SUBCKT expected")
            inst, name = a.top.lower().split(":", 1)
            if name not in subckts:
                raise MeasureError(f"--top: no subcircuit {name} in the libraries")
            ports = subckts[name][0]
            found = devices(subckts, [" ".join([inst] + ports + [name])], cells)
            text = "\n".join([f"* Generated by tools/stress.py save (make opstate): the nodes of every MOS in "
                              f"{', '.join(cells)}, for the stress figures of tools/stress.py measure"]
                             + save_lines(found)) + "\n"
            if a.out:
                with open(a.out, "w") as f:
                    f.write(text)
            else:
                sys.stdout.write(text)
            return 0
        deck = wrdata.resolve(a.deck, a.dir)
        subckts, top = parse(logical_lines(deck, root=os.getcwd()))
        found = devices(subckts, top, cells)
        if not a.t1 > a.t0:
            raise MeasureError(f"window {a.t0:g} to {a.t1:g} s does not run forwards")
        data = wrdata.read(wrdata.resolve(a.data, a.dir))
        result, worst = measure(data, found, a.t0, a.t1, a.prefix)
    except MeasureError as e:
        print(f"stress: {e}", file=sys.stderr)
        return 2
    print(f"{len(found)} devices in {', '.join(cells)}; worst: {worst[1]} |{worst[2]}| {worst[0]:.4g} V")
    for k, v in result.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
