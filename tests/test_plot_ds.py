"""plot_ds: the curves read from run folders, on files with a known answer, and the missing corner."""

import os

import numpy as np
import pytest

import plot_ds
from conftest import write_wrdata
from wrdata import MeasureError


def p1db_file(folder, knee=15.0, slope=0.5, ss_db=-0.5):
    """A p1db.txt whose gain is ss_db up to knee dBm and falls slope dB per dB above: P1dB = knee + 1/slope."""
    os.makedirs(folder)
    t = np.arange(0, 23001) * 10e-12
    p = np.floor(t / 10e-9 + 1e-9)
    gain = ss_db - slope * np.clip(p - knee, 0, None)
    amp = np.sqrt(2 * 50 * 1e-3 * 10 ** (p / 10)) * 10 ** (gain / 20)
    write_wrdata(os.path.join(folder, "p1db.txt"), "time", t, {"v(rfout)": amp * np.sin(2 * np.pi * 1e9 * t)})


def sparam_files(folder, phase_err_deg=5.0):
    os.makedirs(folder)
    f = np.linspace(0.8e9, 1.2e9, 81)
    off = 0.93 * np.exp(-1j * 2 * np.pi * f * 1e-10)
    on = -0.89 * np.exp(1j * np.radians(phase_err_deg * (f - 0.8e9) / 0.4e9)) * np.exp(-1j * 2 * np.pi * f * 1e-10)
    write_wrdata(os.path.join(folder, "sparam_off.txt"), "frequency", f, {"v(rfout)": off})
    write_wrdata(os.path.join(folder, "sparam_on.txt"), "frequency", f, {"v(rfout)": on})


def test_compression_known_answer(tmp_path):
    p1db_file(tmp_path / "p1db" / "tt_vdd_3.0", knee=15.0, slope=0.5)
    p1db_file(tmp_path / "p1db" / "ss_hot_vdd_3.0", knee=17.0, slope=0.25)
    pin, gain, (point, compressed, gain_ss) = plot_ds.compression_curve(str(tmp_path), "tt", 3.0)
    assert len(pin) == 23 and gain[0] == pytest.approx(-0.5, abs=0.01) and gain_ss == pytest.approx(-0.5, abs=0.01)
    assert compressed == 1 and point == pytest.approx(17.0, abs=0.05)
    assert plot_ds.compression_curve(str(tmp_path), "ss_hot", 3.0)[2][0] == pytest.approx(21.0, abs=0.05)
    out = tmp_path / "c.png"
    figures = plot_ds.plot_compression(str(tmp_path), ["tt", "ss_hot"], 3.0, str(out), "test run")
    assert out.stat().st_size > 0 and figures["ss_hot_p1db_dbm"] == pytest.approx(21.0, abs=0.05)


def test_sparam_known_answer(tmp_path):
    sparam_files(tmp_path / "sparam" / "tt", 5.0)
    sparam_files(tmp_path / "sparam" / "ff_hot", 8.0)
    f, s_on, s_off, figures = plot_ds.sparam_curves(str(tmp_path), "tt")
    assert figures["il_off_db"] == pytest.approx(-20 * np.log10(0.93), abs=1e-6)
    assert figures["il_on_db"] == pytest.approx(-20 * np.log10(0.89), abs=1e-6)
    assert figures["phase_err_deg"] == pytest.approx(5.0 * 0.75, abs=1e-6)  # at 1.1 GHz
    out = tmp_path / "s.png"
    got = plot_ds.plot_sparam(str(tmp_path), ["tt", "ff_hot"], str(out), "test run")
    assert got == {"tt_phase_err_deg": pytest.approx(3.75), "ff_hot_phase_err_deg": pytest.approx(6.0)}


def test_missing_corner_fails(tmp_path):
    sparam_files(tmp_path / "sparam" / "tt")
    with pytest.raises(MeasureError, match="ss_hot"):
        plot_ds.plot_sparam(str(tmp_path), ["tt", "ss_hot"], str(tmp_path / "s.png"), "x")
    assert not (tmp_path / "s.png").exists()
    with pytest.raises(MeasureError, match="tt_vdd_3.0"):
        plot_ds.compression_curve(str(tmp_path), "tt", 3.0)
