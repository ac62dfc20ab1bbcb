"""RF measurement tests"""

import math

import numpy as np
import pytest

from measure import rf

F = rf.CARRIER_HZ
W = 2 * math.pi * F


def uneven_time(start, end, seed=1):
    # non-uniform grid as ngspice writes it, 12 to 40 points a period
    generator = np.random.default_rng(seed)
    steps = generator.uniform(1.0 / (40 * F), 1.0 / (12 * F), int((end - start) * F * 40))
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < end - 1e-3 / F]
    return np.append(time, end)


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_fundamental_of_sine_and_cosine():
    print("fundamental: sine and cosine on an uneven grid")
    time = uneven_time(0, 20 / F)
    sine = 0.2 + 0.7 * np.sin(W * time) + 0.1 * np.sin(3 * W * time)
    value = rf.fundamental(time, sine, 0, 20 / F)
    assert abs(value) == pytest.approx(0.7, rel=2e-3)
    assert rf.phase_degrees(value) == pytest.approx(-90, abs=0.5)
    cosine = 0.35 * np.cos(W * time)
    value = rf.fundamental(time, cosine, 0, 20 / F)
    assert abs(value) == pytest.approx(0.35, rel=2e-3)
    assert rf.phase_degrees(value) == pytest.approx(0, abs=0.5)


def test_fundamental_ignores_partial_periods():
    print("fundamental: window snapped to whole periods")
    time = uneven_time(0, 30 / F)
    signal = 0.5 * np.sin(W * time) + 0.3
    value = rf.fundamental(time, signal, 0.37 / F, 27.61 / F)
    assert abs(value) == pytest.approx(0.5, rel=2e-3)


def test_whole_periods():
    print("whole periods: counted from time 0")
    t0, t1 = rf.whole_periods(1.2 / F, 5.9 / F)
    assert t0 * F == pytest.approx(2)
    assert t1 * F == pytest.approx(5)
    with pytest.raises(rf.MeasureError):
        rf.whole_periods(1.2 / F, 1.9 / F)


def test_average_of_dc_with_ripple():
    print("average: DC under a carrier ripple")
    time = uneven_time(0, 40 / F)
    signal = 3.0e-6 + 1e-3 * np.sin(W * time)
    assert rf.average(time, signal, 0, 40 / F) == pytest.approx(3.0e-6, rel=1e-2)
    assert rf.average(time, -signal, 0, 40 / F) == pytest.approx(-3.0e-6, rel=1e-2)


def test_average_outside_data_fails():
    print("average: window outside the data")
    time = uneven_time(0, 10 / F)
    with pytest.raises(rf.MeasureError):
        rf.average(time, np.ones_like(time), 0, 20 / F)


def test_reflection_known_loads():
    print("reflection: matched, short, open and 100 ohm loads")
    assert abs(rf.reflection(300.0, 1.0)) == pytest.approx(0, abs=1e-12)
    assert rf.reflection(0.0, 1.0) == pytest.approx(-1)
    assert rf.reflection(1e12, 1.0) == pytest.approx(1)
    assert rf.reflection(100.0, 1.0) == pytest.approx(-0.5)
    assert rf.reflection(900.0, 1.0) == pytest.approx(0.5)
    with pytest.raises(rf.MeasureError):
        rf.reflection(1.0, 0)


def test_reflection_change_both_orders():
    print("reflection change: both orders")
    matched = (300.0, 1.0)
    short = (0.0, 1.0)
    inductive = (300j, 1.0)
    assert rf.reflection_change(matched, short) == pytest.approx(1)
    assert rf.reflection_change(short, matched) == pytest.approx(1)
    assert rf.reflection_change(short, inductive) == pytest.approx(abs(1j + 1))
    assert rf.reflection_change(inductive, short) == pytest.approx(abs(1j + 1))


def test_input_capacitance_sign_and_size():
    print("input capacitance: 85 fF capacitive, negative when inductive")
    voltage = 0.8 + 0.1j
    current = voltage * (1 / 20e3 + 1j * W * 85e-15)
    assert rf.input_capacitance(voltage, current) == pytest.approx(85e-15, rel=1e-9)
    assert rf.input_capacitance(voltage, voltage / (1j * W * 50e-9)) < 0
    with pytest.raises(rf.MeasureError):
        rf.input_capacitance(0, current)


def test_efficiency_at_minus_12_dbm():
    print("efficiency: 6.3 uW from -12 dBm")
    amplitude = 2 * math.sqrt(2 * 10 ** ((-12 - 30) / 10) * 300)
    assert amplitude == pytest.approx(0.389, abs=1e-3)
    assert rf.available_power(amplitude) == pytest.approx(63.1e-6, rel=1e-3)
    assert rf.efficiency_pct(6.31e-6, amplitude) == pytest.approx(10.0, rel=1e-3)
    with pytest.raises(rf.MeasureError):
        rf.efficiency_pct(1e-6, 0.0)


def test_extreme_picks_lowest_and_highest():
    print("extreme: lowest and highest in both orders")
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert rf.extreme(time, np.array([0.1, -0.3, 0.2, -0.1]), 0, 3) == -0.3
    assert rf.extreme(time, np.array([-0.1, 0.2, -0.3, 0.1]), 0, 3) == -0.3
    assert rf.extreme(time, np.array([0.1, -0.3, 0.2, -0.1]), 0, 3, lowest=False) == 0.2
    with pytest.raises(rf.MeasureError):
        rf.extreme(time, time, 5, 6)


def test_read_wrdata(tmp_path):
    print("wrdata: good, missing and garbled files")
    path = tmp_path / "good.txt"
    write_table(path, {"time": [0.0, 1e-9, 2e-9], "v(RFP)": [0.1, 0.2, 0.3]})
    vectors = rf.read_wrdata(path)
    assert list(vectors["v(rfp)"]) == [0.1, 0.2, 0.3]
    with pytest.raises(rf.MeasureError):
        rf.column(vectors, "v(rfn)")
    with pytest.raises(rf.MeasureError):
        rf.read_wrdata(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(rfp)\n0 0.1\n1e-9 nonsense\n2e-9 0.3\n")
    with pytest.raises(rf.MeasureError):
        rf.read_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(rfp)\n0 0.1\n1e-9\n2e-9 0.3\n")
    with pytest.raises(rf.MeasureError):
        rf.read_wrdata(short)
    falling = tmp_path / "falling.txt"
    falling.write_text("time v(rfp)\n0 0.1\n2e-9 0.2\n1e-9 0.3\n")
    with pytest.raises(rf.MeasureError):
        rf.read_wrdata(falling)


def phasor_wave(time, value):
    return (value * np.exp(1j * W * time)).real


def test_harvest_figures(tmp_path, monkeypatch, capsys):
    print("harvest: figures from a made-up run")
    from measure import harvest
    time = uneven_time(2.1e-6, 3.2e-6)
    rfp = 0.5 + 0.8 * np.sin(W * time)
    # chip current of 85 fF in parallel with 20 kohm
    chip = 0.8 * (W * 85e-15 * np.cos(W * time) + np.sin(W * time) / 20e3)
    columns = {
        "time": time,
        "v(xantenna.open)": 0.5 + 0.389 * np.sin(W * time + 0.3),
        "v(rfp)": rfp,
        "v(rfn)": np.full_like(time, 0.5),
        "i(vsense_chip)": chip,
        "i(vhold)": 4e-6 + 2e-4 * np.sin(W * time),
        "i(vlimiter_supply)": np.full_like(time, -30e-9),
        "i(vreset_supply)": np.full_like(time, -20e-9),
        "i(vslicer_supply)": np.full_like(time, -100e-9) + 1e-6 * np.sin(W * time),
        "v(xrectifier.switch_p)": 0.55 + 0.8 * np.sin(W * time),
        "v(xrectifier.switch_n)": np.full_like(time, 0.1),
    }
    path = tmp_path / "harvest.txt"
    write_table(path, columns)
    figures = harvest.measure(path)
    # the blocks' 150 nA on their own sources come off the 4 uA into the hold source
    assert figures["iout_ua"] == pytest.approx(3.85, rel=1e-3)
    assert figures["blocks_nw"] == pytest.approx(150, rel=1e-2)
    assert figures["limiter_na"] == pytest.approx(30, rel=1e-2)
    assert figures["rfp_amplitude_v"] == pytest.approx(0.8, rel=2e-3)
    assert figures["source_amplitude_v"] == pytest.approx(0.389, rel=2e-3)
    assert figures["input_ff"] == pytest.approx(85, rel=1e-2)
    assert figures["switch_drain_min_v"] == pytest.approx(-0.25, abs=2e-3)

    # a missing column fails
    del columns["i(vreset_supply)"]
    write_table(path, columns)
    with pytest.raises(rf.MeasureError):
        harvest.measure(path)


def test_backscatter_figures(tmp_path):
    print("backscatter: figures from a made-up run")
    from measure import backscatter
    time = uneven_time(1.1e-6, 4.0e-6)
    closed = time > backscatter.SWITCH_CLOSES + 2e-9
    amplitude = 2 * math.sqrt(2 * 1e-4 * 300)
    source = -1j * amplitude
    # port impedances 55 ohm open and 60 + j488 ohm closed, behind 300 ohm
    impedance = np.where(closed, 60 + 488j, 55 + 0j)
    current = source / (300 + impedance)
    port = current * impedance
    columns = {
        "time": time,
        "v(xantenna.open)": 0.5 + phasor_wave(time, source),
        "v(port)": 0.5 + phasor_wave(time, port),
        "v(rfp)": 0.5 + 0.9 * np.sin(W * time),
        "v(rfn)": np.full_like(time, 0.5),
        "i(vsense_chip)": phasor_wave(time, current),
        "i(vhold)": np.where(closed, 2e-6, 10e-6),
        "v(xfrontend.xrectifier.switch_p)": np.where(closed, -0.6, -0.2) + 0.01 * np.sin(W * time),
        "v(xfrontend.xrectifier.switch_n)": np.full_like(time, -0.1),
    }
    path = tmp_path / "backscatter.txt"
    write_table(path, columns)
    figures = backscatter.measure(path)
    gamma_open = (55 - 300) / (55 + 300)
    gamma_closed = (60 + 488j - 300) / (60 + 488j + 300)
    assert figures["efficiency_pct"] == pytest.approx(10.0, rel=1e-2)
    assert figures["iout_ua"] == pytest.approx(10.0, rel=1e-2)
    assert figures["gamma_open"] == pytest.approx(abs(gamma_open), rel=1e-2)
    assert figures["gamma_closed"] == pytest.approx(abs(gamma_closed), rel=1e-2)
    assert figures["gamma_change"] == pytest.approx(1.36, abs=0.01)
    assert figures["switch_drain_min_v"] == pytest.approx(-0.21, abs=2e-3)

    # a run that stops before the closed window fails
    keep = time < 2.5e-6
    write_table(path, {name: values[keep] for name, values in columns.items()})
    with pytest.raises(rf.MeasureError):
        backscatter.measure(path)


def test_switch_lowest_node():
    time = np.linspace(0, 40 / rf.CARRIER_HZ, 40 * 64 + 1)
    wave = np.sin(2 * np.pi * rf.CARRIER_HZ * time)
    vectors = {
        "time": time,
        "v(xfrontend.xrectifier.switch_p)": -0.2 + 0.1 * wave,
        "v(xfrontend.xrectifier.switch_n)": -0.1 + 0.1 * wave,
    }
    assert rf.switch_lowest(vectors, 0, time[-1]) == pytest.approx(-0.3, abs=1e-3)
    # the lower of the two nodes counts, whichever it is
    vectors["v(xfrontend.xrectifier.switch_p)"], vectors["v(xfrontend.xrectifier.switch_n)"] = (
        vectors["v(xfrontend.xrectifier.switch_n)"], vectors["v(xfrontend.xrectifier.switch_p)"])
    assert rf.switch_lowest(vectors, 0, time[-1]) == pytest.approx(-0.3, abs=1e-3)
    assert rf.switch_lowest({"time": time, "v(xrectifier.switch_p)": 0.1 * wave,
                             "v(xrectifier.switch_n)": 0.2 * wave}, 0, time[-1], core="xrectifier") == pytest.approx(-0.2, abs=1e-3)
    del vectors["v(xfrontend.xrectifier.switch_n)"]
    with pytest.raises(rf.MeasureError):
        rf.switch_lowest(vectors, 0, time[-1])
