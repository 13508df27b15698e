"""Self-checking bench of the test logic, around the loop model"""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import bench as bench_module, decimator_sim, params, testlogic  # noqa: E402
from natdsm.measure import MeasurementError  # noqa: E402

ROOT = testlogic.ROOT
DESIGN_PARAMS = os.path.join(ROOT, "tests", "cases", "model_typical.txt")
RESET_BENCH = os.path.join(ROOT, "benches", "logic", "reset_tb.sv")

# A pin line reaches the logic two edges later; the start edge then judges edges 1 to SPAN after it
SEEN = 2
SPAN = testlogic.WAIT + testlogic.LENGTH - 1
ENTRY = 20
START = ENTRY + SEEN
IDEAL = {0: 160, 1: 96}
TAIL = 12

# Phases of the judged span that the scripted runs and pin moves aim at
RUN_PHASES = (1, 2, 3, 29, 30, 31, 32, 33, 283, 284, 285)
MOVE_PHASES = (1, 2, 3, 29, 30, 31, 32, 33, 150, 286, 287, 288)
PULSE_PHASES = (2, 32, 287, 288)
BOTH_PHASES = (2, 287, 288)
DROP_CLOCKS = 10

RANDOM_RESET_SEEDS = range(1, 33)
WORKERS = 3


@dataclass
class Case:
    name: str
    reset: np.ndarray
    enable: np.ndarray
    negative: np.ndarray
    bits: np.ndarray = None
    level: np.ndarray = None
    params: str = DESIGN_PARAMS
    seed: int = 1
    random_start: bool = False
    rises: list = None
    verdicts: dict = field(default_factory=dict)


class Bench(bench_module.Tally):
    """The logic bench's checks, with its run folder"""

    def __init__(self, folder):
        super().__init__("logic")
        self.folder = folder


def balanced(ones, length):
    """length bits holding exactly ones, spread as evenly as they can be"""
    index = np.arange(length)
    return ((index + 1) * ones // length - index * ones // length).astype(int)


def alternating(clocks):
    return np.arange(clocks) % 2


def judged_bits(count, negative, planted=()):
    """The SPAN judged bits (index 0 is phase 1): count ones in the window, and majority runs only where planted

    planted holds (first phase, length) of each run of the majority bit; each is flanked by the
    minority bit inside the span.
    """
    majority = 1 - negative
    fixed = {}
    for first, length in planted:
        for phase in range(first, first + length):
            fixed[phase] = majority
        for phase in (first - 1, first + length):
            if 1 <= phase <= SPAN:
                fixed.setdefault(phase, 1 - majority)
    wait = [phase for phase in range(1, testlogic.WAIT) if phase not in fixed]
    window = [phase for phase in range(testlogic.WAIT, SPAN + 1) if phase not in fixed]
    needed = count - sum(value for phase, value in fixed.items() if phase >= testlogic.WAIT)
    wanted = sum(1 for first, length in planted if length >= 3)

    # Try each shift of the even patterns until no run of three appears by chance
    for shift in range(8):
        bits = np.zeros(SPAN + 1, dtype=int)
        for phase, value in fixed.items():
            bits[phase] = value
        bits[wait] = np.roll(balanced(round(len(wait) * count / testlogic.LENGTH), len(wait)), shift)
        bits[window] = np.roll(balanced(needed, len(window)), shift)
        span = bits[1:]
        if span[-testlogic.LENGTH:].sum() == count and testlogic.majority_runs(span, majority) == wanted:
            return span
    raise MeasurementError(f"no pattern of {count} ones holds exactly the runs {list(planted)}")


def entry_pins(clocks, negative, enable_at=ENTRY):
    """rst_n low through power-up, test_en high from enable_at, test_neg fixed"""
    reset = testlogic.power_up_reset(clocks)
    enable = (np.arange(clocks) >= enable_at).astype(int)
    return reset, enable, np.full(clocks, negative, dtype=int)


def scripted_case(name, count, negative, planted=(), before=None, after=None):
    """One polarity of scripted bits around the judged span, with its intended verdict"""
    clocks = START + SPAN + TAIL
    bits = alternating(clocks)
    bits[START + 1:START + SPAN + 1] = judged_bits(count, negative, planted)
    if before is not None:
        bits[START + 1 - len(before):START + 1] = before
    if after is not None:
        bits[START + SPAN + 1:START + SPAN + 1 + len(after)] = after
    reset, enable, negatives = entry_pins(clocks, negative)
    return Case(name, reset, enable, negatives, bits=bits, rises=[START + SPAN])


def window_cases():
    """Counts at each window edge, with a run of three and without"""
    cases = []
    for negative, count, with_run, passed in ((0, 153, True, 0), (0, 154, True, 1), (0, 166, True, 1),
                                              (0, 167, True, 0), (1, 89, True, 0), (1, 90, True, 1),
                                              (1, 102, True, 1), (1, 103, True, 0), (0, 160, False, 1),
                                              (1, 96, False, 1)):
        planted = [(100, 3)] if with_run else []
        case = scripted_case(f"window test_neg={negative} count {count}{'' if with_run else ' without runs'}",
                             count, negative, planted)
        case.verdicts = {START + SPAN: {"count": count, "pass": passed, "shaped": int(with_run)}}
        cases.append(case)
    return cases


def run_cases():
    """One run of the majority bit at each end of the judged span and across the wait's end"""
    cases = []
    for negative in (0, 1):
        majority = 1 - negative
        count = IDEAL[negative]
        shapes = [(f"run of three at phases {first} to {first + 2}", [(first, 3)], None, None, 1)
                  for first in RUN_PHASES]
        shapes += [("run of four at phases 30 to 33", [(30, 4)], None, None, 1),
                   ("no run", [], None, None, 0),
                   ("run of five cut to two by the start", [(1, 2)], [majority] * 3, None, 0),
                   ("run of four cut to two by the last clock", [(286, 2)], None, [majority] * 2, 0)]
        for label, planted, before, after, shaped in shapes:
            case = scripted_case(f"test_neg={negative} {label}", count, negative, planted, before, after)
            case.verdicts = {START + SPAN: {"count": count, "pass": 1, "shaped": shaped}}
            cases.append(case)
    return cases


def random_bits(negative, seed):
    """Bits at the ones density of each line's polarity, seeded"""
    rng = np.random.default_rng(seed)
    density = np.where(np.asarray(negative) == 1, 3 / 8, 5 / 8)
    return (rng.random(density.size) < density).astype(int)


def move_case(name, negative, phase, changes, restart_after, seed):
    """A pin move that the logic sees at phase of the count begun at START

    changes maps a pin to (first line offset, last line offset, value) relative to the line that
    the logic sees at phase; restart_after is the clocks from that phase to the new start, or None.
    """
    line = START + phase - SEEN
    clocks = START + phase + DROP_CLOCKS + SPAN + TAIL
    pins = dict(zip(("reset", "enable", "negative"), entry_pins(clocks, negative)))
    for pin, (first, last, value) in changes.items():
        values = pins[pin]
        values[line + first:clocks if last is None else line + last + 1] = value
    rises = [START + SPAN] if phase > SPAN else []
    if restart_after is not None:
        rises.append(START + phase + restart_after + SPAN)
    return Case(name, pins["reset"], pins["enable"], pins["negative"], bits=random_bits(pins["negative"], seed),
                rises=rises)


def move_cases():
    """Pins moved in the wait, on the last clock and one after; one-clock pulses; both pins on one clock"""
    cases = []
    seed = 100
    for negative in (0, 1):
        other = 1 - negative
        groups = [(MOVE_PHASES, "test_neg changed", {"negative": (0, None, other)}, 0),
                  (MOVE_PHASES, f"test_en low for {DROP_CLOCKS} clocks",
                   {"enable": (0, DROP_CLOCKS - 1, 0)}, DROP_CLOCKS),
                  (PULSE_PHASES, "one-clock test_neg pulse", {"negative": (0, 0, other)}, 1),
                  (PULSE_PHASES, "one-clock test_en low pulse", {"enable": (0, 0, 0)}, 1),
                  (BOTH_PHASES, f"test_en low for {DROP_CLOCKS} clocks and test_neg changed on one clock",
                   {"enable": (0, DROP_CLOCKS - 1, 0), "negative": (0, None, other)}, DROP_CLOCKS),
                  (BOTH_PHASES, "one-clock test_en low pulse and test_neg changed on one clock",
                   {"enable": (0, 0, 0), "negative": (0, None, other)}, 1)]
        for phases, label, changes, restart_after in groups:
            for phase in phases:
                seed += 1
                cases.append(move_case(f"test_neg={negative} {label} at phase {phase}", negative, phase, changes,
                                       restart_after, seed))

        # rst_n acts on the edge of its own line, so the pulse's line is moved SEEN later
        for phase in PULSE_PHASES:
            seed += 1
            cases.append(move_case(f"test_neg={negative} one-clock rst_n pulse at phase {phase}", negative, phase,
                                   {"reset": (SEEN, SEEN, 0)}, SEEN + 1, seed))

        # test_en and test_neg moving together on entry
        clocks = START + SPAN + TAIL
        reset, enable, negatives = entry_pins(clocks, negative)
        negatives[:ENTRY] = other
        seed += 1
        cases.append(Case(f"test_neg={negative} test_en raised and test_neg changed on one clock", reset, enable,
                          negatives, bits=random_bits(negatives, seed), rises=[START + SPAN]))

        # One-clock test_en pulse from idle, then a whole polarity
        entry = ENTRY + 30
        clocks = entry + SEEN + SPAN + TAIL
        reset, enable, negatives = entry_pins(clocks, negative, entry)
        enable[ENTRY] = 1
        seed += 1
        cases.append(Case(f"test_neg={negative} one-clock test_en pulse from idle", reset, enable, negatives,
                          bits=random_bits(negatives, seed), rises=[entry + SEEN + SPAN]))
    return cases


def model_params(folder, name, tau2_scale):
    """Design parameters with tau2 scaled, for a dead or half-gain second integrator"""
    values = params.read_parameters(DESIGN_PARAMS)
    values["tau2_s"] *= tau2_scale
    path = os.path.join(folder, f"{name}.params")
    with open(path, "w") as handle:
        handle.write(params.format_parameters(values, [f"design values with tau2 x{tau2_scale:g}"]))
    return path


def entry_drive(seed, clocks, enable_at):
    """A seeded random drive before test mode, so that each seed enters from another state"""
    rng = np.random.default_rng(seed)
    level = np.zeros(clocks)
    level[:enable_at - 4] = np.repeat(rng.uniform(-0.7, 0.7, enable_at), 4)[:enable_at - 4]
    return level


def model_cases(folder):
    """Both polarities on the model with a working, a dead and a half-gain second integrator

    Every kind counts inside both windows, so pass must read 1 for each; shaped is printed only.
    """
    dead = model_params(folder, "dead_x2", 1e9)
    half = model_params(folder, "half_x2", 2.0)
    enable_at = 40
    change = enable_at + 300
    clocks = change + SEEN + SPAN + TAIL
    cases = []
    for kind, path in (("good", DESIGN_PARAMS), ("dead x2", dead), ("half-gain x2", half)):
        for seed in (1, 2, 3):
            reset, enable, negative = entry_pins(clocks, 0, enable_at)
            negative[change:] = 1
            ends = [enable_at + SEEN + SPAN, change + SEEN + SPAN]
            cases.append(Case(f"model {kind} seed {seed}", reset, enable, negative,
                              level=entry_drive(seed, clocks, enable_at), params=path, seed=seed, rises=ends,
                              verdicts={end: {"pass": 1} for end in ends}))
    return cases


def power_up_cases():
    """test_en high through power-up, every flip-flop at a random start, rst_n low for 1 to 8 clocks"""
    cases = []
    change = 300
    clocks = change + SEEN + SPAN + TAIL
    for seed in RANDOM_RESET_SEEDS:
        low = 1 + seed % 8
        first = seed % 2
        reset = testlogic.power_up_reset(clocks, low)
        enable = np.ones(clocks, dtype=int)
        negative = np.full(clocks, first, dtype=int)
        negative[change:] = 1 - first
        cases.append(Case(f"test_en high through power-up, test_neg={first}, rst_n low {low} clocks, "
                          f"random reset seed {seed}", reset, enable, negative, seed=seed, random_start=True,
                          rises=[low + SEEN + SPAN, change + SEEN + SPAN]))
    return cases


def verdicts_of(columns):
    """count, pass and shaped at each rise of done"""
    done = columns["done"]
    rises = [int(edge) for edge in np.nonzero((done[1:] == 1) & (done[:-1] != 1))[0] + 1]
    return ", ".join(f"done at {edge}: count {columns['count'][edge]} pass {columns['pass'][edge]} "
                     f"shaped {columns['shaped'][edge]}" for edge in rises) or "no done"


def intended(case, expected):
    """Differences between the reference and what the case was written to give"""
    done = expected["done"]
    rises = [int(edge) for edge in np.nonzero((done[1:] == 1) & (done[:-1] != 1))[0] + 1]
    problems = []
    if case.rises is not None and rises != case.rises:
        problems.append(f"the reference gives done at {rises}, the case intends {case.rises}")
    for edge, values in case.verdicts.items():
        for name, value in values.items():
            given = expected[name][edge] if edge < done.size else "nothing"
            if given != value:
                problems.append(f"the reference gives {name} {given} at {edge}, the case intends {value}")
    return problems


def judge(bench, case, columns):
    """Every clock against the event reference, and the reference against the case's intent"""
    rows = columns["clock"].size
    expected = testlogic.reference(case.reset[:rows], case.enable[:rows], case.negative[:rows], columns["bit"])
    unknown = int(np.sum(expected["done"] < 0))
    wrong = testlogic.mismatches(columns, expected)
    problems = intended(case, expected)
    if unknown:
        problems.append(f"{unknown} clocks before the first rst_n low")
    detail = f"{len(wrong)} of {rows} clocks differ"
    if wrong:
        detail += f", first at clock {wrong[0][0]}: {wrong[0][1]}"
    detail += f"; {verdicts_of(columns)}"
    if problems:
        detail += "; " + "; ".join(problems)
    bench.check(case.name, not wrong and not problems, detail)


def simulate(bench, case, index, executables):
    """Run one case in Verilator and return its columns"""
    stem = os.path.join(bench.folder, f"case_{index:03d}")
    testlogic.write_stimulus(stem + ".txt", case.enable, case.negative, case.level, case.bits, case.reset)
    extra = ["+verilator+rand+reset+2", f"+verilator+seed+{case.seed}"] if case.random_start else []
    executable = executables["random" if case.random_start else "plain"]
    return testlogic.run(executable, stem + ".txt", stem + ".out", params=case.params, seed=case.seed, extra=extra)


def verilator_cases(bench, executables, cases):
    """Run the cases three at a time and judge them in order; a case that cannot run fails"""
    def attempt(item):
        index, case = item
        try:
            return simulate(bench, case, index, executables), None
        except MeasurementError as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for case, (columns, error) in zip(cases, pool.map(attempt, enumerate(cases))):
            if error is not None:
                bench.check(case.name, False, error)
            else:
                judge(bench, case, columns)


def icarus_columns(path):
    """Rows of the Icarus bench, with an unknown value read as -1, and the outputs that held x or z"""
    with open(path) as handle:
        header = handle.readline().split()
        if header != testlogic.OUTPUTS:
            raise MeasurementError(f"{path} does not start with the expected header")
        rows = [line.split() for line in handle if line.strip()]
    if not rows or any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path} is empty or holds a short row")
    columns = {name: [] for name in header}
    unknown = []
    for row in rows:
        flags = row[2] + row[3] + row[4] + row[5]
        if not set(row[0]) <= set("0123456789") or len(flags) != 12 or not set(flags) <= set("01xXzZ"):
            raise MeasurementError(f"{path} holds a row that is not a clock and binary outputs: {' '.join(row)}")
        unknown.append({index for index, value in enumerate(flags) if value not in "01"})
        columns["clock"].append(int(row[0]))
        for name, text in zip(header[1:], row[1:]):
            columns[name].append(int(text, 2) if set(text) <= set("01") else -1)
    columns = {name: np.array(values) for name, values in columns.items()}
    if np.any(np.diff(columns["clock"]) != 1):
        raise MeasurementError(f"{path} skips a clock")
    return columns, unknown


def icarus_scenarios():
    """rst_n through power-up, test_en high through it, rst_n late after a free start, rst_n mid-count"""
    clocks = 330 + SEEN + SPAN + TAIL
    scenarios = []

    reset, enable, negative = entry_pins(clocks, 0, 10)
    negative[330:] = 1
    scenarios.append(("rst_n low through power-up, then both polarities", reset, enable, negative))

    reset, enable, negative = entry_pins(clocks, 0, 0)
    reset = testlogic.power_up_reset(clocks, 6)
    negative[330:] = 1
    scenarios.append(("test_en high through power-up", reset, enable, negative))

    reset, enable, negative = entry_pins(clocks, 1, 0)
    reset[:] = 1
    reset[8:10] = 0
    scenarios.append(("rst_n low only after 8 free clocks, test_en high", reset, enable, negative))

    reset, enable, negative = entry_pins(clocks, 0, 10)
    reset[150] = 0
    scenarios.append(("one-clock rst_n pulse mid-count", reset, enable, negative))
    return scenarios


def icarus_cases(bench):
    """Reset test: no unknown output from the first rst_n low on, and every known clock against the reference"""
    vvp = os.path.join(bench.folder, "reset_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", vvp, testlogic.LOGIC, RESET_BENCH],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")

    reset_unknowns = 0
    for index, (name, reset, enable, negative) in enumerate(icarus_scenarios()):
        stem = os.path.join(bench.folder, f"icarus_{index}")
        bits = random_bits(negative, 200 + index)
        testlogic.write_stimulus(stem + ".txt", enable, negative, bits=bits, reset=reset)
        result = subprocess.run(["vvp", "-n", vvp, f"+stimulus={stem}.txt", f"+out={stem}.out"],
                                capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise MeasurementError(f"vvp failed on {name}: {(result.stdout + result.stderr).strip()[-300:]}")
        columns, unknown = icarus_columns(stem + ".out")
        rows = columns["clock"].size
        if rows != reset.size - 1:
            raise MeasurementError(f"vvp wrote {rows} of {reset.size - 1} clocks for {name}")

        # Count the output bits unknown at any clock from the first rst_n low
        first = int(np.nonzero(reset == 0)[0][0])
        after = set().union(*unknown[first:])
        before = sum(1 for flags in unknown[:first] if flags)
        reset_unknowns += len(after)

        expected = testlogic.reference(reset[:rows], enable[:rows], negative[:rows], columns["bit"])
        wrong = [(clock, text) for clock, text in testlogic.mismatches(columns, expected) if clock >= first]
        detail = (f"{len(after)} output bits unknown from clock {first}, {before} clocks with one before it; "
                  f"{len(wrong)} known clocks differ from the reference")
        if wrong:
            detail += f", first at clock {wrong[0][0]}: {wrong[0][1]}"
        bench.check(f"Icarus {name}", not after and not wrong, detail + f"; {verdicts_of(columns)}")
    return reset_unknowns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", default=testlogic.MODEL, help="model source, while designing")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    bench = Bench(folder)

    # Build the plain and the random-reset executables at once
    print("logic: building the model and the test logic in Verilator", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        plain = pool.submit(testlogic.build, os.path.join(folder, "obj"), args.model)
        random = pool.submit(testlogic.build, os.path.join(folder, "obj_random"), args.model,
                             extra=["--x-assign", "unique", "--x-initial", "unique"])
        executables = {"plain": plain.result(), "random": random.result()}

    # Write every group's cases; a group that cannot be written counts as a failure
    cases = []
    groups = [("window", window_cases), ("run", run_cases), ("pin move", move_cases),
              ("model", lambda: model_cases(folder)), ("power-up", power_up_cases)]
    for name, group in groups:
        try:
            written = group()
        except MeasurementError as error:
            bench.check(f"{name} group", False, str(error))
            continue
        print(f"logic: {len(written)} {name} cases", flush=True)
        cases += written
    verilator_cases(bench, executables, cases)

    reset_unknowns = None
    try:
        reset_unknowns = icarus_cases(bench)
    except MeasurementError as error:
        bench.check("Icarus group", False, str(error))

    # Add the decimator's own Icarus reset test to the figure
    try:
        filter_unknowns = decimator_sim.reset_unknowns(os.path.join(bench.folder, "decimator"))
        bench.check("decimator Icarus reset", filter_unknowns == 0,
                    f"{filter_unknowns} clocks with an unknown word or word_valid after reset")
        reset_unknowns = None if reset_unknowns is None else reset_unknowns + filter_unknowns
    except MeasurementError as error:
        bench.check("decimator Icarus reset", False, str(error))
        reset_unknowns = None

    print(f"logic: {bench.failures} of {bench.cases} cases failed", flush=True)
    print(f"failures = {bench.failures}")
    if reset_unknowns is None:
        sys.exit("logic: the Icarus reset test did not run")
    print(f"reset_unknowns = {reset_unknowns}")


if __name__ == "__main__":
    main()
