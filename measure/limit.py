"""Supply ringing and device stress on the limit bench"""

import os
import sys
from pathlib import Path

import numpy as np

from measure import rawfile

CARRIER_HZ = 2.45e9
STEP_A = 100e-6
SETTLED_S = 1e-6
PEAK_V = 5e-3

# settled clamp: from HOLD_S after the supply first reaches HOLD_FRACTION of its level before the
# load step, up to the step; the cold start is everything before that window
HOLD_FRACTION = 0.95
HOLD_S = 0.5e-6
SHORTEST_WINDOW_S = 0.2e-6

# node name on the bench, vector name in the raw file; VSS is the bench ground
NODES = {
    "vss": None,
    "vdd": "v(vdd)",
    "rfn": "v(rfn)",
    "mod": "v(mod)",
    "pump_low": "v(xfrontend.xrectifier.pump_low)",
    "pump_high": "v(xfrontend.xrectifier.pump_high)",
    "switch_p": "v(xfrontend.xrectifier.switch_p)",
    "switch_n": "v(xfrontend.xrectifier.switch_n)",
    "clamp": "v(xfrontend.clamp)",
    "detector_in": "v(xfrontend.xslicer.clamp)",
    "envelope": "v(xfrontend.xslicer.env)",
}

# name, type, drain, gate, source, body (the well of a PMOS), as in the circuits
DEVICES = [
    ("rectifier XMclamp_low", "n", "vss", "vss", "pump_low", "vss"),
    ("rectifier XMpeak_low", "p", "rfn", "rfn", "pump_low", "rfn"),
    ("rectifier XMclamp_high", "p", "pump_high", "pump_high", "rfn", "pump_high"),
    ("rectifier XMpeak_high", "p", "vdd", "vdd", "pump_high", "vdd"),
    ("rectifier XMswitch", "n", "switch_p", "mod", "switch_n", "vss"),
    ("rectifier XMleak_p", "n", "switch_p", "mod", "vss", "vss"),
    ("rectifier XMleak_n", "n", "switch_n", "mod", "vss", "vss"),
    # overload device, driven by the limiter's CLAMP
    ("rectifier XMoverload", "n", "switch_p", "clamp", "switch_n", "vss"),
    ("slicer XMclamp", "n", "vss", "vss", "detector_in", "vss"),
    ("slicer XMdetect", "n", "detector_in", "detector_in", "envelope", "vss"),
]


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
    k = above[0]
    if k == 0:
        raise rawfile.RawFileError("the load is on from the start")
    return float(np.interp(STEP_A, load[k - 1 : k + 1], time[k - 1 : k + 1]))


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


def clamp_window(centres, levels, step):
    """Start of the settled clamp window, which ends at the load step."""
    before = levels[(centres < step) & (centres >= step - HOLD_S)]
    if before.size == 0:
        raise rawfile.RawFileError("no supply before the load step")
    reached = np.flatnonzero((levels >= HOLD_FRACTION * np.mean(before)) & (centres < step))
    if reached.size == 0:
        raise rawfile.RawFileError("the supply never reaches its clamped level")
    start = float(centres[reached[0]]) + HOLD_S
    if step - start < SHORTEST_WINDOW_S:
        raise rawfile.RawFileError(
            f"the clamp holds from {start * 1e6:.2f} us, too late for the step at {step * 1e6:.2f} us"
        )
    return start


def junctions(kind, drain, gate, source, body):
    """(anode, cathode) of each junction that must not conduct.

    A junction parallel to the device's own diode, in the same direction, may conduct.
    """
    if kind == "n":
        diodes = [(body, drain), (body, source)]
        own = (drain, source) if gate == drain else None
    else:
        diodes = [(drain, body), (source, body), ("vss", body)]
        own = (source, drain) if gate == drain else None
    return [pair for pair in diodes if pair != own and pair[0] != pair[1]]


def stress(voltages, mask):
    """Largest gate, drain and junction-forward voltages over the samples in mask, with the devices."""
    if not np.any(mask):
        raise rawfile.RawFileError("the stress window holds no samples")

    def worst(difference):
        return float(np.max(difference[mask]))

    gate = (-np.inf, "")
    drain = (-np.inf, "")
    forward = (-np.inf, "")
    for name, kind, d, g, s, b in DEVICES:
        for other in (d, s):
            value = worst(np.abs(voltages[g] - voltages[other]))
            if value > gate[0]:
                gate = (value, name)
        value = worst(np.abs(voltages[d] - voltages[s]))
        if value > drain[0]:
            drain = (value, name)
        for anode, cathode in junctions(kind, d, g, s, b):
            value = worst(voltages[anode] - voltages[cathode])
            if value > forward[0]:
                forward = (value, name)
    return gate, drain, forward


def node_voltages(waves, length):
    voltages = {}
    for node, vector in NODES.items():
        if vector is None:
            voltages[node] = np.zeros(length)
            continue
        values = rawfile.signal(waves, vector)
        if values.size != length or not np.all(np.isfinite(values)):
            raise rawfile.RawFileError(f"{vector} is short or holds values that are not numbers")
        voltages[node] = values
    return voltages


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
    result = {
        "ring_peaks": count_peaks(levels[after], settled),
        "vdd_settled_v": settled,
        "vdd_step_min_v": float(np.min(levels[after])),
    }

    start = clamp_window(centres, levels, step)
    voltages = node_voltages(waves, time.size)
    held = (time >= start) & (time < step)
    cold = time < start
    for prefix, mask in (("", held), ("startup_", cold)):
        gate, drain, forward = stress(voltages, mask)
        result[f"{prefix}gate_stress_v"] = gate[0]
        result[f"{prefix}drain_stress_v"] = drain[0]
        result[f"{prefix}junction_forward_v"] = forward[0]
        result[f"_{prefix}devices"] = (gate[1], drain[1], forward[1])
    result["_window"] = (start, step)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'limit.raw'}", file=sys.stderr)
    result = figures(rawfile.read(folder / "limit.raw"))
    start, step = result["_window"]
    print(f"settled clamp window {start * 1e6:.2f} to {step * 1e6:.2f} us", file=sys.stderr)
    for prefix in ("", "startup_"):
        gate, drain, forward = result[f"_{prefix}devices"]
        print(f"{prefix or 'settled '}worst devices: gate {gate}, drain {drain}, junction {forward}", file=sys.stderr)
    for name, value in result.items():
        if not name.startswith("_"):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
