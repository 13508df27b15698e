"""Phase margins and crossovers from a loop bench's return ratios"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import bench, measure  # noqa: E402


def main():
    for mode, prefix in (("dm", ""), ("cm", "cm_")):
        frequency, ratio = bench.read(f"loop_{mode}.txt", ["frequency", "t"])
        margin, crossover = measure.phase_margin(frequency.real, ratio)
        print(f"{prefix}pm_deg = {margin:.2f}")
        print(f"{prefix}crossover_mhz = {crossover / 1e6:.3f}")


if __name__ == "__main__":
    main()
