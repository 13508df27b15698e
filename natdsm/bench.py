"""Helpers for the benches' post scripts"""
import os

from . import wave


def conditions():
    """Supply and reference of the corner being run"""
    return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])


def read(name, vectors):
    """Vectors of a wrdata file in the run's folder"""
    return wave.read(os.path.join(os.environ["SIGNOFF_DIR"], name), vectors)
