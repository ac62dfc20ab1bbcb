"""Tests of measure.edges"""

import numpy as np
import pytest

from measure import edges


def square(times, levels, step=1e-9, stop=None):
    """Piecewise-constant waveform with 1 ns samples and 0.5 ns ramps."""
    stop = stop if stop is not None else times[-1] + 100e-9
    time = np.arange(0.0, stop, step)
    values = np.zeros_like(time)
    for start, level in zip(times, levels):
        values[time >= start] = level
    return time, values


def test_counts_and_orders_edges():
    print("square wave with two pulses")
    time, values = square([0, 100e-9, 300e-9, 500e-9, 700e-9], [0, 1, 0, 1, 0])
    rising, falling = edges.edges(time, values, 0.3, 0.6)
    assert len(rising) == 2 and len(falling) == 2
    assert rising[0] == pytest.approx(100e-9, abs=1.5e-9)
    assert falling[0] == pytest.approx(300e-9, abs=1.5e-9)
    assert rising[0] < falling[0] < rising[1] < falling[1]


def test_inverted_wave_swaps_edges():
    print("inverted square wave swaps rising and falling")
    time, values = square([0, 100e-9, 300e-9], [1, 0, 1])
    rising, falling = edges.edges(time, values, 0.3, 0.6)
    assert falling == pytest.approx([100e-9], abs=1.5e-9)
    assert rising == pytest.approx([300e-9], abs=1.5e-9)


def test_ringing_between_levels_is_one_edge():
    print("ringing inside the hysteresis band")
    time, values = square([0, 100e-9, 110e-9, 120e-9, 130e-9], [0, 0.7, 0.45, 0.7, 0.5])
    rising, falling = edges.edges(time, values, 0.3, 0.6)
    assert len(rising) == 1 and len(falling) == 0


def test_half_amplitude_pulse_is_no_edge():
    print("a pulse to half the high level is not an edge")
    time, values = square([0, 100e-9, 200e-9], [0, 0.5, 0])
    assert edges.edges(time, values, 0.3, 0.6) == ([], [])


def test_count_between():
    print("counting edges inside a window")
    assert edges.count_between([1.0, 2.0, 3.0], 1.5, 3.0) == 2
    assert edges.count_between([3.0, 1.0, 2.0], 0.0, 1.0) == 1


def test_level_at():
    print("level at a moment")
    time, values = square([0, 100e-9], [0, 1])
    assert edges.level_at(time, values, 50e-9, 0.3, 0.6) == 0
    assert edges.level_at(time, values, 150e-9, 0.3, 0.6) == 1
    with pytest.raises(edges.EdgeError):
        edges.level_at(time, values, 1.0, 0.3, 0.6)
    with pytest.raises(edges.EdgeError):
        edges.level_at(time, values * 0.45, 150e-9, 0.3, 0.6)


@pytest.mark.parametrize(
    "time, values, low, high",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0], 0.3, 0.6),
        ([0.0], [0.0], 0.3, 0.6),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.3, 0.6),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.3, 0.6),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.6, 0.3),
    ],
)
def test_garbled_input_fails(time, values, low, high):
    print("garbled input raises")
    with pytest.raises(edges.EdgeError):
        edges.edges(time, values, low, high)


def test_supply_edges_follow_the_supply():
    print("levels as fractions of the supply")
    time, values = square([0, 100e-9, 300e-9], [1.32, 0.66, 1.32])
    supply = np.full_like(time, 1.32)
    rising, falling = edges.supply_edges(time, values, supply, 0.6, 0.8)
    assert falling == pytest.approx([100e-9], abs=1.5e-9)
    assert rising == pytest.approx([300e-9], abs=1.5e-9)
    assert edges.supply_edges(time, values, supply / 2, 0.6, 0.8) == ([], [])


@pytest.mark.parametrize(
    "supply, low, high",
    [
        ([1.0, 1.0, np.nan], 0.6, 0.8),
        ([1.0, 1.0], 0.6, 0.8),
        ([1.0, 0.0, 1.0], 0.6, 0.8),
        ([1.0, 1.0, 1.0], 0.8, 0.6),
        ([1.0, 1.0, 1.0], 0.0, 0.6),
    ],
)
def test_supply_edges_garbled_input_fails(supply, low, high):
    print("garbled supply or fractions raise")
    with pytest.raises(edges.EdgeError):
        edges.supply_edges([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], supply, low, high)


def test_first_crossing_both_directions():
    print("crossing times of a falling and a rising ramp")
    time = np.linspace(0.0, 1e-6, 1001)
    falling = 1.0 - time / 1e-6
    reference = np.full_like(time, 0.25)
    assert edges.first_crossing(time, falling, reference, 0.0, -1) == pytest.approx(0.75e-6, abs=1e-12)
    assert edges.first_crossing(time, 1.0 - falling, reference, 0.0, 1) == pytest.approx(0.25e-6, abs=1e-12)
    assert edges.first_crossing(time, falling, reference, 0.0, 1) == 0.0
    assert edges.first_crossing(time, 1.0 - falling, reference, 0.0, -1) == 0.0
    assert edges.first_crossing(time, falling, reference + 2.0, 0.5e-6, 1) is None


def test_first_crossing_bad_input_fails():
    print("bad direction or start raises")
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(edges.EdgeError):
        edges.first_crossing(time, time, time, 0.0, 0)
    with pytest.raises(edges.EdgeError):
        edges.first_crossing(time, time, time, 2.0, 1)
    with pytest.raises(edges.EdgeError):
        edges.first_crossing(time, time, time[:-1], 0.0, 1)
