"""Ideal continuous-time second-order CIFF loop"""
import numpy as np

PERIOD = 1 / 2.56e6
FULL_SCALE = 0.9

# Design values: both time constants, a1/a2 from the loop sweep, OTA1's swing per side
TAU = 1.2e-6
RATIO = 0.85
CLIP = 0.526
CLIP_SOURCE = "loop1 bench, slow_cold, schematic: swing_neg_v"


def sine(clocks, amplitude, cycles, seed=1, dither=10e-6, phase=0.0):
    """Coherent differential input, one value a clock, with a small seeded dither"""
    n = np.arange(clocks)
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * np.pi * cycles * n / clocks + phase) + dither * rng.standard_normal(clocks)


def simulate(u, tau1, tau2, ratio, delay, clip, substeps=4, leak1=0.0, leak2=0.0, offset=0.0, peak_from=0):
    """Run the loop over the input u (one value a clock) for every parameter set at once

    tau1, tau2 (s), ratio (a1/a2), delay (s, after the clock edge) and clip (V per side) broadcast
    to one shape. leak1 and leak2 are 1/A of each integrator. Returns the bits (sets x clocks) and the
    peak per-side swing of x1 and x2 before clipping, from clock peak_from on.
    """
    tau1, tau2, ratio, delay, clip, leak1, leak2, offset = np.broadcast_arrays(
        *[np.atleast_1d(np.asarray(v, dtype=float)) for v in (tau1, tau2, ratio, delay, clip, leak1, leak2, offset)])
    sets = tau1.size
    shape = tau1.shape
    tau1, tau2, ratio, delay, clip = (v.ravel() for v in (tau1, tau2, ratio, delay, clip))
    leak1, leak2, offset = leak1.ravel(), leak2.ravel(), offset.ravel()
    limit = 2 * clip
    x1 = np.zeros(sets)
    x2 = np.zeros(sets)
    level = -FULL_SCALE * np.ones(sets)
    bits = np.zeros((sets, len(u)), dtype=np.int8)
    peak1 = np.zeros(sets)
    peak2 = np.zeros(sets)
    steps_before = delay / substeps
    steps_after = (PERIOD - delay) / substeps

    # Integrate one interval exactly, then clip
    def advance(x1, x2, drive, h):
        slope1 = (drive - leak1 * x1) / tau1
        x2 = x2 + (x1 * h + slope1 * h * h / 2 - leak2 * x2 * h) / tau2
        x1 = x1 + slope1 * h
        return x1, x2

    for clock, value in enumerate(u):
        bit = ratio * x1 + x2 + offset > 0
        bits[:, clock] = bit
        new_level = np.where(bit, FULL_SCALE, -FULL_SCALE)
        for h, dac in ((steps_before, level), (steps_after, new_level)):
            for _ in range(substeps):
                x1, x2 = advance(x1, x2, value - dac, h)
                if clock >= peak_from:
                    peak1 = np.maximum(peak1, np.abs(x1))
                    peak2 = np.maximum(peak2, np.abs(x2))
                x1 = np.clip(x1, -limit, limit)
                x2 = np.clip(x2, -limit, limit)
        level = new_level
    return bits.reshape(shape + (len(u),)), (peak1 / 2).reshape(shape), (peak2 / 2).reshape(shape)
