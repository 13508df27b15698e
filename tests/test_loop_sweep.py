"""Committed loop sweep against a fresh run"""
import subprocess
import sys

import pytest

from design import loop_sweep
from natdsm import loop


def test_loop_sweep_is_current(tmp_path):
    out = tmp_path / "loop_sweep.md"
    subprocess.run([sys.executable, "design/loop_sweep.py", "--out", str(out)], check=True)
    with open("doc/loop_sweep.md") as handle:
        assert out.read_text() == handle.read(), "doc/loop_sweep.md is stale: run make loop-sweep"


def test_loop_sweep_band_ends_at_10khz():
    assert loop_sweep.BAND_BIN / (loop_sweep.CLOCKS * loop.PERIOD) == pytest.approx(10e3)
