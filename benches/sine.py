"""SQNDR of four 1 kHz records on transistors and on the model"""
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import bench, loop, measure, model, params, replay, wave  # noqa: E402

ROOT = os.getcwd()
START_CLOCK = 40
CLOCKS = 5120
PHASES = [0.0, 90.0, 180.0, 270.0]
SIGNAL_BIN = 2
BAND_BIN = measure.band_bin(CLOCKS)

# Stimulus of both: -6 dBFS differential, half on each side, through a source resistor a side
AMPLITUDE = 0.45
FREQUENCY = 1e3
SOURCE_OHM = 1000.0
SEED = 1

# The deck's first rising clock edge, half a period in, is the model's clock 0. The first recorded
# bit is sampled on the falling edge after START_CLOCK periods, so it was decided on rising edge
# START_CLOCK - 1.
FIRST = START_CLOCK - 1

DECK = """natdsm 1 kHz record at {phase} degrees
.include {header}
.include {netlist}
.include {root}/benches/harness.spice
.include {root}/benches/breakpoints.spice
.include {root}/top/natdsm.spice

Xdut inp inn clk 0 0 vref ibias bit vdd vss natdsm

* Differential sine about VCMI, half of it on each side
Vcm cm 0 pwl(0 0 10u {{vref/2}})
Esinep drivep cm sine 0 1
Esinen driven cm sine 0 -1
Vsine sine 0 sin(0 {amplitude} {frequency} 0 0 {phase})
Rsourcep drivep inp {source}
Rsourcen driven inn {source}
Cpinp inp 0 2p
Cpinn inn 0 2p
Cbit bit 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(bit) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 1n {stop} 0 20n
wrdata {out} v(clk) v(bit) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
"""


def deck(index, out):
    """Text of record index's deck, which writes its waveforms to out"""
    stop = (START_CLOCK + CLOCKS + 2) * loop.PERIOD
    return DECK.format(phase=PHASES[index], amplitude=f"{AMPLITUDE / 2:g}", frequency=f"{FREQUENCY:g}",
                       source=f"{SOURCE_OHM:g}", header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, stop=f"{stop:.6e}", out=out)


def run(index, folder, supply):
    """Simulate one record and return its bits, the latest decision, and every clock's bit, x1 and x2"""
    name = os.path.join(folder, f"sine{index}")
    with open(name + ".sp", "w") as handle:
        handle.write(deck(index, name + ".txt"))
    with open(name + ".log", "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0:
        raise measure.MeasurementError(f"ngspice failed on {name}.sp, see {name}.log")
    names = ["time", "v(clk)", "v(bit)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"]
    time, clock, bit, x1p, x1n, x2p, x2n = wave.read(name + ".txt", names)
    edges = measure.crossings(time, clock, supply / 2, rising=False)
    edges = edges[edges > START_CLOCK * loop.PERIOD][:CLOCKS]
    if edges.size != CLOCKS:
        raise measure.MeasurementError(f"record {index} holds {edges.size} of {CLOCKS} clocks")

    # Refuse a record in which the simulator held a decision
    late = bench.refuse_late_decisions(time, clock, bit, supply, edges[0],
                                       label=f"sine: record {index} at {PHASES[index]:.0f} degrees")
    bits = measure.bits_at(time, bit, edges, supply)

    # Keep every clock for the replay, in the model's signs, and check that it holds the same bits
    sampled = replay.sampled(time, clock, bit, x1n - x1p, x2p - x2n, supply)
    if sampled[0].size < FIRST + CLOCKS or np.any(sampled[0][FIRST:FIRST + CLOCKS] != bits):
        raise measure.MeasurementError(f"record {index}: the clocks read for the replay differ from the record's")
    return bits, late, [values[:FIRST + CLOCKS] for values in sampled]


def model_phase(phase):
    """Phase of the model's sine at its clock 0 for a record at phase degrees

    The model holds each clock's input over the period that follows the decision, so the sine is
    taken at the middle of that period, one whole period after the deck's time zero.
    """
    return phase + 360.0 * FREQUENCY * loop.PERIOD


def model_runs(parameter_file, folder, replays=None):
    """The quiet model's runs over the four records, with the same stimulus and clocks, replaying each
    record's file where replays are given"""
    if not os.path.isfile(parameter_file):
        raise model.ModelError(f"no parameter file at {parameter_file}")

    quiet = model.quiet(parameter_file, folder)
    period = params.read_parameters(quiet)["period_s"]
    if not math.isclose(period, loop.PERIOD, rel_tol=1e-9):
        raise model.ModelError(f"{parameter_file} has period_s = {period:.6g}, not the deck's {loop.PERIOD:.6g} s")

    records = []
    for index, phase in enumerate(PHASES):
        label = "replay" if replays else "sine"
        print(f"sine: model {label} {index} at {phase:.0f} degrees", flush=True)
        record = model.run(quiet, os.path.join(folder, f"model_{label}{index}.txt"), FIRST + CLOCKS, "sine",
                           seed=SEED, source_ohm=SOURCE_OHM, replay=replays[index] if replays else None,
                           amplitude_v=AMPLITUDE, frequency_hz=FREQUENCY, phase_deg=model_phase(phase))
        records.append(record)
    return records


def model_records(parameter_file, folder):
    """Bits of the model over the four records, with the same stimulus, clocks and window"""
    return [record.bits[FIRST:] for record in model_runs(parameter_file, folder)]


def replay_figures(parameter_file, folder, sampled):
    """x1 and x2 of the model's loop filter driven by each record's bits, against the transistors', over
    the recorded clocks of all four records"""
    paths = [replay.write(os.path.join(folder, f"replay{index}.txt"), *values) for index, values in enumerate(sampled)]
    replayed = model_runs(parameter_file, folder, paths)
    compared = np.concatenate([np.arange(FIRST, FIRST + CLOCKS) + k * (FIRST + CLOCKS) for k in range(len(sampled))])
    figures = {}
    for position, name in ((1, "x1"), (2, "x2")):
        modelled = np.concatenate([getattr(record, name) for record in replayed])
        transistor = np.concatenate([values[position] for values in sampled])
        figures[f"replay_{name}_pct"] = replay.difference_pct(modelled[compared], transistor[compared])
    for record, values in zip(replayed, sampled):
        if np.any(record.bits != values[0]):
            raise model.ModelError("the model did not replay the transistor bits")
    return figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])

    # Build the model first, so that a broken build stops the bench before the records start
    model.build()

    # Run the four records at once, one ngspice thread each, and the parameter decks one after
    # another beside them
    with ThreadPoolExecutor(max_workers=len(PHASES) + 1) as pool:
        measured = pool.submit(params.measure, folder, 1)
        futures = [pool.submit(run, index, folder, supply) for index in range(len(PHASES))]
        results = [future.result() for future in futures]
        measured.result()
    records = [bits for bits, _, _ in results]
    print(f"decision_max_ns = {max(late for _, late, _ in results):.3f}")
    np.savetxt(os.path.join(folder, "bits.txt"), np.array(records).T, fmt="%d")
    transistors = measure.sqndr_db(None, SIGNAL_BIN, BAND_BIN, records=records)
    print(f"sqndr_db = {transistors:.2f}", flush=True)
    levels = [2 * np.asarray(bits, dtype=float) - 1 for bits in records]
    print(f"hd2_dbc = {measure.harmonic_dbc(levels, SIGNAL_BIN, 2):.2f}")
    print(f"hd3_dbc = {measure.harmonic_dbc(levels, SIGNAL_BIN, 3):.2f}")

    # Run the model on the same records
    modelled = model_records(os.path.join(folder, params.FILE), folder)
    np.savetxt(os.path.join(folder, "model_bits.txt"), np.array(modelled).T, fmt="%d")
    estimate = measure.sqndr_db(None, SIGNAL_BIN, BAND_BIN, records=modelled)
    print(f"model_sqndr_db = {estimate:.2f}")
    print(f"sqndr_difference_db = {estimate - transistors:.2f}")
    levels = [2 * np.asarray(bits, dtype=float) - 1 for bits in modelled]
    print(f"model_hd2_dbc = {measure.harmonic_dbc(levels, SIGNAL_BIN, 2):.2f}")
    print(f"model_hd3_dbc = {measure.harmonic_dbc(levels, SIGNAL_BIN, 3):.2f}")

    # Replay the transistor bits through the model's loop filter
    for name, value in replay_figures(os.path.join(folder, params.FILE), folder, [values for _, _, values in results]).items():
        print(f"{name} = {value:.3f}", flush=True)


if __name__ == "__main__":
    main()
