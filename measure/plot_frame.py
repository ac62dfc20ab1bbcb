"""Plot of a frame run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import rawfile  # noqa: E402


def thin(time, values, points=4000):
    """Keep the lowest and highest sample of each slice, so the carrier's envelope survives."""
    if time.size <= 2 * points:
        return time, values
    edges = np.linspace(0, time.size, points + 1).astype(int)
    keep = []
    for start, stop in zip(edges[:-1], edges[1:]):
        piece = values[start:stop]
        keep += [start + int(np.argmin(piece)), start + int(np.argmax(piece))]
    keep = np.unique(keep)
    return time[keep], values[keep]


def plot(raw, output):
    waves = rawfile.read(raw)
    time = rawfile.signal(waves, "time")
    panels = [
        ("antenna port (V)", rawfile.signal(waves, "v(port)") - rawfile.signal(waves, "v(rfn)")),
        ("VDD (V)", rawfile.signal(waves, "v(vdd)")),
        ("RST_N (V)", rawfile.signal(waves, "v(rst_n)")),
        ("RX (V)", rawfile.signal(waves, "v(rx)")),
        ("MOD (V)", rawfile.signal(waves, "v(mod)")),
    ]
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(8, 7))
    for axis, (label, values) in zip(axes, panels):
        x, y = thin(time, values)
        axis.plot(x * 1e6, y, linewidth=0.6)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    figure.suptitle(f"101 frame at -12 dBm ({raw})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    plot(arguments.raw, arguments.output)


if __name__ == "__main__":
    main()
