"""Tests of the frame measurement"""

import numpy as np
import pytest

from measure import frame, rawfile

CARRIER = 2.45e9
IDLE = 0.2
CLOSED = -0.6


def synthetic(release_at=0.2e-6, frame_at=13.2e-6, pulses=(14.0e-6, 14.6e-6),
              dip=None, carrier_off=None, level=1.0, closed=CLOSED):
    coarse = np.arange(0, 11e-6, 10e-9)
    fine = np.arange(11e-6, 16e-6, 1 / (CARRIER * 20))
    time = np.concatenate([coarse, fine])
    supply = np.full_like(time, level)
    if dip is not None:
        supply = np.where((time > 14e-6) & (time < 14.2e-6), dip, supply)
    reset = np.where(time >= release_at, supply, 0.0)
    envelope = np.ones_like(time)
    envelope[(time >= frame_at) & (time < frame_at + 0.3e-6)] = 0.0
    if carrier_off is not None:
        envelope[(time >= carrier_off[0]) & (time < carrier_off[1])] = 0.0
    modulation = np.zeros_like(time)
    for start in pulses:
        modulation[(time >= start) & (time < start + 0.1e-6)] = 1.0
    reflection = np.where(modulation > 0.5, closed, IDLE)
    source = 0.8 * envelope * np.sin(2 * np.pi * CARRIER * time)
    port = source * (1 + reflection) / 2
    return {"time": time, "v(vdd)": supply, "v(rst_n)": reset, "v(mod)": modulation, "v(env)": envelope,
            "v(port)": port, "v(rfn)": np.zeros_like(time), "v(xantenna.open)": source}


def test_whole_reply_matches():
    result = frame.figures(synthetic())
    assert result["toggles"] == 4
    assert result["bursts"] == 2
    assert result["matched"] == 1
    assert result["armed_clocks"] == pytest.approx((13.2 - 0.2) * 1.92, abs=0.05)


def test_burst_without_carrier_is_not_counted():
    result = frame.figures(synthetic(carrier_off=(13.9e-6, 14.2e-6)))
    assert result["toggles"] == 4
    assert result["bursts"] == 1
    assert result["matched"] == 0


def test_short_reply_does_not_match():
    result = frame.figures(synthetic(pulses=(14.0e-6,)))
    assert result["toggles"] == 2
    assert result["bursts"] == 1
    assert result["matched"] == 0


def test_burst_threshold():
    # changes of 0.45 and 0.2 sit either side of the 0.3 threshold, and a factor of 2 either way moves one across
    assert frame.figures(synthetic(closed=IDLE - 0.45))["bursts"] == 2
    assert frame.figures(synthetic(closed=IDLE + 0.45))["bursts"] == 2
    assert frame.figures(synthetic(closed=IDLE - 0.2))["bursts"] == 0


def test_lowest_supply():
    assert frame.figures(synthetic(dip=0.85))["vdd_min_v"] == pytest.approx(0.85)
    assert frame.figures(synthetic(dip=0.95))["vdd_min_v"] == pytest.approx(0.95)


def test_release_on_a_low_supply_counts():
    result = frame.figures(synthetic(level=0.6))
    assert result["matched"] == 1
    assert result["vdd_min_v"] == pytest.approx(0.6)
    assert result["release_us"] == pytest.approx(0.2, abs=0.01)


def test_frame_too_soon_after_reset_fails():
    # 15.5 samples between release and frame fail, 16.5 pass
    with pytest.raises(rawfile.RawFileError):
        frame.figures(synthetic(release_at=13.2e-6 - 15.5 / 1.92e6))
    assert frame.figures(synthetic(release_at=13.2e-6 - 16.5 / 1.92e6))["matched"] == 1


def test_missing_vector_fails():
    waves = synthetic()
    del waves["v(xantenna.open)"]
    with pytest.raises(rawfile.RawFileError):
        frame.figures(waves)
