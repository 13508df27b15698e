"""Transistor SQNDR of four 1 kHz records run in parallel"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import bench, loop, measure, wave  # noqa: E402

ROOT = os.getcwd()
START_CLOCK = 40
CLOCKS = 5120
PHASES = [0.0, 90.0, 180.0, 270.0]
SIGNAL_BIN = 2
BAND_BIN = measure.band_bin(CLOCKS)

DECK = """natdsm 1 kHz record at {phase} degrees
.include {header}
.include {netlist}
.include {root}/benches/harness.spice
.include {root}/benches/breakpoints.spice
.include {root}/top/natdsm.spice

Xdut inp inn clk 0 0 vref ibias bit vdd vss natdsm

* Differential 1 kHz sine of 0.45 V about VCMI
Vcm cm 0 pwl(0 0 10u {{vref/2}})
Esinep drivep cm sine 0 1
Esinen driven cm sine 0 -1
Vsine sine 0 sin(0 0.225 1k 0 0 {phase})
Rsourcep drivep inp 1k
Rsourcen driven inn 1k
Cpinp inp 0 2p
Cpinn inn 0 2p
Cbit bit 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(bit)
tran 1n {stop} 0 20n
wrdata {out} v(clk) v(bit)
.endc
.end
"""


def run(index, folder, supply):
    """Simulate one record and return its bits"""
    name = os.path.join(folder, f"sine{index}")
    stop = (START_CLOCK + CLOCKS + 2) * loop.PERIOD
    with open(name + ".sp", "w") as handle:
        handle.write(DECK.format(phase=PHASES[index], header=os.environ["SIGNOFF_HEADER"],
                                 netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, stop=f"{stop:.6e}",
                                 out=name + ".txt"))
    with open(name + ".log", "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0:
        raise measure.MeasurementError(f"ngspice failed on {name}.sp, see {name}.log")
    time, clock, bit = wave.read(name + ".txt", ["time", "v(clk)", "v(bit)"])
    edges = measure.crossings(time, clock, supply / 2, rising=False)
    edges = edges[edges > START_CLOCK * loop.PERIOD][:CLOCKS]
    if edges.size != CLOCKS:
        raise measure.MeasurementError(f"record {index} holds {edges.size} of {CLOCKS} clocks")

    # Refuse a record in which the simulator held a decision
    late = bench.refuse_late_decisions(time, clock, bit, supply, edges[0],
                                       label=f"sine: record {index} at {PHASES[index]:.0f} degrees")
    return measure.bits_at(time, bit, edges, supply), late


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])

    # Run the four records at once, one ngspice thread each
    with ThreadPoolExecutor(max_workers=len(PHASES)) as pool:
        results = list(pool.map(lambda index: run(index, folder, supply), range(len(PHASES))))
    records = [bits for bits, _ in results]
    print(f"decision_max_ns = {max(late for _, late in results):.3f}")
    np.savetxt(os.path.join(folder, "bits.txt"), np.array(records).T, fmt="%d")
    print(f"sqndr_db = {measure.sqndr_db(None, SIGNAL_BIN, BAND_BIN, records=records):.2f}")


if __name__ == "__main__":
    main()
