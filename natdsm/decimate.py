"""Decimation filter reference"""
import os
import re
from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COEFFICIENTS = os.path.join(ROOT, "natdsm", "decimator_coefficients.txt")

# Rates and stages
CLOCK_HZ = 2.56e6
CIC_RATIO = 16
CIC_ORDER = 4
RATIO = 64
HALFBAND_RATE_HZ = CLOCK_HZ / CIC_RATIO
FINAL_RATE_HZ = HALFBAND_RATE_HZ / 2
WORD_RATE_HZ = CLOCK_HZ / RATIO
BAND_HZ = 10e3
HALFBAND_TAPS = 15
FINAL_TAPS = 19

# Delay of the whole linear-phase filter in bits: sinc4, then each FIR's centre tap at its own spacing
DELAY = CIC_ORDER * (CIC_RATIO - 1) // 2 + (HALFBAND_TAPS // 2) * CIC_RATIO + (FINAL_TAPS // 2) * 2 * CIC_RATIO

# Words: 24-bit two's complement, full scale (an all-ones or all-zeros bitstream) at +-2^22
WORD_BITS = 24
FULL_SCALE = 2 ** 22
TOP = 2 ** (WORD_BITS - 1) - 1
BOTTOM = -2 ** (WORD_BITS - 1)

# sinc4 output at a ones density of one half, taken off before the half-band filter
MIDSCALE = CIC_RATIO ** CIC_ORDER // 2


class DecimatorError(MeasurementError):
    """A bitstream or coefficient table that the reference cannot decimate"""


@dataclass(frozen=True)
class Coefficients:
    halfband: tuple
    final: tuple
    halfband_shift: int
    final_shift: int


def read_coefficients(path=COEFFICIENTS):
    """Integer taps and rounding shifts of both FIR stages from the generated table"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DecimatorError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(.+)", text)
        if not match or match.group(1) in values:
            raise DecimatorError(f"{path} line {number} is not a new 'name = integers' entry")
        fields = match.group(2).split()
        if not all(re.fullmatch(r"[+-]?\d+", field) for field in fields):
            raise DecimatorError(f"{path} line {number} holds a value that is not an integer")
        values[match.group(1)] = [int(field) for field in fields]

    expected = {"halfband": HALFBAND_TAPS, "final": FINAL_TAPS, "halfband_shift": 1, "final_shift": 1}
    if set(values) != set(expected):
        raise DecimatorError(f"{path} holds {sorted(values)}, not {sorted(expected)}")
    for name, count in expected.items():
        if len(values[name]) != count:
            raise DecimatorError(f"{path}: {name} holds {len(values[name])} values, not {count}")
    coefficients = Coefficients(tuple(values["halfband"]), tuple(values["final"]),
                                values["halfband_shift"][0], values["final_shift"][0])
    if coefficients.halfband_shift < 1 or coefficients.final_shift < 1:
        raise DecimatorError(f"{path}: a rounding shift must be at least 1")
    for name in ("halfband", "final"):
        taps = getattr(coefficients, name)
        if taps != taps[::-1]:
            raise DecimatorError(f"{path}: the {name} taps are not symmetric")
    return coefficients


def bitstream(bits):
    """A bitstream as integers, refusing anything but a one-dimensional run of 0 and 1 of a word or more"""
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise DecimatorError("bitstream is empty or not one-dimensional")
    if not np.all((array == 0) | (array == 1)):
        raise DecimatorError("bitstream holds values other than 0 and 1")
    if array.size < RATIO:
        raise DecimatorError(f"{array.size} bits are fewer than the {RATIO} of one word")
    return array.astype(np.int64)


def sinc4_kernel():
    """Taps of four cascaded 16-sample sums"""
    kernel = np.ones(1, dtype=np.int64)
    for _ in range(CIC_ORDER):
        kernel = np.convolve(kernel, np.ones(CIC_RATIO, dtype=np.int64))
    return kernel


def round_shift(values, shift):
    """Add half an output step, then drop shift bits (a floor, so halves round up)"""
    return (np.asarray(values, dtype=np.int64) + (1 << (shift - 1))) >> shift


def saturate(values):
    """Clamp to the 24-bit word limits"""
    return np.clip(np.asarray(values, dtype=np.int64), BOTTOM, TOP)


def fir_by_two(samples, taps, shift):
    """Output p is the rounded sum of taps[i] samples[2p + 1 - i], with samples before the first at 0"""
    full = np.convolve(samples, np.asarray(taps, dtype=np.int64))
    return round_shift(full[1:samples.size:2], shift)


def stages(bits, coefficients=None):
    """sinc4 outputs less midscale, half-band outputs and words of a bitstream

    Bits before the first are 0, which is also where every register of the sinc4 stage starts.
    Samples before the first into either FIR stage are 0. Each sum is exact; only the rounding at
    the end of each FIR stage and the saturation of the words lose anything.
    """
    array = bitstream(bits)
    table = read_coefficients() if coefficients is None else coefficients

    # sinc4 output m sums bits up to 16 m + 15
    sums = np.convolve(array, sinc4_kernel())[CIC_RATIO - 1:array.size:CIC_RATIO]
    samples = sums - MIDSCALE

    # Half-band and final FIR, each decimating by two
    middle = fir_by_two(samples, table.halfband, table.halfband_shift)
    words = saturate(fir_by_two(middle, table.final, table.final_shift))
    return samples, middle, words


def decimate(bits, coefficients=None):
    """Words of a bitstream, one for each whole 64 bits"""
    return stages(bits, coefficients)[2]


def transfer(frequency_hz, coefficients=None):
    """Complex gain from the bitstream level (2 bit - 1) to the words at each frequency, before rounding

    Its phase is the whole filter's delay of DELAY bits, taken from the bit that each word ends on.
    """
    table = read_coefficients() if coefficients is None else coefficients
    frequency = np.asarray(frequency_hz, dtype=float)
    omega = 2 * np.pi * frequency / CLOCK_HZ

    # sinc4 in closed form: half its taps' sum, since a level of +1 adds a bit of 1 over the midscale
    ratio = np.sinc(frequency * CIC_RATIO / CLOCK_HZ) / np.sinc(frequency / CLOCK_HZ)
    delay = CIC_ORDER * (CIC_RATIO - 1) / 2
    gain = MIDSCALE * ratio ** CIC_ORDER * np.exp(-1j * omega * delay) / FULL_SCALE

    # FIR stages at their own sample spacing
    for taps, shift, spacing in ((table.halfband, table.halfband_shift, CIC_RATIO),
                                 (table.final, table.final_shift, 2 * CIC_RATIO)):
        phases = np.exp(-1j * spacing * np.outer(omega, np.arange(len(taps))))
        gain = gain * (phases @ np.asarray(taps, dtype=float)) / 2.0 ** shift
    return gain


def response(frequency_hz, coefficients=None):
    """Gain of the whole filter at each frequency, word over bitstream level, before rounding"""
    return np.abs(transfer(frequency_hz, coefficients))
