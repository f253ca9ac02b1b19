"""Raw file reader"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mpclk.spice import SimulationError, read_raw  # noqa: E402

TIME = np.linspace(0, 1e-9, 11)
VOLTS = 0.7 * TIME / 1e-9


def header(points, flags="real"):
    return (f"Title: * test\nPlotname: Transient Analysis\nFlags: {flags}\nNo. Variables: 2\nNo. Points: {points}\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n")


def binary(path, points=11, keep=None, flags="real"):
    table = np.column_stack([TIME, VOLTS]).astype("<f8").tobytes()
    path.write_bytes(header(points, flags).encode() + b"Binary:\n" + table[:keep])
    return path


def test_binary_ramp(tmp_path):
    print("reading a binary ramp of 11 points")
    waves = read_raw(binary(tmp_path / "ramp.raw"))
    assert np.array_equal(waves["time"], TIME)
    assert waves["v(a)"][-1] == pytest.approx(0.7, abs=1e-12)
    assert waves["v(a)"][5] == pytest.approx(0.35, abs=1e-12)


def test_ascii_ramp(tmp_path):
    print("reading an ASCII ramp of 11 points")
    rows = "".join(f"{k}\t{t:.12e}\n\t{v:.12e}\n" for k, (t, v) in enumerate(zip(TIME, VOLTS)))
    path = tmp_path / "ramp.raw"
    path.write_text(header(11) + "Values:\n" + rows)
    waves = read_raw(path)
    assert waves["v(a)"][10] == pytest.approx(0.7, abs=1e-12)
    assert waves["time"][1] == pytest.approx(1e-10, abs=1e-22)


def test_missing_file_fails(tmp_path):
    print("a missing raw file must fail")
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "absent.raw")


def test_truncated_file_fails(tmp_path):
    print("a raw file cut in its data must fail")
    with pytest.raises(SimulationError):
        read_raw(binary(tmp_path / "cut.raw", keep=100))


def test_garbled_header_fails(tmp_path):
    print("a raw file with no variable list must fail")
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Points: 3\nBinary:\n" + bytes(48))
    with pytest.raises(SimulationError):
        read_raw(path)


def test_non_finite_values_fail(tmp_path):
    print("NaN in the data must fail")
    path = binary(tmp_path / "nan.raw")
    data = bytearray(path.read_bytes())
    data[-8:] = np.array([np.nan], dtype="<f8").tobytes()
    path.write_bytes(bytes(data))
    with pytest.raises(SimulationError):
        read_raw(path)


def test_complex_data_fails(tmp_path):
    print("complex data is refused")
    with pytest.raises(SimulationError):
        read_raw(binary(tmp_path / "ac.raw", flags="complex"))
