"""Spectrum plot of the sine bench's records"""
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import loop, measure  # noqa: E402


def spectrum_dbfs(records):
    """Mean spectrum of records in full-scale units (bit levels of ±1), in dB

    The Hann window is normalised so that a coherent sine's peak bin reads its amplitude, and a
    full-scale sine reads 0 dBFS. Noise then reads 1.76 dB above its power per bin against a
    full-scale sine, because the window's noise bandwidth is 1.5 bins.
    """
    levels = np.asarray(records, dtype=float)
    if levels.ndim != 2 or levels.shape[0] == 0 or not np.all(np.isfinite(levels)):
        raise measure.MeasurementError("records must be a non-empty table of finite levels")
    power = np.mean([measure.spectrum(record) for record in levels], axis=0)
    return 10 * np.log10(power + 1e-30)


def main():
    source, out = sys.argv[1], sys.argv[2]
    records = np.loadtxt(source, dtype=int, ndmin=2).T
    print(f"plot_spectrum: {records.shape[0]} records of {records.shape[1]} bits from {source}", flush=True)

    # Average the records' spectra
    level = spectrum_dbfs(2 * records - 1)
    frequency = np.arange(level.size) / (records.shape[1] * loop.PERIOD)
    sqndr = measure.sqndr_db(None, 2, measure.band_bin(records.shape[1]), records=list(records))

    # Plot against full scale
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.7)
    axes.axvline(10e3, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (Hann, sine peak bin)")
    axes.set_title(f"sine bench at tt, extracted integrator1, -6 dBFS 1 kHz: SQNDR {sqndr:.1f} dB", fontsize=9)
    axes.set_ylim(-160, 0)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_spectrum: wrote {out}", flush=True)


if __name__ == "__main__":
    main()
