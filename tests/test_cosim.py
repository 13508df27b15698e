"""Test logic in ngspice through d_cosim, on a scripted bit pattern whose counts are known"""
import re
import subprocess

import pytest

from natdsm import cosim
from natdsm.measure import MeasurementError

PERIOD = 390.625e-9
RELEASE = 1e-6
ENABLE = 2e-6
CLOCKS = 300

# 5 ones in 8 with a run of three ones, then 3 in 8 with a run of three zeros: 160 and 96 of 256
PATTERN_POS = "11101100"
PATTERN_NEG = "00010011"


def bit_source(total_clocks, change_clock, supply):
    """PWL bit that changes 5 ns after each rising clock edge, as the comparator's does"""
    points = ["0 0"]
    for clock in range(total_clocks):
        pattern = PATTERN_POS if clock < change_clock else PATTERN_NEG
        level = supply if pattern[clock % 8] == "1" else 0.0
        edge = (clock + 0.5) * PERIOD + 5e-9
        points.append(f"{edge:.6e} {points[-1].split()[1]} {edge + 1e-9:.6e} {level:g}")
    return "Vbit bit 0 pwl(" + " ".join(points) + ")"


def deck(library, supply=1.8):
    negative = ENABLE + CLOCKS * PERIOD
    first_done = ENABLE + 292 * PERIOD
    second_done = negative + 292 * PERIOD
    stop = second_done + 2 * PERIOD
    total = int(stop / PERIOD) + 1
    change_clock = int(negative / PERIOD) + 2
    return f"""Test logic through d_cosim on a scripted bit pattern
.param vdd={supply}
.param period={PERIOD}
Vclock clock 0 pulse(0 {{vdd}} {{period/2}} 1n 1n {{period/2-1n}} {{period}})
Rclock clock clk 50
Vrst rst_n 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 1e-9:.6e} {{vdd}})
Ven test_en 0 pwl(0 0 {ENABLE:.6e} 0 {ENABLE + 1e-9:.6e} {{vdd}})
Vneg test_neg 0 pwl(0 0 {negative:.6e} 0 {negative + 1e-9:.6e} {{vdd}})
{bit_source(total, change_clock, supply)}
{cosim.fragment(library)}
.control
set num_threads=1
tran 2n {stop:.6e}
meas tran done_before find v(done) at={first_done - 4 * PERIOD:.6e}
meas tran count_pos find v(count) at={first_done:.6e}
meas tran done_pos find v(done) at={first_done:.6e}
meas tran pass_pos find v(pass) at={first_done:.6e}
meas tran shaped_pos find v(shaped) at={first_done:.6e}
meas tran done_cleared find v(done) at={negative + 4 * PERIOD:.6e}
meas tran count_neg find v(count) at={second_done:.6e}
meas tran done_neg find v(done) at={second_done:.6e}
meas tran pass_neg find v(pass) at={second_done:.6e}
meas tran shaped_neg find v(shaped) at={second_done:.6e}
.endc
.end
"""


def figures(output, names):
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
        if not match:
            raise MeasurementError(f"no {name} in the ngspice output")
        values[name] = float(match.group(1))
    return values


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return cosim.build(tmp_path_factory.mktemp("cosim"))


def test_counts_and_flags_through_d_cosim(library, tmp_path):
    path = tmp_path / "cosim.sp"
    path.write_text(deck(library))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    cosim.check_log(output)
    values = figures(output, ["done_before", "count_pos", "done_pos", "pass_pos", "shaped_pos", "done_cleared",
                              "count_neg", "done_neg", "pass_neg", "shaped_neg"])
    assert values["done_before"] == pytest.approx(0, abs=0.1)
    assert values["count_pos"] == pytest.approx(160, abs=0.01)
    assert values["done_pos"] == pytest.approx(1.8, abs=0.1)
    assert values["pass_pos"] == pytest.approx(1.8, abs=0.1)
    assert values["shaped_pos"] == pytest.approx(1.8, abs=0.1)
    assert values["done_cleared"] == pytest.approx(0, abs=0.1)
    assert values["count_neg"] == pytest.approx(96, abs=0.01)
    assert values["done_neg"] == pytest.approx(1.8, abs=0.1)
    assert values["pass_neg"] == pytest.approx(1.8, abs=0.1)
    assert values["shaped_neg"] == pytest.approx(1.8, abs=0.1)


def test_fragment_refuses_a_relative_or_missing_library(tmp_path):
    with pytest.raises(MeasurementError):
        cosim.fragment("testcount_cosim.so")
    with pytest.raises(MeasurementError):
        cosim.fragment(str(tmp_path / "missing.so"))


def test_log_check_catches_a_failed_load():
    with pytest.raises(MeasurementError):
        cosim.check_log("d_cosim: Cannot open library /x/testcount_cosim.so")
