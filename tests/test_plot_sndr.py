"""SNDR sweep on the model"""
import os
import subprocess
import sys

import pytest

from design import plot_sndr
from natdsm import model

TYPICAL = os.path.join(os.path.dirname(__file__), "cases", "model_typical.txt")


@pytest.fixture(scope="module", autouse=True)
def executable():
    print("plot_sndr: make model", flush=True)
    return model.build()


def test_sweep_rises_with_level_and_overloads(tmp_path):
    sndr, sqnr, words = plot_sndr.sweep(TYPICAL, str(tmp_path), [-40, -6, 0])
    print(f"plot_sndr: SNDR {sndr.round(1)} dB, SQNR {sqnr.round(1)} dB, words {words.round(1)} dB", flush=True)
    assert sndr[1] > sndr[0] + 25
    assert sndr[2] < sndr[1] - 10
    assert sqnr[1] > sndr[1]

    # The words keep the bitstream's SNDR within the decimator's budget below overload
    assert abs(words[1] - sndr[1]) < 0.3
    assert abs(words[0] - sndr[0]) < 0.3


def test_script_rejects_garbled_parameters(tmp_path):
    garbled = tmp_path / "params.txt"
    with open(TYPICAL) as handle:
        garbled.write_text(handle.read().replace("tau2_s = 1.2e-6", "tau2_s = 1.2u"))
    out = tmp_path / "sndr.png"
    result = subprocess.run([sys.executable, "design/plot_sndr.py", str(garbled), str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not out.exists()
