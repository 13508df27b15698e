"""Test-mode counts on transistors and on the model"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import bench, cosim, measure, model, params, replay, testlogic, wave  # noqa: E402

ROOT = os.getcwd()
SYNC = 2
WAIT = 32
LENGTH = 256
SEED = 1

DECK = """natdsm test mode at +1/4 and -1/4 full scale
.include {header}
.include {netlist}
.include {root}/benches/harness.spice
.include {root}/benches/breakpoints.spice
.include {root}/top/natdsm.spice

Xdut inp inn clk test_en test_neg vref ibias bit vdd vss natdsm

* Pins left open by the tester, with pin and probe capacitance
Cpinp inp 0 2p
Cpinn inn 0 2p

* rst_n is released 9 us before test_en, which rises 20 us after the supply reaches 90%.
* test_neg rises after the first count.
Vrst rst 0 pwl(0 0 20u 0 20.001u {{vdd}})
Rrst rst rst_n 1k
Ven en 0 pwl(0 0 29.2u 0 29.201u {{vdd}})
Ren en test_en 1k
Vneg neg 0 pwl(0 0 144.2u 0 144.201u {{vdd}})
Rneg neg test_neg 1k

* Load of the bit pin
Cbit bit 0 50f

{logic}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(bit) v(test_en) v(test_neg) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(count) v(done) v(pass) v(shaped)
tran 1n 260u 0 20n
wrdata {out} v(clk) v(bit) v(test_en) v(test_neg) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(count) v(done) v(pass) v(shaped)
.endc
.end
"""


def transistors(folder):
    """Run the transistor record and return its waveforms by name"""
    name = os.path.join(folder, "testmode")
    library = cosim.build(os.path.join(folder, "cosim"))
    with open(name + ".sp", "w") as handle:
        handle.write(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                 root=ROOT, out=name + ".txt", logic=cosim.fragment(library)))
    print("testmode: transistor record started", flush=True)
    with open(name + ".log", "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0:
        raise measure.MeasurementError(f"ngspice failed on {name}.sp, see {name}.log")
    with open(name + ".log") as log:
        cosim.check_log(log.read())
    names = ["time", "v(clk)", "v(bit)", "v(test_en)", "v(test_neg)",
             "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(count)", "v(done)", "v(pass)", "v(shaped)"]
    print("testmode: transistor record done", flush=True)
    return dict(zip(names, wave.read(name + ".txt", names)))


def windows(starts, length=LENGTH):
    """Index ranges of the count windows"""
    return [np.arange(start, start + length) for start in starts]


def statistics(label, bits, x1, x2, modes=("pos", "neg")):
    """Counts, longest runs, and rms and peak of x1 and x2 in mV, for each window"""
    figures = {}
    for mode, window_bits, window_x1, window_x2 in zip(modes, bits, x1, x2):
        figures[f"{label}count_{mode}"] = int(np.sum(window_bits))
        figures[f"{label}run_{mode}"] = measure.longest_run(window_bits, 1 if mode == "pos" else 0)
        for name, values in (("x1", window_x1), ("x2", window_x2)):
            figures[f"{label}{name}_rms_{mode}_mv"] = 1e3 * float(np.sqrt(np.mean(np.square(values))))
            figures[f"{label}{name}_peak_{mode}_mv"] = 1e3 * float(np.max(np.abs(values)))
    return figures


def judged_runs(label, bits):
    """Runs of three or more of the majority bit in the clocks that the logic judges after each start"""
    return {f"{label}runs_{mode}": testlogic.majority_runs(window, 1 if mode == "pos" else 0)
            for mode, window in zip(("pos", "neg"), bits)}


def logic_figures(record, events, supply):
    """count, done, pass and shaped of the test logic at the end of each polarity"""
    time = record["time"]
    figures = {}
    for mode, instant in (("pos", events[1]), ("neg", time[-1])):
        index = min(np.searchsorted(time, instant), time.size - 1)
        figures[f"logic_count_{mode}"] = int(round(float(record["v(count)"][index])))
        for name in ("done", "pass", "shaped"):
            figures[f"logic_{name}_{mode}"] = int(record[f"v({name})"][index] > supply / 2)
    return figures


def transistor_figures(record, supply, sampled):
    """Figures of the transistor record, and the index of the first falling edge after each mode change

    sampled holds the record's bit, x1 and x2 at each clock, from replay.sampled.
    """
    time, clock, bit = record["time"], record["v(clk)"], record["v(bit)"]

    # Find the two mode changes on the pins
    enable_rise = measure.crossings(time, record["v(test_en)"], supply / 2, rising=True)
    negative_rise = measure.crossings(time, record["v(test_neg)"], supply / 2, rising=True)
    if enable_rise.size != 1 or negative_rise.size != 1:
        raise measure.MeasurementError("expected one rise of test_en and one of test_neg")
    events = [enable_rise[0], negative_rise[0]]

    # Count as the test logic does, on the falling edges
    falling = measure.crossings(time, clock, supply / 2, rising=False)
    entries = [measure.window_start(falling, event, sync=0, wait=0) for event in events]
    bits = measure.test_windows(time, clock, bit, events, supply, SYNC, WAIT, LENGTH)
    late = bench.refuse_late_decisions(time, clock, bit, supply, events[0], label="testmode")

    # Take x1 and x2 at the rising edge that decides each counted bit, which is clock k for the k-th
    # falling edge, since the sampled clocks alternate
    _, x1, x2 = sampled
    spans = windows([entry + SYNC + WAIT for entry in entries])
    if spans[-1][-1] >= x1.size:
        raise measure.MeasurementError(f"the record holds {x1.size} clocks, short of the count windows")
    figures = statistics("", bits, [x1[span] for span in spans], [x2[span] for span in spans])
    figures["decision_max_ns"] = late

    # Add the dead-integrator statistic and the logic's own verdict
    judged = measure.test_windows(time, clock, bit, events, supply, SYNC + 1, 0, WAIT + LENGTH - 1)
    figures.update(judged_runs("", judged))
    figures.update(logic_figures(record, events, supply))
    for mode in ("pos", "neg"):
        figures[f"logic_count_error_{mode}"] = abs(figures[f"logic_count_{mode}"] - figures[f"count_{mode}"])
    return figures, entries


def model_figures(parameter_file, folder, entries):
    """Figures of the model with the same entry clocks and count windows"""
    spans = windows([entry + SYNC + WAIT for entry in entries])
    record = model.run(parameter_file, os.path.join(folder, "model_testmode.txt"), spans[-1][-1] + 1, "test",
                       seed=SEED, test_en_clock=entries[0] + 1, test_neg_clock=entries[1] + 1)
    figures = statistics("model_", [record.bits[span] for span in spans], [record.x1[span] for span in spans],
                         [record.x2[span] for span in spans])
    judged = [record.bits[entry + SYNC + 1:entry + SYNC + WAIT + LENGTH] for entry in entries]
    figures.update(judged_runs("model_", judged))
    return figures


def replay_figures(parameter_files, folder, sampled, entries):
    """x1 and x2 of the model's loop filter driven by the transistor bits, against the transistors'

    Each parameter file is replayed, the measured one first, and its differences over both count
    windows are returned under its label.
    """
    spans = windows([entry + SYNC + WAIT for entry in entries])
    clocks = spans[-1][-1] + 1
    bits, x1, x2 = sampled
    if bits.size < clocks:
        raise measure.MeasurementError(f"the record holds {bits.size} of the {clocks} clocks to replay")
    path = replay.write(os.path.join(folder, "replay.txt"), bits[:clocks], x1[:clocks], x2[:clocks])
    compared = np.concatenate(spans)
    figures = {}
    for label, parameter_file in parameter_files.items():
        modelled = model.run(parameter_file, os.path.join(folder, f"model_replay{label}.txt"), clocks, "test",
                             seed=SEED, replay=path, test_en_clock=entries[0] + 1, test_neg_clock=entries[1] + 1)
        if np.any(modelled.bits != bits[:clocks]):
            raise model.ModelError("the model did not replay the transistor bits")
        for name, values, reference in (("x1", modelled.x1, x1), ("x2", modelled.x2, x2)):
            figures[f"replay{label}_{name}_pct"] = replay.difference_pct(values[compared], reference[compared])
    return figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply, _ = bench.conditions()

    # Build the model, then run the transistor record beside the parameter decks, four simulations at once
    model.build()
    with ThreadPoolExecutor(max_workers=2) as pool:
        record = pool.submit(transistors, folder)
        measured = pool.submit(params.measure, folder, 3)
        record, _ = record.result(), measured.result()
    # Sample every clock in the model's signs, then take the transistor figures
    sampled = replay.sampled(record["time"], record["v(clk)"], record["v(bit)"],
                            record["v(xdut.x1n)"] - record["v(xdut.x1p)"],
                            record["v(xdut.x2p)"] - record["v(xdut.x2n)"], supply)
    figures, entries = transistor_figures(record, supply, sampled)
    bench.report(figures)

    # Run the quiet model through the same windows, since the transistors make no noise in transient
    quiet = model.quiet(os.path.join(folder, params.FILE), folder)
    modelled = model_figures(quiet, folder, entries)
    for mode in ("pos", "neg"):
        modelled[f"model_error_{mode}"] = abs(modelled[f"model_count_{mode}"] - figures[f"count_{mode}"])

    # Compare the integrators' rms over both windows, which a wrong tau moves and a count does not
    for name in ("x1", "x2"):
        transistor = sum(figures[f"{name}_rms_{mode}_mv"] for mode in ("pos", "neg"))
        modelled[f"{name}_rms_error_pct"] = 100 * abs(
            sum(modelled[f"model_{name}_rms_{mode}_mv"] for mode in ("pos", "neg")) / transistor - 1)
    bench.report(modelled)

    # Replay the transistor bits through the model's loop filter, and through a copy with tau 5% long,
    # which the replay rows must tell apart
    values = params.read_parameters(quiet)
    long_tau = model.variant(quiet, os.path.join(folder, "params_tau_long.txt"), "tau_in_s and tau_dac_s 5% long",
                             tau_in_s=1.05 * values["tau_in_s"], tau_dac_s=1.05 * values["tau_dac_s"])
    bench.report(replay_figures({"": quiet, "_tau_long": long_tau}, folder, sampled, entries))


if __name__ == "__main__":
    main()
