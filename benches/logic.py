"""Self-checking bench of the test logic, around the loop model"""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import params, testlogic  # noqa: E402
from natdsm.measure import MeasurementError  # noqa: E402

ROOT = testlogic.ROOT
DESIGN_PARAMS = os.path.join(ROOT, "tests", "cases", "model_typical.txt")
RESET_BENCH = os.path.join(ROOT, "benches", "logic", "reset_tb.sv")

# Clocks from a pin change to done, and the latest clock by which a change must clear done
TO_DONE = 289
CLEAR_WITHIN = 4
ENABLE_LINE = 20
RANDOM_RESET_SEEDS = range(1, 9)


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.failures = 0
        self.cases = 0

    def check(self, name, ok, detail):
        self.cases += 1
        if not ok:
            self.failures += 1
        print(f"logic: {name}: {'ok' if ok else 'FAIL'} ({detail})", flush=True)


def balanced(ones, length):
    """length bits holding exactly ones, spread as evenly as they can be"""
    index = np.arange(length)
    return ((index + 1) * ones // length - index * ones // length).astype(int)


def scripted_span(count, negative, with_runs):
    """The 287 judged bits of a scripted polarity: a window of count ones, preceded by its own tail"""
    majority = 1 - negative
    if with_runs:
        head = np.array([majority] * 3 + [1 - majority])
        window = np.concatenate([head, balanced(count - int(head.sum()), testlogic.LENGTH - head.size)])
    else:
        window = balanced(count, testlogic.LENGTH)
    span = np.concatenate([window[-(testlogic.WAIT - 1):], window])
    return span, testlogic.majority_runs(span, majority)


def stimulus_for(path, total, enable_at, negative_at=(), drop=None, first_negative=0, bits=None, level=None):
    """Pins a clock: test_en from enable_at (low over drop), test_neg toggled at each clock in negative_at"""
    clock = np.arange(total)
    enable = clock >= enable_at
    if drop is not None:
        enable &= ~((clock >= drop[0]) & (clock < drop[1]))
    negative = np.full(total, first_negative)
    for change in negative_at:
        negative = np.where(clock >= change, 1 - negative, negative)
    testlogic.write_stimulus(path, enable.astype(int), negative.astype(int), level, bits)
    return negative


def done_rises(columns):
    done = columns["done"]
    return [int(index) + 1 for index in np.nonzero((done[1:] == 1) & (done[:-1] == 0))[0]]


def scripted_cases(bench, executable):
    """Counts at each window edge from a scripted bit source, and the second-integrator check"""
    cases = [(0, 153, True, 0), (0, 154, True, 1), (0, 166, True, 1), (0, 167, True, 0),
             (1, 89, True, 0), (1, 90, True, 1), (1, 102, True, 1), (1, 103, True, 0),
             (0, 160, False, 0), (1, 96, False, 0)]
    for negative, count, with_runs, expected in cases:
        name = f"scripted test_neg={negative} count {count}{'' if with_runs else ' without runs'}"
        span, runs = scripted_span(count, negative, with_runs)
        total = ENABLE_LINE + TO_DONE + 20
        bits = np.tile([1, 0], total // 2 + 1)[:total]
        first = ENABLE_LINE + 3
        bits[first:first + span.size] = span
        stimulus = os.path.join(bench.folder, f"scripted_{negative}_{count}_{int(with_runs)}.txt")
        stimulus_for(stimulus, total, ENABLE_LINE, first_negative=negative, bits=bits)
        columns = testlogic.run(executable, stimulus, stimulus.replace(".txt", ".out"), params=DESIGN_PARAMS)
        rises = done_rises(columns)
        end = ENABLE_LINE + TO_DONE
        ok = (rises == [end] and columns["count"][end] == count and columns["pass"][end] == expected
              and (runs > 0) == with_runs)
        bench.check(name, ok, f"done at {rises}, expected [{end}]; count {columns['count'][end]}; "
                              f"pass {columns['pass'][end]}, expected {expected}; {runs} runs of three")


def model_params(folder, name, tau2_scale):
    """Design parameters with tau2 scaled, for a dead or half-gain second integrator"""
    values = params.read_parameters(DESIGN_PARAMS)
    values["tau2_s"] *= tau2_scale
    path = os.path.join(folder, f"{name}.params")
    with open(path, "w") as handle:
        handle.write(params.format_parameters(values, [f"design values with tau2 x{tau2_scale:g}"]))
    return path


def entry_drive(seed, total, enable_at):
    """A seeded random drive before test mode, so that each seed enters from another state"""
    rng = np.random.default_rng(seed)
    level = np.zeros(total)
    level[:enable_at - 4] = np.repeat(rng.uniform(-0.7, 0.7, enable_at), 4)[:enable_at - 4]
    return level


def judge_polarity(columns, end, negative):
    """Count, pass and runs of a finished polarity, with the count checked against the bits"""
    span = columns["bit"][end - (testlogic.WAIT + testlogic.LENGTH - 2):end + 1]
    count = int(columns["count"][end])
    if count != int(span[-testlogic.LENGTH:].sum()):
        raise MeasurementError(f"count {count} differs from the {int(span[-testlogic.LENGTH:].sum())} ones of the window")
    runs = testlogic.majority_runs(span, 1 - negative)
    low, high = testlogic.WINDOWS[negative]
    return count, int(columns["pass"][end]), runs, low <= count <= high


def model_cases(bench, executable, dead, half):
    """Both polarities with the model, with a working, a dead and a half-gain second integrator"""
    seeds = (1, 2, 3)
    for kind, path, expected in (("good", DESIGN_PARAMS, 1), ("dead x2", dead, 0), ("half-gain x2", half, 0)):
        for seed in seeds:
            enable_at = 40
            change = enable_at + 300
            total = change + TO_DONE + 10
            stimulus = os.path.join(bench.folder, f"model_{kind.split()[0]}_{seed}.txt")
            stimulus_for(stimulus, total, enable_at, [change], level=entry_drive(seed, total, enable_at))
            columns = testlogic.run(executable, stimulus, stimulus.replace(".txt", ".out"), params=path, seed=seed)
            rises = done_rises(columns)
            ends = [enable_at + TO_DONE, change + TO_DONE]
            if rises != ends:
                bench.check(f"model {kind} seed {seed}", False, f"done at {rises}, expected {ends}")
                continue
            for negative, end in zip((0, 1), ends):
                count, passed, runs, in_window = judge_polarity(columns, end, negative)
                ok = in_window and passed == expected
                bench.check(f"model {kind} seed {seed} test_neg={negative}", ok,
                            f"count {count}, pass {passed}, expected {expected}, {runs} runs of three")


def check_restart(bench, name, columns, cleared, end, negative):
    """A count cut short: cleared at the change, then one done at end that passes a good die"""
    rises = done_rises(columns)
    if rises == [end]:
        count, passed, runs, in_window = judge_polarity(columns, end, negative)
        ok = cleared and in_window and passed == 1
        detail = f"cleared {cleared}; done at {end}, count {count}, pass {passed}, {runs} runs of three"
    else:
        ok = False
        detail = f"cleared {cleared}; done at {rises}, expected [{end}]"
    bench.check(name, ok, detail)


def sequence_cases(bench, executable):
    """test_neg changed and test_en dropped in the middle of a count"""
    enable_at = 40
    middle = enable_at + 150
    total = middle + TO_DONE + 20
    stimulus = os.path.join(bench.folder, "neg_mid.txt")
    stimulus_for(stimulus, total, enable_at, [middle], level=entry_drive(4, total, enable_at))
    columns = testlogic.run(executable, stimulus, stimulus.replace(".txt", ".out"), params=DESIGN_PARAMS, seed=4)
    cleared = columns["count"][middle + CLEAR_WITHIN] <= CLEAR_WITHIN and columns["done"][middle + CLEAR_WITHIN] == 0
    check_restart(bench, "test_neg changed mid-count", columns, cleared, middle + TO_DONE, 1)

    stimulus = os.path.join(bench.folder, "enable_drop.txt")
    drop = (middle, middle + 10)
    stimulus_for(stimulus, total + 10, enable_at, drop=drop, level=entry_drive(5, total + 10, enable_at))
    columns = testlogic.run(executable, stimulus, stimulus.replace(".txt", ".out"), params=DESIGN_PARAMS, seed=5)
    at = middle + CLEAR_WITHIN
    cleared = columns["count"][at] == 0 and columns["done"][at] == 0 and columns["pass"][at] == 0
    check_restart(bench, "test_en dropped mid-count", columns, cleared, drop[1] + TO_DONE, 0)


def power_up_cases(bench, executable):
    """test_en held high through power-up, every flip-flop at a random start, then a polarity change"""
    change = 300
    total = change + TO_DONE + 10
    stimulus = os.path.join(bench.folder, "power_up.txt")
    stimulus_for(stimulus, total, 0, [change])
    for seed in RANDOM_RESET_SEEDS:
        columns = testlogic.run(executable, stimulus, os.path.join(bench.folder, f"power_up_{seed}.out"),
                                params=DESIGN_PARAMS, seed=seed,
                                extra=["+verilator+rand+reset+2", f"+verilator+seed+{seed}"])
        rises = [rise for rise in done_rises(columns) if rise > change]
        early = [rise for rise in done_rises(columns) if rise < change]
        at = change + CLEAR_WITHIN
        cleared = columns["done"][at] == 0 and columns["pass"][at] == 0

        # A result before the change must still be a true count of the bits
        false_early = []
        for rise in early:
            if rise >= testlogic.WAIT + testlogic.LENGTH:
                count, passed, runs, in_window = judge_polarity(columns, rise, 0)
                if passed != testlogic.expected_pass(count, runs, 0):
                    false_early.append(rise)
            elif columns["pass"][rise]:
                false_early.append(rise)
        if rises == [change + TO_DONE]:
            count, passed, runs, in_window = judge_polarity(columns, rises[0], 1)
            ok = cleared and in_window and passed == 1 and not false_early
            detail = (f"{len(early)} result(s) before the change, false {false_early}; "
                      f"done at {rises[0]}, count {count}, pass {passed}")
        else:
            ok = False
            detail = f"done after the change at {rises}, expected [{change + TO_DONE}]"
        bench.check(f"test_en high through power-up, random reset seed {seed}", ok, detail)


def icarus_cases(bench):
    """Reset test with unknown start values, and test_en held high through power-up"""
    vvp = os.path.join(bench.folder, "reset_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", vvp, testlogic.LOGIC, RESET_BENCH],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")

    def simulate(enable_clock, negative_clock, clocks):
        result = subprocess.run(["vvp", "-n", vvp, f"+enable_clock={enable_clock}",
                                 f"+negative_clock={negative_clock}", f"+clocks={clocks}"],
                                capture_output=True, text=True)
        rows = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]
        if result.returncode != 0 or len(rows) != clocks:
            raise MeasurementError(f"vvp gave {len(rows)} of {clocks} clocks: {result.stderr.strip()[-200:]}")
        return [(int(row[0]), row[1] + row[2] + row[3]) for row in rows]

    # Reset with test_en low, then a whole polarity
    enable_clock = 10
    rows = simulate(enable_clock, 10 ** 6, enable_clock + TO_DONE + 10)
    settled = 3
    unknown = set()
    for clock, outputs in rows[settled:]:
        unknown |= {index for index, value in enumerate(outputs) if value not in "01"}
    dones = [clock for clock, outputs in rows if outputs[-2] == "1"]
    ok = not unknown and dones and dones[0] == enable_clock + TO_DONE
    bench.check("Icarus reset with test_en low", ok,
                f"{len(unknown)} output bits unknown after clock {settled}; done from {dones[:1]}")
    reset_unknowns = len(unknown)

    # test_en high from the start: unknown until the first polarity change, then a whole polarity
    change = 30
    rows = simulate(0, change, change + TO_DONE + 10)
    after = [outputs for clock, outputs in rows if clock >= change + CLEAR_WITHIN]
    unknown_after = sum(1 for outputs in after if any(value not in "01" for value in outputs))
    dones = [clock for clock, outputs in rows if outputs[-2] == "1"]
    ok = unknown_after == 0 and dones and dones[0] == change + TO_DONE
    bench.check("Icarus test_en high through power-up", ok,
                f"{unknown_after} clocks with an unknown output from {CLEAR_WITHIN} clocks after the change; "
                f"done from {dones[:1]}")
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
        executable, random_executable = plain.result(), random.result()
    dead = model_params(folder, "dead_x2", 1e9)
    half = model_params(folder, "half_x2", 2.0)

    # Run every group; a group that cannot run counts as a failure
    reset_unknowns = None
    groups = [("scripted", lambda: scripted_cases(bench, executable)),
              ("model", lambda: model_cases(bench, executable, dead, half)),
              ("sequence", lambda: sequence_cases(bench, executable)),
              ("power-up", lambda: power_up_cases(bench, random_executable))]
    for name, group in groups:
        try:
            group()
        except MeasurementError as error:
            bench.check(f"{name} group", False, str(error))
    try:
        reset_unknowns = icarus_cases(bench)
    except MeasurementError as error:
        bench.check("Icarus group", False, str(error))

    print(f"logic: {bench.failures} of {bench.cases} cases failed", flush=True)
    print(f"failures = {bench.failures}")
    if reset_unknowns is None:
        sys.exit("logic: the Icarus reset test did not run")
    print(f"reset_unknowns = {reset_unknowns}")


if __name__ == "__main__":
    main()
