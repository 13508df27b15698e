"""Decimation filter coefficients"""
import argparse
import os
import sys

import numpy as np
from scipy.optimize import linprog

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from natdsm import decimate  # noqa: E402

INCLUDE = os.path.join(ROOT, "rtl", "decimator_coefficients.svh")
TABLE = decimate.COEFFICIENTS

# Budgets of the whole filter, whose stopband is every input from 30 kHz to 1.28 MHz that folds into
# 0 to 10 kHz at the word rate
BAND_HZ = decimate.BAND_HZ
STOP_HZ = 30e3
NYQUIST_HZ = decimate.CLOCK_HZ / 2
RIPPLE_DB = 0.02
STOPBAND_DB = 90.0

# Design targets, with room left for the quantized taps
HALFBAND_STOP_HZ = 70e3
RIPPLE_TARGET_DB = 0.012
FINAL_REJECT_DB = 100.0

# Fraction bits of the taps, and the gain each FIR stage adds (2^4, then 2^3, from 2^15 to 2^22)
FRACTION_BITS = 20
HALFBAND_GAIN_BITS = 4
FINAL_GAIN_BITS = 3

# Order of the shared multiplier-accumulator's steps: half-band taps 0, 2, 4 and 6 each with its
# mirror, its centre, then final taps 0 to 8 each with its mirror, its centre
HALFBAND_STEPS = [0, 2, 4, 6, 7]
FINAL_STEPS = list(range(10))

# LP scale of the error bound, so that the solver's tolerance sits well under it
SCALE = 1e-6


def cic_gain(frequency):
    ratio = decimate.CIC_RATIO
    return (np.sinc(frequency * ratio / decimate.CLOCK_HZ) / np.sinc(frequency / decimate.CLOCK_HZ)) ** 4


def cosines(frequency, offsets, rate):
    """Zero-phase basis of a symmetric FIR: 1 for the centre, 2 cos for each mirrored pair"""
    columns = [np.ones_like(frequency) if offset == 0 else 2 * np.cos(2 * np.pi * frequency * offset / rate)
               for offset in offsets]
    return np.stack(columns, axis=1)


def solve(cost, a_ub, b_ub, a_eq=None, b_eq=None):
    result = linprog(cost, A_ub=a_ub, b_ub=b_ub, A_eq=a_eq, b_eq=b_eq,
                     bounds=[(None, None)] * (len(cost) - 1) + [(0, None)], method="highs")
    if not result.success:
        sys.exit(f"decimator: the linear program failed: {result.message}")
    return result.x


def halfband():
    """15-tap half-band at 160 kS/s with the least peak gain from HALFBAND_STOP_HZ to 80 kHz"""
    rate = decimate.HALFBAND_RATE_HZ
    grid = np.linspace(HALFBAND_STOP_HZ, rate / 2, 600)
    offsets = [1, 3, 5, 7]
    basis = cosines(grid, offsets, rate)
    bound = -SCALE * np.ones((grid.size, 1))

    # Keep 0.5 + basis a within +-bound
    a_ub = np.vstack([np.hstack([basis, bound]), np.hstack([-basis, bound])])
    b_ub = np.concatenate([-0.5 * np.ones(grid.size), 0.5 * np.ones(grid.size)])
    solution = solve([0, 0, 0, 0, 1], a_ub, b_ub)
    print(f"decimator: half-band peak {20 * np.log10(solution[-1] * SCALE):.1f} dB from "
          f"{HALFBAND_STOP_HZ / 1e3:g} kHz", flush=True)

    taps = np.zeros(decimate.HALFBAND_TAPS)
    centre = decimate.HALFBAND_TAPS // 2
    taps[centre] = 0.5
    for offset, value in zip(offsets, solution[:-1]):
        taps[centre - offset] = taps[centre + offset] = value
    return taps


def halfband_gain(taps, frequency):
    centre = decimate.HALFBAND_TAPS // 2
    return cosines(frequency, range(centre + 1), decimate.HALFBAND_RATE_HZ) @ taps[centre:]


def own_stopband(step_hz=50.0):
    """Frequencies from 30 kHz to 1.28 MHz where the final FIR itself must reject (30 to 50 kHz, mod 80)"""
    grid = np.arange(STOP_HZ, NYQUIST_HZ + step_hz, step_hz)
    folded = np.mod(grid, decimate.FINAL_RATE_HZ)
    return grid[(folded >= STOP_HZ) & (folded <= decimate.FINAL_RATE_HZ - STOP_HZ)]


def folds_into_band(frequency):
    """Inputs that land in 0 to 10 kHz at the word rate"""
    rate = decimate.WORD_RATE_HZ
    return np.abs(frequency - np.round(frequency / rate) * rate) <= BAND_HZ


def final(halfband_taps):
    """19-tap FIR at 80 kS/s for the cascade with sinc4 and the half-band ahead of it

    The cascade is held flat to RIPPLE_TARGET_DB to 10 kHz with unit gain at DC and under
    FINAL_REJECT_DB where this stage rejects, and its peak from 30 kHz up is minimised. That peak
    lies in 50 to 70 kHz, which lands at 10 to 20 kHz in the words, where both FIR stages are in
    their transition bands.
    """
    rate = decimate.FINAL_RATE_HZ
    offsets = list(range(10))
    passband = np.linspace(0, BAND_HZ, 201)
    rejected = own_stopband()
    everywhere = np.arange(STOP_HZ, NYQUIST_HZ + 50.0, 50.0)

    def cascade(frequency):
        ahead = cic_gain(frequency) * halfband_gain(halfband_taps, frequency)
        return ahead[:, None] * cosines(frequency, offsets, rate)

    in_band, own, anywhere = cascade(passband), cascade(rejected), cascade(everywhere)
    ripple = 10 ** (RIPPLE_TARGET_DB / 20) - 1
    limit = 10 ** (-FINAL_REJECT_DB / 20)
    idle = np.zeros((passband.size, 1))
    spare = np.zeros((rejected.size, 1))
    bound = -SCALE * np.ones((everywhere.size, 1))

    a_ub = np.vstack([np.hstack([in_band, idle]), np.hstack([-in_band, idle]),
                      np.hstack([own, spare]), np.hstack([-own, spare]),
                      np.hstack([anywhere, bound]), np.hstack([-anywhere, bound])])
    b_ub = np.concatenate([(1 + ripple) * np.ones(passband.size), -(1 - ripple) * np.ones(passband.size),
                           limit * np.ones(2 * rejected.size), np.zeros(2 * everywhere.size)])
    a_eq = np.hstack([in_band[:1], [[0]]])
    solution = solve([0] * len(offsets) + [1], a_ub, b_ub, a_eq, [1.0])
    print(f"decimator: final FIR, cascade peak {20 * np.log10(solution[-1] * SCALE):.1f} dB from 30 kHz",
          flush=True)

    taps = np.zeros(decimate.FINAL_TAPS)
    centre = decimate.FINAL_TAPS // 2
    for offset, value in zip(offsets, solution[:-1]):
        taps[centre - offset] = taps[centre + offset] = value
    return taps


def quantize(taps, total):
    """Round to FRACTION_BITS, then move the centre tap so that the taps sum to total exactly"""
    integers = np.round(np.asarray(taps) * 2 ** FRACTION_BITS).astype(np.int64)
    centre = integers.size // 2
    integers[centre] += total - integers.sum()
    return [int(value) for value in integers]


def budgets(table):
    """Ripple to 10 kHz, and the least attenuation from 30 kHz to 1.28 MHz of inputs that fold into
    the band and of those that do not, with the frequency of the first"""
    passband = np.arange(0, BAND_HZ + 1, 5.0)
    stopband = np.arange(STOP_HZ, NYQUIST_HZ + 1, 5.0)
    ripple = np.max(np.abs(20 * np.log10(decimate.response(passband, table))))
    gain = decimate.response(stopband, table)
    folding = folds_into_band(stopband)
    worst = int(np.argmax(np.where(folding, gain, 0)))
    return (float(ripple), float(-20 * np.log10(gain[worst])), float(stopband[worst]),
            float(-20 * np.log10(np.max(gain[~folding]))))


def bits_for(bound):
    """Width of a two's-complement register that holds +-bound"""
    return int(bound).bit_length() + 1


def widths(table):
    """Half-band output and accumulator widths for the worst input, with the rounding offset included"""
    halfband_peak = sum(abs(tap) for tap in table.halfband) * decimate.MIDSCALE
    middle_peak = (halfband_peak + (1 << (table.halfband_shift - 1))) >> table.halfband_shift
    final_peak = sum(abs(tap) for tap in table.final) * middle_peak
    rounding = 1 << (max(table.halfband_shift, table.final_shift) - 1)
    return bits_for(middle_peak), bits_for(max(halfband_peak, final_peak) + rounding)


def steps(table):
    """Coefficient of each multiplier-accumulator step"""
    return [table.halfband[index] for index in HALFBAND_STEPS] + \
           [table.final[index] for index in FINAL_STEPS]


def write_table(table, path):
    with open(path, "w") as handle:
        handle.write("# Generated by design/decimator.py (make decimator-coefficients); edit the script, not this file\n")
        handle.write("# Integer taps of the half-band and final FIR stages and the bits each stage's rounding drops\n")
        handle.write(f"halfband = {' '.join(str(tap) for tap in table.halfband)}\n")
        handle.write(f"halfband_shift = {table.halfband_shift}\n")
        handle.write(f"final = {' '.join(str(tap) for tap in table.final)}\n")
        handle.write(f"final_shift = {table.final_shift}\n")


def write_include(table, path):
    middle_width, accumulator_width = widths(table)
    coefficients = steps(table)
    width = max(bits_for(abs(value)) for value in coefficients)
    lines = [
        "// Generated by design/decimator.py (make decimator-coefficients); edit the script, not this file",
        "",
        f"localparam int COEFFICIENT_WIDTH = {width};",
        f"localparam int MIDDLE_WIDTH = {middle_width};",
        f"localparam int ACCUMULATOR_WIDTH = {accumulator_width};",
        f"localparam int HALFBAND_SHIFT = {table.halfband_shift};",
        f"localparam int FINAL_SHIFT = {table.final_shift};",
        "",
        "// Half-band taps 0, 2, 4, 6 and centre, then final taps 0 to 8 and centre",
        "function automatic logic signed [COEFFICIENT_WIDTH-1:0] coefficient(input logic [3:0] step);",
        "    case (step)",
    ]
    for step, value in enumerate(coefficients):
        sign = "-" if value < 0 else ""
        lines.append(f"        4'd{step}: return {sign}{width}'sd{abs(value)};")
    lines += ["        default: return '0;", "    endcase", "endfunction", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--include", default=INCLUDE, help="SystemVerilog include to write")
    parser.add_argument("--table", default=TABLE, help="coefficient table for the Python reference")
    args = parser.parse_args()

    # Design both FIR stages for the cascade with the sinc4 stage ahead of them
    halfband_taps = halfband()
    final_taps = final(halfband_taps)

    # Quantize, keeping each stage's DC gain exact, so that full scale lands on 2^22
    halfband_shift = FRACTION_BITS - HALFBAND_GAIN_BITS
    final_shift = FRACTION_BITS - FINAL_GAIN_BITS
    table = decimate.Coefficients(tuple(quantize(halfband_taps, 2 ** FRACTION_BITS)),
                                  tuple(quantize(final_taps, 2 ** FRACTION_BITS)), halfband_shift, final_shift)
    zeros = [index for index in range(1, decimate.HALFBAND_TAPS, 2) if index != decimate.HALFBAND_TAPS // 2]
    if any(table.halfband[index] for index in zeros):
        sys.exit("decimator: a half-band tap that must be zero is not")
    if decimate.MIDSCALE << (HALFBAND_GAIN_BITS + FINAL_GAIN_BITS) != decimate.FULL_SCALE:
        sys.exit("decimator: the stage gains do not put full scale at 2^22")

    # Check the budgets on the quantized filter
    ripple, stop, worst_hz, unfolded = budgets(table)
    middle_width, accumulator_width = widths(table)
    print(f"decimator: quantized to {FRACTION_BITS} fraction bits: passband ripple {ripple:.4f} dB "
          f"(budget {RIPPLE_DB}), stopband {stop:.1f} dB at {worst_hz / 1e3:.3f} kHz (budget {STOPBAND_DB:g}) "
          f"where inputs fold into the band, {unfolded:.1f} dB elsewhere from 30 kHz")
    print(f"decimator: half-band output {middle_width} bits, accumulator {accumulator_width} bits")
    if ripple > RIPPLE_DB or stop < STOPBAND_DB:
        sys.exit("decimator: the quantized filter misses its budgets; nothing written")

    write_table(table, args.table)
    write_include(table, args.include)
    print(f"decimator: wrote {os.path.relpath(args.table, ROOT)} and {os.path.relpath(args.include, ROOT)}")


if __name__ == "__main__":
    main()
