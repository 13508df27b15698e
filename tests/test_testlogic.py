"""Test-logic helpers: runs, verdicts, the event reference and the run files"""
import os
import sys

import numpy as np
import pytest

from natdsm import testlogic
from natdsm.measure import MeasurementError

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

CLOCKS = 700
ENTRY = 10
START = ENTRY + 2
DONE = START + 287


def pins(clocks=CLOCKS, enable_at=ENTRY, negative=0):
    reset = testlogic.power_up_reset(clocks)
    enable = (np.arange(clocks) >= enable_at).astype(int)
    return reset, enable, np.full(clocks, negative)


def pattern(text, clocks=CLOCKS):
    return np.array([int(value) for value in text * (clocks // len(text) + 1)][:clocks])


def rises(done):
    return list(np.nonzero((done[1:] == 1) & (done[:-1] != 1))[0] + 1)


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


def test_expected_pass_is_the_window_alone():
    assert testlogic.expected_pass(154, 0) == 1
    assert testlogic.expected_pass(153, 0) == 0
    assert testlogic.expected_pass(166, 0) == 1
    assert testlogic.expected_pass(167, 0) == 0
    assert testlogic.expected_pass(90, 1) == 1
    assert testlogic.expected_pass(102, 1) == 1
    assert testlogic.expected_pass(103, 1) == 0
    assert testlogic.expected_pass(160, 1) == 0
    assert testlogic.expected_pass(96, 0) == 0
    assert testlogic.expected_shaped(1) == 1
    assert testlogic.expected_shaped(0) == 0


def test_reference_counts_one_polarity_from_entry():
    reset, enable, negative = pins()
    bits = pattern("11101100")
    expected = testlogic.reference(reset, enable, negative, bits)
    assert rises(expected["done"]) == [DONE]
    assert expected["count"][DONE] == bits[START + 32:DONE + 1].sum() == 160
    assert expected["pass"][DONE] == 1 and expected["shaped"][DONE] == 1
    assert expected["pass"][DONE - 1] == 0 and expected["done"][DONE - 1] == 0
    assert expected["count"][START + 31] == 0
    assert expected["count"][START + 32] == bits[START + 32]
    assert expected["count"][DONE + 50] == 160 and expected["done"][DONE + 50] == 1


def test_reference_judges_each_polarity_with_its_own_window_and_majority():
    reset, enable, negative = pins(negative=1)
    expected = testlogic.reference(reset, enable, negative, pattern("00010011"))
    assert (expected["count"][DONE], expected["pass"][DONE], expected["shaped"][DONE]) == (96, 1, 1)

    # 160 ones at test_neg = 1 fail the window, and their zeros make no run of three
    expected = testlogic.reference(reset, enable, negative, pattern("11101100"))
    assert (expected["count"][DONE], expected["pass"][DONE], expected["shaped"][DONE]) == (160, 0, 0)


@pytest.mark.parametrize("count, passed", [(153, 0), (154, 1), (166, 1), (167, 0)])
def test_reference_window_edges(count, passed):
    reset, enable, negative = pins()
    bits = np.zeros(CLOCKS, dtype=int)
    bits[START + 32:START + 32 + count] = 1
    expected = testlogic.reference(reset, enable, negative, bits)
    assert expected["count"][DONE] == count
    assert expected["pass"][DONE] == passed


@pytest.mark.parametrize("first, shaped", [(-1, 0), (0, 0), (1, 1), (285, 1), (286, 0)])
def test_reference_runs_only_inside_the_judged_span(first, shaped):
    reset, enable, negative = pins()
    bits = pattern("01")
    bits[START + first:START + first + 3] = 1
    bits[START + first - 1] = 0
    bits[START + first + 3] = 0
    expected = testlogic.reference(reset, enable, negative, bits)
    assert expected["shaped"][DONE] == shaped


def test_reference_restarts_on_a_polarity_change_and_clears_on_test_en_low():
    reset, enable, negative = pins()
    negative[100:] = 1
    expected = testlogic.reference(reset, enable, negative, pattern("11101100"))
    assert rises(expected["done"]) == [102 + 287]
    assert expected["count"][102] == 0

    reset, enable, negative = pins()
    negative[DONE - 2:] = 1
    expected = testlogic.reference(reset, enable, negative, pattern("11101100"))
    assert rises(expected["done"]) == [DONE + 287]
    assert expected["done"][DONE] == 0

    reset, enable, negative = pins()
    enable[200] = 0
    expected = testlogic.reference(reset, enable, negative, pattern("11101100"))
    assert expected["count"][202] == 0 and expected["count"][201] > 0
    assert rises(expected["done"]) == [203 + 287]


def test_reference_rst_n_clears_at_once_and_leaves_unknown_before_it():
    reset, enable, negative = pins(enable_at=0)
    reset[:] = 1
    reset[5] = 0
    reset[150] = 0
    expected = testlogic.reference(reset, enable, negative, pattern("11101100"))
    assert np.all(expected["done"][:5] == -1)
    assert expected["count"][150] == 0 and expected["count"][149] > 0
    assert rises(expected["done"]) == [153 + 287]


def test_reference_refuses_bad_input():
    reset, enable, negative = pins()
    with pytest.raises(MeasurementError):
        testlogic.reference(reset, enable, negative, np.full(CLOCKS, 2))
    with pytest.raises(MeasurementError):
        testlogic.reference(reset[:-1], enable, negative, pattern("01"))


def test_mismatches_name_each_clock_and_output():
    reset, enable, negative = pins()
    bits = pattern("11101100")
    expected = testlogic.reference(reset, enable, negative, bits)
    columns = {"clock": np.arange(CLOCKS), "bit": bits, **{name: values.copy() for name, values in expected.items()}}
    assert testlogic.mismatches(columns, expected) == []
    columns["pass"][DONE] = 0
    columns["done"][DONE + 1] = 0
    found = testlogic.mismatches(columns, expected)
    assert [clock for clock, text in found] == [DONE, DONE + 1]
    assert "pass 0, expected 1" in found[0][1]


def test_judged_bits_have_the_count_and_runs_asked_for():
    for negative, count in ((0, 154), (0, 166), (1, 90), (1, 102)):
        for planted, runs in (([(1, 3)], 1), ([(30, 4)], 1), ([(285, 3)], 1), ([], 0), ([(286, 2)], 0)):
            span = logic.judged_bits(count, negative, planted)
            assert span.size == testlogic.WAIT + testlogic.LENGTH - 1
            assert span[-testlogic.LENGTH:].sum() == count
            assert testlogic.majority_runs(span, 1 - negative) == runs
            for first, length in planted:
                assert np.all(span[first - 1:first - 1 + length] == 1 - negative)


def test_write_stimulus_holds_rst_n_low_through_power_up(tmp_path):
    path = tmp_path / "stimulus.txt"
    testlogic.write_stimulus(str(path), [0] * 6, [1] * 6)
    lines = path.read_text().splitlines()
    assert [line.split()[0] for line in lines] == ["0", "0", "0", "0", "1", "1"]
    assert lines[0].split()[2] == "1" and lines[0].split()[4] == "-1"
    with pytest.raises(MeasurementError):
        testlogic.write_stimulus(str(path), [0] * 6, [1] * 5)


def test_read_output_refuses_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("clock bit count done pass shaped x1 x2\n0 1 0 0 0 0 0.1 0.2\n1 0 1 0 0 1 0.1 0.2\n")
    columns = testlogic.read_output(str(good))
    assert list(columns["bit"]) == [1, 0]
    assert list(columns["shaped"]) == [0, 1]
    for name, text in (("short.txt", "clock bit count done pass shaped x1 x2\n0 1 0 0 0 0 0.1\n"),
                       ("header.txt", "clock bit count done pass x1 x2\n0 1 0 0 0 0 0\n"),
                       ("skip.txt", "clock bit count done pass shaped\n0 1 0 0 0 0\n2 1 0 0 0 0\n"),
                       ("text.txt", "clock bit count done pass shaped\n0 1 x 0 0 0\n"),
                       ("empty.txt", "")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(MeasurementError):
            testlogic.read_output(str(path))


def test_icarus_columns_read_unknown_outputs(tmp_path):
    path = tmp_path / "icarus.out"
    path.write_text("clock bit count done pass shaped\n0 0 xxxxxxxxx x x x\n1 1 000000000 0 0 0\n"
                    "2 1 000000011 1 0 z\n")
    columns, unknown = logic.icarus_columns(str(path))
    assert list(columns["count"]) == [-1, 0, 3]
    assert [len(flags) for flags in unknown] == [12, 0, 1]
    path.write_text("clock bit count done pass shaped\n0 0 0000000 0 0 0\n")
    with pytest.raises(MeasurementError):
        logic.icarus_columns(str(path))


def test_results_finds_each_polarity():
    clocks = 700
    done = np.zeros(clocks, dtype=int)
    done[329:360] = 1
    done[640:] = 1
    bits = np.tile([1, 1, 0, 1, 0, 1, 1, 0], clocks // 8 + 1)[:clocks]
    columns = {"clock": np.arange(clocks), "bit": bits, "count": np.full(clocks, 160), "done": done,
               "pass": done.copy(), "shaped": np.zeros(clocks, dtype=int)}
    found = testlogic.results(columns)
    assert [result["end"] for result in found] == [329, 640]
    assert found[0]["bits_count"] == 160
    assert found[0]["shaped"] == 0
    assert found[0]["bits"].size == testlogic.WAIT + testlogic.LENGTH - 1
