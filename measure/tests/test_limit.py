"""Tests of the limiter ringing measurement"""

import numpy as np
import pytest

from measure import limit, rawfile

STEP_S = 4e-6


def run(response, ripple_v=0.0, end_s=8e-6, points=200001):
    """A supply settled at 1.2 V that answers the load step with response(seconds after it)."""
    time = np.linspace(0, end_s, points)
    after = np.clip(time - STEP_S, 0, None)
    supply = 1.2 + np.where(time >= STEP_S, response(after), 0.0)
    supply = supply + ripple_v * np.sin(2 * np.pi * 2 * limit.CARRIER_HZ * time)
    load = np.where(time >= STEP_S, 200e-6, 0.0)
    return {"time": time, "v(vdd)": supply, "i(vload_sense)": load}


def ringing(amplitude_v, decay_s, period_s=0.5e-6):
    return lambda t: -amplitude_v * np.exp(-t / decay_s) * np.cos(2 * np.pi * t / period_s)


def test_monotonic_recovery_has_no_peak():
    print("first-order recovery")
    result = limit.figures(run(lambda t: -0.05 * np.exp(-t / 0.2e-6)))
    assert result["ring_peaks"] == 0
    assert result["vdd_settled_v"] == pytest.approx(1.2, abs=1e-3)
    assert result["vdd_step_min_v"] == pytest.approx(1.15, abs=2e-3)


def test_damped_ringing_counts_each_overshoot():
    # overshoots of 141, 71, 35, 18 and 8.8 mV, then 4.4 mV below the threshold
    print("ringing that halves each period")
    result = limit.figures(run(ringing(0.2, 0.5e-6 / np.log(2))))
    assert result["ring_peaks"] == 5


def test_faster_decay_counts_fewer_peaks():
    print("slow and fast decay")
    slow = limit.figures(run(ringing(0.2, 0.5e-6 / np.log(2))))["ring_peaks"]
    fast = limit.figures(run(ringing(0.2, 0.5e-6 / np.log(8))))["ring_peaks"]
    assert (slow, fast) == (5, 2)


def test_single_overshoot_is_one_peak():
    print("one overshoot")
    result = limit.figures(run(lambda t: 0.03 * np.exp(-((t - 0.3e-6) / 0.1e-6) ** 2)))
    assert result["ring_peaks"] == 1


def test_dip_reads_below_and_not_above():
    print("sign of the response")
    dip = limit.figures(run(lambda t: -0.03 * np.exp(-((t - 0.3e-6) / 0.1e-6) ** 2)))
    assert dip["ring_peaks"] == 0
    assert dip["vdd_step_min_v"] == pytest.approx(1.17, abs=2e-3)


def test_peaks_below_threshold_are_not_counted():
    print("overshoot of 3 mV")
    result = limit.figures(run(lambda t: 0.003 * np.exp(-((t - 0.3e-6) / 0.1e-6) ** 2)))
    assert result["ring_peaks"] == 0


def test_carrier_ripple_is_not_a_peak():
    print("20 mV ripple at twice the carrier")
    result = limit.figures(run(lambda t: -0.05 * np.exp(-t / 0.2e-6), ripple_v=0.02))
    assert result["ring_peaks"] == 0
    assert result["vdd_settled_v"] == pytest.approx(1.2, abs=1e-3)


def test_count_peaks_needs_the_fall_between_peaks():
    print("hysteresis of the counter")
    levels = np.array([1.2, 1.21, 1.2045, 1.21, 1.2, 1.21, 1.2])
    assert limit.count_peaks(levels, 1.2) == 2


def test_missing_load_vector_fails():
    print("missing vector")
    waves = run(lambda t: 0 * t)
    del waves["i(vload_sense)"]
    with pytest.raises(rawfile.RawFileError):
        limit.figures(waves)


def test_missing_load_step_fails():
    print("no load step")
    waves = run(lambda t: 0 * t)
    waves["i(vload_sense)"] = np.zeros_like(waves["time"])
    with pytest.raises(rawfile.RawFileError):
        limit.figures(waves)


def test_garbled_supply_fails():
    print("not-a-number in the supply")
    waves = run(lambda t: 0 * t)
    waves["v(vdd)"][1000] = np.nan
    with pytest.raises(rawfile.RawFileError):
        limit.figures(waves)


def test_run_ending_at_the_step_fails():
    print("run cut short")
    with pytest.raises(rawfile.RawFileError):
        limit.figures(run(lambda t: 0 * t, end_s=4.5e-6, points=50001))


def test_unreadable_file_fails(tmp_path):
    print("raw file without data")
    path = tmp_path / "limit.raw"
    path.write_text("Title: limit\nNo. Variables: 2\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
