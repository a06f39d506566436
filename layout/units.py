"""The drawn stack's netlist with its units as the schematic has them.

Magic extracts each finger of a ringed unit as a device of its own (w = 10u, no ng), which gives
each finger the model's bulk resistance 0.002*ng/w and so halves the body resistance of a unit
(ip/lira_stack.spice: the off-state shunt at X rests on it). This reads Magic's netlist (signoff
extract), checks that each of the schematic's transistors XMk has exactly m*ng fingers of
w/ng and l between its own nets, and writes each as the schematic does: one line of m units of
w, ng, with the junction areas and perimeters that Magic gave its fingers (summed per unit, on
the side they lie). Resistors and capacitors are kept as extracted, but for the resistors' bodies.

Magic makes the body of each poly resistor (its salicide-blocked poly, type pres) a node of its own:
the device's region, which the netlist's resistor line does not name, so the body's capacitances
(to the substrate under it and to the wiring beside it) hang on a node that connects to nothing but
capacitors (signoff holds it with 1e15 ohm to ground) and float at DC. The body is the resistor, a
uniform RC line from one end to the other; each of its capacitances is moved half to each end, the
line's first-order pi section (the charge that both ends draw together is the line's). A body is known by
its capacitances: the two largest to nets that the circuit connects (the resistors' bulk aside)
must be the ends of one resistor, and each resistor has one body; else units.py stops. A node that
still connects to nothing but capacitors stops it too.

Usage: python3 units.py SCHEMATIC EXTRACTED OUT [--separate]
  --separate: one line per unit (m lines of m=1) in place of one line with m.
"""
import re
import sys

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def num(s):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", s.strip().lower())
    if not m:
        raise ValueError(s)
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


def params(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def schematic_mos(path):
    devs = []
    for line in open(path):
        w = line.split()
        if w and w[0].upper().startswith("XM") and "sg13_hv_nmos" in w:
            p = params(w[6:])
            devs.append(dict(name=w[0], d=w[1], g=w[2], s=w[3], b=w[4], model=w[5],
                             w=num(p["w"]), l=num(p["l"]), ng=int(p.get("ng", 1)),
                             m=int(p.get("m", 1))))
    return devs


POLY_RES = {"rppd", "rhigh", "rsil"}


def nodes(w):
    """A netlist line's nodes: two for R and C, all words before the model for a subcircuit."""
    if w[0][0].lower() in "rc":
        return w[1:3]
    words = [x for x in w[1:] if "=" not in x]
    return words[:-1]


def fold_bodies(kept, ports, finger_nets):
    """Move each resistor body's capacitances half to each of its ends (see the module's text)."""
    caps, other = [], []
    for line in kept:
        w = line.split()
        if w[0][0].lower() == "c" and len(w) == 4:
            caps.append((line, w[1], w[2], num(w[3])))
        elif not w[0].lower().startswith("rfloat"):
            other.append(line)
    spell = {}
    connected = {n.lower() for n in ports} | {n.lower() for n in finger_nets}
    res, bulks = [], set()
    for line in other:
        w = line.split()
        connected |= {n.lower() for n in nodes(w)}
        for n in nodes(w):
            spell.setdefault(n.lower(), n)
        if w[0][0].lower() == "x" and any(x.lower() in POLY_RES for x in w if "=" not in x):
            res.append((w[0], w[1].lower(), w[2].lower()))
            bulks.add(w[3].lower())
    for _, a, b, _ in caps:
        spell.setdefault(a.lower(), a)
        spell.setdefault(b.lower(), b)
    floating = sorted({n.lower() for _, a, b, _ in caps for n in (a, b)} - connected)
    body = {}  # floating node: (resistor, end, end)
    for f in floating:
        to = {}
        for _, a, b, v in caps:
            a, b = a.lower(), b.lower()
            if f in (a, b) and a != b:
                n = b if a == f else a
                to[n] = to.get(n, 0.0) + v
        near = sorted((n for n in to if n in connected and n not in bulks), key=lambda n: -to[n])
        ends = set(near[:2])
        mine = [r for r in res if {r[1], r[2]} == ends]
        if len(near) < 2 or len(mine) != 1:
            sys.exit(f"units.py: net {spell[f]} connects to nothing but capacitors and is the body "
                     f"of no resistor (its largest capacitances: "
                     f"{', '.join(spell[n] for n in near[:3]) or 'none'})")
        if any(r == mine[0] for r in body.values()):
            sys.exit(f"units.py: two floating nets as the body of {mine[0][0]}")
        body[f] = mine[0]
    # fold the bodies one after another (a capacitance between two bodies ends as four quarters)
    kept_caps = [c for c in caps if c[1].lower() not in body and c[2].lower() not in body]
    moved = [(a.lower(), b.lower(), v) for _, a, b, v in caps
             if a.lower() in body or b.lower() in body]
    for f, (_, e1, e2) in body.items():
        nxt = []
        for a, b, v in moved:
            if f not in (a, b):
                nxt.append((a, b, v))
            elif a != b:
                n = b if a == f else a
                nxt += [(e1, n, v / 2), (e2, n, v / 2)]
        moved = nxt
    total, lost, pairs = sum(v for *_, v in moved), 0.0, {}
    for a, b, v in moved:
        if a == b:
            lost += v
            continue
        k = tuple(sorted((a, b)))
        pairs[k] = pairs.get(k, 0.0) + v
    out = other + [c[0] for c in kept_caps]
    out += [f"Cr{i} {spell[a]} {spell[b]} {v:.6g}\n" for i, ((a, b), v) in enumerate(pairs.items())]
    left = sorted({n.lower() for k in pairs for n in k} - connected)
    if left:
        sys.exit(f"units.py: nets that connect to nothing but capacitors: {', '.join(left)}")
    if body:
        print(f"units.py: {len(body)} resistor bodies ({', '.join(r[0] for r in body.values())}) "
              f"folded into their ends: {total * 1e15:.1f} fF moved, {lost * 1e15:.2f} fF of it "
              f"dropped (both halves on one net: a body to its own end)")
    return out


def main(sch, ext, out, separate=False):
    devs = schematic_mos(sch)
    kept, fingers, header, tail = [], [], None, []
    for line in open(ext):
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            header = line
        elif w[0].lower() == ".ends":
            tail.append(line)
        elif len(w) > 5 and w[5] == "sg13_hv_nmos":
            fingers.append((w[1:5], params(w[6:])))
        else:
            kept.append(line)
    lines = []
    used = 0
    for dv in devs:
        wf = dv["w"] / dv["ng"]
        mine = [(n, p) for n, p in fingers
                if n[1].lower() == dv["g"].lower()
                and {n[0].lower(), n[2].lower()} == {dv["d"].lower(), dv["s"].lower()}]
        want = dv["m"] * dv["ng"]
        if len(mine) != want:
            sys.exit(f"units.py: {dv['name']}: {len(mine)} fingers between its nets, {want} expected")
        area = {"d": [0.0, 0.0], "s": [0.0, 0.0]}
        for n, p in mine:
            if abs(num(p["w"]) - wf) > 0.01 * wf or abs(num(p["l"]) - dv["l"]) > 0.01 * dv["l"]:
                sys.exit(f"units.py: {dv['name']}: a finger of w={p['w']} l={p['l']}, "
                         f"not w={wf * 1e6:g}u l={dv['l'] * 1e6:g}u")
            dside = "d" if n[0].lower() == dv["d"].lower() else "s"
            sside = "s" if dside == "d" else "d"
            area[dside][0] += num(p["ad"])
            area[dside][1] += num(p["pd"])
            area[sside][0] += num(p["as"])
            area[sside][1] += num(p["ps"])
        u = dv["m"]
        size = (f"w={dv['w'] * 1e6:.6g}u l={dv['l'] * 1e6:.6g}u ng={dv['ng']} "
                f"ad={area['d'][0] / u * 1e12:.6g}p pd={area['d'][1] / u * 1e6:.6g}u "
                f"as={area['s'][0] / u * 1e12:.6g}p ps={area['s'][1] / u * 1e6:.6g}u pre_layout=0")
        # the extracted nets' names for the device's terminals (as Magic spelled them)
        n0 = mine[0][0]
        d = n0[0] if n0[0].lower() == dv["d"].lower() else n0[2]
        s = n0[2] if d is n0[0] else n0[0]
        g, b = n0[1], n0[3]
        if separate:
            lines += [f"{dv['name']}_{i} {d} {g} {s} {b} sg13_hv_nmos {size}\n" for i in range(u)]
        else:
            lines.append(f"{dv['name']} {d} {g} {s} {b} sg13_hv_nmos {size} m={u}\n")
        used += len(mine)
    if used != len(fingers):
        sys.exit(f"units.py: {len(fingers) - used} extracted transistors belong to no schematic device")
    kept = fold_bodies(kept, header.split()[2:], {n for ns, _ in fingers for n in ns})
    with open(out, "w") as f:
        f.write(f"* lira_stack as drawn: Magic's extraction ({ext}) with its fingers joined into the\n"
                f"* schematic's units by layout/units.py; resistors and capacitors as extracted, each\n"
                f"* resistor body's capacitances moved half to each of its ends (Cr)\n")
        f.write(header)
        f.writelines(lines + kept + tail)
    print(f"units.py: {used} fingers as {sum(d['m'] for d in devs)} units of "
          f"{len(devs)} devices, {len(kept)} other elements, in {out}")


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    main(*args[:3], separate="--separate" in sys.argv)
