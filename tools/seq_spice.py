"""The sequencer's gate netlist as a SPICE subcircuit, from the flow's synthesis (design review P4, P8).

    python3 tools/seq_spice.py NETLIST.v --cells sg13g2_stdcell.spice --out lira_seq.spice

NETLIST.v is Yosys's structural Verilog (ORFS's 1_2_yosys.v of lira_seq): one module, its ports, wires,
and cell instances with named connections (.PIN(net)). Each instance becomes an X line whose pins follow
the order of that cell's .subckt line in the kit's SPICE library (output first there, unlike the
Verilog), with the cell's power pins VDD and VSS, which the Liberty and Verilog views don't have, joined
to the subcircuit's own VDD and VSS (the sequencer's VDDL and ground in ip/lira.spice). An `assign`
between a wire and another net joins the wire into that net (no 0 V source in the IP).

Refused, each with a message and exit status 2: a missing file, a line that is not a port, wire, assign or
instance, an instance of a cell the library lacks, a pin the cell lacks, a cell pin left unconnected, an
assign of a constant or between two ports, and a module with no instance.
"""

import argparse
import re
import sys

POWER = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_subckts(text):
    """{cell: [pin, ...]} from the .subckt lines of a SPICE library (continuation lines joined)."""
    cells = {}
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError("a .subckt line with no name: %r" % line)
            cells[words[1]] = [w for w in words[2:] if "=" not in w]
    if not cells:
        raise NetlistError("no .subckt line in the cell library")
    return cells


def net_name(name):
    """A SPICE node name for a Verilog net: escaped names lose the backslash, brackets and $ become _."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    out = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not out:
        raise NetlistError("an empty net name")
    return out


def strip_verilog(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return text


NAME = r"(?:\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*)"
STATEMENT = re.compile(r"\s*(.*?);", re.S)


def parse_verilog(text):
    """(module, ports, instances, assigns): ports in the module header's order, instances as
    (cell, name, {pin: net}), assigns as (left, right)."""
    text = strip_verilog(text)
    m = re.search(r"\bmodule\s+(" + NAME + r")\s*\((.*?)\)\s*;", text, re.S)
    if not m:
        raise NetlistError("no module header")
    module = m.group(1).strip()
    ports = [p.strip() for p in m.group(2).split(",") if p.strip()]
    end = text.find("endmodule", m.end())
    if end < 0:
        raise NetlistError("no endmodule")
    if text.find("module", end + len("endmodule")) >= 0:
        raise NetlistError("more than one module")
    body = text[m.end():end]
    instances, assigns = [], []
    pos = 0
    while True:
        s = STATEMENT.match(body, pos)
        if not s:
            if body[pos:].strip():
                raise NetlistError("an unparsed line: %r" % body[pos:].strip()[:80])
            break
        pos = s.end()
        st = " ".join(s.group(1).split())
        if not st:
            continue
        if re.match(r"(input|output|wire)\b", st):
            continue
        a = re.match(r"assign\s+(" + NAME + r")\s*=\s*(.+)$", st + " ")
        if a:
            assigns.append((a.group(1).strip(), a.group(2).strip()))
            continue
        i = re.match(r"([A-Za-z_][A-Za-z0-9_]*)\s+(" + NAME + r")\s*\((.*)\)$", st)
        if not i:
            raise NetlistError("an unparsed line: %r" % st[:80])
        conns = {}
        for c in re.finditer(r"\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*(" + NAME + r"?)\s*\)", i.group(3) + " "):
            pin, net = c.group(1), c.group(2).strip()
            if pin in conns:
                raise NetlistError("pin %s of %s connected twice" % (pin, i.group(2).strip()))
            if not net:
                raise NetlistError("pin %s of %s left open" % (pin, i.group(2).strip()))
            conns[pin] = net
        rest = re.sub(r"\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*(" + NAME + r"?)\s*\)", "", i.group(3) + " ")
        if rest.replace(",", "").strip():
            raise NetlistError("an unparsed connection in %s: %r" % (i.group(2).strip(), rest.strip()[:80]))
        instances.append((i.group(1), i.group(2).strip(), conns))
    if not instances:
        raise NetlistError("the module has no cell instance")
    return module, ports, instances, assigns


def to_spice(verilog, library, source="", subckt=None):
    module, ports, instances, assigns = parse_verilog(verilog)
    cells = read_subckts(library)
    port_set = set(ports)
    alias = {}

    def root(n):
        while n in alias:
            n = alias[n]
        return n

    for left, right in assigns:
        if not re.fullmatch(NAME.replace(r"\S+\s", r"\S+"), right):
            raise NetlistError("assign of something other than a net: %s = %s" % (left, right))
        left, right = root(left), root(right)
        if left == right:
            continue
        if left in port_set and right in port_set:
            raise NetlistError("assign between two ports: %s = %s" % (left, right))
        if left in port_set:
            alias[right] = left
        else:
            alias[left] = right
    names = {}
    for n in set(ports) | {root(c) for _, _, conns in instances for c in conns.values()}:
        spice = net_name(n)
        if names.setdefault(spice, n) != n:
            raise NetlistError("nets %s and %s both become node %s" % (names[spice], n, spice))
    out = []
    out.append("* Generated by tools/seq_spice.py from %s: do not edit (make seq)" % (source or "the flow's netlist"))
    out.append("* the gate netlist of %s on the kit's sg13g2_stdcell subcircuits; VDD and VSS are its supply" % module)
    name = subckt or net_name(module)
    out.append(".subckt %s %s %s" % (name, " ".join(net_name(p) for p in ports), " ".join(POWER)))
    used = set()
    for cell, inst, conns in instances:
        if cell not in cells:
            raise NetlistError("cell %s (instance %s) is not in the library" % (cell, inst))
        pins = cells[cell]
        for p in POWER:
            if p not in pins:
                raise NetlistError("cell %s has no %s pin in the library" % (cell, p))
        for p in conns:
            if p not in pins or p in POWER:
                raise NetlistError("instance %s: cell %s has no pin %s" % (inst, cell, p))
        nodes = []
        for p in pins:
            if p in POWER:
                nodes.append(p)
            elif p not in conns:
                raise NetlistError("instance %s: pin %s of %s is unconnected" % (inst, p, cell))
            else:
                nodes.append(net_name(root(conns[p])))
        x = "x" + net_name(inst)
        if x in used:
            raise NetlistError("two instances named %s" % x)
        used.add(x)
        out.append("%s %s %s" % (x, " ".join(nodes), cell))
    out.append(".ends %s" % name)
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("--cells", required=True, help="the kit's standard-cell SPICE library")
    ap.add_argument("--out", required=True)
    ap.add_argument("--source", default="", help="what the netlist came from, for the first line")
    a = ap.parse_args(argv)
    try:
        with open(a.netlist) as f:
            verilog = f.read()
        with open(a.cells) as f:
            library = f.read()
        text = to_spice(verilog, library, a.source or a.netlist)
    except (OSError, NetlistError) as e:
        print("seq_spice: %s" % e, file=sys.stderr)
        return 2
    with open(a.out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
