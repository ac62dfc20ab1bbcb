"""Tests of the start-up measurement"""

import numpy as np
import pytest

from measure import rawfile, startup


def ramp(release_at):
    time = np.linspace(0, 40e-6, 4001)
    supply = np.minimum(time / 30e-6, 1.0)
    reset = np.where(time >= release_at, supply, 0.0)
    return {"time": time, "v(vdd)": supply, "v(rst_n)": reset}


def test_release_time_and_level():
    result = startup.figures(ramp(25e-6))
    assert result["started"] == 1
    assert result["release_us"] == pytest.approx(25.0, abs=0.02)
    assert result["vdd_release_v"] == pytest.approx(25 / 30, abs=0.002)


def test_later_release_reads_later():
    early = startup.figures(ramp(22e-6))["release_us"]
    late = startup.figures(ramp(28e-6))["release_us"]
    assert late - early == pytest.approx(6.0, abs=0.02)


def test_reset_following_a_low_supply_is_no_release():
    waves = ramp(1.0)
    waves["v(rst_n)"] = np.where(waves["time"] < 5e-6, waves["v(vdd)"], 0.0)
    result = startup.figures(waves)
    assert result["started"] == 0


def test_release_fraction():
    # RST_N at 0.4 and 0.6 of the supply sit either side of the half-supply level
    waves = ramp(25e-6)
    waves["v(rst_n)"] = 0.4 * waves["v(rst_n)"]
    assert startup.figures(waves)["started"] == 0
    waves = ramp(25e-6)
    waves["v(rst_n)"] = 0.6 * waves["v(rst_n)"]
    assert startup.figures(waves)["started"] == 1


def test_missing_reset_vector_fails():
    waves = ramp(25e-6)
    del waves["v(rst_n)"]
    with pytest.raises(rawfile.RawFileError):
        startup.figures(waves)


def test_empty_run_fails():
    with pytest.raises(rawfile.RawFileError):
        startup.figures({"time": np.zeros(1), "v(vdd)": np.zeros(1), "v(rst_n)": np.zeros(1)})
