#!/usr/bin/env python3
# Output spectrum plot
"""Plots the output spectrum of a modulator record (the codes.txt that the mod_sine
post step writes) as doc/spectrum_tt.png. Usage: plot_spectrum.py CODES LABEL."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.spectrum import sndr_db  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_tables import revision  # noqa: E402

FS = 64e6
BAND_BINS = 16
TONE_BIN = 5


def main(codes_path, label, out="doc/spectrum_tt.png"):
    codes = np.loadtxt(codes_path)
    length = len(codes)
    window = np.hanning(length + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(codes * window)) ** 2
    spectrum_db = 10 * np.log10(spectrum / spectrum.max() + 1e-20)
    freq = np.arange(len(spectrum)) * FS / length
    sndr = sndr_db(codes, TONE_BIN, BAND_BINS)

    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    ax.semilogx(freq[1:] / 1e6, spectrum_db[1:], lw=0.8)
    ax.axvline(2.0, color="grey", ls="--", lw=0.8)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dB relative to the tone")
    ax.set_title(f"-3 dBFS, {length} points, Hann: SNDR {sndr:.1f} dB in 2 MHz\n{label}, {revision()}",
                 fontsize=8)
    ax.set_ylim(-110, 5)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"plot_spectrum: wrote {out} (SNDR {sndr:.2f} dB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_spectrum.py CODES LABEL")
    main(sys.argv[1], sys.argv[2])
