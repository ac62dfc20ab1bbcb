"""Slicer edges over a carrier interrupt or a carrier step"""

import argparse
import os
import sys

import numpy as np

from measure import edges, rawfile

# RX levels as fractions of the supply: a dip to mid-supply is an edge, a 0.25 V clock spike at 0.9 V is not
LOW_FRACTION = 0.6
HIGH_FRACTION = 0.8

# edges are counted from this long before the carrier stops, once the reference has settled
PRE_STOP_S = 1.5e-6


class GapError(ValueError):
    pass


def carrier_edges(time, envelope):
    """Carrier stop and return times, where each edge starts, from the bench's envelope node (0 to 1)."""
    rising, falling = edges.edges(time, envelope, 0.25, 0.75)
    if len(falling) != 1 or len(rising) != 1:
        raise GapError(f"expected one carrier stop and one return, found {len(falling)} and {len(rising)}")
    if rising[0] <= falling[0]:
        raise GapError("carrier returns before it stops")

    # time each edge from where the carrier starts to move
    on = np.flatnonzero((time < falling[0]) & (envelope >= 0.95))
    off = np.flatnonzero((time < rising[0]) & (envelope <= 0.05))
    if on.size == 0 or off.size == 0:
        raise GapError("the carrier never settles on or off around its edges")
    stop, back = float(time[on[-1]]), float(time[off[-1]])
    return stop, back


def analog_delay(time, envelope, reference, start, stop, direction):
    """Time from start until the envelope crosses the reference; the whole window when it never does."""
    crossing = edges.first_crossing(time, envelope, reference, start, direction)
    if crossing is None or crossing > stop:
        print(f"no crossing between {start * 1e6:.3f} and {stop * 1e6:.3f} us", file=sys.stderr)
        return stop - start
    return crossing - start


def gap_figures(time, carrier, rx, vdd, envelope, reference):
    """Figures of the gap bench: RX edges, analog delays, lowest supply and margin."""
    stop, back = carrier_edges(time, carrier)
    start = stop - PRE_STOP_S
    if start <= time[0]:
        raise GapError(f"carrier stops at {stop * 1e6:.2f} us, before the reference can settle")
    rising, falling = edges.supply_edges(time, rx, vdd, LOW_FRACTION, HIGH_FRACTION)
    after_stop = time >= stop
    return {
        "falling": edges.count_between(falling, start, time[-1]),
        "rising": edges.count_between(rising, start, time[-1]),
        "fall_delay_ns": analog_delay(time, envelope, reference, stop, back, -1) * 1e9,
        "rise_delay_ns": analog_delay(time, envelope, reference, back, time[-1], 1) * 1e9,
        "vdd_min_v": float(np.min(vdd[after_stop])),
        "margin_mv": float(np.interp(back, time, reference - envelope)) * 1e3,
    }


def step_figures(time, carrier, rx, vdd):
    """Figures of the step bench: RX driven low by the step, and high again at the end."""
    _, falling = edges.edges(time, carrier, 0.5, 0.9)
    if len(falling) != 1:
        raise GapError(f"expected one carrier step, found {len(falling)}")
    step = falling[0]
    rising, dropped = edges.supply_edges(time, rx, vdd, LOW_FRACTION, HIGH_FRACTION)
    dropped = [moment for moment in dropped if moment >= step]
    high_at_end = rx[-1] >= HIGH_FRACTION * vdd[-1]
    low_s = 0.0
    for moment in dropped:
        later = [edge for edge in rising if edge > moment]
        low_s += (later[0] if later else time[-1]) - moment
    return {
        "dropped": int(bool(dropped)),
        "recovered": int(bool(dropped) and high_at_end),
        "low_us": low_s * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", action="store_true", help="judge the carrier step bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    options = parser.parse_args(argv)
    if not options.dir:
        raise GapError("no run folder: set SIGNOFF_DIR or pass --dir")

    name = "gap_step.raw" if options.step else "gap.raw"
    path = os.path.join(options.dir, name)
    print(f"reading {path}", file=sys.stderr)
    waves = rawfile.read(path)
    time = rawfile.signal(waves, "time")
    carrier = rawfile.signal(waves, "v(env)")
    rx = rawfile.signal(waves, "v(rx)")
    vdd = rawfile.signal(waves, "v(vdd)")
    if options.step:
        figures = step_figures(time, carrier, rx, vdd)
    else:
        envelope = rawfile.signal(waves, "v(xfrontend.xslicer.env)")
        reference = rawfile.signal(waves, "v(xfrontend.xslicer.ref)")
        figures = gap_figures(time, carrier, rx, vdd, envelope, reference)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
