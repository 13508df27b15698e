"""Words' spectrum on the model"""
import os

import numpy as np
import pytest

from design import plot_words
from natdsm import model

TYPICAL = os.path.join(os.path.dirname(__file__), "cases", "model_typical.txt")


@pytest.fixture(scope="module", autouse=True)
def executable():
    print("plot_words: make model", flush=True)
    return model.build()


def test_spectrum_peaks_at_the_tone(tmp_path):
    frequency, spectrum, sndr = plot_words.words_spectrum(TYPICAL, str(tmp_path), -6)
    peak = frequency[int(np.argmax(spectrum))]
    tone = model.CYCLES / (model.RECORD * 390.625e-9)
    print(f"plot_words: peak at {peak:.1f} Hz against {tone:.1f} Hz, {spectrum.max():.2f} dBFS, SNDR {sndr:.1f} dB",
          flush=True)
    assert abs(peak - tone) < frequency[1]
    assert spectrum.max() == pytest.approx(-6, abs=0.5)
    assert sndr > 75
