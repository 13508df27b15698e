"""Transistor records replayed through the model's loop filter"""
import numpy as np

from .measure import MeasurementError, crossings

# The replayed filter runs open loop, so a DC difference that the closed loop would remove (an
# offset that the model lacks ramps x1 by 0.57 mV a clock at tt) drifts its state away. Setting the
# state onto the record's every 16 clocks keeps that drift under a tenth of a percent of x1.
SYNC_EVERY = 16

# Shortest comparison that a bench may make
SHORTEST = 64


def sampled(time, clock, bit, x1, x2, supply):
    """Bit, x1 and x2 of every clock of a transistor record

    Clock k is the k-th rising edge. Its bit is read at the falling edge that follows, against half the
    supply, because the clocks of the supply ramp hold no decided bit and only their state is carried,
    and it is set onto the record's before any compared clock. x1 and x2 are read at the rising edge.
    """
    rising = crossings(time, clock, supply / 2, rising=True)
    falling = crossings(time, clock, supply / 2, rising=False)
    if rising.size == 0 or falling.size == 0:
        raise MeasurementError("the record holds no clock edge")
    if falling[0] < rising[0]:
        raise MeasurementError("the record's clock falls before it first rises")
    count = min(rising.size, falling.size)
    if count < SHORTEST or np.any(falling[:count] < rising[:count]) or np.any(falling[:count - 1] > rising[1:count]):
        raise MeasurementError("the record's clock edges do not alternate")
    instants = rising[:count]
    bits = (np.interp(falling[:count], time, bit) > supply / 2).astype(int)
    return bits, np.interp(instants, time, x1), np.interp(instants, time, x2)


def write(path, bits, x1, x2):
    """Write the replay file that the model reads: bit, x1 and x2 of each clock"""
    bits = np.asarray(bits)
    x1 = np.asarray(x1, dtype=float)
    x2 = np.asarray(x2, dtype=float)
    if bits.ndim != 1 or bits.size == 0 or x1.shape != bits.shape or x2.shape != bits.shape:
        raise MeasurementError("bits, x1 and x2 must be one clock each")
    if not np.all((bits == 0) | (bits == 1)) or not (np.all(np.isfinite(x1)) and np.all(np.isfinite(x2))):
        raise MeasurementError("a replay holds a bit other than 0 or 1, or a value that is not finite")
    np.savetxt(path, np.column_stack([bits, x1, x2]), fmt=["%d", "%.9e", "%.9e"])
    return path


def difference_pct(modelled, transistor, shortest=SHORTEST):
    """rms of the model's waveform less the transistor's, in % of the transistor waveform's rms"""
    if modelled is None or transistor is None:
        raise MeasurementError("a replay comparison is missing a waveform")
    modelled = np.asarray(modelled, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if modelled.ndim != 1 or modelled.shape != transistor.shape:
        raise MeasurementError(f"the waveforms hold {modelled.size} and {transistor.size} samples")
    if modelled.size < shortest:
        raise MeasurementError(f"{modelled.size} samples are fewer than the {shortest} a comparison needs")
    if not (np.all(np.isfinite(modelled)) and np.all(np.isfinite(transistor))):
        raise MeasurementError("a waveform holds a value that is not finite")
    scale = float(np.sqrt(np.mean(np.square(transistor))))
    if not scale > 0:
        raise MeasurementError("the transistor waveform is zero")
    return 100.0 * float(np.sqrt(np.mean(np.square(modelled - transistor)))) / scale
