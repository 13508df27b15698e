"""Spectrum plot scaling"""
import subprocess
import sys

import numpy as np
import pytest

from design import plot_spectrum
from natdsm import loop, measure
from natdsm.measure import MeasurementError

CLOCKS = 5120
SIGNAL_BIN = 2


@pytest.fixture(scope="module")
def ideal_bits(skip=256):
    """Two bit records of the ideal loop with a -6 dBFS sine in bin 2"""
    records = []
    for phase in (0.0, 1.6):
        u = loop.sine(CLOCKS + skip, 0.45, SIGNAL_BIN * (CLOCKS + skip) / CLOCKS, seed=3, phase=phase)
        bits, _, _ = loop.simulate(u, loop.TAU, loop.TAU, loop.RATIO, 0.0, loop.CLIP)
        records.append(bits[0][skip:].astype(int))
    return np.array(records)


@pytest.mark.parametrize("amplitude, expected", [(1.0, 0.0), (0.5, -6.02), (0.25, -12.04)])
def test_sine_peak_reads_its_level(amplitude, expected):
    n = np.arange(CLOCKS)
    record = amplitude * np.sin(2 * np.pi * SIGNAL_BIN * n / CLOCKS + 0.7)
    level = plot_spectrum.spectrum_dbfs([record])
    assert level[SIGNAL_BIN] == pytest.approx(expected, abs=0.05)
    assert np.argmax(level) == SIGNAL_BIN


def test_ideal_loop_tone_reads_minus_6_dbfs(ideal_bits):
    print(f"plot_spectrum: {ideal_bits.shape[0]} ideal-loop records of {ideal_bits.shape[1]} bits", flush=True)
    level = plot_spectrum.spectrum_dbfs(2 * ideal_bits - 1)
    assert level[SIGNAL_BIN] == pytest.approx(-6.02, abs=0.3)
    assert level[SIGNAL_BIN + 2:measure.band_bin(CLOCKS) + 1].max() < -60


def test_spectrum_dbfs_rejects_bad_records():
    with pytest.raises(MeasurementError):
        plot_spectrum.spectrum_dbfs(np.ones(CLOCKS))
    with pytest.raises(MeasurementError):
        plot_spectrum.spectrum_dbfs(np.r_[np.ones(CLOCKS - 1), np.nan][None, :])
    with pytest.raises(MeasurementError):
        plot_spectrum.spectrum_dbfs(np.ones((1, 8)))
    with pytest.raises(MeasurementError):
        plot_spectrum.spectrum_dbfs(np.zeros((0, CLOCKS)))


def test_script_plots_a_bits_file(tmp_path, ideal_bits):
    source, out = tmp_path / "bits.txt", tmp_path / "spectrum.png"
    np.savetxt(source, ideal_bits.T, fmt="%d")
    result = subprocess.run([sys.executable, "design/plot_spectrum.py", str(source), str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.stat().st_size > 0
    assert f"wrote {out}" in result.stdout


def test_script_rejects_garbled_bits(tmp_path, ideal_bits):
    source, out = tmp_path / "bits.txt", tmp_path / "spectrum.png"
    bits = ideal_bits.T.copy()
    bits[100, 0] = 2
    np.savetxt(source, bits, fmt="%d")
    result = subprocess.run([sys.executable, "design/plot_spectrum.py", str(source), str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not out.exists()
