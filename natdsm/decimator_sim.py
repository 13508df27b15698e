"""Decimation filter RTL in Verilator and Icarus"""
import os
import re
import subprocess

import numpy as np

from . import decimate, model
from .decimate import DecimatorError

ROOT = decimate.ROOT
EXECUTABLE = os.path.join(ROOT, "build", "decimator", "decimator_run")
RTL = os.path.join(ROOT, "rtl", "decimator.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "decimator", "reset_tb.sv")

# Icarus reset test: clocks of reset, then enough clocks for a few words
RESET_CLOCKS = 5
RESET_TEST_CLOCKS = 400


def build():
    """Make the Verilator executable, one build at a time, and return its path"""
    return model.make("decimator", EXECUTABLE, DecimatorError)


def write_bits(path, bits):
    array = decimate.bitstream(bits)
    with open(path, "wb") as handle:
        handle.write((array.astype(np.uint8) + ord("0")).tobytes() + b"\n")


def read_words(path, count):
    """Words of a run, one a line after the header; exactly count of them, each within 24 bits"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DecimatorError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].strip() != "word":
        raise DecimatorError(f"{path} does not start with the header 'word'")
    if not all(re.fullmatch(r"-?\d+", line.strip()) for line in lines[1:]):
        raise DecimatorError(f"{path} holds a line that is not an integer")
    words = np.array([int(line) for line in lines[1:]], dtype=np.int64)
    if words.size != count:
        raise DecimatorError(f"{path} holds {words.size} words, not {count}")
    if words.size and (words.max() > decimate.TOP or words.min() < decimate.BOTTOM):
        raise DecimatorError(f"{path} holds a word outside 24 bits")
    return words


def run(bits, folder, name):
    """Words of the RTL for a bitstream of whole words, through files named name in folder"""
    array = decimate.bitstream(bits)
    if array.size % decimate.RATIO:
        raise DecimatorError(f"{array.size} bits are not a whole number of {decimate.RATIO}-bit words")
    if not os.access(EXECUTABLE, os.X_OK):
        raise DecimatorError(f"no decimator executable at {EXECUTABLE}; run make decimator")
    bits_path = os.path.join(folder, f"{name}.bits")
    out = os.path.join(folder, f"{name}.words")
    write_bits(bits_path, array)
    if os.path.exists(out):
        os.remove(out)
    result = subprocess.run([EXECUTABLE, f"+bits={bits_path}", f"+out={out}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise DecimatorError(f"decimator run failed with code {result.returncode}: "
                             f"{(result.stdout + result.stderr).strip()[-600:]}")
    return read_words(out, array.size // decimate.RATIO)


def reset_unknowns(folder, clocks=RESET_TEST_CLOCKS, reset_clocks=RESET_CLOCKS):
    """Clocks with an unknown word or word_valid from the first falling edge in reset on, in Icarus"""
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, "decimator_reset.vvp")
    try:
        result = subprocess.run(["iverilog", "-g2012", "-I", os.path.dirname(RTL), "-o", vvp, RTL, RESET_BENCH],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise DecimatorError(f"iverilog failed: {(result.stdout + result.stderr).strip()[-600:]}")
        result = subprocess.run(["vvp", "-n", vvp, f"+clocks={clocks}", f"+reset_clocks={reset_clocks}"],
                                capture_output=True, text=True)
    except OSError as error:
        raise DecimatorError(f"cannot run Icarus: {error}") from error
    rows = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]
    if result.returncode != 0 or len(rows) != clocks or any(len(row) != 4 for row in rows):
        raise DecimatorError(f"vvp gave {len(rows)} of {clocks} clocks: {(result.stdout + result.stderr).strip()[-300:]}")
    return count_unknowns(rows, clocks, reset_clocks)


def count_unknowns(rows, clocks, reset_clocks):
    """Unknown clocks among rows of clock, rst_n, word_valid and word

    A clean run must also post the words that its length allows, so that a decimator stuck in
    reset cannot pass.
    """
    if [row[1] for row in rows[:reset_clocks]] != ["0"] * reset_clocks or \
            any(row[1] != "1" for row in rows[reset_clocks:]):
        raise DecimatorError("rst_n is not low for exactly the reset clocks")
    unknown = sum(1 for row in rows if any(value not in "01" for value in row[2] + row[3]))
    posted = sum(1 for row in rows if row[2] == "1")
    expected = (clocks - reset_clocks) // decimate.RATIO - 1
    if unknown == 0 and posted < expected:
        raise DecimatorError(f"the decimator posted {posted} words in {clocks} clocks, not at least {expected}")
    return unknown
