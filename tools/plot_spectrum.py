#!/usr/bin/env python3
"""Spectrum of a loop_sine bitstream as a small PNG for the documentation."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from mekloop.measure import sqndr_db  # noqa: E402
from mekloop.post import BAND_BIN, SINE_TONE_BIN  # noqa: E402

FS = 6.4e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bitstream", help="bitstream.txt written by the loop_sine post step")
    parser.add_argument("png")
    parser.add_argument("--title", default="loop_sine, tt, schematic")
    args = parser.parse_args()

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = np.loadtxt(args.bitstream)
    n = values.size
    window = np.hanning(n + 1)[:n]
    spectrum = np.abs(np.fft.rfft((values - values.mean()) * window)) ** 2
    full_scale = (n * window.mean() / 2) ** 2
    freq = np.arange(spectrum.size) * FS / n
    level = 10 * np.log10(spectrum / full_scale + 1e-20)

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.semilogx(freq[1:], level[1:], lw=0.8)
    axis.axvline(BAND_BIN * FS / n, color="grey", ls="--", lw=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (Hann)")
    sqndr = sqndr_db(values, SINE_TONE_BIN, BAND_BIN)
    axis.set_title(f"{args.title}: {n} clocks, in-band SQNDR {sqndr:.1f} dB", fontsize=9)
    axis.set_ylim(-140, 5)
    axis.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
