"""Measurement code tests"""
import numpy as np
import pytest

from natdsm import loop, measure, wave
from natdsm.measure import MeasurementError


# Ones count

def test_ones_count_window():
    bits = np.r_[np.ones(32), np.tile([1, 1, 0, 1], 64), np.zeros(8)]
    assert measure.ones_count(bits, 32) == 192
    assert measure.ones_count(bits, 0, 32) == 32


def test_ones_count_rejects_bad_input():
    with pytest.raises(MeasurementError):
        measure.ones_count(np.ones(100), 0)
    with pytest.raises(MeasurementError):
        measure.ones_count([0, 1, 2] * 100, 0)
    with pytest.raises(MeasurementError):
        measure.ones_count([], 0)


# Offset through sinc²

def first_order(dc, clocks, full_scale=0.9):
    """Bits of an ideal first-order modulator with a DC input"""
    state, bits = 0.0, []
    for _ in range(clocks):
        bit = state >= 0
        bits.append(int(bit))
        state += dc - (full_scale if bit else -full_scale)
    return np.array(bits)


@pytest.mark.parametrize("dc_mv", [12.0, -7.0, 0.5])
def test_offset_known_input(dc_mv):
    bits = first_order(dc_mv * 1e-3, 640)
    assert measure.offset_mv(bits, 160) == pytest.approx(dc_mv, abs=0.6)


def test_offset_rejects_short_record():
    with pytest.raises(MeasurementError):
        measure.offset_mv(np.ones(100), 160)


# SQNDR and tone gain

def test_sqndr_known_noise():
    n, signal_bin, band = 65536, 41, 256
    rng = np.random.default_rng(3)
    amplitude, sigma = 0.5, 0.01
    record = amplitude * np.sin(2 * np.pi * signal_bin * np.arange(n) / n) + sigma * rng.standard_normal(n)
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * (band - 4) / n))
    assert measure.sqndr_db_levels([record], signal_bin, band) == pytest.approx(expected, abs=0.5)


def test_sqndr_averages_noise_power():
    n, signal_bin, band = 8192, 11, 64
    rng = np.random.default_rng(5)
    sine = 0.5 * np.sin(2 * np.pi * signal_bin * np.arange(n) / n)
    quiet = sine + 0.001 * rng.standard_normal(n)
    loud = sine + 0.01 * rng.standard_normal(n)
    both = measure.sqndr_db_levels([quiet, loud], signal_bin, band)
    assert measure.sqndr_db_levels([loud], signal_bin, band) < both < measure.sqndr_db_levels([quiet], signal_bin, band)
    assert both == pytest.approx(measure.sqndr_db_levels([loud], signal_bin, band) + 10 * np.log10(2 / 1.01), abs=0.5)


@pytest.fixture(scope="module")
def ideal_loops():
    """-6 dBFS sine in bin 28 of 65,536 clocks through the ideal CT loop and pydsm's MOD2"""
    from pydsm import delsig as pydsm
    n, skip, signal_bin = 65536, 512, 28
    u = loop.sine(n + skip, 0.45, signal_bin * (n + skip) / n, seed=1)
    print(f"ideal loops: {n + skip} clocks through the CT model and pydsm", flush=True)
    bits, _, _ = loop.simulate(u, 1.2e-6, 1.2e-6, 1.5 * loop.PERIOD / 1.2e-6, 0.0, 10.0)
    v, _, _, _ = pydsm.simulateDSM(u / loop.FULL_SCALE, (np.array([1.0, 1.0]), np.array([0.0, 0.0]), 1.0))
    reference = (np.asarray(v).ravel() > 0).astype(int)
    return bits[0][skip:], reference[skip:], signal_bin


def test_sqndr_ideal_loop_matches_pydsm(ideal_loops):
    ct_bits, dt_bits, signal_bin = ideal_loops
    band = measure.band_bin(ct_bits.size)
    ct = measure.sqndr_db(ct_bits, signal_bin, band)
    dt = measure.sqndr_db(dt_bits, signal_bin, band)
    assert ct == pytest.approx(dt, abs=2.5)


def test_sqndr_ideal_loop_in_10khz_band(ideal_loops):
    # Compare with half the band (OSR 256), which reads near 99 dB
    for bits in ideal_loops[:2]:
        sqnr = measure.sqndr_db(bits, ideal_loops[2], measure.band_bin(bits.size))
        assert 81 < sqnr < 88
        assert measure.sqndr_db(bits, ideal_loops[2], measure.band_bin(bits.size, osr=256)) > sqnr + 8


def test_band_bin_from_record_length():
    assert measure.band_bin(16384) == 64
    assert measure.band_bin(5120) == 20
    assert measure.band_bin(65536) == 256
    assert measure.band_bin(16384, osr=256) == 32
    with pytest.raises(MeasurementError):
        measure.band_bin(5000)
    with pytest.raises(MeasurementError):
        measure.band_bin(0)


def test_tone_gain_of_ideal_loop():
    n, skip, signal_bin = 4096, 256, 16
    u = loop.sine(n + skip, 0.45, signal_bin * (n + skip) / n, seed=2)
    bits, _, _ = loop.simulate(u, 1.2e-6, 1.2e-6, 1.0, 0.0, 10.0)
    assert measure.tone_gain_db(bits[0][skip:], signal_bin, 0.45) == pytest.approx(0.0, abs=0.05)
    assert measure.tone_gain_db(bits[0][skip:], signal_bin, 0.9) == pytest.approx(-6.02, abs=0.05)


def test_tone_amplitude_known():
    n = 2048
    record = 0.3 * np.sin(2 * np.pi * 9 * np.arange(n) / n + 0.4)
    assert measure.tone_amplitude(record, 9) == pytest.approx(0.3, rel=1e-3)


def test_sqndr_rejects_garbled():
    with pytest.raises(MeasurementError):
        measure.sqndr_db(np.r_[np.ones(4000), [0.5]], 5, 20)
    with pytest.raises(MeasurementError):
        measure.sqndr_db_levels([np.r_[np.zeros(100), np.nan]], 5, 20)
    with pytest.raises(MeasurementError):
        measure.sqndr_db_levels([np.zeros(1024)], 600, 700)


# Phase margin and crossover

def two_pole(frequency, gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_phase_margin_two_poles():
    f = np.logspace(2, 9, 1401)
    margin, crossover = measure.phase_margin(f, two_pole(f, 1000.0, 10e3, 20e6))
    # Solve |T| = 1 exactly for the reference
    grid = np.logspace(6, 8, 200001)
    exact = grid[np.argmin(np.abs(np.abs(two_pole(grid, 1000.0, 10e3, 20e6)) - 1))]
    reference = 180 - np.degrees(np.arctan(exact / 10e3) + np.arctan(exact / 20e6))
    assert crossover == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(reference, abs=0.5)
    assert 55 < margin < 70


def test_phase_margin_known_45_degrees():
    # Place the second pole at 10 MHz/sqrt(2), so that |T| = 1 exactly there
    f = np.logspace(0, 9, 1801)
    pole2 = 10e6 / np.sqrt(2)
    margin, crossover = measure.phase_margin(f, two_pole(f, 1e5, 100.0, pole2))
    assert crossover == pytest.approx(pole2, rel=0.01)
    assert margin == pytest.approx(45.0 + np.degrees(np.arctan(100.0 / pole2)), abs=0.2)


def test_phase_margin_past_180_fails():
    # Delay the healthy loop until its phase at crossover is -190 degrees
    f = np.logspace(0, 9, 1801)
    healthy = two_pole(f, 1000.0, 10e3, 20e6)
    margin, crossover = measure.phase_margin(f, healthy)
    delay = np.radians(margin + 10) / (2 * np.pi * crossover)
    with pytest.raises(MeasurementError):
        measure.phase_margin(f, healthy * np.exp(-2j * np.pi * f * delay))


def test_phase_margin_inverted_loop_fails():
    f = np.logspace(0, 9, 1801)
    assert measure.phase_margin(f, two_pole(f, 1000.0, 10e3, 20e6))[0] > 0
    with pytest.raises(MeasurementError):
        measure.phase_margin(f, -two_pole(f, 1000.0, 10e3, 20e6))


def test_phase_margin_above_180_fails():
    # Lead the loop by 20 degrees at its crossover, so that the margin would read 200
    f = np.logspace(0, 9, 1801)
    single = 1000.0 / (1 + 1j * f / 10e3)
    with pytest.raises(MeasurementError):
        measure.phase_margin(f, single * np.exp(1j * np.radians(110) * f / 10e6))


def test_phase_margin_rejects_bad_data():
    f = np.logspace(2, 9, 101)
    with pytest.raises(MeasurementError):
        measure.phase_margin(f, 0.5 * np.ones(101))
    with pytest.raises(MeasurementError):
        measure.phase_margin(f[::-1], two_pole(f, 1000.0, 10e3, 20e6))
    with pytest.raises(MeasurementError):
        measure.phase_margin(f[:50], two_pole(f, 1000.0, 10e3, 20e6))


# Settle time

def test_settle_time_exponential():
    tau = 1e-6
    t = np.linspace(0, 20e-6, 200001)
    v = 1 - np.exp(-t / tau)
    assert measure.settle_time(t, v, 1.0, 0.02) == pytest.approx(tau * np.log(50), rel=1e-3)
    assert measure.settle_time(t, v, 1.0, 0.02, start=1e-6) == pytest.approx(tau * np.log(50) - 1e-6, rel=1e-3)


def test_settle_time_all_takes_latest_in_either_order():
    t = np.linspace(0, 20e-6, 20001)
    fast = (1 - np.exp(-t / 0.5e-6), 1.0, 0.02)
    slow = (1 - np.exp(-t / 2e-6), 1.0, 0.02)
    expected = 2e-6 * np.log(50)
    assert measure.settle_time_all(t, [fast, slow]) == pytest.approx(expected, rel=1e-3)
    assert measure.settle_time_all(t, [slow, fast]) == pytest.approx(expected, rel=1e-3)


def test_settle_time_unsettled_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        measure.settle_time(t, t * 1e6, 0.0, 0.01)
    with pytest.raises(MeasurementError):
        measure.settle_time_all(t, [])


# Power

def test_average_power_square_wave():
    period = 1 / 2.56e6
    t = np.linspace(0, 10 * period, 100001)
    current = np.where((t % period) < period / 2, 10e-6, 30e-6)
    assert measure.average_power(t, current, 1.8, period, 2 * period) == pytest.approx(36e-6, rel=2e-3)


def test_average_power_whole_periods_only():
    period = 1e-6
    t = np.linspace(0, 2.5e-6, 25001)
    current = np.where((t % period) < period / 4, 40e-6, 0.0)
    assert measure.average_power(t, current, 1.0, period, 0.0) == pytest.approx(10e-6, rel=2e-3)


def test_average_power_rejects_sign_and_short():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        measure.average_power(t, -1e-6 * np.ones(101), 1.8, 0.5e-6, 0.0)
    with pytest.raises(MeasurementError):
        measure.average_power(t, 1e-6 * np.ones(101), 1.8, 2e-6, 0.0)


# Bit sampling

def test_bits_at_falling_edge():
    period = 1 / 2.56e6
    pattern = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0])
    t = np.linspace(0, len(pattern) * period, 20001)
    # The bit changes 15 ns after each rising edge at k·period
    index = np.clip(np.floor((t - 15e-9) / period).astype(int), 0, len(pattern) - 1)
    voltage = 1.8 * pattern[index]
    falling = period / 2 + period * np.arange(len(pattern))
    assert list(measure.bits_at(t, voltage, falling, 1.8)) == list(pattern)
    early = measure.bits_at(t, voltage, period + 1e-9 + period * np.arange(len(pattern) - 1), 1.8)
    assert list(early) != list(pattern[1:])


def test_bits_at_rejects_undecided():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        measure.bits_at(t, 0.9 * np.ones(1001), [0.1e-6, 0.3e-6], 1.8)
    with pytest.raises(MeasurementError):
        measure.bits_at(t, np.zeros(1001), [0.1e-6, 1.6e-6], 1.8)


def test_toggling_from():
    bits = [1] * 20 + [0, 1] * 10
    assert measure.toggling_from(bits, 8) == 20
    assert measure.toggling_from([0, 1] * 10, 8) == 0
    assert measure.toggling_from([1] * 12 + [0, 1, 1, 0] * 5, 4) == 12
    with pytest.raises(MeasurementError):
        measure.toggling_from([0, 1] * 10 + [1] * 8, 8)
    with pytest.raises(MeasurementError):
        measure.toggling_from([0, 1, 0], 8)


# wrdata reader

def test_wave_reads_named_columns():
    time, bit = wave.read("tests/cases/wrdata_good.txt", ["time", "v(bit)"])
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(bit) == [0.0, 1.8, 1.8]


@pytest.mark.parametrize("case", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_empty.txt", "missing.txt"])
def test_wave_rejects_bad_files(case):
    with pytest.raises(MeasurementError):
        wave.read(f"tests/cases/{case}", ["time", "v(bit)"])


def test_wave_rejects_missing_vector():
    with pytest.raises(MeasurementError):
        wave.read("tests/cases/wrdata_good.txt", ["time", "v(clk)"])


# Edges and test-mode windows

def test_crossings_both_directions():
    t = np.linspace(0, 3.9e-6, 3901)
    square = np.where((t % 1e-6) < 0.5e-6, 1.8, 0.0)
    falling = measure.crossings(t, square, 0.9, rising=False)
    rising = measure.crossings(t, square, 0.9, rising=True)
    assert falling == pytest.approx([0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6], abs=2e-9)
    assert rising == pytest.approx([1e-6, 2e-6, 3e-6], abs=2e-9)


def test_decision_delays_from_rising_clock():
    t = np.linspace(0, 4e-6, 40001)
    clock = np.where((t % 1e-6) >= 0.5e-6, 1.8, 0.0)
    # Let the bit change 2 ns after the rising edges at 0.5 and 2.5 us, and 30 ns after 1.5 us
    bit = np.where(t < 0.502e-6, 0.0, np.where(t < 1.53e-6, 1.8, np.where(t < 2.502e-6, 0.0, 1.8)))
    delays = measure.decision_delays(t, clock, bit, 1.8)
    assert delays == pytest.approx([2e-9, 30e-9, 2e-9], abs=0.2e-9)
    assert measure.decision_delays(t, clock, bit, 1.8, start=1e-6) == pytest.approx([30e-9, 2e-9], abs=0.2e-9)
    # Swap the clock's edges: the delays are then half a period longer
    swapped = measure.decision_delays(t, 1.8 - clock, bit, 1.8, start=0.9e-6)
    assert swapped == pytest.approx([530e-9, 502e-9], abs=0.2e-9)


def test_decision_delays_rejects_missing_edges():
    t = np.linspace(0, 4e-6, 40001)
    clock = np.where((t % 1e-6) >= 0.5e-6, 1.8, 0.0)
    with pytest.raises(MeasurementError):
        measure.decision_delays(t, clock, np.zeros(t.size), 1.8)
    with pytest.raises(MeasurementError):
        measure.decision_delays(t, np.zeros(t.size), clock, 1.8)


def test_longest_run_of_each_level():
    bits = [1, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 0, 0, 1]
    assert measure.longest_run(bits, 1) == 3
    assert measure.longest_run(bits, 0) == 4
    assert measure.longest_run(bits[::-1], 0) == 4
    assert measure.longest_run([0, 0, 0], 1) == 0


def test_longest_run_rejects_bad_input():
    with pytest.raises(MeasurementError):
        measure.longest_run([0, 1, 2], 1)
    with pytest.raises(MeasurementError):
        measure.longest_run([0, 1, 1], 0.5)
    with pytest.raises(MeasurementError):
        measure.longest_run([], 1)


def test_window_start_counts_sync_and_wait():
    edges = np.arange(100) * 1e-6 + 0.5e-6
    assert measure.window_start(edges, 10.2e-6) == 10 + 34
    assert measure.window_start(edges, 10.2e-6, sync=0, wait=0) == 10
    assert measure.window_start(edges, 10.6e-6, sync=0, wait=0) == 11
    with pytest.raises(MeasurementError):
        measure.window_start(edges, 200e-6)


def test_test_counts_known_pattern():
    period = 1e-6
    clocks = 700
    t = np.arange(0, clocks * period, period / 20)
    clock = np.where((t % period) < period / 2, 1.8, 0.0)
    # Ones density 5/8 until 350 us, then 3/8; the bit moves 50 ns after each rising edge
    k = np.floor((t - 50e-9) / period).astype(int)
    pattern = np.where(k < 350, np.isin(k % 8, [0, 1, 3, 4, 6]), np.isin(k % 8, [1, 4, 6]))
    bit = 1.8 * pattern
    counts = measure.test_counts(t, clock, bit, [20.2e-6, 350.2e-6], 1.8)
    assert counts == [160, 96]


def test_sqndr_signal_in_bin_two():
    n, band = 5120, 20
    rng = np.random.default_rng(7)
    amplitude, sigma = 0.5, 0.002
    record = amplitude * np.sin(2 * np.pi * 2 * np.arange(n) / n + 0.3) + sigma * rng.standard_normal(n)
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * (band - 3) / n))
    assert measure.sqndr_db_levels([record], 2, band) == pytest.approx(expected, abs=1.5)


def test_wave_reads_complex_vector():
    frequency, ratio = wave.read("tests/cases/wrdata_complex.txt", ["frequency", "t"])
    assert list(frequency) == [1.0, 10.0, 100.0]
    assert list(ratio) == [100 - 1j, 10 - 5j, 0.1 - 0.5j]


# Harmonics of a coherent tone

def test_harmonic_dbc_known_tones():
    clocks = 4096
    phase = 2 * np.pi * np.arange(clocks) / clocks
    records = [0.5 * np.sin(8 * phase + shift) + 0.005 * np.sin(16 * phase) + 0.0005 * np.cos(24 * phase)
               for shift in (0.0, 1.0)]
    assert measure.harmonic_dbc(records, 8, 2) == pytest.approx(-40.0, abs=0.01)
    assert measure.harmonic_dbc(records, 8, 3) == pytest.approx(-60.0, abs=0.01)


def test_harmonic_dbc_rejects_bad_input():
    record = np.sin(2 * np.pi * 8 * np.arange(64) / 64)
    with pytest.raises(MeasurementError):
        measure.harmonic_dbc([], 8, 2)
    with pytest.raises(MeasurementError):
        measure.harmonic_dbc([record], 8, 1)
    with pytest.raises(MeasurementError):
        measure.harmonic_dbc([record], 8, 5)
