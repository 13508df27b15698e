"""Test-logic helpers: runs, pass and the run files"""
import os
import sys

import numpy as np
import pytest

from natdsm import testlogic
from natdsm.measure import MeasurementError

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402


def test_majority_runs_counts_each_run_once():
    bits = [1, 1, 1, 1, 0, 1, 1, 0, 1, 1, 1, 0]
    assert testlogic.majority_runs(bits, 1) == 2
    assert testlogic.majority_runs(bits, 0) == 0
    assert testlogic.majority_runs([0, 0, 0, 1, 0, 0, 0, 0], 0) == 2
    assert testlogic.majority_runs(bits, 1, length=4) == 1


def test_majority_runs_refuses_bad_input():
    with pytest.raises(MeasurementError):
        testlogic.majority_runs([1, 2, 1], 1)
    with pytest.raises(MeasurementError):
        testlogic.majority_runs([1, 0, 1], 2)


def test_expected_pass_windows_and_runs():
    assert testlogic.expected_pass(154, 1, 0) == 1
    assert testlogic.expected_pass(153, 5, 0) == 0
    assert testlogic.expected_pass(167, 5, 0) == 0
    assert testlogic.expected_pass(102, 1, 1) == 1
    assert testlogic.expected_pass(160, 1, 1) == 0
    assert testlogic.expected_pass(160, 0, 0) == 0


def test_scripted_span_has_the_count_and_runs_asked_for():
    for negative, count in ((0, 154), (0, 166), (1, 90), (1, 102)):
        span, runs = logic.scripted_span(count, negative, True)
        assert span.size == testlogic.WAIT + testlogic.LENGTH - 1
        assert span[-testlogic.LENGTH:].sum() == count
        assert runs >= 1
        span, runs = logic.scripted_span(count, negative, False)
        assert span[-testlogic.LENGTH:].sum() == count
        assert runs == 0


def test_read_output_refuses_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("clock bit count done pass x1 x2\n0 1 0 0 0 0.1 0.2\n1 0 1 0 0 0.1 0.2\n")
    columns = testlogic.read_output(str(good))
    assert list(columns["bit"]) == [1, 0]
    for name, text in (("short.txt", "clock bit count done pass x1 x2\n0 1 0 0 0 0.1\n"),
                       ("header.txt", "clock bit count\n0 1 0\n"),
                       ("skip.txt", "clock bit count done pass x1 x2\n0 1 0 0 0 0 0\n2 1 0 0 0 0 0\n"),
                       ("empty.txt", "")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(MeasurementError):
            testlogic.read_output(str(path))


def test_results_finds_each_polarity():
    clocks = 700
    done = np.zeros(clocks, dtype=int)
    done[329:360] = 1
    done[640:] = 1
    bits = np.tile([1, 1, 0, 1, 0, 1, 1, 0], clocks // 8 + 1)[:clocks]
    columns = {"clock": np.arange(clocks), "bit": bits, "count": np.full(clocks, 160), "done": done,
               "pass": done.copy()}
    found = testlogic.results(columns)
    assert [result["end"] for result in found] == [329, 640]
    assert found[0]["bits_count"] == 160
    assert found[0]["bits"].size == testlogic.WAIT + testlogic.LENGTH - 1
