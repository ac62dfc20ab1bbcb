"""Tests of the raw file reader"""

import numpy as np
import pytest

from measure import rawfile


def write_raw(path, names, table, points=None):
    header = [
        "Title: * test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0] if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes())


def test_reads_columns_in_order(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    table = np.column_stack([time, 2 * time, -3 * time])
    write_raw(tmp_path / "a.raw", ["time", "v(vdd)", "v(rx)"], table)
    waves = rawfile.read(tmp_path / "a.raw")
    assert np.allclose(waves["v(vdd)"], 2 * time)
    assert np.allclose(waves["v(rx)"], -3 * time)
    assert np.allclose(rawfile.signal(waves, "V(RX)"), -3 * time)


def test_short_body_fails(tmp_path):
    table = np.zeros((5, 2))
    write_raw(tmp_path / "b.raw", ["time", "v(a)"], table, points=6)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "b.raw")


def test_text_file_fails(tmp_path):
    (tmp_path / "c.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "c.raw")


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "none.raw")
    with pytest.raises(rawfile.RawFileError):
        rawfile.signal({"time": np.zeros(2)}, "v(vdd)")


def test_reads_a_real_ngspice_file(tmp_path):
    import shutil
    import subprocess

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "* rc\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1n\n.control\nset filetype=binary\n"
        "tran 10n 5u uic\nwrite rc.raw v(b)\n.endc\n.end\n"
    )
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    waves = rawfile.read(tmp_path / "rc.raw")
    time, voltage = waves["time"], waves["v(b)"]
    expected = 1 - np.exp(-time / 1e-6)
    assert np.max(np.abs(voltage - expected)) < 0.02
