"""Spectrum plot of the sine bench's records"""
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import loop, measure  # noqa: E402


def main():
    source, out = sys.argv[1], sys.argv[2]
    records = np.loadtxt(source, dtype=int, ndmin=2).T
    print(f"plot_spectrum: {records.shape[0]} records of {records.shape[1]} bits from {source}", flush=True)

    # Average the records' spectra
    power = np.mean([measure.spectrum(2 * record - 1) for record in records], axis=0)
    frequency = np.arange(power.size) / (records.shape[1] * loop.PERIOD)
    sqndr = measure.sqndr_db(None, 2, 20, records=list(records))

    # Plot against full scale
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / 2 + 1e-30), linewidth=0.7)
    axes.axvline(10e3, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS, Hann)")
    axes.set_title(f"sine bench on the transistor schematic, tt, -6 dBFS 1 kHz: SQNDR {sqndr:.1f} dB", fontsize=9)
    axes.set_ylim(-160, 0)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_spectrum: wrote {out}", flush=True)


if __name__ == "__main__":
    main()
