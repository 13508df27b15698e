"""Sizing scripts against the cell files"""
import fnmatch
import re
import subprocess
import sys

import pytest

SCRIPTS = {
    "design/size_integrators.py": ["integrator1", "integrator2"],
    "design/size_comparator.py": ["comparator", "dac"],
    "design/size_teststring.py": ["teststring"],
    "design/size_bias.py": ["bias"],
}
NUMBER = r"-?\d+(?:\.\d+)?"
ROW = re.compile(rf"^(?P<names>X\S*(?:\s+(?!{NUMBER}\s)\S+)*)\s+(?P<w>{NUMBER})\s+(?P<l>{NUMBER})\s+(?P<nf>\d+)\s")


def instances(cell):
    """Kit devices of a cell file: name -> (w, l, nf)"""
    devices = {}
    with open(f"cells/{cell}.spice") as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if not fields or not fields[0].upper().startswith("X") or "sky130_fd_pr__" not in line:
                continue
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            devices[fields[0]] = (float(values["w"]), float(values["l"]), int(values.get("nf", 1)))
    return devices


def expand(token):
    """XC1p1-6 becomes XC1p1 .. XC1p6; XRin*1-4 becomes the patterns XRin*1 .. XRin*4"""
    match = re.fullmatch(r"(.*?)(\d+)-(\d+)", token)
    if not match:
        return [token]
    stem, first, last = match.group(1), int(match.group(2)), int(match.group(3))
    return [f"{stem}{index}" for index in range(first, last + 1)]


def rows(script, cells):
    """Table rows of a sizing script, each with the cell whose section it sits in"""
    result = subprocess.run([sys.executable, script], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    section = None
    for line in result.stdout.splitlines():
        if line.strip() in cells:
            section = line.strip()
            continue
        match = ROW.match(line)
        if match:
            names = [name for name in match.group("names").split() if not name.startswith(("nfet_", "pfet_"))]
            yield section, names, float(match.group("w")), float(match.group("l")), int(match.group("nf"))


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_sizes_match_cells(script):
    cells = SCRIPTS[script]
    devices = {cell: instances(cell) for cell in cells}
    covered = {cell: set() for cell in cells}
    table = list(rows(script, cells))
    assert table, f"{script} printed no device table"
    for section, names, w, l, nf in table:
        for token in names:
            for pattern in expand(token):
                found = False
                for cell in ([section] if section else cells):
                    for name in fnmatch.filter(devices[cell], pattern):
                        found = True
                        covered[cell].add(name)
                        assert devices[cell][name] == pytest.approx((w, l, nf), abs=0.006), \
                            f"{cell} {name} differs from {script}"
                assert found, f"{script} sizes {pattern}, which no cell of {cells} holds"
    for cell in cells:
        missing = sorted(set(devices[cell]) - covered[cell])
        assert not missing, f"{cell} devices with no size in {script}: {missing}"
