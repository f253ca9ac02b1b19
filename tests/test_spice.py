"""Raw file reader and operating-point retries"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mpclk import spice  # noqa: E402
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


def test_moved_nodesets_scale_only_the_nodeset_values():
    body = ".nodeset v(r0)=0 v(r4)=0.4 v(xbias.core_n)=0.2\nVctrl vctrl 0 0.3\n.ic v(a)=0.5\n.nodeset v(b)={vdd-0.3} v(c)=1e-3"
    moved = spice.moved_nodesets(body, 0.97).split("\n")
    assert moved[0] == ".nodeset v(r0)=0 v(r4)=0.388 v(xbias.core_n)=0.194"
    assert moved[1] == "Vctrl vctrl 0 0.3" and moved[2] == ".ic v(a)=0.5"
    assert moved[3].endswith("v(c)=0.00097")


def test_moved_nodesets_go_both_ways():
    up = spice.moved_nodesets(".nodeset v(r4)=0.4", 1.03)
    down = spice.moved_nodesets(".nodeset v(r4)=0.4", 0.97)
    assert up == ".nodeset v(r4)=0.412" and down == ".nodeset v(r4)=0.388"


def test_only_a_failed_operating_point_is_retried():
    assert spice.OP_FAILED.search("Error: Transient op failed, timestep too small")
    assert spice.OP_FAILED.search("Error: The operating point could not be simulated successfully.")
    assert not spice.OP_FAILED.search("doAnalyses: TRAN:  Timestep too small; timestep = 1e-18")
    assert not spice.OP_FAILED.search("Error: measure t1 failed")
