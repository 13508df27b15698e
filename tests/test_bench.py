"""Late-decision refusal tests"""
import numpy as np
import pytest

from natdsm import bench, loop
from natdsm.measure import MeasurementError

SUPPLY = 1.8
CLOCKS = 12
STEP = 0.05e-9


def record(delays_ns):
    """Clock as the harness drives it and a bit that toggles the given delays after each rising edge"""
    period = loop.PERIOD
    time = np.arange(0.0, (CLOCKS + 1) * period, STEP)

    # Build the clock with 1 ns edges, its first rise at half a period
    rises = period / 2 + np.arange(CLOCKS) * period
    corners = np.sort(np.r_[rises, rises + 1e-9, rises + period / 2, rises + period / 2 + 1e-9])
    clock = np.interp(time, corners, np.tile([0.0, SUPPLY, SUPPLY, 0.0], CLOCKS))

    # Toggle the bit with 0.2 ns edges centred on each delay after the clock's midpoint
    middles = rises + 0.5e-9 + np.asarray(delays_ns) * 1e-9
    levels = np.arange(CLOCKS + 1) % 2 * SUPPLY
    points = np.ravel(np.c_[middles - 0.1e-9, middles + 0.1e-9])
    values = np.ravel(np.c_[levels[:-1], levels[1:]])
    return time, clock, np.interp(time, points, values)


def test_prompt_decisions_pass(capsys):
    time, clock, bit = record([3.0] * CLOCKS)
    late = bench.refuse_late_decisions(time, clock, bit, SUPPLY, 0.0)
    assert late == pytest.approx(3.0, abs=0.05)
    assert "latest decision 3.00" in capsys.readouterr().out


def test_one_late_decision_is_refused():
    delays = [3.0] * CLOCKS
    delays[7] = 60.0
    time, clock, bit = record(delays)
    with pytest.raises(MeasurementError, match="60.0"):
        bench.refuse_late_decisions(time, clock, bit, SUPPLY, 0.0)


def test_limit_is_in_nanoseconds():
    delays = [3.0] * CLOCKS
    delays[5] = 15.0
    time, clock, bit = record(delays)
    assert bench.refuse_late_decisions(time, clock, bit, SUPPLY, 0.0) == pytest.approx(15.0, abs=0.05)
    with pytest.raises(MeasurementError):
        bench.refuse_late_decisions(time, clock, bit, SUPPLY, 0.0, limit_ns=10.0)


def test_late_decision_before_start_is_ignored():
    delays = [3.0] * CLOCKS
    delays[1] = 150.0
    time, clock, bit = record(delays)
    start = 3 * loop.PERIOD
    assert bench.refuse_late_decisions(time, clock, bit, SUPPLY, start) == pytest.approx(3.0, abs=0.05)
    with pytest.raises(MeasurementError):
        bench.refuse_late_decisions(time, clock, bit, SUPPLY, 0.0)


def test_missing_or_garbled_record_fails():
    time, clock, bit = record([3.0] * CLOCKS)
    with pytest.raises(MeasurementError):
        bench.refuse_late_decisions([], [], [], SUPPLY, 0.0)
    with pytest.raises(MeasurementError):
        bench.refuse_late_decisions(time, clock, np.zeros_like(bit), SUPPLY, 0.0)
    with pytest.raises(MeasurementError):
        bench.refuse_late_decisions(time, clock, bit[:-5], SUPPLY, 0.0)
    with pytest.raises(MeasurementError):
        bench.refuse_late_decisions(time[::-1], clock, bit, SUPPLY, 0.0)
    with pytest.raises(MeasurementError):
        bench.refuse_late_decisions(time, np.full_like(clock, np.nan), bit, SUPPLY, 0.0)
