"""On-resistance check: four-wire DC value of each stack against Re Z of its 1 GHz on-state reflection.

The ron bench writes, from an .ac run with each stack on,
    wrdata FILE gamma_a gamma_b            (complex one-port Gamma at X, reference Z0)
or  wrdata FILE v_a i_a v_b i_b            (complex voltage at X and current into X)
and gives the four-wire values R_4wire of stack A and B (from its DC voltages) as numbers or as
FILE:NAME, the last 'NAME = number' line of FILE (for instance the deck's own run.log).
Z = Z0 (1 + Gamma) / (1 - Gamma), or Z = v / i; ron_err_pct = 100 |R_4wire / Re Z - 1|.
Figures: rez_a_ohm, rez_b_ohm, ron_err_a_pct, ron_err_b_pct.

    python3 tools/ron.py FILE --r4a R|FILE:NAME --r4b R|FILE:NAME
                         [--gamma-a gamma_a --gamma-b gamma_b | --va C --ia C --vb C --ib C]
                         [--z0 50] [--f0 1e9]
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
    args = parser.parse_args(argv)
    vi = (args.va, args.ia, args.vb, args.ib)
    if any(vi) and not all(vi):
        raise MeasureError("give all four of --va --ia --vb --ib, or none")
    r4_a, r4_b = wrdata.value_arg(args.r4a, args.dir), wrdata.value_arg(args.r4b, args.dir)
    return measure(wrdata.resolve(args.file, args.dir), r4_a, r4_b, (args.gamma_a, args.gamma_b),
                   vi if all(vi) else None, args.z0, args.f0)


if __name__ == "__main__":
    sys.exit(wrdata.run(main))
