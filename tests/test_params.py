"""Model parameter script tests"""
import math
import os
import re

import numpy as np
import pytest

from natdsm import loop, params
from natdsm.measure import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VREF = 0.9
SUPPLY = 1.8


# Simulator output

def integrators_log():
    with open(os.path.join(CASES, "params_integrators.log")) as handle:
        return handle.read()


def test_figures_read_from_simulator_output():
    values = params.figures(integrators_log(), ["op_error_mv", "tap_pos_v", "tap_neg_v", "inoise_v"])
    assert values["tap_pos_v"] == pytest.approx(0.224266)
    assert values["tap_neg_v"] == pytest.approx(-0.224266)
    assert values["inoise_v"] == pytest.approx(1.67606e-5)


def test_figures_skip_lines_that_are_not_figures():
    with pytest.raises(MeasurementError, match="no temp"):
        params.figures(integrators_log(), ["temp"])


def test_missing_figure_fails():
    text = integrators_log().replace("inoise_v = 1.67606E-05\n", "")
    with pytest.raises(MeasurementError, match="no inoise_v"):
        params.figures(text, ["tap_pos_v", "inoise_v"])


@pytest.mark.parametrize("value", ["$&total", "nan", "inf", "1.2.3"])
def test_garbled_figure_fails(value):
    text = integrators_log().replace("inoise_v = 1.67606E-05", f"inoise_v = {value}")
    with pytest.raises(MeasurementError, match="inoise_v"):
        params.figures(text, ["inoise_v"])


def test_last_value_of_a_name_counts():
    assert params.figures("gain = 1\ngain = 2\n", ["gain"]) == {"gain": 2.0}


# Comparator delay law

def decisions_of(levels, offset, rise, fall, tau, start_bit=0):
    """Bits and clock-to-bit delays of an ideal comparator, nan where the bit holds"""
    bits, delays = [], []
    previous = start_bit
    for level in levels:
        bit = int(level + offset > 0)
        delay = (rise if bit else fall) + tau * math.log(VREF / abs(level + offset))
        delays.append(delay if bit != previous else np.nan)
        bits.append(bit)
        previous = bit
    return np.array(bits), np.array(delays)


LEVELS = np.array(params.LEVELS_MV) * 1e-3


@pytest.mark.parametrize("offset", [20e-6, -20e-6, 0.0])
def test_delay_law_known_answer(offset):
    bits, delays = decisions_of(LEVELS, offset, 0.77e-9, 0.75e-9, 52e-12)
    law = params.fit_delay_law(LEVELS, bits, delays, VREF)
    assert law["offset"] == pytest.approx(offset, abs=0.2e-6)
    assert law["tau_regen"] == pytest.approx(52e-12, rel=1e-3)
    assert law["delay0_rise"] == pytest.approx(0.77e-9, abs=1e-13)
    assert law["delay0_fall"] == pytest.approx(0.75e-9, abs=1e-13)
    assert law["rms"] < 1e-13


def test_delay_law_with_an_offset_that_stops_a_toggle():
    # At 70 uV the -50 uV decision comes out 1 and the bit holds, so that point has no delay
    bits, delays = decisions_of(LEVELS, 70e-6, 1.3e-9, 1.3e-9, 60e-12)
    assert np.isnan(delays).sum() >= 1
    law = params.fit_delay_law(LEVELS, bits, delays, VREF)
    assert law["offset"] == pytest.approx(70e-6, abs=0.5e-6)
    assert law["tau_regen"] == pytest.approx(60e-12, rel=1e-3)


def test_delay_law_tolerates_timing_noise():
    bits, delays = decisions_of(LEVELS, 10e-6, 0.8e-9, 0.8e-9, 50e-12)
    noisy = delays + np.random.default_rng(4).normal(0, 1e-12, delays.size)
    law = params.fit_delay_law(LEVELS, bits, noisy, VREF)
    assert law["tau_regen"] == pytest.approx(50e-12, rel=0.05)
    assert law["offset"] == pytest.approx(10e-6, abs=5e-6)


def test_delay_law_rejects_contradicting_decisions():
    bits, delays = decisions_of(LEVELS, 0.0, 0.8e-9, 0.8e-9, 50e-12)
    bits[0], bits[1] = 0, 1
    with pytest.raises(MeasurementError, match="no single offset"):
        params.fit_delay_law(LEVELS, bits, delays, VREF)


def test_delay_law_rejects_one_sign():
    bits, delays = decisions_of(LEVELS, 0.0, 0.8e-9, 0.8e-9, 50e-12)
    with pytest.raises(MeasurementError, match="one sign"):
        params.fit_delay_law(LEVELS, np.ones_like(bits), delays, VREF)


def test_delay_law_rejects_too_few_delays():
    bits, delays = decisions_of(LEVELS, 0.0, 0.8e-9, 0.8e-9, 50e-12)
    delays[3:] = np.nan
    with pytest.raises(MeasurementError, match="too few"):
        params.fit_delay_law(LEVELS, bits, delays, VREF)


def test_delay_law_rejects_a_delay_that_falls_with_overdrive():
    bits, delays = decisions_of(LEVELS, 0.0, 0.8e-9, 0.8e-9, -50e-12)
    with pytest.raises(MeasurementError, match="not positive"):
        params.fit_delay_law(LEVELS, bits, delays, VREF)


# Comparator and DAC waveforms

def comparator_record(bits, delays_ns, dac_delay_ns=0.2, ron_high=700.0, ron_low=600.0, rdac=200e3, step=0.02e-9,
                      dac_fall_ns=None):
    """Clock, bit and DAC outputs of a comparator whose bit toggles after the given delays"""
    period = loop.PERIOD
    count = len(bits)
    time = np.arange(0.0, params.FIRST_EDGE + count * period, step)
    rises = params.FIRST_EDGE - 0.5e-9 + np.arange(count) * period
    corners = np.sort(np.r_[rises, rises + 1e-9, rises + period / 2, rises + period / 2 + 1e-9])
    clock = np.interp(time, corners, np.tile([0.0, SUPPLY, SUPPLY, 0.0], count))

    # Step the bit through its midpoint at each toggle, with 0.1 ns edges
    levels = [0] + list(bits)
    points, values = [0.0], [0.0]
    for index, delay in enumerate(delays_ns):
        if levels[index + 1] != levels[index]:
            middle = rises[index] + 0.5e-9 + delay * 1e-9
            points += [middle - 0.05e-9, middle + 0.05e-9]
            values += [levels[index] * SUPPLY, levels[index + 1] * SUPPLY]
    points.append(time[-1])
    values.append(levels[-1] * SUPPLY)
    bit = np.interp(time, points, values)

    # The DAC follows dac_delay_ns after a rising bit and dac_fall_ns after a falling one: dacp low
    # while the bit is high
    fall_ns = dac_delay_ns if dac_fall_ns is None else dac_fall_ns
    after_rise = np.interp(time - dac_delay_ns * 1e-9, time, bit) / SUPPLY
    after_fall = np.interp(time - fall_ns * 1e-9, time, bit) / SUPPLY
    shifted = np.minimum(after_rise, after_fall) if fall_ns < dac_delay_ns else np.maximum(after_rise, after_fall)
    low = VREF / 2 * ron_low / (ron_low + rdac)
    high = VREF - VREF / 2 * ron_high / (ron_high + rdac)
    dacp = high + (low - high) * shifted
    dacn = low + (high - low) * shifted
    currentp = (dacp - VREF / 2) / rdac
    currentn = (dacn - VREF / 2) / rdac
    return time, clock, bit, dacp, dacn, currentp, currentn, rises + 0.5e-9


def test_decisions_known_delays():
    bits = [1, 0, 0, 1, 1, 0]
    delays_ns = [1.0, 1.2, 9.9, 0.9, 9.9, 1.5]
    time, clock, bit, *_ = comparator_record(bits, delays_ns)
    found, delays = params.decisions(time, clock, bit, SUPPLY, len(bits))
    assert list(found) == bits
    assert np.isnan(delays[[2, 4]]).all()
    assert delays[[0, 1, 3, 5]] * 1e9 == pytest.approx([1.0, 1.2, 0.9, 1.5], abs=0.01)


def test_decisions_need_every_edge():
    time, clock, bit, *_ = comparator_record([1, 0, 1], [1.0, 1.0, 1.0])
    with pytest.raises(MeasurementError, match="3 of 4"):
        params.decisions(time, clock, bit, SUPPLY, 4)


@pytest.mark.parametrize("rise_ns, fall_ns", [(0.3, 0.3), (0.3, 0.5), (0.5, 0.2)])
def test_dac_known_resistances_and_delays(rise_ns, fall_ns):
    time, clock, bit, dacp, dacn, currentp, currentn, edges = comparator_record(
        [1, 0, 1, 1, 0], [1.0, 1.0, 1.0, 9.9, 1.0], dac_delay_ns=rise_ns, dac_fall_ns=fall_ns)
    high, low, rise, fall = params.dac_figures(time, bit, dacp, dacn, currentp, currentn, edges, SUPPLY, VREF)
    assert high == pytest.approx(700.0, rel=1e-3)
    assert low == pytest.approx(600.0, rel=1e-3)
    assert rise == pytest.approx(rise_ns * 1e-9, abs=0.02e-9)
    assert fall == pytest.approx(fall_ns * 1e-9, abs=0.02e-9)


def test_dac_needs_both_edges():
    time, clock, bit, dacp, dacn, currentp, currentn, edges = comparator_record([1, 1, 1], [1.0, 9.9, 9.9])
    with pytest.raises(MeasurementError, match="both rise and fall"):
        params.dac_figures(time, bit, dacp, dacn, currentp, currentn, edges, SUPPLY, VREF)


def test_dac_swapped_outputs_fail():
    time, clock, bit, dacp, dacn, currentp, currentn, edges = comparator_record([1, 0, 1], [1.0, 1.0, 1.0])
    with pytest.raises(MeasurementError):
        params.dac_figures(time, bit, dacn, dacp, currentn, currentp, edges, SUPPLY, VREF)


def test_levels_reach_the_comparator_before_each_edge():
    text = params.level_source([10, -3, 0.05])
    numbers = np.array(text.split(), dtype=float).reshape(-1, 2)
    edges = params.FIRST_EDGE + np.arange(3) * loop.PERIOD
    assert np.interp(edges, numbers[:, 0], numbers[:, 1]) == pytest.approx([5e-3, -1.5e-3, 25e-6])


# AC readings

FREQUENCY = np.array([1e3, 1e4, 1e5, 1e6])
S = 2j * np.pi * FREQUENCY


def test_integration_time_known_answer():
    tau, crossover = 1.2e-6, 2 * np.pi * 10e6
    output = -1 / (S * tau * (1 + S / crossover) + 0.01)
    assert params.integration_time(FREQUENCY, np.ones(4), output, 1e5) == pytest.approx(tau, rel=1e-3)


def test_integration_time_rejects_a_non_inverting_path():
    with pytest.raises(MeasurementError, match="inverting"):
        params.integration_time(FREQUENCY, np.ones(4), 1 / (S * 1.2e-6), 1e5)


def test_integration_time_needs_its_frequency():
    with pytest.raises(MeasurementError, match="no point"):
        params.integration_time(FREQUENCY[:2], np.ones(2), -1 / (S[:2] * 1e-6), 1e5)


@pytest.mark.parametrize("delay", [5e-9, 19e-9])
def test_integration_lag_known_answer(delay):
    # A pure delay behind an inverting integrator reads as itself
    output = -np.exp(-S * delay) / (S * 1.2e-6)
    assert params.integration_lag(FREQUENCY, np.ones(4), output, 1e6) == pytest.approx(delay, rel=1e-9)


def test_integration_lag_rejects_a_lead():
    output = -np.exp(S * 5e-9) / (S * 1.2e-6)
    with pytest.raises(MeasurementError, match="lag"):
        params.integration_lag(FREQUENCY, np.ones(4), output, 1e6)


def test_port_resistance_known_answer():
    current = 1e-6 * np.ones(4)
    voltage = 2 * 200e3 * current / 2 + 1j * 0.01
    assert params.port_resistance(FREQUENCY, voltage, current, 1e3) == pytest.approx(200e3)
    with pytest.raises(MeasurementError, match="not positive"):
        params.port_resistance(FREQUENCY, -voltage, current, 1e3)


@pytest.mark.parametrize("weight", [-0.46, 0.54])
def test_summer_weight_and_pole(weight):
    tau = 5e-9
    output = weight / (1 + S * tau)
    found, pole = params.weight_and_pole(FREQUENCY, output, np.ones(4), 1e3, 1e6)
    assert found == pytest.approx(weight, rel=1e-4)
    assert pole == pytest.approx(tau, rel=1e-3)


def test_summer_that_leads_fails():
    with pytest.raises(MeasurementError):
        params.weight_and_pole(FREQUENCY, 0.5 * (1 + S * 5e-9), np.ones(4), 1e3, 1e6)


def test_tap_source_is_half_the_differential_resistance():
    assert params.tap_source(FREQUENCY, 4000.0 + 1j * np.ones(4), 1e3) == pytest.approx(2000.0)
    with pytest.raises(MeasurementError):
        params.tap_source(FREQUENCY, -4000.0 * np.ones(4), 1e3)


# Parameter file

def full_set():
    return {name: float(index + 1) for index, name in enumerate(params.NAMES)}


def test_parameter_file_round_trip(tmp_path):
    values = full_set()
    values["summer_x1_weight"] = -0.46
    values["cmp_offset_v"] = -5.8e-7
    path = tmp_path / "params.txt"
    path.write_text(params.format_parameters(values, ["corner tt"]))
    assert path.read_text().startswith("# corner tt\n")
    assert params.read_parameters(path) == pytest.approx(values)


def test_missing_value_fails():
    values = full_set()
    del values["tau2_s"]
    with pytest.raises(MeasurementError, match="tau2_s"):
        params.format_parameters(values)


def test_value_that_is_not_finite_fails():
    values = full_set()
    values["gain1"] = float("nan")
    with pytest.raises(MeasurementError, match="gain1"):
        params.format_parameters(values)


def test_parameter_file_missing_a_name_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(params.format_parameters(full_set()).replace("noise_density_v_rthz", "# noise"))
    with pytest.raises(MeasurementError, match="noise_density_v_rthz"):
        params.read_parameters(path)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(params.format_parameters(full_set()).replace("gain1 = 8", "gain1 = eight"))
    with pytest.raises(MeasurementError, match="name = number"):
        params.read_parameters(path)


# Decks

def test_decks_reach_integrator1_only_through_ports_and_labelled_nets():
    texts = params.decks("/corner/header.spice", "/corner/cells.spice")
    assert list(texts) == ["loop1", "loop2", "comparator", "integrators"]
    for name in ("loop1", "integrators"):
        inner = set(re.findall(r"xdut\.(\w+)", texts[name]))
        assert inner == {"vgp", "vgn"}, name
        assert "@m.xdut" not in texts[name] and "@r.xdut" not in texts[name]
    for text in texts.values():
        assert ".include /corner/header.spice" in text and ".include /corner/cells.spice" in text
        assert "set num_threads=1" in text


@pytest.mark.parametrize("cell", ["integrator1", "integrator2"])
def test_cell_view(tmp_path, cell):
    path = tmp_path / "cells.spice"
    path.write_text(f"* The cells\n* {cell}, extracted by Magic\n.subckt {cell} a b\n.ends\n")
    assert params.view(path, cell) == "extracted layout"
    path.write_text(f"* The cells\n* {cell}, extracted by the project\n* {cell}\n.subckt {cell} a b\n.ends\n")
    assert params.view(path, cell) == "extracted layout"
    path.write_text(f"* The cells\n* {cell}\n.subckt {cell} a b\n.ends\n")
    assert params.view(path, cell) == "schematic"
    path.write_text("* The cells\n.subckt summer a b\n.ends\n")
    with pytest.raises(MeasurementError, match=f"no {cell}"):
        params.view(path, cell)
