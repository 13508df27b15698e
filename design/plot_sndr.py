"""SNDR against input amplitude on the model, of its bitstream and its words"""
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import decimate, loop, model  # noqa: E402

LEVELS_DBFS = list(range(-80, -10, 5)) + list(range(-10, 1))
WORKERS = 4


def sweep(parameters, folder, levels_dbfs, workers=WORKERS):
    """SNDR of the model bench's sine at each level with and without the noise floor, and of its words"""
    quiet = model.variant(parameters, os.path.join(folder, "quiet.txt"), "noise floor removed",
                          noise_density_v_rthz=0.0)

    def one(job):
        path, index, level = job
        out = os.path.join(folder, f"run_{os.path.basename(path)}_{index}.txt")
        bits = model.sine(path, out, amplitude=loop.FULL_SCALE * 10 ** (level / 20)).bits
        return model.sndr_db(bits), model.sndr_db_words(decimate.decimate(bits))

    jobs = [(path, index, level) for path in (parameters, quiet) for index, level in enumerate(levels_dbfs)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    count = len(levels_dbfs)
    return (np.array([bits for bits, _ in results[:count]]), np.array([bits for bits, _ in results[count:]]),
            np.array([words for _, words in results[:count]]))


def main():
    parameters, out = sys.argv[1], sys.argv[2]
    label = sys.argv[3] if len(sys.argv) > 3 else os.path.basename(parameters)
    model.build()
    print(f"plot_sndr: {len(LEVELS_DBFS)} levels from {LEVELS_DBFS[0]} to {LEVELS_DBFS[-1]} dBFS on {parameters}",
          flush=True)
    with tempfile.TemporaryDirectory() as folder:
        sndr, sqnr, words = sweep(parameters, folder, LEVELS_DBFS)
    for level, noisy, quiet, decimated in zip(LEVELS_DBFS, sndr, sqnr, words):
        print(f"plot_sndr: {level:4d} dBFS  SNDR {noisy:6.1f} dB  SQNR {quiet:6.1f} dB  words {decimated:6.1f} dB",
              flush=True)
    best = int(np.argmax(sndr))

    # Plot both curves against the input level
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(LEVELS_DBFS, sndr, marker="o", markersize=3, linewidth=0.9, label="SNDR, with the .noise floor estimate")
    axes.plot(LEVELS_DBFS, sqnr, marker="s", markersize=3, linewidth=0.9, linestyle="--", label="SQNR, no noise")
    axes.plot(LEVELS_DBFS, words, marker="x", markersize=3, linewidth=0.9, linestyle="-.",
              label="SNDR of the decimated words")
    axes.axhline(72, color="grey", linestyle=":", linewidth=0.8)
    axes.axvline(-6, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("input amplitude (dBFS, 0.9 V differential full scale)")
    axes.set_ylabel("dB in 10 kHz")
    axes.set_title(f"model, {label}: peak SNDR {sndr[best]:.1f} dB at "
                   f"{LEVELS_DBFS[best]} dBFS", fontsize=9)
    axes.set_xlim(LEVELS_DBFS[0], 0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_sndr: wrote {out}", flush=True)


if __name__ == "__main__":
    main()
