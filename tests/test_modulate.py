"""modulate: edges, chips and the carrier-independent pulse, on synthetic runs with known answers.

Synthetic runs: d(t) = A a(t) cos(w t + phi0) (amplitude ramp through zero, as a shunt switch does)
or A cos(w t + phi0 + pi (1 - a(t)) / 2) (phase rotation), where a(t) goes linearly from -1 to +1
(or back) over D at each change of the code. Run 1 is p + d, run 2 is p - d. Both are sampled at
uneven steps of 3 to 10 ps, each run on its own times, as ngspice does.

The one-period average turns a linear ramp of D into a smoother one: near each corner the ramp reads
(t + T/2)^2 / (2 T D), so 10-90% reads D - 2 (sqrt(0.2 T D) - T/2) for D up to 5 T: 2.0858 ns for
D = 2.5 ns (whose own 10-90% is 2.0 ns). That is the window's share. On top of it the average leaks
the 2 f0 image of a moving envelope, which moves one edge by up to about 0.16 ns with the carrier's
phase at the edge (more for a phase rotation); averaged over the carrier's phase the reading is the
window's value within 0.02 ns. Each edge is held within 0.005 ns to reference(), the same method
done by brute force in continuous time from the analytic signal (the tool resamples and interpolates
uneven samples; the reference does neither).
"""

import numpy as np
import pytest

import modulate
from conftest import write_wrdata
from wrdata import MeasureError

F0, RATE, T_START, AMP = 1e9, 100e6, 6e-9, 0.8
T = 1 / F0
CODE = "0110100110010110"  # rises at 1 4 7 11 13, falls at 3 5 9 12 15
RISES, FALLS = [1, 4, 7, 11, 13], [3, 5, 9, 12, 15]
LEAK_NS = 0.2  # the most the 2 f0 image moves one edge here (see above)


def window_reading(d):
    """10-90% reading of a linear ramp of d seconds through the one-period average, ns."""
    assert d <= 5 * T
    return (d - 2 * (np.sqrt(0.2 * T * d) - T / 2)) * 1e9


def times(t_stop, rng):
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(3e-12, 10e-12, int(t_stop / 3e-12) + 10))])
    return t[t <= t_stop + 10e-12]


def baseband(t, code, ramp, rate=RATE, t_start=T_START):
    """a(t): code[0]'s level, then a linear ramp of ramp[k] (or ramp) seconds at each change."""
    code = [int(c) for c in code]
    a = np.full_like(t, 2.0 * code[0] - 1)
    for k in range(1, len(code)):
        if code[k] != code[k - 1]:
            d = ramp.get(k, ramp["default"]) if isinstance(ramp, dict) else ramp
            a += 2.0 * (code[k] - code[k - 1]) * np.clip((t - t_start - k / rate) / d, 0, 1)
    return a


def carrier(t, a, phi0, mode, amp=AMP):
    if mode == "amp":
        return amp * a * np.cos(2 * np.pi * F0 * t + phi0)
    return amp * np.cos(2 * np.pi * F0 * t + phi0 + np.pi * (1 - a) / 2)


def make_runs(code=CODE, ramp=2.5e-9, phi0=0.6, mode="amp", pulse=None, seed=1, rate=RATE, amp=AMP,
              scale=None, extra=3e-9):
    """Two runs (t1, v1), (t2, v2); scale(t) multiplies the envelope (a weak chip)."""
    rng = np.random.default_rng(seed)
    t_stop = T_START + len(code) / rate + extra
    runs = []
    for sign in (1, -1):
        t = times(t_stop, rng)
        d = carrier(t, baseband(t, code, ramp, rate), phi0, mode, amp)
        if scale is not None:
            d *= scale(t)
        runs.append((t, sign * d + (pulse(t) if pulse else 0.0)))
    return runs


def analyse(runs, code=CODE, min_amp=0.2, rate=RATE):
    (t1, v1), (t2, v2) = runs
    return modulate.analyse(t1, v1, t2, v2, code, T_START, min_amp, rate, F0)


def edge_ns(result, k):
    return {e[0]: e[2] for e in result.edges}[k]


def reference(code=CODE, ramp=2.5e-9, phi0=0.6, mode="amp", rate=RATE):
    """The method in continuous time, brute force on a 0.5 ps grid from the analytic d(t): one-period
    average of d * 2 exp(j w t), centroids of the chips' last 40%, projection, and per edge the last
    -0.8 crossing before the first +0.8 crossing (sign flipped for a fall). Edge ns by boundary."""
    dt = 0.5e-12
    chip = 1 / rate
    t = np.arange(T_START - T, T_START + len(code) * chip + T, dt)
    d = carrier(t, baseband(t, code, ramp, rate), phi0, mode)
    n = int(round(T / dt))
    z = np.concatenate([[0], np.cumsum(d * 2 * np.exp(2j * np.pi * F0 * t))])
    z = (z[n:] - z[:-n]) / n
    tc = t[:len(z)] + (n - 1) * dt / 2
    starts = T_START + chip * np.arange(len(code))
    last = [(tc >= s0 + 0.6 * chip) & (tc <= s0 + chip) for s0 in starts]
    one = np.concatenate([z[w] for w, c in zip(last, code) if c == "1"]).mean()
    zero = np.concatenate([z[w] for w, c in zip(last, code) if c == "0"]).mean()
    proj = np.real((z - (one + zero) / 2) * np.conj(one - zero)) / (abs(one - zero) ** 2 / 2)
    edges = {}
    for k in range(1, len(code)):
        if code[k] != code[k - 1]:
            span = (tc >= starts[k - 1] + 0.6 * chip) & (tc <= starts[k] + chip)
            s = proj[span] * (1 if code[k] == "1" else -1)
            j90 = np.nonzero(s >= 0.8)[0][0]
            j10 = np.nonzero(s[:j90] <= -0.8)[0][-1]
            edges[k] = (tc[span][j90] - tc[span][j10]) * 1e9
    return edges


def test_amplitude_ramp_reads_the_window_value():
    expected = window_reading(2.5e-9)
    assert expected == pytest.approx(2.0858, abs=1e-4)
    readings = []
    for phi0 in np.linspace(0, np.pi, 8, endpoint=False):  # the image's phase goes round once
        result = analyse(make_runs(phi0=phi0))
        values = [e[2] for e in result.edges]
        assert [e[0] for e in result.edges] == sorted(RISES + FALLS)
        assert all(abs(v - expected) < 0.2 for v in values)
        assert result.figures["chip_errors"] == 0 and result.figures["edge_complete"] == 1
        assert result.figures["settled_amp_v"] == pytest.approx(AMP, rel=0.01)
        assert result.figures["edge_ns"] == max(values)
        readings += values
    assert np.mean(readings) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("mode, ramp, phi0", [("amp", 2.5e-9, 0.0), ("amp", 2.5e-9, 1.9), ("amp", 1.2e-9, 0.7),
                                              ("phase", 2.0e-9, 0.0), ("phase", 2.0e-9, 1.1), ("phase", 2.0e-9, 2.3)])
def test_every_edge_matches_the_continuous_reference(mode, ramp, phi0):
    result = analyse(make_runs(ramp=ramp, phi0=phi0, mode=mode))
    assert result.figures["chip_errors"] == 0 and result.figures["edge_complete"] == 1
    ref = reference(ramp=ramp, phi0=phi0, mode=mode)
    assert sorted(ref) == sorted(RISES + FALLS)
    for k, kind, ns, done in result.edges:
        assert ns == pytest.approx(ref[k], abs=0.005) and kind == ("rise" if k in RISES else "fall")
    if mode == "phase":
        # Without the window a 2 ns rotation reads 2 ns * (acos(-0.8) - acos(0.8)) / pi = 1.18 ns.
        assert 1.1 < result.figures["edge_ns"] < 1.6


def test_longer_edge_is_the_worst_whichever_comes_first():
    for first, second in ((2.5e-9, 1.5e-9), (1.5e-9, 2.5e-9)):
        ramp = {"default": 1.0e-9, 4: first, 11: second}
        result = analyse(make_runs(ramp=ramp))
        ref = reference(ramp=ramp)
        assert edge_ns(result, 4) == pytest.approx(ref[4], abs=0.005)
        assert edge_ns(result, 11) == pytest.approx(ref[11], abs=0.005)
        assert result.figures["edge_rise_ns"] == pytest.approx(max(ref[4], ref[11]), abs=0.005)
        assert result.figures["edge_ns"] == pytest.approx(window_reading(2.5e-9), abs=0.2)
        assert result.figures["edge_ns"] == result.figures["edge_rise_ns"]


@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_rise_and_fall_worst_each_of_its_kind(slow):
    slow_edges = RISES if slow == "rise" else FALLS
    ramp = {"default": 1.2e-9, **{k: 2.2e-9 for k in slow_edges}}
    result = analyse(make_runs(ramp=ramp))
    ref = reference(ramp=ramp)
    rise, fall = result.figures["edge_rise_ns"], result.figures["edge_fall_ns"]
    assert rise == pytest.approx(max(ref[k] for k in RISES), abs=0.005)
    assert fall == pytest.approx(max(ref[k] for k in FALLS), abs=0.005)
    assert (rise > fall + 0.2) if slow == "rise" else (fall > rise + 0.2)
    assert result.figures["edge_ns"] == max(rise, fall)
    kinds = {e[0]: e[1] for e in result.edges}
    assert [k for k in kinds if kinds[k] == "rise"] == RISES and [k for k in kinds if kinds[k] == "fall"] == FALLS


def test_wrong_chip_is_counted_alone():
    actual = CODE[:8] + ("1" if CODE[8] == "0" else "0") + CODE[9:]  # chip 8 sent wrong
    result = analyse(make_runs(code=actual))
    assert result.wrong_chips == [8] and result.figures["chip_errors"] == 1
    assert result.chip_means[8] == pytest.approx(1.0 if CODE[8] == "0" else -1.0, abs=0.15)


def test_weak_chip_is_wrong():
    # Chip 10's envelope at 30% of the others: right sign, under half: wrong; 60%: right.
    for level, wrong in ((0.3, [10]), (0.6, [])):
        c10 = T_START + 10 / RATE
        scale = lambda t: np.where((t > c10 + 3e-9) & (t < c10 + 1 / RATE), level, 1.0)
        result = analyse(make_runs(scale=scale))
        assert result.wrong_chips == wrong


def test_small_amplitude_makes_every_chip_wrong_and_measures_no_edge():
    for runs, min_amp in ((make_runs(), 0.9), (make_runs(amp=0.0, pulse=gaussian_pulses({3: 1.0})), 0.2)):
        with pytest.raises(modulate.PartlyMeasured, match="below min_amp") as caught:
            analyse(runs, min_amp=min_amp)
        figures = caught.value.figures
        assert figures["chip_errors"] == len(CODE) and set(figures) == {"chip_errors", "pulse_v", "settled_amp_v"}
    assert analyse(make_runs(), min_amp=0.7).figures["chip_errors"] == 0  # settled 0.8 V


def gaussian_pulses(peaks):
    """Pulses at chip boundaries k: 0.3 ns wide, of the given peak volts (the Cc charge)."""
    def pulse(t):
        return sum(v * np.exp(-0.5 * ((t - T_START - k / RATE - 0.4e-9) / 0.3e-9) ** 2) for k, v in peaks.items())
    return pulse


def test_pulse_is_removed_from_edges_and_reported():
    clean = analyse(make_runs())
    peaks = {k: (2.0 if k in RISES else -1.5) for k in RISES + FALLS}
    peaks[9] = -2.6  # the largest, negative
    pulsed = analyse(make_runs(pulse=gaussian_pulses(peaks)))
    assert pulsed.figures["pulse_v"] == pytest.approx(2.6, abs=0.005)
    assert clean.figures["pulse_v"] < 0.005
    for (k, kind, ns, done), (k2, kind2, ns2, done2) in zip(clean.edges, pulsed.edges):
        assert (k, kind, done) == (k2, kind2, done2) and ns2 == pytest.approx(ns, abs=0.01)
    assert pulsed.figures["chip_errors"] == 0


def test_pulse_only_counts_within_the_code():
    before = {-0.45: 5.0}  # 4.5 ns before the first chip starts: outside the code
    result = analyse(make_runs(pulse=gaussian_pulses({**before, 5: 1.0})))
    assert result.figures["pulse_v"] == pytest.approx(1.0, abs=0.005)


def test_edge_that_does_not_finish_in_its_chip():
    code = "0000111100001111"  # a 12.5 ns rise at chip 4 reaches 90% only in chip 5
    result = analyse(make_runs(code=code, ramp={"default": 2e-9, 4: 12.5e-9}), code=code)
    assert result.wrong_chips == [4]
    # Centroids: chip 4 reads a = 0.28 (its window's middle), so the 1 state is (7 + 0.28) / 8.
    one, zero = (7 + 0.28) / 8, -1.0
    a10 = -0.8 * (one - zero) / 2 + (one + zero) / 2
    t10 = (a10 + 1) / 2 * 12.5e-9
    assert result.figures["edge_complete"] == 0
    assert edge_ns(result, 4) == pytest.approx((1 / RATE - t10) * 1e9, abs=0.1)  # leak 0.08 at this slope
    assert result.figures["edge_ns"] == edge_ns(result, 4) and result.figures["edge_rise_ns"] == edge_ns(result, 4)
    assert edge_ns(result, 8) < 2.5 and edge_ns(result, 12) < 2.5


def test_edge_that_never_comes_counts_the_chip():
    code = "0110100110010110"
    actual = "0111100110010110"  # chip 3 should fall and does not
    result = analyse(make_runs(code=actual), code=code)
    assert edge_ns(result, 3) == pytest.approx(10.0) and result.figures["edge_complete"] == 0
    assert result.figures["edge_fall_ns"] == pytest.approx(10.0)


def test_rate_200m():
    runs = make_runs(rate=200e6, ramp=1.5e-9)
    result = analyse(runs, rate=200e6)
    assert result.figures["chip_errors"] == 0 and result.figures["edge_complete"] == 1
    ref = reference(ramp=1.5e-9, rate=200e6)
    assert result.figures["edge_ns"] == pytest.approx(max(ref.values()), abs=0.005)
    assert result.figures["edge_ns"] == pytest.approx(window_reading(1.5e-9), abs=LEAK_NS)


def write_runs(tmp_path, runs, names=("run1.txt", "run2.txt")):
    return [write_wrdata(tmp_path / n, "time", t, {"v(rfout)": v}) for n, (t, v) in zip(names, runs)]


def command_args(paths, *more):
    return [*paths, "--code", CODE, "--t-start", T_START, "--min-amp", 0.2, *more]


def test_command_prints_every_figure(tmp_path, tool):
    paths = write_runs(tmp_path, make_runs(pulse=gaussian_pulses({4: 1.8})))
    code, figures, err = tool("modulate", *command_args(paths))
    assert code == 0, err
    assert set(figures) == {"edge_ns", "edge_complete", "chip_errors", "pulse_v", "settled_amp_v",
                            "edge_rise_ns", "edge_fall_ns"}
    assert figures["edge_ns"] == pytest.approx(max(reference().values()), abs=0.005)
    assert figures["edge_rise_ns"] == pytest.approx(max(reference()[k] for k in RISES), abs=0.005)
    assert figures["settled_amp_v"] == pytest.approx(AMP, rel=0.01)
    assert figures["pulse_v"] == pytest.approx(1.8, abs=0.005)
    assert figures["chip_errors"] == 0 and figures["edge_complete"] == 1


def test_command_failures(tmp_path, tool):
    paths = write_runs(tmp_path, make_runs())
    code, out, err = tool("modulate", *command_args([paths[0], tmp_path / "none.txt"]))
    assert code == 2 and out == {} and "none.txt" in err
    code, out, err = tool("modulate", *command_args(paths, "--col", "v(out)"))
    assert code == 2 and "no column 'v(out)'" in err
    code, out, err = tool("modulate", *paths, "--code", "01x0", "--t-start", T_START, "--min-amp", 0.2)
    assert code == 2 and "not a string of 0 and 1" in err
    code, out, err = tool("modulate", *paths, "--code", "0000111111111111", "--t-start", T_START, "--min-amp", 0.2)
    assert code == 2 and "a rising and a falling edge" in err
    code, out, err = tool("modulate", *paths, "--code", CODE, "--t-start", T_START)
    assert code == 2 and "--min-amp" in err


def test_command_prints_no_edge_reading_for_an_edge_that_did_not_finish(tmp_path, tool):
    # the rise at chip 4 takes 12.5 ns and ends in chip 5: its time is a bound, so a row on edge_ns
    # or edge_rise_ns must get no figure; the falls all finished and keep theirs
    code = "0000111100001111"
    paths = write_runs(tmp_path, make_runs(code=code, ramp={"default": 2e-9, 4: 12.5e-9}))
    status, figures, err = tool("modulate", paths[0], paths[1], "--code", code, "--t-start", T_START,
                                "--min-amp", 0.2)
    assert status == 0, err
    assert figures["edge_complete"] == 0
    assert "edge_ns" not in figures and "edge_rise_ns" not in figures
    assert figures["edge_ns_at_least"] == figures["edge_rise_ns_at_least"] > 5
    assert figures["edge_fall_ns"] < 2.5


def test_short_coarse_and_nan_files_fail(tmp_path, tool):
    runs = make_runs(extra=0.3e-9)  # ends 0.3 ns after the code; half a period is needed
    paths = write_runs(tmp_path, runs)
    code, out, err = tool("modulate", *command_args(paths))
    assert code == 2 and out == {} and "the measurement needs" in err and "run1.txt" in err
    (t1, v1), (t2, v2) = make_runs()
    coarse = [(t1[::30], v1[::30]), (t2, v2)]  # about 0.2 ns steps
    paths = write_runs(tmp_path, coarse, ("c1.txt", "c2.txt"))
    code, out, err = tool("modulate", *command_args(paths))
    assert code == 2 and "a tenth of a carrier period" in err and "c1.txt" in err
    v2 = v2.copy()
    v2[5000] = np.nan
    paths = write_runs(tmp_path, [(t1, v1), (t2, v2)], ("n1.txt", "n2.txt"))
    code, out, err = tool("modulate", *command_args(paths))
    assert code == 2 and out == {} and "n2.txt: line 5002: nan" in err


def test_command_with_no_settled_states_prints_what_it_measured_and_fails(tmp_path, tool):
    paths = write_runs(tmp_path, make_runs(amp=0.0, pulse=gaussian_pulses({3: 1.0})))
    code, out, err = tool("modulate", *command_args(paths))
    assert code == 2 and "below min_amp" in err
    assert out == pytest.approx({"chip_errors": 16, "pulse_v": 1.0, "settled_amp_v": 0.0}, abs=0.005)


def test_unit_edge_time_rules():
    t = np.arange(0, 12e-9, 10e-12)
    chip_end = t[-1]
    ramp = np.clip(-1 + 2 * (t - 4e-9) / 2.5e-9, -1, 1)
    seconds, done = modulate.edge_time(t, ramp, chip_end, 10e-9)
    assert done and seconds == pytest.approx(2.0e-9, abs=1e-13)
    wobble = ramp.copy()
    wobble[(t > 2e-9) & (t < 2.2e-9)] = -0.5  # an early excursion past 10%: the last crossing counts
    assert modulate.edge_time(t, wobble, chip_end, 10e-9)[0] == pytest.approx(2.0e-9, abs=1e-13)
    slow = np.clip(-1 + 2 * (t - 4e-9) / 12e-9, -1, 1)  # 10% at 5.2 ns, never 90%
    seconds, done = modulate.edge_time(t, slow, chip_end, 10e-9)
    assert not done and seconds == pytest.approx(chip_end - 5.2e-9, abs=1e-13)
    assert modulate.edge_time(t, np.full_like(t, -1.0), chip_end, 10e-9) == (10e-9, False)
    assert modulate.edge_time(t, np.full_like(t, 1.0), chip_end, 10e-9) == (10e-9, False)
