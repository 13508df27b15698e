"""Test logic in ngspice through d_cosim and Verilator"""
import os
import subprocess

from .measure import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WRAPPER = os.path.join(ROOT, "benches", "testcount_cosim.v")
LOGIC = os.path.join(ROOT, "rtl", "testcount.sv")
FRAGMENT = os.path.join(ROOT, "benches", "testcount.spice")
PLACEHOLDER = "TESTCOUNT_LIBRARY"


def build(folder):
    """Build testcount_cosim.so in folder with ngspice's vlnggen; returns its absolute path"""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    for path in (WRAPPER, LOGIC):
        if not os.path.isfile(path):
            raise MeasurementError(f"{path} is missing")

    # vlnggen names the library after the first .v file and works in the current folder
    result = subprocess.run(["ngspice", "vlnggen", WRAPPER, LOGIC], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "vlnggen.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    library = os.path.join(folder, "testcount_cosim.so")
    if result.returncode != 0 or not os.path.isfile(library):
        raise MeasurementError(f"vlnggen failed, see {folder}/vlnggen.log")
    return library


def fragment(library):
    """SPICE lines that put testcount on the nets clk, rst_n, test_en, test_neg and bit"""
    if not os.path.isabs(library) or not os.path.isfile(library):
        raise MeasurementError(f"the d_cosim library {library} must be an existing absolute path")
    with open(FRAGMENT) as handle:
        text = handle.read()
    if PLACEHOLDER not in text:
        raise MeasurementError(f"{FRAGMENT} holds no {PLACEHOLDER}")
    return text.replace(PLACEHOLDER, library)


def check_log(text):
    """d_cosim goes on with every output at 0 when its library does not load"""
    for sign in ("Cannot open", "cannot open", "Error"):
        if sign in text:
            raise MeasurementError(f"ngspice reports '{sign}' with d_cosim")
