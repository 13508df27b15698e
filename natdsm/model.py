"""Real-number loop model in Verilator"""
import fcntl
import math
import os
import subprocess
from dataclasses import dataclass

import numpy as np

from . import decimate, measure, params, wave
from .replay import SYNC_EVERY
from .measure import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXECUTABLE = os.path.join(ROOT, "build", "model", "natdsm_run")
HEADER = ["bit", "x1", "x2"]

# Sine record of the model bench: -6 dBFS, 25 cycles in 2^16 clocks (976.6 Hz, the coherent
# frequency nearest 1 kHz with an odd count), after clocks that let the loop settle
RECORD = 65536
SETTLE = 1024
CYCLES = 25
AMPLITUDE = 0.45
SOURCE_OHM = 1000.0
SEED = 1


class ModelError(MeasurementError):
    """A model build or run that failed, or its output that does not read"""


@dataclass
class Record:
    bits: np.ndarray
    x1: np.ndarray
    x2: np.ndarray


def build():
    """Make the model executable, one build at a time, and return its path"""
    return make("model", EXECUTABLE)


def make(target, executable, error=ModelError):
    """Make a target that leaves an executable, one build of it at a time, and return its path"""
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    with open(os.path.join(ROOT, "build", f"{target}.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            result = subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True)
        except OSError as failure:
            raise error(f"cannot run make: {failure}") from failure
    if result.returncode != 0:
        raise error(f"make {target} failed: {(result.stdout + result.stderr).strip()[-600:]}")
    if not os.access(executable, os.X_OK):
        raise error(f"make {target} left no executable at {executable}")
    return executable


def read(path, clocks):
    """Bits and integrator outputs of a run, one row a clock; exactly clocks rows"""
    try:
        bits, x1, x2 = wave.read(path, HEADER)
    except MeasurementError as error:
        raise ModelError(str(error)) from error
    if bits.size != clocks:
        raise ModelError(f"{path} holds {bits.size} of {clocks} clocks")
    if not np.all((bits == 0) | (bits == 1)):
        raise ModelError(f"{path} holds a bit other than 0 or 1")
    return Record(bits.astype(int), x1, x2)


def run(parameters, out, clocks, mode, seed=SEED, source_ohm=SOURCE_OHM, replay=None, **settings):
    """Run the model in mode sine, dc or test and return its record

    settings are the mode's own: amplitude_v, frequency_hz and phase_deg (at clock 0), level_v, or
    test_en_clock and test_neg_clock. replay names a file of each clock's bit, x1 and x2, which
    replaces the comparator and sets the state every replay.SYNC_EVERY clocks.
    """
    if not os.access(EXECUTABLE, os.X_OK):
        raise ModelError(f"no model executable at {EXECUTABLE}; run make model")
    if os.path.exists(out):
        os.remove(out)
    command = [EXECUTABLE, f"+params={parameters}", f"+seed={seed}", f"+source_ohm={source_ohm:.12g}",
               f"+mode={mode}", f"+clocks={clocks}", f"+out={out}"]
    command += [f"+{name}={value:.12g}" for name, value in settings.items()]
    if replay is not None:
        if not os.path.isfile(replay):
            raise ModelError(f"no replay file at {replay}")
        command += [f"+replay={replay}", f"+sync_every={SYNC_EVERY}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model run failed with code {result.returncode}: "
                         f"{(result.stdout + result.stderr).strip()[-600:]}")
    return read(out, clocks)


def sine(parameters, out, amplitude=AMPLITUDE, cycles=CYCLES, record=RECORD, settle=SETTLE, phase=0.0, **options):
    """Run a sine of cycles whole periods in the last record clocks, after settle clocks, from phase
    degrees at the first clock"""
    period = params.read_parameters(parameters)["period_s"]
    return run(parameters, out, settle + record, "sine", amplitude_v=amplitude,
               frequency_hz=cycles / (record * period), phase_deg=phase, **options)


def sndr_db_levels(levels, cycles=CYCLES, record=RECORD):
    """SNDR of the last record levels: Hann window, the sine's three bins, band to bin record/(2·128)"""
    array = np.asarray(levels, dtype=float)
    if array.ndim != 1 or array.size < record:
        raise MeasurementError(f"{array.size} levels are fewer than a record of {record}")
    return measure.sqndr_db_levels([array[-record:]], cycles, measure.band_bin(record))


def sndr_db(bits, cycles=CYCLES, record=RECORD):
    """SNDR of the last record bits of a bitstream"""
    array = np.asarray(bits)
    if array.ndim != 1 or array.size < record:
        raise MeasurementError(f"{array.size} bits are fewer than a record of {record}")
    return measure.sqndr_db(array[-record:], cycles, measure.band_bin(record))


def sndr_db_words(words, cycles=CYCLES, record=RECORD):
    """SNDR of the decimator's words over the same record: its last record/64 words, band to 10 kHz"""
    count = record // decimate.RATIO
    array = np.asarray(words, dtype=float)
    if array.ndim != 1 or array.size < count:
        raise MeasurementError(f"{array.size} words are fewer than a record of {count}")
    band = int(round(count * decimate.BAND_HZ / decimate.WORD_RATE_HZ))
    return measure.sqndr_db_levels([array[-count:] / decimate.FULL_SCALE], cycles, band)


def quiet(source, folder):
    """Copy of a parameter file with the noise floor removed

    Only a zero density turns the model's noise off, and the transistor devices are silent in
    transient, so a quiet copy is what a comparison with transistors runs.
    """
    return variant(source, os.path.join(folder, "params_quiet.txt"), "noise floor removed", noise_density_v_rthz=0.0)


def variant(source, target, comment, **changes):
    """Copy a parameter file with some values changed"""
    values = params.read_parameters(source)
    for name, value in changes.items():
        if name not in values:
            raise ModelError(f"{source} has no parameter {name}")
        if not math.isfinite(value):
            raise ModelError(f"{name} = {value} is not finite")
        values[name] = value
    with open(target, "w") as handle:
        handle.write(params.format_parameters(values, [f"{os.path.basename(source)}, {comment}"]))
    return target
