"""Band rms of the noise plot"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "design"))
import plot_noise  # noqa: E402
from natdsm.measure import MeasurementError  # noqa: E402


def test_flat_density_gives_its_band_rms():
    frequency = np.logspace(0, 5, 2001)
    density = np.full_like(frequency, 100e-9)
    total = plot_noise.band_rms(frequency, density)
    assert total == pytest.approx(100e-9 * np.sqrt(10e3 - 20), rel=2e-3)


def test_density_outside_the_band_is_left_out():
    frequency = np.logspace(0, 5, 2001)
    density = np.where(frequency > 10e3, 1e-3, 50e-9)
    assert plot_noise.band_rms(frequency, density) == pytest.approx(50e-9 * np.sqrt(10e3 - 20), rel=2e-2)


def test_record_that_misses_the_band_fails():
    with pytest.raises(MeasurementError):
        plot_noise.band_rms([1e5, 2e5], [1e-9, 1e-9])


def test_garbled_density_fails():
    frequency = np.logspace(1, 5, 100)
    density = np.full_like(frequency, np.nan)
    with pytest.raises(MeasurementError):
        plot_noise.band_rms(frequency, density)
