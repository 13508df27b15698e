"""Start-up figures from the startup bench"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import bench, loop, measure  # noqa: E402

TOLERANCE = 0.02
TAIL = 40
WINDOW = 8


def main():
    supply, vref = bench.conditions()
    time, vdd, clock, bit, x1p, x1n, x2p, x2n = bench.read(
        "startup.txt", ["time", "v(vdd)", "v(clk)", "v(bit)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"])
    period = loop.PERIOD

    # Start the clock on the supply at 90%
    ready = measure.crossings(time, vdd, 0.9 * supply, rising=True)
    if ready.size == 0:
        raise measure.MeasurementError("the supply never reaches 90%")
    start = ready[0]

    # Settle each output common mode to its final value
    tail = time >= time[-1] - 10 * period
    cm1 = (x1p + x1n) / 2
    cm2 = (x2p + x2n) / 2
    signals = [(cm, float(np.mean(cm[tail])), TOLERANCE) for cm in (cm1, cm2)]
    cm_settle = measure.settle_time_all(time, signals, start)

    # Find when the bit keeps toggling: every window of eight bits from then on holds both levels
    edges = measure.crossings(time, clock, supply / 2, rising=False)
    edges = edges[edges > start]
    # Print the latest decision for its row instead of refusing the record, because a die with a
    # dead second integrator decides its first clock late at slow_cold and its start-up figures
    # must still be read
    bits = measure.bits_at(time, bit, edges, supply)
    late = bench.latest_decision(time, clock, bit, supply, edges[0] - period / 2, label="startup")
    toggle_settle = max(edges[measure.toggling_from(bits, WINDOW)] - start, 0.0)

    # Compare the end state with VREF and x2's swing with the ideal loop at zero input
    cm_error = max(abs(value - vref) for _, value, _ in signals)
    x2_peak = np.max(np.abs(x2p - x2n)[time >= time[-1] - TAIL * period]) / 2
    clocks = int(round(time[-1] / period))
    _, _, ideal_peak = loop.simulate(loop.sine(clocks, 0.0, 1, seed=1), loop.TAU, loop.TAU, loop.RATIO, 0.0,
                                     loop.CLIP, peak_from=clocks - TAIL)
    print(f"settle_us = {max(cm_settle, toggle_settle) * 1e6:.3f}")
    print(f"cm_error_mv = {cm_error * 1e3:.2f}")
    print(f"x2_swing_ratio = {x2_peak / float(ideal_peak[0]):.3f}")
    print(f"decision_max_ns = {late:.3f}")


if __name__ == "__main__":
    main()
