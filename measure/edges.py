"""Digital edges of a sampled waveform"""

import numpy as np


class EdgeError(ValueError):
    pass


def _checked(time, values, name="values"):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise EdgeError(f"time and {name} differ in shape: {time.shape} and {values.shape}")
    if time.size < 2:
        raise EdgeError("fewer than two samples")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise EdgeError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise EdgeError("time is not monotonic")
    return time, values


def _hysteresis(time, values, low, high):
    rising, falling = [], []
    state = None
    for moment, value, low_level, high_level in zip(time, values, low, high):
        if value >= high_level:
            if state is False:
                rising.append(moment)
            state = True
        elif value <= low_level:
            if state is True:
                falling.append(moment)
            state = False
    return rising, falling


def edges(time, values, low, high):
    """Return (rising, falling) crossing times with hysteresis between low and high.

    A rising edge is the first sample at or above high after the signal was at or below low,
    and a falling edge the reverse, so ringing between the levels is not counted.
    """
    time, values = _checked(time, values)
    if not low < high:
        raise EdgeError(f"low level {low} is not below high level {high}")
    return _hysteresis(time, values, np.full_like(values, low), np.full_like(values, high))


def supply_edges(time, values, supply, low_fraction, high_fraction):
    """Return (rising, falling) with levels that are fractions of the supply at each sample."""
    time, values = _checked(time, values)
    _, supply = _checked(time, supply, "supply")
    if not 0 < low_fraction < high_fraction:
        raise EdgeError(f"fractions {low_fraction} and {high_fraction} are not 0 < low < high")
    if np.any(supply <= 0):
        raise EdgeError("supply is not positive")
    return _hysteresis(time, values, low_fraction * supply, high_fraction * supply)


def first_crossing(time, values, reference, start, direction):
    """First time at or after start where values crosses reference; None when it never does.

    direction is -1 for values falling below reference and +1 for rising above it. A signal
    already past the reference at start crosses at start.
    """
    time, values = _checked(time, values)
    _, reference = _checked(time, reference, "reference")
    if direction not in (-1, 1):
        raise EdgeError(f"direction must be -1 or 1, not {direction}")
    if start < time[0] or start > time[-1]:
        raise EdgeError(f"{start} lies outside the waveform")
    difference = direction * (values - reference)
    if float(np.interp(start, time, difference)) > 0:
        return float(start)
    later = np.flatnonzero((time > start) & (difference > 0))
    if later.size == 0:
        return None
    index = int(later[0])
    before_time = max(float(time[index - 1]), start)
    before = float(np.interp(before_time, time, difference))
    now = float(difference[index])
    return before_time + (float(time[index]) - before_time) * (-before) / (now - before)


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
