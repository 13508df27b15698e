"""Test logic around the loop model in Verilator"""
import os
import subprocess

import numpy as np

from .measure import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "natdsm_model.sv")
LOGIC = os.path.join(ROOT, "rtl", "testcount.sv")
TOP = os.path.join(ROOT, "benches", "logic", "logic_top.sv")
MAIN = os.path.join(ROOT, "model", "clock.cpp")

# Timing of one polarity, in clocks from the logic's start
WAIT = 32
LENGTH = 256
WINDOWS = {0: (154, 166), 1: (90, 102)}
RUNS_MIN = 1

# Verilator unrolls the model's matrix loops by default, which takes minutes to compile
VERILATOR_FLAGS = ["--cc", "--exe", "--build", "-Wno-fatal", "--unroll-count", "1", "--unroll-stmts", "1",
                   "--top-module", "logic_top", "--prefix", "Vtop"]


def build(folder, model=MODEL, extra=()):
    """Verilate the model, the test logic and the top into folder; returns the executable"""
    os.makedirs(folder, exist_ok=True)
    for path in (model, LOGIC, TOP, MAIN):
        if not os.path.isfile(path):
            raise MeasurementError(f"{path} is missing")
    command = ["verilator", *VERILATOR_FLAGS, *extra, "-Mdir", folder, model, LOGIC, TOP, MAIN]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, "build.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    executable = os.path.join(folder, "Vtop")
    if result.returncode != 0 or not os.path.isfile(executable):
        raise MeasurementError(f"verilator failed, see {folder}/build.log")
    return executable


def write_stimulus(path, enable, negative, level=None, bits=None):
    """One line a clock: test_en, test_neg, vin and a scripted bit (-1 takes the model's)"""
    enable = np.asarray(enable, dtype=int)
    negative = np.asarray(negative, dtype=int)
    level = np.zeros(enable.size) if level is None else np.asarray(level, dtype=float)
    bits = -np.ones(enable.size, dtype=int) if bits is None else np.asarray(bits, dtype=int)
    if not enable.size == negative.size == level.size == bits.size:
        raise MeasurementError("stimulus columns differ in length")
    with open(path, "w") as handle:
        for row in zip(enable, negative, level, bits):
            handle.write(f"{row[0]} {row[1]} {row[2]:.6f} {row[3]}\n")


def run(executable, stimulus, out, params=None, seed=1, source_ohm=50.0, extra=()):
    """Run one stimulus file; the model needs a parameter file even when the bits are scripted"""
    if params is None or not os.path.isfile(params):
        raise MeasurementError(f"parameter file {params} is missing")
    command = [executable, f"+params={params}", f"+seed={seed}", f"+source_ohm={source_ohm:g}",
               f"+stimulus={stimulus}", f"+out={out}", *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "%Fatal" in result.stdout + result.stderr or "%Error" in result.stdout + result.stderr:
        raise MeasurementError(f"{os.path.basename(executable)} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_output(out)


def read_output(path):
    """Columns of a run: clock, bit, count, done, pass, x1, x2"""
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["clock", "bit", "count", "done", "pass", "x1", "x2"]:
            raise MeasurementError(f"{path} does not start with the expected header")
        rows = [line.split() for line in handle if line.strip()]
    if not rows or any(len(row) != 7 for row in rows):
        raise MeasurementError(f"{path} is empty or holds a short row")
    table = np.array(rows, dtype=float)
    columns = dict(zip(header, table.T))
    for name in ("clock", "bit", "count", "done", "pass"):
        columns[name] = columns[name].astype(int)
    if np.any(np.diff(columns["clock"]) != 1):
        raise MeasurementError(f"{path} skips a clock")
    return columns


def expected_pass(count, runs, negative, runs_min=RUNS_MIN):
    """pass as the logic should give it"""
    low, high = WINDOWS[negative]
    return int(low <= count <= high and runs >= runs_min)


def majority_runs(bits, majority, length=3):
    """Runs of length or more of the majority bit"""
    array = np.asarray(bits)
    if array.ndim != 1 or not np.all((array == 0) | (array == 1)):
        raise MeasurementError("bits must be a one-dimensional array of 0 and 1")
    if majority not in (0, 1):
        raise MeasurementError("the majority bit must be 0 or 1")
    runs = 0
    current = 0
    for value in array:
        current = current + 1 if value == majority else 0
        if current == length:
            runs += 1
    return runs


def results(columns):
    """Each polarity that the logic finished: the end clock, its count and pass, and the bits it judged

    The logic starts one clock after it sees a change, then judges the bits of phases 1 to 287, so
    the span checked for runs is the 287 bits up to done and the window is the last 256 of them.
    """
    done = columns["done"]
    ends = np.nonzero((done[1:] == 1) & (done[:-1] == 0))[0] + 1
    found = []
    for end in ends:
        span = WAIT + LENGTH - 1
        if end - span + 1 < 0:
            raise MeasurementError(f"done at clock {end} comes before a whole window")
        bits = columns["bit"][end - span + 1:end + 1]
        window = bits[-LENGTH:]
        count = int(window.sum())
        found.append({"end": int(columns["clock"][end]), "count": int(columns["count"][end]),
                      "pass": int(columns["pass"][end]), "bits_count": count, "bits": bits})
    return found
