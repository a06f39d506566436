"""sparam: insertion loss of each state at 1 GHz and the phase error from 180 deg, known answers."""

import os

import numpy as np
import pytest

import sparam
from conftest import CASES, write_wrdata
from wrdata import MeasureError

IL_ON, IL_OFF = 1.3, 1.1  # dB; unequal, so a swap shows


def bump(f, centre, height, width=15e6):
    return height * np.clip(1 - np.abs(f - centre) / width, 0, None)


def states(freq, error_deg, il_on=IL_ON, il_off=IL_OFF):
    """S21 of both states: the on phase sweeps through +-180 deg; off = on - 180 - error."""
    theta = np.radians(170 - 250 * (freq - 0.8e9) / 0.4e9)
    on = 10 ** (-il_on / 20) * np.exp(1j * theta)
    off = 10 ** (-il_off / 20) * np.exp(1j * (theta - np.pi - np.radians(error_deg)))
    return on, off


def files(tmp_path, freq, error_deg, v_inc=1.0, **kw):
    on, off = states(freq, error_deg, **kw)
    return (write_wrdata(tmp_path / "on.txt", "frequency", freq, {"v(rfout)": v_inc * on}),
            write_wrdata(tmp_path / "off.txt", "frequency", freq, {"v(rfout)": v_inc * off}))


FREQ = np.linspace(0.8e9, 1.2e9, 81)  # 5 MHz: 41 points from 0.9 to 1.1 GHz
# Negative peak at 0.93 GHz, smaller positive one at 1.05 GHz, a larger one outside the band.
ERROR = bump(FREQ, 0.93e9, -7.5) + bump(FREQ, 1.05e9, 3.0) + bump(FREQ, 0.85e9, 30.0)


def test_known_loss_and_phase(tmp_path):
    figures = sparam.measure(*files(tmp_path, FREQ, ERROR))
    assert figures["il_on_db"] == pytest.approx(IL_ON, abs=1e-6)
    assert figures["il_off_db"] == pytest.approx(IL_OFF, abs=1e-6)
    assert figures["phase_err_deg"] == pytest.approx(7.5, abs=1e-5)


@pytest.mark.parametrize("low, high", [(7.5, 4.0), (4.0, 7.5), (-4.0, 7.5), (7.5, -4.0)])
def test_worst_phase_whichever_end(tmp_path, low, high):
    error = bump(FREQ, 0.92e9, low) + bump(FREQ, 1.08e9, high)
    assert sparam.measure(*files(tmp_path, FREQ, error))["phase_err_deg"] == pytest.approx(7.5, abs=1e-5)


def test_phase_error_wraps_near_180(tmp_path):
    error = np.full_like(FREQ, 175.0)  # on - off - 180 = 175: just under the wrap
    assert sparam.measure(*files(tmp_path, FREQ, error))["phase_err_deg"] == pytest.approx(175.0, abs=1e-5)
    error = np.full_like(FREQ, 185.0)  # wraps to -175
    assert sparam.measure(*files(tmp_path, FREQ, error))["phase_err_deg"] == pytest.approx(175.0, abs=1e-5)


def test_incident_amplitude_argument(tmp_path):
    paths = files(tmp_path, FREQ, ERROR, v_inc=2.0)
    assert sparam.measure(*paths, v_inc=2.0)["il_on_db"] == pytest.approx(IL_ON, abs=1e-6)
    assert sparam.measure(*paths)["il_on_db"] == pytest.approx(IL_ON - 20 * np.log10(2), abs=1e-6)


def test_command_prints_figures(tmp_path, tool):
    on, off = files(tmp_path, FREQ, ERROR)
    code, figures, err = tool("sparam", on, off)
    assert code == 0, err
    assert figures == pytest.approx({"il_on_db": IL_ON, "il_off_db": IL_OFF, "phase_err_deg": 7.5}, abs=1e-4)


def test_command_reads_relative_names_in_signoff_dir(tmp_path, tool):
    files(tmp_path, FREQ, ERROR)
    code, figures, err = tool("sparam", "on.txt", "off.txt", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert code == 0, err
    assert figures["il_off_db"] == pytest.approx(IL_OFF, abs=1e-4)


def test_real_ngspice_file(tmp_path):
    # The divider case has 5 points: loss is read, the phase band is too thin, and that fails.
    path = os.path.join(CASES, "ngspice45_ac.txt")
    with pytest.raises(MeasureError, match="5 points from 9e\\+08 to 1.1e\\+09 Hz, at least 21"):
        sparam.measure(path, path, column="v(out)")
    data = sparam.wrdata.read(path)
    il = sparam.il_db(data.scale, sparam.s21(data, "v(out)"))
    assert il == pytest.approx(10 * np.log10(1 + (2 * np.pi * 1e9 * 25e-12) ** 2), abs=1e-6)


def test_no_point_near_1ghz_fails(tmp_path, tool):
    freq = np.linspace(0.802e9, 1.202e9, 81)  # nearest 1.002 GHz
    on, off = files(tmp_path, freq, np.zeros_like(freq))
    code, figures, err = tool("sparam", on, off)
    assert code == 2 and figures == {}
    assert "no point within 1e+06 Hz of 1e+09 Hz" in err and "on.txt" in err


def test_too_few_points_in_band_fails(tmp_path, tool):
    freq = np.linspace(0.8e9, 1.2e9, 21)  # 20 MHz: 11 points in the band
    on, off = files(tmp_path, freq, np.zeros_like(freq))
    code, figures, err = tool("sparam", on, off)
    assert code == 2 and figures == {} and "11 points" in err


def test_different_frequencies_fail(tmp_path):
    on, _ = files(tmp_path, FREQ, ERROR)
    other = np.linspace(0.8e9, 1.2e9, 161)
    _, off = states(other, np.zeros_like(other))
    off_path = write_wrdata(tmp_path / "off2.txt", "frequency", other, {"v(rfout)": off})
    with pytest.raises(MeasureError, match="different frequencies"):
        sparam.measure(on, off_path)


def test_missing_file_column_real_column_nan(tmp_path, tool):
    on, off = files(tmp_path, FREQ, ERROR)
    code, _, err = tool("sparam", on, tmp_path / "none.txt")
    assert code == 2 and "none.txt" in err
    code, _, err = tool("sparam", on, off, "--col", "v(out)")
    assert code == 2 and "no column 'v(out)'" in err
    real = write_wrdata(tmp_path / "real.txt", "frequency", FREQ, {"v(rfout)": np.abs(states(FREQ, ERROR)[0])})
    code, _, err = tool("sparam", on, real)
    assert code == 2 and "real where a complex" in err
    text = open(off).read().splitlines()
    text[40] = text[40].replace(text[40].split()[1], "nan", 1)
    (tmp_path / "nan.txt").write_text("\n".join(text) + "\n")
    code, figures, err = tool("sparam", on, tmp_path / "nan.txt")
    assert code == 2 and figures == {} and "nan.txt: line 41" in err


def test_zero_output_fails(tmp_path):
    on, _ = files(tmp_path, FREQ, ERROR)
    off = write_wrdata(tmp_path / "zero.txt", "frequency", FREQ, {"v(rfout)": np.zeros(len(FREQ), complex)})
    with pytest.raises(MeasureError, match="zero"):
        sparam.measure(on, off)
