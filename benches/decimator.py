"""Self-checking bench of the decimation filter"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import bench as checks, decimate, decimator_sim, measure, model, params  # noqa: E402
from natdsm.measure import MeasurementError  # noqa: E402

ROOT = decimate.ROOT
IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.txt")

# Tones on the ideal loop at -6 dBFS, after the loop and the filter settle. Each takes an odd count
# of cycles: with an even count the ideal loop repeats its bits within the record, and their lines
# fold onto the tone's own word bin.
AMPLITUDE = 0.45
SETTLE = 4096
PASSBAND_RECORD = 2 ** 16
STOPBAND_RECORD = 2 ** 18
WORKERS = 3

# Passband tones to the band edge. Stopband tones from 30 kHz to 1.28 MHz: the edges and middles of
# the bands that fold into 0 to 10 kHz at the word rate, and three that land at 10 to 20 kHz.
PASSBAND_HZ = [500, 1e3, 2e3, 4e3, 6e3, 8e3, 9e3, 10e3]
STOPBAND_HZ = [30e3, 35e3, 45e3, 50e3, 55e3, 60.5e3, 65e3, 70e3, 75e3, 85e3, 90e3, 110e3, 130e3, 150e3, 155e3,
               165e3, 170e3, 230e3, 250e3, 310e3, 330e3, 630e3, 650e3, 1270e3]

# Known-answer streams
LENGTH = 8192
RANDOM_SEED = 11


def compare(bench, name, bits, words):
    """Every word against the reference"""
    expected = decimate.decimate(bits)
    differ = np.nonzero(words != expected)[0] if words.size == expected.size else np.arange(1)
    if differ.size:
        index = int(differ[0])
        got = words[index] if index < words.size else None
        detail = f"{differ.size} of {expected.size} words differ, first word {index}: {got} against {expected[index]}"
    else:
        detail = f"{words.size} words equal"
    bench.check(f"{name}: words against the reference", differ.size == 0, detail)


def known_cases(bench, folder):
    """Full-scale, alternating, step and random streams: exact words and their settled values"""
    step = np.concatenate([np.zeros(LENGTH // 2, dtype=int), np.ones(LENGTH, dtype=int)])
    cases = [("all zeros", np.zeros(LENGTH, dtype=int), -decimate.FULL_SCALE),
             ("all ones", np.ones(LENGTH, dtype=int), decimate.FULL_SCALE),
             ("alternating", np.tile([0, 1], LENGTH // 2), 0),
             ("full-scale step", step, decimate.FULL_SCALE),
             ("seeded random", np.random.default_rng(RANDOM_SEED).integers(0, 2, 2 * LENGTH), None)]
    runs = {}
    for name, bits, settled in cases:
        runs[name] = words = decimator_sim.run(bits, folder, name.replace(" ", "_").replace("-", "_"))
        compare(bench, name, bits, words)
        if settled is not None:
            last = words[-LENGTH // (4 * decimate.RATIO):]
            bench.check(f"{name}: settled word", np.all(last == settled),
                        f"last {last.size} words from {last.min()} to {last.max()}, expected {settled}")

    # The step overshoots but stays inside 24 bits, so nothing saturates or wraps
    peak = int(runs["full-scale step"].max())
    bench.check("full-scale step: overshoot", decimate.FULL_SCALE < peak < decimate.TOP,
                f"peak {peak}, {100.0 * (peak / decimate.FULL_SCALE - 1):.1f}% over full scale")


def folds_into_band(frequency_hz):
    rate = decimate.WORD_RATE_HZ
    return abs(frequency_hz - round(frequency_hz / rate) * rate) <= decimate.BAND_HZ


def cycles_for(frequency_hz, record, period):
    """Odd cycles in the record nearest the frequency that keep it on its side of 10 kHz, 30 kHz and
    the folded band"""
    nearest = int(round(frequency_hz * record * period))
    candidates = [nearest] if nearest % 2 else sorted([nearest - 1, nearest + 1],
                                                      key=lambda cycles: abs(cycles - frequency_hz * record * period))
    for cycles in candidates:
        exact = cycles / (record * period)
        if frequency_hz <= decimate.BAND_HZ:
            if exact <= decimate.BAND_HZ:
                return cycles
        elif exact >= 30e3 and folds_into_band(exact) == folds_into_band(frequency_hz):
            return cycles
    raise MeasurementError(f"no odd cycle count fits a tone at {frequency_hz:g} Hz")


def folded_bin(cycles, count):
    """Bin of a tone of cycles in a record of count words, after folding; near 0 or count/2 fails"""
    bin_ = cycles % count
    bin_ = min(bin_, count - bin_)
    if bin_ < 2 or bin_ > count // 2 - 2:
        raise MeasurementError(f"a tone of {cycles} cycles folds onto bin {bin_} of {count} words")
    return bin_


def tone(folder, frequency_hz, record, period):
    """Ideal-loop bitstream of a -6 dBFS tone and its words"""
    cycles = cycles_for(frequency_hz, record, period)
    name = f"tone_{frequency_hz / 1e3:g}k"
    bits = model.run(IDEAL, os.path.join(folder, f"{name}.model"), SETTLE + record, "sine", source_ohm=0.0,
                     amplitude_v=AMPLITUDE, frequency_hz=cycles / (record * period), phase_deg=0.0).bits
    words = decimator_sim.run(bits, folder, name)
    return cycles, bits, words


def hann_bins(levels, bins):
    """Complex Hann-window spectrum of a record at some bins, scaled as measure.spectrum scales power"""
    weights = np.hanning(levels.size + 1)[:-1]
    values = np.fft.rfft((levels - levels.mean()) * weights)
    return values[bins] * 2 / np.sum(weights)


def gain_db(cycles, record, bits, words):
    """Passband tone in the words over the same tone in the bitstream"""
    count = record // decimate.RATIO
    word_bin = folded_bin(cycles, count)
    bit_amplitude = measure.tone_amplitude(2.0 * bits[-record:] - 1, cycles)
    word_amplitude = measure.tone_amplitude(words[-count:] / decimate.FULL_SCALE, word_bin)
    return float(20 * np.log10(word_amplitude / bit_amplitude)), word_bin


def rejection_db(cycles, record, bits, words):
    """Stopband tone's alias in the words over the tone in the bitstream

    The loop puts content of its own at the alias frequency (a tone near 1.28 MHz mixes with the
    loop's pattern near half the clock into the band), and the filter passes it like any signal
    there. Take off that content as the bitstream holds it, times the filter's gain there; what is
    left is the tone's alias and the folded noise.
    """
    count = record // decimate.RATIO
    word_bin = folded_bin(cycles, count)
    levels = 2.0 * bits[-record:] - 1
    bins = np.arange(word_bin - 1, word_bin + 2)
    frequency = bins * decimate.CLOCK_HZ / record

    # Word q ends on bit 64 q + 63 and shows the bits about DELAY before it, so the bits that line up
    # with the words sit DELAY - 63 bits earlier; the filter then passes them with no phase
    early = decimate.DELAY - (decimate.RATIO - 1)
    aligned = 2.0 * bits[-record - early:-early] - 1
    passed = decimate.transfer(frequency) * np.exp(2j * np.pi * frequency * decimate.DELAY / decimate.CLOCK_HZ)
    residual = hann_bins(words[-count:] / decimate.FULL_SCALE, bins) - passed * hann_bins(aligned, bins)
    alias = np.sqrt(np.sum(np.abs(residual) ** 2) / 1.5)
    return float(20 * np.log10(alias / measure.tone_amplitude(levels, cycles))), word_bin


def tone_cases(bench, folder):
    """Passband and stopband tones, with every record's words against the reference"""
    period = params.read_parameters(IDEAL)["period_s"]
    print(f"decimator: {len(PASSBAND_HZ)} passband tones in {PASSBAND_RECORD} clocks and {len(STOPBAND_HZ)} "
          f"stopband tones in {STOPBAND_RECORD}, {AMPLITUDE:g} V on the ideal loop after {SETTLE} clocks", flush=True)
    records = {frequency: PASSBAND_RECORD for frequency in PASSBAND_HZ}
    records.update({frequency: STOPBAND_RECORD for frequency in STOPBAND_HZ})
    gains = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {frequency: pool.submit(tone, folder, frequency, record, period)
                   for frequency, record in records.items()}
        for frequency, future in futures.items():
            cycles, bits, words = future.result()
            compare(bench, f"tone {frequency / 1e3:g} kHz", bits, words)
            measured = gain_db if frequency <= decimate.BAND_HZ else rejection_db
            gains[frequency], word_bin = measured(cycles, records[frequency], bits, words)
            where = "in band" if frequency <= decimate.BAND_HZ else \
                "folds into the band" if folds_into_band(frequency) else "lands at 10 to 20 kHz"
            print(f"decimator: tone {cycles / (records[frequency] * period) / 1e3:.4f} kHz ({where}): "
                  f"gain {gains[frequency]:.4f} dB, word bin {word_bin}", flush=True)
    folding = [frequency for frequency in STOPBAND_HZ if folds_into_band(frequency)]
    landing = [frequency for frequency in STOPBAND_HZ if not folds_into_band(frequency)]
    return {"passband_ripple_db": max(abs(gains[frequency]) for frequency in PASSBAND_HZ),
            "stopband_db": min(-gains[frequency] for frequency in folding),
            "stopband_unfolded_db": min(-gains[frequency] for frequency in landing)}


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "decimator_bench")
    os.makedirs(folder, exist_ok=True)
    bench = checks.Tally("decimator")

    print("decimator: building the model and the decimator in Verilator", flush=True)
    model.build()
    decimator_sim.build()

    # Run every group; a group that cannot run counts as a failure
    figures = {}
    try:
        known_cases(bench, folder)
    except MeasurementError as error:
        bench.check("known-answer group", False, str(error))
    try:
        figures.update(tone_cases(bench, folder))
    except MeasurementError as error:
        bench.check("tone group", False, str(error))

    print(f"decimator: {bench.failures} of {bench.cases} checks failed", flush=True)
    print(f"failures = {bench.failures}")
    for name, digits in (("passband_ripple_db", 4), ("stopband_db", 1), ("stopband_unfolded_db", 1)):
        if name in figures:
            print(f"{name} = {figures[name]:.{digits}f}")
    if len(figures) < 3:
        sys.exit("decimator: a figure could not be measured")


if __name__ == "__main__":
    main()
