"""Sensor figures of the words: known answers"""
import math

import numpy as np
import pytest

from natdsm import sensor
from natdsm.measure import MeasurementError

RATE = 40e3
CODE = sensor.FULL_SCALE_CODE / sensor.FULL_SCALE_V


def tone(amplitude_v, cycles, words=4096, extras=()):
    """Codes of a coherent sine with extra tones, each (bin, level against the sine in dB)"""
    index = np.arange(words)
    levels = amplitude_v * np.sin(2 * np.pi * cycles * index / words)
    for position, dbc in extras:
        levels += amplitude_v * 10 ** (dbc / 20) * np.sin(2 * np.pi * position * index / words + 0.3)
    return np.round(levels * CODE)


def test_noise_of_a_known_spread():
    generator = np.random.default_rng(4)
    figures = sensor.noise_figures(generator.normal(0, 100, 20000))
    expected = 100 / CODE
    assert figures["noise_uvrms"] == pytest.approx(expected * 1e6, rel=0.02)
    assert figures["noise_bits"] == pytest.approx(math.log2(1.8 / expected), abs=0.03)


def test_noise_refuses_still_or_garbled_words():
    with pytest.raises(MeasurementError):
        sensor.noise_figures(np.full(100, 12))
    with pytest.raises(MeasurementError):
        sensor.noise_figures([])
    with pytest.raises(MeasurementError):
        sensor.noise_figures([1.0, float("nan")] * 20)


def test_linearity_of_a_straight_and_a_bent_transfer():
    inputs = np.linspace(-0.45, 0.45, 17)
    straight = sensor.linearity_figures(inputs, 1.01 * inputs + 0.002)
    assert straight["inl_uv"] == pytest.approx(0, abs=1e-6)
    assert straight["gain_error_pct"] == pytest.approx(1.0)
    assert straight["offset_uv"] == pytest.approx(2000)

    # A 20 uV bump at one level reads as most of itself
    bent = 1.01 * inputs + 0.002
    bent[12] += 20e-6
    figures = sensor.linearity_figures(inputs, bent)
    assert 16 < figures["inl_uv"] < 20
    assert figures["inl_ppm"] == pytest.approx(figures["inl_uv"] / 1.8)


def test_linearity_refuses_too_few_levels():
    with pytest.raises(MeasurementError):
        sensor.linearity_figures([0.1, 0.2], [0.1, 0.2])
    with pytest.raises(MeasurementError):
        sensor.linearity_figures([0.1, 0.1, 0.1], [0.1, 0.2, 0.3])


def test_tone_harmonics_and_gain():
    words = tone(0.09, 97, extras=[(3 * 97, -60), (5 * 97, -75)])
    figures = sensor.tone_figures(words, 97, 0.09, RATE)
    assert figures["tone_dbfs"] == pytest.approx(-20, abs=0.05)
    assert figures["gain_db"] == pytest.approx(0, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(-60, abs=0.3)
    assert figures["hd5_dbc"] == pytest.approx(-75, abs=0.5)
    assert figures["spur_dbc"] == pytest.approx(-60, abs=0.3)
    assert figures["spur_hz"] == pytest.approx(3 * 97 * RATE / 4096)


def test_largest_spur_in_both_orders():
    low_first = sensor.tone_figures(tone(0.09, 97, extras=[(150, -70), (600, -50)]), 97, 0.09, RATE)
    high_first = sensor.tone_figures(tone(0.09, 97, extras=[(150, -50), (600, -70)]), 97, 0.09, RATE)
    assert low_first["spur_dbc"] == pytest.approx(-50, abs=0.3)
    assert low_first["spur_hz"] == pytest.approx(600 * RATE / 4096)
    assert high_first["spur_dbc"] == pytest.approx(-50, abs=0.3)
    assert high_first["spur_hz"] == pytest.approx(150 * RATE / 4096)


def test_tone_refuses_a_bin_out_of_band():
    with pytest.raises(MeasurementError):
        sensor.tone_figures(tone(0.09, 200), 200, 0.09, RATE)


def test_settled_words_and_decimator_length():
    assert list(sensor.settled(np.arange(100), 10)) == list(range(90, 100))
    with pytest.raises(MeasurementError):
        sensor.settled(np.arange(40), 10)
    with pytest.raises(MeasurementError):
        sensor.decimated(lambda bits: np.zeros(3), np.zeros(64 * 4))
