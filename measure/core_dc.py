"""Core DC bench figures"""

import os
import sys

from measure import rf

# averaged over the last microsecond of the written run, which starts after the pump has settled
WINDOW = 1.0e-6


def measure(path, window=WINDOW):
    vectors = rf.read_wrdata(path)
    time = rf.column(vectors, "time")
    # ngspice's first written point can fall a step after the run's start, so a few ps may lack
    if time[-1] - time[0] < 0.99 * window:
        raise rf.MeasureError(f"{path}: {(time[-1] - time[0]) * 1e6:.3g} us of data, {window * 1e6:.3g} us needed")
    t0, t1 = rf.whole_periods(max(time[-1] - window, time[0]), time[-1])
    print(f"core_dc: window {t0 * 1e6:.4f} to {t1 * 1e6:.4f} us", file=sys.stderr)

    # current into the hold source, and its drift between the window's halves
    held = rf.column(vectors, "i(vhold)")
    middle = rf.whole_periods(t0, (t0 + t1) / 2)[1]
    figures = {"iout_ua": rf.average(time, held, t0, t1) * 1e6}
    figures["drift_ua"] = (rf.average(time, held, middle, t1) - rf.average(time, held, t0, middle)) * 1e6

    # carrier at the chip's pins, pad estimates included
    voltage = rf.fundamental(time, rf.column(vectors, "v(rfp)") - rf.column(vectors, "v(rfn)"), t0, t1)
    current = rf.fundamental(time, rf.column(vectors, "i(vsense_chip)"), t0, t1)
    figures["rfp_amplitude_v"] = abs(voltage)
    figures["input_ff"] = rf.input_capacitance(voltage, current) * 1e15
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("core_dc: SIGNOFF_DIR is not set")
    path = os.path.join(folder, "core_dc.txt")
    print(f"core_dc: reading {path}", file=sys.stderr)
    for name, value in measure(path).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
