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

# Columns that every run file starts with
OUTPUTS = ["clock", "bit", "count", "done", "pass", "shaped"]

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


def power_up_reset(clocks, low=4):
    """rst_n low for the first low clocks, as the tester holds it through power-up"""
    return (np.arange(clocks) >= low).astype(int)


def write_stimulus(path, enable, negative, level=None, bits=None, reset=None):
    """One line a clock: rst_n, test_en, test_neg, vin and a scripted bit (-1 takes the model's)"""
    enable = np.asarray(enable, dtype=int)
    negative = np.asarray(negative, dtype=int)
    reset = power_up_reset(enable.size) if reset is None else np.asarray(reset, dtype=int)
    level = np.zeros(enable.size) if level is None else np.asarray(level, dtype=float)
    bits = -np.ones(enable.size, dtype=int) if bits is None else np.asarray(bits, dtype=int)
    if not enable.size == negative.size == reset.size == level.size == bits.size:
        raise MeasurementError("stimulus columns differ in length")
    with open(path, "w") as handle:
        for row in zip(reset, enable, negative, level, bits):
            handle.write(f"{row[0]} {row[1]} {row[2]} {row[3]:.6f} {row[4]}\n")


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
    """Columns of a run: clock, bit, count, done, pass and shaped, then x1 and x2 from the model bench"""
    with open(path) as handle:
        header = handle.readline().split()
        if header not in (OUTPUTS, OUTPUTS + ["x1", "x2"]):
            raise MeasurementError(f"{path} does not start with the expected header")
        rows = [line.split() for line in handle if line.strip()]
    if not rows or any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path} is empty or holds a short row")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a value that is not a number: {error}") from None
    columns = dict(zip(header, table.T))
    for name in OUTPUTS:
        columns[name] = columns[name].astype(int)
    if np.any(np.diff(columns["clock"]) != 1):
        raise MeasurementError(f"{path} skips a clock")
    return columns


def expected_pass(count, negative):
    """pass as the logic should give it: the count against its window"""
    low, high = WINDOWS[negative]
    return int(low <= count <= high)


def expected_shaped(runs, runs_min=RUNS_MIN):
    """shaped as the logic should give it, from the runs of three in the judged clocks"""
    return int(runs >= runs_min)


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


def reference(reset, enable, negative, bits):
    """count, done, pass and shaped after each falling edge, from the pins and bits of each clock

    Element k of each input is what the logic samples on falling edge k. A pin reaches the logic
    through two synchronising edges, and rst_n clears it at once, so the logic sees a pin level
    two edges late, and a low level when rst_n was low on either of those edges. A start is an edge
    that sees test_en rise, or a change of test_neg while it sees test_en high. From a start at
    edge s, the edges s + 1 to s + 287 are judged, the last 256 of them are counted, and the
    verdict stands from edge s + 287 until the next start or clear. Edges before the first rst_n
    low are unknown and read -1.
    """
    reset, enable, negative, bits = (np.asarray(values, dtype=int) for values in (reset, enable, negative, bits))
    clocks = bits.size
    if not reset.size == enable.size == negative.size == clocks:
        raise MeasurementError("reference inputs differ in length")
    for name, values in (("rst_n", reset), ("test_en", enable), ("test_neg", negative), ("bit", bits)):
        if not np.all((values == 0) | (values == 1)):
            raise MeasurementError(f"{name} holds a value that is not 0 or 1")

    # Levels that the logic sees at each edge, and at the edge before
    seen_enable = np.zeros(clocks, dtype=int)
    seen_negative = np.zeros(clocks, dtype=int)
    for edge in range(2, clocks):
        if reset[edge - 2] and reset[edge - 1]:
            seen_enable[edge] = enable[edge - 2]
            seen_negative[edge] = negative[edge - 2]
    before_enable = np.zeros(clocks, dtype=int)
    before_negative = np.zeros(clocks, dtype=int)
    for edge in range(1, clocks):
        if reset[edge - 1]:
            before_enable[edge] = seen_enable[edge - 1]
            before_negative[edge] = seen_negative[edge - 1]

    expected = {name: np.full(clocks, -1) for name in ("count", "done", "pass", "shaped")}
    first_reset = np.nonzero(reset == 0)[0]
    if first_reset.size == 0:
        return expected
    begun = None
    verdict = None
    for edge in range(first_reset[0], clocks):
        cleared = not reset[edge] or not seen_enable[edge]
        starts = not cleared and (not before_enable[edge] or seen_negative[edge] != before_negative[edge])
        if cleared or starts:
            begun = edge if starts else None
            verdict = None
            for name in expected:
                expected[name][edge] = 0
            continue
        if begun is None:
            raise MeasurementError(f"edge {edge} sees test_en high with no start since the last clear")

        # Judge once the last clock of the span is in
        phase = edge - begun
        last = begun + WAIT + LENGTH - 1
        if phase >= WAIT + LENGTH - 1 and verdict is None:
            polarity = seen_negative[begun]
            count = int(bits[begun + WAIT:last + 1].sum())
            runs = majority_runs(bits[begun + 1:last + 1], 1 - polarity)
            verdict = (count, 1, expected_pass(count, polarity), expected_shaped(runs))
        if verdict is None:
            counted = int(bits[begun + WAIT:edge + 1].sum()) if phase >= WAIT else 0
            values = (counted, 0, 0, 0)
        else:
            values = verdict
        for name, value in zip(expected, values):
            expected[name][edge] = value
    return expected


def mismatches(columns, expected):
    """Edges where the logic's outputs differ from the reference's, with both values"""
    found = []
    for edge in range(columns["clock"].size):
        differ = [f"{name} {columns[name][edge]}, expected {expected[name][edge]}" for name in expected
                  if expected[name][edge] >= 0 and columns[name][edge] != expected[name][edge]]
        if differ:
            found.append((int(columns["clock"][edge]), "; ".join(differ)))
    return found


def results(columns):
    """Each polarity that the logic finished: the end clock, its count, pass and shaped, and the bits it judged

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
                      "pass": int(columns["pass"][end]), "shaped": int(columns["shaped"][end]),
                      "bits_count": count, "bits": bits})
    return found
