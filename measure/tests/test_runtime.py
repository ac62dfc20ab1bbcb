"""Tests of the run-time table"""

import os

import numpy as np
import pytest

from measure import runtime
from measure.tests.test_rawfile import write_raw


def make_run(root, bench, name, deck, wall):
    run = root / "spec" / bench / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(deck)
    (run / "run.log.cmd").write_text("cd x && ngspice\n")
    (run / "run.log").write_text("done\n")
    start = 1_000_000.0
    os.utime(run / "run.log.cmd", (start, start))
    os.utime(run / "run.log", (start + wall, start + wall))


def test_rate_per_microsecond(tmp_path):
    make_run(tmp_path, "gap", "tt", "* gap\n.control\ntran 50p 10u 0 50p\n.endc\n", 300)
    make_run(tmp_path, "por_fast", "tt", "* por\n.control\ntran 1n 20u 0 10n\n.endc\n", 4)
    found = {bench: (wall, simulated) for bench, _, wall, simulated in runtime.runs(tmp_path)}
    assert found["gap"] == pytest.approx((300, 10.0))
    assert found["por_fast"] == pytest.approx((4, 20.0))
    text = runtime.table(tmp_path)
    assert "| gap | tt | 300 | 10 | 30 |" in text


def test_computed_end_is_read_from_the_raw_file(tmp_path):
    deck = "* frame\n.csparam stop = {40u+11.6u}\n.control\ntran 50p $&stop 0 50p\n.endc\n"
    make_run(tmp_path, "frame", "tt", deck, 2000)
    write_raw(tmp_path / "spec" / "frame" / "tt" / "frame.raw", ["time", "v(vdd)"],
              np.array([[0.0, 1.0], [20e-6, 1.1], [51.6e-6, 1.2]]))
    assert "| frame | tt | 2000 | 51.6 | 39 |" in runtime.table(tmp_path)


def test_computed_end_without_raw_file_fails(tmp_path):
    make_run(tmp_path, "frame", "tt", "* frame\n.control\ntran 50p $&stop 0 50p\n.endc\n", 2000)
    with pytest.raises(ValueError):
        runtime.table(tmp_path)


def test_early_stop_has_no_rate(tmp_path):
    make_run(tmp_path, "startup", "tt", "* s\n.control\nstop when v(a) > 1\ntran 50p 60u 0 50p\n.endc\n", 600)
    assert "stops early" in runtime.table(tmp_path)


def test_units():
    assert runtime.seconds("8.55u") == pytest.approx(8.55e-6)
    assert runtime.seconds("200u") == pytest.approx(2e-4)
    with pytest.raises(ValueError):
        runtime.seconds("fast")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        runtime.table(tmp_path)
