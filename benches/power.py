"""Average power from the power bench"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import bench, loop, measure  # noqa: E402

START = 25e-6


def main():
    supply, vref = bench.conditions()
    time, supply_current, reference_current = bench.read("power.txt", ["time", "i(vsupply)", "i(vreference)"])

    # Average 64 whole periods after start-up; a source's current is negative when it delivers
    supply_power = measure.average_power(time, -supply_current, supply, loop.PERIOD, START)
    reference_power = measure.average_power(time, -reference_current, vref, loop.PERIOD, START)
    print(f"supply_uw = {supply_power * 1e6:.2f}")
    print(f"reference_uw = {reference_power * 1e6:.2f}")
    print(f"total_uw = {(supply_power + reference_power) * 1e6:.2f}")


if __name__ == "__main__":
    main()
