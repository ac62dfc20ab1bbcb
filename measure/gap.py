"""Slicer edges over a carrier interrupt or a carrier step"""

import argparse
import os
import sys

import numpy as np

from measure import edges, rawfile

# RX logic levels, below and above the half supply over the whole 0.9 to 1.32 V range
LOW_V = 0.3
HIGH_V = 0.6

# edges are counted once the reference has settled, 6 clocks after the carrier starts
SETTLE_S = 3.2e-6


class GapError(ValueError):
    pass


def carrier_edges(time, envelope):
    """Carrier stop and return times from the bench's envelope node (0 to 1)."""
    rising, falling = edges.edges(time, envelope, 0.25, 0.75)
    if len(falling) != 1 or len(rising) != 1:
        raise GapError(f"expected one carrier stop and one return, found {len(falling)} and {len(rising)}")
    if rising[0] <= falling[0]:
        raise GapError("carrier returns before it stops")
    return falling[0], rising[0]


def gap_figures(time, envelope, rx, vdd):
    """Figures of the gap bench: edge counts after settling, fall delay and lowest supply."""
    stop, back = carrier_edges(time, envelope)
    if stop <= SETTLE_S:
        raise GapError(f"carrier stops at {stop * 1e6:.2f} us, before the reference settles")
    rising, falling = edges.edges(time, rx, LOW_V, HIGH_V)
    after_stop = [moment for moment in falling if moment >= stop]
    if not after_stop:
        raise GapError("RX never falls after the carrier stops")
    return {
        "falling": edges.count_between(falling, SETTLE_S, time[-1]),
        "rising": edges.count_between(rising, SETTLE_S, time[-1]),
        "fall_delay_ns": (after_stop[0] - stop) * 1e9,
        "vdd_min_v": float(np.min(vdd)),
    }


def step_figures(time, envelope, rx):
    """Figures of the step bench: RX high again at the end after the carrier weakens."""
    _, falling = edges.edges(time, envelope, 0.5, 0.9)
    if len(falling) != 1:
        raise GapError(f"expected one carrier step, found {len(falling)}")
    step = falling[0]
    rising, dropped = edges.edges(time, rx, LOW_V, HIGH_V)
    high_at_end = edges.level_at(time, rx, time[-1], LOW_V, HIGH_V)
    low_s = 0.0
    for start in [moment for moment in dropped if moment >= step]:
        later = [moment for moment in rising if moment > start]
        low_s += (later[0] if later else time[-1]) - start
    return {"recovered": high_at_end, "low_us": low_s * 1e6}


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
    envelope = rawfile.signal(waves, "v(env)")
    rx = rawfile.signal(waves, "v(rx)")
    if options.step:
        figures = step_figures(time, envelope, rx)
    else:
        figures = gap_figures(time, envelope, rx, rawfile.signal(waves, "v(vdd)"))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
