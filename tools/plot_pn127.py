"""Plot the pn127 bench's spectrum (pn127_spectrum.txt of a run folder) as a small PNG.

Each line of the 127-chip code's spectrum at RFOUT, in dB relative to the total, against the offset
from the carrier in chip rates; the main lobe (within 1 chip rate) and the adjacent bands (1 to 2
chip rates, both sides) shaded, with aclr_db as the bench computes it (tools/pn127.py's aclr), and
the envelope of ideal rectangular chips, sinc^2 per line, for reference. The title names the run.

    python3 tools/plot_pn127.py RUN_FOLDER OUT.png [--title TEXT]
"""

import argparse
import os
import sys

import numpy as np

import pn127
from wrdata import MeasureError

FLOOR_DB = -90.0  # lines below this (relative to the total) are not drawn


def read_spectrum(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line and not line.startswith("#")]
    if not body or body[0].split() != ["offset_hz", "power_db"]:
        raise MeasureError(f"{path}: no header 'offset_hz power_db'")
    try:
        data = np.array([[float(w) for w in line.split()] for line in body[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a line is not two numbers") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 16:
        raise MeasureError(f"{path}: not a spectrum of two columns")
    return data[:, 0], data[:, 1], notes


def run_commit(notes):
    """The commit the bench ran at, from the spectrum file's note ('...; commit X')."""
    for note in notes:
        if "; commit " in note:
            return note.rsplit("; commit ", 1)[1].strip()
    raise MeasureError("the spectrum file does not name the commit it was run at")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="the pn127 run folder (holding pn127_spectrum.txt)")
    parser.add_argument("out", help="the PNG to write")
    parser.add_argument("--title", default=None, help="title (default: the run, the model, the corner)")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq, power_db, notes = read_spectrum(os.path.join(args.run, "pn127_spectrum.txt"))
    rate = pn127.RATE
    both, low, high = pn127.aclr(freq, 10 ** (power_db / 10), rate)
    corner = os.path.basename(os.path.normpath(args.run))
    title = args.title or (f"PN127 at RFOUT, lira_model at {corner} (model, not transistors), "
                           f"signoff sim pn127 at {run_commit(notes)}")
    x = freq / rate
    shown = (power_db > FLOOR_DB) & (np.abs(x) <= 5)

    fig, ax = plt.subplots(figsize=(7.5, 3.8), dpi=100)
    ax.axvspan(-1, 1, color="tab:blue", alpha=0.08, lw=0)
    ax.axvspan(-2, -1, color="tab:orange", alpha=0.12, lw=0)
    ax.axvspan(1, 2, color="tab:orange", alpha=0.12, lw=0)
    ax.plot(x[shown], power_db[shown], ".", ms=1.5, color="tab:blue", label="model, each line of the code")
    ref = np.linspace(-5, 5, 2001)
    with np.errstate(divide="ignore"):
        ax.plot(ref, 10 * np.log10(np.sinc(ref) ** 2 / pn127.PERIOD), color="0.4", lw=0.7,
                label="ideal rectangular chips, sinc$^2$ per line")
    ax.set_xlim(-5, 5)
    ax.set_ylim(FLOOR_DB, 0)
    ax.set_xlabel("offset from the carrier, chip rates (100 Mchip/s: 100 MHz)")
    ax.set_ylabel("power of each line, dB of the total")
    ax.set_title(title, fontsize=8)
    ax.text(0.01, 0.97, f"aclr (1 to 2 chip rates, both sides, against |f| < 1): {both:.2f} dB\n"
                        f"below the carrier {low:.2f} dB, above {high:.2f} dB",
            transform=ax.transAxes, va="top", fontsize=7)
    ax.legend(loc="upper right", fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"{args.out}: aclr {both:.3f} dB ({'; '.join(notes)})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"plot_pn127.py: error: {error}", file=sys.stderr)
        sys.exit(2)
