"""Bitstream and waveform measurements"""
import numpy as np


class MeasurementError(ValueError):
    """A record that cannot give the figure asked for"""


def _bits(bits):
    array = np.asarray(bits, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError("bitstream is empty or not one-dimensional")
    if not np.all((array == 0) | (array == 1)):
        raise MeasurementError("bitstream holds values other than 0 and 1")
    return array


def ones_count(bits, start, length=256):
    """Ones in length bits from index start"""
    array = _bits(bits)
    if start < 0 or start + length > array.size:
        raise MeasurementError(f"window {start}..{start + length} lies outside {array.size} bits")
    return int(array[start:start + length].sum())


def sinc2_mean(bits, length):
    """Mean ones density through a sinc² (triangular) filter of 2·length - 1 taps, on the last bits"""
    array = _bits(bits)
    taps = np.convolve(np.ones(length), np.ones(length))
    if array.size < taps.size:
        raise MeasurementError(f"{array.size} bits are fewer than the {taps.size} taps of the filter")
    return float(np.dot(array[-taps.size:], taps) / taps.sum())


def offset_mv(bits, length, full_scale=0.9):
    """Input-referred offset from the sinc² mean, where ones density is (1 + vin/full_scale)/2"""
    return 1e3 * full_scale * (2 * sinc2_mean(bits, length) - 1)


def spectrum(samples, window="hann"):
    """One-sided power spectrum of a record with a Hann window, and the window's noise bandwidth in bins"""
    array = np.asarray(samples, dtype=float)
    if array.ndim != 1 or array.size < 16:
        raise MeasurementError("record is too short for a spectrum")
    if window != "hann":
        raise MeasurementError(f"unknown window {window}")
    weights = np.hanning(array.size + 1)[:-1]
    values = np.fft.rfft((array - array.mean()) * weights)
    power = np.abs(values) ** 2 / (np.sum(weights) ** 2 / 4)
    power[0] = 0.0
    return power


def _levels(levels):
    array = np.asarray(levels, dtype=float)
    if array.ndim != 1 or array.size < 16 or not np.all(np.isfinite(array)):
        raise MeasurementError("record is too short or holds a value that is not finite")
    return array


def band_bin(clocks, osr=128):
    """Last in-band bin of a record of clocks samples at oversampling ratio osr (10 kHz at 2.56 MHz, OSR 128)"""
    if clocks <= 0 or clocks % (2 * osr):
        raise MeasurementError(f"a record of {clocks} clocks does not end its band on a bin at OSR {osr}")
    return clocks // (2 * osr)


def sqndr_db_levels(records, signal_bin, band_bins):
    """In-band SQNDR of equal records, with the noise power averaged over them

    The sine's power is taken from its bin and the two beside it (Hann window); noise is every bin
    from 2 to band_bins but those three.
    """
    if len(records) == 0:
        raise MeasurementError("no records")
    signals, noises = [], []
    for record in records:
        power = spectrum(_levels(record))
        if band_bins >= power.size or signal_bin < 2 or signal_bin + 2 > band_bins:
            raise MeasurementError("signal or band bin lies outside the record")
        bins = np.arange(power.size)
        in_band = (bins >= 2) & (bins <= band_bins) & (np.abs(bins - signal_bin) > 1)
        signals.append(power[signal_bin - 1:signal_bin + 2].sum())
        noises.append(power[in_band].sum())
    noise = np.mean(noises)
    if noise <= 0:
        raise MeasurementError("no noise in band")
    return float(10 * np.log10(np.mean(signals) / noise))


def sqndr_db(bits, signal_bin, band_bins, records=None):
    """SQNDR of one bitstream, or of several equal bitstreams with their noise power averaged"""
    streams = [bits] if records is None else records
    return sqndr_db_levels([2 * _bits(stream) - 1 for stream in streams], signal_bin, band_bins)


def harmonic_dbc(records, signal_bin, order):
    """Power of a coherent tone's harmonic against the tone, in dB, from the records' mean spectrum

    Both are read at their own bin, so the Hann window's spread cancels in the ratio. A harmonic
    under the noise floor reads the floor.
    """
    if len(records) == 0 or order < 2:
        raise MeasurementError("harmonic needs records and an order of 2 or more")
    power = np.mean([spectrum(_levels(record)) for record in records], axis=0)
    if signal_bin < 1 or order * signal_bin >= power.size:
        raise MeasurementError(f"harmonic {order} of bin {signal_bin} lies outside the record")
    return float(10 * np.log10(power[order * signal_bin] / power[signal_bin]))


def tone_amplitude(levels, signal_bin):
    """Amplitude of a coherent tone in a record (Hann window, three bins)"""
    array = _levels(levels)
    if signal_bin < 1 or signal_bin + 2 > array.size // 2:
        raise MeasurementError("signal bin lies outside the record")
    power = spectrum(array)
    return float(np.sqrt(power[signal_bin - 1:signal_bin + 2].sum() / 1.5))


def tone_gain_db(bits, signal_bin, amplitude, full_scale=0.9):
    """Gain of a bitstream at a coherent tone against the input amplitude (differential, volts)"""
    if amplitude <= 0:
        raise MeasurementError("input amplitude must be positive")
    levels = (2 * _bits(bits) - 1) * full_scale
    return float(20 * np.log10(tone_amplitude(levels, signal_bin) / amplitude))


def phase_margin(frequency, loop_gain):
    """Phase margin (deg) and crossover (Hz) of a complex loop gain T, where the loop is 1/(1 + T)

    The first crossing of |T| = 1 from above is taken. The phase is unwrapped over the sweep from its
    first point, which must lie within 90 degrees of 0, and the margin is 180 plus the phase at the
    crossing. An inverted loop or a margin outside 0 to 180 degrees fails.
    """
    f = np.asarray(frequency, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if f.size < 2 or f.size != gain.size or np.any(np.diff(f) <= 0):
        raise MeasurementError("frequencies must rise and match the loop gain")
    magnitude = np.abs(gain)
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if magnitude[0] < 1 or crossings.size == 0:
        raise MeasurementError("the loop gain never falls through one")
    index = crossings[0]
    log_f = np.log10(f[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    crossover = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))

    # Refer the phase to the low-frequency point, which unwrap leaves as it is
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"the loop gain starts at {phase[0]:.0f} degrees instead of near 0 (an inverted loop)")
    margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    if not 0 < margin <= 180:
        raise MeasurementError(f"phase margin of {margin:.1f} degrees lies outside 0 to 180")
    return float(margin), float(crossover)


def settle_time(time, value, final, tolerance, start=0.0):
    """Time after start from which value stays within tolerance of final; last time in the record if never"""
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float)
    if t.size < 2 or t.size != v.size or np.any(np.diff(t) < 0):
        raise MeasurementError("time must rise and match the values")
    outside = np.nonzero((np.abs(v - final) > tolerance) & (t >= start))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == t.size - 1:
        raise MeasurementError("value is still outside the tolerance at the end of the record")
    return float(t[outside[-1] + 1] - start)


def average_power(time, current, voltage, period, start):
    """Average power of voltage · current over whole periods from start (current into the circuit)"""
    t = np.asarray(time, dtype=float)
    i = np.asarray(current, dtype=float)
    if t.size < 2 or t.size != i.size or np.any(np.diff(t) <= 0):
        raise MeasurementError("time must rise and match the current")
    periods = int(np.floor((t[-1] - start) / period + 1e-9))
    if periods < 1:
        raise MeasurementError("the record holds no whole period after start")
    stop = start + periods * period
    grid = np.linspace(start, stop, periods * 400 + 1)
    charge = np.trapezoid(np.interp(grid, t, i), grid)
    power = float(voltage * charge / (stop - start))
    if power <= 0:
        raise MeasurementError("power is not positive; the current must flow into the circuit")
    return power


def settle_time_all(time, signals, start=0.0):
    """Latest settle time of several (values, final, tolerance) signals"""
    if len(signals) == 0:
        raise MeasurementError("no signals")
    return max(settle_time(time, values, final, tolerance, start) for values, final, tolerance in signals)


def bits_at(time, voltage, instants, supply):
    """Logic levels of a waveform at the given instants; a level between 20% and 80% fails"""
    t = np.asarray(time, dtype=float)
    v = np.asarray(voltage, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if t.size < 2 or t.size != v.size or np.any(np.diff(t) < 0):
        raise MeasurementError("time must rise and match the values")
    if instants.size == 0 or instants[0] < t[0] or instants[-1] > t[-1]:
        raise MeasurementError("sampling instants lie outside the record")
    levels = np.interp(instants, t, v) / supply
    undecided = np.nonzero((levels > 0.2) & (levels < 0.8))[0]
    if undecided.size:
        raise MeasurementError(f"{undecided.size} samples are neither 0 nor 1, the first at "
                               f"{instants[undecided[0]] * 1e6:.3f} us")
    return (levels >= 0.5).astype(int)


def toggling_from(bits, window=8):
    """First index from which every window of bits holds both levels; fails if the end is stuck"""
    array = _bits(bits)
    if array.size < window:
        raise MeasurementError(f"{array.size} bits are fewer than one window of {window}")
    stuck = [i for i in range(array.size - window + 1) if array[i:i + window].min() == array[i:i + window].max()]
    if not stuck:
        return 0
    if stuck[-1] + window >= array.size:
        raise MeasurementError("the bit is stuck at the end of the record")
    return stuck[-1] + window


def crossings(time, values, level, rising):
    """Times at which values cross level, rising or falling, by linear interpolation"""
    t = np.asarray(time, dtype=float)
    v = np.asarray(values, dtype=float) - level
    if t.size < 2 or t.size != v.size or np.any(np.diff(t) < 0):
        raise MeasurementError("time must rise and match the values")
    if rising:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    fraction = v[index] / (v[index] - v[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def decision_delays(time, clock, bit, supply, start=0.0):
    """Delay of each bit edge after start from the last rising clock edge before it"""
    rises = crossings(time, clock, supply / 2, rising=True)
    edges = np.sort(np.concatenate([crossings(time, bit, supply / 2, rising=True),
                                    crossings(time, bit, supply / 2, rising=False)]))
    edges = edges[edges > start]
    if rises.size == 0 or edges.size == 0 or edges[0] <= rises[0]:
        raise MeasurementError("no bit edge follows a rising clock edge")
    return edges - rises[np.searchsorted(rises, edges) - 1]


def window_start(edges, event, sync=2, wait=32):
    """Index of the first counted edge: the first edge after event, plus the synchroniser and the wait"""
    edges = np.asarray(edges, dtype=float)
    after = np.nonzero(edges > event)[0]
    if after.size == 0:
        raise MeasurementError("no clock edge after the event")
    return int(after[0] + sync + wait)


def test_windows(time, clock, bit, events, supply, sync=2, wait=32, length=256):
    """Bits that the test logic counts after each event (test_en rising, test_neg changing)"""
    edges = crossings(time, clock, supply / 2, rising=False)
    windows = []
    for event in events:
        start = window_start(edges, event, sync, wait)
        if start + length > edges.size:
            raise MeasurementError(f"the window after {event * 1e6:.3f} us runs past the record")
        windows.append(bits_at(time, bit, edges[start:start + length], supply))
    return windows


def test_counts(time, clock, bit, events, supply, sync=2, wait=32, length=256):
    """Ones counted by the test logic after each event (test_en rising, test_neg changing)"""
    return [int(window.sum()) for window in test_windows(time, clock, bit, events, supply, sync, wait, length)]


def longest_run(bits, value):
    """Longest run of consecutive bits equal to value"""
    array = _bits(bits)
    if value not in (0, 1):
        raise MeasurementError(f"a bit is 0 or 1, not {value}")
    best = run = 0
    for bit in array:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return best
