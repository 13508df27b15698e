"""Input noise density plot"""
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import measure, wave  # noqa: E402


def band_rms(frequency, density, low=20.0, high=10e3):
    """rms over low..high of a density in V/sqrt(Hz), by the trapezoid rule on its square"""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2 or not np.all(np.isfinite(density[inside])) or np.any(density[inside] < 0):
        raise measure.MeasurementError("the density does not cover the band with finite values")
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def main():
    source, out, label = sys.argv[1], sys.argv[2], sys.argv[3]
    frequency, density = wave.read(source, ["frequency", "inoise_spectrum"])
    frequency, density = frequency.real, np.abs(density)
    total = band_rms(frequency, density)
    print(f"plot_noise: {total * 1e6:.2f} uVrms from 20 Hz to 10 kHz in {source}")

    # Draw the density in nV/sqrt(Hz)
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axes.loglog(frequency, density * 1e9, color="tab:blue")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/sqrt(Hz))")
    axes.set_title(f"Input-referred noise, .noise estimate, {label}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_noise: wrote {out}")


if __name__ == "__main__":
    main()
