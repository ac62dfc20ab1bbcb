"""RF measurements"""

import cmath
import math

import numpy as np

CARRIER_HZ = 2.45e9
ANTENNA_OHM = 300.0


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Return {name: array} from an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Names are lower case; the first column is the scale (time).
    """
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: the scale does not rise")
    return {name: table[:, column] for column, name in enumerate(names)}


def column(vectors, name):
    """Return one named vector, failing with the names that were found."""
    try:
        return vectors[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name!r} (found: {', '.join(sorted(vectors))})") from None


def whole_periods(start, end, frequency=CARRIER_HZ):
    """Return the window (t0, t1) of whole periods, counted from time 0, inside [start, end]."""
    period = 1.0 / frequency
    first = math.ceil(start / period - 1e-9)
    last = math.floor(end / period + 1e-9)
    if last - first < 1:
        raise MeasureError(f"no whole period of {frequency:g} Hz between {start:g} and {end:g} s")
    return first * period, last * period


def _resample(time, signal, t0, t1, points):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("time and signal differ in shape")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise, with two samples at least")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("signal has values that are not finite")
    if t0 < time[0] - 1e-15 or t1 > time[-1] + 1e-15 or t1 <= t0:
        raise MeasureError(f"window {t0:g} to {t1:g} s lies outside the data {time[0]:g} to {time[-1]:g} s")
    grid = t0 + (t1 - t0) * np.arange(points) / points
    return _hermite(time, signal, grid)


def _hermite(time, signal, grid):
    # cubic Hermite with three-point slopes; linear interpolation at 20 points a period
    # would shrink a carrier's amplitude by almost 1%
    if time.size < 3:
        return np.interp(grid, time, signal)
    h = np.diff(time)
    slope = np.empty_like(signal)
    h0, h1 = h[:-1], h[1:]
    slope[1:-1] = (h0 ** 2 * signal[2:] - h1 ** 2 * signal[:-2] + (h1 ** 2 - h0 ** 2) * signal[1:-1]) / (
        h0 * h1 * (h0 + h1))
    slope[0] = (signal[1] - signal[0]) / h[0]
    slope[-1] = (signal[-1] - signal[-2]) / h[-1]
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, time.size - 2)
    step = h[index]
    s = (grid - time[index]) / step
    return ((2 * s ** 3 - 3 * s ** 2 + 1) * signal[index] + (s ** 3 - 2 * s ** 2 + s) * step * slope[index]
            + (-2 * s ** 3 + 3 * s ** 2) * signal[index + 1] + (s ** 3 - s ** 2) * step * slope[index + 1])


def fundamental(time, signal, t0, t1, frequency=CARRIER_HZ, points_per_period=64):
    """Return the complex amplitude of the fundamental over whole periods in [t0, t1].

    The non-uniform time grid is resampled; a*sin(w t + p) gives a*exp(j(p - pi/2)), so
    a sine at time 0 reads as -j*a and a cosine as a.
    """
    w0, w1 = whole_periods(t0, t1, frequency)
    periods = round((w1 - w0) * frequency)
    points = periods * points_per_period
    samples = _resample(time, signal, w0, w1, points)
    grid = w0 + (w1 - w0) * np.arange(points) / points
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def average(time, signal, t0, t1, points_per_period=64, frequency=CARRIER_HZ):
    """Return the mean of a signal over whole carrier periods in [t0, t1]."""
    w0, w1 = whole_periods(t0, t1, frequency)
    periods = round((w1 - w0) * frequency)
    return float(np.mean(_resample(time, signal, w0, w1, periods * points_per_period)))


def extreme(time, signal, t0, t1, lowest=True):
    """Return the lowest (or highest) sample in [t0, t1]."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = (time >= t0) & (time <= t1)
    if not np.any(inside):
        raise MeasureError(f"no samples between {t0:g} and {t1:g} s")
    return float(signal[inside].min() if lowest else signal[inside].max())


def available_power(source_amplitude, ohm=ANTENNA_OHM):
    """Return the available power of a source of open-circuit amplitude behind ohm."""
    if not source_amplitude > 0:
        raise MeasureError(f"source amplitude {source_amplitude!r} is not positive")
    return source_amplitude ** 2 / (8.0 * ohm)


def efficiency_pct(dc_power, source_amplitude, ohm=ANTENNA_OHM):
    """Return DC output power over the available power, in percent."""
    return 100.0 * dc_power / available_power(source_amplitude, ohm)


def reflection(voltage, current, ohm=ANTENNA_OHM):
    """Return the reflection of a port from the phasors of its voltage and inflowing current."""
    if current == 0:
        raise MeasureError("no current at the port")
    impedance = voltage / current
    return (impedance - ohm) / (impedance + ohm)


def reflection_change(open_state, closed_state, ohm=ANTENNA_OHM):
    """Return |G1 - G0| from (voltage, current) phasor pairs of the two states."""
    return abs(reflection(*closed_state, ohm=ohm) - reflection(*open_state, ohm=ohm))


def input_capacitance(voltage, current, frequency=CARRIER_HZ):
    """Return the parallel capacitance of the admittance current/voltage."""
    if voltage == 0:
        raise MeasureError("no voltage at the port")
    return (current / voltage).imag / (2 * math.pi * frequency)


def phase_degrees(value):
    return math.degrees(cmath.phase(value))


def switch_lowest(vectors, t0, t1, core="xfrontend.xrectifier"):
    """Lowest voltage of the open switch's two coupled nodes over [t0, t1]; core is the core's instance path."""
    time = column(vectors, "time")
    return min(extreme(time, column(vectors, f"v({core}.switch_{side})"), t0, t1) for side in ("p", "n"))
