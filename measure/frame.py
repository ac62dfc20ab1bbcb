"""Frame decode and reply figures from the frame bench"""

import os
import sys
from pathlib import Path

import numpy as np

from measure import edges, rawfile, rf
from measure.startup import release

CLOCK_HZ = 1.92e6
ARMING_CLOCKS = 16
REPLY_EDGES = 4
REPLY_BURSTS = 2
WINDOW_PERIODS = 10
BURST_THRESHOLD = 0.3
LOW_V = 0.3
HIGH_V = 0.6


def reflections(time, port, source, return_node, start, stop, carrier):
    """Return (window starts, reflection) over windows of whole carrier periods with the carrier fully on."""
    period = 1.0 / rf.CARRIER_HZ
    width = WINDOW_PERIODS * period
    first = np.ceil(start / period) * period
    starts, values = [], []
    for begin in np.arange(first, stop - width, width):
        # slice each window with a sample to spare on both sides, so each fit costs only its own samples
        low = max(int(np.searchsorted(time, begin)) - 2, 0)
        high = min(int(np.searchsorted(time, begin + width)) + 2, time.size)
        if high - low < 4 or carrier[low:high].min() < 0.999:
            continue
        piece = slice(low, high)
        voltage = rf.fundamental(time[piece], port[piece] - return_node[piece], begin, begin + width)
        current = rf.fundamental(time[piece], (source[piece] - port[piece]) / rf.ANTENNA_OHM, begin, begin + width)
        starts.append(begin)
        values.append(rf.reflection(voltage, current))
    return np.array(starts), np.array(values)


def bursts(starts, values, reference):
    """Number of runs of windows whose reflection moves from the reference by more than the threshold.

    A window without carrier in between ends a run, so a burst is counted only where the carrier is on.
    """
    period = WINDOW_PERIODS / rf.CARRIER_HZ
    count = 0
    inside = False
    previous = None
    for begin, value in zip(starts, values):
        if previous is not None and begin - previous > 1.5 * period:
            inside = False
        moved = abs(value - reference) > BURST_THRESHOLD
        if moved and not inside:
            count += 1
        inside = moved
        previous = begin
    return count


def figures(waves):
    time = rawfile.signal(waves, "time")
    supply = rawfile.signal(waves, "v(vdd)")
    reset = rawfile.signal(waves, "v(rst_n)")
    modulation = rawfile.signal(waves, "v(mod)")
    carrier = rawfile.signal(waves, "v(env)")
    port = rawfile.signal(waves, "v(port)")
    return_node = rawfile.signal(waves, "v(rfn)")
    source = rawfile.signal(waves, "v(xantenna.open)")

    # The supply starts charged, so a release at any level counts; the supply rows judge the level.
    released = release(time, supply, reset, lowest_v=0.0)
    if released is None:
        raise rawfile.RawFileError("reset never released, so the frame was not decoded")
    release_time = released[0]
    _, carrier_stops = edges.edges(time, carrier, 0.4, 0.6)
    after = [moment for moment in carrier_stops if moment > release_time]
    if not after:
        raise rawfile.RawFileError("no carrier interrupt after reset release")
    frame_start = after[0]
    armed = (frame_start - release_time) * CLOCK_HZ
    if armed < ARMING_CLOCKS:
        raise rawfile.RawFileError(f"the frame starts {armed:.1f} clocks after reset release, fewer than {ARMING_CLOCKS}")

    rising, falling = edges.edges(time, modulation, LOW_V, HIGH_V)
    toggles = edges.count_between(rising, frame_start, time[-1]) + edges.count_between(falling, frame_start, time[-1])

    # reflection of the open switch just before the frame
    idle_voltage = rf.fundamental(time, port - return_node, frame_start - 2e-6, frame_start - 1e-6)
    idle_current = rf.fundamental(time, (source - port) / rf.ANTENNA_OHM, frame_start - 2e-6, frame_start - 1e-6)
    idle = rf.reflection(idle_voltage, idle_current)
    reply_start = rising[0] if rising else time[-1]
    starts, values = reflections(time, port, source, return_node, reply_start - 1e-6, time[-1], carrier)
    burst_count = bursts(starts, values, idle) if starts.size else 0

    window = time >= frame_start
    return {
        "matched": int(toggles == REPLY_EDGES and burst_count == REPLY_BURSTS),
        "toggles": toggles,
        "bursts": burst_count,
        "vdd_min_v": float(supply[window].min()),
        "armed_clocks": armed,
        "release_us": release_time * 1e6,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'frame.raw'}", file=sys.stderr)
    for name, value in figures(rawfile.read(folder / "frame.raw")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
