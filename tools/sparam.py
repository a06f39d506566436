"""Insertion loss and phase error of the two states, from the sparam bench's .ac runs.

The bench drives RFIN from a 2 V source through 50 ohm into the 50 ohm system, so the incident wave
is 1 V and S21 = v(rfout) / 1 V. For each state (on, off) it writes
    wrdata FILE v(rfout)          (an .ac sweep, 0.8 to 1.2 GHz)
Figures:
    il_on_db, il_off_db  -20 log10 |S21| at the point nearest 1 GHz (within 1 MHz)
    phase_err_deg        max over 0.9 to 1.1 GHz (at least 21 points) of |wrap(ph_on - ph_off - 180)|

    python3 tools/sparam.py ON_FILE OFF_FILE [--col v(rfout)] [--vinc 1] [--f0 1e9]
"""

import argparse
import sys

import numpy as np

import wrdata
from wrdata import MeasureError

F0 = 1e9
F0_TOLERANCE = 1e6
BAND = (0.9e9, 1.1e9)
BAND_POINTS = 21


def s21(data, column="v(rfout)", v_inc=1.0):
    """S21 of an .ac file: the complex output column over the incident amplitude."""
    data.expect_scale("frequency")
    if not v_inc > 0:
        raise MeasureError(f"incident amplitude {v_inc} must be positive")
    return data.complex(column) / v_inc


def il_db(freq, s, f0=F0, tolerance=F0_TOLERANCE, path="data"):
    """Insertion loss -20 log10 |S21| at the point nearest f0, which must lie within tolerance."""
    index = int(np.argmin(np.abs(freq - f0)))
    if abs(freq[index] - f0) > tolerance:
        raise MeasureError(f"{path}: no point within {tolerance:g} Hz of {f0:g} Hz (nearest {freq[index]:g})")
    magnitude = abs(s[index])
    if magnitude == 0:
        raise MeasureError(f"{path}: S21 is zero at {freq[index]:g} Hz")
    return -20 * np.log10(magnitude)


def phase_err_deg(freq_on, s_on, freq_off, s_off, band=BAND, min_points=BAND_POINTS, paths=("on", "off")):
    """max over the band of |wrap(phase_on - phase_off - 180 deg)|, wrapped to (-180, 180]."""
    slack = 1e-9 * band[1]
    pick_on = (freq_on >= band[0] - slack) & (freq_on <= band[1] + slack)
    pick_off = (freq_off >= band[0] - slack) & (freq_off <= band[1] + slack)
    for path, pick in zip(paths, (pick_on, pick_off)):
        if pick.sum() < min_points:
            raise MeasureError(f"{path}: {pick.sum()} points from {band[0]:g} to {band[1]:g} Hz, "
                               f"at least {min_points} needed")
    f_on, f_off = freq_on[pick_on], freq_off[pick_off]
    if len(f_on) != len(f_off) or np.any(np.abs(f_on - f_off) > slack):
        raise MeasureError(f"{paths[0]} and {paths[1]}: different frequencies in the band")
    a, b = s_on[pick_on], s_off[pick_off]
    if np.any(a == 0) or np.any(b == 0):
        raise MeasureError(f"{paths[0]} or {paths[1]}: S21 is zero in the band, no phase")
    # angle(-a/b) = phase_on - phase_off - 180 deg, already wrapped.
    error = np.degrees(np.angle(-a / b))
    return float(np.max(np.abs(error)))


def measure(on_path, off_path, column="v(rfout)", v_inc=1.0, f0=F0):
    on, off = wrdata.read(on_path), wrdata.read(off_path)
    s_on, s_off = s21(on, column, v_inc), s21(off, column, v_inc)
    return {
        "il_on_db": il_db(on.scale, s_on, f0, path=on.path),
        "il_off_db": il_db(off.scale, s_off, f0, path=off.path),
        "phase_err_deg": phase_err_deg(on.scale, s_on, off.scale, s_off, paths=(on.path, off.path)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("on_file", help="the on state's wrdata file (.ac)")
    parser.add_argument("off_file", help="the off state's wrdata file (.ac)")
    parser.add_argument("--col", default="v(rfout)", help="complex output column (default v(rfout))")
    parser.add_argument("--vinc", type=float, default=1.0,
                        help="incident amplitude in V, half the source's (default 1: a 2 V source)")
    parser.add_argument("--f0", type=float, default=F0, help="loss frequency in Hz (default 1e9)")
    parser.add_argument("--dir", default=None, help="folder of relative file names (default $SIGNOFF_DIR, else .)")
    args = parser.parse_args(argv)
    return measure(wrdata.resolve(args.on_file, args.dir), wrdata.resolve(args.off_file, args.dir),
                   args.col, args.vinc, args.f0)


if __name__ == "__main__":
    sys.exit(wrdata.run(main))
