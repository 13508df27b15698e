"""Spectrum of the decimated words on the model"""
import os
import sys
import tempfile

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import decimate, loop, measure, model  # noqa: E402

LEVELS_DBFS = (-6, -60)


def words_spectrum(parameters, folder, level_dbfs):
    """Frequencies and spectrum in dBFS of the model bench's sine at one level, through the decimator"""
    out = os.path.join(folder, f"words_{-level_dbfs}.txt")
    bits = model.sine(parameters, out, amplitude=loop.FULL_SCALE * 10 ** (level_dbfs / 20)).bits
    count = model.RECORD // decimate.RATIO
    words = decimate.decimate(bits)
    power = measure.spectrum(words[-count:] / decimate.FULL_SCALE)
    frequency = np.arange(power.size) * decimate.WORD_RATE_HZ / count
    return frequency, 10 * np.log10(np.maximum(power, 1e-30)), model.sndr_db_words(words)


def main():
    parameters, out = sys.argv[1], sys.argv[2]
    label = sys.argv[3] if len(sys.argv) > 3 else os.path.basename(parameters)
    model.build()
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    with tempfile.TemporaryDirectory() as folder:
        for level in LEVELS_DBFS:
            print(f"plot_words: {level} dBFS sine on {parameters}", flush=True)
            frequency, spectrum, sndr = words_spectrum(parameters, folder, level)
            print(f"plot_words: {level} dBFS, SNDR of the words {sndr:.1f} dB", flush=True)
            axes.plot(frequency[1:] / 1e3, spectrum[1:], linewidth=0.7,
                      label=f"{level} dBFS, SNDR {sndr:.1f} dB in 10 kHz")

    # Mark the band edge
    axes.axvline(decimate.BAND_HZ / 1e3, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS, Hann window")
    axes.set_title(f"decimated words, {model.RECORD // decimate.RATIO} words at 40 kS/s, model, {label}", fontsize=9)
    axes.set_xlim(0, decimate.WORD_RATE_HZ / 2e3)
    axes.set_ylim(-150, 5)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_words: wrote {out}", flush=True)


if __name__ == "__main__":
    main()
