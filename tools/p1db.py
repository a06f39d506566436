"""Input 1 dB compression point from the p1db bench's stepped-power transient.

The bench steps the available input power from P0 to P1 dBm in steps of PSTEP dB, each step lasting
NCYC carrier periods, the first starting at T0, and writes
    wrdata FILE v(rfout) [v(rfin)]
Each step's output amplitude is the one-bin DFT at f0 over its last NWIN periods; output power is
into R (50 ohm); gain = Pout - Pin. The small-signal gain is the mean of the first two steps'.
P1dB is the input power where the gain first falls 1 dB below it, linearly interpolated between
steps; if it never does, P1dB is the sweep's top and p1db_compressed = 0.
With --rfin COL the file's input column checks the step plan: it must hold within 0.2 dB from period to
period over each window and rise PSTEP +- 0.5 dB from step to step.
Figures: p1db_dbm, p1db_compressed, gain_ss_db.

    python3 tools/p1db.py FILE [--col v(rfout)] [--rfin v(rfin)] [--p0 0] [--p1 22] [--pstep 1]
                               [--ncyc 10] [--nwin 5] [--f0 1e9] [--t0 0] [--r 50]
"""

import argparse
import sys

import numpy as np

import wrdata
from wrdata import MeasureError

SAMPLES_PER_PERIOD = 128  # DFT grid
MIN_NATIVE_PER_PERIOD = 10  # the file must hold at least this many points a period in each window
PLAN_TOLERANCE_DB = 0.5  # step to step, against pstep
PLAN_STEADY_DB = 0.2  # period to period inside one window


def bin_amplitude(time, values, f0, start, periods, path="data"):
    """Complex amplitude at f0 of values over [start, start + periods/f0] (one-bin DFT)."""
    period = 1.0 / f0
    stop = start + periods * period
    slack = 1e-3 * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"{path}: window {start:.6g} to {stop:.6g} s lies outside the data "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = np.count_nonzero((time >= start - slack) & (time <= stop + slack))
    if inside < MIN_NATIVE_PER_PERIOD * periods:
        raise MeasureError(f"{path}: {inside} points from {start:.6g} to {stop:.6g} s, at least "
                           f"{MIN_NATIVE_PER_PERIOD} a carrier period needed")
    count = int(round(periods * SAMPLES_PER_PERIOD))
    grid = start + np.arange(count) * (period / SAMPLES_PER_PERIOD)
    samples = np.interp(grid, time, values)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * f0 * grid))


def dbm(amplitude, resistance=50.0):
    """Power of a sine of this peak amplitude into resistance, in dBm."""
    if amplitude <= 0:
        raise MeasureError("zero output amplitude: no power to take in dB")
    return 10 * np.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def step_plan(p0, p1, pstep):
    if not pstep > 0 or not p1 > p0:
        raise MeasureError(f"step plan {p0} to {p1} dBm in {pstep} dB does not rise")
    steps = (p1 - p0) / pstep
    if abs(steps - round(steps)) > 1e-6:
        raise MeasureError(f"step plan {p0} to {p1} dBm is not a whole number of {pstep} dB steps")
    return p0 + pstep * np.arange(int(round(steps)) + 1)


def step_amplitudes(time, values, f0, t0, ncyc, nwin, count, path="data"):
    """|one-bin amplitude| over the last nwin periods of each of count steps of ncyc periods."""
    if not 0 < nwin <= ncyc:
        raise MeasureError(f"window of {nwin} periods does not fit a step of {ncyc}")
    period = 1.0 / f0
    return np.array([abs(bin_amplitude(time, values, f0, t0 + ((k + 1) * ncyc - nwin) * period, nwin, path))
                     for k in range(count)])


def check_plan(time, values, f0, t0, ncyc, nwin, pstep, count, what="input"):
    """The input column must hold still over each DFT window and rise pstep from step to step."""
    period = 1.0 / f0
    levels = []
    for k in range(count):
        start = t0 + ((k + 1) * ncyc - nwin) * period
        cycles = np.array([abs(bin_amplitude(time, values, f0, start + n * period, 1, what)) for n in range(nwin)])
        if np.any(cycles <= 0):
            raise MeasureError(f"{what} has no carrier in step {k}")
        spread = 20 * np.log10(cycles.max() / cycles.min())
        if spread > PLAN_STEADY_DB:
            raise MeasureError(f"{what} changes {spread:.3f} dB inside step {k}'s window: the step plan "
                               f"does not match the file")
        levels.append(20 * np.log10(np.mean(cycles)))
    rise = np.diff(levels)
    worst = int(np.argmax(np.abs(rise - pstep)))
    if abs(rise[worst] - pstep) > PLAN_TOLERANCE_DB:
        raise MeasureError(f"{what} rises {rise[worst]:.3f} dB into step {worst + 1}, the plan says {pstep} dB: "
                           f"the step plan does not match the file")


def p1db(pin_dbm, gain_db):
    """(P1dB in dBm, compressed 0/1, small-signal gain) from the gain per step."""
    pin_dbm, gain_db = np.asarray(pin_dbm, float), np.asarray(gain_db, float)
    if len(pin_dbm) < 3 or len(gain_db) != len(pin_dbm):
        raise MeasureError(f"{len(pin_dbm)} steps: at least 3 needed, with one gain each")
    if not np.all(np.isfinite(gain_db)):
        raise MeasureError("a step's gain is not finite")
    gain_ss = float(np.mean(gain_db[:2]))
    limit = gain_ss - 1.0
    below = np.nonzero(gain_db <= limit)[0]
    if len(below) == 0:
        return float(pin_dbm[-1]), 0, gain_ss
    k = int(below[0])
    if k == 0:
        raise MeasureError(f"the first step's gain {gain_db[0]:.3f} dB is already 1 dB below the small-signal "
                           f"gain {gain_ss:.3f} dB: the first two steps are not small-signal")
    fraction = (gain_db[k - 1] - limit) / (gain_db[k - 1] - gain_db[k])
    return float(pin_dbm[k - 1] + fraction * (pin_dbm[k] - pin_dbm[k - 1])), 1, gain_ss


def measure(path, column="v(rfout)", rfin=None, p0=0.0, p1=22.0, pstep=1.0, ncyc=10, nwin=5, f0=1e9,
            t0=0.0, resistance=50.0):
    data = wrdata.read(path)
    time = data.expect_scale("time")
    pin = step_plan(p0, p1, pstep)
    out = step_amplitudes(time, data.real(column), f0, t0, ncyc, nwin, len(pin), data.path)
    if rfin is not None:
        check_plan(time, data.real(rfin), f0, t0, ncyc, nwin, pstep, len(pin), f"{data.path}: {rfin}")
    gain = np.array([dbm(a, resistance) for a in out]) - pin
    point, compressed, gain_ss = p1db(pin, gain)
    return {"p1db_dbm": point, "p1db_compressed": compressed, "gain_ss_db": gain_ss}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file", help="the stepped-power run's wrdata file (.tran)")
    parser.add_argument("--col", default="v(rfout)", help="output column (default v(rfout))")
    parser.add_argument("--rfin", default=None, help="input column, to check the step plan (optional)")
    parser.add_argument("--p0", type=float, default=0.0, help="first step's available power, dBm (0)")
    parser.add_argument("--p1", type=float, default=22.0, help="last step's available power, dBm (22)")
    parser.add_argument("--pstep", type=float, default=1.0, help="step in dB (1)")
    parser.add_argument("--ncyc", type=int, default=10, help="carrier periods a step (10)")
    parser.add_argument("--nwin", type=int, default=5, help="periods of each step's DFT window, its last (5)")
    parser.add_argument("--f0", type=float, default=1e9, help="carrier in Hz (1e9)")
    parser.add_argument("--t0", type=float, default=0.0, help="first step's start in s (0)")
    parser.add_argument("--r", type=float, default=50.0, help="load in ohm (50)")
    parser.add_argument("--dir", default=None, help="folder of relative file names (default $SIGNOFF_DIR, else .)")
    args = parser.parse_args(argv)
    return measure(wrdata.resolve(args.file, args.dir), args.col, args.rfin, args.p0, args.p1, args.pstep,
                   args.ncyc, args.nwin, args.f0, args.t0, args.r)


if __name__ == "__main__":
    sys.exit(wrdata.run(main))
