"""Settling of a supply that decays exponentially"""

import math

import numpy as np

# Below this the three samples are taken as flat
FLAT_V = 1e-4


def movement_over_last_time_constant(time, wave, start, stop):
    """Estimate how far the wave moves over its last time constant before stop.

    The window [start, stop] is split in two halves. For an exponential approach the ratio of the
    second half's change to the first half's gives the time constant. Returns (movement in V, time
    constant in s or None when the wave is flat). A wave that does not decay (a ramp, a growing
    change or a reversal) returns infinite movement.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 3:
        raise ValueError("time and wave must be equal one-dimensional arrays of three or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("time or wave holds non-finite values")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the samples {time[0]:g} to {time[-1]:g} s")

    middle = 0.5 * (start + stop)
    first, centre, last = np.interp([start, middle, stop], time, wave)
    early, late = centre - first, last - centre
    if abs(early) < FLAT_V and abs(late) < FLAT_V:
        return abs(late), None
    if early == 0 or late / early <= 0 or late / early >= 1:
        return math.inf, None

    ratio = late / early
    half = middle - start
    tau = half / math.log(1 / ratio)
    remaining = late * ratio / (1 - ratio)
    return abs(remaining) * (math.e - 1), tau
