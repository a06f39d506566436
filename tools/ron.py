"""On-resistance check: four-wire DC value of each stack against Re Z of its 1 GHz on-state reflection.

The ron bench writes, from an .ac run with each stack on,
    wrdata FILE gamma_a gamma_b            (complex one-port Gamma at X, reference Z0)
or  wrdata FILE v_a i_a v_b i_b            (complex voltage at X and current into X)
and gives the four-wire values R_4wire of stack A and B (from its DC voltages) as numbers or as
FILE:NAME, the last 'NAME = number' line of FILE (for instance the deck's own run.log).
Z = Z0 (1 + Gamma) / (1 - Gamma), or Z = v / i; ron_err_pct = 100 |R_4wire / Re Z - 1|.
Figures: rez_a_ohm, rez_b_ohm, ron_err_a_pct, ron_err_b_pct.

With --test-mode FILE (the transient's control pins: v(test), v(xl.hiz), v(xl.on_a), v(xl.on_b) and
v(vss), the chip's ground, each pin read against it at --vddl / 2) it also prints the sequencer's HIZ
order (the architecture's Modes; second review of the plan, case 4), over every change of ON_A or
ON_B (a 50 % crossing) from TEST's rise on:
    hiz_lead_ns      the least time from HIZ's last fall to a change; negative if HIZ was high at a
                     change (then minus the time since it rose). A change before HIZ has ever been high
                     (the normal-mode chips and the entry, with the biases driving since before test
                     mode) has no fall to lead it and is not judged here
    hiz_after_on_ns  the least time from a change to HIZ's next rise (a change after which HIZ never
                     rises in the record is not judged: the bias keeps driving)
    hiz_changes      the number of ON changes judged
A record with no TEST rise, no ON change after it, no change led by a HIZ fall or none followed by
a HIZ rise fails.

    python3 tools/ron.py FILE --r4a R|FILE:NAME --r4b R|FILE:NAME
                         [--gamma-a gamma_a --gamma-b gamma_b | --va C --ia C --vb C --ib C]
                         [--z0 50] [--f0 1e9] [--test-mode FILE --vddl V]
"""

import argparse
import sys

import numpy as np

import wrdata
from wrdata import MeasureError

F0_TOLERANCE = 1e6


def rez_from_gamma(gamma, z0=50.0):
    """Re Z of a reflection coefficient at reference z0."""
    if not z0 > 0:
        raise MeasureError(f"reference impedance {z0} must be positive")
    if gamma == 1:
        raise MeasureError("Gamma = 1: an open, no finite impedance")
    return float(np.real(z0 * (1 + gamma) / (1 - gamma)))


def rez_from_vi(v, i):
    """Re Z of a voltage and the current into the port."""
    if i == 0:
        raise MeasureError("zero current: no impedance")
    return float(np.real(v / i))


def ron_err_pct(r_4wire, rez):
    """100 |R_4wire / Re Z - 1|; Re Z must be positive (a passive on-state stack)."""
    if not rez > 0:
        raise MeasureError(f"Re Z = {rez:.6g} ohm is not positive: not a passive on-state impedance")
    if not r_4wire > 0:
        raise MeasureError(f"R_4wire = {r_4wire:.6g} ohm is not positive")
    return 100.0 * abs(r_4wire / rez - 1.0)


def crossings(t, v, level):
    """[(time, +1 rising or -1 falling)] of v through level, linearly interpolated, in time order."""
    t, v = np.asarray(t, float), np.asarray(v, float) - level
    out = []
    for k in np.nonzero((v[:-1] < 0) != (v[1:] < 0))[0]:
        tc = t[k] + (t[k + 1] - t[k]) * (-v[k]) / (v[k + 1] - v[k])
        out.append((float(tc), 1 if v[k + 1] > v[k] else -1))
    return out


def hiz_order(t, test, hiz, on_a, on_b, half):
    """(hiz_lead, hiz_after_on, changes judged) in the units of t, as the module's docstring defines."""
    t = np.asarray(t, float)
    rises = [tc for tc, d in crossings(t, test, half) if d > 0]
    if not rises:
        raise MeasureError("TEST never rises: no test mode in the record")
    t_test = rises[0]
    changes = sorted(tc for v in (on_a, on_b) for tc, _ in crossings(t, v, half) if tc >= t_test)
    if not changes:
        raise MeasureError("no change of ON_A or ON_B after TEST rose")
    edges = crossings(t, hiz, half)
    high_at_start = float(np.asarray(hiz, float)[0]) > half
    leads, afters = [], []
    for tc in changes:
        before = [(te, d) for te, d in edges if te <= tc]
        if before:
            te, d = before[-1]
            leads.append(tc - te if d < 0 else -(tc - te))
        elif high_at_start:
            leads.append(-(tc - t[0]))
        later = [te for te, d in edges if te > tc and d > 0]
        if later:
            afters.append(later[0] - tc)
    if not leads:
        raise MeasureError("no ON change is led by a fall of HIZ: its lead cannot be judged")
    if not afters:
        raise MeasureError("HIZ never rises after an ON change: its order after ON cannot be judged")
    return min(leads), min(afters), len(changes)


def test_mode(path, vddl):
    """The HIZ order figures from the test-mode transient's file (ns)."""
    if not vddl > 0:
        raise MeasureError(f"VDDL {vddl} must be positive")
    data = wrdata.read(path)
    data.expect_scale("time")
    vss = data.real("v(vss)")
    pins = [data.real(name) - vss for name in ("v(test)", "v(xl.hiz)", "v(xl.on_a)", "v(xl.on_b)")]
    lead, after, n = hiz_order(data.scale, *pins, vddl / 2)
    return {"hiz_lead_ns": lead * 1e9, "hiz_after_on_ns": after * 1e9, "hiz_changes": n}


def measure(path, r4_a, r4_b, gamma=("gamma_a", "gamma_b"), vi=None, z0=50.0, f0=1e9):
    data = wrdata.read(path)
    data.expect_scale("frequency")
    k = wrdata.nearest(data, f0, F0_TOLERANCE, "frequency")
    if vi is not None:
        va, ia, vb, ib = (data.complex(name)[k] for name in vi)
        rez_a, rez_b = rez_from_vi(va, ia), rez_from_vi(vb, ib)
    else:
        rez_a = rez_from_gamma(data.complex(gamma[0])[k], z0)
        rez_b = rez_from_gamma(data.complex(gamma[1])[k], z0)
    return {
        "rez_a_ohm": rez_a,
        "rez_b_ohm": rez_b,
        "ron_err_a_pct": ron_err_pct(r4_a, rez_a),
        "ron_err_b_pct": ron_err_pct(r4_b, rez_b),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file of the .ac run")
    parser.add_argument("--r4a", required=True, help="stack A's four-wire R in ohm, or FILE:NAME")
    parser.add_argument("--r4b", required=True, help="stack B's four-wire R in ohm, or FILE:NAME")
    parser.add_argument("--gamma-a", default="gamma_a", help="stack A's complex Gamma column (gamma_a)")
    parser.add_argument("--gamma-b", default="gamma_b", help="stack B's complex Gamma column (gamma_b)")
    parser.add_argument("--va", help="stack A's complex voltage column (with --ia --vb --ib: Z = v/i)")
    parser.add_argument("--ia", help="stack A's complex current column, into X")
    parser.add_argument("--vb", help="stack B's complex voltage column")
    parser.add_argument("--ib", help="stack B's complex current column, into X")
    parser.add_argument("--z0", type=float, default=50.0, help="Gamma's reference impedance, ohm (50)")
    parser.add_argument("--f0", type=float, default=1e9, help="frequency, Hz (1e9), within 1 MHz")
    parser.add_argument("--dir", default=None, help="folder of relative file names (default $SIGNOFF_DIR, else .)")
    parser.add_argument("--test-mode", help="the test-mode transient's control pins (wrdata file)")
    parser.add_argument("--vddl", type=float, help="the logic supply, V (with --test-mode)")
    args = parser.parse_args(argv)
    if args.test_mode and args.vddl is None:
        raise MeasureError("--test-mode needs --vddl")
    vi = (args.va, args.ia, args.vb, args.ib)
    if any(vi) and not all(vi):
        raise MeasureError("give all four of --va --ia --vb --ib, or none")
    r4_a, r4_b = wrdata.value_arg(args.r4a, args.dir), wrdata.value_arg(args.r4b, args.dir)
    figures = measure(wrdata.resolve(args.file, args.dir), r4_a, r4_b, (args.gamma_a, args.gamma_b),
                      vi if all(vi) else None, args.z0, args.f0)
    if args.test_mode:
        figures.update(test_mode(wrdata.resolve(args.test_mode, args.dir), args.vddl))
    return figures


if __name__ == "__main__":
    sys.exit(wrdata.run(main))
