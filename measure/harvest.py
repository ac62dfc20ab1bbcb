"""Harvest bench figures"""

import os
import sys

from measure import rf

CLOCK_PERIOD = 520.8e-9
HELD_SUPPLY = 1.0
SETTLED_CLOCKS = 2


def measure(path):
    vectors = rf.read_wrdata(path)
    time = rf.column(vectors, "time")

    # last two clock periods, snapped to whole carrier periods
    t0, t1 = rf.whole_periods(time[-1] - SETTLED_CLOCKS * CLOCK_PERIOD, time[-1])
    print(f"harvest: window {t0 * 1e6:.4f} to {t1 * 1e6:.4f} us", file=sys.stderr)

    def mean(name):
        return rf.average(time, rf.column(vectors, name), t0, t1)

    # DC figures; a bench source's current is positive flowing into it
    figures = {}
    # the blocks sit on their own sources, so what they draw is taken from the delivered current
    block_currents = [-mean(f"i(v{name}_supply)") for name in ("limiter", "reset", "slicer")]
    figures["iout_ua"] = (mean("i(vhold)") - sum(block_currents)) * 1e6
    figures["blocks_nw"] = HELD_SUPPLY * sum(block_currents) * 1e9
    figures["limiter_na"] = block_currents[0] * 1e9

    # carrier figures at the chip's RFP pin
    differential = rf.column(vectors, "v(rfp)") - rf.column(vectors, "v(rfn)")
    voltage = rf.fundamental(time, differential, t0, t1)
    current = rf.fundamental(time, rf.column(vectors, "i(vsense_chip)"), t0, t1)
    figures["rfp_amplitude_v"] = abs(voltage)
    figures["input_ff"] = rf.input_capacitance(voltage, current) * 1e15
    source = rf.fundamental(time, rf.column(vectors, "v(xantenna.open)") - rf.column(vectors, "v(rfn)"), t0, t1)
    figures["source_amplitude_v"] = abs(source)

    # open switch branch
    figures["switch_drain_min_v"] = rf.switch_lowest(vectors, t0, t1, core="xrectifier")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("harvest: SIGNOFF_DIR is not set")
    path = os.path.join(folder, "harvest.txt")
    print(f"harvest: reading {path}", file=sys.stderr)
    for name, value in measure(path).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
