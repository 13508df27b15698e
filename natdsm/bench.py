"""Helpers for the benches' post scripts"""
import os

from . import loop, measure, wave

LATE_NS = 20.0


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
