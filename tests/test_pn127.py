"""pn127: the LFSR, the spectrum and aclr on signals with a known answer, and the bench's file.

The reference spectrum is the continuous-time Fourier series of the periodic chip waveform: chips
d_k = +-1 of one chip each, every change along a raised cosine of 10-90% time E chips (span
S = E / 0.5903) centred on its boundary, so the waveform is the rectangular chips convolved with the
raised cosine's derivative h, whose transform is cos(pi f S) / (1 - (2 f S)^2). Line m of the
127-chip period sits at f = m / 127 chip rates with amplitude
    c_m = (1/127) sum_k d_k exp(-2j pi m k / 127) sinc(m / 127) exp(-j pi m / 127) H(m / 127).
The tool samples 16 points a chip, so its reading differs from the continuous one by the aliasing of
16 chip rates: 0.11 dB for rectangular chips, less with edges; a factor of 2 in the edge moves the
reading by more than 1 dB.
"""

import numpy as np
import pytest

import pn127
from wrdata import MeasureError

SPC = 16
RATE = 100e6
ALIAS_DB = 0.15  # the sampled reading against the continuous series


def reference(chips, edge=0.0, shift_lines=0):
    """(both, low, high) in dB from the continuous-time Fourier series, shifted by shift_lines lines."""
    d = 2.0 * np.asarray(chips) - 1
    n = len(d)
    m = np.arange(-6 * n, 6 * n + 1)
    f = m / n
    dk = np.exp(-2j * np.pi * np.outer(m, np.arange(n)) / n) @ d / n
    span = edge / 0.5903
    with np.errstate(divide="ignore", invalid="ignore"):
        h = np.where(np.abs(2 * f * span - 1) < 1e-9, np.pi / 4,
                     np.cos(np.pi * f * span) / (1 - (2 * f * span) ** 2)) if span > 0 else np.ones_like(f)
        h = np.where(np.abs(2 * f * span + 1) < 1e-9, np.pi / 4, h)
    c = dk * np.sinc(f) * np.exp(-1j * np.pi * f) * h
    power = np.abs(c) ** 2
    freq = (m + shift_lines) / n * RATE
    return pn127.aclr(freq, power, RATE)


CODE = pn127.lfsr(127)


def test_lfsr_first_chips_and_recurrence():
    chips = pn127.lfsr(3 * 127)
    # seed 1111111: seven ones; then c[n] = c[n-6] xor c[n-7] gives six zeros and a one
    assert "".join(map(str, chips[:14])) == "11111110000001"
    assert all(chips[n] == chips[n - 6] ^ chips[n - 7] for n in range(7, len(chips)))
    assert pn127.period_of(chips) == 127
    assert chips[:127].sum() == 64  # a maximal-length code: 64 ones, 63 zeros


def test_lfsr_tap_matters():
    # x^7 + x + 1, the reciprocal polynomial, runs the same code backwards; x^7 + x^2 + 1 is not maximal
    ours, reciprocal = pn127.lfsr(127, tap=6), pn127.lfsr(127, tap=1)[::-1]
    assert not np.array_equal(ours, pn127.lfsr(127, tap=1))
    assert any(np.array_equal(np.roll(reciprocal, r), ours) for r in range(127))
    assert pn127.period_of(pn127.lfsr(3 * 127, tap=2)) != 127


def test_lfsr_zero_seed_fails():
    with pytest.raises(MeasureError):
        pn127.lfsr(10, seed=0)


def test_rectangular_chips():
    f, p = pn127.spectrum(pn127.chip_signal(CODE, SPC), RATE * SPC)
    both, low, high = pn127.aclr(f, p, RATE)
    ref = reference(CODE)
    assert abs(ref[0] - (-12.78)) < 0.02
    assert both == pytest.approx(ref[0], abs=ALIAS_DB)
    assert abs(both - (-12.6)) < 0.2  # the brief's "about -12.6 dB"
    assert low == pytest.approx(high, abs=1e-6)  # a real code is symmetric
    assert both == pytest.approx(10 * np.log10(10 ** (low / 10) + 10 ** (high / 10)), abs=1e-9)


@pytest.mark.parametrize("edge", [0.05, 0.1, 0.2])
def test_edges_against_reference(edge):
    f, p = pn127.spectrum(pn127.chip_signal(CODE, SPC, edge=edge), RATE * SPC)
    assert pn127.aclr(f, p, RATE)[0] == pytest.approx(reference(CODE, edge)[0], abs=ALIAS_DB)


def test_factor_of_two_edge_shows():
    read = {}
    for edge in (0.1, 0.2):
        f, p = pn127.spectrum(pn127.chip_signal(CODE, SPC, edge=edge), RATE * SPC)
        read[edge] = pn127.aclr(f, p, RATE)[0]
    assert read[0.1] - read[0.2] > 1.0
    assert abs(read[0.2] - reference(CODE, 0.1)[0]) > 1.0


@pytest.mark.parametrize("lines", [40, -40])
def test_sides(lines):
    shift = lines / 127  # in chip rates: the lines land on the DFT's own grid
    f, p = pn127.spectrum(pn127.chip_signal(CODE, SPC, shift=shift), RATE * SPC)
    both, low, high = pn127.aclr(f, p, RATE)
    rb, rl, rh = reference(CODE, 0.0, lines)
    assert low == pytest.approx(rl, abs=ALIAS_DB)
    assert high == pytest.approx(rh, abs=ALIAS_DB)
    assert abs(low - high) > 1.0
    assert (high > low) == (lines > 0)  # shifted up, the upper side gets more


def test_aclr_needs_two_chip_rates_each_side():
    f, p = pn127.spectrum(pn127.chip_signal(CODE, 3), RATE * 3)  # +-1.5 chip rates
    with pytest.raises(MeasureError):
        pn127.aclr(f, p, RATE)


def test_spectrum_rejects_nan():
    x = pn127.chip_signal(CODE, SPC)
    x[5] = np.nan
    with pytest.raises(MeasureError):
        pn127.spectrum(x, RATE * SPC)


# ---------------------------------------------------------------- the bench's file

def write_samples(path, periods=2, spc=SPC, code=None, edit=None):
    chips = pn127.lfsr((1 + periods) * 127) if code is None else code
    x = pn127.chip_signal(chips, spc, on=0.3 + 0.1j, off=-0.35 - 0.05j)
    dt = 1 / (RATE * spc)
    lines = ["n t_s on re im"]
    for n, v in enumerate(x):
        lines.append(f"{n} {(n + 0.5) * dt:.9e} {chips[n // spc]} {v.real:.12e} {v.imag:.12e}")
    if edit:
        lines = edit(lines)
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_read_samples(tmp_path):
    code, x = pn127.read_samples(write_samples(tmp_path / "s.txt"), SPC, 2, RATE)
    assert len(code) == 2 * 127 and len(x) == 2 * 127 * SPC
    assert np.array_equal(code, pn127.lfsr(3 * 127)[127:])
    f, p = pn127.spectrum(x, RATE * SPC)
    assert np.isfinite(pn127.aclr(f, p, RATE)[0])


def test_read_samples_missing(tmp_path):
    with pytest.raises(MeasureError):
        pn127.read_samples(str(tmp_path / "none.txt"), SPC, 2, RATE)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:1] + [lines[1].replace(" ", " x", 1)] + lines[2:],  # a word for a number
    lambda lines: lines[:-1],                                               # one sample short
    lambda lines: ["n t on re im"] + lines[1:],                             # wrong header
    lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0] + " nan"] + lines[4:],  # not finite
    lambda lines: lines[:1] + lines[2:3] + lines[1:2] + lines[3:],           # out of order
])
def test_read_samples_garbled(tmp_path, edit):
    with pytest.raises(MeasureError):
        pn127.read_samples(write_samples(tmp_path / "s.txt", edit=edit), SPC, 2, RATE)


def test_read_samples_wrong_code(tmp_path):
    code = pn127.lfsr(3 * 127)
    code[200] ^= 1
    with pytest.raises(MeasureError, match="chip 200"):
        pn127.read_samples(write_samples(tmp_path / "s.txt", code=code), SPC, 2, RATE)


# ---------------------------------------------------------------- the spectrum file and its plot's reader

def test_spectrum_file_round_trip(tmp_path):
    import plot_pn127
    f, p = pn127.spectrum(pn127.chip_signal(CODE, SPC), RATE * SPC)
    path = tmp_path / "pn127_spectrum.txt"
    pn127.write_spectrum(str(path), f, p, "a run; commit abc1234")
    freq, power_db, notes = plot_pn127.read_spectrum(str(path))
    assert plot_pn127.run_commit(notes) == "abc1234"
    both = pn127.aclr(freq, 10 ** (power_db / 10), RATE)[0]
    assert both == pytest.approx(pn127.aclr(f, p, RATE)[0], abs=1e-3)


@pytest.mark.parametrize("text", ["", "# x\nfreq power\n1 2\n", "# x\noffset_hz power_db\n1 x\n"])
def test_spectrum_file_garbled(tmp_path, text):
    import plot_pn127
    (tmp_path / "s.txt").write_text(text)
    with pytest.raises(MeasureError):
        plot_pn127.read_spectrum(str(tmp_path / "s.txt"))


def test_spectrum_file_without_commit(tmp_path):
    import plot_pn127
    with pytest.raises(MeasureError):
        plot_pn127.run_commit(["a run with no commit"])
