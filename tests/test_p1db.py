"""p1db: a stepped-power run with a known compression curve."""

import numpy as np
import pytest

import p1db
from conftest import write_wrdata
from wrdata import MeasureError

F0 = 1e9
G0 = -1.4  # small-signal gain, dB


def gain_curve(pin, knee=12.2, slope=0.5):
    """G0 flat to the knee, then falling 0.5 dB per dB: 1 dB down at knee + 2 = 14.2 dBm."""
    return G0 - slope * np.maximum(0.0, pin - knee)


def amplitude(p_dbm, r=50.0):
    return np.sqrt(2 * r * 1e-3 * 10 ** (p_dbm / 10))


def stepped_run(path, gains, p0=0, pstep=1, ncyc=10, t0=0.0, step=7e-12, seed=3, rfin=True):
    """Each step: a settling half (other amplitude), then the step's output; a 3rd harmonic and DC."""
    rng = np.random.default_rng(seed)
    period = 1 / F0
    t = np.arange(0, t0 + len(gains) * ncyc * period + step, step)
    out = np.full_like(t, 0.3)
    inp = np.zeros_like(t)
    for k, gain in enumerate(gains):
        start = t0 + k * ncyc * period
        mid, end = start + ncyc * period / 2, start + ncyc * period
        pin = p0 + k * pstep
        a, phase = amplitude(pin + gain), rng.uniform(0, 2 * np.pi)
        settle = (t >= start) & (t < mid)
        last = (t >= mid) & (t < end)
        out[settle] += 1.7 * a * np.cos(2 * np.pi * F0 * t[settle] + phase)
        out[last] += a * np.cos(2 * np.pi * F0 * t[last] + phase) + 0.1 * a * np.cos(6 * np.pi * F0 * t[last])
        inp[(t >= start) & (t < end)] = amplitude(pin) * np.cos(2 * np.pi * F0 * t[(t >= start) & (t < end)])
    columns = {"v(rfout)": out, "v(rfin)": inp} if rfin else {"v(rfout)": out}
    return write_wrdata(path, "time", t, columns)


PIN = np.arange(0, 23.0)


def test_known_compression_point(tmp_path):
    path = stepped_run(tmp_path / "p.txt", gain_curve(PIN))
    figures = p1db.measure(path, rfin="v(rfin)")
    assert figures["gain_ss_db"] == pytest.approx(G0, abs=0.005)
    assert figures["p1db_dbm"] == pytest.approx(14.2, abs=0.01)
    assert figures["p1db_compressed"] == 1


def test_first_fall_is_taken(tmp_path):
    gains = gain_curve(PIN)
    gains[8] = G0 - 1.2  # a dip at 8 dBm, then recovery: the first fall below counts
    figures = p1db.measure(stepped_run(tmp_path / "p.txt", gains))
    assert figures["p1db_dbm"] == pytest.approx(7 + 1 / 1.2, abs=0.01)


def test_never_compresses_gives_the_top(tmp_path, tool):
    path = stepped_run(tmp_path / "p.txt", gain_curve(PIN, knee=40))
    code, figures, err = tool("p1db", path)
    assert code == 0, err
    assert figures == pytest.approx({"p1db_dbm": 22, "p1db_compressed": 0, "gain_ss_db": G0}, abs=0.005)


def test_step_plan_arguments(tmp_path, tool):
    pin = np.arange(5, 20.5, 0.5)
    gains = gain_curve(pin, knee=10)
    path = stepped_run(tmp_path / "p.txt", gains, p0=5, pstep=0.5, ncyc=12, t0=3e-9)
    code, figures, err = tool("p1db", path, "--p0", 5, "--p1", 20, "--pstep", 0.5, "--ncyc", 12,
                              "--t0", 3e-9, "--rfin", "v(rfin)")
    assert code == 0, err
    assert figures["p1db_dbm"] == pytest.approx(12.0, abs=0.01)  # 1 dB at knee + 2
    assert figures["gain_ss_db"] == pytest.approx(G0, abs=0.005)


def test_unit_p1db_interpolation():
    pin = np.arange(0, 6.0)
    assert p1db.p1db(pin, [0, 0, -0.5, -2, -3, -3]) == (pytest.approx(2 + 0.5 / 1.5), 1, 0.0)
    assert p1db.p1db(pin, [-1, -1.2, -1.1, -1.5, -1.9, -2.1]) == (pytest.approx(5.0), 1, -1.1)  # at the limit
    with pytest.raises(MeasureError, match="first two steps are not small-signal"):
        p1db.p1db(pin, [-2, 1, 1, 1, 1, 1])
    with pytest.raises(MeasureError, match="at least 3"):
        p1db.p1db(pin[:2], [0, 0])


@pytest.mark.parametrize("plan", [("--ncyc", 8), ("--t0", 0.5e-9, "--p1", 21), ("--pstep", 2, "--p1", 30)])
def test_plan_that_does_not_match_the_file_fails(tmp_path, tool, plan):
    path = stepped_run(tmp_path / "p.txt", gain_curve(PIN))
    code, figures, err = tool("p1db", path, "--rfin", "v(rfin)", *plan)
    assert code == 2 and figures == {} and "the step plan does not match" in err


def test_short_file_fails(tmp_path, tool):
    path = stepped_run(tmp_path / "p.txt", gain_curve(PIN[:20]))  # 0 to 19 dBm only
    code, figures, err = tool("p1db", path)
    assert code == 2 and figures == {} and "outside the data" in err and "p.txt" in err


def test_coarse_file_fails(tmp_path, tool):
    path = stepped_run(tmp_path / "p.txt", gain_curve(PIN), step=0.2e-9)
    code, figures, err = tool("p1db", path)
    assert code == 2 and "at least 10 a carrier period" in err


def test_missing_file_column_and_bad_plan(tmp_path, tool):
    code, _, err = tool("p1db", tmp_path / "none.txt")
    assert code == 2 and "none.txt" in err
    path = stepped_run(tmp_path / "p.txt", gain_curve(PIN), rfin=False)
    code, _, err = tool("p1db", path, "--rfin", "v(rfin)")
    assert code == 2 and "no column 'v(rfin)'" in err
    code, _, err = tool("p1db", path, "--pstep", 0.7)
    assert code == 2 and "whole number" in err
    code, _, err = tool("p1db", path, "--nwin", 11)
    assert code == 2 and "does not fit" in err


def test_silent_output_fails(tmp_path):
    t = np.arange(0, 231e-9, 10e-12)
    path = write_wrdata(tmp_path / "z.txt", "time", t, {"v(rfout)": np.zeros_like(t)})
    with pytest.raises(MeasureError, match="zero output amplitude"):
        p1db.measure(path)
