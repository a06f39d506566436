"""The pn127 bench: a 127-chip PN code's spectrum at RFOUT, on the model alone.

The signoff command bench "pn127" (signoff/lira.toml, its row at tt) runs this in $SIGNOFF_DIR, with
the corner in $SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST:

    python3 tools/pn127.py [--periods 4]

1. The model's parameter file at the corner, $SIGNOFF_DIR/lira_model.par: the small-signal keys from
   tools/model.py's block runs, the large-signal keys (compression, edges) from tools/model_ls.py's
   (tools/model_ls.py's parameter_file). Nothing comes from the whole circuit.
2. The model alone in Icarus (benches/pn127_tb.sv): a 127-chip PN code from a 7-bit Fibonacci LFSR
   with feedback polynomial x^7 + x^6 + 1 (c[n] = c[n-6] xor c[n-7]), seed 1111111 (its first seven
   chips are ones), at 100 Mchip/s on ON_A = ON_B (normal mode: HIZ = TAP_A = TAP_B = 0); a constant
   carrier of 10 dBm into RFIN (1 V incident), the model at FC = 1 GHz. RFOUT is sampled at SPC = 16
   points a chip (5 chip rates each side fit under the 8 of Nyquist), mid-sample, for 1 + PERIODS
   code periods; the bench writes each sample's ON and RFOUT.
3. The chips the bench drove are checked against this file's LFSR (the code, period by period). The
   spectrum of the complex envelope is taken over the PERIODS whole code periods after the first
   (periodic: a rectangular window leaks nothing), as power per DFT line; aclr_db is the power from 1
   to 2 chip rates off the carrier, both sides together, against the main lobe (within 1 chip rate),
   in dB (ideal rectangular chips: -12.78 dB in continuous time, -12.67 dB sampled as here);
   aclr_low_db and aclr_high_db each side alone against the main lobe (low: below the carrier). The
   spectrum is written as $SIGNOFF_DIR/pn127_spectrum.txt (offset from the carrier in Hz and the power
   of each line in dB relative to the total).

Figures: aclr_db, aclr_low_db, aclr_high_db, edge_ns (the worse of the two edges as the model uses
them), edge_on_ns, edge_off_ns. Any failed run (ngspice, an operating point off its command, Icarus'
compile or run, a $fatal, a code that is not the LFSR's) exits 2.
"""

import argparse
import os
import subprocess
import sys
import time

import numpy as np

import wrdata
from wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "lira_model.sv")
TB = os.path.join(ROOT, "benches", "pn127_tb.sv")

DEGREE, TAP = 7, 6  # x^7 + x^6 + 1
SEED = 0b1111111
PERIOD = 2 ** DEGREE - 1  # 127 chips
RATE = 100e6
SPC = 16
FC = 1e9
RFIN_DBM = 10.0


# ---------------------------------------------------------------- the code

def lfsr(count, seed=SEED, degree=DEGREE, tap=TAP):
    """count chips of the Fibonacci LFSR of x^degree + x^tap + 1 from seed (bit degree-1 first out).

    The register r holds the next `degree` chips, oldest at bit degree-1; each step outputs that bit
    and shifts in r[degree-1] xor r[tap-1] (feedback x^degree + x^tap + 1): c[n] = c[n-degree] xor
    c[n-tap], for x^7 + x^6 + 1 c[n] = c[n-7] xor c[n-6] (the usual PRBS7)."""
    mask = (1 << degree) - 1
    if not 0 < seed <= mask:
        raise MeasureError(f"seed {seed:#x} is not a non-zero {degree}-bit state")
    r, out = seed, []
    for _ in range(count):
        out.append((r >> (degree - 1)) & 1)
        fb = ((r >> (degree - 1)) ^ (r >> (tap - 1))) & 1
        r = ((r << 1) | fb) & mask
    return np.array(out, dtype=int)


def period_of(chips):
    """Least p with chips[n + p] == chips[n] over the whole sequence, or None."""
    chips = np.asarray(chips)
    for p in range(1, len(chips) // 2 + 1):
        if np.array_equal(chips[p:], chips[:-p]):
            return p
    return None


# ---------------------------------------------------------------- the spectrum

def spectrum(samples, fs):
    """(offset Hz, power per DFT line) of a complex envelope taken as one period of a periodic signal;
    offsets ascending (negative below the carrier), power in squared volts (|mean amplitude|^2)."""
    x = np.asarray(samples, complex)
    if len(x) < 16 or not np.all(np.isfinite(x)):
        raise MeasureError(f"{len(x)} samples, or some not finite: no spectrum")
    n = len(x)
    lines = np.fft.fftshift(np.fft.fft(x)) / n
    freq = np.fft.fftshift(np.fft.fftfreq(n, 1 / fs))
    return freq, np.abs(lines) ** 2


def band(freq, power, lo, hi):
    """Power of the lines with lo <= offset < hi (a line on a band's edge counts half each side)."""
    freq, power = np.asarray(freq), np.asarray(power)
    tol = 1e-9 * max(abs(lo), abs(hi), 1.0)
    inside = (freq > lo + tol) & (freq < hi - tol)
    edges = (np.abs(freq - lo) <= tol) | (np.abs(freq - hi) <= tol)
    return float(np.sum(power[inside]) + 0.5 * np.sum(power[edges]))


def aclr(freq, power, rate):
    """(both sides, low side, high side) in dB: the power from 1 to 2 chip rates off the carrier
    against the main lobe's (within 1 chip rate)."""
    freq = np.asarray(freq)
    if freq.min() > -2 * rate or freq.max() < 2 * rate:
        raise MeasureError(f"the spectrum spans {freq.min() / 1e6:.4g} to {freq.max() / 1e6:.4g} MHz, not 2 chip "
                           f"rates ({2 * rate / 1e6:.4g} MHz) each side")
    main = band(freq, power, -rate, rate)
    low = band(freq, power, -2 * rate, -rate)
    high = band(freq, power, rate, 2 * rate)
    if not main > 0 or not low > 0 or not high > 0:
        raise MeasureError("no power in the main lobe or in a side band: no ratio to take")
    return tuple(10 * np.log10(p / main) for p in (low + high, low, high))


def chip_signal(chips, spc, on=1.0, off=-1.0, edge=0.0, shift=0.0):
    """A known-answer signal, periodic in the code: chips (0/1) as off/on complex levels, spc samples
    a chip taken mid-sample, each change along a raised cosine centred on its boundary with a 10-90%
    time of `edge` chips (0: rectangular, at most 0.59 chip), the whole multiplied by
    exp(2j pi shift n / spc) (a shift of `shift` chip rates)."""
    chips = np.asarray(chips, int)
    count = len(chips)
    span = edge / 0.5903
    if span > 1:
        raise MeasureError(f"an edge of {edge} chip is longer than the raised cosine's chip")
    n = np.arange(count * spc)
    t = (n + 0.5) / spc  # in chips
    k = np.floor(t).astype(int)
    level = chips[k % count].astype(float)
    if span > 0:
        b = np.round(t).astype(int)  # the nearest boundary
        x = t - b
        near = np.abs(x) < span / 2
        before, after = chips[(b - 1) % count], chips[b % count]
        s = 0.5 - 0.5 * np.cos(np.pi * (x + span / 2) / span)
        level = np.where(near, before + (after - before) * s, level)
    values = off + (on - off) * level
    return values * np.exp(2j * np.pi * shift * n / spc)


# ---------------------------------------------------------------- the bench's file

def read_samples(path, spc=SPC, periods=4, rate=RATE):
    """pn127_tb.sv's file: a header 'n t_s on re im', then one line a sample. Returns (chips of the
    analysed periods, samples of the analysed periods); checks the count, the grid and the code."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    if not lines or lines[0].split() != ["n", "t_s", "on", "re", "im"]:
        raise MeasureError(f"{path}: no header 'n t_s on re im'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            if len(words) != 5:
                raise ValueError
            rows.append((int(words[0]), float(words[1]), int(words[2]), float(words[3]), float(words[4])))
        except ValueError:
            raise MeasureError(f"{path} line {number}: garbled: {line!r}") from None
    need = (1 + periods) * PERIOD * spc
    if len(rows) != need:
        raise MeasureError(f"{path}: {len(rows)} samples, {need} expected ({1 + periods} periods of {PERIOD} chips, "
                           f"{spc} a chip)")
    data = np.array(rows)
    if not np.array_equal(data[:, 0], np.arange(need)):
        raise MeasureError(f"{path}: the samples are not numbered 0 to {need - 1} in order")
    dt = 1 / (rate * spc)
    if np.max(np.abs(np.diff(data[:, 1]) - dt)) > 1e-3 * dt:
        raise MeasureError(f"{path}: the samples are not {dt:.4g} s apart")
    if not np.all(np.isfinite(data[:, 3:])):
        raise MeasureError(f"{path}: a sample is not finite")
    on = data[:, 2].astype(int)
    if set(on) - {0, 1}:
        raise MeasureError(f"{path}: ON is not 0 or 1 everywhere")
    # the chip each sample belongs to, read at its middle sample
    chips = on.reshape(-1, spc)
    if np.any(chips != chips[:, :1]):
        raise MeasureError(f"{path}: ON changes inside a chip's samples")
    code = chips[:, 0]
    want = lfsr(len(code))
    if not np.array_equal(code, want):
        bad = int(np.nonzero(code != want)[0][0])
        raise MeasureError(f"{path}: chip {bad} is {code[bad]}, the LFSR x^7 + x^6 + 1 from seed 1111111 gives {want[bad]}")
    start = PERIOD * spc
    return code[PERIOD:], (data[start:, 3] + 1j * data[start:, 4])


def write_spectrum(path, freq, power, note):
    total = float(np.sum(power))
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        handle.write("offset_hz power_db\n")
        for f, p in zip(freq, power):
            handle.write(f"{f:.6e} {10 * np.log10(max(p / total, 1e-30)):.4f}\n")


# ---------------------------------------------------------------- the model in Icarus

def run_model(folder, params, periods, spc=SPC):
    binary = os.path.join(folder, "pn127_tb.vvp")
    out = os.path.join(folder, "pn127_samples.txt")
    if os.path.exists(out):
        os.remove(out)
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", binary, f"-DLIRA_MODEL_PARAMS=\"{params}\"",
                               f"-Ppn127_tb.PERIODS={1 + periods}", f"-Ppn127_tb.SPC={spc}", "-s", "pn127_tb",
                               TB, MODEL], capture_output=True, text=True)
    if compile_.returncode != 0:
        raise MeasureError(f"iverilog: {compile_.stderr.strip()[:800]}")
    sim = subprocess.run(["vvp", "-n", binary, f"+out={out}"], cwd=folder, capture_output=True, text=True)
    text = sim.stdout + sim.stderr
    with open(os.path.join(folder, "pn127_tb.log"), "w") as handle:
        handle.write(text)
    if sim.returncode != 0 or "FATAL" in text.upper() or "ERROR" in text.upper():
        raise MeasureError(f"vvp pn127_tb: exit {sim.returncode}: {text.strip()[-800:]}")
    if not os.path.exists(out):
        raise MeasureError(f"vvp pn127_tb wrote no {out}")
    return out


def commit():
    """The tree's commit (git describe --always --dirty), or 'unknown'."""
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, cwd=ROOT)
        return done.stdout.strip() or "unknown"
    except OSError:
        return "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--periods", type=int, default=4, help="code periods analysed after the first (4)")
    args = parser.parse_args(argv)
    if args.periods < 1:
        raise MeasureError("--periods must be at least 1")
    import model_ls  # the block runs need ngspice and the kit; the functions above do not
    start = time.monotonic()
    folder, header, netlist, vdd, vddl, corner = model_ls.signoff_env()
    params, ls_figures, keys = model_ls.parameter_file(folder, header, netlist, vdd, vddl, corner,
                                                       generator="tools/pn127.py (tools/model.py's and "
                                                                 "tools/model_ls.py's block runs)")
    print(f"parameter file {params}: large-signal block runs at {corner}: " +
          ", ".join(f"{k} {v:.4g}" for k, v in ls_figures.items()))
    out = run_model(folder, params, args.periods)
    code, samples = read_samples(out, SPC, args.periods, RATE)
    freq, power = spectrum(samples, RATE * SPC)
    both, low, high = aclr(freq, power, RATE)
    write_spectrum(os.path.join(folder, "pn127_spectrum.txt"), freq, power,
                   f"pn127: RFOUT of lira_model at {corner}, PN127 (x^7 + x^6 + 1, seed 1111111) at {RATE / 1e6:g} "
                   f"Mchip/s, {RFIN_DBM:g} dBm into RFIN at {FC / 1e9:g} GHz, {args.periods} periods, power per "
                   f"line relative to the total; commit {commit()}")
    edge_on, edge_off = float(keys["edge_on_s"][0]) * 1e9, float(keys["edge_off_s"][0]) * 1e9
    print(f"pn127: {time.monotonic() - start:.0f} s in all")
    return {"aclr_db": both, "aclr_low_db": low, "aclr_high_db": high, "edge_ns": max(edge_on, edge_off),
            "edge_on_ns": edge_on, "edge_off_ns": edge_off}


if __name__ == "__main__":
    sys.exit(wrdata.run(main))
