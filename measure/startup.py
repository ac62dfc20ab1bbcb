"""Start-up figures from the startup bench"""

import os
import sys
from pathlib import Path

import numpy as np

from measure import rawfile

RELEASE_FRACTION = 0.5
LOWEST_RELEASE_V = 0.7


def release(time, supply, reset, lowest_v=LOWEST_RELEASE_V):
    """Time and supply of the first rising crossing of RST_N through half the supply above lowest_v, or None."""
    above = reset > RELEASE_FRACTION * supply
    valid = supply > lowest_v
    rising = np.flatnonzero(~above[:-1] & above[1:] & valid[1:]) + 1
    if rising.size == 0:
        return None
    index = rising[0]
    return float(time[index]), float(supply[index])


def figures(waves):
    time = rawfile.signal(waves, "time")
    supply = rawfile.signal(waves, "v(vdd)")
    reset = rawfile.signal(waves, "v(rst_n)")
    if time.size < 2 or time[-1] <= 0:
        raise rawfile.RawFileError("the run holds no transient")
    found = release(time, supply, reset)
    if found is None:
        return {"started": 0, "end_us": time[-1] * 1e6, "vdd_end_v": supply[-1]}
    at, level = found
    return {"started": 1, "release_us": at * 1e6, "vdd_release_v": level}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'startup.raw'}", file=sys.stderr)
    for name, value in figures(rawfile.read(folder / "startup.raw")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
