"""Decimator reference tests"""
import dataclasses
import os
import subprocess
import sys

import numpy as np
import pytest

from natdsm import bench as checks, decimate, decimator_sim, model
from natdsm.decimate import DecimatorError
from natdsm.measure import MeasurementError

ROOT = decimate.ROOT
TABLE = decimate.read_coefficients()


decimator_bench = checks.load("decimator")


def settled(words, count=16):
    tail = words[-count:]
    assert np.all(tail == tail[0]), f"words still move: {tail}"
    return int(tail[0])


# Known answers

@pytest.mark.parametrize("pattern, expected", [([1, 1, 1, 0], 2 ** 21), ([1, 0, 0, 0], -2 ** 21),
                                               ([0, 1], 0), ([1, 1, 1, 1, 1, 1, 1, 0], 3 * 2 ** 20)])
def test_dc_input_settles_on_its_ones_density(pattern, expected):
    print(f"decimate: pattern {pattern}", flush=True)
    bits = np.tile(pattern, 4096 // len(pattern))
    assert settled(decimate.decimate(bits)) == expected


def test_full_scale_lands_on_two_to_the_22():
    assert settled(decimate.decimate(np.ones(4096, dtype=int))) == decimate.FULL_SCALE
    assert settled(decimate.decimate(np.zeros(4096, dtype=int))) == -decimate.FULL_SCALE


def test_all_ones_saturates_rather_than_wraps():
    # Three times the final gain puts an all-ones stream at 1.5 times the largest word
    louder = dataclasses.replace(TABLE, final=tuple(3 * tap for tap in TABLE.final))
    words = decimate.decimate(np.ones(4096, dtype=int), louder)
    assert settled(words) == decimate.TOP
    assert settled(decimate.decimate(np.zeros(4096, dtype=int), louder)) == decimate.BOTTOM
    assert list(decimate.saturate([2 ** 23, -2 ** 23 - 1, -5, 2 ** 23 - 1])) == [2 ** 23 - 1, -2 ** 23, -5, 2 ** 23 - 1]


def test_step_settles_after_the_group_delay():
    # The filter delays by 30 + 7 x 16 + 9 x 32 = 430 bits and word q ends at bit 64 q + 63, so a
    # step at bit 2048 first gives a positive word at word 38
    bits = np.concatenate([np.zeros(2048, dtype=int), np.ones(4096, dtype=int)])
    words = decimate.decimate(bits)
    assert np.all(words[16:28] == -decimate.FULL_SCALE)
    assert settled(words) == decimate.FULL_SCALE
    crossing = 16 + int(np.nonzero(words[16:] > 0)[0][0])
    assert crossing == 38, f"first positive word {crossing}"
    peak = int(words.max())
    assert decimate.FULL_SCALE * 1.05 < peak < decimate.TOP, f"peak {peak}"


def test_one_word_for_each_64_bits():
    assert decimate.decimate(np.zeros(64 * 7 + 63, dtype=int)).size == 7
    samples, middle, words = decimate.stages(np.ones(640, dtype=int))
    assert (samples.size, middle.size, words.size) == (40, 20, 10)
    assert samples[-1] == decimate.MIDSCALE


def test_rounding_is_half_up_both_signs():
    assert list(decimate.round_shift([3, 2, 1, -1, -2, -3], 2)) == [1, 1, 0, 0, 0, -1]
    assert list(decimate.round_shift([-6, 6], 2)) == [-1, 2]


def test_a_one_bit_shift_moves_the_words():
    # The reference's bit alignment matters: a stream one bit late gives other words
    bits = np.random.default_rng(3).integers(0, 2, 2048)
    assert not np.array_equal(decimate.decimate(bits), decimate.decimate(np.concatenate([[0], bits[:-1]])))


# Budgets of the committed coefficients, from their integer taps

def test_committed_taps_meet_the_budgets():
    passband = np.arange(0, 10e3 + 1, 10.0)
    stopband = np.arange(30e3, 1.28e6 + 1, 10.0)
    folding = np.abs(stopband - np.round(stopband / 40e3) * 40e3) <= 10e3
    ripple = np.max(np.abs(20 * np.log10(decimate.response(passband))))
    gain = decimate.response(stopband)
    attenuation = -20 * np.log10(np.max(gain[folding]))
    unfolded = -20 * np.log10(np.max(gain[~folding]))
    print(f"decimate: ripple {ripple:.4f} dB, stopband {attenuation:.1f} dB, {unfolded:.1f} dB unfolded", flush=True)
    assert ripple <= 0.02
    assert attenuation >= 90
    assert unfolded >= 65
    assert decimate.response([0.0])[0] == pytest.approx(1.0, abs=1e-12)


def test_response_follows_the_words():
    # A DC pattern's words over its level give the DC response
    words = decimate.decimate(np.tile([1, 1, 1, 0], 1024))
    assert settled(words) / decimate.FULL_SCALE / 0.5 == pytest.approx(decimate.response([0.0])[0], abs=1e-6)


def test_generator_writes_the_committed_files(tmp_path):
    include, table = tmp_path / "coefficients.svh", tmp_path / "coefficients.txt"
    print("decimate: running design/decimator.py", flush=True)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "design", "decimator.py"),
                             "--include", str(include), "--table", str(table)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    with open(os.path.join(ROOT, "rtl", "decimator_coefficients.svh")) as handle:
        assert include.read_text() == handle.read()
    with open(decimate.COEFFICIENTS) as handle:
        assert table.read_text() == handle.read()


# Tone measurements of the bench, on a discrete second-order loop's bits through the reference

def loop_bits(frequency_hz, record, amplitude=0.5):
    """Bits of a second-order discrete loop on a sine, with the settling clocks of the bench ahead"""
    count = decimator_bench.SETTLE + record
    signal = amplitude * np.sin(2 * np.pi * frequency_hz / decimate.CLOCK_HZ * np.arange(count))
    bits = np.empty(count, dtype=int)
    first = second = 0.0
    for index, value in enumerate(signal):
        output = 1.0 if second >= 0 else -1.0
        bits[index] = output > 0
        first += value - output
        second += first - output
    return bits


@pytest.mark.parametrize("frequency_hz, record, measure", [(2e3, 2 ** 16, "gain_db"), (9.5e3, 2 ** 16, "gain_db"),
                                                           (150e3, 2 ** 18, "rejection_db"),
                                                           (30e3, 2 ** 18, "rejection_db")])
def test_tone_measurements_read_the_response(frequency_hz, record, measure):
    period = 1 / decimate.CLOCK_HZ
    cycles = decimator_bench.cycles_for(frequency_hz, record, period)
    exact = cycles / (record * period)
    print(f"decimate: {measure} at {exact:.1f} Hz", flush=True)
    bits = loop_bits(exact, record)
    gain, word_bin = getattr(decimator_bench, measure)(cycles, record, bits, decimate.decimate(bits))
    expected = 20 * np.log10(decimate.response([exact])[0])
    assert cycles % 2 == 1
    assert word_bin == decimator_bench.folded_bin(cycles, record // decimate.RATIO)
    assert gain == pytest.approx(expected, abs=0.003 if measure == "gain_db" else 1.0)


def test_tone_cycles_stay_on_their_side():
    period = 1 / decimate.CLOCK_HZ
    assert decimator_bench.cycles_for(10e3, 2 ** 16, period) == 255
    assert decimator_bench.cycles_for(30e3, 2 ** 18, period) == 3073
    assert decimator_bench.cycles_for(50e3, 2 ** 18, period) == 5119
    assert decimator_bench.folds_into_band(150e3) and decimator_bench.folds_into_band(1270e3)
    assert not decimator_bench.folds_into_band(60.5e3)
    with pytest.raises(MeasurementError):
        decimator_bench.folded_bin(4096, 4096)
    with pytest.raises(MeasurementError):
        decimator_bench.folded_bin(2048 + 4096, 4096)


# Inputs that must fail

@pytest.mark.parametrize("bits", [[], np.zeros(63, dtype=int), [0, 1, 2] * 64, np.zeros((2, 64), dtype=int),
                                  [0.5] * 64])
def test_garbled_or_empty_bitstream_fails(bits):
    with pytest.raises(DecimatorError):
        decimate.decimate(bits)


@pytest.mark.parametrize("text", ["", "halfband = 1 2 3\n", "halfband_shift = 16\nfinal_shift = 17\n",
                                  "halfband = 1\nhalfband = 1\n"])
def test_garbled_coefficient_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(DecimatorError):
        decimate.read_coefficients(str(path))


def test_table_that_is_not_symmetric_or_not_integers_fails(tmp_path):
    with open(decimate.COEFFICIENTS) as handle:
        lines = handle.read().splitlines()
    for change in (lambda text: text.replace("final = ", "final = 1", 1),
                   lambda text: text.replace("final_shift = 17", "final_shift = 17.0")):
        path = tmp_path / "table.txt"
        path.write_text("\n".join(change(line) for line in lines) + "\n")
        with pytest.raises(DecimatorError):
            decimate.read_coefficients(str(path))
    with pytest.raises(DecimatorError):
        decimate.read_coefficients(str(tmp_path / "missing.txt"))


# RTL run files

def test_read_words_refuses_garbled_files(tmp_path):
    good = tmp_path / "good.words"
    good.write_text("word\n4194304\n-4194304\n0\n")
    assert list(decimator_sim.read_words(str(good), 3)) == [2 ** 22, -2 ** 22, 0]
    for name, text, count in (("short.words", "word\n1\n2\n", 3), ("header.words", "1\n2\n3\n", 3),
                              ("text.words", "word\n1\nx\n3\n", 3), ("wide.words", "word\n8388608\n", 1),
                              ("empty.words", "", 0)):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(DecimatorError):
            decimator_sim.read_words(str(path), count)


def test_reset_rows_count_unknown_clocks():
    rows = [["1", "0", "0", "0" * 24], ["2", "1", "x", "0" * 24], ["3", "1", "0", "0" * 23 + "x"]]
    rows += [[str(index), "1", "1" if index % 64 == 0 else "0", "0" * 24] for index in range(4, 200)]
    assert decimator_sim.count_unknowns(rows, 199, 1) == 2
    clean = [[row[0], row[1], "0", "0" * 24] if index in (1, 2) else row for index, row in enumerate(rows)]
    assert decimator_sim.count_unknowns(clean, 199, 1) == 0

    # A run that never posts a word, or whose reset is not as asked, fails
    with pytest.raises(DecimatorError):
        decimator_sim.count_unknowns([[row[0], row[1], "0", row[3]] for row in clean], 199, 1)
    with pytest.raises(DecimatorError):
        decimator_sim.count_unknowns(clean, 199, 2)


def test_words_sndr_refuses_a_short_record():
    with pytest.raises(MeasurementError):
        model.sndr_db_words(np.zeros(100))
