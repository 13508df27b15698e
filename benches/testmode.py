"""Test-mode counts from the testmode bench"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import bench, measure  # noqa: E402


def main():
    supply, _ = bench.conditions()
    time, clock, bit, enable, negative = bench.read(
        "testmode.txt", ["time", "v(clk)", "v(bit)", "v(test_en)", "v(test_neg)"])

    # Find the two mode changes on the pins
    enable_rise = measure.crossings(time, enable, supply / 2, rising=True)
    negative_rise = measure.crossings(time, negative, supply / 2, rising=True)
    if enable_rise.size != 1 or negative_rise.size != 1:
        raise measure.MeasurementError("expected one rise of test_en and one of test_neg")

    # Count as the test logic does
    window_pos, window_neg = measure.test_windows(time, clock, bit, [enable_rise[0], negative_rise[0]], supply)
    late = bench.refuse_late_decisions(time, clock, bit, supply, enable_rise[0], label="testmode")
    print(f"count_pos = {int(window_pos.sum())}")
    print(f"count_neg = {int(window_neg.sum())}")

    # Report the run check: longest run of ones at +1/4 and of zeros at -1/4
    print(f"run_pos = {measure.longest_run(window_pos, 1)}")
    print(f"run_neg = {measure.longest_run(window_neg, 0)}")
    print(f"decision_max_ns = {late:.3f}")


if __name__ == "__main__":
    main()
