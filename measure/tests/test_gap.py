"""Tests of measure.gap"""

import numpy as np
import pytest

from measure import edges, gap

STEP = 5e-9


def waveform(points, stop):
    """Piecewise-linear waveform from (time, value) points on a 5 ns grid."""
    time = np.arange(0.0, stop, STEP)
    moments, values = zip(*points)
    return time, np.interp(time, moments, values)


def gap_case(fall_after=600e-9, rise_after=100e-9, extra_fall=None, stop=8.55e-6):
    """An interrupt from 4.5 to 7.5 us with RX following after the given delays."""
    time, envelope = waveform([(0, 1), (4.5e-6, 1), (4.51e-6, 0), (7.5e-6, 0), (7.51e-6, 1)], stop)
    rx_points = [(0, 0), (0.3e-6, 0), (0.31e-6, 1)]
    if extra_fall is not None:
        rx_points += [(extra_fall, 1), (extra_fall + 10e-9, 0), (extra_fall + 400e-9, 0), (extra_fall + 410e-9, 1)]
    fall = 4.5e-6 + fall_after
    rise = 7.5e-6 + rise_after
    rx_points += [(fall, 1), (fall + 10e-9, 0), (rise, 0), (rise + 10e-9, 1)]
    _, rx = waveform(rx_points, stop)
    _, vdd = waveform([(0, 1.0), (4.5e-6, 1.0), (7.5e-6, 0.93), (stop, 0.95)], stop)
    return time, envelope, rx, vdd


def test_clean_interrupt():
    print("one interrupt, one edge each way")
    figures = gap.gap_figures(*gap_case(fall_after=600e-9))
    assert figures["falling"] == 1
    assert figures["rising"] == 1
    assert figures["fall_delay_ns"] == pytest.approx(605.0, abs=6.0)
    assert figures["vdd_min_v"] == pytest.approx(0.93, abs=1e-3)


def test_fall_delay_doubles():
    print("fall delay tracks a doubled delay")
    short = gap.gap_figures(*gap_case(fall_after=500e-9))["fall_delay_ns"]
    long = gap.gap_figures(*gap_case(fall_after=1000e-9))["fall_delay_ns"]
    assert long - short == pytest.approx(500.0, abs=6.0)


def test_start_up_edge_is_not_counted():
    print("the start-up edge before settling is ignored")
    figures = gap.gap_figures(*gap_case())
    assert figures["rising"] == 1


def test_extra_pulse_is_counted():
    print("a dropout before the interrupt adds an edge each way")
    figures = gap.gap_figures(*gap_case(extra_fall=3.6e-6))
    assert figures["falling"] == 2
    assert figures["rising"] == 2
    assert figures["fall_delay_ns"] == pytest.approx(605.0, abs=6.0)


def test_lowest_supply_in_either_order():
    print("lowest supply wherever it lies")
    time, envelope, rx, vdd = gap_case()
    assert gap.gap_figures(time, envelope, rx, vdd)["vdd_min_v"] == pytest.approx(0.93, abs=1e-3)
    assert gap.gap_figures(time, envelope, rx, vdd[::-1].copy())["vdd_min_v"] == pytest.approx(0.93, abs=1e-3)


def test_rx_that_never_falls_fails():
    print("RX stuck high raises")
    time, envelope, _, vdd = gap_case()
    with pytest.raises(gap.GapError):
        gap.gap_figures(time, envelope, np.ones_like(time), vdd)


def test_missing_interrupt_fails():
    print("no interrupt in the envelope raises")
    time, _, rx, vdd = gap_case()
    with pytest.raises(gap.GapError):
        gap.gap_figures(time, np.ones_like(time), rx, vdd)


def step_case(recover_after=None, stop=20e-6):
    """Carrier steps from 1 to 0.14 at 6 us; RX drops and, if given, rises again."""
    time, envelope = waveform([(0, 1), (6e-6, 1), (6.01e-6, 0.141)], stop)
    rx_points = [(0, 1), (6.6e-6, 1), (6.61e-6, 0)]
    if recover_after is not None:
        rx_points += [(6.6e-6 + recover_after, 0), (6.61e-6 + recover_after, 1)]
    _, rx = waveform(rx_points, stop)
    return time, envelope, rx


def test_step_recovers():
    print("RX returns high after the step")
    figures = gap.step_figures(*step_case(recover_after=9e-6))
    assert figures["recovered"] == 1
    assert figures["low_us"] == pytest.approx(9.0, abs=0.02)


def test_step_stuck_low():
    print("RX stuck low after the step")
    figures = gap.step_figures(*step_case())
    assert figures["recovered"] == 0
    assert figures["low_us"] == pytest.approx(13.4, abs=0.02)


def test_step_without_step_fails():
    print("no carrier step raises")
    time, _, rx = step_case(recover_after=9e-6)
    with pytest.raises(gap.GapError):
        gap.step_figures(time, np.ones_like(time), rx)


def test_missing_file_fails(tmp_path):
    print("a run folder without the raw file raises")
    with pytest.raises(FileNotFoundError):
        gap.main(["--dir", str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    print("a garbled raw file raises")
    (tmp_path / "gap.raw").write_bytes(b"Title: x\nNo. Variables: 3\n")
    with pytest.raises(ValueError):
        gap.main(["--dir", str(tmp_path)])


def test_no_folder_fails(monkeypatch):
    print("no run folder raises")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(gap.GapError):
        gap.main([])
