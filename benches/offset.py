"""Input-referred offset from the offset bench"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import bench, measure  # noqa: E402

# Filter with a sinc² of length 64: on the ideal loop its error is 0.34 mV rms and 0.84 mV at
# worst, a tenth of the mismatch sigma; the record starts at 16 us, 7 us after the supply is up
LENGTH = 64


def main():
    supply, vref = bench.conditions()
    time, clock, bit = bench.read("offset.txt", ["time", "v(clk)", "v(bit)"])

    # Take the last 2·64 - 1 bits at falling edges and filter them
    edges = measure.crossings(time, clock, supply / 2, rising=False)[-(2 * LENGTH - 1):]
    bits, late = bench.bits_after_check(time, clock, bit, supply, edges, "offset")
    print(f"offset_mv = {measure.offset_mv(bits, LENGTH, full_scale=vref):.3f}")
    print(f"decision_max_ns = {late:.3f}")


if __name__ == "__main__":
    main()
