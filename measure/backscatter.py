"""Backscatter bench figures"""

import os
import sys

from measure import rf

CLOCK_PERIOD = 520.8e-9
HELD_SUPPLY = 1.0
SWITCH_CLOSES = 2.2e-6
SETTLED_CLOCKS = 2
CLOSED_SETTLE = 0.5e-6


def measure(path):
    vectors = rf.read_wrdata(path)
    time = rf.column(vectors, "time")
    if not time[0] < SWITCH_CLOSES - SETTLED_CLOCKS * CLOCK_PERIOD:
        raise rf.MeasureError(f"{path}: data start after the open window")
    if not time[-1] > SWITCH_CLOSES + CLOSED_SETTLE + CLOCK_PERIOD:
        raise rf.MeasureError(f"{path}: data end before the closed window")

    # last two clock periods before the switch closes, and the closed state after it settles
    open_window = rf.whole_periods(SWITCH_CLOSES - SETTLED_CLOCKS * CLOCK_PERIOD, SWITCH_CLOSES)
    closed_window = rf.whole_periods(SWITCH_CLOSES + CLOSED_SETTLE, time[-1])
    for label, (t0, t1) in (("open", open_window), ("closed", closed_window)):
        print(f"backscatter: {label} window {t0 * 1e6:.4f} to {t1 * 1e6:.4f} us", file=sys.stderr)

    rfn = rf.column(vectors, "v(rfn)")
    port_voltage = rf.column(vectors, "v(port)") - rfn
    port_current = rf.column(vectors, "i(vsense_chip)")
    source_voltage = rf.column(vectors, "v(xantenna.open)") - rfn

    # efficiency with the switch open
    figures = {}
    dc_power = HELD_SUPPLY * rf.average(time, rf.column(vectors, "i(vhold)"), *open_window)
    source = abs(rf.fundamental(time, source_voltage, *open_window))
    figures["iout_ua"] = dc_power / HELD_SUPPLY * 1e6
    figures["efficiency_pct"] = rf.efficiency_pct(dc_power, source)

    # reflection at the antenna port in each state
    states = []
    for window in (open_window, closed_window):
        states.append((rf.fundamental(time, port_voltage, *window), rf.fundamental(time, port_current, *window)))
    figures["gamma_open"] = abs(rf.reflection(*states[0]))
    figures["gamma_closed"] = abs(rf.reflection(*states[1]))
    figures["gamma_change"] = rf.reflection_change(states[0], states[1])

    # open switch branch
    figures["switch_drain_min_v"] = rf.switch_lowest(vectors, *open_window)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("backscatter: SIGNOFF_DIR is not set")
    path = os.path.join(folder, "backscatter.txt")
    print(f"backscatter: reading {path}", file=sys.stderr)
    for name, value in measure(path).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
