"""Core DC bench tests"""

import math

import numpy as np
import pytest

from measure import core_dc, rf
from measure.tests.test_rf import uneven_time, write_table

F = rf.CARRIER_HZ
W = 2 * math.pi * F


def bench_file(path, held, rfp_amplitude=0.9, capacitance=60e-15, start=2.5e-6, end=4.0e-6):
    # the hold source's current is held(time); the chip is a capacitance between RFP and RFN
    time = uneven_time(start, end)
    differential = rfp_amplitude * np.sin(W * time)
    columns = {
        "time": time,
        "v(xantenna.open)": 0.4 * np.sin(W * time + 0.3),
        "v(rfp)": 0.5 + differential,
        "v(rfn)": np.full_like(time, 0.5),
        "i(vsense_chip)": capacitance * rfp_amplitude * W * np.cos(W * time),
        "i(vhold)": held(time),
    }
    write_table(path, columns)
    return path


def test_held_current_with_ripple(tmp_path):
    print("core_dc: 8 uA into the hold source under a carrier ripple")
    path = bench_file(tmp_path / "core_dc.txt", lambda t: 8e-6 + 30e-6 * np.sin(2 * W * t))
    figures = core_dc.measure(path)
    assert figures["iout_ua"] == pytest.approx(8.0, abs=0.02)
    assert figures["drift_ua"] == pytest.approx(0.0, abs=0.02)


def test_current_sign_follows_the_source(tmp_path):
    print("core_dc: a current drawn from the hold source reads negative")
    path = bench_file(tmp_path / "core_dc.txt", lambda t: np.full_like(t, -3e-6))
    assert core_dc.measure(path)["iout_ua"] == pytest.approx(-3.0, abs=0.01)


def test_drift_both_ways(tmp_path):
    print("core_dc: a rising and a falling current give drifts of opposite sign")
    rising = core_dc.measure(bench_file(tmp_path / "rising.txt", lambda t: 4e-6 + 2.0 * (t - 3.0e-6)))
    falling = core_dc.measure(bench_file(tmp_path / "falling.txt", lambda t: 4e-6 - 2.0 * (t - 3.0e-6)))
    # 2 A/s over half a microsecond between the halves' centres is 1 uA
    assert rising["drift_ua"] == pytest.approx(1.0, rel=0.02)
    assert falling["drift_ua"] == pytest.approx(-1.0, rel=0.02)
    # the window's mean sits at its centre, 3.5 us
    assert rising["iout_ua"] == pytest.approx(5.0, abs=0.01)
    assert falling["iout_ua"] == pytest.approx(3.0, abs=0.01)


def test_carrier_figures(tmp_path):
    print("core_dc: amplitude and input capacitance of a known capacitor")
    low = core_dc.measure(bench_file(tmp_path / "low.txt", lambda t: np.full_like(t, 5e-6), 0.8, 40e-15))
    high = core_dc.measure(bench_file(tmp_path / "high.txt", lambda t: np.full_like(t, 5e-6), 0.4, 80e-15))
    assert low["rfp_amplitude_v"] == pytest.approx(0.8, rel=3e-3)
    assert high["rfp_amplitude_v"] == pytest.approx(0.4, rel=3e-3)
    assert low["input_ff"] == pytest.approx(40.0, rel=3e-3)
    assert high["input_ff"] == pytest.approx(80.0, rel=3e-3)


def test_short_run_fails(tmp_path):
    print("core_dc: less than the window of data fails")
    path = bench_file(tmp_path / "core_dc.txt", lambda t: np.full_like(t, 5e-6), start=3.5e-6)
    with pytest.raises(rf.MeasureError):
        core_dc.measure(path)


def test_missing_and_garbled_input_fail(tmp_path):
    print("core_dc: missing file, missing column and garbled value fail")
    with pytest.raises(rf.MeasureError):
        core_dc.measure(tmp_path / "absent.txt")
    path = bench_file(tmp_path / "core_dc.txt", lambda t: np.full_like(t, 5e-6))
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("i(vhold)", "i(vother)")] + lines[1:]) + "\n")
    with pytest.raises(rf.MeasureError):
        core_dc.measure(path)
    path.write_text("\n".join(lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:]) + "\n")
    with pytest.raises(rf.MeasureError):
        core_dc.measure(path)
