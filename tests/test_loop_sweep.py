"""Committed loop sweep against a fresh run"""
import subprocess
import sys


def test_loop_sweep_is_current(tmp_path):
    out = tmp_path / "loop_sweep.md"
    subprocess.run([sys.executable, "design/loop_sweep.py", "--out", str(out)], check=True)
    with open("doc/loop_sweep.md") as handle:
        assert out.read_text() == handle.read(), "doc/loop_sweep.md is stale: run make loop-sweep"
