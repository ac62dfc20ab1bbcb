"""Tests of the limiter ringing measurement"""

import numpy as np
import pytest

from measure import limit, rawfile

STEP_S = 4e-6


def run(response, ripple_v=0.0, end_s=8e-6, points=200001, rise_s=0.0, nodes=None):
    """A supply settled at 1.2 V that answers the load step with response(seconds after it).

    The supply rises linearly over rise_s from 0 V; nodes maps node names of measure.limit to
    functions of (time, supply) that replace the quiet defaults.
    """
    time = np.linspace(0, end_s, points)
    after = np.clip(time - STEP_S, 0, None)
    supply = 1.2 * (np.clip(time / rise_s, 0, 1) if rise_s else np.ones_like(time))
    supply = supply + np.where(time >= STEP_S, response(after), 0.0)
    supply = supply + ripple_v * np.sin(2 * np.pi * 2 * limit.CARRIER_HZ * time)
    load = np.where(time >= STEP_S, 200e-6, 0.0)
    quiet = {
        "rfn": lambda t, v: v / 2,
        "pump_high": lambda t, v: np.maximum(v - 0.3, 0.0),
    }
    quiet.update(nodes or {})
    waves = {"time": time, "v(vdd)": supply, "i(vload_sense)": load}
    for node, vector in limit.NODES.items():
        if vector is not None and vector != "v(vdd)":
            waves[vector] = quiet[node](time, supply) if node in quiet else np.zeros_like(time)
    return waves


def spike(height_v, at_s, base_v=0.0):
    """A node at base_v with a 5 ns Gaussian spike to height_v at at_s."""
    return lambda t, v: base_v + (height_v - base_v) * np.exp(-(((t - at_s) / 5e-9) ** 2))


def stress_run(**nodes):
    """A supply rising over 1 us, so the settled window starts near 0.95 + 0.5 = 1.45 us."""
    return limit.figures(run(lambda t: 0 * t, rise_s=1e-6, nodes=nodes))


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


def test_mid_ramp_load_sets_the_step_time():
    # a 1 us ramp to 200 uA passes 100 uA half way; 50 or 200 uA would read 0.25 us early or fail
    print("load step on a 1 us ramp")
    time = np.linspace(0, 8e-6, 80001)
    load = np.clip((time - STEP_S) / 1e-6, 0, 1) * 200e-6
    assert limit.step_time(time, load) == pytest.approx(STEP_S + 0.5e-6, abs=2e-9)


def test_settled_level_is_the_last_microsecond():
    # a slow recovery still moving at the end: the last 1 us reads 1.19843 V, 2 us 1.19708 V, 0.5 us 1.19881 V
    print("settled level over the last microsecond")
    result = limit.figures(run(lambda t: -0.05 * np.exp(-t / 1e-6)))
    assert result["vdd_settled_v"] == pytest.approx(1.2 - 0.05 * (np.exp(-3) - np.exp(-4)), abs=1e-4)


def test_overshoot_of_7_mv_is_a_peak():
    print("overshoot of 7 mV")
    result = limit.figures(run(lambda t: 0.007 * np.exp(-((t - 0.3e-6) / 0.1e-6) ** 2)))
    assert result["ring_peaks"] == 1


def test_stress_window_follows_the_hold_time():
    # the spike at 1.3 us belongs to the cold start and the one at 1.7 us to the settled clamp;
    # half or twice the hold time, or half the level fraction, moves one of them across
    print("stress window start")
    result = stress_run(mod=lambda t, v: spike(1.0, 1.3e-6)(t, v) + spike(0.8, 1.7e-6)(t, v))
    assert result["gate_stress_v"] == pytest.approx(0.8, abs=0.01)
    assert result["startup_gate_stress_v"] == pytest.approx(1.0, abs=0.01)
    assert result["_window"][0] == pytest.approx(1.45e-6, abs=5e-9)


def test_gate_stress_picks_the_worst_device_in_both_orders():
    print("slicer detector against switch gate, both orders")
    first = stress_run(detector_in=spike(0.9, 2e-6), mod=spike(1.1, 2.5e-6))
    second = stress_run(detector_in=spike(1.1, 2e-6), mod=spike(0.9, 2.5e-6))
    assert first["gate_stress_v"] == pytest.approx(1.1, abs=0.01)
    assert second["gate_stress_v"] == pytest.approx(1.1, abs=0.01)
    assert "slicer" in second["_devices"][0]
    assert "slicer" not in first["_devices"][0]


def test_gate_and_drain_stress_are_kept_apart():
    # the switch gate spike moves no drain; the quiet drain stress is rfn to pump_low, 0.6 V
    print("gate spike against drain stress")
    result = stress_run(mod=spike(1.4, 2e-6))
    assert result["gate_stress_v"] == pytest.approx(1.4, abs=0.01)
    assert result["drain_stress_v"] == pytest.approx(0.6, abs=0.01)


def test_drain_stress_of_the_switch_node():
    print("switch drain swinging below ground")
    result = stress_run(switch_p=spike(-1.7, 2e-6))
    assert result["drain_stress_v"] == pytest.approx(1.7, abs=0.01)


def test_junction_in_its_own_diode_direction_is_allowed():
    # pump_low below ground forward-biases only the lower clamp's own junction
    print("lower clamp node at -0.6 V")
    result = stress_run(pump_low=spike(-0.6, 2e-6))
    assert result["junction_forward_v"] == pytest.approx(0.0, abs=0.01)


def test_junction_forward_picks_the_worst_in_both_orders():
    # pump_high below ground forward-biases the upper clamp's well; switch_p below ground the
    # switch, leaker and overload drains
    print("upper clamp well against switch drain, both orders")
    first = stress_run(pump_high=spike(-0.4, 2e-6, 0.9), switch_p=spike(-0.25, 2.5e-6))
    second = stress_run(pump_high=spike(-0.25, 2e-6, 0.9), switch_p=spike(-0.4, 2.5e-6))
    assert first["junction_forward_v"] == pytest.approx(0.4, abs=0.01)
    assert second["junction_forward_v"] == pytest.approx(0.4, abs=0.01)
    assert "XMclamp_high" in first["_devices"][2]
    assert "XMclamp_high" not in second["_devices"][2]


def test_reverse_bias_is_not_forward():
    print("well above its node")
    result = stress_run(pump_high=lambda t, v: 0.9 + 0 * t)
    assert result["junction_forward_v"] <= 1e-9


def test_missing_node_vector_fails():
    print("missing switch node")
    waves = run(lambda t: 0 * t, rise_s=1e-6)
    del waves["v(xfrontend.xrectifier.switch_p)"]
    with pytest.raises(rawfile.RawFileError):
        limit.figures(waves)


def test_garbled_node_vector_fails():
    print("not-a-number on the switch node")
    waves = run(lambda t: 0 * t, rise_s=1e-6)
    waves["v(xfrontend.xrectifier.switch_p)"][5000] = np.nan
    with pytest.raises(rawfile.RawFileError):
        limit.figures(waves)


def test_supply_settling_at_the_step_fails():
    print("supply still rising at the load step")
    with pytest.raises(rawfile.RawFileError):
        limit.figures(run(lambda t: 0 * t, rise_s=3.9e-6))
