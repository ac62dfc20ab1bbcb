"""Supply ringing after the limit bench's load step"""

import os
import sys
from pathlib import Path

import numpy as np

from measure import rawfile

CARRIER_HZ = 2.45e9
STEP_A = 100e-6
SETTLED_S = 1e-6
PEAK_V = 5e-3


def period_means(time, values, period=1 / CARRIER_HZ):
    """Means over whole carrier periods, so the RF ripple does not read as peaks."""
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise rawfile.RawFileError("time is missing or not increasing")
    edges = np.arange(time[0], time[-1], period)
    if edges.size < 3:
        raise rawfile.RawFileError("the run is shorter than three carrier periods")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    at_edges = np.interp(edges, time, area)
    return edges[:-1] + period / 2, np.diff(at_edges) / period


def step_time(time, load):
    """First time the load current passes STEP_A."""
    above = np.flatnonzero(load > STEP_A)
    if above.size == 0:
        raise rawfile.RawFileError(f"the load never passes {STEP_A * 1e6:g} uA")
    return float(time[above[0]])


def count_peaks(levels, settled, threshold=PEAK_V):
    """Rises of the supply through settled + threshold.

    A peak is counted when the supply comes up through the threshold from below, and the next one
    only after it has fallen below settled + threshold / 2. A supply that starts above the threshold
    and falls away from it has no peak.
    """
    high = settled + threshold
    low = settled + threshold / 2
    armed = levels[0] < high
    peaks = 0
    for level in levels[1:]:
        if armed and level >= high:
            peaks += 1
            armed = False
        elif not armed and level < low:
            armed = True
    return peaks


def figures(waves):
    time = rawfile.signal(waves, "time")
    supply = rawfile.signal(waves, "v(vdd)")
    load = rawfile.signal(waves, "i(vload_sense)")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(load))):
        raise rawfile.RawFileError("the vectors hold values that are not numbers")
    step = step_time(time, load)
    if time[-1] - step < 2 * SETTLED_S:
        raise rawfile.RawFileError("the run ends too soon after the load step to settle")
    centres, levels = period_means(time, supply)
    after = centres >= step
    settled = float(np.mean(levels[centres >= time[-1] - SETTLED_S]))
    return {
        "ring_peaks": count_peaks(levels[after], settled),
        "vdd_settled_v": settled,
        "vdd_step_min_v": float(np.min(levels[after])),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'limit.raw'}", file=sys.stderr)
    for name, value in figures(rawfile.read(folder / "limit.raw")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
