"""Bitstream gain from the tone bench"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import bench, measure  # noqa: E402

START = 15.625e-6
CLOCKS = 512
AMPLITUDE = 0.45


def main():
    supply, vref = bench.conditions()
    time, clock, bit = bench.read("tone.txt", ["time", "v(clk)", "v(bit)"])

    # Take 512 bits, two sine cycles, from the first falling edge after the sine starts
    edges = measure.crossings(time, clock, supply / 2, rising=False)
    edges = edges[edges > START][:CLOCKS]
    if edges.size != CLOCKS:
        raise measure.MeasurementError(f"record holds {edges.size} of {CLOCKS} clocks")
    bits, late = bench.bits_after_check(time, clock, bit, supply, edges, "tone")
    print(f"gain_db = {measure.tone_gain_db(bits, 2, AMPLITUDE, full_scale=vref):.3f}")
    print(f"decision_max_ns = {late:.3f}")


if __name__ == "__main__":
    main()
