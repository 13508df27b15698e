"""Committed loop sweep against a fresh run"""
import re
import subprocess
import sys


def test_loop_sweep_is_current(tmp_path):
    with open("Makefile") as handle:
        makefile = handle.read()
    clip = re.search(r"^CLIP \?= (\S+)", makefile, re.M).group(1)
    source = re.search(r"^CLIP_SOURCE \?= (.+)$", makefile, re.M).group(1)
    out = tmp_path / "loop_sweep.md"
    subprocess.run([sys.executable, "design/loop_sweep.py", "--clip", clip, "--source", source, "--out", str(out)],
                   check=True)
    with open("doc/loop_sweep.md") as handle:
        assert out.read_text() == handle.read(), "doc/loop_sweep.md is stale: run make loop-sweep"
