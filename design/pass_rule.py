"""Second-integrator screen of the test logic, swept on the loop model"""
import argparse
import itertools
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import loop, params, testlogic  # noqa: E402
from natdsm.measure import MeasurementError  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
CORNER_PARAMS = "build/pass_rule/model/spec/model/{corner}/params.txt"
TAU_NOMINAL = 1.2e-6
TAU_FACTORS = [0.73, 0.85, 1.0, 1.12, 1.24]
DELAYS = [None, 0.1, 0.2, 0.3]
OFFSETS_MV = [-15.0, 0.0, 15.0]
FAULTS = {"good": 1.0, "half": 2.0, "dead": 1e9}
THRESHOLDS = range(1, 11)

# Clocks of a run: random drive, open pins, then each polarity for 300 clocks
DRIVE_CLOCKS = (40, 100)
OPEN_CLOCKS = (0, 20)
POLARITY_CLOCKS = 300


def variant(values, factor, delay, offset_mv, tau2_scale):
    """Parameters of one swept die

    tau is set to factor times its nominal value, keeping the corner's ratios; the excess delay
    (comparator t0, DAC driver, summer pole) is raised to delay of a period through the DAC driver;
    the offset is input-referred, so it is added to both taps.
    """
    changed = dict(values)
    scale = factor * TAU_NOMINAL / values["tau_in_s"]
    for name in ("tau_in_s", "tau_dac_s", "tau2_s"):
        changed[name] = values[name] * scale
    changed["tau2_s"] *= tau2_scale
    if delay is not None:
        for edge in ("rise", "fall"):
            fixed = values[f"cmp_delay0_{edge}_s"] + values["summer_tau_s"]
            changed[f"dac_delay_{edge}_s"] = max(values[f"dac_delay_{edge}_s"], delay * values["period_s"] - fixed)
    changed["tap_pos_v"] = values["tap_pos_v"] + offset_mv * 1e-3
    changed["tap_neg_v"] = values["tap_neg_v"] + offset_mv * 1e-3
    return changed


def entry(seed):
    """Stimulus of one entry state: a seeded random drive, open pins, then both polarities"""
    rng = np.random.default_rng(seed)
    drive = int(rng.integers(*DRIVE_CLOCKS))
    idle = int(rng.integers(*OPEN_CLOCKS))
    first = int(rng.integers(2))
    levels = np.repeat(rng.uniform(-0.7, 0.7, drive // 4 + 1), 4)[:drive]
    total = drive + idle + 2 * POLARITY_CLOCKS
    level = np.concatenate([levels, np.zeros(total - drive)])
    enable = np.arange(total) >= drive + idle
    negative = np.where(np.arange(total) < drive + idle + POLARITY_CLOCKS, first, 1 - first)
    return enable.astype(int), negative.astype(int), level, (first, 1 - first)


def one_run(job):
    """Run one die and entry state, and judge both polarities from the bits"""
    executable, folder, key, params_path, seed = job
    enable, negative, level, order = entry(seed)
    stimulus = os.path.join(folder, f"stimulus_{seed}.txt")
    if not os.path.exists(stimulus):
        testlogic.write_stimulus(stimulus, enable, negative, level)
    out = os.path.join(folder, f"run_{key}_{seed}.txt")
    columns = testlogic.run(executable, stimulus, out, params=params_path, seed=seed)
    os.remove(out)
    found = testlogic.results(columns)
    if len(found) != 2:
        raise MeasurementError(f"run {key} seed {seed}: the logic finished {len(found)} polarities, not 2")
    rows = []
    for polarity, result in zip(order, found):
        runs = testlogic.majority_runs(result["bits"], 1 - polarity)
        if result["count"] != result["bits_count"]:
            raise MeasurementError(f"run {key} seed {seed}: logic count {result['count']} against "
                                   f"{result['bits_count']} from the bits")
        if result["pass"] != testlogic.expected_pass(result["count"], polarity):
            raise MeasurementError(f"run {key} seed {seed}: logic pass {result['pass']} disagrees with "
                                   f"count {result['count']}")
        if result["shaped"] != testlogic.expected_shaped(runs):
            raise MeasurementError(f"run {key} seed {seed}: logic shaped {result['shaped']} disagrees with "
                                   f"{runs} runs")
        rows.append((polarity, result["count"], runs, result["shaped"]))
    return rows


def model_sweep(corner_files, model, seeds, jobs, folder):
    """Every corner, tau, delay, offset and second integrator, over seeded entry states"""
    executable = testlogic.build(os.path.join(folder, "obj"), model=model)
    print(f"pass_rule: built {executable}", flush=True)
    work = []
    for corner, path in corner_files.items():
        values = params.read_parameters(path)
        for factor, delay, offset, (fault, scale) in itertools.product(TAU_FACTORS, DELAYS, OFFSETS_MV,
                                                                       FAULTS.items()):
            key = f"{corner}_{factor}_{delay}_{offset:+g}_{fault}"
            changed = variant(values, factor, delay, offset, scale)
            params_path = os.path.join(folder, f"params_{key}.txt")
            with open(params_path, "w") as handle:
                handle.write(params.format_parameters(changed, [f"pass-rule variant {key} of {path}"]))
            for seed in range(1, seeds + 1):
                work.append(((corner, factor, delay, offset, fault), (executable, folder, key, params_path, seed)))
    print(f"pass_rule: {len(work)} model runs on {jobs} threads", flush=True)

    started = time.time()
    table = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for index, ((corner, factor, delay, offset, fault), rows) in enumerate(
                zip([w[0] for w in work], pool.map(one_run, [w[1] for w in work]))):
            for polarity, count, runs, passed in rows:
                table.append((corner, factor, delay, offset, fault, polarity, count, runs, passed))
            if (index + 1) % 500 == 0:
                print(f"pass_rule: {index + 1} of {len(work)} runs, {time.time() - started:.0f} s", flush=True)
    return table


def ideal_candidates(dies, seed=5, offset_mv=15.0):
    """Candidate statistics on the ideal loop with random entry states, for the record"""
    rng = np.random.default_rng(seed)
    rows = {}
    for fault, scale in FAULTS.items():
        factor = rng.uniform(0.73, 1.24, dies)
        tau1 = TAU_NOMINAL * factor
        tau2 = tau1 * scale
        delay = rng.uniform(0, 0.3, dies) * loop.PERIOD
        offset = rng.uniform(-offset_mv, offset_mv, dies) * 1e-3
        x1 = rng.uniform(-0.5, 0.5, dies)
        x2 = rng.uniform(-0.5, 0.5, dies)
        first = 0.225
        drive = np.concatenate([np.zeros(64), first * np.ones(POLARITY_CLOCKS), -first * np.ones(POLARITY_CLOCKS)])
        bits = ideal_loop(drive, offset, tau1, tau2, delay, x1, x2)
        for index, (start, majority) in enumerate(((64, 1), (64 + POLARITY_CLOCKS, 0))):
            span = bits[:, start + 3:start + 3 + testlogic.WAIT + testlogic.LENGTH - 1]
            window = span[:, -testlogic.LENGTH:]
            rows.setdefault(fault, []).append({
                "runs_span": np.array([testlogic.majority_runs(row, majority) for row in span]),
                "runs_window": np.array([testlogic.majority_runs(row, majority) for row in window]),
                "runs4_span": np.array([testlogic.majority_runs(row, majority, 4) for row in span]),
                "periodic": np.all(span[:, 8:] == span[:, :-8], axis=1),
            })
    return rows


def ideal_loop(drive, offset, tau1, tau2, delay, x1, x2, ratio=loop.RATIO, clip=loop.CLIP, substeps=8):
    """Ideal CIFF loop with an input offset and a given entry state, every die at once"""
    x1 = x1.copy()
    x2 = x2.copy()
    level = -loop.FULL_SCALE * np.ones(x1.size)
    bits = np.zeros((x1.size, drive.size), dtype=np.int8)
    before = delay / substeps
    after = (loop.PERIOD - delay) / substeps
    for clock, value in enumerate(drive):
        bit = ratio * x1 + x2 > 0
        bits[:, clock] = bit
        new_level = np.where(bit, loop.FULL_SCALE, -loop.FULL_SCALE)
        for h, dac in ((before, level), (after, new_level)):
            for _ in range(substeps):
                slope = (value + offset - dac) / tau1
                x2 = np.clip(x2 + (x1 * h + slope * h * h / 2) / tau2, -2 * clip, 2 * clip)
                x1 = np.clip(x1 + slope * h, -2 * clip, 2 * clip)
        level = new_level
    return bits


def describe(values):
    return f"{values.min()} / {int(np.median(values))} / {values.max()}"


def write_record(path, table, corner_files, model, seeds, ideal, dies):
    """Tables of the sweep, failures on both sides included"""
    data = np.array(table, dtype=object)
    runs_min = testlogic.RUNS_MIN
    lines = ["# Pass rule", "",
             "Generated by design/pass_rule.py (`make pass-rule`); do not edit by hand.", "",
             "shaped needs at least "
             f"{runs_min} run{'s' if runs_min > 1 else ''} of three or more of the majority bit (ones at "
             "+1/4, zeros at -1/4) in the 287 clocks that the logic judges after a start, the wait and the "
             "window together. The figures below come from the loop model in Verilator with the test logic "
             "in the loop. A die is counted as failed when shaped reads 0, whatever its count.", ""]

    # Model sweep
    lines += ["## Model sweep", "",
              f"Model {os.path.relpath(model, testlogic.ROOT)}, parameter files: " +
              ", ".join(f"{corner} from {path}" for corner, path in corner_files.items()) + ". "
              f"Each file was run at tau x{TAU_FACTORS[0]} to x{TAU_FACTORS[-1]} of {TAU_NOMINAL * 1e6:g} us, "
              "excess delay as measured and raised to 10, 20 and 30% of a period, input offset "
              f"{', '.join(f'{o:+g}' for o in OFFSETS_MV)} mV, and {seeds} seeded entry states "
              "(a random drive of 40 to 100 clocks, open pins for 0 to 20 clocks, then both polarities in a "
              "random order). A dead x2 has tau2 x1e9 and a half-gain x2 tau2 x2.", "",
              "| corner | x2 | polarities | count min / max | runs min / median / max | shaped | margin |",
              "|---|---|---|---|---|---|---|"]
    summary = {}
    for corner in corner_files:
        for fault in FAULTS:
            rows = data[(data[:, 0] == corner) & (data[:, 4] == fault)]
            counts = rows[:, 6].astype(int)
            runs = rows[:, 7].astype(int)
            passed = rows[:, 8].astype(int)
            if fault == "good":
                margin = runs.min() - runs_min
                note = f"{margin:+d} runs"
            else:
                margin = runs_min - 1 - runs.max()
                note = f"{margin:+d} runs"
            summary[(corner, fault)] = margin
            lines.append(f"| {corner} | {fault} | {len(rows)} | {counts.min()} / {counts.max()} | {describe(runs)} | "
                         f"{passed.sum()} | {note} |")
    lines += ["", "The margin of a good die is its fewest runs less the threshold, and of a faulty x2 the "
              "threshold less one less its most runs; a negative margin is a failure of the rule.", ""]

    lines += ["### Threshold", "", "| shaped at runs of at least | good dies failed | dead x2 passed | half-gain x2 passed |",
              "|---|---|---|---|"]
    for threshold in THRESHOLDS:
        good = data[data[:, 4] == "good"][:, 7].astype(int)
        dead = data[data[:, 4] == "dead"][:, 7].astype(int)
        half = data[data[:, 4] == "half"][:, 7].astype(int)
        lines.append(f"| {threshold} | {np.mean(good < threshold):.1%} | {np.mean(dead >= threshold):.1%} | "
                      f"{np.mean(half >= threshold):.1%} |")

    lines += ["", "### By excess delay", "",
              "| excess delay | good dies failed | dead x2 passed | half-gain x2 passed |", "|---|---|---|---|"]
    for delay in DELAYS:
        picked = data[np.array([d == delay for d in data[:, 2]])]
        label = "as measured" if delay is None else f"{delay:.0%} T"
        shares = [np.mean(picked[picked[:, 4] == fault][:, 7].astype(int) >= runs_min) for fault in FAULTS]
        lines.append(f"| {label} | {1 - shares[0]:.1%} | {shares[2]:.1%} | {shares[1]:.1%} |")

    # Ideal loop
    lines += ["", "## Candidates on the ideal loop", "",
              f"{dies} dies of each kind in the ideal loop (natdsm/loop.py's coefficients) with tau x0.73 to x1.24, "
              "delay 0 to 30% T, input offset within 15 mV and a random entry state (x1 and x2 within 0.5 V), "
              "then +1/4 and -1/4 for 300 clocks each, seed 5.", "",
              "| statistic | good dies at 0 | dead x2 above 0 | half-gain x2 above 0 |", "|---|---|---|---|"]
    for name, label in (("runs_span", "runs of three, 287 judged clocks"), ("runs_window", "runs of three, window"),
                        ("runs4_span", "runs of four, 287 judged clocks")):
        shares = {fault: np.concatenate([r[name] for r in ideal[fault]]) for fault in FAULTS}
        lines.append(f"| {label} | {np.mean(shares['good'] == 0):.1%} | {np.mean(shares['dead'] > 0):.1%} | "
                     f"{np.mean(shares['half'] > 0):.1%} |")
    periodic = {fault: np.concatenate([r["periodic"] for r in ideal[fault + "_exact"]]) for fault in FAULTS}
    lines += ["", f"With no offset (a second set of {dies} dies of each kind, seed 6), the 287 judged bits repeat "
              f"with a period of 8 clocks in {np.mean(periodic['good']):.1%} of the good dies and "
              f"{np.mean(periodic['dead']):.1%} of the dead-x2 dies. A second-order loop at a DC input "
              "can settle into the same evenly spread pattern as a first-order loop, because x2 then only holds the "
              "comparator threshold. Such a good die gives the same bits as a die with a dead x2, so no statistic "
              "of the bits can pass every good die and fail every dead one. Excess delay works the other way: "
              "near 30% T a first-order loop makes runs of three as well.", ""]

    lines += ["## Result", ""]
    good_margin = min(summary[(c, 'good')] for c in corner_files)
    dead_margin = min(summary[(c, 'dead')] for c in corner_files)
    half_margin = min(summary[(c, 'half')] for c in corner_files)
    lines.append(f"With the threshold of {runs_min}, the worst margin is {good_margin:+d} runs on a good die, "
                 f"{dead_margin:+d} on a dead x2 and {half_margin:+d} on a half-gain x2. "
                 + ("The rule separates the sweep with margin on both sides."
                    if min(good_margin, dead_margin, half_margin) > 0 else
                    "The rule does not separate the sweep with margin on both sides."))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"pass_rule: wrote {path}", flush=True)
    return good_margin, dead_margin, half_margin


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", action="append", default=[], metavar="CORNER=FILE",
                        help="parameter file of a corner (default: the model bench's runs of every corner)")
    parser.add_argument("--model", default=testlogic.MODEL)
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--dies", type=int, default=2000, help="dies of each kind in the ideal-loop part")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--folder", default="build/pass_rule")
    parser.add_argument("--out", default="doc/pass_rule.md")
    args = parser.parse_args()

    # Find a parameter file for every corner
    if args.params:
        corner_files = dict(item.split("=", 1) for item in args.params)
    else:
        corner_files = {corner: CORNER_PARAMS.format(corner=corner) for corner in CORNERS}
    missing = [path for path in corner_files.values() if not os.path.isfile(path)]
    if missing:
        sys.exit(f"pass_rule: no parameter file {', '.join(missing)}; run the model bench at each corner first")

    os.makedirs(args.folder, exist_ok=True)
    print(f"pass_rule: ideal loop, {args.dies} dies of each kind", flush=True)
    ideal = ideal_candidates(args.dies)
    for fault, rows in ideal_candidates(args.dies, seed=6, offset_mv=0.0).items():
        ideal[fault + "_exact"] = rows
    table = model_sweep(corner_files, os.path.abspath(args.model), args.seeds, args.jobs, os.path.abspath(args.folder))
    margins = write_record(args.out, table, corner_files, os.path.abspath(args.model), args.seeds, ideal, args.dies)
    print(f"pass_rule: worst margins, good {margins[0]:+d}, dead {margins[1]:+d}, half {margins[2]:+d} runs", flush=True)


if __name__ == "__main__":
    main()
