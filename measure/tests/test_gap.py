"""Tests of measure.gap"""

import numpy as np
import pytest

from measure import gap

STEP = 2e-9
STOP = 4.5e-6
BACK = 7.5e-6
END = 8.55e-6
REFERENCE = 0.25


def waveform(points, stop=END):
    """Piecewise-linear waveform from (time, value) points on a 2 ns grid."""
    time = np.arange(0.0, stop, STEP)
    moments, values = zip(*points)
    return time, np.interp(time, moments, values)


def rx_wave(supply, events, start_high=2.0e-6):
    """RX at the supply from start_high, with (time, fraction) steps of 4 ns."""
    points = [(0, 0), (start_high, 0), (start_high + 4e-9, supply)]
    level = supply
    for moment, fraction in sorted(events):
        points += [(moment, level), (moment + 4e-9, fraction * supply)]
        level = fraction * supply
    return waveform(points)[1]


def gap_case(fall=200e-9, rise=80e-9, margin=0.12, supply=1.2, events=None, start_high=2.0e-6):
    """An interrupt from 4.5 to 7.5 us; the envelope crosses a 0.25 V reference after fall and rise."""
    time, carrier = waveform([(0, 1), (STOP, 1), (STOP + 10e-9, 0), (BACK, 0), (BACK + 10e-9, 1)])
    envelope = waveform(
        [
            (0, 0.5),
            (STOP, 0.5),
            (STOP + fall, REFERENCE),
            (STOP + 2 * fall, REFERENCE - margin),
            (BACK, REFERENCE - margin),
            (BACK + rise, REFERENCE),
            (BACK + 2 * rise, 0.5),
        ]
    )[1]
    reference = np.full_like(time, REFERENCE)
    if events is None:
        events = [(STOP + 0.6e-6, 0), (BACK + 0.4e-6, 1)]
    rx = rx_wave(supply, events, start_high)
    vdd = waveform([(0, supply), (1e-6, 0.85), (1.5e-6, supply), (STOP, supply), (BACK, 0.93), (END, supply)])[1]
    return time, carrier, rx, vdd, envelope, reference


def test_clean_interrupt():
    print("one interrupt: one edge each way, delays, margin and lowest supply")
    figures = gap.gap_figures(*gap_case())
    assert figures["falling"] == 1
    assert figures["rising"] == 1
    assert figures["fall_delay_ns"] == pytest.approx(200.0, abs=3.0)
    assert figures["rise_delay_ns"] == pytest.approx(80.0, abs=3.0)
    assert figures["margin_mv"] == pytest.approx(120.0, abs=1.0)
    assert figures["vdd_min_v"] == pytest.approx(0.93, abs=1e-3)


def test_delays_follow_their_edges():
    print("a longer fall and a shorter rise move their own figures")
    figures = gap.gap_figures(*gap_case(fall=450e-9, rise=40e-9))
    assert figures["fall_delay_ns"] == pytest.approx(450.0, abs=3.0)
    assert figures["rise_delay_ns"] == pytest.approx(40.0, abs=3.0)


def test_margin_sign():
    print("an envelope left above the reference gives a negative margin")
    figures = gap.gap_figures(*gap_case(margin=-0.3))
    assert figures["margin_mv"] == pytest.approx(-300.0, abs=1.0)


def test_no_crossing_prints_the_window():
    print("an envelope that never falls below the reference reads the whole interrupt")
    time, carrier, rx, vdd, envelope, reference = gap_case()
    figures = gap.gap_figures(time, carrier, rx, vdd, np.full_like(time, 0.5), reference)
    assert figures["fall_delay_ns"] == pytest.approx(3000.0, abs=12.0)
    assert figures["rise_delay_ns"] == pytest.approx(0.0, abs=3.0)
    figures = gap.gap_figures(time, carrier, rx, vdd, np.full_like(time, 0.1), reference)
    assert figures["rise_delay_ns"] == pytest.approx((END - BACK) * 1e9, abs=12.0)


def test_more_falls_than_rises():
    print("RX that never returns: one fall, no rise")
    figures = gap.gap_figures(*gap_case(events=[(STOP + 0.6e-6, 0)]))
    assert (figures["falling"], figures["rising"]) == (1, 0)


def test_more_rises_than_falls():
    print("RX low into the window and rising inside it: one fall, two rises")
    figures = gap.gap_figures(*gap_case(start_high=STOP - 1.0e-6))
    assert (figures["falling"], figures["rising"]) == (1, 2)


def test_stuck_rx_prints_zero_edges():
    print("RX stuck high gives zero edges, not an error")
    time, carrier, _, vdd, envelope, reference = gap_case()
    figures = gap.gap_figures(time, carrier, vdd.copy(), vdd, envelope, reference)
    assert (figures["falling"], figures["rising"]) == (0, 0)


def test_mid_supply_glitch_counts():
    print("a 20 ns dip to mid-supply at 1.32 V adds an edge each way")
    glitch = STOP - 1.0e-6
    events = [(glitch, 0.5), (glitch + 20e-9, 1), (STOP + 0.6e-6, 0), (BACK + 0.4e-6, 1)]
    figures = gap.gap_figures(*gap_case(supply=1.32, events=events))
    assert (figures["falling"], figures["rising"]) == (2, 2)


def test_clock_spikes_do_not_count():
    print("0.25 V spikes at a 0.9 V supply, down from high and up from low, are no edges")
    spike = 0.25 / 0.9
    events = [
        (STOP - 0.8e-6, 1 - spike), (STOP - 0.8e-6 + 8e-9, 1),
        (STOP + 0.6e-6, 0),
        (STOP + 1.5e-6, spike), (STOP + 1.5e-6 + 8e-9, 0),
        (BACK + 0.4e-6, 1),
    ]
    figures = gap.gap_figures(*gap_case(supply=0.9, events=events))
    assert (figures["falling"], figures["rising"]) == (1, 1)


def test_half_supply_rise_is_no_edge():
    print("a rise from low to 0.45 of the supply is no edge")
    events = [(STOP + 0.6e-6, 0), (STOP + 1.5e-6, 0.45), (STOP + 1.6e-6, 0), (BACK + 0.4e-6, 1)]
    figures = gap.gap_figures(*gap_case(supply=1.0, events=events))
    assert (figures["falling"], figures["rising"]) == (1, 1)


def test_window_start():
    print("a dropout 1.2 us before the stop counts, the start-up rise 2.5 us before does not")
    events = [(STOP - 1.2e-6, 0), (STOP - 1.1e-6, 1), (STOP + 0.6e-6, 0), (BACK + 0.4e-6, 1)]
    figures = gap.gap_figures(*gap_case(events=events, start_high=STOP - 2.5e-6))
    assert (figures["falling"], figures["rising"]) == (2, 2)


def test_missing_interrupt_fails():
    print("no interrupt in the carrier raises")
    time, _, rx, vdd, envelope, reference = gap_case()
    with pytest.raises(gap.GapError):
        gap.gap_figures(time, np.ones_like(time), rx, vdd, envelope, reference)


def test_garbled_vector_fails():
    print("a NaN in RX raises")
    time, carrier, rx, vdd, envelope, reference = gap_case()
    rx[100] = np.nan
    with pytest.raises(ValueError):
        gap.gap_figures(time, carrier, rx, vdd, envelope, reference)


def step_case(drop_after=0.6e-6, low_for=None, stop=20e-6, supply=1.2):
    """Carrier steps from 1 to 0.14 at 4.5 us; RX drops and, if low_for is given, rises again."""
    time, carrier = waveform([(0, 1), (STOP, 1), (STOP + 10e-9, 0.141)], stop)
    points = [(0, supply)]
    if drop_after is not None:
        drop = STOP + drop_after
        points += [(drop, supply), (drop + 4e-9, 0)]
        if low_for is not None:
            points += [(drop + low_for, 0), (drop + low_for + 4e-9, supply)]
    _, rx = waveform(points, stop)
    return time, carrier, rx, np.full_like(time, supply)


def test_step_recovers():
    print("RX driven low by the step and high again after 6 us")
    figures = gap.step_figures(*step_case(low_for=6e-6))
    assert (figures["dropped"], figures["recovered"]) == (1, 1)
    assert figures["low_us"] == pytest.approx(6.0, abs=0.02)


def test_step_stuck_low():
    print("RX low to the end after the step")
    figures = gap.step_figures(*step_case())
    assert (figures["dropped"], figures["recovered"]) == (1, 0)
    assert figures["low_us"] == pytest.approx(20 - 5.1, abs=0.02)


def test_step_that_never_drops_is_not_a_recovery():
    print("RX that stays high through the step is not counted as recovered")
    figures = gap.step_figures(*step_case(drop_after=None))
    assert (figures["dropped"], figures["recovered"]) == (0, 0)
    assert figures["low_us"] == 0.0


def test_step_ending_mid_supply_is_not_high():
    print("RX at mid-supply at the end is not recovered")
    time, carrier, rx, vdd = step_case(low_for=6e-6)
    rx[-1] = 0.5 * vdd[-1]
    assert gap.step_figures(time, carrier, rx, vdd)["recovered"] == 0


def test_step_without_step_fails():
    print("no carrier step raises")
    time, _, rx, vdd = step_case(low_for=6e-6)
    with pytest.raises(gap.GapError):
        gap.step_figures(time, np.ones_like(time), rx, vdd)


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
