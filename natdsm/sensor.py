"""Sensor figures of the decimated words"""
import math
import os

import numpy as np

from . import decimate, loop, measure, model, params
from .measure import MeasurementError

FULL_SCALE_V = loop.FULL_SCALE
FULL_SCALE_CODE = decimate.FULL_SCALE
DECIMATION = decimate.RATIO
SETTLE_WORDS = 32
BAND_HZ = decimate.BAND_HZ

# Noise, linearity and tone records, in words
NOISE_WORDS = 2048
LINEARITY_LEVELS = 17
LINEARITY_WORDS = 256
TONE_WORDS = 4096
TONE_CYCLES = 97
TONE_LEVELS_DBFS = (-20, -40, -60, -80)
HARMONICS = range(2, 10)


def volts(words):
    """Words as differential input volts"""
    array = np.asarray(words, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasurementError("words are empty, not one-dimensional or not finite")
    return array * FULL_SCALE_V / FULL_SCALE_CODE


def settled(words, count):
    """The last count words, refused if the filter's settling words would be among them"""
    array = np.asarray(words)
    if array.ndim != 1 or array.size < count + SETTLE_WORDS:
        raise MeasurementError(f"{array.size} words hold fewer than {count} after {SETTLE_WORDS} settling words")
    return array[-count:]


def noise_figures(words):
    """rms noise of a zero-input record in uV, and the bits that it leaves of the 1.8 V range"""
    levels = volts(words)
    if levels.size < 16:
        raise MeasurementError("a noise record needs 16 words or more")
    rms = float(np.std(levels))
    if np.ptp(levels) == 0:
        raise MeasurementError("the words do not move, so their noise cannot be read")
    return {"noise_uvrms": rms * 1e6, "noise_bits": math.log2(2 * FULL_SCALE_V / rms)}


def linearity_figures(inputs, outputs):
    """Worst departure of the DC transfer from its least-squares line, in uV and ppm of the 1.8 V range"""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3 or np.ptp(x) <= 0:
        raise MeasurementError("linearity needs three or more distinct input levels, each with one output")
    slope, offset = np.polyfit(x, y, 1)
    error = y - (slope * x + offset)
    worst = float(np.max(np.abs(error)))
    return {"inl_uv": worst * 1e6, "inl_ppm": worst / (2 * FULL_SCALE_V) * 1e6,
            "gain_error_pct": (slope - 1) * 100, "offset_uv": offset * 1e6}


def tone_figures(words, cycles, amplitude_v, rate_hz):
    """Harmonics 2 to 9 and the largest other in-band spur of a coherent tone, in dBc and dBFS

    Each harmonic is read at its own bin, where the Hann window's spread cancels against the tone's.
    """
    levels = volts(words)
    power = measure.spectrum(levels)
    band = int(BAND_HZ / rate_hz * levels.size)
    if cycles < 3 or max(HARMONICS) * cycles > band or band >= power.size:
        raise MeasurementError(f"tone bin {cycles} or its harmonics lie outside the {band}-bin band")
    tone = measure.tone_amplitude(levels, cycles) ** 2
    figures = {"tone_dbfs": 10 * math.log10(tone / FULL_SCALE_V ** 2),
               "gain_db": 10 * math.log10(tone / amplitude_v ** 2)}
    for order in HARMONICS:
        figures[f"hd{order}_dbc"] = 10 * math.log10(power[order * cycles] / power[cycles])

    # Find the largest spur off DC and off the tone's three bins
    spurs = power[:band + 1].copy()
    spurs[:3] = 0
    spurs[cycles - 1:cycles + 2] = 0
    worst = int(np.argmax(spurs))
    figures["spur_dbc"] = 10 * math.log10(spurs[worst] / power[cycles])
    figures["spur_hz"] = worst * rate_hz / levels.size
    noise = spurs.sum() / 1.5
    figures["sndr_db"] = 10 * math.log10(tone / noise)
    return figures


def decimated(decimate, bits):
    """Words of a bitstream through the decimation reference"""
    words = np.asarray(decimate(np.asarray(bits, dtype=int)))
    if words.ndim != 1 or words.size != len(bits) // DECIMATION:
        raise MeasurementError(f"the decimator gave {words.size} words for {len(bits)} bits")
    return words


def noise_run(parameters, folder, decimate):
    """Noise figures of the model at zero input"""
    clocks = (NOISE_WORDS + SETTLE_WORDS) * DECIMATION
    record = model.run(parameters, os.path.join(folder, "sensor_noise.txt"), clocks, "dc", level_v=0.0)
    return noise_figures(settled(decimated(decimate, record.bits), NOISE_WORDS))


def linearity_run(parameters, folder, decimate):
    """Linearity figures from a sweep of DC levels over half of full scale, each averaged over its words"""
    inputs = np.linspace(-FULL_SCALE_V / 2, FULL_SCALE_V / 2, LINEARITY_LEVELS)
    clocks = (LINEARITY_WORDS + SETTLE_WORDS) * DECIMATION
    outputs = []
    for index, level in enumerate(inputs):
        record = model.run(parameters, os.path.join(folder, f"sensor_dc{index}.txt"), clocks, "dc", level_v=level)
        outputs.append(float(np.mean(volts(settled(decimated(decimate, record.bits), LINEARITY_WORDS)))))
    return linearity_figures(inputs, outputs)


def tone_run(parameters, folder, decimate, level_dbfs):
    """Tone figures of one small sine, TONE_CYCLES periods in TONE_WORDS words"""
    period = params.read_parameters(parameters)["period_s"]
    amplitude = FULL_SCALE_V * 10 ** (level_dbfs / 20)
    record = model.sine(parameters, os.path.join(folder, f"sensor_tone{-level_dbfs}.txt"), amplitude=amplitude,
                        cycles=TONE_CYCLES, record=TONE_WORDS * DECIMATION, settle=SETTLE_WORDS * DECIMATION)
    words = settled(decimated(decimate, record.bits), TONE_WORDS)
    return tone_figures(words, TONE_CYCLES, amplitude, 1 / (period * DECIMATION))
