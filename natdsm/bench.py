"""Helpers for the benches' post scripts"""
import importlib.util
import os

from . import loop, measure, wave

LATE_NS = 20.0
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class Tally:
    """Checks of a self-checking bench, each printed as it is judged"""

    def __init__(self, label):
        self.label = label
        self.failures = 0
        self.cases = 0

    def check(self, name, ok, detail):
        self.cases += 1
        if not ok:
            self.failures += 1
        print(f"{self.label}: {name}: {'ok' if ok else 'FAIL'} ({detail})", flush=True)


def report(figures, prefix=""):
    """Print figures as name = value, floats to three decimals, each name under the prefix"""
    for name, value in figures.items():
        text = f"{value:.3f}" if isinstance(value, float) else f"{value}"
        print(f"{prefix}{name} = {text}", flush=True)


def load(name):
    """A bench script in benches/ as a module, for its tests"""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def conditions():
    """Supply and reference of the corner being run"""
    return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])


def read(name, vectors):
    """Vectors of a wrdata file in the run's folder"""
    return wave.read(os.path.join(os.environ["SIGNOFF_DIR"], name), vectors)


def latest_decision(time, clock, bit, supply, start, label="bit"):
    """Latest bit edge after start, in ns from its rising clock edge"""
    late = float(measure.decision_delays(time, clock, bit, supply, start=start).max()) * 1e9
    print(f"{label}: latest decision {late:.2f} ns after the rising clock edge", flush=True)
    return late


def refuse_late_decisions(time, clock, bit, supply, start, limit_ns=LATE_NS, label="bit"):
    """Latest bit edge after start, in ns from its rising clock edge; a record beyond limit_ns is refused"""
    late = latest_decision(time, clock, bit, supply, start, label)

    # Refuse a record in which the simulator held the latch undecided
    if not late <= limit_ns:
        raise measure.MeasurementError(f"{label}: a decision comes {late:.1f} ns after the rising clock edge, "
                                       f"beyond {limit_ns:g} ns")
    return late


def bits_after_check(time, clock, bit, supply, edges, label):
    """Bits at the falling edges, from a record whose decisions all came in time, and the latest decision"""
    bits = measure.bits_at(time, bit, edges, supply)
    late = refuse_late_decisions(time, clock, bit, supply, edges[0] - loop.PERIOD / 2, label=label)
    return bits, late
