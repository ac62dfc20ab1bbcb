"""Digital edges of a sampled waveform"""

import numpy as np


class EdgeError(ValueError):
    pass


def edges(time, values, low, high):
    """Return (rising, falling) crossing times with hysteresis between low and high.

    A rising edge is the first sample at or above high after the signal was at or below low,
    and a falling edge the reverse, so ringing between the levels is not counted.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise EdgeError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if time.size < 2:
        raise EdgeError("fewer than two samples")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise EdgeError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise EdgeError("time is not monotonic")
    if not low < high:
        raise EdgeError(f"low level {low} is not below high level {high}")

    rising, falling = [], []
    state = None
    for moment, value in zip(time, values):
        if value >= high:
            if state is False:
                rising.append(moment)
            state = True
        elif value <= low:
            if state is True:
                falling.append(moment)
            state = False
    return rising, falling


def level_at(time, values, moment, low, high):
    """Logic level (1 or 0) at a moment; a value between the levels is an error."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if moment < time[0] or moment > time[-1]:
        raise EdgeError(f"{moment} lies outside the waveform")
    value = float(np.interp(moment, time, values))
    if value >= high:
        return 1
    if value <= low:
        return 0
    raise EdgeError(f"level {value:.3f} at {moment} lies between {low} and {high}")


def count_between(moments, start, stop):
    """Number of edge times in [start, stop]."""
    return sum(1 for moment in moments if start <= moment <= stop)
