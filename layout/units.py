"""The drawn stack's netlist with its units as the schematic has them.

Magic extracts each finger of a ringed unit as a device of its own (w = 10u, no ng), which gives
each finger the model's bulk resistance 0.002*ng/w and so halves the body resistance of a unit
(ip/lira_stack.spice: the off-state shunt at X rests on it). This reads Magic's netlist (signoff
extract), checks that each of the schematic's transistors XMk has exactly m*ng fingers of
w/ng and l between its own nets, and writes each as the schematic does: one line of m units of
w, ng, with the junction areas and perimeters that Magic gave its fingers (summed per unit, on
the side they lie). Resistors and every capacitor are kept as extracted.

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
    with open(out, "w") as f:
        f.write(f"* lira_stack as drawn: Magic's extraction ({ext}) with its fingers joined into the\n"
                f"* schematic's units by layout/units.py; capacitors and resistors as extracted\n")
        f.write(header)
        f.writelines(lines + kept + tail)
    print(f"units.py: {used} fingers as {sum(d['m'] for d in devs)} units of "
          f"{len(devs)} devices, {len(kept)} other elements, in {out}")


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    main(*args[:3], separate="--separate" in sys.argv)
