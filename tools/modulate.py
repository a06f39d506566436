"""Edge, chip and pulse measurement of the modulate bench's two transient runs.

The bench runs the code twice, the carrier inverted in the second run, and writes each run as
    wrdata FILE v(rfout)          (.tran, max step 10 ps)
Method (architecture.md, "Edge measurement"; design-review.md O3):
  - both runs are interpolated onto one uniform grid, 100 points a carrier period;
  - d = (v1 - v2)/2 follows the carrier; p = (v1 + v2)/2 does not (the Cc charge each edge pushes
    through the hybrid): pulse_v = max |p| from the first chip's start to the last chip's end;
  - I, Q = d * 2 cos(2 pi f0 t), d * 2 sin(2 pi f0 t), each a moving average over one carrier
    period, centred (so the data must reach half a period before the first chip and after the last);
  - settled states: the I/Q centroid of the last 40% of every 1-chip, and of every 0-chip;
    settled_amp_v = half their distance;
  - projection: onto the line between the centroids, from their midpoint, the 1-centroid at +1 and
    the 0-centroid at -1;
  - a chip is wrong where its mean projection over its last 40% has the wrong sign or a magnitude
    below 0.5; chip_errors = their count. If settled_amp_v < min_amp, every chip is wrong and no
    edge is measured: the command prints chip_errors, pulse_v and settled_amp_v, then fails;
  - each chip boundary where the code changes is an edge: the 10-90% time from the crossing of -0.8
    to that of +0.8 (falling: +0.8 to -0.8), searched from the previous chip's last 40% to the end of
    the new chip; the 10% crossing is the last one before the 90% crossing. An edge that does not
    reach 90% in its chip counts from its 10% crossing to the chip's end (a lower bound), one that
    does not leave its 10% level counts the whole chip, one that did not sit beyond its 10% level
    in the previous chip's last 40% counts from there; each of these sets edge_complete = 0.
Figures: edge_ns (worst edge), edge_rise_ns, edge_fall_ns (worst of each kind), edge_complete,
chip_errors, pulse_v, settled_amp_v. The command prints a worst edge only where every edge it covers
finished: an incomplete edge's time is a bound, not a reading, so for that kind (and for edge_ns)
it prints edge_ns_at_least (edge_rise_ns_at_least, edge_fall_ns_at_least) instead, and a row on
edge_ns then has no figure.

    python3 tools/modulate.py RUN1 RUN2 --code 0110... --t-start SECONDS --min-amp VOLTS
                              [--rate 100e6] [--f0 1e9] [--col v(rfout)]
"""

import argparse
import sys

import numpy as np

import wrdata
from wrdata import MeasureError, PartlyMeasured

POINTS_PER_PERIOD = 100  # uniform grid; the one-period average is exactly this many points
MAX_GAP_PERIODS = 0.1  # the data may not skip more than a tenth of a carrier period
SETTLED = 0.6  # a chip's settled part is its last 40%
LEVEL = 0.8  # 10% and 90% of the -1 to +1 swing
CHIP_MIN = 0.5  # a chip's mean projection must reach half the settled amplitude


class Result:
    """Everything measured: figures, and per chip and per edge detail for tests and notes."""

    def __init__(self):
        self.figures = {}
        self.chip_means = None  # mean projection over each chip's last 40%
        self.wrong_chips = []  # indices of wrong chips
        self.edges = []  # (boundary index, "rise" or "fall", ns, complete)
        self.time = None  # centre times of the one-period averages
        self.projection = None  # the projection at those times (+1: 1-chips' state, -1: 0-chips')


def parse_code(code):
    code = code.strip()
    if len(code) < 2 or set(code) - {"0", "1"}:
        raise MeasureError(f"code {code!r} is not a string of 0 and 1 of two chips or more")
    if "01" not in code or "10" not in code:
        raise MeasureError(f"code {code} needs a rising and a falling edge")
    return [int(c) for c in code]


def _check_span(time, start, stop, period, path):
    slack = 1e-6 * period
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"{path}: data from {time[0]:.6g} to {time[-1]:.6g} s; the measurement needs "
                           f"{start:.6g} to {stop:.6g} s (the code, and half a carrier period each side)")
    low = max(int(np.searchsorted(time, start, "right")) - 1, 0)  # last point at or before start
    high = min(int(np.searchsorted(time, stop, "left")), len(time) - 1)  # first point at or after stop
    gap = np.max(np.diff(time[low:high + 1])) if high > low else np.inf
    if gap > MAX_GAP_PERIODS * period:
        raise MeasureError(f"{path}: a step of {gap:.3g} s in the data, at most {MAX_GAP_PERIODS * period:.3g} s "
                           f"(a tenth of a carrier period) can be resampled")


def _moving_average(values, count):
    total = np.concatenate([[0.0], np.cumsum(values)])
    return (total[count:] - total[:-count]) / count


def _crossing(times, values, j, level):
    """Time where values crosses level between samples j and j + 1."""
    v0, v1 = values[j], values[j + 1]
    return times[j] + (level - v0) / (v1 - v0) * (times[j + 1] - times[j])


def edge_time(times, s, chip_end, chip):
    """10-90% time of an upward edge of s (-1 to +1) over the search window; (seconds, complete)."""
    below = np.nonzero(s <= -LEVEL)[0]
    if len(below) == 0:
        # It never sat at its 10% level here: count from the window's start; already past 90%, a chip.
        above = np.nonzero(s >= LEVEL)[0]
        if len(above) == 0:
            return chip_end - times[0], False
        if above[0] == 0:
            return chip, False
        return _crossing(times, s, above[0] - 1, LEVEL) - times[0], False
    above = np.nonzero(s[below[0]:] >= LEVEL)[0]
    if len(above):
        j90 = below[0] + above[0]
        last = below[below < j90][-1]  # the 10% crossing is the last one before the 90% crossing
        return _crossing(times, s, j90 - 1, LEVEL) - _crossing(times, s, last, -LEVEL), True
    last = below[-1]
    if last == len(s) - 1:
        return chip, False  # it never left its 10% level: the whole chip
    return chip_end - _crossing(times, s, last, -LEVEL), False  # lower bound


def analyse(time1, v1, time2, v2, code, t_start, min_amp, rate=100e6, f0=1e9, paths=("run1", "run2")):
    """Measure two runs (carrier, inverted carrier) of the code; returns a Result."""
    chips = parse_code(code if isinstance(code, str) else "".join(str(int(c)) for c in code))
    if not (rate > 0 and f0 > 0 and np.isfinite(t_start) and min_amp >= 0):
        raise MeasureError(f"rate {rate}, f0 {f0}, t_start {t_start}, min_amp {min_amp}: not a measurement plan")
    period, chip = 1.0 / f0, 1.0 / rate
    if chip < 2 * period:
        raise MeasureError(f"a chip of {chip:.3g} s is shorter than two carrier periods")
    count = len(chips)
    t_end = t_start + count * chip
    first, last = t_start - period / 2, t_end + period / 2
    for time, path in zip((time1, time2), paths):
        _check_span(time, first, last, period, path)

    dt = period / POINTS_PER_PERIOD
    grid = first + dt * np.arange(int(np.floor((last - first) / dt + 1e-6)) + 1)
    a = np.interp(grid, time1, v1)
    b = np.interp(grid, time2, v2)
    d, p = (a - b) / 2, (a + b) / 2

    result = Result()
    in_code = (grid >= t_start - 1e-6 * dt) & (grid <= t_end + 1e-6 * dt)
    pulse_v = float(np.max(np.abs(p[in_code])))

    omega = 2 * np.pi * f0
    i_avg = _moving_average(d * 2 * np.cos(omega * grid), POINTS_PER_PERIOD)
    q_avg = _moving_average(d * 2 * np.sin(omega * grid), POINTS_PER_PERIOD)
    z = i_avg + 1j * q_avg
    tq = grid[:len(z)] + (POINTS_PER_PERIOD - 1) * dt / 2  # centre of each average

    starts = t_start + chip * np.arange(count)
    slack = 1e-6 * dt
    windows = [(tq >= s0 + SETTLED * chip - slack) & (tq <= s0 + chip + slack) for s0 in starts]
    if any(not w.any() for w in windows):
        raise MeasureError(f"{paths[0]}: a chip's settled window holds no point")
    ones = np.concatenate([z[w] for w, c in zip(windows, chips) if c == 1])
    zeros = np.concatenate([z[w] for w, c in zip(windows, chips) if c == 0])
    c1, c0 = ones.mean(), zeros.mean()
    settled_amp = abs(c1 - c0) / 2
    result.figures.update({"pulse_v": pulse_v, "settled_amp_v": settled_amp})
    if not settled_amp >= min_amp or settled_amp == 0:
        # No modulation worth the name: every chip is wrong, and an edge read on what is left would
        # be noise, so none is printed and the command fails after the figures it has.
        result.wrong_chips = list(range(count))
        result.figures["chip_errors"] = count
        raise PartlyMeasured(f"{paths[0]}, {paths[1]}: settled amplitude {settled_amp:.4g} V is below min_amp "
                             f"{min_amp:.4g} V: every chip wrong, no edge measured", result.figures)

    mid = (c1 + c0) / 2
    projection = np.real((z - mid) * np.conj(c1 - c0)) / (abs(c1 - c0) ** 2 / 2)
    result.time, result.projection = tq, projection
    result.chip_means = np.array([projection[w].mean() for w in windows])
    sign = np.array([1 if c else -1 for c in chips])
    result.wrong_chips = [k for k in range(count) if result.chip_means[k] * sign[k] < CHIP_MIN]

    for k in range(1, count):
        if chips[k] == chips[k - 1]:
            continue
        kind = "rise" if chips[k] == 1 else "fall"
        chip_end = starts[k] + chip
        span = (tq >= starts[k - 1] + SETTLED * chip - slack) & (tq <= chip_end + slack)
        s = projection[span] if kind == "rise" else -projection[span]
        seconds, complete = edge_time(tq[span], s, chip_end, chip)
        result.edges.append((k, kind, seconds * 1e9, complete))

    rise = [e[2] for e in result.edges if e[1] == "rise"]
    fall = [e[2] for e in result.edges if e[1] == "fall"]
    result.figures.update({
        "edge_ns": max(rise + fall),
        "edge_rise_ns": max(rise),
        "edge_fall_ns": max(fall),
        "edge_complete": int(all(e[3] for e in result.edges)),
        "chip_errors": len(result.wrong_chips),
    })
    return result


def measure(run1, run2, code, t_start, min_amp, rate=100e6, f0=1e9, column="v(rfout)"):
    one, two = wrdata.read(run1), wrdata.read(run2)
    result = analyse(one.expect_scale("time"), one.real(column), two.expect_scale("time"), two.real(column),
                     code, t_start, min_amp, rate, f0, (one.path, two.path))
    order = ["edge_ns", "edge_complete", "chip_errors", "pulse_v", "settled_amp_v", "edge_rise_ns", "edge_fall_ns"]
    done = {kind: all(e[3] for e in result.edges if e[1] == kind) for kind in ("rise", "fall")}
    done["edge"] = done["rise"] and done["fall"]
    printed = {}
    for name in order:
        kind = {"edge_ns": "edge", "edge_rise_ns": "rise", "edge_fall_ns": "fall"}.get(name)
        printed[name if kind is None or done[kind] else f"{name}_at_least"] = result.figures[name]
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run1", help="wrdata file of the run with the carrier (.tran)")
    parser.add_argument("run2", help="wrdata file of the run with the carrier inverted (.tran)")
    parser.add_argument("--code", required=True, help="the chips as 0 and 1, first chip first")
    parser.add_argument("--t-start", type=float, required=True, help="first chip's start, s")
    parser.add_argument("--min-amp", type=float, required=True,
                        help="least settled amplitude, V; below it every chip counts wrong")
    parser.add_argument("--rate", type=float, default=100e6, help="chip rate, chips/s (100e6)")
    parser.add_argument("--f0", type=float, default=1e9, help="carrier, Hz (1e9)")
    parser.add_argument("--col", default="v(rfout)", help="output column (default v(rfout))")
    parser.add_argument("--dir", default=None, help="folder of relative file names (default $SIGNOFF_DIR, else .)")
    args = parser.parse_args(argv)
    return measure(wrdata.resolve(args.run1, args.dir), wrdata.resolve(args.run2, args.dir), args.code,
                   args.t_start, args.min_amp, args.rate, args.f0, args.col)


if __name__ == "__main__":
    sys.exit(wrdata.run(main))
