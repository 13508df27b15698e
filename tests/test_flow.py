"""Flow report reader: slacks refused unless every register is timed"""
import importlib.util
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def report(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def replaced(text, name, value):
    """The report with one figure's line set to value"""
    changed, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.MULTILINE)
    assert count == 1
    return changed


def test_good_report_gives_its_slacks():
    setup, hold = flow.read_timing(report("flow_sta_good.log"), "slow")
    assert setup == pytest.approx(4.3401, abs=1e-4)
    assert hold == pytest.approx(0.6180, abs=1e-4)


def test_virtual_clock_is_refused():
    # Made with the clock's port left out of create_clock, as a renamed port leaves it
    with pytest.raises(flow.FlowError, match="reaches 0 of 35 registers"):
        flow.read_timing(report("flow_sta_virtual_clock.log"), "slow")


@pytest.mark.parametrize("name, value", [
    ("setup_slack_ns", "1.0000000433293989e+39"),
    ("hold_slack_ns", "inf"),
    ("setup_slack_ns", "nan"),
    ("hold_slack_ns", "100.5"),
    ("setup_slack_ns", "-100.5"),
])
def test_slack_beyond_a_period_is_refused(name, value):
    with pytest.raises(flow.FlowError, match="beyond the 100 ns period"):
        flow.read_timing(replaced(report("flow_sta_good.log"), name, value), "fast")


def test_unclocked_register_is_refused():
    text = replaced(report("flow_sta_good.log"), "clocked_registers", "34")
    with pytest.raises(flow.FlowError, match="reaches 34 of 35"):
        flow.read_timing(text, "slow")


def test_check_setup_warning_is_refused():
    text = report("flow_sta_good.log").replace("setup_slack_ns", "Warning: There are 2 unconstrained endpoints.\n"
                                               "setup_slack_ns", 1)
    with pytest.raises(flow.FlowError, match="unconstrained endpoints"):
        flow.read_timing(text, "slow")


def test_second_clock_is_refused():
    with pytest.raises(flow.FlowError, match="2 clocks"):
        flow.read_timing(replaced(report("flow_sta_good.log"), "clocks", "2"), "slow")


def test_missing_repeated_or_garbled_line_is_refused():
    good = report("flow_sta_good.log")
    with pytest.raises(flow.FlowError, match="0 lines of hold_slack_ns"):
        flow.read_timing(re.sub(r"^hold_slack_ns = .*\n", "", good, flags=re.MULTILINE), "slow")
    with pytest.raises(flow.FlowError, match="2 lines of registers"):
        flow.read_timing(good + "registers = 35\n", "slow")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.read_timing(replaced(good, "period_ns", "ten"), "slow")
    with pytest.raises(flow.FlowError):
        flow.read_timing("", "slow")
